import subprocess

import pytest

from conftest import LIBRARY, ROOT

SCRIPTS = ROOT / "tests/cases/size"

# Each script runs the sizing loop's parts or the whole loop on stand-in
# benches and prints "ok CASE" or "FAIL CASE: ..." lines
CASES = {
    "loop": [
        "converged", "stalled", "unmoved_not_confirmed_again", "converged_estimate_failed_confirmations",
        "best_confirmation_written", "out_of_budget", "failed_confirmation", "undrawable_tail", "aimed_row_from_start", "no_row_given_up",
        "missing_figure", "missing_sample_figure", "length_off_grid", "follows_held_in_every_evaluation",
    ],
    "parts": [
        "estimate_by_hand", "measured_above_estimate", "measured_below_estimate",
        "measured_sigma_taken_over_estimate", "values_worst_in_both_orders", "spread_mean_by_hand",
        "spread_with_one_value_fails", "standby_at_27_only", "values_read", "values_garbled",
        "values_schematic", "values_missing", "values_without_header", "margin_just_past_limit",
        "worst_corner_in_both_orders", "row_without_figure_fails", "group_partly_in_sizes",
        "group_absent_is_left_out", "instance_in_no_group", "group_not_matched", "group_garbled",
        "follow_copies_width_after_step", "follow_chain", "follow_of_later_or_unknown_group_fails",
        "follow_of_absent_group_fails", "follow_garbled", "follow_start_disagrees_fails",
        "follow_only_adds_no_variable", "estimate_takes_followed_sizes",
        "shares_garbled", "binding_row_unknown", "undrawable_marker_read", "undrawable_marker_empty_fails",
        "unresolved_decision", "undrawable_only_for_fit", "aimed_rows_read", "aimed_margin_by_hand",
        "sizes_text_reads_back",
    ],
}


def run(tclsh, script, *cases):
    return subprocess.run(
        [tclsh, str(SCRIPTS / f"{script}.tcl"), str(LIBRARY), *cases],
        capture_output=True, text=True, timeout=120, cwd=ROOT,
    )


@pytest.mark.parametrize(
    "script, case", [(script, case) for script, cases in CASES.items() for case in cases]
)
def test_case(tclsh, script, case):
    result = run(tclsh, script, case)
    assert result.returncode == 0 and result.stdout == f"ok {case}\n", result.stdout + result.stderr


@pytest.mark.parametrize("script", CASES)
def test_every_case_is_listed(tclsh, script):
    result = run(tclsh, script)
    names = [line.split()[1].rstrip(":") for line in result.stdout.splitlines()]
    assert names == CASES[script], result.stdout + result.stderr


def test_groups_of_the_cell_cover_its_sizes(tclsh):
    script = (
        f"foreach part {{common step mismatch firstcut size}} {{source {LIBRARY}/$part.tcl}}\n"
        "set sizes [taysize::size::read_sizes cells/senseamp/senseamp.sizes]\n"
        "set groups [taysize::size::read_groups cells/senseamp/senseamp.groups]\n"
        "puts [lmap v [taysize::size::variables $groups $sizes] {dict get $v name}]\n"
        "set sizes [taysize::size::read_sizes cells/senseamp/variants/noreset.sizes]\n"
        "set groups [taysize::size::read_groups cells/senseamp/variants/noreset/senseamp.groups]\n"
        "puts [lmap v [taysize::size::variables $groups $sizes] {dict get $v name}]\n"
    )
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    committed, noreset = result.stdout.splitlines()
    # the reset devices follow the latch pmos with the X and Y reset, and vary without it
    assert "reset_latch.width" not in committed.split()
    assert "reset_latch.width" in noreset.split()
    assert set(noreset.split()) - set(committed.split()) == {"reset_latch.width"}
    assert set(committed.split()) - set(noreset.split()) == set()


def test_groups_come_from_beside_the_circuit(tclsh, tmp_path):
    elsewhere = tmp_path / "senseamp.sch"
    elsewhere.write_text("")
    script = (
        f"foreach part {{common step mismatch firstcut size}} {{source {LIBRARY}/$part.tcl}}\n"
        "foreach schematic [list {} cells/senseamp/variants/noreset/senseamp.sch "
        f"{elsewhere}] {{\n"
        "    set arguments [expr {$schematic eq {} ? {senseamp} : [list senseamp --schematic $schematic]}]\n"
        "    puts [dict get [taysize::size::parse $arguments] groups]\n"
        "}\n"
    )
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    own, noreset, other = result.stdout.splitlines()
    assert own.endswith("cells/senseamp/senseamp.groups")
    assert noreset.endswith("cells/senseamp/variants/noreset/senseamp.groups")
    assert other.endswith("cells/senseamp/senseamp.groups")


def test_unknown_cell_fails():
    result = subprocess.run(
        [str(ROOT / "bin/taysize"), "size", "nokit_cell"], capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "no sizing loop for cell 'nokit_cell'" in result.stderr
