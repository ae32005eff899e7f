import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "rail_clamp.toml"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def kit_environment(folder):
    """Environment for the kit's tools, with a HOME in folder that holds .xschem."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(KLAYOUT_PATH), HOME=str(home))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


@pytest.fixture
def kit_env(tmp_path):
    return kit_environment(tmp_path)


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def design_text(**changes):
    """The first cut's design file with some lines replaced, for cases written at test time."""
    text = DESIGN.read_text()
    for old, new in changes.items():
        assert old in text, old
        text = text.replace(old, new, 1)
    return text
