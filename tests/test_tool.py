import os

import pytest

from conftest import ROOT, run_taysize, run_tcl

CASES = ROOT / "tests/cases/limits"


def tcl(tclsh, body, env=None):
    return run_tcl(tclsh, ["common", "ngspice"], body, env=env, timeout=120)


def taysize(*arguments):
    return run_taysize(*arguments, timeout=120)


# COMMAND LINE
def test_help_lists_commands():
    result = taysize("help")
    assert result.returncode == 0, result.stderr
    for command in ("mismatch", "firstcut", "wiring", "probes"):
        assert f"  {command}" in result.stdout


def test_no_command_prints_usage_and_fails():
    result = taysize()
    assert result.returncode == 2
    assert result.stderr.startswith("usage: taysize")


def test_unknown_command_fails():
    result = taysize("resize")
    assert result.returncode == 2
    assert "unknown command 'resize'" in result.stderr


# LIMITS FILE
def test_locked_limits_file_reads(tclsh):
    result = tcl(tclsh, """
        set limits [taysize::read_limits signoff/senseamp.limits.toml]
        puts "kit [dict get $limits kit]"
        puts "corners [llength [dict get $limits corner]]"
        puts "rows [llength [dict get $limits spec]]"
        puts "delay [dict get [taysize::limit_row $limits delay] max]"
        puts "spread [dict get [taysize::limit_row $limits offset_spread] min]"
        puts "ss_cold [dict get [taysize::corner $limits ss_cold] vdd]"
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split("\n") == [
        "kit ihp-sg13g2", "corners 5", "rows 9", "delay 400", "spread -24", "ss_cold 1.08", "",
    ]


def test_limits_values_and_comments(tclsh):
    result = tcl(tclsh, f"""
        set limits [taysize::read_limits {CASES / 'comments.limits.toml'}]
        set row [taysize::limit_row $limits delay]
        puts [list [dict get $limits kind] [dict get $row max] [dict get $row corners] \
            [dict get $row at temp] [dict get $row at vdd] [dict get $row stretch]]
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "analog 400 {ss_cold tt} 27 1.2 1"


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled", "garbled.limits.toml:6: cannot read the value of max"),
        ("single_table", "single_table.limits.toml:3: cannot read '[spec]'"),
        ("twice", "twice.limits.toml:6: max given twice"),
        ("missing", "missing.limits.toml is not a readable file"),
    ],
)
def test_bad_limits_file_fails(tclsh, case, message):
    result = tcl(tclsh, f"taysize::read_limits {CASES / (case + '.limits.toml')}")
    assert result.returncode == 1
    assert message in result.stdout


def test_missing_row_and_corner_fail(tclsh):
    for body, message in (
        ("taysize::limit_row $limits noise", "no row noise"),
        ("taysize::corner $limits sf_hot", "no corner sf_hot"),
    ):
        result = tcl(tclsh, "set limits [taysize::read_limits signoff/senseamp.limits.toml]\n" + body)
        assert result.returncode == 1 and message in result.stdout, result.stdout


# RESULT FILES
def test_failed_write_leaves_no_file(tclsh, tmp_path):
    target = tmp_path / "result.txt"
    result = tcl(tclsh, f"""
        rename file real_file
        proc file {{command args}} {{
            if {{$command eq "rename"}} {{error "rename refused"}}
            real_file $command {{*}}$args
        }}
        taysize::write_atomic {target} half
    """)
    assert result.returncode == 1 and "rename refused" in result.stdout, result.stdout
    assert list(tmp_path.iterdir()) == []


def test_folder_in_the_way_fails(tclsh, tmp_path):
    target = tmp_path / "result.txt"
    target.mkdir()
    result = tcl(tclsh, f"taysize::write_atomic {target} half")
    assert result.returncode == 1 and "is a folder" in result.stdout, result.stdout
    assert sorted(path.name for path in tmp_path.iterdir()) == ["result.txt"]


def test_write_replaces_whole_file(tclsh, tmp_path):
    target = tmp_path / "result.txt"
    target.write_text("old and longer\n")
    result = tcl(tclsh, f"taysize::write_atomic {target} \"new\\n\"")
    assert result.returncode == 0, result.stdout
    assert target.read_text() == "new\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["result.txt"]


@pytest.mark.parametrize("jobs, code", [("3", 0), ("0", 1), ("two", 1)])
def test_jobs_from_environment(tclsh, jobs, code):
    result = tcl(tclsh, "puts [taysize::jobs]", env=dict(os.environ, JOBS=jobs))
    assert result.returncode == code, result.stdout
    if code == 0:
        assert result.stdout.strip() == jobs


# KIT
def test_models_under_pdk_root(tclsh, pdk_root):
    result = tcl(tclsh, "puts [taysize::models]", env=dict(os.environ, PDK_ROOT=str(pdk_root)))
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == str(pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")


def test_missing_kit_fails(tclsh, tmp_path):
    result = tcl(tclsh, "taysize::models", env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 1 and "model library" in result.stdout and "is missing" in result.stdout


# NGSPICE RUNS
@pytest.mark.parametrize(
    "log, message",
    [
        ("delay = 1.5\ndelay = 1.5\n", "2 lines of delay"),
        ("delay_ps = 1.5\n", "0 lines of delay"),
        ("delay = nan\n", "unreadable figure line"),
        ("delay = 1 ps\n", "unreadable figure line"),
        ("delay = 1e999\n", "not a finite number"),
        ("delay =\n", "unreadable figure line"),
    ],
)
def test_bad_figure_fails(tclsh, log, message):
    result = tcl(tclsh, f"taysize::ngspice::figure {{{log}}} delay")
    assert result.returncode == 1 and message in result.stdout, result.stdout


def test_figure_reads_its_own_name(tclsh):
    result = tcl(tclsh, "puts [taysize::ngspice::figure \"delay_ps = 3\\ndelay = -2.5e-3\\n\" delay]")
    assert result.returncode == 0, result.stdout
    assert float(result.stdout) == -2.5e-3


DECK = """one resistor
V1 a 0 1.2
R1 a 0 {resistance}
.control
op
let current = -i(V1)*1e9
echo current_na = $&current
.endc
.end
"""


def test_runs_side_by_side_in_order(tclsh, tmp_path, pdk_root):
    runs = " ".join(
        f"{tmp_path / f'run{index}'} {{{DECK.format(resistance=resistance)}}}"
        for index, resistance in enumerate(("1.2G", "600Meg", "2.4G"))
    )
    result = tcl(tclsh, f"""
        foreach log [taysize::ngspice::run_all [list {runs}] 2] {{
            puts [format %.3f [taysize::ngspice::figure $log current_na]]
        }}
    """)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split() == ["1.000", "2.000", "0.500"]
    assert (tmp_path / "run1" / ".spiceinit").is_file()


def test_bad_deck_fails_the_whole_batch(tclsh, tmp_path, pdk_root):
    good = DECK.format(resistance="1G")
    bad = DECK.format(resistance="1G").replace("R1 a 0", "R1 a")
    result = tcl(tclsh, f"""
        taysize::ngspice::run_all [list {tmp_path / 'good'} {{{good}}} {tmp_path / 'bad'} {{{bad}}}] 2
    """)
    assert result.returncode == 1
    assert f"in {tmp_path / 'bad'}" in result.stdout
    assert f"in {tmp_path / 'good'}" not in result.stdout


def test_missing_ngspice_fails(tclsh, tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = tcl(tclsh, f"taysize::ngspice::run_all [list {tmp_path / 'run'} {{{DECK}}}] 1", env=env)
    assert result.returncode == 1 and "ngspice is not on PATH" in result.stdout
