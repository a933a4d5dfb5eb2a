import math
import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

TAYSIZE = ROOT / "bin/taysize"
LIBRARY = ROOT / "lib/taysize"
CASES = ROOT / "tests/cases/firstcut"
LIMITS = ROOT / "signoff/senseamp.limits.toml"
COMMITTED = ROOT / "cells/senseamp/senseamp.sizes"
CONSTANTS = ROOT / "sizing/mismatch.txt"

# The method's stated choices that the hand calculations use
MARGIN = 0.10
INPUT_SHARE = 0.60
MINIMUM_LENGTH = 0.13


@pytest.fixture(scope="session")
def tclsh():
    path = shutil.which("tclsh")
    if path is None:
        pytest.fail("tclsh is not on PATH")
    return path


@pytest.fixture(scope="session")
def env(pdk_root, ngspice):
    return dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", JOBS="2")


def firstcut(env, *arguments):
    return subprocess.run(
        [str(TAYSIZE), "firstcut", *arguments], capture_output=True, text=True, timeout=120,
        stdin=subprocess.DEVNULL, cwd=ROOT, env=env,
    )


def tcl(tclsh, body):
    """Runs body with the first cut's package sourced."""
    parts = ["common", "ngspice", "mismatch", "firstcut", "layout/sizes"]
    script = "".join(f"source {LIBRARY / part}.tcl\n" for part in parts)
    script += "if {[catch {\n" + body + "\n} message]} {puts \"error: $message\"; exit 1}\n"
    result = subprocess.run(
        [tclsh], input=script, capture_output=True, text=True, timeout=60, cwd=ROOT
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def read_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            instance, kind, finger, count, length = line.split()
            sizes[instance] = (kind, float(finger), int(count), float(length))
    return sizes


def input_width(path):
    kind, finger, count, length = read_sizes(path)["MNIN_L"]
    assert read_sizes(path)["MNIN_R"] == (kind, finger, count, length)
    return finger, count, finger * count


def expected_input_width(constant, offset_limit):
    sigma_target = (1 - MARGIN) * offset_limit
    sigma_input = math.sqrt(INPUT_SHARE) * sigma_target
    area = 2 * constant**2 / sigma_input**2
    return area / MINIMUM_LENGTH


def assert_rounded_up(width, finger, count):
    """The total is the width rounded up per finger to the 10 nm grid."""
    assert count % 2 == 0 and finger <= 2.0
    assert width <= finger * count + 1e-9
    assert finger * count < width + count * 0.01


def limits_text(sigma, spread):
    text = LIMITS.read_text()
    old_sigma = 'figure = "offset.offset_mv"\nmax = 8\n'
    old_spread = "min = -24\nmax = 24\n"
    assert text.count(old_sigma) == 1 and text.count(old_spread) == 1
    text = text.replace(old_sigma, f'figure = "offset.offset_mv"\nmax = {sigma}\n')
    return text.replace(old_spread, f"min = -{spread}\nmax = {spread}\n")


@pytest.fixture(scope="module")
def baseline(env, tmp_path_factory):
    out = tmp_path_factory.mktemp("firstcut") / "senseamp.sizes"
    result = firstcut(env, "senseamp", "--out", str(out))
    assert result.returncode == 0, result.stdout + result.stderr
    return out, result


# HAND CALCULATIONS
def test_locked_offset_rows_are_those_of_the_hand_calculation():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert rows["offset_sigma"]["max"] == 8
    assert (rows["offset_spread"]["min"], rows["offset_spread"]["max"]) == (-24, 24)


def test_input_pair_from_round_constant(env, tmp_path):
    # sigma target 0.9 x min(8, 24 / 3) = 7.2 mV, input pair sqrt(0.6) x 7.2 = 5.5771 mV,
    # W L = 2 x 4.000^2 / 5.5771^2 = 1.02881 um2, W = 1.02881 / 0.13 = 7.9139 um,
    # four fingers of 1.9785 um rounded up to 1.98 um, 7.92 um in all
    out = tmp_path / "senseamp.sizes"
    result = firstcut(env, "senseamp", "--out", str(out), "--constants", str(CASES / "round.mismatch.txt"))
    assert result.returncode == 0, result.stdout + result.stderr
    width = expected_input_width(4.0, 8.0)
    assert width == pytest.approx(7.9139, abs=1e-4)
    assert input_width(out) == pytest.approx((1.98, 4, 7.92))


def test_input_pair_from_committed_constant(tclsh, baseline):
    out, _ = baseline
    constant = float(tcl(tclsh, "puts [dict get [taysize::mismatch::read_constants] nmos]"))
    finger, count, total = input_width(out)
    assert_rounded_up(expected_input_width(constant, 8.0), finger, count)


# OUTPUT
def test_sizes_file_parses_and_names_every_instance(tclsh, baseline):
    out, _ = baseline
    listing = tcl(tclsh, f"""
        dict for {{instance sizes}} [taysize::layout::read_sizes {out}] {{
            puts "$instance [dict get $sizes fw] [dict get $sizes nf] [dict get $sizes l]"
        }}
    """)
    written = [line.split()[0] for line in listing.splitlines()]
    assert written == list(read_sizes(COMMITTED))
    for kind, finger, count, length in read_sizes(out).values():
        assert finger >= 0.15 and count >= 1 and length >= 0.13
        for value in (finger, length):
            assert round(value * 100) == pytest.approx(value * 100, abs=1e-9)
    assert out.read_text().startswith("# Generated by bin/taysize firstcut senseamp")


def test_table_and_figures_are_printed_and_written(baseline):
    out, result = baseline
    table = out.with_suffix(".md").read_text()
    assert table in result.stdout
    for text in ("| MNIN_L | ", "| MNTAIL | ", "| tail_current | uA/um |", "| latch_gm_n at 0.26 um |",
                 "| tail current I_T |", "| isolation W allowed |"):
        assert text in table
    assert len([line for line in table.splitlines() if line.startswith("| M")]) == len(read_sizes(COMMITTED))


def test_committed_sizes_are_not_touched(env, baseline):
    before = COMMITTED.read_bytes()
    result = firstcut(env, "senseamp", "--out", str(COMMITTED))
    assert result.returncode == 1
    assert "never writes the cell's own sizes file" in result.stderr
    assert COMMITTED.read_bytes() == before


# BAD INPUT
def test_unknown_cell_fails_without_a_file(env, tmp_path):
    out = tmp_path / "bitcell.sizes"
    result = firstcut(env, "bitcell", "--out", str(out))
    assert result.returncode == 1
    assert "taysize: firstcut knows the cells senseamp, not 'bitcell'" in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize(
    "constants",
    ["missing.mismatch.txt", "empty.mismatch.txt", "garbled.mismatch.txt", "no_pmos.mismatch.txt",
     "no_header.mismatch.txt"],
)
def test_bad_constants_fail_without_a_sizes_file(env, tmp_path, constants):
    path = CASES / constants
    if constants == "empty.mismatch.txt":
        path = tmp_path / constants
        path.write_text("")
    out = tmp_path / "senseamp.sizes"
    out.write_text("a sizes file from an earlier run\n")
    result = firstcut(env, "senseamp", "--out", str(out), "--constants", str(path))
    assert result.returncode == 1
    assert result.stderr.startswith("taysize: ")
    assert not out.exists() and not out.with_suffix(".md").exists()


# OFFSET LIMITS
@pytest.mark.parametrize(
    "sigma, spread, offset_limit",
    [
        (7.9, 24, 7.9),
        (8, 23.7, 7.9),
        (8.1, 24.3, 8.1),
        (8.1, 24, 8.0),
    ],
)
def test_offset_limits_move_the_input_pair(env, tmp_path, baseline, sigma, spread, offset_limit):
    limits = tmp_path / "senseamp.limits.toml"
    limits.write_text(limits_text(sigma, spread))
    out = tmp_path / "senseamp.sizes"
    result = firstcut(env, "senseamp", "--out", str(out), "--limits", str(limits))
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"| offset limit, the tighter of sigma and spread / 3 | {offset_limit:.3f} mV |" in result.stdout
    total = input_width(out)[2]
    base = input_width(baseline[0])[2]
    if offset_limit < 8:
        assert total > base
    elif offset_limit > 8:
        assert total < base
    else:
        assert total == base


@pytest.mark.parametrize("sigma, spread, expected", [(7.5, 24, 7.5), (8, 22.5, 7.5), (8, 24, 8)])
def test_offset_limit_takes_the_tighter_row(tclsh, tmp_path, sigma, spread, expected):
    limits = tmp_path / "senseamp.limits.toml"
    limits.write_text(limits_text(sigma, spread))
    value = tcl(tclsh, f"puts [taysize::firstcut::offset_limit [taysize::read_limits {limits}]]")
    assert float(value) == pytest.approx(expected)


def test_limits_without_a_delay_row_fail(env, tmp_path):
    text = LIMITS.read_text()
    limits = tmp_path / "senseamp.limits.toml"
    limits.write_text(text.replace('name = "delay"', 'name = "latency"'))
    out = tmp_path / "senseamp.sizes"
    result = firstcut(env, "senseamp", "--out", str(out), "--limits", str(limits))
    assert result.returncode == 1
    assert "no row delay" in result.stderr
    assert not out.exists()


# HELPERS
@pytest.mark.parametrize(
    "values, expected",
    [("{ss_cold 2 ss_hot 1}", "ss_cold"), ("{ss_hot 1 ss_cold 2}", "ss_cold"), ("{a 1 b 1}", "a")],
)
def test_largest_picks_the_largest_in_either_order(tclsh, values, expected):
    assert tcl(tclsh, f"puts [taysize::firstcut::largest {values}]").strip() == expected


@pytest.mark.parametrize("values", ["{7.9 8.0}", "{8.0 7.9}"])
def test_least_in_either_order(tclsh, values):
    assert float(tcl(tclsh, f"puts [taysize::firstcut::least {values}]")) == 7.9


# The latch's time constant C/gm per um is 2/100 at one end and 2/400 at the
# other; area 0.26 um2 keeps the width on the measured points.
FAST_SHORT = "{{length 0.13 gm_n 400e-6 cg_n 1e-15 cd_n 1e-15 vth 0.5 cs 1e-15} " \
             "{length 0.26 gm_n 100e-6 cg_n 1e-15 cd_n 1e-15 vth 0.5 cs 1e-15}}"
FAST_LONG = "{{length 0.13 gm_n 100e-6 cg_n 1e-15 cd_n 1e-15 vth 0.5 cs 1e-15} " \
            "{length 0.26 gm_n 400e-6 cg_n 1e-15 cd_n 1e-15 vth 0.5 cs 1e-15}}"


@pytest.mark.parametrize("latch, length", [(FAST_SHORT, 0.13), (FAST_LONG, 0.26)])
def test_latch_takes_the_fastest_length_in_either_order(tclsh, latch, length):
    result = tcl(tclsh, f"puts [lrange [taysize::firstcut::latch_size {latch} 0.26 1e-9 0 0] 0 2]")
    width, chosen, binding = result.split()
    assert float(chosen) == pytest.approx(length)
    assert float(width) == pytest.approx(0.26 / length)
    assert binding == "offset"


def test_latch_widens_when_tau_is_short(tclsh):
    # At 0.13 um: tau = (1 fF + 2 fF/um W) / (400 uS/um W) = 8 ps asks for W = 1e-15 / (3.2e-15 - 2e-15) um
    result = tcl(tclsh, f"puts [lrange [taysize::firstcut::latch_size {FAST_SHORT} 0.026 8e-12 1e-15 0] 0 2]")
    width, chosen, binding = result.split()
    assert (float(chosen), binding) == (pytest.approx(0.13), "tau")
    assert float(width) == pytest.approx(1 / 1.2)


def test_latch_below_its_own_time_constant_fails(tclsh):
    # At 0.13 um the latch's own C/gm is 2 fF / 400 uS = 5 ps, above a tau of 4 ps
    message = tcl(tclsh, f"""
        if {{[catch {{taysize::firstcut::latch_size {FAST_SHORT} 0.026 4e-12 1e-15 0}} message]}} {{puts $message}}
    """)
    assert "below the latch nmos's own C/gm at 0.13 um" in message


@pytest.mark.parametrize(
    "width, even, expected",
    [(7.9139, 1, "1.98 4"), (3.0, 1, "1.5 2"), (1.0, 1, "0.5 2"), (2.0, 0, "2.0 1"), (2.01, 0, "1.01 2"),
     (0.1, 0, "0.15 1")],
)
def test_fingers(tclsh, width, even, expected):
    assert tcl(tclsh, f"puts [taysize::firstcut::fingers {width} {even}]").strip() == expected


@pytest.mark.parametrize("width, up, down", [(0.3999, "0.4", "0.39"), (0.4, "0.4", "0.4"), (0.4001, "0.41", "0.4")])
def test_grid(tclsh, width, up, down):
    assert tcl(tclsh, f"puts [taysize::firstcut::grid_up {width}]").strip() == up
    assert tcl(tclsh, f"puts [taysize::firstcut::grid_down {width}]").strip() == down


def test_gm_over_id_interpolates_and_refuses_outside(tclsh):
    sweep = "{{1e-9 30} {1e-7 20} {1e-5 10}}"
    assert float(tcl(tclsh, f"puts [taysize::firstcut::gm_over_id {sweep} 1e-8]")) == pytest.approx(25)
    assert float(tcl(tclsh, f"puts [taysize::firstcut::gm_over_id {sweep} 1e-6]")) == pytest.approx(15)
    outside = tcl(tclsh, f"""
        if {{[catch {{taysize::firstcut::gm_over_id {sweep} 1e-4}} message]}} {{puts $message}}
    """)
    assert "outside the gm/ID sweep" in outside
