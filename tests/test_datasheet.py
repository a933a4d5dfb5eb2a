import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from conftest import ROOT, require_tool, run_tcl

CASES = ROOT / "tests/cases/datasheet"
DATASHEET = ROOT / "cells/senseamp/cace/senseamp.yaml"
PLOTS = ROOT / "lib/taysize/plots.py"
PYTHON = ROOT / "build/venv/bin/python"
BENCHES = ["offset", "decide", "standby", "develop", "input"]


def tcl(tclsh, body, timeout=120):
    return run_tcl(tclsh, ["common", "datasheet"], body, timeout=timeout)


def tcl_error(result):
    """The error message of a Tcl run that must fail."""
    assert result.returncode == 1, result.stdout + result.stderr
    last = result.stdout.splitlines()[-1]
    assert last.startswith("error: "), result.stdout + result.stderr
    return last


def rows():
    """The rows of signoff/senseamp.toml and its locked limits file, and the corners."""
    config = tomllib.loads((ROOT / "signoff/senseamp.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits["spec"] + config["spec"], [corner["name"] for corner in limits["corner"]]


def sheet():
    return yaml.safe_load(DATASHEET.read_text())


# DATASHEET AGAINST THE ROWS
def test_every_row_is_a_parameter_with_its_limit_unit_and_corners():
    specs, corners = rows()
    parameters = sheet()["parameters"]
    default = sheet()["default_conditions"]["corner"]["enumerate"]
    assert default == corners
    for row in specs:
        parameter = parameters[row["name"]]
        settings = parameter["tool"]["ngspice"] if row["figure"] != "senseamp.area_um2" else None
        spec = parameter["spec"]
        limits = {}
        for result in spec.values():
            unit = result["unit"]
            assert unit == {"um2": "µm²"}.get(row["unit"], row["unit"]), row["name"]
            for key, bound in (("minimum", "min"), ("maximum", "max")):
                if key in result and result[key]["value"] != "any":
                    limits[bound] = result[key]["value"]
        assert limits == {key: row[key] for key in ("min", "max") if key in row}, row["name"]
        if settings is None:
            assert parameter["tool"] == "magic_area"
            continue
        bench, figure = row["figure"].split(".")
        assert settings["template"].split(".")[:2] == [bench, figure], row["name"]
        assert settings["variables"] == [figure]
        conditions = parameter.get("conditions", {})
        assert conditions.get("corner", {}).get("enumerate", default) == row.get("corners", corners)
        if "at" in row:
            assert conditions["temperature"]["enumerate"] == [row["at"]["temp"]]
            assert "temperature" in settings["template"].split(".")
        if "samples" in row:
            assert conditions["seed"]["enumerate"] == list(range(1, row["samples"] + 1))
            assert settings["collate"] == "seed" and "mismatch" in settings["template"].split(".")
        else:
            assert "mismatch" not in settings["template"].split(".")
        statistic = row.get("statistic")
        expected = {"sigma": [f"{figure}_sigma"], "3sigma": [f"{figure}_low", f"{figure}_high"]}
        if statistic:
            assert settings["script_variables"] == expected[statistic]
        elif "min" in row:
            assert settings["script_variables"] == [f"{figure}_least"]
        elif "max" in row:
            assert settings["script_variables"] == [f"{figure}_greatest"]
        assert list(spec) == settings["script_variables"], row["name"]


def test_every_parameter_is_a_row_or_the_plot():
    specs, _ = rows()
    assert set(sheet()["parameters"]) == {row["name"] for row in specs} | {"delay_supply"}


def test_unit_factors_are_those_that_cace_scales_a_limit_by(tclsh):
    from cace.common.spiceunits import spice_unit_convert

    result = tcl(tclsh, "puts $taysize::datasheet::factors")
    assert result.returncode == 0, result.stdout
    factors = dict(zip(result.stdout.split()[0::2], map(float, result.stdout.split()[1::2])))
    units = {row["unit"] for row in rows()[0]}
    assert units <= set(factors)
    for unit, factor in factors.items():
        written = {"um2": "µm²"}.get(unit, unit)
        # CACE gives back the text of a unit that it does not know
        assert math.isclose(float(spice_unit_convert((written, "1"))), factor, rel_tol=1e-9), unit


def test_configuration_reads_with_its_sections(tclsh):
    result = tcl(tclsh, """
        set config [taysize::read_limits signoff/senseamp.toml {vars library spice}]
        puts [dict get $config spice options]
        puts [llength [dict get $config spec]]
        puts [llength [taysize::datasheet::rows senseamp]]
    """)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["reltol=1e-4", "5", "14"]


def test_a_spec_section_fails_among_the_sections(tclsh):
    result = tcl(tclsh, f"taysize::read_limits {ROOT / 'tests/cases/limits/single_table.limits.toml'} {{vars spice}}")
    assert "single_table.limits.toml:3: cannot read '[spec]'" in tcl_error(result)


def check_rows(tclsh, tmp_path, change):
    data = sheet()
    change(data["parameters"])
    path = tmp_path / "senseamp.yaml"
    path.write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False))
    return tcl(tclsh, f"""
        set sheet [taysize::datasheet::read_datasheet {path}]
        taysize::datasheet::check_rows $sheet [taysize::datasheet::rows senseamp] \
            [dict keys [dict get $sheet parameters]] 1
        puts checked
    """)


def test_rows_check_passes_the_committed_datasheet(tclsh, tmp_path):
    result = check_rows(tclsh, tmp_path, lambda parameters: None)
    assert result.returncode == 0 and result.stdout == "checked\n", result.stdout


def test_datasheet_without_a_row_fails(tclsh, tmp_path):
    result = check_rows(tclsh, tmp_path, lambda parameters: parameters.pop("kickback"))
    assert "has no parameter kickback for the row kickback" in tcl_error(result)


def test_datasheet_with_a_parameter_that_is_no_row_fails(tclsh, tmp_path):
    result = check_rows(tclsh, tmp_path, lambda parameters: parameters.update(noise=parameters["delay"]))
    assert "parameter noise is no row" in tcl_error(result)


def test_table_without_a_result_for_a_row_fails(tclsh):
    result = tcl(tclsh, """
        set rows [list [dict create name delay figure decide.delay_ps unit ps max 400 stretch 0 corners tt]]
        taysize::datasheet::table $rows {} {}
    """)
    assert "CACE gave no result for the row delay" in tcl_error(result)


# TEMPLATES
def netlist_of(tmp_path, xschem, pdk_root, tool_env, schematic):
    """The lines that xschem writes for the code block of a schematic."""
    path = tmp_path / "bench.sch"
    path.write_text(schematic)
    result = subprocess.run(
        [xschem, "-n", "-s", "-r", "-x", "-q",
         "--rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/xschem/xschemrc"),
         "-o", str(tmp_path), "-N", "bench.spice", str(path)],
        capture_output=True, text=True, timeout=60, env=tool_env, stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "bench.spice").read_text().splitlines()
    start = lines.index("**** begin user architecture code") + 1
    end = lines.index("**** end user architecture code")
    # xschem sets the block between blank lines
    assert lines[start] == "" and lines[end - 1] == "", lines[start:end]
    return lines[start + 1:end - 1]


@pytest.mark.parametrize("bench", BENCHES)
def test_template_netlists_back_to_the_bench(tclsh, xschem, pdk_root, tool_env, tmp_path, bench):
    figure = {"offset": "offset_mv", "decide": "delay_ps", "standby": "current_na",
              "develop": "input_split_mv", "input": "cin_ff"}[bench]
    result = tcl(tclsh, f"""
        set lines [taysize::datasheet::template_lines [taysize::read_text benches/senseamp/{bench}.sp] \
            {figure} 1e-3 {{mismatch temperature}} reltol=1e-4]
        puts [taysize::datasheet::schematic_text $lines]
    """)
    assert result.returncode == 0, result.stdout
    netlist = netlist_of(tmp_path, xschem, pdk_root, tool_env, result.stdout)
    deck = (ROOT / f"benches/senseamp/{bench}.sp").read_text().splitlines()
    head = [
        ".include CACE{templates}/corners/CACE{corner}_mismatch.spice",
        ".option seed=CACE{seed} reltol=1e-4",
        ".temp CACE{temperature}",
        ".include CACE{DUT_path}",
    ]
    assert netlist[:4] == head
    assert netlist[-1] == ".include CACE{templates}/corners/CACE{corner}.supply.spice"
    body = netlist[4:-1]
    kept = [line for line in body if "cace_value" not in line]
    assert kept == deck[1:-1]
    echoes = [line for line in deck if re.match(rf'\s*echo "{figure} = ', line)]
    written = [line.strip() for line in body if "cace_value" in line]
    assert len(written) == 2 * len(echoes) > 0
    assert written[1] == 'echo "$&cace_value" >> CACE{simpath}/CACE{filename}_CACE{N}.data'


def test_template_of_a_swept_supply_sets_it_last(tclsh):
    result = tcl(tclsh, """
        set lines [taysize::datasheet::template_lines [taysize::read_text benches/senseamp/decide.sp] \
            delay_ps 1e-12 {temperature vdd} ""]
        puts [lindex $lines 1]
        puts [lindex $lines end]
    """)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [".option seed=1", ".param vdd=CACE{vdd}"]


@pytest.mark.parametrize("case, message", [
    ("no_echo.sp", "prints no line"),
    ("odd_echo.sp", "cannot read the echo of current_na"),
    ("no_end.sp", "last line is not .end"),
])
def test_template_of_an_unreadable_bench_fails(tclsh, case, message):
    result = tcl(tclsh, f"""
        taysize::datasheet::template_lines [taysize::read_text {CASES / case}] current_na 1e-9 {{}} ""
    """)
    assert message in tcl_error(result)


@pytest.mark.parametrize("template, message", [
    ("decide.sch", "not named BENCH.FIGURE.sch"),
    ("decide.delay_ps.spice", "not named BENCH.FIGURE.sch"),
    ("decide.delay_ps.aged.sch", "names the option aged"),
])
def test_template_name_must_be_read_whole(tclsh, template, message):
    result = tcl(tclsh, f"taysize::datasheet::template_parts {template}")
    assert message in tcl_error(result)


# CACE'S SUMMARIES
def summary(tclsh, case, variables="delay_ps_greatest"):
    return tcl(tclsh, f"""
        foreach entry [taysize::datasheet::summary_rows {CASES / case} {{{variables}}}] {{
            puts $entry
        }}
    """)


def test_simulation_summary_reads_each_run(tclsh):
    result = summary(tclsh, "summary.csv")
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["run_0 {delay_ps_greatest 2.527e-10}", "run_1 {delay_ps_greatest 5.291e-10}"]


@pytest.mark.parametrize("case, message", [
    ("summary_missing_column.csv", "no column delay_ps_greatest"),
    ("summary_garbled.csv", ":3: cannot read"),
    ("summary_text_value.csv", "is 'nan ps', not a number"),
])
def test_simulation_summary_that_lacks_a_value_fails(tclsh, case, message):
    assert message in tcl_error(summary(tclsh, case))


def statuses(tclsh, case, tmp_path):
    (tmp_path / "summary.md").write_bytes((CASES / case).read_bytes())
    return tcl(tclsh, f"""
        set sheet [taysize::datasheet::read_datasheet {CASES / 'sheet.yaml'}]
        dict for {{name entry}} [taysize::datasheet::statuses {tmp_path} $sheet] {{
            puts "$name [dict get $entry status] [dict get $entry values]"
        }}
    """)


def test_statuses_join_the_results_of_a_parameter(tclsh, tmp_path):
    result = statuses(tclsh, "summary.md", tmp_path)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [
        "delay Fail delay_ps_greatest 529.092",
        "offset_spread Pass offset_mv_low -22.861 offset_mv_high 21.475",
        "area Fail area 83.354",
        "energy Skip energy_fj_greatest {}",
    ]


@pytest.mark.parametrize("case, message", [
    ("summary_error.md", "the result offset_mv_low of offset_spread ends with 'Error"),
    ("summary_unknown.md", "no parameter shown as 'spreads'"),
])
def test_statuses_fail_on_an_error_or_an_unknown_parameter(tclsh, tmp_path, case, message):
    assert message in tcl_error(statuses(tclsh, case, tmp_path))


# RUN FOLDERS
def run_folder(tmp_path, data, log, error=""):
    folder = tmp_path / "run_1"
    folder.mkdir()
    (folder / "conditions.yaml").write_text("N: 1\ncorner: ss_cold\nseed: '1'\nsimpath: /x\n")
    (folder / "decide.delay_ps_1.data").write_text(data)
    (folder / "ngspice_stdout.out").write_text(log)
    if error:
        (folder / "ngspice_stderr.out").write_text(error)
    return folder


def run_values(tclsh, folder, may_fail="qup qbup qmid"):
    return tcl(tclsh, f"""
        puts [taysize::datasheet::run_conditions {folder}]
        puts [taysize::datasheet::run_values {folder} decide.delay_ps delay_ps {{{may_fail}}}]
    """)


def test_run_values_follow_the_printed_figures(tclsh, tmp_path):
    folder = run_folder(tmp_path, "5.29092e-10\n4.13374e-10\n", "delay_ps = 529.092\ndelay_ps = 413.374\n")
    result = run_values(tclsh, folder)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["corner ss_cold seed 1", "5.29092e-10 4.13374e-10"]


@pytest.mark.parametrize("data, log, error, message", [
    # a failed measure leaves an empty line in the result file
    ("5.29092e-10\n\n", "delay_ps = 529.092\ndelay_ps = \n", "", ":2: '' is not a number"),
    ("5.29092e-10\n\n", "delay_ps = 529.092\n", "", ":2: '' is not a number"),
    ("5.29092e-10\n", "delay_ps = 529.092\ndelay_ps = 413.374\n", "", "prints 2 values of delay_ps and the result file holds 1"),
    ("5.29092e-10\n", "delay_ps = 529.092\n", "Error: measure  delayfirst  trig : out of interval\n",
     "ngspice reported an error"),
    ("5.29092e-10\n", "delay_ps = 529.092\n timestep too small\n", "", "ngspice reported an error"),
])
def test_run_values_fail_on_a_missing_value_or_an_error(tclsh, tmp_path, data, log, error, message):
    assert message in tcl_error(run_values(tclsh, run_folder(tmp_path, data, log, error)))


def test_offset_search_may_fail_its_own_measures(tclsh, tmp_path):
    error = "Error: measure  qmid  find(AT) : out of interval\n"
    log = " meas tran qbup find v(qb) at=1.58n failed!\ndelay_ps = 529.092\n"
    result = run_values(tclsh, run_folder(tmp_path, "5.29092e-10\n", log, error))
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("error, log", [
    ("Error: measure  qmid  find(AT) : out of interval\n", "delay_ps = 529.092\n"),
    ("", " meas tran qbup find v(qb) at=1.58n failed!\ndelay_ps = 529.092\n"),
])
def test_a_measure_that_the_bench_may_not_fail_fails(tclsh, tmp_path, error, log):
    result = run_values(tclsh, run_folder(tmp_path, "5.29092e-10\n", log, error), may_fail="qup")
    assert "ngspice reported an error" in tcl_error(result)


def test_may_fail_comes_from_the_configuration(tclsh):
    result = tcl(tclsh, "puts [taysize::datasheet::may_fail senseamp]")
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == "offset {qup qbup qdown qbdown qmid qbmid}"


# WORST CORNER
@pytest.mark.parametrize("order", ["ss_cold first", "ss_cold last"])
def test_worst_is_the_greatest_or_the_least_in_either_order(tclsh, order):
    values = [("ss_cold", "delay_ps_greatest 529.1 split_mv_least 24.7 offset_mv_low -20.6 offset_mv_high 19.5"
                          " offset_mv_extreme -0.51"),
              ("ff_hot", "delay_ps_greatest 178.5 split_mv_least 32.2 offset_mv_low -22.9 offset_mv_high 21.5"
                         " offset_mv_extreme -1.13")]
    if order == "ss_cold last":
        values.reverse()
    pairs = " ".join(f"{corner} {{{entry}}}" for corner, entry in values)
    result = tcl(tclsh, f"""
        set worst [taysize::datasheet::worst [dict create {pairs}]]
        foreach variable {{delay_ps_greatest split_mv_least offset_mv_low offset_mv_high offset_mv_extreme}} {{
            puts "$variable [dict get $worst $variable]"
        }}
    """)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [
        "delay_ps_greatest ss_cold 529.1", "split_mv_least ss_cold 24.7",
        "offset_mv_low ff_hot -22.9", "offset_mv_high ff_hot 21.5", "offset_mv_extreme ff_hot -1.13",
    ]


def table(tclsh, corners):
    runs = " ".join(
        f"[dict create conditions {{corner {corner}}} values {{delay_ps_greatest {value}}} raw {{}}]"
        for corner, value in corners
    )
    return tcl(tclsh, f"""
        set rows [list [dict create name delay figure decide.delay_ps unit ps max 400 stretch 0 \
            corners {{tt ss_cold}}]]
        set results [dict create delay [dict create status Fail tool ngspice runs [list {runs}]]]
        set entry [lindex [taysize::datasheet::table $rows $results {{}}] 0]
        dict for {{corner values}} [dict get $entry values] {{
            puts "$corner [format %.4g [dict get $values delay_ps_greatest]]"
        }}
        lassign [dict get $entry worst delay_ps_greatest] corner value
        puts "worst $corner [format %.4g $value] [dict get $entry status]"
    """)


def test_table_gives_each_corner_in_the_row_unit(tclsh):
    result = table(tclsh, [("tt", "2.527e-10"), ("ss_cold", "5.291e-10")])
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["tt 252.7", "ss_cold 529.1", "worst ss_cold 529.1 Fail"]


def test_table_fails_on_a_corner_without_a_value(tclsh):
    assert "gave the row delay no value at ss_cold" in tcl_error(table(tclsh, [("tt", "2.527e-10")]))


# SCRIPT
def load_rows_script():
    namespace = {}
    exec((ROOT / "cells/senseamp/cace/scripts/rows.py").read_text(), namespace)
    return namespace["postprocess"]


def test_script_sigma_is_the_sample_sigma():
    postprocess = load_rows_script()
    values = [0.001, -0.004, 0.0025, 0.0071]
    reduced = postprocess({"offset_mv": values}, {"corner": "tt", "seed": [1, 2, 3, 4]})
    sigma = statistics.stdev(values)
    assert math.isclose(reduced["offset_mv_sigma"][0], sigma)
    assert math.isclose(reduced["offset_mv_low"][0], statistics.mean(values) - 3 * sigma)
    assert math.isclose(reduced["offset_mv_high"][0], statistics.mean(values) + 3 * sigma)
    assert reduced["offset_mv_greatest"] == [0.0071] and reduced["offset_mv_least"] == [-0.004]
    assert reduced["offset_mv_extreme"] == [0.0071]


@pytest.mark.parametrize("values, seeds", [
    ([], None),
    ([0.001, float("nan")], None),
    ([0.001, 0.002, 0.003], [1, 2, 3, 4]),
])
def test_script_fails_on_a_missing_sample(values, seeds):
    postprocess = load_rows_script()
    conditions = {"corner": "tt"}
    if seeds:
        conditions["seed"] = seeds
    with pytest.raises(ValueError):
        postprocess({"offset_mv": values}, conditions)


# PLOTS
def plot(tmp_path, kind, text):
    source = tmp_path / "in.csv"
    if text is not None:
        source.write_text(text)
    out = tmp_path / "out.png"
    result = subprocess.run(
        [str(PYTHON), str(PLOTS), kind, str(source), str(out), "--title", "t", "--limit", "24"],
        capture_output=True, text=True, timeout=120,
    )
    return result, out


@pytest.mark.parametrize("kind, text", [
    ("offset", "offset_mv\n1.5\n-3.25\n7\n"),
    ("supply", "temperature,vdd,delay_ps\n-40,1.08,355\n-40,1.2,254\n27,1.08,329\n27,1.2,252\n"),
])
def test_plot_writes_a_small_png(tmp_path, kind, text):
    result, out = plot(tmp_path, kind, text)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 60_000


@pytest.mark.parametrize("kind, text, message", [
    ("offset", None, "cannot read"),
    ("offset", "offset\n1.5\n", "the header is not offset_mv"),
    ("offset", "offset_mv\n1.5\nabc\n", ":3: cannot read"),
    ("offset", "offset_mv\n1.5\n", "two samples or more"),
    ("supply", "temperature,vdd,delay_ps\n27,1.2\n", ":2: cannot read"),
    ("supply", "temperature,vdd,delay_ps\n27,1.2,inf\n", ":2: cannot read"),
])
def test_plot_of_a_missing_or_garbled_file_fails(tmp_path, kind, text, message):
    result, out = plot(tmp_path, kind, text)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


# SECOND SIMULATION
# The delay row at ss_cold from CACE and from signoff, each value that the
# bench prints in the same order, close enough that a swapped edge or a
# factor of two fails
def values_csv(path, row, where):
    with open(path, newline="") as file:
        return [float(entry["value"]) for entry in csv.DictReader(file)
                if entry["row"] == row and entry["where"] == where]


def cace_values(path, parameter, corner, variable):
    with open(path, newline="") as file:
        return [float(entry["value"]) for entry in csv.DictReader(file)
                if entry["parameter"] == parameter and entry["conditions"] == f"corner={corner}"
                and entry["variable"] == variable]


@pytest.fixture(scope="module")
def second_simulation(tool_env):
    require_tool("signoff")
    folder = ROOT / "build/tests/datasheet"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    data = sheet()
    delay = data["parameters"]["delay"]
    delay["conditions"] = {"corner": {"enumerate": ["ss_cold"]}}
    data["parameters"] = {"delay": delay}
    here = folder.relative_to(ROOT)
    data["paths"].update(root="../../..", templates=f"{here}/templates", netlist=f"{here}/netlist",
                         runs=f"{here}/runs")
    (folder / "senseamp.yaml").write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False))
    env = dict(tool_env, JOBS="1")
    taysize = subprocess.run(
        [str(ROOT / "bin/taysize"), "datasheet", "senseamp", "--datasheet", str(folder / "senseamp.yaml"),
         "--only", "delay"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
    )
    assert taysize.returncode == 0, taysize.stdout + taysize.stderr
    signoff = subprocess.run(
        ["signoff", "sim", "-j", "1", "--out", str(folder / "signoff"), "signoff/senseamp.toml",
         "decide", "--corner", "ss_cold"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
    )
    # signoff sim exits 1 when a row misses its limit, as the delay does at ss_cold
    assert signoff.returncode in (0, 1), signoff.stdout + signoff.stderr
    assert re.search(r"^row delay, (met|missed): ", signoff.stdout, re.M), signoff.stdout + signoff.stderr
    return folder / "values.csv", folder / "signoff/spec/values.csv"


def test_cace_delay_at_ss_cold_is_signoffs(second_simulation):
    cace, signoff = second_simulation
    printed = values_csv(signoff, "delay", "ss_cold")
    assert len(printed) == 4
    written = cace_values(cace, "delay", "ss_cold", "delay_ps")
    assert len(written) == len(printed)
    for ours, theirs in zip(written, printed):
        assert math.isclose(ours, theirs, rel_tol=0.01), (written, printed)
    worst = cace_values(cace, "delay", "ss_cold", "delay_ps_greatest")
    assert len(worst) == 1 and math.isclose(worst[0], max(printed), rel_tol=0.01)
