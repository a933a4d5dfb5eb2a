import re
import shutil
import subprocess
import sys
from string import Template

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases/crossings"
SCRIPT = "studies/crossings/table.py"
COMMIT = "abc1234"
COLUMNS = ("delay", "energy", "kickback", "standby", "cin", "tau", "offset")
# The study's rows by the column of figures.txt that they take, with the
# number of values that one run prints
ROWS = {
    "delay": ("delay", "ps", 4),
    "energy": ("energy", "fJ", 2),
    "kickback": ("kickback", "mV", 4),
    "standby": ("standby", "nA", 1),
    "standby_hot": ("standby", "nA", 1),
    "input_capacitance": ("cin", "fF", 2),
    "input_time_constant": ("tau", "ps", 2),
    "offset_systematic": ("offset", "mV", 1),
}
BENCHES = ("decide", "standby", "input", "offset")
# The named corners that stand for each process, as run.sh gives them
NAMED = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold"}
CORNERS = {
    "tt": ("tt", "1.2", "27"),
    "ss_cold": ("ss", "1.08", "-40"),
    "ss_hot": ("ss", "1.08", "85"),
    "ff_cold": ("ff", "1.32", "-40"),
    "ff_hot": ("ff", "1.32", "85"),
}
STANDBY_TEMPS = {"standby": "27", "standby_hot": "85"}

SUMMARY = [
    "| delay | ps | greatest | ss 1.2 V 85 C | 300.01 | ss_hot | 300.00 | 1 |",
    "| energy | fJ | greatest | ff 1.32 V 85 C (ff_hot) | 60.00 | ff_hot | 60.00 | none |",
    "| kickback | mV | greatest | ff 1.32 V 85 C (ff_hot) | 18.00 | ff_hot | 18.00 | none |",
    "| standby at -40 C | nA | greatest | ff 1.2 V -40 C | 5.50 | no row at this temperature |  | not compared |",
    "| standby at 27 C, row standby | nA | greatest | tt 1.32 V 27 C | 5.01 | ff_cold, ff_hot | 5.00 | 1 |",
    "| standby at 85 C, row standby_hot | nA | greatest | ff 1.32 V 85 C (ff_cold, ff_hot) | 35.0 | ff_cold, ff_hot "
    "| 35.0 | none |",
    "| input capacitance | fF | greatest | tt 1.32 V -40 C | 16.90 | ff_cold | 16.84 | 1 |",
    "| input time constant | ps | greatest | ss 1.08 V 85 C (ss_hot) | 176.3 | ss_hot | 176.3 | none |",
    "| offset with no mismatch | mV | greatest magnitude | ss 1.2 V 85 C | 1.20 | ss_hot | -1.00 | 2 |",
]
WORSE = [
    "- delay: ss 1.2 V 85 C, 300.01 ps, against 300.00 ps at ss_hot",
    "- standby at 27 C, row standby: tt 1.32 V 27 C, 5.01 nA, against 5.00 nA at ff_cold, ff_hot",
    "- input capacitance: tt 1.32 V -40 C, 16.90 fF, against 16.84 fF at ff_cold",
    "- offset with no mismatch: tt 1.08 V -40 C, -1.10 mV, against -1.00 mV at ss_hot",
    "- offset with no mismatch: ss 1.2 V 85 C, 1.20 mV, against -1.00 mV at ss_hot",
]


# CASE
def case():
    """The worst figure of each run by crossing (process, vdd, temp) and column, as text."""
    figures = {}
    for line in (CASES / "figures.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        process, vdd, temp, *values = line.split()
        figures[process, vdd, temp] = dict(zip(COLUMNS, values))
    assert len(figures) == 27
    return figures


def spread(text, count):
    """A run's values: the worst first, and the others each 1% nearer zero."""
    value = float(text)
    return [text] + [f"{value * (1 - 0.01 * index):.6g}" for index in range(1, count)]


def runs_of(figures):
    """Each row's values at each crossing."""
    return {
        (name, crossing): spread(columns[column], count)
        for crossing, columns in figures.items()
        for name, (column, _, count) in ROWS.items()
    }


def csv_lines(entries):
    lines = ["row,where,value,unit,netlist"]
    for name, where, values in entries:
        lines += [f"{name},{where},{value},{ROWS[name][1]},layout" for value in values]
    return "\n".join(lines) + "\n"


def write(folder, figures=None, runs=None):
    """The study's folder as run.sh leaves it, from the case's figures or from each run's values."""
    runs = runs or runs_of(figures or case())
    folder.mkdir(parents=True)
    (folder / "commit.txt").write_text(f"{COMMIT}\n")
    (folder / "timing.txt").write_text("seconds 120\njobs 3\ncores 8\n")
    deck, log = Template((CASES / "run.sp").read_text()), Template((CASES / "log.txt").read_text())
    crossings = sorted({crossing for _, crossing in runs})
    entries = []
    for name in ROWS:
        for process, vdd, temp in crossings:
            place = f"{NAMED[process]} temp={float(temp):.1f} vdd={vdd}"
            entries.append((name, place, runs[name, (process, vdd, temp)]))
    spec = folder / "crossings/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(csv_lines(entries))
    for bench in BENCHES:
        for process, vdd, temp in crossings:
            run = spec / bench / f"{NAMED[process]}_temp_{float(temp):.1f}_vdd_{vdd}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(deck.substitute(process=process, vdd=vdd, temp=temp))
            (run / "run.log").write_text(log.substitute(process=process, vdd=vdd, temp=temp))
    entries = []
    for name in ROWS:
        for corner, (process, vdd, temp) in CORNERS.items():
            if name in STANDBY_TEMPS:
                temp = STANDBY_TEMPS[name]
                entries.append((name, f"{corner} temp={temp}", runs[name, (process, vdd, temp)]))
            else:
                entries.append((name, corner, runs[name, (process, vdd, temp)]))
    (folder / "corners/spec").mkdir(parents=True)
    (folder / "corners/spec/values.csv").write_text(csv_lines(entries))
    return folder


def generate(*arguments):
    return subprocess.run(
        [sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def table(folder):
    target = folder.parent / "target"
    target.mkdir(exist_ok=True)
    result = generate(folder, target)
    assert result.returncode == 0, result.stderr
    assert (target / "results.md").read_text() == result.stdout
    return result.stdout


def refused(folder, message):
    target = folder.parent / "target"
    target.mkdir(exist_ok=True)
    result = generate(folder, target)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert list(target.iterdir()) == []
    return result


def summary(stdout):
    section = stdout.split("## Worst crossing against the locked corners")[1].split("## ")[0]
    return [line for line in section.splitlines() if line.startswith("| ") and not line.startswith(("| row ", "| --- "))]


def worse(stdout):
    section = stdout.split("## Crossings worse than all five corners")[1].split("## ")[0]
    return [line for line in section.splitlines() if line.strip()]


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, f"{path} holds '{old}' {text.count(old)} times"
    path.write_text(text.replace(old, new))


def run_folder(folder, bench, crossing):
    process, vdd, temp = crossing
    return folder / "crossings/spec" / bench / f"{NAMED[process]}_temp_{float(temp):.1f}_vdd_{vdd}"


# TABLE
def test_table_of_the_case(tmp_path):
    stdout = table(write(tmp_path / "out"))
    assert stdout.startswith(
        "<!-- generated by studies/crossings/table.py, the last step of `bash studies/crossings/run.sh`, "
        f"on commit {COMMIT}; do not edit -->\n"
    )
    assert summary(stdout) == SUMMARY
    assert worse(stdout) == WORSE
    assert "The study took 120 s of wall time, with 3 runs side by side" in stdout
    rows = [line for line in stdout.split("## All crossings")[1].splitlines() if re.match(r"\| (tt|ss|ff) ", line)]
    assert len(rows) == 27
    assert "| ss | 1.08 | 85 | ss_hot | 300.00 | 42 | 16 | 0.70 | 16.22 | 176.3 | -1.00 |" in rows


@pytest.mark.parametrize("position", range(4))
def test_worst_of_a_run_in_any_position(tmp_path, position):
    runs = runs_of(case())
    values = ["290", "291", "292", "293"]
    values[position] = "300.01"
    runs["delay", ("ss", "1.2", "85")] = values
    stdout = table(write(tmp_path / "out", runs=runs))
    assert summary(stdout)[0] == SUMMARY[0]
    assert worse(stdout)[0] == WORSE[0]


@pytest.mark.parametrize("first, second, expected", [
    ("180.5", "180.4", "tt 1.08 V 27 C"),
    ("180.4", "180.5", "tt 1.08 V 85 C"),
])
def test_worst_crossing_in_both_orders(tmp_path, first, second, expected):
    figures = case()
    figures["tt", "1.08", "27"]["tau"] = first
    figures["tt", "1.08", "85"]["tau"] = second
    stdout = table(write(tmp_path / "out", figures))
    assert summary(stdout)[7] == f"| input time constant | ps | greatest | {expected} | 180.5 | ss_hot | 176.3 | 2 |"


def test_worst_corner_in_both_orders(tmp_path):
    # ss_cold's and ss_hot's delays swapped, 300.00 and 290
    figures = case()
    figures["ss", "1.08", "-40"]["delay"], figures["ss", "1.08", "85"]["delay"] = "300.00", "290"
    stdout = table(write(tmp_path / "out", figures))
    assert summary(stdout)[0] == "| delay | ps | greatest | ss 1.2 V 85 C | 300.01 | ss_cold | 300.00 | 1 |"


def test_offset_by_magnitude_whatever_its_sign(tmp_path):
    figures = case()
    for columns in figures.values():
        columns["offset"] = columns["offset"][1:] if columns["offset"].startswith("-") else f"-{columns['offset']}"
    stdout = table(write(tmp_path / "out", figures))
    assert summary(stdout)[8] == "| offset with no mismatch | mV | greatest magnitude | ss 1.2 V 85 C | -1.20 | ss_hot | 1.00 | 2 |"
    assert worse(stdout)[3:] == [
        "- offset with no mismatch: tt 1.08 V -40 C, 1.10 mV, against 1.00 mV at ss_hot",
        "- offset with no mismatch: ss 1.2 V 85 C, -1.20 mV, against 1.00 mV at ss_hot",
    ]


@pytest.mark.parametrize("delay, named", [("300.01", True), ("300.00", False), ("299.99", False)])
def test_crossing_just_worse_than_the_corners_and_just_not(tmp_path, delay, named):
    figures = case()
    figures["ss", "1.2", "85"]["delay"] = delay
    stdout = table(write(tmp_path / "out", figures))
    assert (WORSE[0] in worse(stdout)) == named
    assert summary(stdout)[0].endswith("| 1 |" if named else "| none |")


@pytest.mark.parametrize("crossing, standby, line", [
    (("tt", "1.08", "85"), "35.01", "- standby at 85 C, row standby_hot: tt 1.08 V 85 C, 35.01 nA, against 35.0 nA at ff_cold, ff_hot"),
    (("tt", "1.08", "85"), "34.99", None),
    (("ss", "1.2", "-40"), "100", None),
])
def test_standby_compared_at_its_own_temperature(tmp_path, crossing, standby, line):
    # The crossings at 85 C and -40 C in the case already lie above the worst corner at 27 C
    figures = case()
    figures[crossing]["standby"] = standby
    found = worse(table(write(tmp_path / "out", figures)))
    assert [entry for entry in found if entry.startswith("- standby")] == [WORSE[1]] + ([line] if line else [])


def test_log_of_standby_needs_no_supply(tmp_path):
    folder = write(tmp_path / "out")
    for run in (folder / "crossings/spec/standby").iterdir():
        log = run / "run.log"
        log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("vdd ")))
    assert summary(table(folder)) == SUMMARY


# FAILURES
def test_missing_value_fails(tmp_path):
    runs = runs_of(case())
    runs["delay", ("ss", "1.2", "85")] = runs["delay", ("ss", "1.2", "85")][:3]
    refused(write(tmp_path / "out", runs=runs), "3 values of delay at ss 1.2 V 85 C, expected 4")


def test_row_missing_at_a_crossing_fails(tmp_path):
    runs = runs_of(case())
    runs["offset_systematic", ("ff", "1.08", "27")] = []
    refused(write(tmp_path / "out", runs=runs), "no offset_systematic at ff 1.08 V 27 C")


@pytest.mark.parametrize("value", ["1.2.3", "12 ps", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    folder = write(tmp_path / "out")
    edit(folder / "crossings/spec/values.csv", "kickback,ss_cold temp=27.0 vdd=1.2,17,", f"kickback,ss_cold temp=27.0 vdd=1.2,{value},")
    refused(folder, f"cannot read the number '{value}'")


@pytest.mark.parametrize("old, new, message", [
    ("delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "delay,tt temp=-40.0 vdd=1.08,250,ps", "cannot read"),
    ("delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "delay,tt,-40,1.08,250,ps,layout", "cannot read"),
    ("delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "delay,tt temp=-40.0 vdd=1.08,250,ns,layout", "not in ps"),
    ("delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "delay,tt temp=-40.0 vdd=1.08,250,ps,schematic", "on the extracted"),
    ("delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "develop_delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "none of the study's"),
    ("delay,tt temp=-40.0 vdd=1.08,250,ps,layout", "delay,nokit temp=-40.0 vdd=1.08,250,ps,layout", "no crossing"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "the first line"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    folder = write(tmp_path / "out")
    edit(folder / "crossings/spec/values.csv", old, new)
    refused(folder, message)


def test_missing_crossing_fails(tmp_path):
    runs = {key: values for key, values in runs_of(case()).items() if key[1] != ("ff", "1.2", "27")}
    refused(write(tmp_path / "out", runs=runs), "no decide run at ff 1.2 V 27 C")


def test_crossing_off_the_grid_fails(tmp_path):
    folder = write(tmp_path / "out")
    path = folder / "crossings/spec/values.csv"
    path.write_text(path.read_text() + "delay,tt temp=27.0 vdd=1.25,200,ps,layout\n")
    refused(folder, "runs at tt 1.25 V 27 C, which are no crossings of the locked corners")


@pytest.mark.parametrize("file", ["crossings/spec/values.csv", "corners/spec/values.csv", "commit.txt", "timing.txt"])
def test_missing_file_fails(tmp_path, file):
    folder = write(tmp_path / "out")
    (folder / file).unlink()
    refused(folder, file)


def test_corner_unlike_its_crossing_fails(tmp_path):
    folder = write(tmp_path / "out")
    edit(folder / "corners/spec/values.csv", "energy,ss_hot,42,", "energy,ss_hot,42.5,")
    refused(folder, "energy at ss_hot gives 42.5, 41.58 where the crossing ss 1.08 V 85 C gives 42, 41.58")


def test_corner_missing_fails(tmp_path):
    folder = write(tmp_path / "out")
    path = folder / "corners/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if ",ff_hot," not in line))
    refused(folder, "0 runs of delay at ff_hot, expected 1")


def test_standby_of_a_corner_elsewhere_fails(tmp_path):
    folder = write(tmp_path / "out")
    edit(folder / "corners/spec/values.csv", "standby,ff_hot temp=27,5.00,", "standby,ff_hot temp=85,35.0,")
    refused(folder, "standby at ff_hot is at 85 C and elsewhere at 27 C")


@pytest.mark.parametrize("bench, old, new, message", [
    ("decide", "cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_tt", "the lv models are ['mos_tt'], expected mos_ss"),
    ("input", "cornerMOShv.lib mos_ss", "cornerMOShv.lib mos_ff", "the hv models are ['mos_ff'], expected mos_ss"),
    ("offset", ".temp 85.0", ".temp -40.0", ".temp ['-40.0'], expected one of 85"),
    ("standby", ".param vdd=1.2\n.end", ".param vdd=1.32\n.end", "the last .param vdd is ['1.32'], expected 1.2"),
])
def test_deck_of_another_corner_fails(tmp_path, bench, old, new, message):
    folder = write(tmp_path / "out")
    edit(run_folder(folder, bench, ("ss", "1.2", "85")) / "run.sp", old, new)
    refused(folder, message)


@pytest.mark.parametrize("bench, old, new, count, message", [
    ("decide", "TEMP = 85.000000", "TEMP = 27.000000", 1, "an analysis at 27.000000 C, expected 85"),
    ("standby", "TEMP = 85.000000", "TEMP = 27.000000", 1, "an analysis at 27.000000 C, expected 85"),
    ("input", "Doing analysis at", "Analysis at", 2, "no analysis"),
    ("offset", "vdd                                    1.2\n", "vdd                                    1.08\n", 1,
     "vdd starts at 1.08 V, expected 1.2"),
    ("decide", "vdd                                    1.2\n", "", 2, "no initial voltage of vdd"),
])
def test_log_of_another_corner_fails(tmp_path, bench, old, new, count, message):
    folder = write(tmp_path / "out")
    log = run_folder(folder, bench, ("ss", "1.2", "85")) / "run.log"
    text = log.read_text()
    assert text.count(old) == 2
    log.write_text(text.replace(old, new, count))
    refused(folder, message)


@pytest.mark.parametrize("file", ["run.sp", "run.log"])
def test_missing_deck_or_log_fails(tmp_path, file):
    folder = write(tmp_path / "out")
    (run_folder(folder, "input", ("tt", "1.32", "-40")) / file).unlink()
    refused(folder, f"{file}: No such file")


def test_missing_run_folder_fails(tmp_path):
    folder = write(tmp_path / "out")
    shutil.rmtree(run_folder(folder, "offset", ("ff", "1.08", "85")))
    refused(folder, "no offset run at ff 1.08 V 85 C")


@pytest.mark.parametrize("arguments", [(), ("out",), ("out", "target", "extra")])
def test_wrong_argument_count_fails(arguments):
    result = generate(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "usage: table.py FOLDER TARGET" in result.stderr
