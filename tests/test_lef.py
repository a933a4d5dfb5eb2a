import os
import re
import subprocess

import pytest

from conftest import ROOT, require_tool

CASES = ROOT / "tests/cases/lef"
BUILT = ROOT / "build/lef/senseamp.lef"
PINS = {
    "BL": ("INPUT", "SIGNAL"), "BLB": ("INPUT", "SIGNAL"), "SAE": ("INPUT", "SIGNAL"),
    "Q": ("OUTPUT", "SIGNAL"), "QB": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}


def write_lef(pdk_root, magdir, netlist, lef):
    """Runs lib/taysize/layout/lef.tcl as the Makefile does."""
    env = dict(os.environ, TAYSIZE_CELL="senseamp", TAYSIZE_MAG=str(magdir),
               TAYSIZE_NETLIST=str(netlist), TAYSIZE_LEF=str(lef))
    return subprocess.run(
        [require_tool("magic"), "-dnull", "-noconsole",
         "-rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"), "lib/taysize/layout/lef.tcl"],
        cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )


# THE BUILT ABSTRACT
def test_abstract_is_a_block_with_directions_and_uses():
    assert BUILT.is_file(), "make views writes build/lef/senseamp.lef before the tests"
    text = BUILT.read_text()
    assert "  CLASS BLOCK ;" in text
    pins = {
        name: (direction, use)
        for name, direction, use in re.findall(r"PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text)
    }
    assert pins == PINS


# BAD INPUT
@pytest.mark.parametrize(
    "magdir, netlist, says",
    [
        ("build/mag", CASES / "extra_port.spice", "extra_port.spice has no port label in the layout of senseamp"),
        ("build/mag", CASES / "no_vss.spice", "port VSS of the layout is no port of"),
        ("tests/cases/lef", "build/netlist/senseamp.spice", "tests/cases/lef/senseamp.mag not found"),
    ],
    ids=["extra_port", "no_vss", "no_layout"],
)
def test_bad_input_fails(pdk_root, tmp_path, magdir, netlist, says):
    lef = tmp_path / "senseamp.lef"
    result = write_lef(pdk_root, magdir, netlist, lef)
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert says in output, output
    assert not lef.exists()


# SUPPLIES FROM ABOVE
def pin_rects(text, name):
    """The rectangles of a PIN by layer, in nm: layer -> [(x0, y0, x1, y1)]."""
    block = re.search(rf"\n  PIN {name}\n(.*?)\n  END {name}\n", text, re.S)
    assert block, f"no PIN {name}"
    return layer_rects(block.group(1))


def layer_rects(block):
    rects = {}
    layer = None
    for line in block.splitlines():
        if match := re.fullmatch(r"\s*LAYER (\S+) ;", line):
            layer = match.group(1)
        elif match := re.fullmatch(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
            rects.setdefault(layer, []).append(tuple(round(float(value) * 1000) for value in match.groups()))
    return rects


def open_pads(text, name):
    """The Metal4 ports of a supply in an abstract, a pair mirrored about the
    cell's centre that no obstruction on Metal4 covers; fails otherwise."""
    width = round(float(re.search(r"\n  SIZE (\S+) BY", text).group(1)) * 1000)
    rects = pin_rects(text, name)
    assert "Metal1" in rects, rects
    pads = sorted(rects.get("Metal4", []))
    assert len(pads) == 2, rects
    left, right = pads
    assert (left[0] + right[2], left[1], left[3]) == (width, right[1], right[3]), pads
    obstructions = layer_rects(re.search(r"\n  OBS\n(.*?)\n  END\n", text, re.S).group(1)).get("Metal4", [])
    for x0, y0, x1, y1 in pads:
        for u0, v0, u1, v1 in obstructions:
            assert max(x0, u0) >= min(x1, u1) or max(y0, v0) >= min(y1, v1), (pads, (u0, v0, u1, v1))
    return pads


@pytest.mark.parametrize("name", ["VDD", "VSS"])
def test_supplies_have_metal4_ports_mirrored_and_open(name):
    """The via stacks on the VDD rail and the ring's bottom side end in
    Metal4 pads, which the abstract lists as ports of the supply beside its
    Metal1, mirrored about the cell's centre, and no obstruction on Metal4
    covers them."""
    assert BUILT.is_file(), "make views writes build/lef/senseamp.lef before the tests"
    open_pads(BUILT.read_text(), name)


def test_open_metal4_supply_of_a_made_up_abstract():
    assert open_pads((CASES / "good_vdd.lef").read_text(), "VDD") == [(2900, 8715, 3100, 9435), (3740, 8715, 3940, 9435)]


@pytest.mark.parametrize("case", ["metal1_vdd.lef", "covered_vdd.lef", "unmirrored_vdd.lef", "no_vdd.lef"])
def test_abstract_without_open_metal4_supply_fails(case):
    with pytest.raises(AssertionError):
        open_pads((CASES / case).read_text(), "VDD")
