import os
import subprocess
import sys
from pathlib import Path

import pytest

from fosrail import klvs

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "klvs"
CELL = "stnmos_clamp"
MISMATCH_LINE = "2026-12-22 21:28:11 +0000: Memory Usage (407960K) : ERROR : Netlists don't match\n"


def fixture(name):
    return (FIXTURES / f"{CELL}_{name}.log.txt").read_bytes()


def run_folder(tmp_path, content, cell=CELL):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / f"{cell}.log").write_bytes(content)
    return folder


def test_match_passes(tmp_path):
    folder = run_folder(tmp_path, fixture("match"))
    message = klvs.check(folder, CELL)
    assert message == f"{CELL}: KLayout LVS netlists match ({folder / f'{CELL}.log'})"


def test_mismatch_fails(tmp_path):
    folder = run_folder(tmp_path, fixture("mismatch"))
    with pytest.raises(klvs.KlvsError, match="netlists don't match"):
        klvs.check(folder, CELL)


def test_both_lines_fail(tmp_path):
    text = fixture("match").decode()
    match_line = next(line for line in text.splitlines(keepends=True) if klvs.MATCH in line)
    folder = run_folder(tmp_path, text.replace(match_line, MISMATCH_LINE + match_line).encode())
    with pytest.raises(klvs.KlvsError, match="netlists don't match"):
        klvs.check(folder, CELL)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(klvs.KlvsError, match="no KLayout LVS run folder"):
        klvs.check(tmp_path / "absent", CELL)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, fixture("match"), cell="other_cell")
    with pytest.raises(klvs.KlvsError, match="no KLayout LVS log"):
        klvs.check(folder, CELL)


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"])
def test_empty_log_fails(tmp_path, content):
    folder = run_folder(tmp_path, content)
    with pytest.raises(klvs.KlvsError, match="is empty"):
        klvs.check(folder, CELL)


@pytest.mark.parametrize("keep", ["after_match", "mid_line"])
def test_cut_off_log_fails(tmp_path, keep):
    text = fixture("match").decode()
    end = text.index("LVS Total Run time")
    if keep == "after_match":
        text = text[: text.rindex("\n", 0, end) + 1]
    else:
        text = text[: end + len("LVS Total Run")]
    assert klvs.MATCH in text
    folder = run_folder(tmp_path, text.encode())
    with pytest.raises(klvs.KlvsError, match="cut off"):
        klvs.check(folder, CELL)


def test_log_of_another_cell_fails(tmp_path):
    folder = run_folder(tmp_path, fixture("match").replace(CELL.encode(), b"rail_trigger"))
    with pytest.raises(klvs.KlvsError, match="not on stnmos_clamp"):
        klvs.check(folder, CELL)


def test_log_of_two_runs_fails(tmp_path):
    folder = run_folder(tmp_path, fixture("match") + fixture("match"))
    with pytest.raises(klvs.KlvsError, match="holds 2 LVS runs"):
        klvs.check(folder, CELL)


def test_foreign_text_fails(tmp_path):
    folder = run_folder(tmp_path, b"INFO : Congratulations! Netlists match.\n")
    with pytest.raises(klvs.KlvsError, match="not a log of the kit's LVS deck"):
        klvs.check(folder, CELL)


@pytest.mark.parametrize("where", ["whole", "inside"])
def test_undecodable_log_fails(tmp_path, where):
    if where == "whole":
        content = bytes(range(128, 256)) * 4
    else:
        content = fixture("match")
        content = content[: len(content) // 2] + b"\xff\xfe\xc3" + content[len(content) // 2 :]
    folder = run_folder(tmp_path, content)
    with pytest.raises(klvs.KlvsError, match="cannot read"):
        klvs.check(folder, CELL)


def test_command_fails_on_mismatch(tmp_path):
    folder = run_folder(tmp_path, fixture("mismatch"))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "fosrail.cli", "klvs-check", str(folder), CELL],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "netlists don't match" in result.stderr
    assert result.stdout == ""
