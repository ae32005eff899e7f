import pytest

from fosrail import cli, design, detector, ramp
from conftest import DESIGN, ROOT

LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
LUT = ROOT / "build" / "lut"


@pytest.fixture(scope="module")
def predicted():
    return detector.predict(design.load(DESIGN), "ss_hot", LUT)


def figures_of(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def post(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    return figures_of(ramp.post(log, "ss_hot", DESIGN, LIMITS, LUT))


def test_errors_of_a_run(tmp_path, predicted):
    # the figures as a run prints them, with the meas tail of a max
    found = post(tmp_path, "itrig_peak_ma       =  2.000000e+01 at=  1.000000e-08\nt_on_ns = 400\n")
    assert found["itrig_err_pct"] == pytest.approx(abs(predicted.itrig_peak_ma - 20) / 20 * 100, rel=1e-5)
    assert found["t_on_err_pct"] == pytest.approx(abs(predicted.t_on_ns - 400) / 400 * 100, rel=1e-5)
    assert found["predicted_itrig_peak_ma"] == pytest.approx(predicted.itrig_peak_ma, rel=1e-5)


@pytest.mark.parametrize("text, failing", [
    (None, {"itrig_err_pct", "t_on_err_pct"}),
    ("", {"itrig_err_pct", "t_on_err_pct"}),
    ("itrig_peak_ma = 20\nt_on_ns = 0\n", {"t_on_err_pct"}),
    ("itrig_peak_ma = 0\nt_on_ns = 400\n", {"itrig_err_pct"}),
    ("itrig_peak_ma = twenty\nt_on_ns = 400\n", {"itrig_err_pct"}),
    ("Error: measure  t_fall  when(WHEN) : out of interval\nitrig_peak_ma = 20\n", {"t_on_err_pct"}),
])
def test_a_missing_zero_or_garbled_figure_gives_100(tmp_path, text, failing):
    found = post(tmp_path, text)
    for name in ("itrig_err_pct", "t_on_err_pct"):
        assert (found[name] == 100.0) == (name in failing), name


def test_post_step_reads_signoff_environment(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("itrig_peak_ma = 20\nt_on_ns = 400\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.chdir(ROOT)
    assert cli.main(["post", "esd_ramp"]) == 0
    assert "itrig_err_pct = " in capsys.readouterr().out


def test_post_step_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["post", "esd_ramp"]) == 1


def test_post_step_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(Exception, match="unknown corner"):
        ramp.post(tmp_path / "run.log", "nocorner", DESIGN, LIMITS, LUT)


def test_predict_prints_every_corner(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["predict", "rail_clamp"]) == 0
    lines = capsys.readouterr().out.split("\n\n")[0].splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold"]


def stand_in(tmp_path, ipk, rows, extra=()):
    """fosrail bench esd_ramp on stand-in cells that drive ipk into TRIG and decay over 600 ns, judging the
    given rows as 'tool:' rows."""
    cells = tmp_path / "cells.spice"
    cells.write_text(f".param ipk={ipk:g} tau=600n trise=1n\n.include {ROOT / 'tests' / 'cases' / 'trigger_source.spice'}\n")
    pending = tmp_path / "pending"
    pending.write_text("".join(f"rail_clamp:spec:{row}   tool: a case of the test\n" for row in rows))
    return cli.main(["bench", "esd_ramp", "--netlist", str(cells), "--pending", str(pending),
                     "--out", str(tmp_path / "runs"), "--jobs", "3", *extra])


def test_stand_in_passes_a_strong_trigger(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    # 30 mA falling through 10 mA after 600 ns x ln 3 = 659 ns
    assert stand_in(tmp_path, 30e-3, ["trigger_current", "on_time"]) == 0
    assert "trigger_current" in capsys.readouterr().out


def test_stand_in_fails_a_weak_trigger_on_its_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert stand_in(tmp_path, 19.9e-3, ["trigger_current", "on_time"]) == 1
    captured = capsys.readouterr()
    assert "esd_ramp misses trigger_current" in captured.err and "misses on_time" not in captured.err
    assert "itrig_peak_ma = 19.9 mA, not at least 20" in captured.out


def test_stand_in_keeps_an_open_row_open_and_fails_once_it_is_met(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert stand_in(tmp_path, 19.9e-3, ["trigger_current"], ["--open", "trigger_current"]) == 0
    assert stand_in(tmp_path, 30e-3, ["trigger_current"], ["--open", "trigger_current"]) == 1
