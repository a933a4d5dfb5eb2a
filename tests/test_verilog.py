import shutil
import subprocess

import pytest

from benchrun import ROOT, Runner
from conftest import require_tool
from verilogsim import (
    SimulationFailed, checks, compare, icarus, lint, model_delay, read_trace, read_wave, reads, worst_delay,
)

MODEL = ROOT / "cells/senseamp/senseamp.v"
CASES = ROOT / "tests/cases/verilog"
NOTE = ROOT / "docs/senseamp.md"
POWER = "USE_POWER_PINS"

# Every check of senseamp_tb.v, which must each print a pass
CHECKS = [
    "low_while_disabled_bl", "low_while_disabled_blb", "low_while_disabled_equal", "low_while_disabled_unknown",
    "read_bl_low_before_delay", "read_bl_q_high", "read_bl_edge_at_delay", "read_bl_held", "read_bl_held_steady",
    "read_bl_reset_on_fall", "read_bl_reset_at_fall",
    "read_blb_low_before_delay", "read_blb_qb_high", "read_blb_edge_at_delay", "read_blb_held",
    "read_blb_held_steady", "read_blb_reset_on_fall", "read_blb_reset_at_fall",
    "equal_high_low_before_delay", "equal_high_unknown", "equal_high_edge_at_delay", "equal_high_reset_on_fall",
    "equal_low_unknown", "unknown_bl_unknown",
    "short_pulse_stays_low", "short_pulse_no_change",
    "pulse_then_read_first_quiet", "pulse_then_read_low_before_delay", "pulse_then_read_second_data",
    "pulse_then_read_edge_at_delay",
    "unknown_enable_unknown", "unknown_enable_then_low",
]
POWER_CHECKS = ["powered_read", "unpowered_vdd_low", "unpowered_vss_high", "unpowered_vss_open", "powered_again"]
# The data of the three reads of reads.sp and reads_tb.v
DATA = ["read 1 data BL>BLB", "read 2 data BLB>BL", "read 3 data BL>BLB"]


@pytest.fixture(scope="module")
def verilator():
    return require_tool("verilator")


@pytest.fixture(scope="module")
def simulators():
    return require_tool("iverilog"), require_tool("vvp")


def text(name):
    return (CASES / name).read_text()


# LINT
@pytest.mark.parametrize("defines", [(), (POWER,)], ids=["signals", "power pins"])
def test_model_lints_clean(verilator, defines):
    lint(verilator, MODEL, defines)


@pytest.mark.parametrize("case, says", [("garbled.v", "syntax error"), ("unused.v", "UNUSED")])
def test_lint_fails_on_bad_source(verilator, case, says):
    with pytest.raises(SimulationFailed, match=says):
        lint(verilator, CASES / case)


def test_lint_fails_on_missing_source(verilator, tmp_path):
    with pytest.raises(SimulationFailed):
        lint(verilator, tmp_path / "senseamp.v")


# BEHAVIOUR
@pytest.mark.parametrize("defines, expected", [((), CHECKS), ((POWER,), CHECKS + POWER_CHECKS)],
                         ids=["signals", "power pins"])
def test_model_behaviour(simulators, tmp_path, defines, expected):
    log = icarus(*simulators, [CASES / "senseamp_tb.v", MODEL], tmp_path, defines)
    passed, failed, delay = checks(log)
    assert not failed, failed
    assert sorted(passed) == sorted(expected)
    assert delay == pytest.approx(model_delay(MODEL.read_text()), abs=0.001)


def test_delay_is_worst_of_results():
    delay, row, corner = worst_delay(NOTE.read_text())
    assert model_delay(MODEL.read_text()) == delay, f"the worst delay of the note is {delay} ps, {row} at {corner}"


# READ SEQUENCE
@pytest.fixture(scope="module")
def extracted(tool_env, tmp_path_factory):
    signoff = require_tool("signoff")
    for built in ("build/gds/senseamp.gds", "build/netlist/senseamp.spice"):
        if not (ROOT / built).is_file():
            pytest.fail(f"{built} is missing; make views builds it")
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(
        [signoff, "extract", "-j", "1", "--out", str(folder / "signoff"), "--to", str(folder),
         "signoff/senseamp.toml", "senseamp"],
        cwd=ROOT, env=tool_env, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
    )
    netlist = folder / "senseamp.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    assert ".subckt senseamp BL BLB SAE Q QB VDD VSS" in netlist.read_text()
    return netlist


@pytest.fixture(scope="module")
def spice_reads(extracted, ngspice, tool_env, pdk_root, tmp_path_factory):
    runner = Runner(ngspice, tool_env, pdk_root, tmp_path_factory.mktemp("reads"))
    runner.run(text("reads.sp").split("\n", 1)[1], cell=extracted)
    return reads(read_wave(runner.last / "reads"))


def verilog_reads(simulators, model, folder):
    return reads(read_trace(icarus(*simulators, [CASES / "reads_tb.v", model], folder)))


def test_sequence_reads_both_data(spice_reads):
    assert [line for line in spice_reads if " data " in line] == DATA


def test_extracted_netlist_reads_as_model(spice_reads, simulators, tmp_path):
    assert compare(spice_reads, verilog_reads(simulators, MODEL, tmp_path)) == []


@pytest.mark.parametrize("patch", ["swapped_outputs", "swapped_sense"])
def test_planted_model_bug_fails_comparison(spice_reads, simulators, tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "cells/senseamp").mkdir(parents=True)
    shutil.copy(MODEL, copy / "cells/senseamp/senseamp.v")
    result = subprocess.run([require_tool("patch"), "-p1", "-i", str(CASES / f"{patch}.patch")], cwd=copy,
                            capture_output=True, text=True, timeout=30, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    differences = compare(spice_reads, verilog_reads(simulators, copy / "cells/senseamp/senseamp.v", tmp_path))
    # every decided sample differs, one in each of the three reads
    assert len(differences) == 3, differences


# READERS
@pytest.mark.parametrize("case, worst", [
    ("results_first.md", (410.5, "delay, first decision (ps)", "ss_hot")),
    ("results_second.md", (410.5, "delay, second decision (ps)", "ff_cold")),
])
def test_worst_delay_either_row(case, worst):
    assert worst_delay(text(case)) == worst


@pytest.mark.parametrize("case, says", [
    ("results_garbled.md", "'4l0.4' .* is no number"),
    ("results_no_second.md", "no row delay, second decision"),
])
def test_worst_delay_fails_on_bad_table(case, says):
    with pytest.raises(SimulationFailed, match=says):
        worst_delay(text(case))


def test_checks_reads_a_failure():
    passed, failed, delay = checks(text("checks_failed.txt"))
    assert passed == ["low_while_disabled_bl"]
    assert list(failed) == ["read_bl_q_high"]
    assert delay == 529.1


@pytest.mark.parametrize("case, says", [
    ("checks_unfinished.txt", "no 'done' line"),
    ("checks_garbled.txt", "unparsed line 'pas read_bl_q_high'"),
    ("checks_miscounted.txt", "counts 0 failed checks and printed 1"),
    ("checks_twice.txt", "printed twice"),
    ("checks_no_delay.txt", "no delay_ps line"),
])
def test_checks_fails_on_bad_log(case, says):
    with pytest.raises(SimulationFailed, match=says):
        checks(text(case))


def test_checks_fails_on_empty_log():
    with pytest.raises(SimulationFailed, match="no 'done' line"):
        checks("")


def test_samples_within_high_time():
    assert reads(read_trace(text("trace_long_enough.txt"))) == [
        "read 1 data BL>BLB", "read 1 rise + 100 ps: Q 0 QB 0", "read 1 rise + 800 ps: Q 1 QB 0",
        "read 1 fall + 600 ps: Q 0 QB 0",
    ]


@pytest.mark.parametrize("case, says", [
    ("trace_short_high.txt", "800 ps after the edge .* comes after the next edge"),
    ("trace_garbled.txt", "unparsed trace line 'trace 3OO.000"),
    ("trace_short_field.txt", "unparsed trace line"),
    ("trace_unfinished.txt", "no 'done' line"),
    ("trace_unknown_enable.txt", "SAE goes from 0 to x"),
])
def test_trace_fails_on_bad_log(case, says):
    with pytest.raises(SimulationFailed, match=says):
        reads(read_trace(text(case)))


@pytest.mark.parametrize("case, says", [
    ("wave_garbled.txt", "unreadable wave"),
    ("wave_short_row.txt", "unreadable wave"),
    ("wave_no_qb.txt", r"no column v\(qb\)"),
])
def test_wave_fails_on_bad_table(case, says):
    with pytest.raises(SimulationFailed, match=says):
        read_wave(CASES / case)


def test_wave_fails_when_missing_or_empty(tmp_path):
    with pytest.raises(SimulationFailed, match="unreadable wave"):
        read_wave(tmp_path / "reads")
    (tmp_path / "reads").write_text("")
    with pytest.raises(SimulationFailed, match="unreadable wave"):
        read_wave(tmp_path / "reads")


def test_compare_names_each_difference():
    spice = ["read 1 data BL>BLB", "read 1 rise + 800 ps: Q 1 QB 0"]
    assert compare(spice, spice) == []
    assert compare(spice, ["read 1 data BL>BLB", "read 1 rise + 800 ps: Q 0 QB 1"]) == [
        "ngspice 'read 1 rise + 800 ps: Q 1 QB 0', Icarus 'read 1 rise + 800 ps: Q 0 QB 1'"]
    assert compare(spice, spice[:1]) == ["ngspice gives 2 lines and Icarus 1"]
