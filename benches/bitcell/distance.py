#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MISMATCH = ROOT / "sizing/mismatch.txt"
SPICEINIT = ROOT / ".spiceinit"

CELL = "bitcell"
PORTS = ["bl", "blb", "wl", "vdd", "vss"]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SIDES = ["left", "right"]
BITLINES = {"left": "bl", "right": "blb"}
ROLES = [f"{kind}_{side}" for side in SIDES for kind in ("access", "pulldown", "pullup")]

# Threshold shift of each device, in sigmas of the one-device constant
SIGMAS = 3.0

# WORD LINE
# Pulse widths between the 50% points, with the edges of the benches' enable
PULSE = {"read": 5e-9, "write": 1e-9}
EDGE = 50e-12
SETTLE = 0.2e-9

# SEPARATRIX SEARCH
# Lines from the end state in a fan of 13 directions, 15 degrees apart, about
# the direction towards the diagonal, each bisected 10 times inside the plane
# from -5% to 105% of vdd. A released cell whose V(Q) and V(QB) are less than
# vdd/2 apart after HOLD fails the run, and so does a cell that ngspice starts
# more than 1 mV away from its initial condition.
FAN = [math.radians(angle) for angle in range(-90, 91, 15)]
STEPS = 10
HOLD = 5e-9
MARGIN = 0.05
START_TOLERANCE = 1e-3

# The adverse pattern: +1 weakens a device (its threshold magnitude raised),
# -1 strengthens it. The low side ends the pulse with its storage node low,
# the stored 0 of a read and the written 0 of a write.
PATTERN = {
    "read": {
        ("access", "low"): -1, ("pulldown", "low"): +1, ("pullup", "low"): -1,
        ("access", "high"): +1, ("pulldown", "high"): -1, ("pullup", "high"): +1,
    },
    "write": {
        ("access", "low"): +1, ("pulldown", "low"): +1, ("pullup", "low"): -1,
        ("access", "high"): +1, ("pulldown", "high"): -1, ("pullup", "high"): +1,
    },
}

# Senses by the value that Q holds at the end of the pulse
SENSES = {"q_low": "left", "q_high": "right"}

# ngspice exits 0 after most errors in a control section, so the log decides
FAILURE = re.compile(r"error|failed|timestep too small|singular|no convergence", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchFailed(Exception):
    pass


# NETLIST
def number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if match is None:
        raise BenchFailed(f"{text!r} is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchFailed(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Device:
    def __init__(self, tokens):
        self.name = tokens[0]
        self.kind = MODELS[tokens[5].lower()]
        self.drain, self.gate, self.source, self.body = (token.lower() for token in tokens[1:5])
        self.tokens = tokens
        params = {}
        for token in tokens[6:]:
            key, equals, value = token.partition("=")
            if not equals:
                raise BenchFailed(f"device {self.name}: {token!r} is no parameter")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise BenchFailed(f"device {self.name} has no {key}")
        self.area_um2 = number(params["w"]) * number(params["l"]) * number(params.get("m", "1")) * 1e12


class Cell:
    """The devices and the other elements of the subcircuit bitcell."""

    def __init__(self, text):
        lines = logical_lines(text)
        starts = [index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                  and line.split()[1].lower() == CELL]
        if len(starts) != 1:
            raise BenchFailed(f"{len(starts)} subcircuits {CELL} in the netlist, expected one")
        header = lines[starts[0]].split()
        self.ports = [token.lower() for token in header[2:] if "=" not in token]
        if self.ports != PORTS:
            raise BenchFailed(f"subcircuit {CELL} has ports {' '.join(self.ports)}, expected {' '.join(PORTS)}")
        self.devices = []
        self.others = []
        self.parent = {}
        for line in lines[starts[0] + 1:]:
            tokens = line.split()
            first = tokens[0].lower()
            if first.startswith(".ends"):
                break
            if first[0] == "x" and len(tokens) >= 6 and tokens[5].lower() in MODELS:
                self.devices.append(Device(tokens))
            elif first[0] == "c" and len(tokens) >= 4:
                self.others.append(line)
            elif first[0] == "r" and len(tokens) >= 4:
                self.others.append(line)
                self.join(tokens[1].lower(), tokens[2].lower())
            else:
                raise BenchFailed(f"unexpected line in subcircuit {CELL}: {line!r}")
        else:
            raise BenchFailed(f"subcircuit {CELL} has no .ends")
        if not self.devices:
            raise BenchFailed(f"subcircuit {CELL} has no device")

    # Pieces of a net joined by extracted resistors are one net
    def net(self, name):
        while self.parent.get(name, name) != name:
            name = self.parent[name]
        return name

    def join(self, first, second):
        first, second = self.net(first), self.net(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def identify(cell):
    """Each role's devices, found by their terminal nets, and the storage nets."""
    net = cell.net
    ports = {port: net(port) for port in PORTS}

    def channel(device):
        return {net(device.drain), net(device.source)}

    storage = {}
    for side in SIDES:
        bitline = ports[BITLINES[side]]
        found = set()
        for device in cell.devices:
            if device.kind == "nmos" and net(device.gate) == ports["wl"] and bitline in channel(device):
                found |= channel(device) - {bitline} or {bitline}
        if not found:
            raise BenchFailed(f"no access device from {BITLINES[side].upper()} gated by WL")
        if len(found) > 1:
            raise BenchFailed(f"access devices from {BITLINES[side].upper()} gated by WL lead to "
                              f"{len(found)} nets ({', '.join(sorted(found))}), expected one storage node")
        storage[side] = found.pop()
    if storage["left"] == storage["right"] or set(storage.values()) & set(ports.values()):
        raise BenchFailed("the storage nodes Q and QB are not two nets apart from the ports")
    other = {"left": storage["right"], "right": storage["left"]}
    wanted = {}
    for side in SIDES:
        wanted[f"access_{side}"] = ("nmos", {ports[BITLINES[side]], storage[side]}, ports["wl"])
        wanted[f"pulldown_{side}"] = ("nmos", {storage[side], ports["vss"]}, other[side])
        wanted[f"pullup_{side}"] = ("pmos", {storage[side], ports["vdd"]}, other[side])
    roles = {role: [] for role in ROLES}
    strays = []
    for device in cell.devices:
        fits = [role for role, (kind, terminals, gate) in wanted.items()
                if device.kind == kind and channel(device) == terminals and net(device.gate) == gate]
        if fits:
            roles[fits[0]].append(device)
        else:
            strays.append(device)
    for role, devices in roles.items():
        if not devices:
            kind, terminals, gate = wanted[role]
            raise BenchFailed(f"no {role.replace('_', ' ')} device ({kind} between {' and '.join(sorted(terminals))}, "
                              f"gate {gate})")
    for device in strays:
        raise BenchFailed(f"device {device.name} ({device.kind} {device.drain} {device.gate} {device.source}) "
                          "has no place in the 6T cell")
    return roles, storage


# SHIFTS
def constants(path=MISMATCH):
    """The one-device mismatch constants of the measurement, in mV um."""
    found = {}
    if not Path(path).is_file():
        raise BenchFailed(f"no mismatch constants: {path} is missing")
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "constant" and fields[1] in ("nmos", "pmos"):
            found[fields[1]] = number(fields[2])
    for kind in ("nmos", "pmos"):
        if kind not in found:
            raise BenchFailed(f"no constant of {kind} in {path}")
    return found


def sigmas(roles, constant):
    """The threshold sigma of each role in volts, from the devices' whole gate area."""
    result = {}
    for role, devices in roles.items():
        area = sum(device.area_um2 for device in devices)
        result[role] = constant[devices[0].kind] / math.sqrt(area) * 1e-3
    return result


def pattern(operation, sense):
    """The sign of each role's shift for one operation and sense."""
    low = SENSES[sense]
    signs = {}
    for role in ROLES:
        kind, side = role.split("_")
        signs[role] = PATTERN[operation][(kind, "low" if side == low else "high")]
    return signs


def shifts(operation, sense, sigma, scale):
    signs = pattern(operation, sense)
    return {role: scale * SIGMAS * sigma[role] * signs[role] for role in ROLES}


# The gate of every device goes through a source of its role's shift, which
# raises the threshold magnitude by a positive parameter
def shifted_subcircuit(cell, roles, storage):
    role_of = {id(device): role for role, devices in roles.items() for device in devices}
    rename = {cell.net(storage["left"]): "q", cell.net(storage["right"]): "qb"}
    taken = {token.lower() for device in cell.devices for token in device.tokens[1:5]}
    for name in ("q", "qb"):
        if name in taken and name not in rename:
            raise BenchFailed(f"net {name} of the netlist is not the storage node of that name")
    lines = [f".subckt {CELL}_shifted {' '.join(PORTS)} " + " ".join(f"{role}=0" for role in ROLES)]
    for index, device in enumerate(cell.devices):
        gate = f"shift_gate{index}"
        if gate in taken:
            raise BenchFailed(f"net {gate} of the netlist clashes with the shift sources")
        nodes = [rename.get(node, node) for node in (device.drain, device.gate, device.source, device.body)]
        sign = "-" if device.kind == "nmos" else ""
        lines.append(f"Vshift{index} {gate} {nodes[1]} {{{sign}{role_of[id(device)]}}}")
        lines.append(" ".join([device.name, nodes[0], gate, nodes[2], nodes[3]] + device.tokens[5:]))
    for line in cell.others:
        tokens = line.split()
        lines.append(" ".join([tokens[0]] + [rename.get(token.lower(), token) for token in tokens[1:3]] + tokens[3:]))
    lines.append(".ends")
    return "\n".join(lines)


def instance(name, bitlines, shift):
    values = " ".join(f"{role}={value:.6g}" for role, value in shift.items())
    return f"{name} {bitlines[0]} {bitlines[1]} wl vdd vss {CELL}_shifted {values}"


# NGSPICE
class Simulator:
    """Runs ngspice decks on the cell, one folder a run, one at a time."""

    def __init__(self, header, netlist, subcircuit, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.subcircuit = subcircuit
        self.folder = Path(folder)
        self.runs = 0
        self.ngspice = shutil.which("ngspice")
        if self.ngspice is None:
            raise BenchFailed("ngspice is not on PATH")
        self.env = dict(os.environ)
        self.env.setdefault("PDK_ROOT", "/opt/pdk")
        self.env["PDK"] = "ihp-sg13g2"

    def deck(self, title, body):
        return "\n".join([
            f"* bitcell {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            # the trapezoidal rule stopped on too small a time step in 2 of 99
            # release runs, at steps of up to 100 ps, and Gear's did not
            ".option method=gear",
            self.subcircuit,
            "VDD vdd 0 {vdd}",
            "VSS vss 0 0",
            body,
            ".end",
            "",
        ])

    def run(self, title, body, starts):
        """The state (V(Q), V(QB)) at the end of the run of each cell, started at the given states."""
        labels = list(starts)
        self.runs += 1
        folder = self.folder / f"run{self.runs:02d}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(SPICEINIT, folder)
        (folder / "deck.sp").write_text(self.deck(title, body))
        result = subprocess.run([self.ngspice, "-b", "deck.sp"], cwd=folder, env=self.env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or bad:
            shown = "\n".join(bad[:5] or log.splitlines()[-5:])
            raise BenchFailed(f"ngspice failed in {folder} (exit {result.returncode}):\n{shown}")
        found = {"start": {}, "state": {}}
        for line in log.splitlines():
            match = re.fullmatch(rf"\s*(start|state) (\S+) ({NUMBER}) ({NUMBER})\s*", line)
            if match:
                found[match.group(1)][match.group(2)] = (float(match.group(3)), float(match.group(4)))
        missing = [label for label in labels if label not in found["state"] or label not in found["start"]]
        if missing:
            raise BenchFailed(f"ngspice gave no state of {', '.join(missing)} in {folder}")
        # ngspice may go on from an initial point that did not converge
        for label, state in starts.items():
            start = found["start"][label]
            if max(abs(start[0] - state[0]), abs(start[1] - state[1])) > START_TOLERANCE:
                raise BenchFailed(f"ngspice started cell {label} at ({start[0]:.4f}, {start[1]:.4f}) V, not at the "
                                  f"initial condition ({state[0]:.4f}, {state[1]:.4f}) V, in {folder}")
        return found["state"]


def control(stop, step, labels, maximum=None):
    lines = [".control", f"tran {step:.6g} {stop:.6g}" + (f" 0 {maximum:.6g}" if maximum else ""),
             "let last = length(time) - 1"]
    for label in labels:
        for node in ("q", "qb"):
            lines.append(f"let {node}_start_{label} = v(x{label}.{node})[0]")
            lines.append(f"let {node}_{label} = v(x{label}.{node})[last]")
        lines.append(f'echo "start {label} $&q_start_{label} $&qb_start_{label}"')
        lines.append(f'echo "state {label} $&q_{label} $&qb_{label}"')
    lines.append(".endc")
    return lines


def initial(label, state):
    return f".ic v(x{label}.q)={state[0]:.9g} v(x{label}.qb)={state[1]:.9g}"


def pulse_end(simulator, operation, vdd, patterns):
    """The state of each sense where the word line starts to fall, the most disturbed for a read."""
    width = PULSE[operation]
    stop = SETTLE + width
    lines = [f"Vwl wl 0 pulse(0 {{vdd}} {SETTLE:.6g} {EDGE:.6g} {EDGE:.6g} {width - EDGE:.6g} 1)"]
    starts = {}
    for sense, shift in patterns.items():
        low = SENSES[sense]
        if operation == "read":
            # both bitlines held at vdd, the stored value in place
            levels = {"left": "{vdd}", "right": "{vdd}"}
            start = (0.0, vdd) if low == "left" else (vdd, 0.0)
        else:
            # ideal write driver: the low side's bitline at 0, the other at vdd
            levels = {side: "0" if side == low else "{vdd}" for side in SIDES}
            start = (vdd, 0.0) if low == "left" else (0.0, vdd)
        lines.append(f"Vbl_{sense} bl_{sense} 0 {levels['left']}")
        lines.append(f"Vblb_{sense} blb_{sense} 0 {levels['right']}")
        lines.append(instance(f"x{sense}", (f"bl_{sense}", f"blb_{sense}"), shift))
        lines.append(initial(sense, start))
        starts[sense] = start
    lines += control(stop, 5e-12, list(patterns), maximum=5e-12)
    return simulator.run(f"{operation} pulse", "\n".join(lines), starts)


def released(simulator, points, patterns, vdd):
    """The side (+1 Q high, -1 Q low) to which each point settles with the word line off."""
    lines = ["Vwl wl 0 0", "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}"]
    starts = {}
    for index, (sense, point) in enumerate(points):
        label = f"p{index}"
        starts[label] = point
        lines.append(instance(f"x{label}", ("bl", "blb"), patterns[sense]))
        lines.append(initial(label, point))
    labels = list(starts)
    lines += control(HOLD, 10e-12, labels, maximum=100e-12)
    states = simulator.run("release", "\n".join(lines), starts)
    sides = []
    for label, (sense, point) in zip(labels, points):
        q, qb = states[label]
        if abs(q - qb) < vdd / 2:
            raise BenchFailed(f"the {sense} cell released at ({point[0]:.4f}, {point[1]:.4f}) V had not settled "
                              f"after {HOLD * 1e9:g} ns: V(Q) {q:.4f} V, V(QB) {qb:.4f} V")
        sides.append(1 if q > qb else -1)
    return sides


# GEOMETRY
def exit_length(point, direction, low, high):
    """How far the line from a point inside the box [low, high]^2 runs before it leaves."""
    lengths = []
    for coordinate, step in zip(point, direction):
        if step > 1e-12:
            lengths.append((high - coordinate) / step)
        elif step < -1e-12:
            lengths.append((low - coordinate) / step)
    return min(lengths)


def rays(end, vdd):
    """The directions of the fan, towards the diagonal first, and each line's length in the plane."""
    low, high = -MARGIN * vdd, (1 + MARGIN) * vdd
    if not all(low <= coordinate <= high for coordinate in end):
        raise BenchFailed(f"the end state ({end[0]:.4f}, {end[1]:.4f}) V lies outside the plane "
                          f"[{low:.3f}, {high:.3f}] V")
    towards = math.atan2(1.0, -1.0) if end[0] > end[1] else math.atan2(-1.0, 1.0)
    result = []
    for angle in FAN:
        direction = (math.cos(towards + angle), math.sin(towards + angle))
        result.append((direction, exit_length(end, direction, low, high)))
    return result


def segment_distance(point, first, second):
    dx, dy = second[0] - first[0], second[1] - first[1]
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - first[0]) * dx + (point[1] - first[1]) * dy)
                                                 / length))
    return math.hypot(point[0] - first[0] - along * dx, point[1] - first[1] - along * dy)


def nearest(point, crossings):
    """The least distance from the point to the separatrix through the crossings of neighbouring lines.

    crossings holds one entry for each line of the fan, in order, None where a
    line did not cross. A nearest point at a line at the fan's edge fails,
    since the separatrix may come nearer outside the fan.
    """
    found = [index for index, crossing in enumerate(crossings) if crossing is not None]
    if not found:
        raise BenchFailed("no line of the fan crosses the separatrix inside the plane")
    best, where = math.inf, None
    for index in found:
        distance = math.hypot(point[0] - crossings[index][0], point[1] - crossings[index][1])
        if distance < best:
            best, where = distance, index
    for index in range(len(crossings) - 1):
        if crossings[index] is not None and crossings[index + 1] is not None:
            distance = segment_distance(point, crossings[index], crossings[index + 1])
            if distance < best - 1e-12:
                best, where = distance, index + 0.5
    if where in (0, len(crossings) - 1):
        raise BenchFailed("the nearest crossing lies on a line at the edge of the fan")
    return best


def worst(distances):
    """The least distance over the senses, with its sense."""
    if not distances:
        raise BenchFailed("no sense was measured")
    sense = min(distances, key=lambda name: distances[name])
    return sense, distances[sense]


# SEARCH
def distances(simulator, operation, vdd, patterns):
    """The signed distance in volts of each sense, positive on the safe side."""
    ends = pulse_end(simulator, operation, vdd, patterns)
    senses = list(patterns)
    fans = {sense: rays(ends[sense], vdd) for sense in senses}

    # the end states and the far ends of the lines
    points = []
    for sense in senses:
        end = ends[sense]
        points.append((sense, end))
        for direction, length in fans[sense]:
            points.append((sense, (end[0] + length * direction[0], end[1] + length * direction[1])))
    sides = iter(released(simulator, points, patterns, vdd))
    start, brackets = {}, {}
    for sense in senses:
        start[sense] = next(sides)
        brackets[sense] = []
        for direction, length in fans[sense]:
            brackets[sense].append([0.0, length] if next(sides) != start[sense] else None)

    # bisection of every crossing line together, a fixed count of steps
    for _ in range(STEPS):
        points, owners = [], []
        for sense in senses:
            for line, bracket in enumerate(brackets[sense]):
                if bracket is None:
                    continue
                middle = 0.5 * (bracket[0] + bracket[1])
                direction = fans[sense][line][0]
                points.append((sense, (ends[sense][0] + middle * direction[0], ends[sense][1] + middle * direction[1])))
                owners.append((sense, line, middle))
        if not points:
            break
        for (sense, line, middle), side in zip(owners, released(simulator, points, patterns, vdd)):
            brackets[sense][line][0 if side == start[sense] else 1] = middle

    result = {}
    record = ["# sense, line of the fan (end: the end state of the pulse), V(Q) and V(QB) in volts"]
    for sense in senses:
        low = SENSES[sense]
        # the safe side: read keeps the stored value, write takes the written one
        safe = -1 if low == "left" else 1
        crossings = []
        for line, bracket in enumerate(brackets[sense]):
            if bracket is None:
                crossings.append(None)
                continue
            middle = 0.5 * (bracket[0] + bracket[1])
            direction = fans[sense][line][0]
            crossings.append((ends[sense][0] + middle * direction[0], ends[sense][1] + middle * direction[1]))
        record.append(f"{sense}  end  {ends[sense][0]:.6f}  {ends[sense][1]:.6f}")
        record += [f"{sense}  {line}  {crossing[0]:.6f}  {crossing[1]:.6f}"
                   for line, crossing in enumerate(crossings) if crossing is not None]
        distance = nearest(ends[sense], crossings)
        result[sense] = distance if start[sense] == safe else -distance
    (simulator.folder / "separatrix.txt").write_text("\n".join(record) + "\n")
    return result, ends


def measure(operation, netlist, header, folder, vdd, scale=1.0, mismatch=MISMATCH):
    cell = Cell(Path(netlist).read_text())
    roles, storage = identify(cell)
    sigma = sigmas(roles, constants(mismatch))
    patterns = {sense: shifts(operation, sense, sigma, scale) for sense in SENSES}
    simulator = Simulator(header, netlist, shifted_subcircuit(cell, roles, storage), folder)
    return distances(simulator, operation, vdd, patterns)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchFailed(f"{name} is not set; signoff sets it for a command bench")
    return value


def main(arguments):
    parser = argparse.ArgumentParser(description="read or write safety distance of the bitcell")
    parser.add_argument("operation", choices=sorted(PULSE))
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every threshold shift")
    options = parser.parse_args(arguments)
    try:
        netlist = environment("SIGNOFF_NETLIST")
        header = environment("SIGNOFF_HEADER")
        folder = Path(environment("SIGNOFF_DIR")) / options.operation
        vdd = number(environment("SIGNOFF_VDD"))
        result, ends = measure(options.operation, netlist, header, folder, vdd, options.scale)
        sense, least = worst(result)
    except BenchFailed as failure:
        print(f"{options.operation} distance: {failure}", file=sys.stderr)
        return 1
    print(f"distance_mv = {least * 1e3:.2f}")
    for sense in SENSES:
        print(f"distance_{sense}_mv = {result[sense] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
