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
