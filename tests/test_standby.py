import pytest

from benchrun import ROOT, BenchFailed, Runner, bench_body, figures, replace_once

CASES = ROOT / "tests/cases/standby"
LIMIT_NA = 10


@pytest.fixture(scope="module")
def runner(ngspice, tool_env, pdk_root, tmp_path_factory):
    return Runner(ngspice, tool_env, pdk_root, tmp_path_factory.mktemp("standby"))


def standby(runner, case):
    return figures(runner.run(bench_body("standby"), cell=CASES / f"{case}.spice"), "current_na", 1)[0]


# STAND-IN CELLS
# Each leak is 1.2 V across a resistor, so the answers are exact to the printed digits.
@pytest.mark.parametrize(
    "case, current",
    [
        ("supply_leak", 1.0),
        ("bl_leak", 1.0),
        ("blb_leak", 1.0),
        ("all_three", 6.0),
    ],
)
def test_leak_to_ground_counts(runner, case, current):
    assert standby(runner, case) == pytest.approx(current, abs=0.01)


@pytest.mark.parametrize("case", ["bl_shorted", "circulating"])
def test_current_between_sources_cancels(runner, case):
    # circulating passes 10 uA from VDD into BL, which must not count
    assert standby(runner, case) == pytest.approx(0.0, abs=0.01)


def test_just_past_limit_prints_above_it(runner):
    current = standby(runner, "over_limit")
    assert current == pytest.approx(1.2 / 118e6 * 1e9, rel=1e-3)
    assert current > LIMIT_NA


# BAD INPUT
@pytest.mark.parametrize("case", ["source_loop", "no_dc_path"])
def test_unsolvable_cell_fails(runner, case):
    with pytest.raises(BenchFailed):
        standby(runner, case)


def test_missing_cell_fails(runner, tmp_path):
    with pytest.raises(BenchFailed):
        runner.run(bench_body("standby"), cell=tmp_path / "senseamp.spice")


# REAL CELL
def test_real_cell_counts_bitline_leakage(runner):
    body = replace_once(
        bench_body("standby"), "echo \"current_na = $&current_na\"\n",
        "echo \"current_na = $&current_na\"\nlet supply_na = -1e9*i(VDD)\necho \"supply_na = $&supply_na\"\n",
    )
    log = runner.run(body)
    current = figures(log, "current_na", 1)[0]
    supply = figures(log, "supply_na", 1)[0]
    assert supply > 0
    assert current > supply
