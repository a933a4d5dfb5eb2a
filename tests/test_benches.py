import pytest

from benchrun import Runner, bench_body, crossing, figures, integral, read_columns, replace_once

DECIDE_FIGURES = ("delay_ps", "energy_fj", "kickback_mv")
# The bench's two senses in its order, and the output that resolves high
SENSES = ((1, "v(q)", "v(qb)"), (-1, "v(qb)", "v(q)"))
WAVES = "v(vdd) v(sae) v(q) v(qb) v(bl) v(blb) i(VDD) i(Vsae)"


@pytest.fixture(scope="module")
def module_runner(ngspice, tool_env, pdk_root, tmp_path_factory):
    return Runner(ngspice, tool_env, pdk_root, tmp_path_factory.mktemp("benches"))


@pytest.fixture(scope="module")
def decide_waves(module_runner):
    """The decide bench's figures and one waveform table per sense, from one run."""
    body = bench_body("decide")
    body = replace_once(
        body, "set num_threads=1\n",
        "set num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n",
    )
    body = replace_once(body, "  tran 1p 4n\n", f"  tran 1p 4n\n  wrdata wave$sense {WAVES}\n")
    log = module_runner.run(body)
    folder = module_runner.last
    waves = [read_columns(folder / f"wave{sense}") for sense, _, _ in SENSES]
    return {name: figures(log, name, 2) for name in DECIDE_FIGURES}, waves


def enable_cycle(wave):
    """Supply, enable crossing at vdd/2, last sample before enable rises, last before it falls."""
    times, enable = wave["time"], wave["v(sae)"]
    supply = wave["v(vdd)"][0]
    rise = crossing(times, enable, supply / 2)
    fall = crossing(times, enable, supply / 2, rising=False, after=rise)
    start = max(time for time, value in zip(times, enable) if time < rise and value < 1e-6)
    high = max(time for time, value in zip(times, enable) if time < fall and value > supply - 1e-6)
    return supply, rise, start, high


# DECIDE
def test_decide_prints_each_figure_once_a_sense(module_runner):
    log = module_runner.run(bench_body("decide"))
    for name in DECIDE_FIGURES:
        assert all(value > 0 for value in figures(log, name, 2)), name


@pytest.mark.parametrize("index", [0, 1])
def test_decide_energy_matches_waveform(decide_waves, index):
    printed, waves = decide_waves
    wave = waves[index]
    supply, rise, start, high = enable_cycle(wave)
    times = wave["time"]
    # Enable charge on the rising edge only, none credited back on the fall
    charge = integral(times, wave["i(vdd)"], start, times[-1]) + integral(times, wave["i(vsae)"], start, high)
    assert printed["energy_fj"][index] == pytest.approx(-1e15 * supply * charge, rel=0.02)


@pytest.mark.parametrize("index", [0, 1])
def test_decide_kickback_matches_waveform(decide_waves, index):
    printed, waves = decide_waves
    wave = waves[index]
    supply, rise, start, high = enable_cycle(wave)
    times = wave["time"]
    excursion = 0.0
    for line in ("v(bl)", "v(blb)"):
        before = wave[line][times.index(start)]
        window = [value for time, value in zip(times, wave[line]) if start <= time <= high]
        excursion = max(excursion, max(abs(value - before) for value in window))
    assert printed["kickback_mv"][index] == pytest.approx(1e3 * excursion, rel=0.02)


@pytest.mark.parametrize("index", [0, 1])
def test_decide_delay_matches_waveform(decide_waves, index):
    printed, waves = decide_waves
    wave = waves[index]
    sense, resolving, other = SENSES[index]
    supply, rise, start, high = enable_cycle(wave)
    times = wave["time"]
    at_start, at_high = times.index(start), times.index(high)
    assert (wave["v(bl)"][at_start] > wave["v(blb)"][at_start]) == (sense > 0)
    assert wave[resolving][at_high] > 0.9 * supply
    assert max(wave[other][at_start:at_high + 1]) < supply / 2
    delay = crossing(times, wave[resolving], supply / 2, after=rise) - rise
    assert printed["delay_ps"][index] == pytest.approx(1e12 * delay, abs=1.0)


# STANDBY
STANDBY_CHECK = """\
VDD vdd 0 1.2
Vammeter vdd vddcell 0
VSS vss 0 0
Vbl bl 0 1.2
Vblb blb 0 1.2
Vsae sae 0 0
Xdut bl blb sae q qb vddcell vss senseamp
.control
op
print i(Vammeter)
.endc
.end
"""


def test_standby_current_matches_cell_supply(module_runner):
    current = figures(module_runner.run(bench_body("standby")), "current_na", 1)[0]
    assert current > 0
    # The current into the cell's own supply pin, from a deck of our own
    into_cell = figures(module_runner.run(STANDBY_CHECK), "i(vammeter)", 1)[0]
    assert current == pytest.approx(1e9 * into_cell, rel=0.05)
