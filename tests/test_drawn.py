import re
import subprocess

import pytest

from conftest import ROOT, read_sizes, require_tool, run_tcl

CASES = ROOT / "tests/cases/drawn"
EXTRACTED = ROOT / "build/extracted/bitcell.spice"


def words(body):
    """Runs the drawn cell's words in tclsh, Magic's painting recorded by
    tests/cases/drawn/paint.tcl as 'paint LAYER X0 Y0 X1 Y1' lines in nm."""
    return run_tcl(require_tool("tclsh"), ["layout/drawn"], f"source {CASES}/paint.tcl\n{body}", timeout=30)


def painted(stdout):
    return [line for line in stdout.splitlines() if line.startswith(("paint ", "erase "))]


# STRIPS
def test_strip_narrows_between_its_contacts():
    result = words("words {strip nmos 270 570 {0 590 1180} {{305 300 left} {875 200 left}}}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert painted(result.stdout) == [
        "paint ndiff 270 -150 570 1330",
        "paint ndiffc 340 -80 500 80",
        "paint ndiffc 340 510 500 670",
        "paint ndiffc 340 1100 500 1260",
        "erase ndiff 470 740 570 1030",
    ]


def test_strip_narrows_on_the_right():
    result = words("words {strip pmos 1190 1490 {0 590} {{305 150 right}}}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert painted(result.stdout)[-1] == "erase pdiff 1190 150 1340 440"


@pytest.mark.parametrize(
    "strip, says",
    [
        # Gat.d: the gate at 875 keeps 70 nm to the jog at 740, at 870 only 65 nm
        ("strip nmos 270 570 {0 590 1180} {{305 300 left} {870 200 left}}", "closer than Gat.d to a jog"),
        # Cnt.f: a gate at 255 keeps 110 nm to the contact below, at 250 only 105 nm
        ("strip nmos 270 570 {0 590} {{250 300 left}}", "closer than Cnt.f to a contact"),
        # Act.a: 150 nm draws, 140 nm does not
        ("strip pmos 1190 1490 {0 590} {{305 140 left}}", "narrower than Act.a"),
        # Cnt.a and Cnt.c: 300 nm holds a contact, 290 nm does not
        ("strip nmos 270 560 {0 590} {{305 290 left}}", "holds no contact"),
        ("strip nmos 270 570 {0 590} {{305 310 left}}", "wider than its strip"),
        ("strip nmos 270 570 {0 590} {{305 200 up}}", "side 'up' is neither left nor right"),
        ("strip nmos 270 570 {0 590 1180} {{305 300 left}}", "3 contacts hold 2 gates between them, not 1"),
        ("strip cmos 270 570 {0 590} {{305 300 left}}", "kind 'cmos' is neither nmos nor pmos"),
    ],
)
def test_strip_past_a_rule_fails(strip, says):
    result = words(f"words {{{strip}}}")
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


def test_strip_at_its_limits_draws():
    result = words("""words {
        strip nmos 270 570 {0 590} {{255 300 left}}
        strip pmos 1190 1490 {0 590} {{305 150 left}}
    }""")
    assert result.returncode == 0, result.stdout + result.stderr


def test_strip_devices_are_counted_twice_in_a_half():
    result = words("""
        words {half {strip nmos 270 570 {0 590} {{305 300 left}}}}
        puts "drawn $taysize::layout::drawn::drawn"
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "drawn {nmos 300} {nmos 300}" in result.stdout


# HALVES
def test_half_draws_the_image_turned():
    result = words("words {half {metal m1 -145 -105 550 105}}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert painted(result.stdout) == ["paint m1 -145 -105 550 105", "paint m1 2870 1075 3565 1285"]


@pytest.mark.parametrize(
    "script, says",
    [
        ("half {half {metal m1 0 0 200 200}}", "half: a half holds no half"),
        ("half {port BL m2 460 0 660 1180}", "port: a half holds no port"),
        ("port BL poly 0 0 100 100", "port: 'poly' is no metal and no well"),
        ("metal poly 0 0 100 100", "metal: 'poly' is not m1, m2, m3 or m4"),
        ("cut 4 0 0", "cut: level '4' is not 1, 2 or 3"),
    ],
)
def test_bad_word_fails(script, says):
    result = words(f"words {{{script}}}")
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


def test_half_ends_after_an_error():
    result = words("""
        catch {words {half {strip cmos 0 300 {0 590} {{305 300 left}}}}}
        puts "turned $taysize::layout::drawn::turned"
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "turned 0" in result.stdout


# TIES
def test_ties_keep_the_well_rules():
    result = words("puts [words {ties -800 4220 -460 {-400 100}}]")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = painted(result.stdout)
    # the band, the ntap inside it by NW.e, the ptap below it by NW.f
    assert lines[0] == "paint nwell -800 -1240 4220 -460"
    assert "paint nsd -560 -1000 3980 -700" in lines
    assert "paint psd -800 -1780 4220 -1480" in lines
    assert result.stdout.splitlines()[-1] == "ntap {-800 -980 4220 -720} ptap {-800 -1760 4220 -1500}"


def test_tie_contact_past_the_strip_fails():
    # the ntap starts at -560: a contact at -410 keeps Cnt.c, one at -420 does not
    result = words("words {ties -800 4220 -460 {-410}}")
    assert result.returncode == 0, result.stdout + result.stderr
    result = words("words {ties -800 4220 -460 {-420}}")
    assert result.returncode == 1, result.stdout
    assert "the contact at -420 nm lies outside the ntap strip" in result.stdout


# DEVICES AGAINST THE NETLIST
@pytest.mark.parametrize(
    "drawn, says",
    [
        ("{nmos 300} {nmos 300} {nmos 200} {nmos 200} {pmos 150}", "the cell draws the devices"),
        ("{nmos 300} {nmos 300} {nmos 200} {nmos 200} {pmos 150} {pmos 150} {pmos 150}", "the cell draws the devices"),
        ("{nmos 300} {nmos 300} {nmos 200} {nmos 200} {pmos 150} {pmos 200}", "the cell draws the devices"),
    ],
)
def test_drawn_devices_differ_from_netlist(drawn, says):
    result = words(f"""
        set taysize::layout::drawn::drawn {{{drawn}}}
        taysize::layout::drawn::check_devices [taysize::layout::read_netlist {ROOT}/cells/bitcell/bitcell.spice bitcell] bitcell.spice
    """)
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


def test_drawn_devices_match_netlist():
    result = words(f"""
        set taysize::layout::drawn::drawn {{{{pmos 150}} {{nmos 200}} {{nmos 300}} {{nmos 300}} {{nmos 200}} {{pmos 150}}}}
        taysize::layout::drawn::check_devices [taysize::layout::read_netlist {ROOT}/cells/bitcell/bitcell.spice bitcell] bitcell.spice
        puts matched
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "matched" in result.stdout


# TILE NETLIST
def tile(body):
    return run_tcl(require_tool("tclsh"), ["tile"], body, timeout=30)


def test_tile_netlist_numbers_rows_and_columns():
    result = tile(f"""
        set spec [taysize::tile::read_spec {CASES}/pair.tcl]
        puts [taysize::tile::netlist pairs $spec [taysize::tile::ports {CASES}/cell.spice pair]]
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        ".subckt pairs BL0 BL1 WL0 WL1 VDD VSS",
        "Xcell_0_0 BL0 WL0 VDD VSS pair",
        "Xcell_0_1 BL1 WL0 VDD VSS pair",
        "Xcell_1_0 BL0 WL1 VDD VSS pair",
        "Xcell_1_1 BL1 WL1 VDD VSS pair",
        ".ends",
    ]


@pytest.mark.parametrize(
    "body, says",
    [
        ("taysize::tile::read_spec {CASES}/norows.tcl", "tile(rows) '0' is no count"),
        ("taysize::tile::read_spec {CASES}/nocolumns.tcl", "gives no tile(columns)"),
        ("taysize::tile::read_spec {CASES}/garbled.tcl", "missing close-brace"),
        ("taysize::tile::read_spec {CASES}/missing.tcl", "missing.tcl not found"),
        ("taysize::tile::ports {CASES}/missing.spice pair", "missing.spice not found"),
        ("taysize::tile::ports {CASES}/cell.spice nocell", "has no .subckt nocell"),
        ("taysize::tile::tile_ports [taysize::tile::read_spec {CASES}/otherport.tcl] {{BL WL VDD VSS}}",
         "the tile numbers BLB, which is no port of pair"),
    ],
)
def test_bad_tile_input_fails(body, says):
    result = tile(body.replace("{CASES}", str(CASES)))
    assert result.returncode == 1, result.stdout
    assert says in result.stdout, result.stdout


# EXTRACTED WIDTHS
def devices(path):
    """(kind, gate, {source, drain}) -> (w, l) of each device line of a
    netlist's bitcell, an unread line failing the test."""
    found = {}
    for line in path.read_text().splitlines():
        if not line or line[0] in "*C." or line.startswith("+"):
            continue
        match = re.fullmatch(r"X\S+ (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos) .*\bw=([\d.]+)u l=([\d.]+)u.*", line)
        if not match:
            pytest.fail(f"unread line of {path}: {line}")
        drain, gate, source, _, kind, width, length = match.groups()
        key = (kind, gate.upper(), frozenset((drain.upper(), source.upper())))
        assert key not in found, f"two devices at {key} in {path}"
        found[key] = (float(width), float(length))
    return found


def test_garbled_netlist_is_not_read():
    with pytest.raises(pytest.fail.Exception, match="unread line"):
        devices(CASES / "garbled.spice")


def test_extracted_widths_match_sizes():
    """The narrowed access and pull-up devices extract at their drawn widths."""
    result = subprocess.run(
        [require_tool("signoff"), "extract", "signoff/sram8x8.toml", "bitcell"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = devices(EXTRACTED)
    schematic = devices(ROOT / "cells/bitcell/bitcell.spice")
    assert extracted.keys() == schematic.keys()
    names = {}
    for line in (ROOT / "cells/bitcell/bitcell.spice").read_text().splitlines():
        match = re.match(r"X(\S+) (\S+) (\S+) (\S+) \S+ sg13_lv_(nmos|pmos)", line)
        if match:
            name, drain, gate, source, kind = match.groups()
            names[(kind, gate, frozenset((drain, source)))] = name
    sizes = read_sizes(ROOT / "cells/bitcell/bitcell.sizes")
    assert sorted(names.values()) == sorted(sizes)
    for key, name in names.items():
        kind, finger_width, fingers, length = sizes[name]
        assert extracted[key] == (float(finger_width) * int(fingers), float(length)), name
