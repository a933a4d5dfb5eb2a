import importlib.util
import re
import shutil
import subprocess
import sys

import pytest

from benchrun import read_columns
from conftest import ROOT, run_taysize

CASES = ROOT / "tests/cases/energy_budget"
STUDY = ROOT / "studies/energy_budget"
STAND_IN = CASES / "senseamp.spice"
# The stand-in's load and the bench's supply
LOAD_F = 100e-15
SUPPLY_V = 1.2

specification = importlib.util.spec_from_file_location("table", STUDY / "table.py")
table = importlib.util.module_from_spec(specification)
specification.loader.exec_module(table)


def probes(*arguments):
    return run_taysize("probes", *map(str, arguments), timeout=60)


def probe_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("V")]


# GENERATOR
def test_copy_and_list(tmp_path):
    copy, listed = tmp_path / "probed.spice", tmp_path / "probes.txt"
    result = probes(STAND_IN, "--nets", "VDD,SAE", "--out", copy, "--list", listed)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"wrote {copy} with 6 probes, 2 on VDD, 4 on SAE\n"
    lines = copy.read_text().splitlines()
    assert "XMPCHARGE node probe_XMPCHARGE_g probe_XMPCHARGE_s probe_XMPCHARGE_b sg13_lv_pmos w=1u l=0.13u" in lines
    assert "XMNDISCHARGE node probe_XMNDISCHARGE_g vss vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "Cload node vss 100f" in lines
    assert [line.split()[:2] for line in listed.read_text().splitlines()[1:]] == [
        ["Vprobe_XMPCHARGE_g", "SAE"], ["Vprobe_XMPCHARGE_s", "VDD"], ["Vprobe_XMPCHARGE_b", "VDD"],
        ["Vprobe_XMNDISCHARGE_g", "SAE"], ["Vprobe_Rq_p", "SAE"], ["Vprobe_Rqb_p", "SAE"],
    ]


def test_two_terminals_on_vdd_get_two_probes(tmp_path):
    copy = tmp_path / "probed.spice"
    result = probes(STAND_IN, "--out", copy)
    assert result.returncode == 0, result.stderr
    assert probe_lines(copy) == [
        ["Vprobe_XMPCHARGE_s", "vdd", "probe_XMPCHARGE_s", "0"],
        ["Vprobe_XMPCHARGE_b", "vdd", "probe_XMPCHARGE_b", "0"],
    ]
    assert "XMPCHARGE node sae probe_XMPCHARGE_s probe_XMPCHARGE_b sg13_lv_pmos w=1u l=0.13u" in copy.read_text()


def test_continued_element_is_written_on_one_line(tmp_path):
    copy = tmp_path / "probed.spice"
    result = probes(CASES / "continued.spice", "--out", copy)
    assert result.returncode == 0, result.stderr
    assert copy.read_text().splitlines() == [
        "* a device and a capacitor on VDD written over continuation lines",
        ".subckt continued a b VDD VSS",
        "Vprobe_X1_s VDD probe_X1_s 0",
        "Vprobe_X1_b VDD probe_X1_b 0",
        "X1 a b probe_X1_s probe_X1_b sg13_lv_pmos w=1u l=0.13u",
        "* a comment inside the device's lines",
        "Vprobe_C1_n VDD probe_C1_n 0",
        "C1 a probe_C1_n 2f",
        "C2 a VSS 1f",
        ".ends continued",
    ]


@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.spice", "absent.spice is not a readable file"),
        ("no_vdd.spice", "no terminal of .subckt bare lies on VDD"),
        ("three_nodes.spice", "three_nodes.spice:3: X1 has 3 nodes before its model 'sg13_lv_pmos'"),
        ("garbled_value.spice", "garbled_value.spice:3: cannot read the value '1.2.3f' of C1"),
        ("garbled_parameter.spice", "garbled_parameter.spice:4: cannot read 'l' of X2, expected NAME=VALUE"),
        ("source.spice", "source.spice:3: cannot read 'V1 a VDD 0.1'"),
        ("other_subcircuit.spice", "other_subcircuit.spice:3: X1 is an instance of 'inverter'"),
        ("outside.spice", "outside.spice:5: 'C2 b VDD 1f' lies outside the subcircuit"),
    ],
)
def test_unreadable_netlist_fails_and_writes_nothing(tmp_path, case, message):
    copy = tmp_path / "probed.spice"
    result = probes(CASES / case, "--out", copy)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not copy.exists()


def test_a_named_net_without_terminals_fails(tmp_path):
    result = probes(CASES / "continued.spice", "--nets", "VDD,SAE", "--out", tmp_path / "probed.spice")
    assert result.returncode == 1
    assert "no terminal of .subckt continued lies on SAE" in result.stderr


@pytest.mark.parametrize(
    "arguments, message",
    [
        ([STAND_IN], "give --out"),
        ([STAND_IN, "--out", STAND_IN], "--out would replace the netlist itself"),
        ([STAND_IN, "--out", "copy.spice", "--nets", "VDD,vdd"], "names vdd twice"),
        ([STAND_IN, "--out", "copy.spice", "--nets", "VDD,"], "empty or spaced net name"),
    ],
)
def test_bad_arguments_fail(arguments, message):
    result = probes(*arguments)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr


# SUPPLY CURRENT
def test_probe_currents_add_up_to_the_supply_current(tmp_path, pdk_root, ngspice, tool_env):
    copy = tmp_path / "probed.spice"
    assert probes(STAND_IN, "--out", copy).returncode == 0
    currents = " ".join(f"i(v.xdut.{line[0].lower()})" for line in probe_lines(copy))
    (tmp_path / "deck.sp").write_text(
        "probe currents against the supply current\n"
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        f".include {copy}\n"
        "VDD vdd 0 1.2\n"
        "Vsae sae 0 PULSE(0 1.2 100p 50p 50p 400p 1n)\n"
        "Xdut bl blb sae q qb vdd 0 senseamp\n"
        "Cq q 0 5f\nCqb qb 0 5f\nRbl bl 0 1meg\nRblb blb 0 1meg\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
        f"tran 1p 2n\nwrdata currents i(VDD) {currents}\n.endc\n.end\n"
    )
    shutil.copy(ROOT / ".spiceinit", tmp_path)
    result = subprocess.run(
        [ngspice, "-b", "deck.sp"], cwd=tmp_path, env=tool_env, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0 and not re.search(r"error", result.stdout + result.stderr, re.I), result.stdout
    waves = read_columns(tmp_path / "currents")
    supply = [-value for value in waves["i(vdd)"]]
    probed = [sum(column) for column in zip(*(values for name, values in waves.items() if "vprobe" in name))]
    peak = max(map(abs, supply))
    assert peak > 1e-5
    assert max(abs(a - b) for a, b in zip(supply, probed)) < 1e-6 * peak


# STAND-IN THROUGH THE STUDY
@pytest.fixture(scope="module")
def study_run(tmp_path_factory, pdk_root, ngspice, tool_env):
    """The study's command on the stand-in at tt, and a folder laid out as run.sh leaves it."""
    folder = tmp_path_factory.mktemp("energy_budget")
    run = folder / table.RUN
    run.mkdir(parents=True)
    init = folder / "spice"
    init.mkdir()
    shutil.copy(ROOT / ".spiceinit", init)
    header = run / "header.spice"
    header.write_text(
        "* tt\n"
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.2\n"
    )
    shutil.copy(STAND_IN, run / "cells.spice")
    env = dict(tool_env, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(run / "cells.spice"),
               SIGNOFF_DIR=str(run), SPICE_USERINIT_DIR=str(init))
    result = subprocess.run(
        [sys.executable, str(STUDY / "bench.py")], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    (run / "command.log").write_text(result.stdout)

    blocks = table.senses(run / "command.log", table.probes(run / "probes.txt"))
    (folder / "commit.txt").write_text("abc1234\n")
    (folder / "timing.txt").write_text("seconds 9\nruns 2\njobs 2\ncores 2\n")
    shutil.copy(ROOT / "benches/senseamp/decide.sp", folder / "bench.sp")
    shutil.copy(STUDY / "decide.sp", folder / "study.sp")
    shutil.copy(STAND_IN, folder / "schematic.spice")
    assert run_taysize("wiring", str(STAND_IN), "--out", str(folder / "wiring.md")).returncode == 0
    values = folder / table.DECIDE
    values.parent.mkdir(parents=True)
    values.write_text("row,where,value,unit,netlist\n" + "".join(
        f"energy,tt,{block['energy_fj']},fJ,layout\n" for block in blocks))
    return folder, blocks


def supply_charge(block, listed):
    return sum(charge for name, charge in block["charges"].items() if listed[name]["net"] == "VDD")


def test_stand_in_draws_c_v_squared_from_vdd(study_run):
    # The devices' junction and overlap capacitance on the load's node and the
    # current through both devices while SAE crosses add a few percent to the
    # 100 fF; 10% allows for them and still catches a charge off by a factor of 2
    folder, blocks = study_run
    listed = table.probes(folder / table.RUN / "probes.txt")
    expected = LOAD_F * SUPPLY_V**2 * 1e15
    for block in blocks:
        energy = block["vsupply"] * supply_charge(block, listed)
        assert abs(energy - expected) < 0.10 * expected, (energy, expected)


def test_stand_in_probes_add_up_to_the_bench(study_run):
    folder, blocks = study_run
    listed = table.probes(folder / table.RUN / "probes.txt")
    for block in blocks:
        enable = sum(block["charges"].values()) - supply_charge(block, listed)
        assert supply_charge(block, listed) == pytest.approx(block["supply_fc"], rel=1e-4)
        assert enable == pytest.approx(block["enable_fc"], rel=1e-4)


def test_table_of_the_stand_in(study_run, tmp_path):
    folder, blocks = study_run
    result = subprocess.run(
        [sys.executable, str(STUDY / "table.py"), str(folder), str(tmp_path)], capture_output=True, text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "results.md").read_text()
    assert text == result.stdout
    assert text.startswith("<!-- generated by studies/energy_budget/table.py, the last step of "
                           "`bash studies/energy_budget/run.sh`, on commit abc1234; do not edit -->\n")
    judged = max(blocks, key=lambda block: block["energy_fj"])
    assert f"sense {judged['sense']:d} with {judged['energy_fj']:.2f} fJ" in text
    assert "| MPCHARGE | XMPCHARGE | VDD | source, bulk |" in text
    assert "| node | VDD |" in text
    assert re.search(rf"^\| total \| \| [0-9.]+ \| {judged['energy_fj']:.2f} \| 100\.0% \| \|$", text, re.M)
    assert "does not hold" not in text


def test_table_fails_when_the_probes_do_not_add_up(study_run, tmp_path):
    folder, _ = study_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    log = copy / table.RUN / "command.log"
    text = log.read_text()
    # the charge through the pmos source in the first sense, doubled
    match = re.search(r"^vprobe_xmpcharge_s = (\S+)$", text, re.M)
    log.write_text(text[:match.start(1)] + repr(2 * float(match.group(1))) + text[match.end(1):])
    result = subprocess.run(
        [sys.executable, str(STUDY / "table.py"), str(copy), str(tmp_path)], capture_output=True, text=True,
        timeout=60,
    )
    assert result.returncode == 1
    assert "a check does not hold, so no table is written" in result.stderr
    assert "| does not hold |" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "results.md").exists()


@pytest.mark.parametrize("missing", ["commit.txt", "study.sp", "wiring.md", "runs/budget/spec/budget/tt/probes.txt",
                                     "runs/decide/spec/values.csv"])
def test_table_fails_on_a_missing_input(study_run, tmp_path, missing):
    folder, _ = study_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    (copy / missing).unlink()
    result = subprocess.run(
        [sys.executable, str(STUDY / "table.py"), str(copy), str(tmp_path)], capture_output=True, text=True,
        timeout=60,
    )
    assert result.returncode == 1
    assert missing.rsplit("/", 1)[-1] in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "results.md").exists()


# STUDY DECK
def test_study_deck_is_the_decide_bench_with_lines_added(tmp_path):
    table.follows(ROOT / "benches/senseamp/decide.sp", STUDY / "decide.sp")
    changed = tmp_path / "changed.sp"
    changed.write_text((STUDY / "decide.sp").read_text().replace("tlow=1.1n", "tlow=1.2n"))
    with pytest.raises(table.Unreadable, match="is no longer"):
        table.follows(ROOT / "benches/senseamp/decide.sp", changed)
