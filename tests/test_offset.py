import re

import pytest

from benchrun import CELL, ROOT, BenchFailed, Runner, bench_body, figures, plant_offset, replace_once

CASES = ROOT / "tests/cases"
NO_BRACKET = "offset search found no bracket up to 300 mV"


@pytest.fixture
def runner(ngspice, tool_env, pdk_root, tmp_path):
    return Runner(ngspice, tool_env, pdk_root, tmp_path)


# PARSING
@pytest.mark.parametrize(
    "log",
    [
        "",
        "offset search found no bracket up to 300 mV\n",
        "offset_mv = 1.5\noffset_mv = 1.5\n",
        "offset_mv = \n",
        "offset_mv = nan\n",
        "offset_mv = 1e999\n",
        "offset_mv = 1.2.3\n",
        "offset_mv = 5 mV\n",
    ],
)
def test_unreadable_offset_fails(log):
    with pytest.raises(BenchFailed):
        figures(log, "offset_mv", 1)


def test_offset_line_parses():
    assert figures("qmid = 1.2\noffset_mv = -7.01172\n", "offset_mv", 1) == [-7.01172]


# SEARCH
# A planted offset lies in the last, clamped bracket of 300 mV at 280 mV
@pytest.mark.parametrize(
    "planted_mv, tolerance_mv",
    [(5, 0.2), (-7, 0.2), (120, 1.0), (280, 1.0)],
)
def test_planted_offset_is_found(runner, planted_mv, tolerance_mv):
    found = runner.offset(plant_offset(bench_body("offset"), planted_mv))
    assert found == pytest.approx(planted_mv, abs=tolerance_mv)


def test_double_width_input_is_measured(runner, tmp_path):
    """The design review's fault DR1, one input device at double width."""
    netlist, doubled = re.subn(
        r"^(XMNIN_L .* w=)([0-9.]+)(u .* ng=)([0-9]+)",
        lambda match: f"{match[1]}{2 * float(match[2]):.2f}{match[3]}{2 * int(match[4])}",
        CELL.read_text(), flags=re.MULTILINE,
    )
    assert doubled == 1, "no single XMNIN_L line in the cell netlist"
    cell = tmp_path / "senseamp.spice"
    cell.write_text(netlist)
    assert abs(runner.offset(bench_body("offset"), cell=cell)) > 24


def test_offset_beyond_bracket_fails(runner):
    with pytest.raises(BenchFailed) as failure:
        runner.offset(plant_offset(bench_body("offset"), 320))
    assert NO_BRACKET in failure.value.log


def test_stuck_decision_fails(runner):
    with pytest.raises(BenchFailed) as failure:
        runner.offset(bench_body("offset"), cell=CASES / "offset_stuck.spice")
    assert NO_BRACKET in failure.value.log


# BAD INPUT
def test_missing_cell_fails(runner, tmp_path):
    with pytest.raises(BenchFailed):
        runner.offset(bench_body("offset"), cell=tmp_path / "senseamp.spice")


def test_missing_models_fail(runner, pdk_root):
    models = pdk_root / "nokit/libs.tech/ngspice/models/cornerMOSlv.lib"
    with pytest.raises(BenchFailed):
        runner.offset(bench_body("offset"), models=models)


# The second garble still prints a figure, and only the error lines tell
@pytest.mark.parametrize(
    "line, garbled, printed",
    [
        ("Cbl bl 0 20f\n", "Cbl bl 0 20f 3 4 x(\n", False),
        ("meas tran qbmid find v(qb)", "meas tran qbmid find v(qbx)", True),
    ],
)
def test_garbled_bench_fails(runner, line, garbled, printed):
    with pytest.raises(BenchFailed) as failure:
        runner.offset(replace_once(bench_body("offset"), line, garbled))
    assert ("offset_mv =" in failure.value.log) == printed
