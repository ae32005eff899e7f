import importlib.util
import os
import shutil
import subprocess

import pytest

from fosrail import antenna
from conftest import KLAYOUT_PATH, ROOT

spec = importlib.util.spec_from_file_location("antenna_cases", ROOT / "tests" / "cases" / "antenna_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

DECK = KLAYOUT_PATH / "tech" / "drc" / "run_drc.py"
KIT_PYTHON = os.environ.get("KIT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
# Ant.b: Metal1 area over gate area for a gate without a protection diode
LIMIT = 200


def run_deck(folder, plate_um2):
    gds = cases.draw(folder / f"{cases.CELL}.gds", plate_um2)
    run_dir = folder / "run"
    subprocess.run([KIT_PYTHON, str(DECK), f"--path={gds}", f"--topcell={cases.CELL}", f"--run_dir={run_dir}",
                    "--antenna_only"], env=dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(KLAYOUT_PATH)),
                   capture_output=True, text=True, timeout=600)
    return run_dir


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The kit's deck on a plate just under and just over its ratio."""
    made = {}
    for name, ratio in (("under", LIMIT - 1), ("over", LIMIT + 1)):
        made[name] = run_deck(tmp_path_factory.mktemp(name), ratio * cases.GATE_UM2)
    return made


def test_a_plate_just_under_the_ratio_passes(runs):
    assert "no antenna violation, 31 rules" in antenna.check(runs["under"], cases.CELL)


def test_a_plate_just_over_the_ratio_fails(runs):
    with pytest.raises(antenna.AntennaError, match=r"7 antenna violations \(1 Ant.b_Metal1, 1 Ant.b_Metal2"):
        antenna.check(runs["over"], cases.CELL)


def copied(runs, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(runs["under"], folder)
    return folder, next(folder.glob("*_antenna.lyrdb"))


def test_a_report_cut_short_fails(runs, tmp_path):
    folder, report = copied(runs, tmp_path)
    text = report.read_text()
    report.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="cut or garbled"):
        antenna.check(folder, cases.CELL)


def test_a_report_cut_before_its_items_fails(runs, tmp_path):
    folder, report = copied(runs, tmp_path)
    text = report.read_text()
    report.write_text(text[: text.index(" <items>")] + "</report-database>\n")
    with pytest.raises(antenna.AntennaError, match="cut before its items"):
        antenna.check(folder, cases.CELL)


def test_a_garbled_report_fails(runs, tmp_path):
    folder, report = copied(runs, tmp_path)
    report.write_text("Ant.a 0\nAnt.b 0\n")
    with pytest.raises(antenna.AntennaError, match="cut or garbled"):
        antenna.check(folder, cases.CELL)


def test_a_report_without_one_rule_fails(runs, tmp_path):
    folder, report = copied(runs, tmp_path)
    text = report.read_text()
    start = text.index("  <category>\n   <name>Ant.h</name>")
    end = text.index("</category>", start) + len("</category>\n")
    report.write_text(text[:start] + text[end:])
    with pytest.raises(antenna.AntennaError, match="lacks the rules Ant.h"):
        antenna.check(folder, cases.CELL)


def test_a_report_of_another_cell_fails(runs):
    with pytest.raises(antenna.AntennaError, match="not on esd_detector"):
        antenna.check(runs["under"], "esd_detector")


def test_a_missing_report_or_folder_fails(runs, tmp_path):
    with pytest.raises(antenna.AntennaError, match="no antenna run folder"):
        antenna.check(tmp_path / "absent", cases.CELL)
    folder, report = copied(runs, tmp_path)
    report.unlink()
    with pytest.raises(antenna.AntennaError, match="0 antenna reports"):
        antenna.check(folder, cases.CELL)
    shutil.copy(next(runs["under"].glob("*_antenna.lyrdb")), folder / "a_antenna.lyrdb")
    shutil.copy(next(runs["under"].glob("*_antenna.lyrdb")), folder / "b_antenna.lyrdb")
    with pytest.raises(antenna.AntennaError, match="2 antenna reports"):
        antenna.check(folder, cases.CELL)
