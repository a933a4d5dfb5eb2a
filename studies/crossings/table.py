import csv
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

# the studies' shared readers, beside this study's folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from reading import Unreadable, number, read, source, timing, write_whole  # noqa: E402

USAGE = "usage: table.py FOLDER TARGET"
COMMAND = "bash studies/crossings/run.sh"
LIMITS = Path("signoff/senseamp.limits.toml")
HEADER = ["row", "where", "value", "unit", "netlist"]
BENCHES = ("decide", "standby", "input", "offset")
# The standby bench is a bare operating point, and its log lists no node voltage
TRANSIENT = ("decide", "input", "offset")

GREATEST = "greatest"
MAGNITUDE = "greatest magnitude"


class Row:
    def __init__(self, label, unit, count, sense):
        self.label, self.unit, self.count, self.sense = label, unit, count, sense

    def key(self, value):
        return abs(value) if self.sense == MAGNITUDE else value


# ROWS
# Each row of signoff's values.csv that the study reads, with the number of
# values that one run of its bench prints: two senses, and two decisions each
# for delay and kickback
ROWS = {
    "delay": Row("delay", "ps", 4, GREATEST),
    "energy": Row("energy", "fJ", 2, GREATEST),
    "kickback": Row("kickback", "mV", 4, GREATEST),
    "standby": Row("standby", "nA", 1, GREATEST),
    "standby_hot": Row("standby", "nA", 1, GREATEST),
    "input_capacitance": Row("input capacitance", "fF", 2, GREATEST),
    "input_time_constant": Row("input time constant", "ps", 2, GREATEST),
    "offset_systematic": Row("offset with no mismatch", "mV", 1, MAGNITUDE),
}
# Both standby rows judge the same figure, each at a temperature of its own
STANDBY = ("standby", "standby_hot")
ORDER = ("delay", "energy", "kickback", "standby", "input_capacitance", "input_time_constant", "offset_systematic")


def named(process, vdd, temp):
    return f"{process} {vdd:g} V {temp:g} C"


# INPUTS
def corners(path):
    """The locked corners by name, each as its process, supply and temperature, in the file's order."""
    try:
        limits = tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise Unreadable(f"{path}: {error}") from None
    found = {}
    for corner in limits.get("corner", []):
        try:
            name, process = corner["name"], corner["process"]
            vdd, temp = float(corner["vdd"]), float(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise Unreadable(f"{path}: a corner without its name, process, vdd and temp") from None
        found[name] = (process, vdd, temp)
    if len(found) < 2:
        raise Unreadable(f"{path}: {len(found)} corners")
    return found


def values(path, place):
    """Each row's values at each place of a values.csv, as (number, text) in the order written.

    place turns the column where into a key, or raises Unreadable.
    """
    text = read(path)
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != HEADER:
        raise Unreadable(f"{path}: the first line is not {','.join(HEADER)}")
    found = {}
    for index, record in enumerate(records[1:], start=2):
        where = f"{path}:{index}"
        if len(record) != len(HEADER):
            raise Unreadable(f"{where}: cannot read '{','.join(record)}'")
        name, spot, value, unit, netlist = record
        row = ROWS.get(name)
        if row is None:
            raise Unreadable(f"{where}: the row {name} is none of the study's")
        if unit != row.unit or netlist != "layout":
            raise Unreadable(f"{where}: {name} not in {row.unit} on the extracted netlist")
        found.setdefault((name, place(spot, where)), []).append((number(value, where), value))
    return found


def crossing_place(known):
    def place(spot, where):
        match = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", spot)
        if match is None or match.group(1) not in known:
            raise Unreadable(f"{where}: '{spot}' is no crossing of a named corner with a supply and a temperature")
        process = known[match.group(1)][0]
        return process, number(match.group(3), where), number(match.group(2), where)

    return place


def corner_place(known):
    def place(spot, where):
        match = re.fullmatch(r"(\S+)(?: temp=(\S+))?", spot)
        if match is None or match.group(1) not in known:
            raise Unreadable(f"{where}: '{spot}' is no locked corner")
        temp = None if match.group(2) is None else number(match.group(2), where)
        return match.group(1), temp

    return place


def grid(known):
    """Every crossing of the corners' processes, supplies and temperatures."""
    processes = list(dict.fromkeys(process for process, _, _ in known.values()))
    supplies = sorted({vdd for _, vdd, _ in known.values()})
    temps = sorted({temp for _, _, temp in known.values()})
    return list(itertools.product(processes, supplies, temps))


# CHECKS
def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


def deck_settings(path, crossing):
    """The deck loads the process's models, and sets the temperature and last the supply of the crossing."""
    process, vdd, temp = crossing
    text = read(path)
    for kind in ("lv", "hv"):
        sections = re.findall(rf"^\.lib\s+\S*/cornerMOS{kind}\.lib\s+(\S+)\s*$", text, re.M)
        if sections != [f"mos_{process}"]:
            raise Unreadable(f"{path}: the {kind} models are {sections}, expected mos_{process}")
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if len(temps) != 1 or not same(number(temps[0], path), temp):
        raise Unreadable(f"{path}: .temp {temps}, expected one of {temp:g}")
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not supplies or not same(number(supplies[-1], path), vdd):
        raise Unreadable(f"{path}: the last .param vdd is {supplies[-1:]}, expected {vdd:g}")


def log_settings(path, crossing, transient):
    """Every analysis of the log runs at the crossing's temperature, and a transient starts from its supply."""
    _, vdd, temp = crossing
    text = read(path)
    temps = re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)
    if not temps:
        raise Unreadable(f"{path}: no analysis")
    for found in temps:
        if not same(number(found, path), temp):
            raise Unreadable(f"{path}: an analysis at {found} C, expected {temp:g}")
    if not transient:
        return
    supplies = re.findall(r"^vdd\s+(\S+)\s*$", text, re.M)
    if not supplies:
        raise Unreadable(f"{path}: no initial voltage of vdd")
    for found in supplies:
        if not same(number(found, path), vdd):
            raise Unreadable(f"{path}: vdd starts at {found} V, expected {vdd:g}")


def runs(folder, known, crossings):
    """Each bench's deck and log at each crossing."""
    for bench in BENCHES:
        seen = []
        for run in sorted(Path(folder, "spec", bench).glob("*")):
            match = re.fullmatch(r"(\S+?)_temp_(\S+)_vdd_(\S+)", run.name)
            if match is None or match.group(1) not in known:
                raise Unreadable(f"{run}: unexpected run folder")
            crossing = (known[match.group(1)][0], number(match.group(3), run), number(match.group(2), run))
            if crossing in seen:
                raise Unreadable(f"{run}: a second {bench} run at {named(*crossing)}")
            seen.append(crossing)
            deck_settings(run / "run.sp", crossing)
            log_settings(run / "run.log", crossing, bench in TRANSIENT)
        missing = [named(*crossing) for crossing in crossings if crossing not in seen]
        if missing:
            raise Unreadable(f"{folder}: no {bench} run at {', '.join(missing)}")


# FIGURES
def worst(row, found):
    """The worst of one run's values of a row, as (number, text)."""
    return max(found, key=lambda value: row.key(value[0]))


def counted(name, found, count, where):
    if found is None:
        raise Unreadable(f"no {name} at {where}")
    if len(found) != count:
        raise Unreadable(f"{len(found)} values of {name} at {where}, expected {count}")
    return found


def figures(folder, known):
    """Each row's worst value by crossing and by locked corner, with the temperature of each standby row."""
    crossings = grid(known)
    found = values(Path(folder, "crossings/spec/values.csv"), crossing_place(known))
    extra = sorted({named(*crossing) for _, crossing in found if crossing not in crossings})
    if extra:
        raise Unreadable(f"runs at {', '.join(extra)}, which are no crossings of the locked corners")
    at_crossing = {}
    for name, row in ROWS.items():
        for crossing in crossings:
            run = counted(name, found.get((name, crossing)), row.count, named(*crossing))
            at_crossing[name, crossing] = (run, worst(row, run))

    found = values(Path(folder, "corners/spec/values.csv"), corner_place(known))
    at_corner, standby_temps = {}, {}
    for name, row in ROWS.items():
        for corner, (process, vdd, temp) in known.items():
            places = [place for row_name, place in found if row_name == name and place[0] == corner]
            if len(places) != 1:
                raise Unreadable(f"{len(places)} runs of {name} at {corner}, expected 1")
            run = counted(name, found[name, places[0]], row.count, corner)
            moved = places[0][1]
            if name in STANDBY:
                if moved is None:
                    raise Unreadable(f"{name} at {corner} names no temperature")
                if standby_temps.setdefault(name, moved) != moved:
                    raise Unreadable(f"{name} at {corner} is at {moved:g} C and elsewhere at {standby_temps[name]:g} C")
                temp = moved
            elif moved is not None:
                raise Unreadable(f"{name} at {corner} is at {moved:g} C in place of the corner's own")
            crossing = (process, vdd, temp)
            if crossing not in crossings:
                raise Unreadable(f"{name} at {corner} lies at {named(*crossing)}, which is no crossing")
            # The corner's own run and its crossing's are the same deck
            ours = sorted(value for value, _ in at_crossing[name, crossing][0])
            theirs = sorted(value for value, _ in run)
            if len(ours) != len(theirs) or not all(same(a, b) for a, b in zip(ours, theirs)):
                raise Unreadable(
                    f"{name} at {corner} gives {', '.join(text for _, text in run)} where the crossing "
                    f"{named(*crossing)} gives {', '.join(text for _, text in at_crossing[name, crossing][0])}"
                )
            at_corner[name, corner] = (crossing, worst(row, run))
    return crossings, at_crossing, at_corner, standby_temps


# COMPARISON
def comparisons(known, crossings, at_corner, standby_temps):
    """One entry a table row: its label, the row, the crossings that it compares and the corners' places and figures."""
    entries = []
    for name in ORDER:
        if name != "standby":
            entries.append((ROWS[name].label, name, crossings, [(corner, *at_corner[name, corner]) for corner in known]))
            continue
        # Standby is compared at each temperature with the row that the limits hold there
        for temp in sorted({crossing[2] for crossing in crossings}):
            these = [crossing for crossing in crossings if same(crossing[2], temp)]
            held = [row_name for row_name, value in sorted(standby_temps.items()) if same(value, temp)]
            if held:
                corners_there = [(corner, *at_corner[held[0], corner]) for corner in known]
                entries.append((f"standby at {temp:g} C, row {held[0]}", held[0], these, corners_there))
            else:
                entries.append((f"standby at {temp:g} C", name, these, []))
    return entries


def judged(entry, at_crossing):
    """The worst crossings, the worst corners and the crossings worse than every corner, each with its figure."""
    _, name, these, held = entry
    row = ROWS[name]
    figures = [(crossing, at_crossing[name, crossing][1]) for crossing in these]
    top = max(row.key(value) for _, (value, _) in figures)
    worst_crossings = [(crossing, text) for crossing, (value, text) in figures if row.key(value) == top]
    if not held:
        return worst_crossings, [], []
    bound = max(row.key(value) for _, _, (value, _) in held)
    worst_corners = [(corner, text) for corner, _, (value, text) in held if row.key(value) == bound]
    worse = [(crossing, text) for crossing, (value, text) in figures if row.key(value) > bound]
    return worst_crossings, worst_corners, worse


def marked(crossing, held):
    """A crossing by its process, supply and temperature, and the corners that the row runs there."""
    there = [corner for corner, place, _ in held if place == crossing]
    return named(*crossing) + (f" ({', '.join(there)})" if there else "")


# TABLE
def results(folder, limits=LIMITS):
    folder = Path(folder)
    commit = source(folder / "commit.txt")
    spent = timing(folder / "timing.txt", ("seconds", "jobs", "cores"))
    known = corners(limits)
    crossings = grid(known)
    runs(folder / "crossings", known, crossings)
    crossings, at_crossing, at_corner, standby_temps = figures(folder, known)

    processes = ", ".join(dict.fromkeys(process for process, _, _ in crossings))
    supplies = ", ".join(f"{vdd:g}" for vdd in sorted({vdd for _, vdd, _ in crossings}))
    all_temps = sorted({temp for _, _, temp in crossings})
    held_temps = " and ".join(f"the row {name} at {temp:g} C" for name, temp in sorted(standby_temps.items()))
    left = [temp for temp in all_temps if not any(same(temp, value) for value in standby_temps.values())]
    left_text = (
        f" No row holds {' or '.join(f'{temp:g} C' for temp in left)}, so the crossings there are given and not "
        "compared." if left else ""
    )
    lines = [
        f"<!-- generated by studies/crossings/table.py, the last step of `{COMMAND}`, on commit {commit}; do not edit -->",
        "# Corner crossings",
        "",
        f"Run of `{COMMAND}` on commit {commit}, on the netlist that `signoff extract` writes from the layout of the "
        "committed sizes. The decide, standby and input benches and the offset bench's nominal search, with no "
        f"mismatch samples, ran at all {len(crossings)} crossings of the locked corners' processes {processes}, "
        f"supplies {supplies} V and temperatures {', '.join(f'{temp:g}' for temp in all_temps)} C. One "
        "`signoff sim` ran the crossings, with a named corner for each process's models and `--at vdd=...` and "
        "`--at temp=...` in place of the corner's own supply and temperature, and a second ran the five locked "
        f"corners as signoff names them. The study took {spent['seconds']} s of wall time, with {spent['jobs']} "
        f"runs side by side on a machine of {spent['cores']} cores.",
        "",
        "Each crossing's deck loads the kit's models of its process, sets its temperature and, last, its supply, and "
        "its log runs every analysis at that temperature and starts each transient from that supply. The standby "
        "log lists no node voltage, so its supply is checked in the deck alone. Each locked corner's figures equal "
        "those of the crossing at its process, supply and temperature.",
        "",
        "## Worst crossing against the locked corners",
        "",
        "A row's figure at a run is the worst of the values that its bench prints there, over both senses and, for "
        "delay and kickback, both decisions. The worst of a row is its greatest figure, and for the offset with no "
        "mismatch the figure of greatest magnitude. A crossing is worse than all five corners when its figure lies "
        "beyond the worst corner's by any amount. The figures are as signoff wrote them in values.csv.",
        "",
        "The limits hold each standby row at one temperature at every corner, whatever the corner's own. We compare "
        "standby like with like, the crossings at a temperature with the row that holds that temperature at the "
        f"five corners' processes and supplies, which here is {held_temps}.{left_text} The limits judge energy at "
        "tt alone, and we compare it with all five corners as the other rows.",
        "",
        "| row | unit | worst is the | worst crossing | its figure | worst locked corner | its figure | "
        "crossings worse than all five |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    worse_lines = []
    for entry in comparisons(known, crossings, at_corner, standby_temps):
        label, name, _, held = entry
        row = ROWS[name]
        worst_crossings, worst_corners, worse = judged(entry, at_crossing)
        cells = [label, row.unit, row.sense, ", ".join(marked(crossing, held) for crossing, _ in worst_crossings),
                 worst_crossings[0][1]]
        if worst_corners:
            corner_names = ", ".join(corner for corner, _ in worst_corners)
            cells += [corner_names, worst_corners[0][1], str(len(worse)) if worse else "none"]
        else:
            cells += ["no row at this temperature", "", "not compared"]
        lines.append("| " + " | ".join(cells) + " |")
        worse_lines += [
            f"- {label}: {named(*crossing)}, {text} {row.unit}, against {worst_corners[0][1]} {row.unit} at "
            f"{corner_names}"
            for crossing, text in worse
        ]
    lines += ["", "## Crossings worse than all five corners", ""]
    lines += worse_lines or ["None."]

    at = {crossing: name for name, crossing in known.items()}
    lines += [
        "",
        "## All crossings",
        "",
        "Each figure is the worst of its run, and standby is at the crossing's own temperature.",
        "",
        "| process | supply (V) | temperature (C) | corner | "
        + " | ".join(f"{ROWS[name].label} ({ROWS[name].unit})" for name in ORDER) + " |",
        "| --- " * (4 + len(ORDER)) + "|",
    ]
    for crossing in crossings:
        process, vdd, temp = crossing
        cells = [process, f"{vdd:g}", f"{temp:g}", at.get(crossing, "")]
        cells += [at_crossing[name, crossing][1][1] for name in ORDER]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        sys.exit(USAGE)
    folder, target = arguments
    try:
        text = results(folder)
    except Unreadable as error:
        sys.exit(f"table.py: {error}")
    write_whole(Path(target) / "results.md", text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
