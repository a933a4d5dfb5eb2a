import shutil
import subprocess

import pytest

from conftest import LIBRARY, ROOT

SCRIPTS = ROOT / "tests/cases/step"
FLIPPED = ROOT / "tests/faults/flipped_gradient.patch"

# Each script in tests/cases/step checks its cases itself and prints
# "ok CASE" or "FAIL CASE: ..." lines
CASES = {
    "isotropic": ["c0.5", "c0.2"],
    "anisotropic": ["ratio4", "ratio100"],
    "bound": [
        "lower", "upper", "zeroed_at_lower", "zeroed_at_upper", "free_at_lower", "free_at_upper",
    ],
    "rows": [
        "half_target_holds", "just_under_half_target", "target_option_holds",
        "target_option_under", "converges_on_step", "holding_point_taken", "failing_point_not_taken", "zero_F_failing_row", "zero_gradient",
        "step_of_0.99_grid_stalls", "step_of_1.01_grid_moves", "count_0", "count_1", "count_5",
        "worst_first", "worst_second", "worst_positive", "progress_lines",
    ],
    "rise": ["halves_after_rise", "keeps_best_point"],
    "differences": [
        "per_step", "fixed_variable", "probes_inside_bounds", "converges", "reuse_after_rise",
    ],
    "options": [
        "grid_per_width", "finger_probe_moves", "length_snapped", "probe_called_once_per_gradient",
        "probe_count_wrong", "budget_before_gradient", "budget_before_step", "budget_just_enough",
        "cost_zero_not_counted", "onstep_each_step", "garbled_grid_list", "garbled_budget",
        "garbled_cost", "infeasible_probe_backward", "infeasible_both_ways_held",
        "infeasible_step_is_rise", "infeasible_start_fails", "infeasible_without_reason_fails",
    ],
    "garbled": [
        "width_word", "width_zero", "width_negative", "width_nan", "widths_empty",
        "widths_unbalanced", "lower_short", "upper_long", "lower_word", "upper_nan",
        "start_below_lower", "start_above_upper", "bounds_crossed", "bounds_between_grid",
        "c_0", "c_1", "c_1.2", "c_-0.5", "c_half", "grid_zero", "count_negative",
        "count_fraction", "target_zero", "delta_zero", "option_unknown", "evaluate_empty",
        "progress_not_channel", "option_unpaired",
        "result_not_dict", "result_without_F", "result_without_rows", "rows_empty", "F_word",
        "F_negative", "F_nan", "F_infinite", "margin_nan", "margin_word", "row_without_margin",
        "gradient_long", "gradient_nan", "nan_on_step", "nan_on_probe",
    ],
}

# The descent cases that a step climbing the gradient must fail
DESCENT = [
    ("isotropic", "c0.5"), ("isotropic", "c0.2"),
    ("anisotropic", "ratio4"), ("anisotropic", "ratio100"),
    ("bound", "lower"), ("bound", "upper"),
]


def run(tclsh, script, library=LIBRARY, *cases):
    return subprocess.run(
        [tclsh, str(SCRIPTS / f"{script}.tcl"), str(library), *cases],
        capture_output=True, text=True, timeout=60,
    )


# ACCEPTANCE
@pytest.mark.parametrize(
    "script, case", [(script, case) for script, cases in CASES.items() for case in cases]
)
def test_case(tclsh, script, case):
    result = run(tclsh, script, LIBRARY, case)
    assert result.returncode == 0 and result.stdout == f"ok {case}\n", result.stdout + result.stderr


@pytest.mark.parametrize("script", CASES)
def test_every_case_is_listed(tclsh, script):
    result = run(tclsh, script)
    names = [line.split()[1].rstrip(":") for line in result.stdout.splitlines()]
    assert names == CASES[script], result.stdout + result.stderr


def test_unknown_case_fails(tclsh):
    result = run(tclsh, "isotropic", LIBRARY, "c0.7")
    assert result.returncode != 0
    assert "FAIL c0.7: no such case in isotropic.tcl" in result.stdout


# PLANTED FAULT
def test_fault_says_it_is_deliberate():
    assert FLIPPED.read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("script, case", DESCENT)
def test_flipped_gradient_fails(tclsh, tmp_path, script, case):
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "lib/taysize"
    shutil.copytree(LIBRARY, copy)
    clean = run(tclsh, script, copy, case)
    assert clean.returncode == 0, "the unpatched copy fails:\n" + clean.stdout + clean.stderr
    applied = subprocess.run(
        [patch, "-p1", "--batch", "--forward", "-i", str(FLIPPED)],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    flipped = run(tclsh, script, copy, case)
    assert flipped.returncode != 0, f"{script} {case} passes with the flipped gradient"
    assert f"FAIL {case}: check:" in flipped.stdout, flipped.stdout + flipped.stderr
