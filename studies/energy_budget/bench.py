import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path("studies/energy_budget/decide.sp")
TAYSIZE = Path("bin/taysize")
NETS = {"VDD": "supply_probes", "SAE": "enable_probes"}
TIMEOUT = 600
SENSES = 2

# ngspice exits 0 after most errors in a control section, so the log decides
FAILURE = re.compile(r"error|failed|timestep too small|singular matrix", re.IGNORECASE)
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class Failed(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failed(f"{name} is not set; run this through signoff sim with studies/energy_budget/senseamp.toml")
    return value


def read_probes(path):
    """The probe names, lower case as ngspice keeps them, for each net of NETS."""
    probes = {net: [] for net in NETS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7 or fields[1].upper() not in probes:
            raise Failed(f"{path}:{number}: cannot read '{line}'")
        probes[fields[1].upper()].append(fields[0].lower())
    return probes


def deck(header, netlist, probes):
    title, body = DECK.read_text().split("\n", 1)
    lines = body.split("\n")
    if lines.count(".control") != 1:
        raise Failed(f"{DECK} holds {lines.count('.control')} lines '.control', expected one")
    settings = []
    for net, variable in NETS.items():
        settings.append(f"set {variable} = ( )")
        settings += [f"set {variable} = ( ${variable} {probe} )" for probe in probes[net]]
    position = lines.index(".control") + 1
    lines[position:position] = settings
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines])


def figures(log, probes):
    """The lines 'name = number' of the log, each probe's once a sense."""
    printed = [line for line in log.splitlines() if FIGURE.fullmatch(line)]
    names = [FIGURE.fullmatch(line).group(1) for line in printed]
    for name in ["sense", "energy_fj", "supply_fc", "enable_fc"] + probes["VDD"] + probes["SAE"]:
        if names.count(name) != SENSES:
            raise Failed(f"the log holds {names.count(name)} lines of {name}, expected {SENSES}")
    return printed


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    environment("SPICE_USERINIT_DIR")

    # PROBES
    probed, listed = folder / "probed.spice", folder / "probes.txt"
    result = subprocess.run(
        [str(TAYSIZE), "probes", str(netlist), "--nets", ",".join(NETS), "--out", str(probed), "--list", str(listed)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    if result.returncode != 0:
        raise Failed(result.stderr.strip() or f"bin/taysize probes exited with {result.returncode}")
    probes = read_probes(listed)

    # RUN
    (folder / "deck.sp").write_text(deck(header, probed, probes))
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
            stdin=subprocess.DEVNULL, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise Failed(f"ngspice ran over {TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise Failed(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise Failed(f"ngspice reported '{bad[0].strip()}', see {folder / 'ngspice.log'}")
    print("\n".join(figures(log, probes)))


if __name__ == "__main__":
    try:
        main()
    except (Failed, OSError) as error:
        sys.exit(f"bench.py: {error}")
