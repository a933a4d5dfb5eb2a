import bisect
import re
import subprocess
from pathlib import Path

from benchrun import NUMBER, BenchFailed, read_columns

TIMEOUT = 60
# Icarus ends every run that calls $finish with this line
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
SIGNALS = ("sae", "bl", "blb", "q", "qb")
# Sample times after each SAE edge. The first falls before the transistors
# decide at tt, the second after the model's delay, and the third after the
# outputs have fallen, which at tt takes about 270 ps from SAE's fall.
RISE_SAMPLES = (100e-12, 800e-12)
FALL_SAMPLES = (600e-12,)


class SimulationFailed(Exception):
    pass


# TOOLS
def lint(verilator, source, defines=()):
    """Runs verilator --lint-only -Wall on one source, which must give no warning."""
    command = [verilator, "--lint-only", "-Wall", *(f"-D{define}" for define in defines), str(source)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"verilator ran over {TIMEOUT} s on {source}")
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^%(Warning|Error)", output, re.M):
        raise SimulationFailed(f"verilator exited with {result.returncode} on {source}:\n{output}")


def icarus(iverilog, vvp, sources, folder, defines=()):
    """The output of a bench that iverilog compiles in folder and vvp runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "bench.vvp"
    command = [iverilog, "-g2005", "-Wall", "-o", str(compiled),
               *(f"-D{define}" for define in defines), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
        # a warning of iverilog counts as a failure, as Verilator's do
        if result.returncode != 0 or output.strip():
            raise SimulationFailed(f"iverilog exited with {result.returncode}:\n{output}")
        result = subprocess.run([vvp, "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"a bench in {folder} ran over {TIMEOUT} s")
    log = result.stdout + result.stderr
    (folder / "vvp.log").write_text(log)
    if result.returncode != 0:
        raise SimulationFailed(f"vvp exited with {result.returncode} in {folder}:\n{log}")
    return log


# SELF-CHECKING BENCH
def checks(log):
    """The passed checks, the failed ones with what they saw, and the model's delay in ps, from a bench's log."""
    passed, failed, delay, done = [], {}, None, None
    for line in log.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        if match := re.fullmatch(r"pass (\w+)", line):
            name, message = match.group(1), None
        elif match := re.fullmatch(r"fail (\w+): (.+)", line):
            name, message = match.groups()
        elif match := re.fullmatch(rf"delay_ps = ({NUMBER})", line):
            delay = float(match.group(1))
            continue
        elif match := re.fullmatch(r"done, (\d+) failed", line):
            done = int(match.group(1))
            continue
        else:
            raise SimulationFailed(f"unparsed line {line!r} in the bench's log")
        if name in passed or name in failed:
            raise SimulationFailed(f"the check {name} is printed twice")
        if message is None:
            passed.append(name)
        else:
            failed[name] = message
    if done is None:
        raise SimulationFailed("the bench's log has no 'done' line, so the bench did not finish")
    if done != len(failed):
        raise SimulationFailed(f"the bench counts {done} failed checks and printed {len(failed)}")
    if delay is None:
        raise SimulationFailed("the bench's log has no delay_ps line")
    return passed, failed, delay


# WAVES
class Logic:
    """A trace of logic levels, each holding from its time (s) until the next, up to the end."""

    def __init__(self, times, levels, end):
        self.times = times
        self.levels = levels
        self.end = end

    def level(self, name, time):
        if not self.times[0] <= time <= self.end:
            raise SimulationFailed(f"{name} is sampled at {time:.4g} s, outside the trace")
        return self.levels[name][bisect.bisect_right(self.times, time) - 1]

    def edges(self):
        """(time, rising) of each change of SAE between 0 and 1."""
        found = []
        for index in range(1, len(self.times)):
            before, after = self.levels["sae"][index - 1], self.levels["sae"][index]
            if before == after:
                continue
            if {before, after} != {"0", "1"}:
                raise SimulationFailed(f"SAE goes from {before} to {after} at {self.times[index]:.4g} s")
            found.append((self.times[index], after == "1"))
        return found

    def data(self, time):
        return {("1", "0"): "BL>BLB", ("0", "1"): "BLB>BL"}.get(
            (self.level("bl", time), self.level("blb", time)), "equal or unknown")


class Analog:
    """Node voltages of a transient, levels read at half the supply."""

    def __init__(self, columns):
        self.columns = columns
        self.times = columns["time"]
        self.end = self.times[-1]
        self.half = columns["v(vdd)"][0] / 2

    def value(self, name, time):
        if not self.times[0] <= time <= self.end:
            raise SimulationFailed(f"{name} is sampled at {time:.4g} s, outside the wave")
        index = bisect.bisect_left(self.times, time)
        if self.times[index] == time:
            return self.columns[f"v({name})"][index]
        start, stop = self.times[index - 1], self.times[index]
        low, high = self.columns[f"v({name})"][index - 1], self.columns[f"v({name})"][index]
        return low + (high - low) * (time - start) / (stop - start)

    def level(self, name, time):
        return "1" if self.value(name, time) > self.half else "0"

    def edges(self):
        """(time, rising) of each crossing of half the supply by SAE, interpolated."""
        found = []
        sae = self.columns["v(sae)"]
        for index in range(1, len(self.times)):
            low, high = sae[index - 1], sae[index]
            if (low > self.half) == (high > self.half):
                continue
            start, stop = self.times[index - 1], self.times[index]
            found.append((start + (self.half - low) / (high - low) * (stop - start), high > self.half))
        return found

    def data(self, time):
        split = self.value("bl", time) - self.value("blb", time)
        if abs(split) < 1e-3:
            return "equal or unknown"
        return "BL>BLB" if split > 0 else "BLB>BL"


def read_trace(log):
    """The trace lines 'trace TIME_PS SAE BL BLB Q QB' of a bench's log, which ends with 'done TIME_PS'."""
    times, levels, end = [], {name: [] for name in SIGNALS}, None
    for line in log.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        fields = line.split()
        if end is not None:
            raise SimulationFailed(f"line {line!r} follows the trace's 'done' line")
        if fields[0] == "done" and len(fields) == 2 and re.fullmatch(NUMBER, fields[1]):
            end = float(fields[1]) * 1e-12
            continue
        if (fields[0] != "trace" or len(fields) != 2 + len(SIGNALS) or not re.fullmatch(NUMBER, fields[1])
                or any(level not in ("0", "1", "x", "z") for level in fields[2:])):
            raise SimulationFailed(f"unparsed trace line {line!r}")
        time = float(fields[1]) * 1e-12
        if times and time < times[-1]:
            raise SimulationFailed(f"the trace goes back in time at {line!r}")
        times.append(time)
        for name, level in zip(SIGNALS, fields[2:]):
            levels[name].append(level)
    if end is None:
        raise SimulationFailed("the trace has no 'done' line, so the bench did not finish")
    if not times or end < times[-1]:
        raise SimulationFailed("the trace is empty or ends before its last line")
    return Logic(times, levels, end)


def read_wave(path):
    """An ngspice wrdata table with the supply, SAE, both bitlines and both outputs."""
    try:
        columns = read_columns(path)
    except (OSError, ValueError, IndexError, BenchFailed) as error:
        raise SimulationFailed(f"unreadable wave {path}: {error}")
    missing = [name for name in ("time", "v(vdd)", *(f"v({name})" for name in SIGNALS)) if name not in columns]
    if missing:
        raise SimulationFailed(f"the wave {path} has no column {', '.join(missing)}")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise SimulationFailed(f"the times of the wave {path} do not rise")
    return Analog(columns)


# READ SEQUENCE
def reads(wave):
    """Lines of the data at each SAE rise and of Q and QB at the fixed samples after each edge."""
    edges = wave.edges()
    if not edges:
        raise SimulationFailed("SAE never crosses between its levels")
    lines = []
    for index, (time, rising) in enumerate(edges):
        if rising != (index % 2 == 0):
            raise SimulationFailed(f"SAE's edge at {time:.4g} s is not the {'rise' if index % 2 == 0 else 'fall'} expected")
        number = index // 2 + 1
        following = edges[index + 1][0] if index + 1 < len(edges) else wave.end
        if rising:
            lines.append(f"read {number} data {wave.data(time)}")
        for offset in RISE_SAMPLES if rising else FALL_SAMPLES:
            at = time + offset
            if at >= following:
                raise SimulationFailed(f"the sample {offset * 1e12:.0f} ps after the edge at {time:.4g} s "
                                       "comes after the next edge or the end")
            lines.append(f"read {number} {'rise' if rising else 'fall'} + {offset * 1e12:.0f} ps: "
                         f"Q {wave.level('q', at)} QB {wave.level('qb', at)}")
    return lines


def compare(spice, verilog):
    """The lines in which two read sequences differ, empty if they agree."""
    differences = [f"ngspice '{left}', Icarus '{right}'" for left, right in zip(spice, verilog) if left != right]
    if len(spice) != len(verilog):
        differences.append(f"ngspice gives {len(spice)} lines and Icarus {len(verilog)}")
    return differences


# DATASHEET
DELAY_ROWS = ("delay, first decision (ps)", "delay, second decision (ps)")


def worst_delay(text):
    """(ps, row, corner) of the greatest entry of the delay rows in a note's results table."""
    header, entries, rows = None, [], set()
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["row", "limit"]:
            header = cells
        elif header is not None and cells[0] in DELAY_ROWS:
            if len(cells) != len(header):
                raise SimulationFailed(f"the row {cells[0]!r} has {len(cells)} cells and the header {len(header)}")
            rows.add(cells[0])
            for corner, cell in zip(header[2:], cells[2:]):
                if not re.fullmatch(NUMBER, cell):
                    raise SimulationFailed(f"the entry {cell!r} of the row {cells[0]!r} at {corner} is no number")
                entries.append((float(cell), cells[0], corner))
    missing = [row for row in DELAY_ROWS if row not in rows]
    if missing:
        raise SimulationFailed(f"the results table has no row {', '.join(missing)}")
    return max(entries)


def model_delay(text):
    """The value of the model's DELAY_PS parameter, in ps."""
    found = re.findall(rf"^\s*parameter real DELAY_PS = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise SimulationFailed(f"{len(found)} DELAY_PS parameters in the model, expected one")
    return float(found[0])
