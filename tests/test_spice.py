import os
import struct

import pytest

from fosrail import spice
from conftest import ROOT, need

CASES = ROOT / "tests" / "cases"


def run_case(name, tmp_path, figures=(), timeout=30):
    need("ngspice")
    return spice.run((CASES / name).read_text(), tmp_path / "run", figures, timeout)


@pytest.fixture
def sweep(tmp_path):
    need("ngspice")
    spice.execute((CASES / "sweep_raw.sp").read_text(), tmp_path / "run")
    return tmp_path / "run" / "sweep.raw"


# runner

def test_runner_returns_figures_and_keeps_the_log(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "stale.raw").write_text("")
    assert run_case("one_figure.sp", tmp_path, ["r1"]) == {"r1": pytest.approx(1000.0)}
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == [".spiceinit", "deck.sp", "ngspice.out"]


def test_runner_sets_pdk_whatever_the_shell_has(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert run_case("one_figure.sp", tmp_path, ["r1"]) == {"r1": pytest.approx(1000.0)}
    assert os.environ["PDK"] == "nokit"


def test_run_in_the_working_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(spice.SpiceError, match="working folder"):
        spice.execute("* nothing\n.end\n", ".")
    with pytest.raises(spice.SpiceError, match="working folder"):
        spice.execute("* nothing\n.end\n", tmp_path.parent)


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


def test_repeated_figures_keep_their_order():
    text = "ion = 1.0\nhold = 2.0\nion = 3.0\n"
    assert spice.figure_lines(text) == [("ion", 1.0), ("hold", 2.0), ("ion", 3.0)]
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse_figures(text)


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


# raw files

def test_raw_vectors_by_name(sweep):
    vectors, command = spice.read_raw(sweep, ["v(a)", "i(v1)"], 3)
    assert list(vectors["v(a)"]) == [0.0, 0.5, 1.0]
    assert vectors["i(v1)"][2] == pytest.approx(-1e-3)
    assert command.startswith("ngspice-45")


def test_missing_raw_fails(sweep):
    sweep.unlink()
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.read_raw(sweep, ["v(a)"], 3)


def test_truncated_raw_fails(sweep):
    sweep.write_bytes(sweep.read_bytes()[:-8])
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(sweep, ["v(a)"], 3)


@pytest.mark.parametrize("old, new", [(b"No. Points: 3", b"No. Points: three"), (b"\tv(a)\t", b"\t"),
                                      (b"Binary:", b"Values:"), (b"Flags", b"\xff"),
                                      (b"No. Variables: 3", b"No. Variables: 4"), (b"\t1\tv(a)", b"\t5\tv(a)"),
                                      (b"\tv(a)", b"\tv(\xe4)")])
def test_garbled_raw_fails(sweep, old, new):
    sweep.write_bytes(sweep.read_bytes().replace(old, new, 1))
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(sweep, ["v(a)"], 3)


def test_empty_raw_fails(sweep):
    sweep.write_bytes(b"")
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(sweep, ["v(a)"], 3)


def test_raw_cut_after_its_header_fails(sweep):
    data = sweep.read_bytes()
    sweep.write_bytes(data[:data.index(b"Binary:\n") + len(b"Binary:\n")])
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(sweep, ["v(a)"], 3)


def test_raw_with_bytes_after_its_values_fails(sweep):
    sweep.write_bytes(sweep.read_bytes() + bytes(8))
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(sweep, ["v(a)"], 3)


def test_raw_with_two_plots_fails(sweep):
    sweep.write_bytes(sweep.read_bytes() * 2)
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(sweep, ["v(a)"], 3)


def test_raw_time_keeps_its_sign(sweep):
    data = bytearray(sweep.read_bytes().replace(b"\tv(v-sweep)\tvoltage", b"\ttime\ttime", 1))
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start:start + 8] = struct.pack("<d", -0.25)
    sweep.write_bytes(bytes(data))
    assert list(spice.read_raw(sweep, ["time"], 3)[0]["time"]) == [-0.25, 0.5, 1.0]


def test_raw_device_vector_by_its_bare_name(sweep):
    sweep.write_bytes(sweep.read_bytes().replace(b"\ti(v1)\t", b"\ti(@v1[i])\t", 1))
    vectors, _ = spice.read_raw(sweep, ["@V1[i]", "i(@v1[i])"], 3)
    assert vectors["@V1[i]"][2] == vectors["i(@v1[i])"][2] == pytest.approx(-1e-3)


def test_raw_complex_vectors(tmp_path):
    need("ngspice")
    spice.execute((CASES / "ac_raw.sp").read_text(), tmp_path / "run")
    vectors, _ = spice.read_raw(tmp_path / "run" / "ac.raw", ["frequency", "v(out)"], 1)
    assert vectors["frequency"][0] == pytest.approx(159.1549430919)
    assert vectors["v(out)"][0] == pytest.approx(0.5 - 0.5j, abs=1e-9)


def test_raw_of_another_point_count_fails(sweep):
    with pytest.raises(spice.SpiceError, match="holds 3 points, not 4"):
        spice.read_raw(sweep, ["v(a)"], 4)
    with pytest.raises(spice.SpiceError, match="holds 3 points, not 2"):
        spice.read_raw(sweep, ["v(a)"], 2)


def test_raw_without_the_vector_fails(sweep):
    with pytest.raises(spice.SpiceError, match="no vector v\\(b\\)"):
        spice.read_raw(sweep, ["v(a)", "v(b)"], 3)


def test_raw_with_a_value_that_is_not_finite_fails(sweep):
    data = bytearray(sweep.read_bytes())
    data[-8:] = struct.pack("<d", float("nan"))
    sweep.write_bytes(bytes(data))
    assert spice.read_raw(sweep, ["v(a)"], 3)[0]["v(a)"][2] == 1.0
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_raw(sweep, ["v(a)", "i(v1)"], 3)


# corners

def test_corner_lines():
    assert spice.corner_lines("ss", "wcs", "bcs") == [
        ".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss",
        ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_bcs", ".lib cornerDIO.lib dio_ss"]


def test_mixed_corners_take_the_typical_diodes():
    assert spice.corner_lines("sf")[-1] == ".lib cornerDIO.lib dio_tt"
    assert spice.corner_lines("fs")[-1] == ".lib cornerDIO.lib dio_tt"


def test_the_bipolar_models_are_loaded_only_for_a_deck_that_names_their_corner():
    assert not any("cornerHBT" in line for line in spice.corner_lines("ss", "wcs", "wcs"))
    assert spice.corner_lines("ss", "wcs", "wcs", hbt="wcs")[-1] == ".lib cornerHBT.lib hbt_wcs"
    assert spice.corner_lines(hbt="typ", mismatch=True)[-1] == ".lib cornerHBT.lib hbt_typ_mismatch"


@pytest.mark.parametrize("corner", [{"mos": "nokit"}, {"res": "nokit"}, {"cap": "nokit"}, {"res": "tt"},
                                    {"hbt": "tt"}])
def test_unknown_corner_fails(corner):
    with pytest.raises(spice.SpiceError, match="unknown .* corner"):
        spice.corner_lines(**corner)
