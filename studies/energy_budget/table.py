import csv
import difflib
import re
import sys
from pathlib import Path

# the studies' shared readers, beside this study's folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from reading import Unreadable, number, read, source, timing, write_whole  # noqa: E402

USAGE = "usage: table.py FOLDER TARGET"
COMMAND = "bash studies/energy_budget/run.sh"
RUN = Path("runs/budget/spec/budget/tt")
DECIDE = Path("runs/decide/spec/values.csv")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")
SOURCES = {"VDD": "VDD", "SAE": "SAE, the enable source"}
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
# The second decision of each sense of the decide bench
SENSES = {1: "BL above BLB, Q rising", -1: "BL below BLB, QB rising"}

# The probes against the bench's own figures of the same run, and the
# study's bench against signoff's own decide bench on the unprobed netlist
SUM_LIMIT = 0.01
AGREEMENT_LIMIT = 0.005
# Rows of less energy than this, either way, are summed in one row
SMALL_FJ = 0.01


# INPUTS
def bench_title(path):
    first = read(path).split("\n", 1)[0].strip()
    if not first.startswith("*"):
        raise Unreadable(f"{path}: the first line is no title")
    return first.lstrip("* ")


def follows(bench, study):
    """The study's deck must be the decide deck with lines added, its title aside."""
    ours = read(study).splitlines()[1:]
    theirs = read(bench).splitlines()[1:]
    for tag, first, last, _, _ in difflib.SequenceMatcher(None, theirs, ours, autojunk=False).get_opcodes():
        if tag not in ("equal", "insert"):
            raise Unreadable(f"{study} is no longer {bench} with lines added: its lines {first + 2} to {last + 1} differ")


def probes(path):
    """The probes that bin/taysize probes listed, by name in small letters."""
    found = {}
    for index, line in enumerate(read(path).splitlines(), start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7 or fields[1].upper() not in SOURCES:
            raise Unreadable(f"{path}:{index}: cannot read '{line}'")
        name, net, element, kind, terminal, charged, nodes = fields
        if name.lower() in found:
            raise Unreadable(f"{path}:{index}: {name} listed twice")
        found[name.lower()] = {
            "net": net.upper(), "element": element, "kind": kind.lower(), "terminal": terminal,
            "charged": charged.split(","), "nodes": nodes.split(","),
        }
    if not found:
        raise Unreadable(f"{path}: no probe")
    return found


def senses(path, probed):
    """Each sense's energy_fj, supply, supply and enable charges and probe charges, in the order printed.

    The bench prints energy_fj before the probe section of its sense, which
    begins with the line 'sense = N'.
    """
    blocks, energy, block = [], None, None
    for index, line in enumerate(read(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if match is None:
            raise Unreadable(f"{path}:{index}: cannot read '{line}'")
        name, value = match.group(1), number(match.group(2), f"{path}:{index}")
        if name == "energy_fj":
            if energy is not None:
                raise Unreadable(f"{path}:{index}: a second energy_fj before the probes of its sense")
            energy = value
        elif name == "sense":
            if energy is None:
                raise Unreadable(f"{path}:{index}: sense {value:g} without its energy_fj")
            block = {"sense": int(value), "energy_fj": energy, "charges": {}}
            blocks.append(block)
            energy = None
        elif name in ("vsupply", "supply_fc", "enable_fc") or name.lower() in probed:
            if block is None:
                raise Unreadable(f"{path}:{index}: {name} before any sense")
            target = block["charges"] if name.lower() in probed else block
            if name.lower() in target:
                raise Unreadable(f"{path}:{index}: {name} printed twice in sense {block['sense']}")
            target[name.lower()] = value
    if energy is not None:
        raise Unreadable(f"{path}: an energy_fj with no probes after it")
    if sorted(block["sense"] for block in blocks) != sorted(SENSES):
        raise Unreadable(f"{path}: senses {[block['sense'] for block in blocks]}, expected one each of 1 and -1")
    for block in blocks:
        missing = [name for name in ("vsupply", "supply_fc", "enable_fc") if name not in block]
        missing += sorted(set(probed) - set(block["charges"]))
        if missing:
            raise Unreadable(f"{path}: sense {block['sense']} lacks {', '.join(missing)}")
    return blocks


def decide_energy(path):
    """The larger energy of signoff's own decide bench, from its values.csv."""
    energies = []
    try:
        handle = Path(path).open(newline="")
    except OSError:
        raise Unreadable(f"{path}: no such file; the run failed, see its log beside the run's folder") from None
    with handle:
        for index, record in enumerate(csv.DictReader(handle), start=2):
            if record.get("row") != "energy":
                continue
            if record.get("where") != "tt" or record.get("unit") != "fJ" or record.get("netlist") != "layout":
                raise Unreadable(f"{path}:{index}: energy row not at tt, in fJ, on the extracted netlist")
            energies.append(number(record.get("value") or "", f"{path}:{index}"))
    if len(energies) != 2:
        raise Unreadable(f"{path}: {len(energies)} energy values, expected one for each of two senses")
    return max(energies)


def schematic(path):
    """The nets in their spelling and the devices of the schematic netlist, each by its nets and model."""
    spelling, devices = {}, []
    for index, line in enumerate(read(path).splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            spelling.update((net.upper(), net) for net in fields[2:])
        if not fields[0].upper().startswith("X"):
            continue
        if len(fields) < 6 or "=" in "".join(fields[1:6]):
            raise Unreadable(f"{path}:{index}: a device needs drain, gate, source, bulk and model")
        spelling.update((net.upper(), net) for net in fields[1:5])
        devices.append((fields[0][1:], key(fields[1:5], fields[5])))
    if not devices:
        raise Unreadable(f"{path}: no device")
    return spelling, devices


def key(nodes, model):
    drain, gate, source, _ = (node.upper() for node in nodes)
    return gate, frozenset((drain, source)), model.lower()


def wiring(path):
    """Each net's capacitance in fF from the By net table of bin/taysize wiring."""
    text = read(path)
    section = re.search(r"^## By net\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if section is None:
        raise Unreadable(f"{path}: no section By net")
    nets = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("| ") or len(cells) != 3 or cells[0] in ("net", "---"):
            continue
        nets[cells[0].upper()] = number(cells[2], path)
    if not nets:
        raise Unreadable(f"{path}: no net in the section By net")
    return nets


# ROWS
def apart(first, second):
    if second == 0:
        raise Unreadable("a reference of zero")
    return abs(first - second) / abs(second)


def device_name(probe, devices):
    if probe["kind"] in ("capacitor", "resistor"):
        return None
    drain, gate, source, _ = (node.upper() for node in probe["nodes"])
    if drain == gate == source:
        return "dummy"
    owners = [name for name, found in devices if found == key(probe["nodes"], probe["kind"])]
    return " or ".join(owners) if owners else "no schematic device"


def rows(block, probed, devices, spelling):
    """Rows by device and by net, each as label, source, extracted elements, terminals and charge in fC."""
    by_device, by_net = {}, {}
    for name, probe in probed.items():
        charge = block["charges"][name]
        nets = ", ".join(spelling.get(net.upper(), net) for net in probe["charged"])
        device = device_name(probe, devices)
        if device is None:
            kind = "wiring" if probe["kind"] == "capacitor" else "resistor"
            device = f"{kind} to {nets}"
        terminal = TERMINALS.get(probe["terminal"], "")
        entry = by_device.setdefault((device, probe["net"]), [set(), [], 0.0])
        entry[0].add(probe["element"])
        if terminal and terminal not in entry[1]:
            entry[1].append(terminal)
        entry[2] += charge
        target = nets if probe["net"] == "VDD" else spelling.get(probe["net"], probe["net"])
        by_net[target, probe["net"]] = by_net.get((target, probe["net"]), 0.0) + charge
    return by_device, by_net


def ranked(items, charge=lambda entry: entry):
    """Rows largest charge first, equal ones by label."""
    return sorted(items, key=lambda item: (-charge(item[1]), item[0]))


def fixed(value, digits=2):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def elements(names):
    return ", ".join(sorted(names, key=lambda name: (re.sub(r"\d+$", "", name), int(re.search(r"\d*$", name).group() or 0))))


# TABLE
def rest(charges, noun, supply, total, blanks):
    """One row for the rows of little energy, their count and their sum, after blanks empty cells."""
    if not charges:
        return []
    charge = sum(charges)
    row = [f"{len(charges)} more {noun}, each under {SMALL_FJ:g} fJ either way"] + [""] * blanks
    row += [fixed(charge), fixed(charge * supply), f"{fixed(100 * charge * supply / total, 1)}%"]
    if noun == "nets":
        row.append("")
    return ["| " + " | ".join(row) + " |"]


def results(folder):
    folder = Path(folder)
    commit = source(folder / "commit.txt")
    spent = timing(folder / "timing.txt", ("seconds", "runs", "jobs", "cores"))
    follows(folder / "bench.sp", folder / "study.sp")
    title = bench_title(folder / "study.sp")
    probed = probes(folder / RUN / "probes.txt")
    blocks = senses(folder / RUN / "command.log", probed)
    reference = decide_energy(folder / DECIDE)
    spelling, devices = schematic(folder / "schematic.spice")
    wired = wiring(folder / "wiring.md")

    checks = []
    for block in sorted(blocks, key=lambda block: -block["sense"]):
        supply = sum(q for name, q in block["charges"].items() if probed[name]["net"] == "VDD")
        enable = sum(q for name, q in block["charges"].items() if probed[name]["net"] == "SAE")
        total = block["vsupply"] * (supply + enable)
        block["total"] = total
        sense = f"{block['sense']:d}"
        for label, found, wanted, unit in (
            ("probes on VDD against the bench's supply charge", supply, block["supply_fc"], "fC"),
            ("probes on SAE against the bench's enable charge", enable, block["enable_fc"], "fC"),
            ("all probes times the supply against the bench's energy_fj", total, block["energy_fj"], "fJ"),
        ):
            share = apart(found, wanted)
            checks.append((label, sense, found, wanted, unit, share, SUM_LIMIT))
    judged = max(blocks, key=lambda block: block["energy_fj"])
    other = min(blocks, key=lambda block: block["energy_fj"])
    checks.append(("the study's bench against signoff's own decide bench, larger energy", "", judged["energy_fj"],
                   reference, "fJ", apart(judged["energy_fj"], reference), AGREEMENT_LIMIT))

    verdict = {True: "holds", False: "does not hold"}
    check_lines = [
        "| check | sense | found | limit | result |",
        "| --- | --- | --- | --- | --- |",
    ]
    for label, sense, found, wanted, unit, share, limit in checks:
        check_lines.append(
            f"| {label} | {sense} | {found:.2f} {unit} against {wanted:.2f} {unit}, {100 * share:.2f}% apart | "
            f"within {100 * limit:g}% | {verdict[share <= limit]} |"
        )
    holds = all(share <= limit for *_, share, limit in checks)

    supply = judged["vsupply"]
    total = judged["total"]
    by_device, by_net = rows(judged, probed, devices, spelling)
    lines = [
        f"<!-- generated by studies/energy_budget/table.py, the last step of `{COMMAND}`, on commit {commit}; "
        "do not edit -->",
        "# Energy budget by device and by net",
        "",
        f"Run of `{COMMAND}` on commit {commit}, on the netlist that `signoff extract` writes from the layout of "
        f"the committed sizes. The bench was studies/energy_budget/decide.sp, titled \"{title}\", which is the decide "
        "bench benches/senseamp/decide.sp as it stood at the run with the probes' measures added. It ran at tt "
        "through `signoff sim` with the study's configuration, which includes signoff/senseamp.toml. A 0 V source in "
        "series with each terminal on VDD and on SAE measures the charge into the cell over the bench's own "
        "windows, the supply's from just before the second decision's enable edge to where the next decision would "
        "start and the enable source's from the same start until SAE falls. The energy is the charge times the "
        f"supply of {supply:g} V.",
        "",
        f"The energy row judges the larger of the bench's two senses, sense {judged['sense']:d} with "
        f"{judged['energy_fj']:.2f} fJ, whose second decision reads {SENSES[judged['sense']]}, and the tables give "
        f"that sense. Sense {other['sense']:d} gives {other['energy_fj']:.2f} fJ. The study took {spent['seconds']} s "
        f"of wall time, its {spent['runs']} signoff runs side by side on {spent['jobs']} of {spent['cores']} cores.",
        "",
        *check_lines,
        "",
        "## By net",
        "",
        "Each row is the charge that flows into the cell through the terminals that charge one net: the other end "
        "of a channel on VDD, the other plate of a capacitor to VDD, or the channel's nets for a bulk on VDD. The "
        "enable source charges SAE. A negative charge flows back into its source. The wiring is the net's "
        "capacitance in the extracted netlist, by `bin/taysize wiring`.",
        "",
        "| net | from | charge (fC) | energy (fJ) | share of the total | wiring on the net (fF) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    small = []
    for (net, from_net), charge in ranked([(key, charge) for key, charge in by_net.items()]):
        if abs(charge * supply) < SMALL_FJ:
            small.append(charge)
            continue
        wire = wired.get(net.upper())
        lines.append(
            f"| {net} | {SOURCES[from_net]} | {fixed(charge)} | {fixed(charge * supply)} | "
            f"{fixed(100 * charge * supply / total, 1)}% | {'' if wire is None else f'{wire:.3f}'} |"
        )
    lines += rest(small, "nets", supply, total, 1)
    lines += [
        f"| total | | {fixed(sum(by_net.values()))} | {fixed(total)} | 100.0% | |",
        "",
        "## By device",
        "",
        "A device is a schematic instance, found among the extracted devices by its gate, its pair of channel nets "
        "and its model, and a capacitor of the extracted netlist is named by the net at its other plate. The "
        "terminals are those that lie on the source.",
        "",
        "| device | extracted as | from | terminals | charge (fC) | energy (fJ) | share of the total |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    small = []
    for (device, from_net), (names, terminals, charge) in ranked(
        [(key, entry) for key, entry in by_device.items()], lambda entry: entry[2]
    ):
        if abs(charge * supply) < SMALL_FJ:
            small.append(charge)
            continue
        lines.append(
            f"| {device} | {elements(names)} | {SOURCES[from_net]} | {', '.join(terminals)} | {fixed(charge)} | "
            f"{fixed(charge * supply)} | {fixed(100 * charge * supply / total, 1)}% |"
        )
    lines += rest(small, "devices", supply, total, 3)
    lines.append(f"| total | | | | {fixed(sum(entry[2] for entry in by_device.values()))} | {fixed(total)} | 100.0% |")
    return "\n".join(lines) + "\n", "\n".join(check_lines) + "\n", holds


def main(arguments):
    if len(arguments) != 2:
        sys.exit(USAGE)
    folder, target = arguments
    try:
        text, checks, holds = results(folder)
    except Unreadable as error:
        sys.exit(f"table.py: {error}")
    if not holds:
        sys.stderr.write(checks)
        sys.exit("table.py: a check does not hold, so no table is written")
    write_whole(Path(target) / "results.md", text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
