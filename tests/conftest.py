import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib/taysize"
TAYSIZE = ROOT / "bin/taysize"


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def pdk_root():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (path / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"the kit ihp-sg13g2 is not under PDK_ROOT={path}")
    return path


@pytest.fixture(scope="session")
def ngspice():
    return require_tool("ngspice")


@pytest.fixture(scope="session")
def xschem():
    return require_tool("xschem")


@pytest.fixture(scope="session")
def tool_env(pdk_root):
    # The machine's PDK names another kit, and xschem fails without ~/.xschem
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    if not env.get("HOME"):
        env["HOME"] = str(ROOT / "build" / "home")
    (Path(env["HOME"]) / ".xschem").mkdir(parents=True, exist_ok=True)
    return env


@pytest.fixture(scope="session")
def size_schematic(root, pdk_root, xschem, tool_env):
    """Runs lib/taysize/schematic.tcl as the Makefile does, from the root."""

    def run(schematic, sizes, netlist, mode="netlist"):
        script = (
            "set undo_type memory; array set taysize {"
            f"mode {mode} schematic {schematic} sizes {sizes} netlist {netlist}}}"
        )
        command = [
            xschem, "-r", "-q", "-x", "-s",
            "--rcfile", str(pdk_root / "ihp-sg13g2/libs.tech/xschem/xschemrc"),
            "--tcl", script,
            "--script", "lib/taysize/schematic.tcl",
        ]
        return subprocess.run(
            command, cwd=root, env=tool_env, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=120,
        )

    return run


@pytest.fixture(scope="session")
def tclsh():
    return require_tool("tclsh")


def run_tcl(tclsh, parts, body, env=None, timeout=300):
    """Runs body after sourcing the named parts of lib/taysize; an error prints 'error: ...' and exits 1."""
    script = "".join(f"source {LIBRARY / part}.tcl\n" for part in parts)
    script += "if {[catch {\n" + body + "\n} message]} {puts \"error: $message\"; exit 1}\n"
    return subprocess.run(
        [tclsh], input=script, capture_output=True, text=True, timeout=timeout, env=env, cwd=ROOT
    )


def run_taysize(*arguments, env=None, timeout=300):
    return subprocess.run(
        [str(TAYSIZE), *arguments], capture_output=True, text=True, timeout=timeout,
        stdin=subprocess.DEVNULL, cwd=ROOT, env=env,
    )


def sizes_read(path):
    """Reads a sizes file with lib/taysize/sizes.tcl: (key -> fields, None), or (None, its error message)."""
    body = f"""
        dict for {{key size}} [taysize::sizes::read {{{path}}}] {{
            puts [list $key {{*}}$size]
        }}
    """
    result = run_tcl(require_tool("tclsh"), ["sizes"], body, timeout=30)
    if result.returncode != 0:
        assert result.stdout.startswith("error: "), result.stdout + result.stderr
        return None, result.stdout[len("error: "):].strip()
    sizes = {}
    for line in result.stdout.splitlines():
        key, *fields = line.split()
        sizes[key] = dict(zip(fields[0::2], fields[1::2]))
    return sizes, None


def read_sizes(path):
    """Instance -> (kind, finger width, fingers, length) as text."""
    sizes, message = sizes_read(path)
    assert message is None, message
    return {size["name"]: (size["kind"], size["fw"], size["nf"], size["l"]) for size in sizes.values()}
