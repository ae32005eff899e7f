import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "rail_clamp.toml"
# the first cut, entered by hand before the sizing wrote the design file, for tests that hold its numbers
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.toml"
LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
# the cells as the last sign-off run extracted them with resistance, which its rows were judged on
SIGNOFF_NETLISTS = ROOT / "build" / "signoff" / "rail_clamp" / "netlists"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def kit_environment(folder):
    """Environment for the kit's tools, with a HOME in folder that holds .xschem."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(KLAYOUT_PATH), HOME=str(home))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


@pytest.fixture(scope="session")
def listed():
    """The corners of the specification by name."""
    from fosrail import corners
    return corners.load(LIMITS)[1]


@pytest.fixture
def kit_env(tmp_path):
    return kit_environment(tmp_path)


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def build_layout(folder, env, design=DESIGN, cell="stnmos_clamp"):
    """Draws one cell with the layout scripts into folder, as the build does; returns the run and the GDS."""
    need("klayout")
    out = folder / f"{cell}.gds"
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout" / "build.py"), "-rd", f"cell={cell}",
         "-rd", f"design={design}", "-rd", f"out={out}"],
        env=env, capture_output=True, text=True, timeout=300)
    return result, out


def design_text(**changes):
    """The first cut's design file with some lines replaced, for cases written at test time."""
    text = FIRST_CUT.read_text()
    for old, new in changes.items():
        assert old in text, old
        text = text.replace(old, new, 1)
    return text


def netlist(sheet, folder, top_is_subckt=True):
    """Netlist one committed sheet with xschem into folder, as the build does."""
    need("xschem")
    name = sheet.with_suffix(".spice").name
    settings = f"set top_is_subckt {int(top_is_subckt)}; set undo_type memory; set lvs_netlist 0"
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", settings, "-o", str(folder), "-N", name, str(sheet)],
        cwd=folder, env=kit_environment(folder), check=True, capture_output=True, timeout=120)
    return folder / name
