import shutil

import pytest

from conftest import ROOT, require_tool, run_taysize, run_tcl

CASES = ROOT / "tests/cases/symbol"
SYMBOL = "cells/senseamp/senseamp.sym"
COMMITTED = "cells/senseamp/senseamp.spice"
BUILT = "build/netlist/senseamp.spice"
PINS = [("BL", "I"), ("BLB", "I"), ("SAE", "I"), ("Q", "O"), ("QB", "O"), ("VDD", "B"), ("VSS", "B")]


def pins(symbol, *netlists):
    return run_taysize("pins", str(symbol), *map(str, netlists), timeout=30)


def symbol_order(path):
    """The pins of a symbol in the order that the reader gives them."""
    result = run_tcl(require_tool("tclsh"), ["common", "pins"], f"""
        puts [lmap pin [taysize::pins::read_symbol {{{path}}}] {{dict get $pin name}}]
    """, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.split()


# THE CELL'S SYMBOL
def test_symbol_agrees_with_both_netlists():
    assert (ROOT / BUILT).is_file(), "make views writes build/netlist/senseamp.spice before the tests"
    result = pins(SYMBOL, COMMITTED, BUILT)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split()[:2] for line in result.stdout.splitlines()[1:-1]]
    assert [tuple(row) for row in rows] == PINS, result.stdout


def test_sim_pinnumber_orders_the_pins():
    result = pins(CASES / "numbered/senseamp.sym", COMMITTED)
    assert result.returncode == 0, result.stdout + result.stderr


# XSCHEM'S ORDER
@pytest.mark.parametrize("case", ["swapped", "numbered"])
def test_xschem_writes_the_order_that_the_reader_gives(size_schematic, tmp_path, case):
    """xschem orders the .subckt line by the symbol beside the schematic."""
    shutil.copy(ROOT / "cells/senseamp/senseamp.sch", tmp_path / "senseamp.sch")
    shutil.copy(CASES / case / "senseamp.sym", tmp_path / "senseamp.sym")
    netlist = tmp_path / "senseamp.spice"
    result = size_schematic(tmp_path / "senseamp.sch", "cells/senseamp/senseamp.sizes", netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    subckt = next(line.split() for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    assert subckt[2:] == symbol_order(CASES / case / "senseamp.sym")


# BAD SYMBOLS AND NETLISTS
@pytest.mark.parametrize(
    "symbol, netlist, says",
    [
        ("missing_pin", COMMITTED, "port SAE of the netlist has no pin in the symbol"),
        ("wrong_direction", COMMITTED, "pin QB is I in the symbol (line 25) and O in the netlist"),
        ("swapped", COMMITTED,
         "the symbol orders its pins BLB BL SAE Q QB VDD VSS, and the netlist its ports BL BLB SAE Q QB VDD VSS"),
        ("garbled", COMMITTED, "garbled/senseamp.sym:24: a pin is 'B 5 x1 y1 x2 y2 {attributes}'"),
        ("unclosed", COMMITTED, "unclosed/senseamp.sym:26: a brace that is never closed"),
        ("partly_numbered", COMMITTED,
         "pins VSS have sim_pinnumber and BL BLB SAE Q QB VDD have none, and xschem then ignores it"),
        ("absent", COMMITTED, "absent/senseamp.sym is not a readable file"),
        (None, "no_pininfo.spice", "no_pininfo.spice:3: no *.PININFO line after the .subckt senseamp line"),
        (None, "garbled_pininfo.spice", "unreadable PININFO entry 'SAE', not PORT:I, PORT:O or PORT:B"),
    ],
)
def test_bad_input_fails(symbol, netlist, says):
    symbol = SYMBOL if symbol is None else CASES / symbol / "senseamp.sym"
    netlist = netlist if netlist == COMMITTED else CASES / netlist
    result = pins(symbol, netlist)
    assert result.returncode == 1, result.stdout
    assert says in result.stderr, result.stderr
