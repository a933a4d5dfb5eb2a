import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, require_tool, run_taysize

CASES = ROOT / "tests/cases/wiring"


def wiring(*arguments):
    return run_taysize("wiring", *arguments, timeout=60)


def tables(text):
    """The rows of each section of the wiring report, and the total in fF."""
    sections, name = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:]
            sections[name] = []
        elif name and line.startswith("| ") and not line.startswith("| ---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if cells[-1] != "capacitance (fF)":
                sections[name].append(tuple(cells))
    total = re.search(r"^The total wiring is ([0-9.]+) fF\.$", text, re.M)
    assert total, text
    return sections, float(total[1])


def report(case):
    result = wiring(str(CASES / case))
    assert result.returncode == 0, result.stderr
    return tables(result.stdout)


# SUMS
def test_both_orders_of_a_pair_add_up():
    sections, total = report("pairs.spice")
    assert sections["By net pair"] == [
        ("a", "b", "2", "3.000"),
        ("a", "c", "1", "0.500"),
        ("b", "c", "2", "0.375"),
    ]
    assert sections["By net"] == [("a", "3", "3.500"), ("b", "4", "3.375"), ("c", "3", "0.875")]
    assert total == 3.875


@pytest.mark.parametrize("case", ["rank_larger_first.spice", "rank_larger_last.spice"])
def test_larger_ranks_first_in_either_order(case):
    sections, total = report(case)
    assert sections["By net pair"] == [
        ("y", "z", "1", "3.000"),
        ("a", "b", "1", "1.000"),
        ("b", "z", "1", "0.500"),
    ]
    assert sections["By net"] == [("z", "2", "3.500"), ("y", "1", "3.000"), ("b", "2", "1.500"), ("a", "1", "1.000")]
    assert total == 4.5


@pytest.mark.parametrize(
    "other, value",
    [
        ("n2", "0.443"),   # 4.426e-16
        ("n3", "0.440"),   # 0.44f
        ("n4", "0.440"),   # 440a
        ("n5", "1.200"),   # 1.2fF
        ("n6", "2.000"),   # 0.002P
        ("n7", "3.000"),   # 3e-6N
        ("n8", "4.000"),   # 4e-9u
        ("n9", "5.000"),   # 5e-12M, milli
        ("n10", "6.000"),  # 6e-21Meg
        ("n11", "7.000"),  # 7e-21megF
        ("n12", "0.500"),  # .5F
        ("n13", "0.800"),  # 800AF
        ("n14", "2.000"),  # 2e-3pF
    ],
)
def test_each_suffix_form(other, value):
    sections, _ = report("suffixes.spice")
    assert ("n1", other, "1", value) in sections["By net pair"]


def test_suffix_sums():
    sections, total = report("suffixes.spice")
    nets = {row[0]: row[2] for row in sections["By net"]}
    assert nets["n1"] == "32.823"
    assert nets["n2"] == "1.443"  # 0.4426 to n1 and 1.e-15 to n3
    assert total == 33.823


def test_capacitor_on_one_net_is_listed_apart():
    sections, total = report("same_net.spice")
    assert sections["By net pair"] == [("a", "b", "1", "2.000")]
    assert sections["Both ends on one net"] == [("C2", "a", "1.000"), ("C3", "b", "0.500")]
    assert total == 2.0


def test_continuation_lines_are_joined():
    sections, total = report("continued.spice")
    assert sections["By net pair"] == [("a", "b", "1", "2.000"), ("b", "c", "1", "0.500")]
    assert total == 2.5


def test_report_file(tmp_path):
    target = tmp_path / "wiring.md"
    result = wiring(str(CASES / "pairs.spice"), "--out", str(target))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"wrote {target}\n"
    assert target.read_text() == wiring(str(CASES / "pairs.spice")).stdout
    assert target.read_text().startswith("# Wiring of ")


# INPUTS THAT FAIL
@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_value.spice", "garbled_value.spice:4: cannot read the value '1.2.3f' of capacitor C2"),
        ("unknown_suffix.spice", "unknown_suffix.spice:4: cannot read the value '3k'"),
        ("no_suffix_unit.spice", "no_suffix_unit.spice:4: cannot read the value '2e-15x'"),
        ("mil.spice", "mil.spice:3: cannot read the value '1mil'"),
        ("parameter.spice", "parameter.spice:4: cannot read the value '{cwire}'"),
        ("negative.spice", "negative.spice:3: cannot read the value '-1f'"),
        ("continued_garbled.spice", "continued_garbled.spice:4: cannot read the value '2ff.'"),
        ("too_few.spice", "too_few.spice:4: capacitor C2 has 3 fields"),
        ("too_many.spice", "too_many.spice:4: capacitor C2 has 5 fields"),
        ("continued_first.spice", "continued_first.spice:1: a continuation line with no line before it"),
        ("no_subckt.spice", "no_subckt.spice:2: capacitor C1 comes before any .subckt"),
        ("outside.spice", "outside.spice:5: capacitor C2 lies after .ends"),
        ("two_subckts.spice", "two_subckts.spice:5: a second .subckt"),
        ("no_ends.spice", "no_ends.spice: .subckt open has no .ends"),
        ("empty.spice", "empty.spice: no .subckt"),
        ("no_capacitor.spice", "no_capacitor.spice: no capacitor in .subckt bare"),
        ("absent.spice", "absent.spice is not a readable file"),
    ],
)
def test_unreadable_netlist_fails(case, message):
    result = wiring(str(CASES / case))
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "arguments, message",
    [
        ([], "give the netlist first"),
        (["NETLIST", "--scale", "x,y=2"], "--scale needs --out"),
        (["NETLIST", "--scale", "x,y=-0.001", "--out", "OUT"], "needs a factor of 0 or more"),
        (["NETLIST", "--scale", "x,y=two", "--out", "OUT"], "is not NET,NET=FACTOR"),
        (["NETLIST", "--scale", "x,y", "--out", "OUT"], "is not NET,NET=FACTOR"),
        (["NETLIST", "--scale", "x,,y=1", "--out", "OUT"], "empty or spaced net name"),
        (["NETLIST", "--scale", "x=1", "--scale", "y=1", "--out", "OUT"], "--scale given twice"),
        (["NETLIST", "--scale", "x,nowhere=2", "--out", "OUT"], "no capacitor on nowhere"),
        (["NETLIST", "--scale", "x=2", "--out", "NETLIST"], "--out would replace the netlist itself"),
        (["NETLIST", "--depth", "2"], "unknown argument '--depth'"),
        (["NETLIST", "--out"], "--out needs a value"),
    ],
)
def test_bad_arguments_fail(tmp_path, arguments, message):
    netlist, out = str(CASES / "scale.spice"), str(tmp_path / "out.spice")
    arguments = [netlist if word == "NETLIST" else out if word == "OUT" else word for word in arguments]
    result = wiring(*arguments)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "out.spice").exists()


# SCALED COPIES
SCALED = {
    "Cw1": ("VSS", "x", 5.4494e-16),
    "Cw2": ("inp", "x", 3.77944e-15),
    "Cw4": ("y", "X", 1.3397e-16),
    "Cw5": ("ln", "Y", 0.5e-15),
}


def scaled_copy(tmp_path, factor, nets="x,Y"):
    target = tmp_path / f"scaled_{factor}.spice"
    result = wiring(str(CASES / "scale.spice"), "--scale", f"{nets}={factor}", "--out", str(target))
    assert result.returncode == 0, result.stderr
    return target, result.stdout


@pytest.mark.parametrize("factor", ["0", "1", "2"])
def test_scaled_copy(tmp_path, factor):
    target, message = scaled_copy(tmp_path, factor)
    assert f"with 4 capacitors on x, Y" in message
    source = (CASES / "scale.spice").read_text().splitlines()
    copy = target.read_text().splitlines()
    # the capacitors on x and y go, and every other line stays byte for byte
    untouched = [line for line in source if line.split()[:1] not in (["Cw1"], ["Cw2"], ["Cw4"], ["Cw5"], ["+"])]
    assert [line for line in copy if line.split()[0] not in SCALED] == untouched
    written = {line.split()[0]: line.split()[1:] for line in copy if line.split()[0] in SCALED}
    if float(factor) == 0:
        assert written == {}
        return
    assert sorted(written) == sorted(SCALED)
    for name, (a, b, farads) in SCALED.items():
        assert written[name][:2] == [a, b]
        assert float(written[name][2]) == pytest.approx(farads * float(factor), rel=1e-6)


@pytest.mark.parametrize("factor, total", [("0", 4.305), ("1", 9.263), ("2", 14.222)])
def test_scaled_copy_reads_back(tmp_path, factor, total):
    target, _ = scaled_copy(tmp_path, factor)
    result = wiring(str(target))
    assert result.returncode == 0, result.stderr
    assert tables(result.stdout)[1] == total


def test_scaled_copy_keeps_an_untouched_file(tmp_path):
    target, _ = scaled_copy(tmp_path, "3", nets="BL")
    source = (CASES / "scale.spice").read_text()
    assert target.read_text() == source.replace("Cw0 BL inp 4.426e-16", "Cw0 BL inp 1.3278e-15")


# SECOND ROUTE
def test_net_total_matches_ngspice(tmp_path, ngspice):
    """The capacitors alone, n1 driven at 1 MHz and every other net held at 0 V by a source."""
    lines = [line for line in (CASES / "suffixes.spice").read_text().splitlines() if line[:1] in "Cc"]
    nets = sorted({node.lower() for line in lines for node in line.split()[1:3]} - {"n1"})
    frequency = 1e6
    deck = [
        "* capacitance of n1",
        "Vdrive n1 0 dc 0 ac 1",
        *(f"Vhold_{net} {net} 0 dc 0" for net in nets),
        *lines,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let farads = -imag(i(vdrive))/(2*pi*{frequency:g})",
        "echo \"n1_farads = $&farads\"",
        ".endc",
        ".end",
        "",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    run = subprocess.run(
        [ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
        env=dict(os.environ, SPICE_ASCIIRAWFILE="1"),
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"(?i)error|warning", log), log
    found = re.findall(r"^n1_farads = (\S+)$", log, re.M)
    assert len(found) == 1, log
    simulated = float(found[0]) * 1e15

    sections, _ = report("suffixes.spice")
    parsed = float(dict((row[0], row[2]) for row in sections["By net"])["n1"])
    assert parsed == 32.823
    assert math.isclose(simulated, parsed, rel_tol=0.01), (simulated, parsed)


# ONE WIRE AGAINST THE KIT'S COEFFICIENTS
KIT_EXTRACTION = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
WIDTH_UM = 0.2
LENGTHS_UM = {"wire20": 20.0, "wire40": 40.0}
# Magic's layer, and the types and plane that its capacitance lines name
LAYERS = {"metal2": ("allm2", "metal2"), "metal4": ("allm4", "metal4")}


class MissingCoefficient(Exception):
    pass


def coefficients(text, types, plane, variant="()"):
    """The area (aF/um^2) and perimeter (aF/um) capacitance to substrate of one layer, in one variant of Magic's extraction."""
    if not re.search(r"^\s*units\s+microns\s*$", text, re.M):
        raise MissingCoefficient("the extraction section has no 'units microns', so its values are not per um")
    chosen, found = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if words[:1] == ["variants"]:
            chosen = "".join(words[1:]).split(",")
        elif len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter") and words[1:3] == [types, plane]:
            if chosen is not None and variant not in chosen and "*" not in chosen:
                continue
            if words[0] in found:
                raise MissingCoefficient(f"{words[0]} {types} {plane} is given twice for variant {variant}")
            found[words[0]] = (float(words[3]), number)
    for keyword in ("defaultareacap", "defaultperimeter"):
        if keyword not in found:
            raise MissingCoefficient(f"no {keyword} {types} {plane} for variant {variant}")
    return found["defaultareacap"], found["defaultperimeter"]


@pytest.fixture(scope="module")
def kit_extraction(pdk_root):
    path = pdk_root / KIT_EXTRACTION
    if not path.is_file():
        pytest.fail(f"the kit's extraction rules {path} are missing")
    return path.read_text()


@pytest.fixture(scope="module", params=sorted(LAYERS))
def wires(request, tmp_path_factory, pdk_root, tclsh):
    """Both wires of one layer, drawn in Magic, extracted by signoff and summed by bin/taysize wiring."""
    magic, signoff = require_tool("magic"), require_tool("signoff")
    layer = request.param
    folder = tmp_path_factory.mktemp(layer)
    for name in ("wire.toml", "wire.spice"):
        shutil.copy(CASES / name, folder / name)
    sums = {}
    for cell, length in LENGTHS_UM.items():
        env = dict(os.environ, PDK_ROOT=str(pdk_root), WIRE_CELL=cell, WIRE_LAYER=layer,
                   WIRE_WIDTH_UM=f"{WIDTH_UM:g}", WIRE_LENGTH_UM=f"{length:g}")
        drawn = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"),
             str(CASES / "wire.tcl")],
            cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
        )
        assert drawn.returncode == 0 and (folder / f"{cell}.gds").is_file(), drawn.stdout + drawn.stderr
    extracted = subprocess.run(
        [signoff, "extract", "wire.toml", "-j", "1", "--to", "extracted"],
        cwd=folder, env=dict(os.environ, PDK_ROOT=str(pdk_root)), stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120,
    )
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    for cell in LENGTHS_UM:
        result = wiring(str(folder / "extracted" / f"{cell}.spice"))
        assert result.returncode == 0, result.stderr
        sections, total = tables(result.stdout)
        # a lone wire couples to the substrate alone
        pairs = sections["By net pair"]
        assert len(pairs) == 1 and "A" in pairs[0][:2], result.stdout
        sums[cell] = total
    return layer, sums


def hand_calculation(kit_extraction, layer, length_um):
    """C = area x area coefficient + perimeter x perimeter coefficient, in fF."""
    (area_coefficient, _), (perimeter_coefficient, _) = coefficients(kit_extraction, *LAYERS[layer])
    area_um2 = WIDTH_UM * length_um
    perimeter_um = 2 * (WIDTH_UM + length_um)
    return (area_um2 * area_coefficient + perimeter_um * perimeter_coefficient) / 1000


def test_wire_matches_the_hand_calculation(wires, kit_extraction):
    # 15% holds where Magic's fringe model shields or halves the wire's two
    # 0.2 um ends (1% of the perimeter), and fails on a factor of 2
    layer, sums = wires
    for cell, length in LENGTHS_UM.items():
        expected = hand_calculation(kit_extraction, layer, length)
        assert math.isclose(sums[cell], expected, rel_tol=0.15), (layer, cell, sums[cell], expected)


def test_twice_the_length_nearly_doubles(wires, kit_extraction):
    layer, sums = wires
    ratio = sums["wire40"] / sums["wire20"]
    expected = hand_calculation(kit_extraction, layer, 40.0) / hand_calculation(kit_extraction, layer, 20.0)
    assert 1.9 < expected < 2.0
    assert math.isclose(ratio, expected, rel_tol=0.02), (layer, ratio, expected)


def test_coefficients_come_from_the_nominal_variant(kit_extraction):
    (area, area_line), (perimeter, perimeter_line) = coefficients(kit_extraction, "allm2", "metal2")
    lines = kit_extraction.splitlines()
    assert lines[area_line - 1].split() == ["defaultareacap", "allm2", "metal2", f"{area:.3f}"]
    assert lines[perimeter_line - 1].split() == ["defaultperimeter", "allm2", "metal2", f"{perimeter:.3f}"]
    for line in (area_line, perimeter_line):
        last = [text for text in lines[:line] if text.startswith("variants")][-1]
        assert last.split() == ["variants", "()"]
    # the corner variants give other values for the same lines
    (corner_area, _), (corner_perimeter, _) = coefficients(kit_extraction, "allm2", "metal2", "(hrhc)")
    assert (corner_area, corner_perimeter) != (area, perimeter)


@pytest.mark.parametrize(
    "pattern, message",
    [
        (r"^\s*defaultareacap\s+allm2\s+metal2\s.*\n", "no defaultareacap allm2 metal2 for variant ()"),
        (r"^\s*defaultperimeter\s+allm2\s+metal2\s.*\n", "no defaultperimeter allm2 metal2 for variant ()"),
        (r"^\s*units\s+microns\s*\n", "no 'units microns'"),
    ],
    ids=["area", "perimeter", "units"],
)
def test_coefficient_reader_fails_on_a_missing_line(kit_extraction, pattern, message):
    # the first match lies in the nominal variant; the corner variants keep theirs
    copy, count = re.subn(pattern, "", kit_extraction, count=1, flags=re.M)
    assert count == 1
    with pytest.raises(MissingCoefficient) as raised:
        coefficients(copy, "allm2", "metal2")
    assert message in str(raised.value)
