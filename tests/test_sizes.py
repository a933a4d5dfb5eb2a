import pytest

from conftest import ROOT, run_tcl, sizes_read

CASES = "tests/cases/sizes"
CELL_SIZES = "cells/senseamp/senseamp.sizes"


# PASSING CASES
# Line 2 of every case is MNIN_L of 1.00 um x 2 at 0.50 um, line 3 the case
@pytest.mark.parametrize(
    "case, fw_nm, nf, l_nm",
    [
        ("width_lowest", 150, 2, 500),
        ("width_highest", 4000, 2, 500),
        ("length_lowest", 1000, 2, 130),
        ("length_highest", 1000, 2, 2000),
        ("fingers_one", 1000, 1, 500),
        ("fingers_twelve", 1000, 12, 500),
        ("trailing_comment", 1000, 2, 500),
    ],
)
def test_at_the_limit_passes(case, fw_nm, nf, l_nm):
    path = f"{CASES}/{case}.sizes"
    sizes, message = sizes_read(path)
    assert message is None, message
    assert list(sizes) == ["MNIN_L", "MNIN_R"]
    size = sizes["MNIN_R"]
    assert (int(size["fw_nm"]), int(size["nf"]), int(size["l_nm"])) == (fw_nm, nf, l_nm)
    assert size["fw"] == f"{fw_nm / 1000:.2f}" and size["l"] == f"{l_nm / 1000:.2f}"
    assert (size["name"], size["kind"], size["line"]) == ("MNIN_R", "nmos", f"{path}:3")
    assert (sizes["MNIN_L"]["fw_nm"], sizes["MNIN_L"]["nf"], sizes["MNIN_L"]["l_nm"]) == ("1000", "2", "500")


def test_keys_are_upper_case_and_names_as_written():
    sizes, message = sizes_read(f"{CASES}/lower_case.sizes")
    assert message is None, message
    assert sizes["MNIN_R"]["name"] == "mnin_r"


# FAILING CASES
@pytest.mark.parametrize(
    "case, line, says",
    [
        ("width_below", 3, "finger width 0.14 um is outside 0.15 to 4.00 um"),
        ("width_above", 3, "finger width 4.01 um is outside 0.15 to 4.00 um"),
        ("width_off_grid", 3, "finger width 1.005 um is off the 10 nm grid"),
        ("width_garbled", 3, "finger width '0.1e1' is not a plain decimal number of um"),
        ("length_below", 3, "length 0.12 um is outside 0.13 to 2.00 um"),
        ("length_above", 3, "length 2.01 um is outside 0.13 to 2.00 um"),
        ("length_off_grid", 3, "length 0.135 um is off the 10 nm grid"),
        ("fingers_zero", 3, "fingers 0 is outside 1 to 12"),
        ("fingers_thirteen", 3, "fingers 13 is outside 1 to 12"),
        ("fingers_leading_zero", 3, "fingers '010' is not a plain decimal integer"),
        ("four_fields", 3, "expected 'instance kind finger_width_um fingers length_um'"),
        ("bad_kind", 3, "kind 'cmos' is neither nmos nor pmos"),
        ("doubled", 3, f"instance MNIN_L is sized twice, first at {CASES}/doubled.sizes:2"),
        ("doubled_case", 6, f"instance mnin_l is sized twice, first at {CASES}/doubled_case.sizes:2"),
    ],
)
def test_past_the_limit_fails_naming_the_line(case, line, says):
    path = f"{CASES}/{case}.sizes"
    sizes, message = sizes_read(path)
    assert sizes is None, sizes
    assert message.startswith(f"{path}:{line}: "), message
    assert says in message, message


def test_empty_file_fails():
    path = f"{CASES}/empty.sizes"
    assert (ROOT / path).stat().st_size == 0
    assert sizes_read(path) == (None, f"{path} holds no sizes")


def test_missing_file_fails():
    path = f"{CASES}/missing.sizes"
    assert not (ROOT / path).exists()
    assert sizes_read(path) == (None, f"sizes file {path} not found")


# CELL
def test_cell_sizes_parse():
    sizes, message = sizes_read(CELL_SIZES)
    assert message is None, message
    assert {"MNIN_L", "MNIN_R", "MNTAIL"} <= set(sizes)


@pytest.mark.parametrize("nm, text", [(8000, "8.00u"), (150, "0.15u"), (2600, "2.60u"), (135, "0.135u")])
def test_microns(tclsh, nm, text):
    result = run_tcl(tclsh, ["sizes"], f"puts [taysize::sizes::microns {nm}]", timeout=30)
    assert result.stdout.strip() == text, result.stdout + result.stderr
