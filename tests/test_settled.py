"""The post steps refuse a run whose operating point fell back to a transient one, which ngspice 45 reports
as success and signoff only notes."""

import pytest

from fosrail import cli
from conftest import ROOT

SETTLED = "Note: Starting dynamic gmin stepping\nNote: True gmin stepping completed\nstress_hv_v = 2.5\n"
FELL_BACK = ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished "
             "successfully\nstress_hv_v = 2.5\n")


def post(tmp_path, monkeypatch, bench, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.chdir(ROOT)
    return cli.main(["post", bench])


@pytest.mark.parametrize("bench", ["power_on", "power_on_high_first", "standby"])
def test_a_settled_run_passes(tmp_path, monkeypatch, capsys, bench):
    assert post(tmp_path, monkeypatch, bench, SETTLED) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench", ["power_on", "power_on_high_first", "standby", "bounce", "esd_ramp"])
@pytest.mark.parametrize("text, said", [(FELL_BACK, "fell back to a transient operating point"),
                                        (None, "missing or empty"), ("", "missing or empty")])
def test_a_fallback_or_a_missing_log_fails(tmp_path, monkeypatch, capsys, bench, text, said):
    assert post(tmp_path, monkeypatch, bench, text) == 1
    assert said in capsys.readouterr().err
