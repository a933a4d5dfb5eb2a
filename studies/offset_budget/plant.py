import re
import sys
from pathlib import Path

USAGE = "usage: plant.py SCHEMATIC EXTRACTED INSTANCE SHIFT_MV OUT"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
WIDTH_TOLERANCE = 0.01


class Unmatched(Exception):
    pass


def joined_lines(path):
    """The netlist's lines with continuation lines joined, each with its line number."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def size(text, path, number):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise Unmatched(f"{path}:{number}: cannot read the size '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def devices(path):
    """Each X line as name, drain, gate, source, model and total width in m.

    Nets are compared in capitals, since the extraction writes inner nets in
    small letters and ngspice reads both alike.
    """
    found = []
    for number, line in joined_lines(path):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if len(fields) < 6:
            raise Unmatched(f"{path}:{number}: a device needs drain, gate, source, bulk and model")
        parameters = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in parameters:
            raise Unmatched(f"{path}:{number}: {fields[0]} has no width")
        width = size(parameters["w"], path, number) * size(parameters.get("m", "1"), path, number)
        drain, gate, source = (net.upper() for net in fields[1:4])
        found.append({"name": fields[0], "line": number, "drain": drain, "gate": gate, "source": source,
                      "model": fields[5].lower(), "width": width, "gate_net": fields[2]})
    return found


def key(device):
    return device["gate"], frozenset((device["drain"], device["source"])), device["model"]


def dummy(device):
    return device["drain"] == device["gate"] == device["source"]


def match(schematic, extracted):
    """Schematic instance (without its X) -> the extracted devices that make it up.

    An extracted device belongs to the instance with its gate net, its pair of
    drain and source nets and its model. Dummies, every terminal on one net,
    belong to none. Every instance must be found, every other device placed,
    and the widths must add up.
    """
    instances = {}
    for device in devices(schematic):
        name = device["name"][1:].upper()
        for other, (found, _) in instances.items():
            if key(found) == key(device):
                raise Unmatched(f"{schematic}: {other} and {name} have the same nets and model")
        instances[name] = (device, [])
    for device in devices(extracted):
        if dummy(device):
            continue
        owners = [name for name, (found, _) in instances.items() if key(found) == key(device)]
        if not owners:
            raise Unmatched(f"{extracted}:{device['line']}: {device['name']} matches no instance of {schematic}")
        instances[owners[0]][1].append(device)
    for name, (found, parts) in instances.items():
        if not parts:
            raise Unmatched(f"{name} matches no device of {extracted}")
        width = sum(part["width"] for part in parts)
        if abs(width - found["width"]) > WIDTH_TOLERANCE * found["width"]:
            raise Unmatched(f"{name} is {found['width'] * 1e6:.3f} um wide and its devices in {extracted} "
                            f"{width * 1e6:.3f} um")
    return {name: parts for name, (_, parts) in instances.items()}


def plant(schematic, extracted, instance, shift_mv):
    """The extracted netlist with a source of shift_mv in series with the gate of every part of instance."""
    parts = match(schematic, extracted).get(instance.upper())
    if parts is None:
        raise Unmatched(f"{schematic} has no instance {instance}")
    lines = joined_lines(extracted)
    gate = parts[0]["gate_net"]
    shifted = f"{gate}_shifted"
    if shifted.upper() in {word.upper() for _, line in lines for word in line.split()}:
        raise Unmatched(f"{extracted} already has a net {shifted}")
    planted = {part["line"] for part in parts}
    last = max(planted)
    text = []
    for number, line in lines:
        if number in planted:
            fields = line.split()
            fields[2] = shifted
            line = " ".join(fields)
        text.append(line)
        if number == last:
            text.append(f"Vshift {shifted} {gate} {shift_mv}m")
    return "\n".join(text) + "\n", [part["name"] for part in parts]


def main(arguments):
    if len(arguments) != 5:
        sys.exit(USAGE)
    schematic, extracted, instance, shift_mv, out = arguments
    if not NUMBER.fullmatch(shift_mv) or float(shift_mv) == 0:
        sys.exit(f"plant.py: the shift '{shift_mv}' is not a number of mV other than 0")
    try:
        text, names = plant(schematic, extracted, instance, shift_mv)
    except (Unmatched, OSError) as error:
        sys.exit(f"plant.py: {error}")
    Path(out).write_text(text)
    print(instance, shift_mv, *names)


if __name__ == "__main__":
    main(sys.argv[1:])
