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
    assert "build/gds/" not in result.stdout


def test_unknown_variant_fails():
    result = dry_run("views", "VARIANT=nothing")
    assert result.returncode != 0
    assert "no cell of CELLS has a variant nothing" in result.stderr


def test_schematic_takes_no_variant():
    result = dry_run("schematic", "VARIANT=least")
    assert result.returncode != 0
    assert "takes no VARIANT" in result.stderr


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
