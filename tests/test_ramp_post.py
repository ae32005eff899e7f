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


def bench(tmp_path, cells_text):
    """fosrail bench esd_ramp at every corner on stand-in cells."""
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text)
    return cli.main(["bench", "esd_ramp", "--netlist", str(cells), "--out", str(tmp_path / "runs"), "--jobs", "3"])


def test_bench_prints_each_corner_figures_and_judges_no_row(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    # 19.9 mA misses trigger_current, and the runner still exits 0: signoff judges the row, not this command
    cells = f".param ipk=19.9m tau=600n trise=1n\n.include {ROOT / 'tests' / 'cases' / 'trigger_source.spice'}\n"
    assert bench(tmp_path, cells) == 0
    lines = capsys.readouterr().out.splitlines()
    # the figures' table follows the line that counts the runs, after the model's table
    header = lines[next(number for number, line in enumerate(lines) if " runs of esd_ramp " in line) + 1]
    table = lines[lines.index(header) + 1:]
    assert [line.split()[0] for line in table] == ["tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold"]
    peak = header.split().index("itrig_peak_ma")
    assert [float(line.split()[peak]) for line in table] == [pytest.approx(19.9, rel=2e-3)] * 5
    assert "itrig_err_pct" in header
    assert not [line for line in lines if "miss" in line or "met" in line.split()]


def test_bench_fails_when_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert bench(tmp_path, ".subckt esd_detector VDDH VDDL VSS TRIG\nR1 VDDH nowhere\n.ends\n") == 1
    captured = capsys.readouterr()
    assert "the run of esd_ramp at tt failed" in captured.err
    assert "the run failed" in captured.out
