import pytest

from fosrail import cli, design, passives, spice
from conftest import DESIGN, ROOT, need

CASES = ROOT / "tests" / "cases"

# design.py before the model's xw was counted: subcircuit width offset only
OLD_NOMINAL = {
    "rppd": {"sheet": 260.0, "end": 35e-6, "weff": 6e-9, "xw": 0.0},
    "rhigh": {"sheet": 1360.0, "end": 80e-6, "weff": -0.04e-6, "xw": 0.0},
}


def run_case(name, tmp_path, figures=(), timeout=30):
    need("ngspice")
    return spice.run((CASES / name).read_text(), tmp_path / "run", figures, timeout)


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
    assert "R1, R3, Rg off by more than 1%" in capsys.readouterr().err


# runner

def test_runner_returns_figures(tmp_path):
    assert run_case("one_figure.sp", tmp_path, ["r1"]) == {"r1": pytest.approx(1000.0)}


def test_runner_sets_pdk_whatever_the_shell_has(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert run_case("one_figure.sp", tmp_path, ["r1"]) == {"r1": pytest.approx(1000.0)}


def test_transient_operating_point_fallback_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="fell back to a transient operating point"):
        run_case("transient_op_fallback.sp", tmp_path)


def test_same_deck_without_the_fallback_passes(tmp_path):
    text = (CASES / "transient_op_fallback.sp").read_text().replace(" gminsteps=0 srcsteps=0 noopiter", "")
    figures = spice.run(text, tmp_path / "run", ["v_c"], 30)
    assert 0 < figures["v_c"] < 0.1


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="1.2.3"):
        run_case("garbled_figure.sp", tmp_path)


def test_measure_lines_give_their_result():
    text = ("ion                 =  4.083431e-11 at=  4.000000e-08\n"
            "iavg = 2.5e-06 from= 1.0e-09 to= 5.0e-06\n")
    assert spice.parse_figures(text) == {"ion": pytest.approx(4.083431e-11), "iavg": pytest.approx(2.5e-06)}


@pytest.mark.parametrize("line", ["r1 = nan", "r1 = 1e3 ohm", "r1 = 1e-12,0.0", "r1 = 1e3 at= soon",
                                  "r1 = 1e3 at=", "r1 = 1e3 by= 4e-08"])
def test_figure_line_without_one_number_fails(line):
    with pytest.raises(spice.SpiceError, match="figure line"):
        spice.parse_figures(f"r0 = 1.0\n{line}\n")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="did not print r2"):
        run_case("one_figure.sp", tmp_path, ["r1", "r2"])


def test_deck_without_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no figure"):
        run_case("silent_deck.sp", tmp_path)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        run_case("unknown_model.sp", tmp_path, ["id"])


def test_error_line_with_zero_exit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exit code 0, 'Error"):
        run_case("absent_vector.sp", tmp_path, ["r1"])


def test_time_out_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="time-out"):
        run_case("endless_loop.sp", tmp_path, timeout=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run((CASES / "one_figure.sp").read_text(), tmp_path / "run", ["r1"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="spiceinit is missing"):
        run_case("one_figure.sp", tmp_path, ["r1"])


# corners

def test_corner_lines():
    assert spice.corner_lines("ss", "wcs", "bcs") == [
        ".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss",
        ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_bcs", ".lib cornerDIO.lib dio_ss"]


def test_mixed_corners_take_the_typical_diodes():
    assert spice.corner_lines("sf")[-1] == ".lib cornerDIO.lib dio_tt"
    assert spice.corner_lines("fs")[-1] == ".lib cornerDIO.lib dio_tt"


@pytest.mark.parametrize("corner", [{"mos": "nokit"}, {"res": "nokit"}, {"cap": "nokit"}, {"res": "tt"}])
def test_unknown_corner_fails(corner):
    with pytest.raises(spice.SpiceError, match="unknown .* corner"):
        spice.corner_lines(**corner)
