import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells/senseamp/senseamp.spice"
BENCHES = ROOT / "benches/senseamp"
TIMEOUT = 120

# ngspice exits 0 after most errors in a control section, so the log decides
FAILURE = re.compile(r"error|failed|timestep too small", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchFailed(Exception):
    def __init__(self, message, log=""):
        bad = [line for line in log.splitlines() if FAILURE.search(line)]
        shown = "\n".join(bad[:10] or log.splitlines()[-10:])
        super().__init__(f"{message}\n{shown}" if shown else message)
        self.log = log


def bench_body(name):
    """The bench deck without its title line."""
    return (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]


def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise ValueError(f"{old!r} occurs {count} times in the deck, expected once")
    return text.replace(old, new)


def plant_offset(body, offset_mv):
    # The cell sees BL less the planted value, so BL must sit that much above BLB
    return replace_once(body, "\nXdut bl blb ", f"\nVplant bl blin {offset_mv}m\nXdut blin blb ")


def figures(log, name, count):
    """The values of the lines 'name = number', which must occur count times."""
    pattern = re.escape(name)
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{pattern}(?=[\s=]|$)", line)]
    values = []
    for line in lines:
        match = re.fullmatch(rf"{pattern} = ({NUMBER})", line)
        if match is None or not math.isfinite(float(match.group(1))):
            raise BenchFailed(f"unreadable figure line {line!r}", log)
        values.append(float(match.group(1)))
    if len(values) != count:
        raise BenchFailed(f"{len(values)} lines of {name}, expected {count}", log)
    return values


class Runner:
    """Runs decks in plain ngspice at tt, one folder a run, as signoff would feed them."""

    def __init__(self, ngspice, env, pdk_root, folder):
        self.ngspice = ngspice
        self.env = env
        self.models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
        self.folder = Path(folder)
        self.runs = 0
        self.last = None

    def deck(self, body, cell=CELL, models=None):
        return (
            "senseamp bench under test\n"
            f".lib {models or self.models} mos_tt\n"
            f".include {cell}\n"
            f"{body}"
        )

    def run(self, body, **deck_options):
        """The log of one ngspice run, or BenchFailed."""
        self.runs += 1
        folder = self.folder / f"run{self.runs}"
        folder.mkdir(parents=True)
        self.last = folder
        shutil.copy(ROOT / ".spiceinit", folder)
        (folder / "deck.sp").write_text(self.deck(body, **deck_options))
        try:
            result = subprocess.run(
                [self.ngspice, "-b", "deck.sp"], cwd=folder, env=self.env,
                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            raise BenchFailed(f"ngspice ran over {TIMEOUT} s in {folder}")
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        if result.returncode != 0:
            raise BenchFailed(f"ngspice exited with {result.returncode} in {folder}", log)
        if FAILURE.search(log):
            raise BenchFailed(f"ngspice reported errors in {folder}", log)
        return log

    def offset(self, body, **deck_options):
        return figures(self.run(body, **deck_options), "offset_mv", 1)[0]


def read_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as columns by name."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].lower().split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchFailed(f"{path} is not a table of {len(names)} columns")
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def crossing(times, values, level, rising=True, after=0.0):
    """The first time after the given one that values cross level, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise BenchFailed(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def integral(times, values, start, end):
    """Trapezoid integral over the samples from start to end, both sample times."""
    total = 0.0
    for index in range(1, len(times)):
        if start <= times[index - 1] and times[index] <= end:
            total += 0.5 * (values[index] + values[index - 1]) * (times[index] - times[index - 1])
    return total
