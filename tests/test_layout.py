import os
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


# LISTED MISS
@pytest.mark.xfail(strict=True, reason=(
    "listed miss taysize:misses:layout_drc: at the sizes of tests/cases/layout/drc_miss.sizes, "
    "which the sizing loop reached, the layout library drew 4 Magic DRC errors with the floorplan of "
    "commit 03e6601, whose cause we did not find; the stacked floorplan refuses the sizes, whose stack row does not fit"
))
def test_loop_sizes_draw_clean():
    views = "build/tests/drc_miss"
    result = subprocess.run(
        [require_tool("make"), "views", f"VIEWS={views}", "SIZES=tests/cases/layout/drc_miss.sizes"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
