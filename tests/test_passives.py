from fosrail import cli, design, passives
from conftest import DESIGN, need

# design.py before the model's xw was counted: subcircuit width offset only
OLD_NOMINAL = {
    "rppd": {"sheet": 260.0, "end": 35e-6, "weff": 6e-9, "xw": 0.0},
    "rhigh": {"sheet": 1360.0, "end": 80e-6, "weff": -0.04e-6, "xw": 0.0},
}


def simulate(tmp_path):
    need("ngspice")
    loaded = design.load(DESIGN)
    return {row.name: row for row in passives.compare(loaded, passives.measure(loaded, tmp_path / "passives"))}


# design file against the kit

def test_every_passive_within_one_percent_at_tt(tmp_path):
    rows = simulate(tmp_path)
    assert set(rows) == {"R1", "R2", "R3", "Rg", "C", "Cgl"}
    for row in rows.values():
        assert abs(row.error) <= passives.LIMIT, row


def test_old_width_offset_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(design, "RESISTOR_NOMINAL", OLD_NOMINAL)
    rows = simulate(tmp_path)
    over = {row.name for row in passives.failures(rows.values())}
    assert {"R1", "R3"} <= over
    assert "Rg" in over

    # rppd just past the limit, rhigh far past it
    assert 0.011 < -rows["Rg"].error < 0.013
    assert rows["R1"].error > 0.09


def test_limit_just_past_fails():
    rows = [passives.Row("over", 1000.0, 1010.1), passives.Row("under", 1000.0, 989.9),
            passives.Row("inside", 1000.0, 1009.9)]
    assert [row.name for row in passives.failures(rows)] == ["over", "under"]


def test_passives_command(tmp_path, monkeypatch, capsys):
    need("ngspice")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["passives", "--design", str(DESIGN)]) == 0
    assert "Cgl" in capsys.readouterr().out

    monkeypatch.setattr(design, "RESISTOR_NOMINAL", OLD_NOMINAL)
    assert cli.main(["passives", "--design", str(DESIGN)]) == 1
    assert "R1, R2, R3, Rg off by more than 1%" in capsys.readouterr().err
