import importlib.util
import subprocess
import sys

import pytest

from fosrail import corners, spice
from conftest import ROOT, design_text, need

RUN = [sys.executable, str(ROOT / "studies" / "run.py")]


def study_runner():
    spec = importlib.util.spec_from_file_location("study_run", ROOT / "studies" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_without_deck_fails(tmp_path):
    result = subprocess.run(RUN + [str(tmp_path / "absent.sp")], capture_output=True, text=True)
    assert result.returncode != 0 and "no deck" in result.stderr


def test_study_decks_take_the_corner_lines_from_the_one_writer():
    runner = study_runner()
    corner = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")[1]["sf_cold"]
    libs = "\n".join(spice.corner_lines(corner.process, corner.res, corner.cap))
    for deck in sorted((ROOT / "studies").glob("*.sp")):
        text = runner.fill(deck.read_text(), corner)
        assert libs in text and ".lib cornerDIO.lib dio_tt" in text, deck.name
        assert ".lib" not in text.replace(libs, "") and "@" not in text and ".temp -40\n" in text, deck.name
    with pytest.raises(runner.StudyError, match="@MOS@ has no value"):
        runner.fill(".lib cornerMOShv.lib mos_@MOS@\n", corner)


def test_study_at_unknown_corner_fails():
    deck = ROOT / "studies" / "por_threshold.sp"
    result = subprocess.run(RUN + [str(deck), "ss_warm"], capture_output=True, text=True)
    assert result.returncode != 0 and "unknown corner ss_warm" in result.stderr


def test_study_whose_deck_ngspice_refuses_fails(kit_env):
    need("ngspice")
    result = subprocess.run(RUN + [str(ROOT / "tests" / "cases" / "broken_deck.sp"), "tt"],
                            capture_output=True, text=True, env=kit_env, timeout=300)
    assert result.returncode != 0 and "failed" in result.stderr


def test_strip_layers_without_source_fails(tmp_path, kit_env):
    need("klayout")
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "scripts" / "strip_layers.py"), "-rd", f"src={tmp_path / 'absent.gds'}",
         "-rd", f"dst={tmp_path / 'out.gds'}", "-rd", "drop=60/0"],
        capture_output=True, text=True, env=kit_env, timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_schematic_command_without_design_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "fosrail.cli", "schematic", "rail_clamp", "--design", str(tmp_path / "absent.toml"),
         "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "not found" in result.stderr


def test_schematic_command_with_unknown_kit_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(design_text(**{'kit = "ihp-sg13g2"': 'kit = "nokit"'}))
    result = subprocess.run(
        [sys.executable, "-m", "fosrail.cli", "schematic", "rail_clamp", "--design", str(path), "--out", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "nokit" in result.stderr


def test_study_that_prints_no_figure_fails(kit_env):
    need("ngspice")
    result = subprocess.run(RUN + [str(ROOT / "tests" / "cases" / "silent_deck.sp"), "tt"],
                            capture_output=True, text=True, env=kit_env, timeout=300)
    assert result.returncode != 0 and "printed no figure" in result.stderr
