import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = "studies/hold_trade/table.py"
CASE = ROOT / "tests/cases/hold_trade"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case, *arguments):
    arguments = arguments or (case, "abc1234", case / "points.txt")
    return subprocess.run(
        [sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def row(case):
    result = generate(case)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if line.startswith("| base ")][0].split(" | ")


def refused(case, message):
    result = generate(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def values(case, run):
    return case / "runs/base" / run / "spec/values.csv"


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_row_and_source(case):
    result = generate(case)
    assert "on commit abc1234" in result.stdout
    assert row(case)[2:] == ["420.5", "71.2", "8.50", "-27.50 |"]


def test_greatest_delay_in_either_order(case):
    replace(values(case, "decide.ss_cold"), "420.5", "370.5")
    assert row(case)[2] == "380.2"
    replace(values(case, "decide.ss_cold"), "380.25", "430.25")
    assert row(case)[2] == "430.2"


@pytest.mark.parametrize("low, high, expected", [("-27.5", "23.5", "-27.50"), ("-23.5", "27.5", "27.50")])
def test_spread_of_greater_magnitude_in_either_order(case, low, high, expected):
    path = values(case, "offset.ff_hot")
    replace(path, "samples\",-27.5,", f"samples\",{low},")
    replace(path, "samples\",23.5,", f"samples\",{high},")
    assert row(case)[5] == f"{expected} |"


def test_missing_values_file_fails(case):
    values(case, "decide.tt").unlink()
    refused(case, "no ")


def test_missing_row_fails(case):
    replace(values(case, "offset.ff_hot"), "offset_sigma,", "offset_other,")
    refused(case, "no offset_sigma")


def test_garbled_number_fails(case):
    replace(values(case, "decide.tt"), "71.25", "71.2x")
    refused(case, "has no number")


def test_other_corner_fails(case):
    replace(values(case, "decide.ss_cold"), "delay,ss_cold,420.5", "delay,ss_hot,420.5")
    refused(case, "not a schematic figure")


def test_extracted_figure_fails(case):
    replace(values(case, "decide.tt"), "71.25,fJ,schematic", "71.25,fJ,extracted")
    refused(case, "not a schematic figure")


def test_wrong_argument_count_fails(case):
    result = generate(case, case, "abc1234")
    assert result.returncode != 0
    assert "usage" in result.stderr
