import re

import pytest

from benchrun import ROOT, BenchFailed, Runner, bench_body, crossing, figures, integral, read_columns, replace_once

CASES = ROOT / "tests/cases"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# The bench's two senses in its order, with the output that resolves high in the second decision
SENSES = ((1, "v(q)", "v(qb)"), (-1, "v(qb)", "v(q)"))
WAVES = "v(vdd) v(sae) v(q) v(qb) v(bl) v(blb) i(VDD) i(Vsae) v(xdut.inp) v(xdut.inn)"


def bench_parameters(name):
    """The plain numeric parameters of a bench's .param lines, in seconds, volts and amperes."""
    values = {}
    for line in bench_body(name).splitlines():
        if line.startswith(".param"):
            for key, number, suffix in re.findall(r"(\w+)=([0-9.]+)([fpnum]?)(?=\s|$)", line):
                values[key] = float(number) * SCALE.get(suffix, 1.0)
    return values


def with_waves(name, waves=WAVES):
    body = replace_once(
        bench_body(name), "set num_threads=1\n",
        "set num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n",
    )
    return replace_once(body, "  tran 1p $tstop\n", f"  tran 1p $tstop\n  wrdata wave$sense {waves}\n")


@pytest.fixture(scope="module")
def module_runner(ngspice, tool_env, pdk_root, tmp_path_factory):
    return Runner(ngspice, tool_env, pdk_root, tmp_path_factory.mktemp("benches"))


@pytest.fixture
def runner(ngspice, tool_env, pdk_root, tmp_path):
    return Runner(ngspice, tool_env, pdk_root, tmp_path)


def enable_edges(wave):
    """Supply, both rising and both falling crossings of vdd/2 by SAE."""
    times, enable = wave["time"], wave["v(sae)"]
    supply = wave["v(vdd)"][0]
    first = crossing(times, enable, supply / 2)
    first_fall = crossing(times, enable, supply / 2, rising=False, after=first)
    second = crossing(times, enable, supply / 2, after=first_fall)
    second_fall = crossing(times, enable, supply / 2, rising=False, after=second)
    return supply, (first, first_fall), (second, second_fall)


def flat_before(wave, time, high):
    """The last sample before time at which SAE still sits at its rail."""
    supply = wave["v(vdd)"][0]
    level = (lambda value: value > supply - 1e-6) if high else (lambda value: value < 1e-6)
    return max(sample for sample, value in zip(wave["time"], wave["v(sae)"]) if sample < time and level(value))


# DECIDE
@pytest.fixture(scope="module")
def decide_waves(module_runner):
    """The decide bench's figures and one waveform table per sense, from one run."""
    log = module_runner.run(with_waves("decide", WAVES.replace(" v(xdut.inp) v(xdut.inn)", "")))
    folder = module_runner.last
    waves = [read_columns(folder / f"wave{sense}") for sense, _, _ in SENSES]
    printed = {"delay_ps": figures(log, "delay_ps", 4), "energy_fj": figures(log, "energy_fj", 2),
               "kickback_mv": figures(log, "kickback_mv", 4)}
    return printed, waves


def test_decide_prints_each_figure(decide_waves):
    printed, _ = decide_waves
    assert all(value > 0 for values in printed.values() for value in values)


@pytest.mark.parametrize("index", [0, 1])
def test_decide_energy_matches_waveform(decide_waves, index):
    printed, waves = decide_waves
    wave = waves[index]
    times = wave["time"]
    supply, first, second = enable_edges(wave)
    # One whole cycle from just before the second edge, enable charge on its rising edge only
    start = flat_before(wave, second[0], high=False)
    end = start + (second[0] - first[0])
    high = flat_before(wave, second[1], high=True)
    charge = integral(times, wave["i(vdd)"], start, end) + integral(times, wave["i(vsae)"], start, high)
    assert printed["energy_fj"][index] == pytest.approx(-1e15 * supply * charge, rel=0.02)


@pytest.mark.parametrize("index", [0, 1])
def test_decide_kickback_matches_waveform(decide_waves, index):
    printed, waves = decide_waves
    wave = waves[index]
    times = wave["time"]
    supply, *edges = enable_edges(wave)
    for decision, (rise, fall) in enumerate(edges):
        start = flat_before(wave, rise, high=False)
        high = flat_before(wave, fall, high=True)
        excursion = 0.0
        for line in ("v(bl)", "v(blb)"):
            before = wave[line][times.index(start)]
            window = [value for time, value in zip(times, wave[line]) if start <= time <= high]
            excursion = max(excursion, max(abs(value - before) for value in window))
        assert printed["kickback_mv"][2 * index + decision] == pytest.approx(1e3 * excursion, rel=0.02, abs=0.05)


@pytest.mark.parametrize("index", [0, 1])
def test_decide_delay_matches_waveform(decide_waves, index):
    printed, waves = decide_waves
    wave = waves[index]
    sense, resolving, other = SENSES[index]
    times = wave["time"]
    supply, *edges = enable_edges(wave)
    # The first decision reads the opposite data
    for decision, ((rise, fall), output, sign) in enumerate(zip(edges, (other, resolving), (-sense, sense))):
        start = times.index(flat_before(wave, rise, high=False))
        assert (wave["v(bl)"][start] > wave["v(blb)"][start]) == (sign > 0)
        delay = crossing(times, wave[output], supply / 2, after=rise) - rise
        assert printed["delay_ps"][2 * index + decision] == pytest.approx(1e12 * delay, abs=1.0)


def test_decide_second_decision_starts_from_a_read(decide_waves):
    """TAIL is not reset, so a read train leaves the amplifier away from its DC point."""
    printed, _ = decide_waves
    first, second = printed["delay_ps"][0], printed["delay_ps"][1]
    assert first != pytest.approx(second, abs=0.5)


def test_decide_delay_just_past_limit(runner):
    delays = figures(runner.run(bench_body("decide"), cell=CASES / "decide/late.spice"), "delay_ps", 4)
    assert delays == pytest.approx([401.0] * 4, abs=0.5)
    assert min(delays) > 400


def decide_energy(runner, case, resistance, enable_capacitance):
    """The printed energies of a stand-in, and the energy known from its parts."""
    parameters = bench_parameters("decide")
    supply = parameters["vdd"]
    cycle = parameters["thigh"] + parameters["tlow"]
    # The resistor draws vdd/R for one cycle, and SAE charges its capacitor once
    expected = 1e15 * supply * (supply / resistance * cycle + enable_capacitance * supply)
    energies = figures(runner.run(bench_body("decide"), cell=CASES / f"decide/{case}.spice"), "energy_fj", 2)
    return energies, expected


def test_decide_energy_counts_one_cycle(runner):
    energies, expected = decide_energy(runner, "cycle", 100e3, 0.0)
    assert energies == pytest.approx([expected] * 2, rel=0.003)


def test_decide_energy_just_past_limit(runner):
    energies, expected = decide_energy(runner, "energy", 100e6, 42e-15)
    assert energies == pytest.approx([expected] * 2, rel=0.003)
    assert min(energies) > 60


@pytest.mark.parametrize("case", ["kick_bl", "kick_blb"])
def test_decide_kickback_takes_larger_bitline(runner, case):
    # The floating 20 fF bitline takes vdd times the coupling over the total
    supply = bench_parameters("decide")["vdd"]
    expected = 1e3 * supply * 0.35 / (0.35 + 20)
    kicks = figures(runner.run(bench_body("decide"), cell=CASES / f"decide/{case}.spice"), "kickback_mv", 4)
    assert kicks == pytest.approx([expected] * 4, rel=0.01)
    assert expected > 20


def test_decide_stuck_outputs_fail(runner):
    with pytest.raises(BenchFailed):
        runner.run(bench_body("decide"), cell=CASES / "decide/stuck.spice")


def test_decide_missing_cell_fails(runner, tmp_path):
    with pytest.raises(BenchFailed):
        runner.run(bench_body("decide"), cell=tmp_path / "none.spice")


# DEVELOP
@pytest.fixture(scope="module")
def develop_waves(module_runner):
    log = module_runner.run(with_waves("develop"))
    folder = module_runner.last
    waves = [read_columns(folder / f"wave{sense}") for sense, _, _ in SENSES]
    printed = {name: figures(log, name, 4) for name in ("delay_ps", "bitline_split_mv", "input_split_mv")}
    printed["current_ua"] = figures(log, "current_ua", 2)
    return printed, waves


def test_develop_reaches_50_mv_on_the_bitlines(develop_waves):
    printed, _ = develop_waves
    # the current is set on the second read; the first, from the DC point, comes near
    assert printed["bitline_split_mv"][1::2] == pytest.approx([50.0, 50.0], abs=0.1)
    assert printed["bitline_split_mv"][0::2] == pytest.approx([50.0, 50.0], abs=2.0)


def test_develop_input_split_lags_the_bitlines(develop_waves):
    printed, _ = develop_waves
    for bitline, gate in zip(printed["bitline_split_mv"], printed["input_split_mv"]):
        assert 0 < gate < bitline


@pytest.mark.parametrize("index", [0, 1])
def test_develop_figures_match_waveform(develop_waves, index):
    printed, waves = develop_waves
    wave = waves[index]
    sense, resolving, other = SENSES[index]
    times = wave["time"]
    supply, *edges = enable_edges(wave)
    for decision, ((rise, fall), output, sign) in enumerate(zip(edges, (other, resolving), (-sense, sense))):
        at = min(range(len(times)), key=lambda sample: abs(times[sample] - rise))
        bitline = 1e3 * sign * (wave["v(bl)"][at] - wave["v(blb)"][at])
        gate = 1e3 * sign * (wave["v(xdut.inp)"][at] - wave["v(xdut.inn)"][at])
        delay = 1e12 * (crossing(times, wave[output], supply / 2, after=rise) - rise)
        assert printed["bitline_split_mv"][2 * index + decision] == pytest.approx(bitline, abs=0.3)
        assert printed["input_split_mv"][2 * index + decision] == pytest.approx(gate, abs=0.3)
        assert printed["delay_ps"][2 * index + decision] == pytest.approx(delay, abs=1.0)


def test_develop_current_and_split_of_a_known_input(runner):
    parameters = bench_parameters("develop")
    develop = parameters["tdevelop"]
    # 20 fF of bitline and 10 fF behind 1 kOhm: the current charges 30 fF by
    # 50 mV, and the input node lags by the current into it times 1 kOhm
    current = 30e-15 * 50e-3 / develop
    lag = 1e3 * current * 10 / 30
    log = runner.run(bench_body("develop"), cell=CASES / "develop/rc.spice")
    assert figures(log, "current_ua", 2) == pytest.approx([1e6 * current] * 2, rel=0.02)
    assert figures(log, "input_split_mv", 4)[1::2] == pytest.approx([50 - 1e3 * lag] * 2, abs=0.3)
    assert figures(log, "delay_ps", 4) == pytest.approx([401.0] * 4, abs=0.5)


def test_develop_without_input_nodes_fails(runner):
    with pytest.raises(BenchFailed):
        runner.run(bench_body("develop"), cell=CASES / "develop/no_input.spice")
