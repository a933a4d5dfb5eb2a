import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, require_tool, run_tcl

CASES = ROOT / "tests/cases/layout"
NETLIST_PARTS = ["sizes", "layout/netlist"]


def tcl(body):
    return run_tcl(require_tool("tclsh"), NETLIST_PARTS, body, timeout=30)


# CONNECTIVITY FROM THE BUILT NETLIST
def test_committed_netlist_reads():
    result = tcl(f"""
        set netlist [taysize::layout::read_netlist {ROOT}/cells/senseamp/senseamp.spice senseamp]
        puts "ports [dict get $netlist ports]"
        puts "devices [dict size [dict get $netlist devices]]"
        set tail [dict get $netlist devices MNTAIL]
        puts "tail [dict get $tail kind] [dict get $tail d] [dict get $tail g] [dict get $tail s] [dict get $tail w_nm] [dict get $tail ng]"
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ports BL BLB SAE Q QB VDD VSS" in result.stdout
    sizes = {line.split()[0]: line.split() for line in (ROOT / "cells/senseamp/senseamp.sizes").read_text().splitlines()
             if line.strip() and not line.startswith("#")}
    assert f"devices {len(sizes)}" in result.stdout
    name, kind, finger, fingers, length = sizes["MNTAIL"]
    assert f"tail nmos TAIL SAE VSS {round(float(finger) * int(fingers) * 1000)} {fingers}" in result.stdout


def test_continuation_line_reads():
    result = tcl(f"""
        set devices [dict get [taysize::layout::read_netlist {CASES}/tail.spice senseamp] devices]
        puts "l [dict get $devices MNTAIL l_nm]"
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "l 130" in result.stdout


@pytest.mark.parametrize(
    "case, says",
    [
        ("garbled.spice", "garbled.spice:4: not a device line of senseamp: R1 TAIL VSS 1k"),
        ("multiplied.spice", "multiplied.spice:3: XMNTAIL has m=2"),
        ("unended.spice", ".subckt senseamp has no .ends"),
        ("missing.spice", "missing.spice not found"),
    ],
)
def test_bad_netlist_fails(case, says):
    result = tcl(f"taysize::layout::read_netlist {CASES}/{case} senseamp")
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


def test_other_cell_fails():
    result = tcl(f"taysize::layout::read_netlist {CASES}/tail.spice nocell")
    assert result.returncode == 1
    assert "has no .subckt nocell" in result.stdout


# NETLIST AGAINST SIZES
def check(sizes):
    return tcl(f"""
        set netlist [taysize::layout::read_netlist {CASES}/tail.spice senseamp]
        taysize::layout::check_against_sizes $netlist [taysize::sizes::read {CASES}/{sizes}] tail.spice
        puts agreed
    """)


def test_same_sizes_agree():
    result = check("tail.sizes")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "agreed" in result.stdout


@pytest.mark.parametrize(
    "sizes, says",
    [
        ("tail_stale.sizes", "tail_stale.sizes:2: tail.spice has MNTAIL at w 2000 nm l 130 nm ng 2, not the sizes file's"),
        ("tail_pmos.sizes", "tail_pmos.sizes:2: MNTAIL is a nmos in tail.spice, not pmos"),
        ("tail_more.sizes", "tail_more.sizes:3: MNTAIL_R is not in tail.spice"),
    ],
)
def test_netlist_from_other_sizes_fails(sizes, says):
    result = check(sizes)
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


# FLOORPLAN WORDS
def word(body):
    return run_tcl(require_tool("tclsh"), ["layout/cell"], body, timeout=30)


def test_known_options_are_kept():
    result = word("""
        puts [taysize::layout::word_options route {layers {m2 m3 m4} trunk 1} {layers edge symmetric trunk}]
        puts [taysize::layout::word_options row {taps 1} {taps}]
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["layers {m2 m3 m4} trunk 1", "taps 1"]


@pytest.mark.parametrize(
    "call, says",
    [
        ("route BL edge top m4only 1", "route: unknown option 'm4only', not one of layers edge symmetric trunk"),
        ("row input nmos down {MNIN_L MNIN_R} pairs {{MNIN_L MNIN_R}}", "row: unknown option 'pairs', not one of taps"),
        ("route BL edge", "route: option 'edge' has no value"),
    ],
)
def test_unknown_or_unvalued_option_fails(call, says):
    result = word(f"namespace eval taysize::layout::words {{{call}}}")
    assert result.returncode == 1, result.stdout
    assert result.stdout.strip() == f"error: {says}", result.stdout


# THE CELL'S LAYOUT SCRIPT
def draw(magic, pdk_root, cwd, sizes, netlist, gds, timeout):
    """Runs the cell's layout script as the Makefile does."""
    env = dict(os.environ, TAYSIZE_SIZES=str(sizes), TAYSIZE_NETLIST=str(netlist), TAYSIZE_GDS=str(gds))
    return subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"),
         "cells/senseamp/senseamp_layout.tcl"],
        cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
    )


def test_layout_fails_without_the_floorplan(tmp_path, pdk_root):
    """A copy of the project without cells/floorplan.tcl draws nothing."""
    magic = require_tool("magic")
    built = ROOT / "build/netlist/senseamp.spice"
    assert built.is_file(), "the build writes build/netlist/senseamp.spice before the tests"
    for part in ("cells", "lib"):
        shutil.copytree(ROOT / part, tmp_path / part)
    (tmp_path / "cells/floorplan.tcl").unlink()
    netlist = tmp_path / "build/netlist/senseamp.spice"
    netlist.parent.mkdir(parents=True)
    shutil.copy(built, netlist)
    gds = tmp_path / "build/gds/senseamp.gds"
    result = draw(magic, pdk_root, tmp_path, "cells/senseamp/senseamp.sizes",
                  netlist.relative_to(tmp_path), gds.relative_to(tmp_path), 120)
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert "cells/floorplan.tcl is missing" in output, output
    assert not gds.exists()


def test_devices_that_the_generator_names_alike(tmp_path, pdk_root, size_schematic):
    """The kit's generator gave a 0.70 um tail of two fingers and a 0.30 um
    output device one cell name, and the second redrew the first."""
    magic = require_tool("magic")
    for part in ("cells", "lib"):
        shutil.copytree(ROOT / part, tmp_path / part)
    netlist = tmp_path / "build/netlist/senseamp.spice"
    result = size_schematic("cells/senseamp/senseamp.sch", str(CASES / "shared_name.sizes"), netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = tmp_path / "build/gds/senseamp.gds"
    result = draw(magic, pdk_root, tmp_path, CASES / "shared_name.sizes", netlist, gds, 300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "magic drc: 0" in output, output
    assert gds.stat().st_size > 0


# OPTIONAL ROW ITEMS
def slots(items, instances):
    """The names of a row's slots, with devices and sizes for the given instances."""
    return run_tcl(require_tool("tclsh"), ["layout/rows"], f"""
        set devices [dict create]
        set sizes [dict create]
        foreach instance {{{instances}}} {{
            dict set devices $instance [dict create kind pmos d X g SAE s VDD]
            dict set sizes $instance [dict create kind pmos fw 0.3 nf 1 l 0.13]
        }}
        puts [lmap slot [taysize::layout::row_slots {{{items}}} $devices $sizes] {{
            list [dict get $slot name] [dict get $slot dummy]
        }}]
    """, timeout=30)


def test_optional_item_is_placed_when_the_circuit_has_it():
    result = slots("{optional MPRSTX_L} MPRST_L {optional MPRSTX_R prefer VDD}", "MPRSTX_L MPRST_L MPRSTX_R")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split("\n")[0] == "{MPRSTX_L 0} {MPRST_L 0} {MPRSTX_R 0}"


def test_absent_optional_item_is_dropped():
    result = slots("{optional MPRSTX_L} MPRST_L {optional MPRSTX_R}", "MPRST_L")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split("\n")[0] == "{MPRST_L 0}"


@pytest.mark.parametrize(
    "items, says",
    [
        ("MPRSTX_L MPRST_L", "the floorplan places MPRSTX_L, which the sizes file does not size"),
        ("{optional} MPRST_L", "the floorplan item {optional} names no instance"),
        ("{optional dummy MPRST_L VDD} MPRST_L", "the floorplan item {optional dummy MPRST_L VDD} names no instance"),
    ],
)
def test_absent_plain_item_or_garbled_optional_fails(items, says):
    result = slots(items, "MPRST_L")
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


def test_circuit_without_the_drain_reset():
    text = (ROOT / "cells/senseamp/variants/noreset/senseamp.sch").read_text()
    assert "MPRST_L" in text and "MPRST_R" in text
    assert "MPRSTX" not in text
    sizes = (ROOT / "cells/senseamp/variants/noreset.sizes").read_text()
    assert "MPRSTX" not in sizes


# SERIES ITEMS
# The latch nmos in series with the input device on X, and a dummy that
# could share LN with the latch nmos instead
SERIES = """
    MNDUM_L nmos 1.00 1 0.13 LN VSS VSS
    MNLAT_L nmos {first} {first_fingers} 0.13 LN RN X
    MNIN_L  nmos {second} {second_fingers} 0.13 X INP TAIL
"""


def series_circuit(first="1.00", second="1.00", first_fingers=2, second_fingers=1):
    text = SERIES.format(first=first, second=second, first_fingers=first_fingers, second_fingers=second_fingers)
    return "circuit {" + text + "}\n"


def rows_tcl(body):
    """Runs body in tclsh after tests/cases/layout/rows.tcl."""
    return run_tcl(require_tool("tclsh"), [], f"source {CASES}/rows.tcl\n{body}", timeout=30)


def rows_magic(pdk_root, tmp_path, body):
    """Runs body in Magic after tests/cases/layout/rows.tcl, the kit's
    generator drawing the device cells under tmp_path; an error prints
    'error: ...' and exits 1."""
    magic = require_tool("magic")
    script = tmp_path / "body.tcl"
    script.write_text(
        f"source {CASES}/rows.tcl\n"
        f"set taysize::layout::magdir {tmp_path}/mag\n"
        "file mkdir $taysize::layout::magdir\n"
        "if {[catch {\n" + body + "\n} message]} {puts \"error: $message\"; exit 1}\n"
        "quit -noprompt\n"
    )
    return subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"),
         str(script)],
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
    )


def shown(stdout):
    """The parts of a fitted row as rows.tcl's show prints them: a list of
    (unshared, {name: slot}) with the slots in their order."""
    parts = []
    for line in stdout.splitlines():
        if not line.startswith("row "):
            continue
        part = re.fullmatch(r"row part (\d+) unshared (\d+)", line)
        slot = re.fullmatch(r"row slot (\S+) nf (\d+) contacts (.+) joins (\S+) from (-?\d+) to (-?\d+)", line)
        if part:
            assert int(part.group(1)) == len(parts), line
            parts.append((int(part.group(2)), {}))
        elif slot and parts:
            name, fingers, contacts, joins, start, end = slot.groups()
            parts[-1][1][name] = dict(nf=int(fingers), contacts=contacts.split(), joins=joins,
                                      start=int(start), end=int(end))
        else:
            pytest.fail(f"unread line of show: {line}")
    assert parts, stdout
    return parts


def test_series_item_places_the_second_beside_the_first():
    result = rows_tcl(series_circuit() + """
        foreach slot [slots {MNDUM_L {series MNLAT_L MNIN_L}}] {
            puts "[dict get $slot name] [joins $slot] [dict get $slot nets]"
        }
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["MNDUM_L - LN VSS", "MNLAT_L - LN X", "MNIN_L MNLAT_L X TAIL"]


@pytest.mark.parametrize(
    "item, says",
    [
        ("{series MNIN_L}", "the floorplan item {series MNIN_L} is not {series INSTANCE INSTANCE}"),
        ("{series}", "the floorplan item {series} is not {series INSTANCE INSTANCE}"),
        ("{series MNLAT_L MNIN_L MNDUM_L}",
         "the floorplan item {series MNLAT_L MNIN_L MNDUM_L} is not {series INSTANCE INSTANCE}"),
        ("{series MNLAT_L MNIN_X}", "the floorplan places MNIN_X, which the sizes file does not size"),
    ],
)
def test_garbled_series_item_fails(item, says):
    result = rows_tcl(series_circuit() + f"slots {{MNDUM_L {item}}}")
    assert result.returncode == 1, result.stdout
    assert result.stdout.strip() == f"error: {says}", result.stdout


@pytest.mark.parametrize(
    "items, pair",
    [
        ("{series MNLAT_L MNIN_L}", ("MNLAT_L", "MNIN_L")),
        ("MNDUM_L {series MNLAT_L MNIN_L}", ("MNLAT_L", "MNIN_L")),
        ("{series MNIN_L MNLAT_L} MNDUM_L", ("MNIN_L", "MNLAT_L")),
    ],
)
def test_series_pair_shares_its_contact(tmp_path, pdk_root, items, pair):
    """The latch nmos of two fingers has X or LN at both ends. A dummy
    beside it could share LN, but the solver shares X with the input device."""
    result = rows_magic(pdk_root, tmp_path, series_circuit() + f"""
        show [taysize::layout::fit_row stack [slots {{{items}}}] up {{}} 20000]
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    [(unshared, slots)] = shown(result.stdout)
    first, second = (slots[name] for name in pair)
    assert unshared == 0, result.stdout
    assert second["joins"] == pair[0], result.stdout
    assert first["contacts"][-1] == second["contacts"][0] == "X", result.stdout
    assert first["end"] == second["start"], result.stdout


def undrawable_pattern():
    """The sizing loop's pattern for a build log line of sizes that the floorplan cannot draw."""
    result = run_tcl(require_tool("tclsh"), ["size"], "puts $taysize::size::undrawable", timeout=30)
    assert result.returncode == 0 and result.stdout.strip(), result.stdout + result.stderr
    return f"senseamp layout: .*({result.stdout.strip()})"


@pytest.mark.parametrize("first, second", [("2.00", "1.00"), ("1.00", "2.00")])
def test_series_pair_of_unequal_finger_widths_fails(tmp_path, pdk_root, first, second):
    result = rows_magic(pdk_root, tmp_path, series_circuit(first, second) + """
        show [taysize::layout::fit_row stack [slots {MNDUM_L {series MNLAT_L MNIN_L}}] up {} 20000]
    """)
    message = "row stack: MNLAT_L and MNIN_L in series share no diffusion contact at these sizes"
    assert result.returncode == 1, result.stdout
    assert result.stdout.splitlines()[-1] == f"error: {message}", result.stdout
    # the sizing loop reads the failed build's line as undrawable sizes
    grep = subprocess.run([require_tool("grep"), "-E", "-c", undrawable_pattern()],
                          input=f"senseamp layout: {message}\n", capture_output=True, text=True)
    assert grep.stdout.strip() == "1", grep.stdout + grep.stderr


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_folded_series_pair_joins_only_where_both_have_fingers(tmp_path, pdk_root, first, second):
    """A row too wide by 5 nm folds in two. The device of one finger has
    none in the upper part, where the other stands alone."""
    result = rows_magic(pdk_root, tmp_path, series_circuit(first_fingers=first, second_fingers=second) + """
        set row [slots {{series MNLAT_L MNIN_L}}]
        set whole [dict get [taysize::layout::solve_row $row up {}] width]
        show [taysize::layout::fit_row stack $row up {} [expr {$whole - 5}]]
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    [(lower_unshared, lower), (upper_unshared, upper)] = shown(result.stdout)
    assert (lower_unshared, upper_unshared) == (0, 0), result.stdout
    assert list(lower) == ["MNLAT_L", "MNIN_L"] and lower["MNIN_L"]["joins"] == "MNLAT_L", result.stdout
    assert lower["MNLAT_L"]["end"] == lower["MNIN_L"]["start"], result.stdout
    alone = "MNIN_L" if first == 1 else "MNLAT_L"
    assert list(upper) == [alone] and upper[alone]["joins"] == "-", result.stdout


# FOLDED ROWS IN THE STACK
@pytest.mark.parametrize(
    "stack, name, parts",
    [
        ("ring foot stack latchp rail output ring", "latchp", "latchp"),
        ("ring foot stack0 stack1 latchp rail output ring", "stack", "stack0 stack1"),
        ("ring foot stack latchp rail output ring", "latch", ""),
        ("ring foot stack latchp0 latchp1 rail output ring", "latch", ""),
    ],
)
def test_row_parts(stack, name, parts):
    result = word(f"puts <[taysize::layout::row_parts {{{stack}}} {name}]>")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"<{parts}>"


# GATE TIES
def drawn_row(pdk_root, tmp_path, items, length="0.13"):
    """Draws a row of the stack's devices in Magic with rows.tcl's draw_row:
    the output, and the drain, gate and source of each extracted transistor."""
    result = rows_magic(pdk_root, tmp_path, f"""
        circuit {{
            MNDUM_L nmos 1.00 1 {length} LN VSS VSS
            MNLAT_L nmos 1.00 1 0.13 LN RN X
            MNIN_L  nmos 1.00 2 0.13 X INP TAIL
            MNIN_R  nmos 1.00 2 0.13 Y INN TAIL
            MNLAT_R nmos 1.00 1 0.13 RN LN Y
            MNDUM_R nmos 1.00 1 {length} RN VSS VSS
        }}
        draw_row {{{items}}} {tmp_path}/extracted
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "drc 0" in lines, result.stdout
    devices = [line.split()[1:4] for line in (tmp_path / "extracted/row.spice").read_text().splitlines()
               if line.startswith("X") and "sg13_lv_nmos" in line]
    return lines, devices


def gate_pins(lines):
    return sorted(line.split()[2] for line in lines if line.startswith("pin gate "))


@pytest.mark.parametrize("length", ["0.13", "0.50"])
def test_end_device_gate_ties_to_its_outer_contact(tmp_path, pdk_root, length):
    """The stack row of the floorplan, whose dummies on VSS at the ends tie
    their gates to their outer contacts and leave the router no gate pin.
    Magic's DRC finds no error in the row, and the extracted row has each
    dummy's gate on the node of its outer contact alone. At the least
    length the pad's own Metal1 reaches the contact's, and a longer dummy
    needs the tie's bar."""
    stack = "MNDUM_L {series MNLAT_L MNIN_L} {series MNIN_R MNLAT_R} MNDUM_R"
    lines, devices = drawn_row(pdk_root, tmp_path, stack, length)
    contacts = [line for line in lines if line.startswith("contacts ")]
    assert [contacts[0], contacts[-1]] == ["contacts MNDUM_L VSS LN", "contacts MNDUM_R RN VSS"], lines
    assert gate_pins(lines) == ["INN", "INP", "LN", "RN"], lines
    assert len(devices) == 8, devices
    tied = [device for device in devices if device[1] in (device[0], device[2])]
    assert len(tied) == 2, devices
    for device in tied:
        others = [node for other in devices if other is not device for node in other]
        assert device[1] not in others, f"{device} ties its gate to a shared contact"


@pytest.mark.parametrize(
    "items, placed, gates",
    [
        ("{series MNLAT_L MNIN_L} {series MNIN_R MNLAT_R}", "contacts MNLAT_L LN X", ["INN", "INP", "LN", "RN"]),
        ("MNLAT_L MNDUM_L MNLAT_R", "contacts MNDUM_L LN VSS", ["LN", "RN", "VSS"]),
    ],
)
def test_gate_off_the_outer_contact_keeps_its_pin(tmp_path, pdk_root, items, placed, gates):
    """The latch nmos at the ends of a row without dummies have their gates
    on another net than their outer contacts, and a dummy inside a row is at
    no end: each keeps its gate pin, and no gate meets a contact."""
    lines, devices = drawn_row(pdk_root, tmp_path, items)
    assert placed in lines, lines
    assert gate_pins(lines) == gates, lines
    assert devices and all(device[1] not in (device[0], device[2]) for device in devices), devices


def test_committed_cell_draws_clean(tmp_path, pdk_root):
    """The committed sizes draw with the dummies' gates tied at the ends of
    the stack row, and Magic's DRC finds no error."""
    magic = require_tool("magic")
    for part in ("cells", "lib"):
        shutil.copytree(ROOT / part, tmp_path / part)
    gds = tmp_path / "build/gds/senseamp.gds"
    result = draw(magic, pdk_root, tmp_path, "cells/senseamp/senseamp.sizes", "cells/senseamp/senseamp.spice",
                  gds.relative_to(tmp_path), 300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "magic drc: 0" in output, output
    assert re.search(r"^    MNDUM_L .* contacts VSS \S+$", output, re.M), output
    assert re.search(r"^    MNDUM_R .* contacts \S+ VSS$", output, re.M), output
    assert gds.stat().st_size > 0


# LISTED MISS
@pytest.mark.xfail(strict=True, reason=(
    "listed miss taysize:misses:layout_drc: at the sizes of tests/cases/layout/drc_miss.sizes, "
    "which the sizing loop reached, the layout library drew 4 Magic DRC errors with the floorplan of "
    "commit 03e6601, whose cause we did not find; the stacked floorplan refuses the sizes, whose stack row does not fit"
))
def test_loop_sizes_draw_clean():
    views = "build/tests/drc_miss"
    result = subprocess.run(
        [require_tool("make"), "views", f"VIEWS={views}", "CELLS=senseamp", "SIZES=tests/cases/layout/drc_miss.sizes"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


# GAPS BETWEEN PIECES OF ONE NET
def close_gaps(pieces):
    result = run_tcl(require_tool("tclsh"), ["layout/rows", "layout/router"],
                     f"puts [taysize::layout::close_gaps {{{pieces}}}]", timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.split("\n")[0]


@pytest.mark.parametrize("pieces, joined", [
    # the two mirrored halves of a symmetric net at the centre, in both orders
    ("{m2 3 3215 3415} {m2 3 3425 3625} {via1 3315 2245}", "{m2 3 3215 3625} {via1 3315 2245}"),
    ("{m2 3 3425 3625} {m2 3 3215 3415} {via1 3315 2245}", "{m2 3 3215 3625} {via1 3315 2245}"),
    ("{m3 7 1000 2000} {m3 7 2100 2500}", "{m3 7 1000 2500}"),
])
def test_pieces_closer_than_the_space_join(pieces, joined):
    assert close_gaps(pieces) == joined


@pytest.mark.parametrize("pieces", [
    "{m2 3 3000 3200} {m2 3 3410 3600}",
    "{m2 3 3000 3200} {m2 4 3205 3600}",
])
def test_pieces_at_the_space_or_on_two_tracks_stay(pieces):
    assert close_gaps(pieces) == pieces


# SUPPLY ACCESS
CENTRE = 3420


def reach(pdk_root, tmp_path, blocks):
    """Runs tests/cases/layout/access.tcl's stand-in in Magic, another net's
    Metal3 on the blocks {COLUMN FROM TO ...}: (pads, nets, drc, the access
    line), or the error last."""
    script = tmp_path / "reach.tcl"
    script.write_text(
        f"source {CASES}/access.tcl\n"
        f"if {{[catch {{reach {{{blocks}}}}} message]}} {{puts \"error: $message\"; exit 1}}\n"
        "quit -noprompt\n"
    )
    result = subprocess.run(
        [require_tool("magic"), "-dnull", "-noconsole",
         "-rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"), str(script)],
        cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
    )
    if result.returncode != 0:
        return None, None, None, result.stdout.splitlines()[-1]
    pads, nets, drc, said = [], [], None, None
    for line in result.stdout.splitlines():
        if match := re.fullmatch(r"pad (\d+) (\d+) (\d+) (\d+) net (\d+) (\d+) (\d+) (\d+)", line):
            numbers = [int(value) for value in match.groups()]
            pads.append(tuple(numbers[:4]))
            nets.append(tuple(numbers[4:]))
        elif match := re.fullmatch(r"drc (\d+)", line):
            drc = int(match.group(1))
        elif line.startswith("access: "):
            said = line
    assert pads and drc is not None and said, result.stdout + result.stderr
    return pads, nets, drc, said


def centres(pads):
    return sorted((x0 + x1) // 2 for x0, y0, x1, y1 in pads)


def test_stacks_land_on_the_rail_mirrored(pdk_root, tmp_path):
    """With a net on the centre column, as SAE is in the cell, the pair next
    to it takes the stacks. Each Metal4 pad's net, as Magic selects it,
    spans the whole rail, and Magic's DRC finds no error."""
    pads, nets, drc, said = reach(pdk_root, tmp_path, "7 0 3000")
    assert centres(pads) == [3000, 3840]
    assert said.endswith("pads mirrored on every layer"), said
    left, right = sorted(pads)
    assert (left[0] + right[2], left[1], left[3]) == (2 * CENTRE, right[1], right[3])
    for x0, y0, x1, y1 in nets:
        assert x0 <= 510 and x1 >= 6330 and y0 <= 1000 and y1 >= 1240, nets
    assert drc == 0


@pytest.mark.parametrize("blocks", ["6 0 3000", "8 0 3000"], ids=["left", "right"])
def test_one_side_blocked_moves_the_pair_out(pdk_root, tmp_path, blocks):
    """A column taken on either side of the centre leaves its mirror image
    free, and the stacks go to the next pair out, never one alone."""
    pads, nets, drc, said = reach(pdk_root, tmp_path, blocks)
    assert centres(pads) == [2580, 4260]
    assert drc == 0


@pytest.mark.parametrize("start, placed", [(1355, [3000, 3840]), (1350, [2580, 4260])])
def test_metal3_above_the_rail_at_the_space(pdk_root, tmp_path, start, placed):
    """Another net's Metal3 on the pair's columns from 1.355 um leaves the
    space of 0.21 um above a Metal3 landing whose cut sits on the rail's
    lower edge at 1.00 um; from 1.350 um the pair moves out."""
    pads, nets, drc, said = reach(pdk_root, tmp_path, f"6 {start} 3000 8 {start} 3000")
    assert centres(pads) == placed
    assert drc == 0


@pytest.mark.parametrize("blocks", ["6 0 720 8 1500 3000", "8 0 720 6 1500 3000"], ids=["left", "right"])
def test_unmirrored_routes_give_each_landing_its_own_pad(pdk_root, tmp_path, blocks):
    """Metal3 of another net below the rail on one column of the pair and
    above it on the other leaves no Metal3 landing whose mirror image is
    free. Each half takes its own, and the cuts and the Metal4 pads stay
    mirrored, in both orders."""
    pads, nets, drc, said = reach(pdk_root, tmp_path, blocks)
    assert centres(pads) == [3000, 3840]
    left, right = sorted(pads)
    assert (left[0] + right[2], left[1], left[3]) == (2 * CENTRE, right[1], right[3])
    assert said.endswith("pads mirrored but on m3"), said
    assert drc == 0


@pytest.mark.parametrize("free, placed", [(4, 2160), (10, 4680)], ids=["left", "right"])
def test_no_mirrored_place_gives_one_stack_off_the_centre(pdk_root, tmp_path, free, placed):
    """With one column free on one side only, as an unmatched circuit such as
    a planted fault can route, one stack takes it, in both orders."""
    blocks = " ".join(f"{column} 1300 3000" for column in range(15) if column != free)
    pads, nets, drc, said = reach(pdk_root, tmp_path, blocks)
    assert centres(pads) == [placed]
    assert said.endswith("one stack off the centre, since no mirrored place is free"), said
    assert drc == 0


def test_rail_without_a_free_place_fails(pdk_root, tmp_path):
    blocks = " ".join(f"{column} 1300 3000" for column in range(15))
    pads, nets, drc, message = reach(pdk_root, tmp_path, blocks)
    assert pads is None
    assert message == ("error: access: no free place over the VDD rail at x 0.510 to 6.330 um, "
                       "y 1.000 to 1.240 um for a via stack to Metal4")


@pytest.mark.parametrize(
    "call, says",
    [
        ("access VDD tap", "access: 'tap' is no supply item, not rail or ring"),
        ("access VSS ring", "access: the ring's side is bottom or top, not ''"),
        ("access VSS ring left", "access: the ring's side is bottom or top, not 'left'"),
        ("access VDD rail top", "access: the rail has no side, and 'top' was given"),
    ],
)
def test_garbled_access_word_fails(call, says):
    result = word(f"namespace eval taysize::layout::words {{{call}}}")
    assert result.returncode == 1, result.stdout
    assert result.stdout.strip() == f"error: {says}", result.stdout


@pytest.mark.parametrize(
    "access, ports, rails, says",
    [
        ("VSS rail {}", "VDD VSS", "{510 8770 6330 9010}", "access: the rail carries VDD, not VSS"),
        ("VDD ring bottom", "VDD VSS", "{510 8770 6330 9010}", "access: the ring carries VSS, not VDD"),
        ("VDD rail {}", "VSS", "{510 8770 6330 9010}", "access: VDD is no port of the cell"),
        ("VDD rail {}", "VDD VSS", "{510 4770 6330 5010} {510 8770 6330 9010}",
         "access: the stack has 2 rails, and the word reaches one"),
    ],
)
def test_access_to_another_net_or_rail_fails(access, ports, rails, says):
    result = word(f"taysize::layout::access_rail {{{access}}} {{{ports}}} {{{rails}}} 6840 11640")
    assert result.returncode == 1, result.stdout
    assert result.stdout.strip() == f"error: {says}", result.stdout


@pytest.mark.parametrize("access, rail", [
    ("VDD rail {}", "510 8770 6330 9010"),
    ("VSS ring bottom", "330 0 6510 330"),
    ("VSS ring top", "330 11310 6510 11640"),
])
def test_access_reaches_its_item(access, rail):
    result = word(f"puts [taysize::layout::access_rail {{{access}}} {{VDD VSS}} {{{{510 8770 6330 9010}}}} 6840 11640]")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == rail
