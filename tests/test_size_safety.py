"""A failed sizing keeps the last good design file, and inputs outside the kit fail before any search."""

from pathlib import Path
from types import SimpleNamespace

import pytest

from fosrail import cli, size

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "design" / "rail_clamp.inputs.toml"
DESIGN = ROOT / "design" / "rail_clamp.toml"


def inputs_with(tmp_path, old, new):
    text = INPUTS.read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new, 1).replace('limits = "signoff/', f'limits = "{ROOT}/signoff/'))
    return path


def test_a_divider_under_the_kits_least_length_fails_before_the_search(tmp_path):
    """At 5 kOhm the divider's R2 would be 400 ohm of rhigh, 0.025 um long against the kit's 0.5 um."""
    with pytest.raises(size.SizingError, match=r"R2 of 400 ohm .* under the kit's least length"):
        size.load_inputs(inputs_with(tmp_path, "least_ohms = 51e3", "least_ohms = 5e3"))


def test_the_least_r1_under_the_kits_least_length_fails(tmp_path):
    with pytest.raises(size.SizingError, match=r"R1 of 400 ohm .* under the kit's least length"):
        size.load_inputs(inputs_with(tmp_path, "least_ohms = 20e3", "least_ohms = 400"))


def test_the_committed_inputs_are_within_the_kit():
    size.load_inputs(INPUTS)


@pytest.fixture
def sizing(tmp_path, monkeypatch):
    """fosrail size with the search and the closing runs stood in for: the search gives the committed design
    with Mp1 10 um wider, and the closing runs give what the test sets."""
    design = tmp_path / "rail_clamp.toml"
    design.write_text(DESIGN.read_text())
    candidate_text = DESIGN.read_text().replace("w_um = 130\n", "w_um = 140\n", 1)
    assert candidate_text != DESIGN.read_text()
    found = {"closing": []}

    monkeypatch.setattr(size, "size", lambda *args, **kwargs: SimpleNamespace(rounds=1, seconds=0.0, predictions={},
                                                                              areas={}))
    monkeypatch.setattr(size, "design_text", lambda *args: candidate_text)
    monkeypatch.setattr(cli.detector, "table", lambda rows: "")

    def closing(inputs, design_path, **kwargs):
        found["judged"] = Path(design_path)
        return found["closing"], {}

    monkeypatch.setattr(size, "closing_runs", closing)
    argv = ["size", "rail_clamp", "--inputs", str(INPUTS), "--design", str(design), "--out-dir", str(tmp_path / "run")]
    return SimpleNamespace(design=design, candidate_text=candidate_text, found=found, argv=argv,
                           candidate=tmp_path / "run" / "candidate.toml")


def miss():
    row = size.Row("trigger_current", "esd_ramp", "itrig_peak_ma", "min", 20.0, "mA")
    return size.Closing(row, "ss_hot", 21.0, -1.0, 23.0)


def test_a_miss_in_the_closing_runs_keeps_the_design_file_and_leaves_the_candidate(sizing, capsys):
    sizing.found["closing"] = [miss()]
    assert cli.main(sizing.argv) == 1
    assert sizing.design.read_text() == DESIGN.read_text()
    assert sizing.found["judged"] == sizing.candidate
    assert sizing.candidate.read_text() == sizing.candidate_text
    said = capsys.readouterr().err
    assert "trigger_current" in said and "ss_hot" in said and f"kept {sizing.design}" in said


def test_closing_runs_that_pass_write_the_candidate_to_the_design_file(sizing):
    met = size.Closing(miss().row, "ss_hot", 25.0, -1.0, 23.0)
    sizing.found["closing"] = [met]
    assert cli.main(sizing.argv) == 0
    assert sizing.design.read_text() == sizing.candidate_text


def test_a_candidate_that_cannot_be_drawn_is_refused_before_the_closing_runs(sizing, monkeypatch):
    text = DESIGN.read_text().replace("ohms = 142000", "ohms = 100", 1)
    assert text != DESIGN.read_text()
    monkeypatch.setattr(size, "design_text", lambda *args: text)
    assert cli.main(sizing.argv) == 1
    assert "judged" not in sizing.found
    assert sizing.design.read_text() == DESIGN.read_text()
