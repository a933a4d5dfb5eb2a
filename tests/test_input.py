import re

import pytest

from benchrun import CELL, NUMBER, ROOT, BenchFailed, Runner, bench_body, figures

CASES = ROOT / "tests/cases/input"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
EPSILON0 = 8.8541878128e-12


@pytest.fixture(scope="module")
def runner(ngspice, tool_env, pdk_root, tmp_path_factory):
    return Runner(ngspice, tool_env, pdk_root, tmp_path_factory.mktemp("input"))


def input_figures(runner, cell):
    log = runner.run(bench_body("input"), cell=cell)
    return figures(log, "cin_ff", 2), figures(log, "tau_ps", 2)


# HAND CALCULATION
def model_number(pdk_root, model, name):
    """The leading number of a parameter in one .model card of the low-voltage devices."""
    text = (pdk_root / MODELS / "sg13g2_moslv_parm.lib").read_text()
    start = text.index(f".model {model} ")
    end = text.find(".model", start + 1)
    match = re.search(rf"\b{name}\s*=\s*'?({NUMBER})", text[start:end])
    assert match, f"{name} not in {model}"
    return float(match.group(1))


def typical_factor(pdk_root, name):
    text = (pdk_root / MODELS / "cornerMOSlv.lib").read_text()
    section = text[text.index(".LIB mos_tt\n"):text.index(".ENDL mos_tt")]
    match = re.search(rf"\.param {name}\s*=\s*({NUMBER})", section)
    assert match, f"{name} not in mos_tt"
    return float(match.group(1))


def oxide(pdk_root, kind):
    """Cox in F/m2 and the gate overlap length in m, at tt and before layout."""
    model = f"sg13g2_lv_{kind}_psp"
    # lov carries a term in pre_layout that vanishes on the schematic, where pre_layout=1
    thickness = model_number(pdk_root, model, "toxo") * typical_factor(pdk_root, f"sg13g2_lv_{kind}_toxo")
    cox = model_number(pdk_root, model, "epsroxo") * EPSILON0 / thickness
    return cox, model_number(pdk_root, model, "lov")


def drawn_size(device):
    """Total width and length in m of one device in the schematic netlist."""
    match = re.search(rf"^{device} .* w=({NUMBER})u l=({NUMBER})u", CELL.read_text(), re.MULTILINE)
    assert match, f"{device} not in {CELL}"
    return float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6


def hand_capacitance_ff(pdk_root):
    cox_n, overlap_n = oxide(pdk_root, "nmos")
    cox_p, _ = oxide(pdk_root, "pmos")
    hold_width, hold_length = drawn_size("XMNCAP_L")
    input_width, _ = drawn_size("XMNIN_L")
    isolation_width, isolation_length = drawn_size("XMPISO_L")
    # Hold capacitor gate at vdd over a channel inverted to VSS. The drawn
    # length holds both overlaps, so the whole drawn area counts.
    hold = cox_n * hold_width * hold_length
    # Input pair below threshold, its source TAIL near vdd less a threshold, so
    # the channel is empty and only the overlaps count. X is held at vdd, and
    # TAIL floats between equal overlaps to INP and INN, following INP by half.
    drain = cox_n * overlap_n * input_width
    source = 0.5 * cox_n * overlap_n * input_width
    # Isolation channel inverted and moving with BL, gate on SAE at ground
    isolation = cox_p * isolation_width * isolation_length
    return 1e15 * (hold + drain + source + isolation)


def test_real_cell_capacitance_matches_hand_figure(runner, pdk_root):
    # The hand figure leaves out poly depletion and the depth of the inversion
    # layer, which put the hold capacitor about 15% below Cox W L, and the input
    # pair's depletion charge and the junctions on TAIL, which add about 1 fF.
    # These partly cancel. 25% still fails a missing or doubled device.
    capacitance, _ = input_figures(runner, CELL)
    expected = hand_capacitance_ff(pdk_root)
    assert 5 < expected < 20
    assert capacitance == pytest.approx([expected, expected], rel=0.25)


# REAL CELL
def test_real_cell_prints_each_figure_once_a_side(runner):
    capacitance, time_constant = input_figures(runner, CELL)
    assert all(value > 0 for value in capacitance + time_constant)
    # The schematic is symmetric
    assert capacitance[0] == pytest.approx(capacitance[1], rel=0.01)
    assert time_constant[0] == pytest.approx(time_constant[1], rel=0.01)


# STAND-IN CELLS
@pytest.mark.parametrize(
    "case, capacitance, time_constant",
    [
        ("cap_10_20", [10, 20], [50, 100]),
        ("cap_20_10", [20, 10], [100, 50]),
        ("rc_100_200", [10, 10], [100, 200]),
        ("rc_200_100", [10, 10], [200, 100]),
    ],
)
def test_stand_in_prints_bl_then_blb(runner, case, capacitance, time_constant):
    printed_capacitance, printed_time_constant = input_figures(runner, CASES / f"{case}.spice")
    assert printed_capacitance == pytest.approx(capacitance, abs=0.05)
    assert printed_time_constant == pytest.approx(time_constant, rel=0.01)


def test_open_bitline_sees_nothing_and_has_no_time_constant(runner):
    with pytest.raises(BenchFailed) as failure:
        input_figures(runner, CASES / "open_bl.spice")
    bitline, other = figures(failure.value.log, "cin_ff", 2)
    assert bitline == pytest.approx(0, abs=0.01)
    assert other == pytest.approx(10, abs=0.05)


# BAD INPUT
def test_missing_gate_node_fails(runner):
    with pytest.raises(BenchFailed):
        input_figures(runner, CASES / "no_gate.spice")


def test_missing_cell_fails(runner, tmp_path):
    with pytest.raises(BenchFailed):
        input_figures(runner, tmp_path / "senseamp.spice")
