import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from benchrun import ROOT, Runner, figures
from conftest import require_tool

BENCH = ROOT / "benches/bitcell/distance.py"
HOLD = ROOT / "benches/bitcell/hold.sp"
CELL = ROOT / "cells/bitcell/bitcell.spice"
CASES = ROOT / "tests/cases/bitcell"
MISMATCH = ROOT / "sizing/mismatch.txt"
TIMEOUT = 300
FIGURE = re.compile(r"distance_mv = ([-+0-9.eE]+)")


def load(path):
    spec = importlib.util.spec_from_file_location("distance", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


distance = load(BENCH)


@pytest.fixture(scope="module")
def header(pdk_root, tmp_path_factory):
    """A tt header as signoff writes it for a command bench."""
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(
        "* tt\n"
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        ".option seed=1 reltol=1e-4\n"
        ".temp 27\n"
        ".param vdd=1.2\n"
    )
    return path


def bench(operation, netlist, header, folder, scale=1.0, script=BENCH):
    """The bench as signoff runs it, from the root of the script's project."""
    ngspice = require_tool("ngspice")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               PATH=os.path.dirname(ngspice) + os.pathsep + os.environ.get("PATH", ""))
    return subprocess.run([sys.executable, str(script), operation, "--scale", repr(scale)],
                          cwd=script.parents[2], env=env, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=TIMEOUT)


def printed(result):
    """The distance in mV that the bench printed, or a failure with its message."""
    values = FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(values) != 1:
        raise AssertionError(f"bench exited {result.returncode} with {len(values)} distances:\n"
                             f"{result.stdout}{result.stderr}")
    return float(values[0])


def failed_without_figure(result):
    assert result.returncode != 0
    assert "distance" not in result.stdout
    return result.stderr


# NETLIST
def roles_by_name(path):
    roles, storage = distance.identify(distance.Cell(path.read_text()))
    return {role: sorted(device.name for device in devices) for role, devices in roles.items()}, storage


def test_roles_of_committed_cell_by_terminal_nets():
    roles, storage = roles_by_name(CELL)
    assert roles == {
        "access_left": ["XMACCESS_L"], "pulldown_left": ["XMPULLDOWN_L"], "pullup_left": ["XMPULLUP_L"],
        "access_right": ["XMACCESS_R"], "pulldown_right": ["XMPULLDOWN_R"], "pullup_right": ["XMPULLUP_R"],
    }
    assert storage == {"left": "q", "right": "qb"}


def test_roles_of_extracted_form():
    roles, storage = roles_by_name(CASES / "extracted.spice")
    assert roles == {
        "access_left": ["X5"], "pulldown_left": ["X0", "X1"], "pullup_left": ["X3"],
        "access_right": ["X6"], "pulldown_right": ["X2"], "pullup_right": ["X4"],
    }
    assert storage == {"left": "n1", "right": "n2"}


def test_sigma_from_whole_gate_area():
    constant = distance.constants(MISMATCH)
    roles, _ = distance.identify(distance.Cell((CASES / "extracted.spice").read_text()))
    sigma = distance.sigmas(roles, constant)
    # the two pieces of the left pull-down have the area of the right one
    assert sigma["pulldown_left"] == pytest.approx(sigma["pulldown_right"])
    assert sigma["pulldown_left"] == pytest.approx(constant["nmos"] / math.sqrt(0.30 * 0.13) * 1e-3)
    assert sigma["pullup_left"] == pytest.approx(constant["pmos"] / math.sqrt(0.15 * 0.13) * 1e-3)
    assert sigma["access_right"] == pytest.approx(constant["nmos"] / math.sqrt(0.20 * 0.13) * 1e-3)


@pytest.mark.parametrize("case, says", [
    ("missing_pulldown.spice", "no pulldown left device"),
    ("missing_access.spice", "access devices from BL gated by WL lead to 2 nets"),
    ("port_order.spice", "has ports bl blb vdd vss wl"),
    ("stray_device.spice", "device XMSTRAY .* has no place"),
    ("garbled.spice", "'0.1S5u' is no number"),
    ("unended.spice", "has no .ends"),
])
def test_bad_netlist_fails(case, says):
    with pytest.raises(distance.BenchFailed, match=says):
        distance.identify(distance.Cell((CASES / case).read_text()))


def test_missing_node_fails_without_figure(header, tmp_path):
    says = failed_without_figure(bench("read", CASES / "missing_pulldown.spice", header, tmp_path))
    assert "no pulldown left device" in says


def test_missing_constants_fail(tmp_path):
    with pytest.raises(distance.BenchFailed, match="mismatch.txt is missing"):
        distance.constants(tmp_path / "mismatch.txt")
    (tmp_path / "pmos_only.txt").write_text("constant  pmos  2.243  3.172  0.020  0.024  1200\n")
    with pytest.raises(distance.BenchFailed, match="no constant of nmos"):
        distance.constants(tmp_path / "pmos_only.txt")


# WORST AND NEAREST
@pytest.mark.parametrize("values, least", [
    ({"q_low": -12.5, "q_high": 30.0}, ("q_low", -12.5)),
    ({"q_low": 30.0, "q_high": -12.5}, ("q_high", -12.5)),
    ({"q_low": 40.0, "q_high": 30.0}, ("q_high", 30.0)),
    ({"q_low": 30.0, "q_high": 40.0}, ("q_low", 30.0)),
])
def test_worst_sense_either_order(values, least):
    assert distance.worst(values) == least


# The nearest point of the separatrix from the origin, at a crossing or inside a segment,
# early or late in the fan
@pytest.mark.parametrize("crossings, least", [
    ([None, (-0.2, 1.0), (1.0, 2.0), (2.0, 3.0), (3.0, 4.0), None], math.hypot(0.2, 1.0)),
    ([None, (-3.0, 4.0), (-2.0, 3.0), (-1.0, 2.0), (0.2, 1.0), None], math.hypot(0.2, 1.0)),
    ([None, (-1.0, 1.0), (1.0, 1.0), (2.0, 3.0), (3.0, 4.0), None], 1.0),
    ([None, (-3.0, 4.0), (-2.0, 3.0), (-1.0, 1.0), (1.0, 1.0), None], 1.0),
    ([None, (-1.0, 1.0), None, (1.0, 1.0), (3.0, 4.0), None], math.hypot(1.0, 1.0)),
])
def test_nearest_crossing_either_order(crossings, least):
    assert distance.nearest((0.0, 0.0), crossings) == pytest.approx(least)


def test_nearest_at_fan_edge_fails():
    with pytest.raises(distance.BenchFailed, match="edge of the fan"):
        distance.nearest((0.0, 0.0), [(0.2, 0.2), (1.0, 1.0), (2.0, 2.0)])


def test_no_crossing_fails():
    with pytest.raises(distance.BenchFailed, match="no line of the fan"):
        distance.nearest((0.0, 0.0), [None, None, None])


# STAND-IN CELLS
# The cell that flips has wide access devices and narrow pull-downs, so a read
# flips it and a write goes through; the cell that holds has wide pull-ups and
# long access devices, so a read leaves it and a write fails. The extracted
# form of a cell and its schematic form run beside them.
STAND_INS = [("flips", "read"), ("flips", "write"), ("holds", "read"), ("holds", "write"),
             ("extracted", "read"), ("split", "read")]


@pytest.fixture(scope="module")
def stand_ins(header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_ins")
    with ThreadPoolExecutor(2) as pool:
        runs = {(case, operation): pool.submit(bench, operation, CASES / f"{case}.spice", header,
                                               folder / f"{case}_{operation}")
                for case, operation in STAND_INS}
        return {key: run.result() for key, run in runs.items()}


@pytest.mark.parametrize("case, operation, sign", [
    ("flips", "read", -1), ("flips", "write", +1), ("holds", "read", +1), ("holds", "write", -1),
])
def test_stand_in_cells(stand_ins, case, operation, sign):
    value = printed(stand_ins[case, operation])
    assert sign * value > 300, value


def test_extracted_form_reads_as_its_schematic(stand_ins):
    # the extracted form's small parasitic capacitances move the distance little
    assert printed(stand_ins["extracted", "read"]) == pytest.approx(printed(stand_ins["split", "read"]), abs=5)


# A time step that the tolerances cannot reach, and an initial point that
# ngspice leaves after one iteration and goes on from without an error
@pytest.mark.parametrize("options, says", [
    ("trtol=1e-9 reltol=1e-12 vntol=1e-15 abstol=1e-20 chgtol=1e-25", "Timestep too small"),
    ("itl1=1 gminsteps=0 srcsteps=0 noopiter", "not at the initial condition"),
])
def test_run_that_does_not_converge_fails_without_figure(header, tmp_path, options, says):
    bad = tmp_path / "header.spice"
    bad.write_text(header.read_text() + f".option {options}\n")
    assert says in failed_without_figure(bench("read", CELL, bad, tmp_path / "run"))


# SECOND SIMULATION
# A plain transient of the committed cell with the shifts applied by instance
# name, apart from the bench's code: each device weakened (+1) or strengthened
# (-1) against the operation, for Q low at the end of the pulse. The other
# sense mirrors it.
ADVERSE = {
    "read": {"XMACCESS_L": -1, "XMPULLDOWN_L": +1, "XMPULLUP_L": -1,
             "XMACCESS_R": +1, "XMPULLDOWN_R": -1, "XMPULLUP_R": +1},
    "write": {"XMACCESS_L": +1, "XMPULLDOWN_L": +1, "XMPULLUP_L": -1,
              "XMACCESS_R": +1, "XMPULLDOWN_R": -1, "XMPULLUP_R": +1},
}
WIDTH = {"read": 5e-9, "write": 1e-9}
MARGIN = 0.02
BISECTIONS = 7


class CrossingFailed(Exception):
    pass


def zero_crossing(operation, header, folder, script=BENCH):
    """The scale of the shifts at which the printed distance crosses zero, and the bracket's width."""
    runs = iter(range(1, 100))

    def value(scale):
        return printed(bench(operation, CELL, header, folder / f"k{next(runs)}", scale, script))

    if value(1.0) > 0:
        low, high = 1.0, 2.0
        while value(high) > 0:
            low, high = high, 2 * high
            if high > 16:
                raise CrossingFailed(f"{operation} distance positive up to 16 times the shifts")
    elif value(0.0) > 0:
        low, high = 0.0, 1.0
    else:
        raise CrossingFailed(f"{operation} distance not positive without shifts")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if value(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), high - low


def plain_cell(scale, sense, operation):
    """The committed cell with its shifts as series gate sources, by instance name."""
    constant = {}
    for line in MISMATCH.read_text().splitlines():
        match = re.match(r"constant\s+(nmos|pmos)\s+([0-9.]+)", line)
        if match:
            constant[match.group(1)] = float(match.group(2))
    mirror = {"_L": "_R", "_R": "_L"}
    signs = {name if sense == "q_low" else name[:-2] + mirror[name[-2:]]: sign
             for name, sign in ADVERSE[operation].items()}
    text = CELL.read_text()
    lines = []
    for line in text[text.index(".subckt"):text.index(".ends") + 5].splitlines():
        match = re.match(r"(XM\w+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos) w=([0-9.]+)u l=([0-9.]+)u", line)
        if match is None:
            lines.append(line)
            continue
        name, drain, gate, source, body, kind, width, length = match.groups()
        shift = 3 * constant[kind] / math.sqrt(float(width) * float(length)) * 1e-3 * scale * signs.pop(name)
        # a raised nmos threshold is a lower gate voltage, a raised pmos threshold magnitude a higher one
        lines.append(f"V{name} g{name} {gate} {-shift if kind == 'nmos' else shift:.6f}")
        lines.append(line.replace(f"{name} {drain} {gate} ", f"{name} {drain} g{name} ", 1))
    assert not signs, f"instances {sorted(signs)} not in {CELL}"
    return "\n".join(lines).replace(".subckt bitcell ", ".subckt plain ")


def plain_transient(operation, scale, header, folder):
    """Whether each sense fails: a read that flips the cell, a write that leaves it."""
    body = [f".include {header}", "VDD vdd 0 {vdd}", "VSS vss 0 0",
            f"Vwl wl 0 pulse(0 {{vdd}} 0.2n 50p 50p {WIDTH[operation] - 50e-12:.4g} 1)"]
    for sense in ("q_low", "q_high"):
        body.append(plain_cell(scale, sense, operation).replace(".subckt plain ", f".subckt plain_{sense} "))
        low = sense == "q_low"
        if operation == "read":
            levels, start = ("{vdd}", "{vdd}"), (0, 1.2) if low else (1.2, 0)
        else:
            levels, start = ("0", "{vdd}") if low else ("{vdd}", "0"), (1.2, 0) if low else (0, 1.2)
        body += [f"Vbl_{sense} bl_{sense} 0 {levels[0]}", f"Vblb_{sense} blb_{sense} 0 {levels[1]}",
                 f"X{sense} bl_{sense} blb_{sense} wl vdd vss plain_{sense}",
                 f".ic v(x{sense}.q)={start[0]} v(x{sense}.qb)={start[1]}"]
    body += [".control", f"tran 5p {0.2e-9 + WIDTH[operation] + 10e-9:.4g}", "let last = length(time) - 1"]
    for sense in ("q_low", "q_high"):
        body += [f"let end_{sense} = v(x{sense}.q)[last] - v(x{sense}.qb)[last]",
                 f'echo "end_{sense} = $&end_{sense}"']
    body += [".endc", ".end"]
    folder.mkdir(parents=True)
    shutil.copy(ROOT / ".spiceinit", folder)
    (folder / "deck.sp").write_text("* plain transient of the bitcell\n" + "\n".join(body) + "\n")
    result = subprocess.run([require_tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=TIMEOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0 and not re.search(r"error|too small", log, re.IGNORECASE), log[-2000:]
    fails = {}
    for sense in ("q_low", "q_high"):
        end = figures(log, f"end_{sense}", 1)[0]
        assert abs(end) > 0.6, f"{sense} not settled: V(Q) - V(QB) = {end} V"
        # the operation ends with Q low in sense q_low
        fails[sense] = (end > 0) == (sense == "q_low")
    return fails


def second_simulation(operation, header, folder, script=BENCH):
    """The plain transient fails no sense just before the zero crossing and some sense just past it."""
    scale, width = zero_crossing(operation, header, folder, script)
    if width > MARGIN * scale / 2:
        raise CrossingFailed(f"{operation} zero crossing {scale:.4f} known only to {width:.4f}")
    before = plain_transient(operation, scale * (1 - MARGIN), header, folder / "before")
    after = plain_transient(operation, scale * (1 + MARGIN), header, folder / "after")
    if any(before.values()) or not any(after.values()):
        raise CrossingFailed(f"{operation} distance crosses zero at {scale:.4f} times the shifts, but the plain "
                             f"transient fails {before} at {1 - MARGIN:g} times that and {after} at {1 + MARGIN:g}")
    return scale


def patched_bench(patch, folder):
    copy = folder / "copy"
    for path in ("benches/bitcell/distance.py", "sizing/mismatch.txt", ".spiceinit"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    result = subprocess.run([require_tool("patch"), "-p1", "-i", str(CASES / f"{patch}.patch")], cwd=copy,
                            capture_output=True, text=True, timeout=30, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "benches/bitcell/distance.py"


# The committed bench for each operation, and copies with a deliberate test bug
SECOND = [(None, "read"), (None, "write"), ("doubled_shift", "read"), ("flipped_sign", "read"),
          ("flipped_sign", "write")]


def outcome(patch, operation, header, folder):
    script = BENCH if patch is None else patched_bench(patch, folder)
    try:
        return second_simulation(operation, header, folder / "run", script)
    except CrossingFailed as failure:
        return failure


@pytest.fixture(scope="module")
def second(header, tmp_path_factory):
    """Every second simulation, two side by side, one core each."""
    folder = tmp_path_factory.mktemp("second")
    with ThreadPoolExecutor(2) as pool:
        runs = {(patch, operation): pool.submit(outcome, patch, operation, header,
                                                folder / f"{patch or 'committed'}_{operation}")
                for patch, operation in SECOND}
        return {key: run.result() for key, run in runs.items()}


@pytest.mark.parametrize("operation", ["read", "write"])
def test_zero_crossing_flips_cell(second, operation):
    scale = second[None, operation]
    if isinstance(scale, Exception):
        raise scale
    # three sigma must hold at tt, so the crossing lies beyond the bench's scale of 1
    assert scale > 1


@pytest.mark.parametrize("patch, operation, says", [
    ("flipped_sign", "read", "not positive without shifts"),
    ("flipped_sign", "write", "not positive without shifts"),
    ("doubled_shift", "read", "but the plain transient"),
])
def test_deliberate_test_bug_fails_second_simulation(second, patch, operation, says):
    failure = second[patch, operation]
    assert isinstance(failure, CrossingFailed), f"the second simulation passed at {failure} with {patch}"
    assert re.search(says, str(failure)), str(failure)


# HOLD
def test_hold_prints_current_of_each_value(ngspice, tool_env, pdk_root, tmp_path):
    runner = Runner(ngspice, tool_env, pdk_root, tmp_path)
    log = runner.run(HOLD.read_text().split("\n", 1)[1], cell=CELL)
    low, high = figures(log, "current_pa", 2)
    # the committed cell is symmetric, and a 6T cell at tt and 27 C leaks between 1 pA and 1 nA
    assert low == pytest.approx(high, rel=1e-3)
    assert 1 < low < 1000


def test_hold_cell_that_loses_its_value_prints_no_figure(ngspice, tool_env, pdk_root, tmp_path):
    runner = Runner(ngspice, tool_env, pdk_root, tmp_path)
    log = runner.run(HOLD.read_text().split("\n", 1)[1], cell=CASES / "one_sided.spice")
    assert "current_pa" not in log
