import subprocess

import pytest


# NETLIST
def test_sized_pair_netlists(size_schematic, tmp_path):
    built = tmp_path / "pair.spice"
    result = size_schematic("tests/cases/pair.sch", "tests/cases/pair.sizes", built)
    assert result.returncode == 0, result.stdout + result.stderr
    devices = [line.split() for line in built.read_text().splitlines() if line.startswith("X")]
    assert [device[0] for device in devices] == ["XMNIN_L", "XMNIN_R"]
    for device in devices:
        assert device[-4:] == ["w=2.00u", "l=0.50u", "ng=2", "m=1"], " ".join(device)


@pytest.mark.parametrize(
    "schematic, sizes, says",
    [
        ("pair.sch", "pair_garbled.sizes",
         "pair_garbled.sizes:3: expected 'instance kind finger_width_um fingers length_um'"),
        ("pair.sch", "pair_unknown.sizes", "pair_unknown.sizes:4: instance MNGHOST is missing in the schematic"),
        ("pair.sch", "pair_unsized.sizes", "pair_unsized.sizes: device MNIN_R of the schematic has no sizes line"),
        ("pair.sch", "pair_off_grid.sizes", "pair_off_grid.sizes:2: finger width 1.005 um is off the 10 nm grid"),
        ("pair.sch", "pair_kind.sizes",
         "pair_kind.sizes:3: MNIN_R is sg13g2_pr/sg13_lv_nmos.sym in the schematic, not pmos"),
        ("pair_missing_symbol.sch", "pair.sizes", "sg13_lv_nmos_nokit.sym of MNIN_R is missing"),
    ],
)
def test_bad_input_fails(size_schematic, tmp_path, schematic, sizes, says):
    built = tmp_path / "pair.spice"
    result = size_schematic(f"tests/cases/{schematic}", f"tests/cases/{sizes}", built)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert says in output, output
    assert not built.exists(), "a netlist was written from bad input"


# SPICE START-UP
def test_spiceinit_loads_the_kit(root, pdk_root, ngspice, tool_env, tmp_path):
    deck = tmp_path / "nmos.sp"
    deck.write_text(
        "one nmos through the project's .spiceinit\n"
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        "vd d 0 1.2\nvg g 0 1.2\n"
        "x1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
        ".control\nop\nprint -i(vd)\necho threads = $num_threads\n.endc\n.end\n"
    )
    # Another kit in PDK must not matter
    env = dict(tool_env, PDK="nokit")
    result = subprocess.run(
        [ngspice, "-b", str(deck)], cwd=root, env=env, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "threads = 1" in output, output
    current = [line for line in output.splitlines() if line.strip().startswith("-i(vd)")]
    assert current, output
    assert float(current[0].split("=")[1]) > 1e-5, current[0]
