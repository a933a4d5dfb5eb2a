import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases"
LOW = "studies/sae_low/table.py"
TRANSITION = "studies/sae_transition/table.py"
COMMIT = "abc1234"


def generate(script, *arguments):
    return subprocess.run(
        [sys.executable, script, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def table(script, folder):
    result = generate(script, folder, COMMIT)
    assert result.returncode == 0, result.stderr
    return result.stdout


def refused(script, folder, message):
    result = generate(script, folder, COMMIT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    return result


def set_figures(log, name, values):
    """Rewrites the lines of one figure in their order, dropping those given None."""
    lines = log.read_text().splitlines()
    positions = [index for index, line in enumerate(lines) if line.startswith(f"{name} = ")]
    assert len(positions) == len(values), f"{log} holds {len(positions)} lines of {name}"
    for position, value in zip(positions, values):
        lines[position] = None if value is None else f"{name} = {value}"
    log.write_text("".join(f"{line}\n" for line in lines if line is not None))


def add_line(log, line):
    with log.open("a") as handle:
        handle.write(f"{line}\n")


def data_rows(stdout):
    return [line for line in stdout.splitlines() if re.match(r"\| [0-9]", line)]


def last_line(stdout):
    return stdout.rstrip("\n").splitlines()[-1]


# SAE-LOW CASE
# The case sweeps 0.4, 0.8, 1.2, 1.6 and 2 ns at each corner. The two data of a
# prior read sit around 0.25 mV and those of a prior write around -0.25 mV, each
# half a shift to either side, with the larger datum alternating between bl and
# blb from one time to the next. The offset with no prior event is 0.50 mV at tt,
# 0.75 mV at ss_cold and 0 at ff_hot, so the train parts are -0.25, -0.50 and 0.25 mV.
LOW_ROWS = [
    "| 0.4 | 3.00 | 2.00 | -0.25 | 2.50 | 1.50 | -0.50 | 0.50 | 3.00 | 0.25 |",
    "| 0.8 | 2.00 | 0.90 | -0.25 | 1.00 | 0.95 | -0.50 | 1.50 | 2.00 | 0.25 |",
    "| 1.2 | 1.01 | 0.50 | -0.25 | 0.80 | 0.70 | -0.50 | 0.70 | 1.50 | 0.25 |",
    "| 1.6 | 0.99 | 0.30 | -0.25 | 0.60 | 0.40 | -0.50 | 0.30 | 1.02 | 0.25 |",
    "| 2 | 0.50 | 0.20 | -0.25 | 0.40 | 0.30 | -0.50 | 0.20 | 0.98 | 0.25 |",
]
LOW_TIMES = ("0.4", "0.8", "1.2", "1.6", "2")


def laid_out(case, folder):
    """A copy of a case tree with each figures.txt under the name run.log, as signoff writes it."""
    shutil.copytree(case, folder)
    for figures in folder.glob("**/figures.txt"):
        figures.rename(figures.with_name("run.log"))
    return folder


@pytest.fixture
def low(tmp_path):
    return laid_out(CASES / "sae_low/out", tmp_path / "out")


def recovery(out, corner, time):
    return out / corner / "spec/recovery" / f"{corner}_tlow_{time}n" / "run.log"


def shortest(stdout):
    """Each corner's shortest times after a read and after a write, as printed."""
    rows = re.findall(r"^\| (tt|ss_cold|ff_hot) \| ([^|]+) \| ([^|]+) \|$", stdout, re.MULTILINE)
    return {corner: (read, write) for corner, read, write in rows}


def figure(log, name):
    return float(re.search(rf"^offset_{name}_mv = (\S+)$", log.read_text(), re.MULTILINE).group(1))


# SAE-LOW TABLE
def test_low_table_rows_and_source(low):
    stdout = table(LOW, low)
    assert data_rows(stdout) == LOW_ROWS
    assert f"on commit {COMMIT}," in stdout


def test_low_case_holds_both_data_orders(low):
    logs = list(low.glob("*/spec/recovery/*/run.log"))
    assert len(logs) == 15
    for prior in ("read", "write"):
        above = [figure(log, f"{prior}_bl") > figure(log, f"{prior}_blb") for log in logs]
        assert any(above) and not all(above)


def test_low_swapped_data_give_the_same_table(low):
    before = table(LOW, low)
    for log in low.glob("*/spec/recovery/*/run.log"):
        for prior in ("read", "write"):
            bl, blb = figure(log, f"{prior}_bl"), figure(log, f"{prior}_blb")
            set_figures(log, f"offset_{prior}_bl_mv", [blb])
            set_figures(log, f"offset_{prior}_blb_mv", [bl])
    assert table(LOW, low) == before


def test_low_shortest_time_after_the_crossing(low):
    # tt after a read is 1.01 mV at 1.2 ns and 0.99 mV at 1.6 ns
    assert shortest(table(LOW, low))["tt"][0] == "1.6"


@pytest.mark.parametrize("blb, expected", [("1.25", "1.2"), ("1.23", "0.8")])
def test_low_shift_of_exactly_the_limit_is_not_below(low, blb, expected):
    # ss_cold after a read at 0.8 ns: (1.25 - -0.75) / 2 = 1.00 mV, exact in binary, or 0.99 mV
    log = recovery(low, "ss_cold", "0.8")
    assert figure(log, "read_bl") == -0.75
    set_figures(log, "offset_read_blb_mv", [blb])
    assert shortest(table(LOW, low))["ss_cold"][0] == expected


def test_low_shift_that_rises_again_counts_from_after_the_last_rise(low):
    # ff_hot after a read is 0.50 mV at 0.4 ns and 1.50 mV at 0.8 ns
    assert shortest(table(LOW, low))["ff_hot"][0] == "1.2"


def test_low_worst_is_the_longest_over_the_corners(low):
    # The longest after a read is tt's, the first corner, and after a write ff_hot's, the last
    stdout = table(LOW, low)
    assert shortest(stdout) == {"tt": ("1.6", "0.8"), "ss_cold": ("1.2", "0.8"), "ff_hot": ("1.2", "2")}
    assert last_line(stdout) == "Shift below 1 mV at all three corners from 1.6 ns after a read and 2 ns after a write."


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_low_corner_never_below_is_beyond_the_sweep(low, corner):
    # 1.75 and -1.25 mV are a shift of 1.50 mV at every time
    for time in LOW_TIMES:
        log = recovery(low, corner, time)
        set_figures(log, "offset_read_bl_mv", ["1.75"])
        set_figures(log, "offset_read_blb_mv", ["-1.25"])
    stdout = table(LOW, low)
    assert shortest(stdout)[corner][0] == "beyond the sweep"
    assert last_line(stdout) == (
        "Shift below 1 mV at all three corners from beyond the sweep after a read and 2 ns after a write."
    )


# SAE-LOW FAILURES
def test_low_missing_figure_fails(low):
    set_figures(recovery(low, "ss_cold", "1.2"), "offset_write_blb_mv", [None])
    refused(LOW, low, "ss_cold_tlow_1.2n/run.log: no figure for write_blb")


def test_low_repeated_figure_fails(low):
    add_line(recovery(low, "tt", "0.8"), "offset_read_bl_mv = -1.75")
    refused(LOW, low, "tt_tlow_0.8n/run.log: offset_read_bl_mv printed twice")


@pytest.mark.parametrize("value", ["0.5 mV", "1.2.3"])
def test_low_garbled_number_fails(low, value):
    set_figures(recovery(low, "ff_hot", "1.6"), "offset_none_mv", [value])
    refused(LOW, low, "ff_hot_tlow_1.6n/run.log")


def test_low_missing_corner_fails(low):
    shutil.rmtree(low / "ss_cold")
    refused(LOW, low, "no runs at ss_cold")


@pytest.mark.parametrize(
    "corner, time, change",
    [("tt", "0.4", "drop"), ("ff_hot", "2", "drop"), ("ff_hot", "2.5", "add"), ("tt", "2.5", "add")],
)
def test_low_corners_over_different_times_fail(low, corner, time, change):
    if change == "drop":
        shutil.rmtree(recovery(low, corner, time).parent)
    else:
        shutil.copytree(recovery(low, corner, "2").parent, recovery(low, corner, time).parent)
    refused(LOW, low, "the corners were not swept over the same times")


@pytest.mark.parametrize("folder", ["tt_tlow_400p", "ss_cold_tlow_0.4n", "tt_0.4n"])
def test_low_unexpected_folder_fails(low, folder):
    recovery(low, "tt", "0.4").parent.rename(low / "tt/spec/recovery" / folder)
    refused(LOW, low, f"{folder}/run.log: unexpected run folder")


def test_low_second_run_at_one_time_fails(low):
    shutil.copytree(recovery(low, "tt", "2").parent, low / "tt/spec/recovery/tt_tlow_2.0n")
    refused(LOW, low, "a second run at 2 ns")


def test_low_empty_folder_fails(tmp_path):
    refused(LOW, tmp_path, "no runs at tt")


# TRANSITION CASE
# The case sweeps 50, 75, 100 and 125 ps at both fast corners. The worst of the
# four kickbacks and of the four delays sits at a different position from one log
# to the next. Kickback reaches exactly 20.00 mV at ff_cold 75 ps, 21.50 mV at
# ff_cold 100 ps and 20.01 mV at ff_hot 125 ps.
TRANSITION_ROWS = [
    "| 50 | 12.00 | 31.2 | 11.00 | 36.8 |",
    "| 75 | 20.00 | 33.0 | 16.50 | 39.1 |",
    "| 100 | 21.50 | 36.2 | 19.50 | 42.0 |",
    "| 125 | 24.00 | 39.9 | 20.01 | 45.3 |",
]
HOLDS = "The kickback row (20 mV) holds at both fast corners up to a {} ps transition."


@pytest.fixture
def transition(tmp_path):
    return laid_out(CASES / "sae_transition/runs", tmp_path / "runs")


def decide(runs, corner, edge):
    return runs / "spec/decide" / f"{corner}_tedge_{edge}p" / "run.log"


# TRANSITION TABLE
def test_transition_table_rows_and_source(transition):
    stdout = table(TRANSITION, transition)
    assert data_rows(stdout) == TRANSITION_ROWS
    assert f"on commit {COMMIT}," in stdout


@pytest.mark.parametrize("position", range(4))
def test_transition_worst_of_four_in_any_position(transition, position):
    log = decide(transition, "ff_cold", "50")
    set_figures(log, "kickback_mv", ["30.0" if index == position else "5.0" for index in range(4)])
    set_figures(log, "delay_ps", ["90.0" if index == position else "50.0" for index in range(4)])
    assert data_rows(table(TRANSITION, transition))[0] == "| 50 | 30.00 | 90.0 | 11.00 | 36.8 |"


def test_transition_corner_failing_first_decides(transition):
    # 20.00 mV at ff_cold 75 ps holds, ff_cold fails at 100 ps before ff_hot at 125 ps
    assert last_line(table(TRANSITION, transition)) == HOLDS.format(75)


def test_transition_corner_failing_first_decides_in_either_order(transition):
    # ff_hot then fails at 100 ps and ff_cold at 125 ps
    folders = list((transition / "spec/decide").iterdir())
    for folder in folders:
        folder.rename(folder.with_name(f"swap_{folder.name}"))
    for folder in folders:
        corner, edge = folder.name.split("_tedge_")
        other = {"ff_cold": "ff_hot", "ff_hot": "ff_cold"}[corner]
        folder.with_name(f"swap_{folder.name}").rename(folder.with_name(f"{other}_tedge_{edge}"))
    stdout = table(TRANSITION, transition)
    assert data_rows(stdout)[2] == "| 100 | 19.50 | 42.0 | 21.50 | 36.2 |"
    assert last_line(stdout) == HOLDS.format(75)


@pytest.mark.parametrize("kickback, edge", [("20.00", 125), ("20.01", 100)])
def test_transition_kickback_limit(transition, kickback, edge):
    # ff_cold held under 20 mV at 100 and 125 ps leaves ff_hot's last kickback at 125 ps to decide
    set_figures(decide(transition, "ff_cold", "100"), "kickback_mv", ["18.00", "19.00", "19.00", "17.00"])
    set_figures(decide(transition, "ff_cold", "125"), "kickback_mv", ["18.00", "18.00", "19.50", "17.00"])
    set_figures(decide(transition, "ff_hot", "125"), "kickback_mv", ["19.00", "18.50", "17.50", kickback])
    assert last_line(table(TRANSITION, transition)) == HOLDS.format(edge)


def test_transition_kickback_over_the_limit_at_the_shortest_edge(transition):
    set_figures(decide(transition, "ff_hot", "50"), "kickback_mv", ["10.00", "20.01", "10.50", "9.00"])
    assert last_line(table(TRANSITION, transition)) == (
        "The kickback row (20 mV) does not hold at the shortest transition swept."
    )


# TRANSITION FAILURES
def test_transition_missing_figure_fails(transition):
    set_figures(decide(transition, "ff_hot", "75"), "delay_ps", [None] * 4)
    refused(TRANSITION, transition, "ff_hot_tedge_75p/run.log: 0 lines of delay_ps, expected 4")


def test_transition_repeated_figure_fails(transition):
    add_line(decide(transition, "ff_cold", "100"), "kickback_mv = 21.50")
    refused(TRANSITION, transition, "ff_cold_tedge_100p/run.log: 5 lines of kickback_mv, expected 4")


def test_transition_three_kickback_lines_fail(transition):
    set_figures(decide(transition, "ff_hot", "50"), "kickback_mv", ["10.00", "11.00", None, "9.00"])
    refused(TRANSITION, transition, "ff_hot_tedge_50p/run.log: 3 lines of kickback_mv, expected 4")


@pytest.mark.parametrize("value", ["12.0 mV", "1.2.3"])
def test_transition_garbled_number_fails(transition, value):
    set_figures(decide(transition, "ff_cold", "75"), "kickback_mv", ["13.50", value, "12.00", "20.00"])
    refused(TRANSITION, transition, "ff_cold_tedge_75p/run.log")


def test_transition_missing_corner_fails(transition):
    for folder in transition.glob("spec/decide/ff_hot_*"):
        shutil.rmtree(folder)
    refused(TRANSITION, transition, "runs at ['ff_cold'], expected ['ff_cold', 'ff_hot']")


@pytest.mark.parametrize("corner", ["ff_cold", "ff_hot"])
def test_transition_corners_over_different_edges_fail(transition, corner):
    decide(transition, corner, "125").parent.rename(decide(transition, corner, "150").parent)
    refused(TRANSITION, transition, "the corners were not swept over the same transition times")


@pytest.mark.parametrize("folder", ["tt_tedge_50p", "ff_cold_tedge_0.05n", "ff_cold_50p"])
def test_transition_unexpected_folder_fails(transition, folder):
    decide(transition, "ff_cold", "50").parent.rename(transition / "spec/decide" / folder)
    refused(TRANSITION, transition, f"{folder}/run.log: unexpected run folder")


def test_transition_second_run_at_one_edge_fails(transition):
    shutil.copytree(decide(transition, "ff_hot", "50").parent, transition / "spec/decide/ff_hot_tedge_50.0p")
    refused(TRANSITION, transition, "a second run at 50 ps")


def test_transition_empty_folder_fails(tmp_path):
    refused(TRANSITION, tmp_path, "runs at [], expected ['ff_cold', 'ff_hot']")


# ARGUMENTS
@pytest.mark.parametrize("script", [LOW, TRANSITION])
@pytest.mark.parametrize("arguments", [(), ("out",), ("out", COMMIT, "extra")])
def test_wrong_argument_count_fails(script, arguments):
    result = generate(script, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "usage: table.py FOLDER COMMIT" in result.stderr


# OFFSET BUDGET
PLANT = "studies/offset_budget/plant.py"
BUDGET = "studies/offset_budget/table.py"
BUDGET_CASES = CASES / "offset_budget"
PAIR = BUDGET_CASES / "pair.spice"
PAIR_EXTRACTED = BUDGET_CASES / "pair_extracted.spice"
BUDGET_CORNERS = "tt,ff_hot"
BUDGET_DEVICES = "MNIN_L,MNLAT_L,MPLAT_L"


def planting(extracted, instance, out):
    return generate(PLANT, PAIR, extracted, instance, 10, out)


def not_planted(extracted, instance, out, message):
    result = planting(extracted, instance, out)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def edited(tmp_path, old, new):
    """A copy of the pair's extracted netlist with one line changed or dropped."""
    text = PAIR_EXTRACTED.read_text()
    assert text.count(old) == 1
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new))
    return path


def test_plant_shifts_every_finger_through_one_source(tmp_path):
    out = tmp_path / "cells.spice"
    result = planting(PAIR_EXTRACTED, "MNIN_L", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "MNIN_L 10 X0 X2\n"
    before = PAIR_EXTRACTED.read_text().splitlines()
    after = out.read_text().splitlines()
    assert [line for line in after if "_shifted" in line] == [
        "X0 tail inp_shifted x VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        "X2 x inp_shifted tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        "Vshift inp_shifted inp 10m",
    ]
    assert [line for line in after if "_shifted" not in line] == [
        line for line in before if not line.startswith(("X0 ", "X2 "))
    ]


@pytest.mark.parametrize("instance, devices", [("MNIN_R", "X1 X3"), ("MPLAT_L", "X4"), ("MNTAIL", "X6 X7")])
def test_plant_finds_devices_by_their_nets(tmp_path, instance, devices):
    result = planting(PAIR_EXTRACTED, instance, tmp_path / "cells.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{instance} 10 {devices}\n"


def test_plant_instance_without_a_device_fails(tmp_path):
    # Every instance is matched, not only the planted one
    extracted = edited(tmp_path, "X4 VDD y x VDD", "* X4 VDD y x VDD")
    not_planted(extracted, "MNIN_L", tmp_path / "cells.spice", "MPLAT_L matches no device")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("X4 VDD y x VDD sg13_lv_pmos", "X4 VDD y x VDD sg13_lv_nmos", "X4 matches no instance"),
        ("X4 VDD y x VDD", "X4 VDD x y VDD", "X4 matches no instance"),
        ("X6 VSS SAE tail", "X6 VSS SAE x", "X6 matches no instance"),
        ("X2 x inp tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
         "X2 x inp tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u",
         "MNIN_L is 4.000 um wide and its devices"),
        ("w=0.3u", "l=0.13u", "X4 has no width"),
    ],
)
def test_plant_device_that_does_not_fit_fails(tmp_path, old, new, message):
    not_planted(edited(tmp_path, old, new), "MPLAT_L", tmp_path / "cells.spice", message)


def test_plant_unknown_instance_fails(tmp_path):
    not_planted(PAIR_EXTRACTED, "MNLAT_L", tmp_path / "cells.spice", "has no instance MNLAT_L")


def test_plant_dummies_match_nothing(tmp_path):
    # X5 has every terminal on TAIL, a shape that no instance has
    extracted = edited(tmp_path, "X5 tail tail tail", "X5 VSS VSS VSS")
    result = planting(extracted, "MNTAIL", tmp_path / "cells.spice")
    assert result.returncode == 0, result.stderr
    assert "X5" not in result.stdout


def budget_runs(folder):
    """The run tree of the case, each offset in the run.log that ngspice or signoff writes."""
    for line in (BUDGET_CASES / "offsets.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        corner, run, offset, *devices = line.split()
        if run == "signoff":
            log = folder / "signoff/spec/offset" / corner / "run.log"
        else:
            log = folder / "runs" / corner / run / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"Circuit: * run at {corner}\n\noffset_mv = {offset}\n")
        if devices:
            (log.parent / "planted.txt").write_text(f"{run} 10 {' '.join(devices)}\n")
    return folder


@pytest.fixture
def budget(tmp_path):
    target = tmp_path / "study"
    target.mkdir()
    return budget_runs(tmp_path / "out"), target


def budget_table(folder, target):
    return generate(BUDGET, folder, COMMIT, BUDGET_CORNERS, BUDGET_DEVICES, target)


def budget_refused(budget, message):
    folder, target = budget
    for name in ("results.md", "shares.txt"):
        (target / name).write_text("from an earlier run\n")
    result = budget_table(folder, target)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert sorted(path.name for path in target.iterdir()) == ["results.md", "shares.txt"]
    assert all((target / name).read_text() == "from an earlier run\n" for name in ("results.md", "shares.txt"))


def budget_log(folder, corner, run):
    return folder / "runs" / corner / run / "run.log"


# OFFSET BUDGET TABLE
def test_budget_shares_are_signed_changes_over_the_shift(budget):
    folder, target = budget
    result = budget_table(folder, target)
    assert result.returncode == 0, result.stderr
    shares = (target / "shares.txt").read_text().splitlines()
    assert shares[0].startswith(f"# generated by studies/offset_budget/run.sh on commit {COMMIT}, on the extracted")
    assert [line for line in shares if not line.startswith("#")] == [
        "share MNIN_L tt -1.000",
        "share MNIN_L ff_hot -0.950",
        "share MNLAT_L tt -0.525",
        "share MNLAT_L ff_hot -0.700",
        "share MPLAT_L tt 0.050",
        "share MPLAT_L ff_hot -0.100",
        "systematic tt -1.25",
        "systematic ff_hot 2.00",
    ]


def test_budget_table_rows_and_source(budget):
    folder, target = budget
    result = budget_table(folder, target)
    assert result.returncode == 0, result.stderr
    results = (target / "results.md").read_text()
    assert results == result.stdout
    assert results.startswith("<!-- generated by studies/offset_budget/run.sh on commit abc1234, on the extracted")
    rows = [line for line in results.splitlines() if line.startswith("| M")]
    assert rows == [
        "| MNIN_L | 2 | -10.00 | -1.000 | -9.50 | -0.950 |",
        "| MNLAT_L | 2 | -5.25 | -0.525 | -7.00 | -0.700 |",
        "| MPLAT_L | 1 | 0.50 | 0.050 | -1.00 | -0.100 |",
    ]
    assert "| tt | -1.25 |" in results and "| ff_hot | 2.00 |" in results
    assert not list(target.glob("*.partial"))


def test_budget_missing_figure_fails(budget):
    set_figures(budget_log(budget[0], "ff_hot", "MNLAT_L"), "offset_mv", [None])
    budget_refused(budget, "ff_hot/MNLAT_L/run.log: 0 lines of offset_mv, expected 1")


def test_budget_repeated_figure_fails(budget):
    add_line(budget_log(budget[0], "tt", "MPLAT_L"), "offset_mv = -0.75")
    budget_refused(budget, "tt/MPLAT_L/run.log: 2 lines of offset_mv, expected 1")


@pytest.mark.parametrize("value", ["1.2.3", "-0.75 mV", "nan"])
def test_budget_garbled_figure_fails(budget, value):
    set_figures(budget_log(budget[0], "tt", "MNIN_L"), "offset_mv", [value])
    budget_refused(budget, "tt/MNIN_L/run.log: cannot read the offset")


def test_budget_missing_device_fails(budget):
    shutil.rmtree(budget_log(budget[0], "ff_hot", "MPLAT_L").parent)
    budget_refused(budget, "ff_hot/MPLAT_L/planted.txt: no such file")


def test_budget_missing_unshifted_run_fails(budget):
    shutil.rmtree(budget_log(budget[0], "tt", "unshifted").parent)
    budget_refused(budget, "tt/unshifted/run.log: no such file")


def test_budget_missing_corner_fails(budget):
    shutil.rmtree(budget[0] / "runs/ff_hot")
    budget_refused(budget, "no runs at ff_hot")


def test_budget_unexpected_run_fails(budget):
    shutil.copytree(budget_log(budget[0], "tt", "MPLAT_L").parent, budget[0] / "runs/tt/MPLAT_R")
    budget_refused(budget, "unexpected run folders MPLAT_R")


def test_budget_unshifted_run_unlike_signoff_fails(budget):
    set_figures(budget_log(budget[0], "ff_hot", "unshifted"), "offset_mv", ["2.10"])
    budget_refused(budget, "the unshifted run at ff_hot gives 2.1 mV and signoff's own run 2 mV")


@pytest.mark.parametrize(
    "record, message",
    [("MNLAT_L 10 X4\n", "expected MPLAT_L"), ("MPLAT_L 10\n", "expected MPLAT_L"),
     ("MPLAT_L ten X4\n", "cannot read the shift 'ten'"), ("", "expected MPLAT_L")],
)
def test_budget_bad_planting_record_fails(budget, record, message):
    (budget_log(budget[0], "tt", "MPLAT_L").parent / "planted.txt").write_text(record)
    budget_refused(budget, message)


def test_budget_planted_differently_at_two_corners_fails(budget):
    (budget_log(budget[0], "ff_hot", "MNIN_L").parent / "planted.txt").write_text("MNIN_L 10 X0\n")
    budget_refused(budget, "MNIN_L was planted differently at ff_hot")


@pytest.mark.parametrize("arguments", [(), ("out", COMMIT, BUDGET_CORNERS, BUDGET_DEVICES)])
def test_budget_wrong_argument_count_fails(arguments):
    result = generate(BUDGET, *arguments)
    assert result.returncode != 0
    assert "usage: table.py FOLDER COMMIT CORNERS DEVICES TARGET" in result.stderr
