import shutil
import subprocess

import pytest

from conftest import ROOT, read_sizes, require_tool

SIZES = ROOT / "cells/senseamp/senseamp.sizes"
VARIANTS = ROOT / "cells/senseamp/variants"
DOUBLED = {"MNIN_L", "MNIN_R", "MNTAIL"}


def dry_run(*arguments):
    """The commands that make would run, from the root."""
    return subprocess.run(
        [require_tool("make"), "-n", "--no-print-directory", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# PATTERN RULES
def test_views_of_every_cell():
    result = dry_run("views", "CELLS=senseamp other")
    assert result.returncode == 0, result.stderr
    for cell in ("senseamp", "other"):
        assert f"schematic cells/{cell}/{cell}.sch sizes cells/{cell}/{cell}.sizes netlist build/netlist/{cell}.spice" in result.stdout
        assert (
            f"TAYSIZE_SIZES=cells/{cell}/{cell}.sizes TAYSIZE_NETLIST=build/netlist/{cell}.spice "
            f"TAYSIZE_GDS=build/gds/{cell}.gds TAYSIZE_ROUTE=1"
        ) in result.stdout
        assert f"cells/{cell}/{cell}_layout.tcl < /dev/null > build/gds/{cell}.log" in result.stdout


def test_layout_follows_its_netlist():
    lines = dry_run("layout").stdout.splitlines()
    xschem = next(number for number, line in enumerate(lines) if line.startswith("xschem "))
    magic = next(number for number, line in enumerate(lines) if "magic " in line)
    assert xschem < magic


def test_lef_follows_its_layout():
    lines = dry_run("views").stdout.splitlines()
    layout = next(number for number, line in enumerate(lines) if "senseamp_layout.tcl" in line)
    lef = next(number for number, line in enumerate(lines) if line.startswith("TAYSIZE_CELL=senseamp "))
    assert layout < lef
    assert lines[lef].startswith(
        "TAYSIZE_CELL=senseamp TAYSIZE_MAG=build/mag TAYSIZE_NETLIST=build/netlist/senseamp.spice "
        "TAYSIZE_LEF=build/lef/senseamp.lef"
    ), lines[lef]


def test_placement_unrouted():
    result = dry_run("placement")
    assert result.returncode == 0, result.stderr
    assert "TAYSIZE_GDS=build/placement/senseamp.gds TAYSIZE_ROUTE=0" in result.stdout


# VARIANTS
def test_variant_views():
    result = dry_run("views", "VARIANT=least")
    assert result.returncode == 0, result.stderr
    assert "sizes cells/senseamp/variants/least.sizes netlist build/variants/least/netlist/senseamp.spice" in result.stdout
    assert (
        "TAYSIZE_SIZES=cells/senseamp/variants/least.sizes TAYSIZE_NETLIST=build/variants/least/netlist/senseamp.spice "
        "TAYSIZE_GDS=build/variants/least/gds/senseamp.gds"
    ) in result.stdout
    assert "TAYSIZE_MAG=build/variants/least/mag TAYSIZE_NETLIST=build/variants/least/netlist/senseamp.spice " \
        "TAYSIZE_LEF=build/variants/least/lef/senseamp.lef" in result.stdout
    assert "build/gds/" not in result.stdout
    assert "build/lef/" not in result.stdout


def test_unknown_variant_fails():
    result = dry_run("views", "VARIANT=nothing")
    assert result.returncode != 0
    assert "no cell of CELLS has a variant nothing" in result.stderr


def test_schematic_takes_no_variant():
    result = dry_run("schematic", "VARIANT=least")
    assert result.returncode != 0
    assert "takes no VARIANT" in result.stderr


def test_abstract_takes_no_variant():
    result = dry_run("abstract", "VARIANT=least")
    assert result.returncode != 0
    assert "make abstract writes the committed views, so it takes no VARIANT" in result.stderr


def test_least_at_lower_bounds():
    committed, least = read_sizes(SIZES), read_sizes(VARIANTS / "least.sizes")
    assert least.keys() == committed.keys()
    for instance, (kind, finger_width, fingers, length) in least.items():
        assert kind == committed[instance][0], instance
        assert (finger_width, fingers, length) == ("0.15", "1", "0.13"), instance


@pytest.mark.parametrize("instance", sorted(read_sizes(SIZES)))
def test_doubled_from_committed(instance):
    kind, finger_width, fingers, length = read_sizes(SIZES)[instance]
    if instance in DOUBLED:
        fingers = str(2 * int(fingers))
    assert read_sizes(VARIANTS / "doubled.sizes").get(instance) == (kind, finger_width, fingers, length), (
        "doubled.sizes is the committed sizes with the input pair and the tail at twice their fingers"
    )


def test_doubled_instances():
    assert read_sizes(VARIANTS / "doubled.sizes").keys() == read_sizes(SIZES).keys()


# SIZES FAULTS
def patched(tmp_path, name):
    """The committed sizes with a fault patch applied, read back."""
    target = tmp_path / "cells/senseamp"
    target.mkdir(parents=True)
    shutil.copy(SIZES, target / "senseamp.sizes")
    patch = ROOT / "tests/faults" / name
    assert patch.read_text().startswith("Deliberate test bug:")
    result = subprocess.run(
        [require_tool("patch"), "-p1", "-s", "-i", str(patch)],
        cwd=tmp_path, capture_output=True, text=True, timeout=30,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return read_sizes(target / "senseamp.sizes")


def changed(before, after):
    return {name for name in before if before[name] != after[name]}


def test_double_input_fault_doubles_one_input_device(tmp_path):
    before = read_sizes(SIZES)
    after = patched(tmp_path, "double_input.patch")
    assert changed(before, after) == {"MNIN_L"}
    kind, finger, fingers, length = before["MNIN_L"]
    assert after["MNIN_L"] == (kind, finger, str(2 * int(fingers)), length)


def test_quarter_tail_fault_keeps_one_finger_of_four(tmp_path):
    before = read_sizes(SIZES)
    after = patched(tmp_path, "quarter_tail.patch")
    assert changed(before, after) == {"MNTAIL"}
    kind, finger, fingers, length = before["MNTAIL"]
    assert fingers == "4"
    assert after["MNTAIL"] == (kind, finger, "1", length)


# SIZING LOOP
def test_size_passes_its_options():
    result = dry_run("size", "RUN=trial", "START=cells/senseamp/variants/noreset.sizes",
                     "SCHEMATIC=cells/senseamp/variants/noreset/senseamp.sch", "AIM=energy", "JOBS=3")
    assert result.returncode == 0, result.stderr
    command = " ".join(result.stdout.replace("\\\n", " ").split())
    assert command == (
        "JOBS=3 bin/taysize size senseamp --run trial --start cells/senseamp/variants/noreset.sizes "
        "--schematic cells/senseamp/variants/noreset/senseamp.sch --aim energy"
    )


def test_size_refuses_a_variant():
    result = dry_run("size", "VARIANT=least")
    assert result.returncode != 0
    assert "make size starts from START and SCHEMATIC, not a VARIANT" in result.stderr


# TILES
def test_tile_follows_its_cell():
    lines = dry_run("views").stdout.splitlines()
    cell_netlist = next(number for number, line in enumerate(lines) if "netlist build/netlist/bitcell.spice" in line)
    tile_netlist = next(number for number, line in enumerate(lines) if line.startswith("tclsh lib/taysize/tile.tcl"))
    cell_layout = next(number for number, line in enumerate(lines) if "cells/bitcell/bitcell_layout.tcl" in line)
    tile_layout = next(number for number, line in enumerate(lines) if "cells/tile4x4/tile4x4_layout.tcl" in line)
    assert cell_netlist < tile_netlist < tile_layout
    assert cell_layout < tile_layout
    assert lines[tile_netlist] == "tclsh lib/taysize/tile.tcl tile4x4 build/netlist/bitcell.spice build/netlist/tile4x4.spice"


def test_variant_builds_no_tile():
    result = dry_run("views", "VARIANT=least")
    assert result.returncode == 0, result.stderr
    assert "tile4x4" not in result.stdout
    assert "bitcell" not in result.stdout


def test_sizes_name_one_cell():
    result = dry_run("views", "SIZES=cells/senseamp/variants/least.sizes")
    assert result.returncode != 0
    assert "SIZES and SCHEMATIC build one cell, and CELLS names 2" in result.stderr
    result = dry_run("views", "CELLS=senseamp", "SIZES=cells/senseamp/variants/least.sizes", "VIEWS=build/trial")
    assert result.returncode == 0, result.stderr
    assert "tile4x4" not in result.stdout
