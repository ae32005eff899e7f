"""fosrail size por: its area model, the bounds it holds, its search and its mismatch model."""

import json
import math
import os
import statistics
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT, need
from fosrail import cli, datasheet, design, por, size, size_por

INPUTS = ROOT / "design" / "por.inputs.toml"
DESIGN = ROOT / "design" / "por.toml"
VALUES = ROOT / "build" / "signoff" / "por" / "spec" / "values.csv"
MOS_PCELLS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}


@pytest.fixture(scope="module")
def inputs():
    return size_por.load_inputs(INPUTS)


def test_the_area_model_is_within_ten_percent_of_the_kits_pcells(inputs, tmp_path):
    """The committed design's devices drawn one by one by the kit's PCells, their boxes summed."""
    need("klayout")
    loaded = design.load(DESIGN)
    requests = [{"pcell": MOS_PCELLS[mos.model], "params": {"w": f"{mos.w_um:g}u", "l": f"{mos.l_um:g}u",
                                                              "ng": mos.fingers}} for mos in loaded.mos.values()]
    requests += [{"pcell": "rhigh", "params": {"w": f"{resistor.w_um:g}u", "l": f"{resistor.l_um:g}u", "b": 0,
                                               "Calculate": "R"}} for resistor in loaded.resistors.values()]
    requests += [{"pcell": "cmim", "params": {"w": f"{cap.side_um:g}u", "l": f"{cap.side_um:g}u"}}
                 for cap in loaded.capacitors.values()]
    requests += [{"pcell": "pnpMPA", "params": {"w": f"{pnp.w_um:g}u", "l": f"{pnp.l_um:g}u", "Calculate": "a"}}
                 for pnp in loaded.pnp.values() for _ in range(pnp.count)]
    (tmp_path / "requests.json").write_text(json.dumps(requests))
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR=str(tmp_path))
    env["KLAYOUT_PATH"] = str(Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "pcell_bbox.py"), "-rd",
                    f"requests={tmp_path / 'requests.json'}", "-rd", f"out={tmp_path / 'out.json'}"],
                   env=env, check=True, capture_output=True, timeout=300)
    boxes = json.loads((tmp_path / "out.json").read_text())
    drawn = sum((right - left) * (top - bottom) for left, bottom, right, top in boxes)
    ohms = {name: resistor.ohms for name, resistor in loaded.resistors.items()}
    modelled = size_por.area_um2(inputs, ohms, loaded.capacitors["Cd"].farads)
    assert modelled == pytest.approx(drawn, rel=0.10)


def test_each_fixed_capacitor_adds_its_plate_to_the_area(inputs):
    ohms = {"Rd": 5e6}
    bare = size_por.Inputs(**{**vars(inputs), "first": replace(inputs.first, fixed_capacitors={})})
    plate = (design.cmim_side_um(0.12e-12) + size_por.CMIM_GROWTH) ** 2
    assert size_por.area_um2(inputs, ohms, 2e-12) - size_por.area_um2(bare, ohms, 2e-12) == pytest.approx(plate)


def _row(name, sense, limit):
    return size.Row(name, "por_ramp", "x", sense, limit, "V")


def test_a_threshold_holds_a_share_of_its_half_window_and_a_delay_a_share_of_its_limit(inputs):
    bounds = {"rising_threshold": {"min": _row("rising_threshold", "min", 2.55),
                                   "max": _row("rising_threshold", "max", 2.95)},
              "release_delay": {"min": _row("release_delay", "min", 5), "max": _row("release_delay", "max", 200)},
              "brownout_dip": {"min": _row("brownout_dip", "min", 1)}}
    assert size_por.held(inputs, bounds, bounds["rising_threshold"]["min"]) == pytest.approx(2.58)
    assert size_por.held(inputs, bounds, bounds["rising_threshold"]["max"]) == pytest.approx(2.92)
    assert size_por.held(inputs, bounds, bounds["release_delay"]["min"]) == pytest.approx(5.75)
    assert size_por.held(inputs, bounds, bounds["release_delay"]["max"]) == pytest.approx(170)
    assert size_por.held(inputs, bounds, bounds["brownout_dip"]["min"]) == 1


def test_the_core_gain_adds_one_over_ln_n():
    assert size_por.core_gain(9.5, 8) == pytest.approx(9.5 + 0.480898, rel=1e-6)


def _candidate(rising=2.75, falling=2.6, delay_us=10.0, current_ua=0.9, sigma=0.02, area=100.0):
    prediction = por.Prediction("tt", 1.18, 50e-9, 2.7, rising, falling, delay_us * 1e-6, 0.3e-6, 1, 1, 0.62)
    return size_por.Candidate(50e-9, 0.3e-6, 2e-12, {}, 9.5, 2.7, {"tt": prediction}, {"tt": current_ua * 1e-6},
                              area, sigma)


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"rising": 2.92 - 0.030 - 0.06 + 0.001}, ["rising_threshold"]),
    ({"rising": 2.92 - 0.030 - 0.06 - 0.001}, []),
    ({"rising": 2.58 - 0.030 + 0.06 - 0.001, "falling": 2.45}, ["rising_threshold"]),
    ({"falling": 2.388 + 0.06 - 0.001}, ["falling_threshold"]),
    ({"delay_us": 5.749}, ["release_delay"]),
    ({"delay_us": 5.751}, []),
    ({"current_ua": 1.001}, ["quiescent_current"]),
    ({"current_ua": 0.999}, []),
])
def test_a_prediction_just_past_its_held_bound_misses(inputs, changes, missed):
    """Three sigma of 20 mV toward each threshold's bounds; the release carries the comparator's 30 mV lag; the
    current holds the goal of 1 uA, under the limit's 1.7 uA."""
    bounds = size_por._limits(inputs)
    found = sorted({name for name, *_ in size_por.misses(inputs, bounds, _candidate(**changes))})
    assert found == missed


@pytest.mark.parametrize("order", [(300.0, 200.0, 100.0), (100.0, 200.0, 300.0)])
def test_the_search_takes_the_least_area_that_meets_every_row(inputs, monkeypatch, order):
    """The least area misses, so the next least is taken, whatever the order in which the grid gives them."""
    areas = iter(order * 100)
    meeting = {200.0, 300.0}

    def evaluate(*args):
        area = next(areas)
        return _candidate(area=area, current_ua=0.9 if area in meeting else 1.5)

    small = size_por.Inputs(**{**vars(inputs), "currents": (1.0,), "divider_currents": (1.0,),
                               "farads": (1.0, 2.0, 3.0)})
    monkeypatch.setattr(size_por, "evaluate", evaluate)
    chosen, points = size_por.search(small, None)
    assert chosen.area_um2 == 200.0 and points == 3


def test_a_grid_where_nothing_meets_names_the_least_and_its_miss(inputs, monkeypatch):
    monkeypatch.setattr(size_por, "evaluate", lambda *args: _candidate(current_ua=1.5))
    small = size_por.Inputs(**{**vars(inputs), "currents": (1.0,), "divider_currents": (1.0,), "farads": (1.0,)})
    with pytest.raises(size.SizingError, match="misses quiescent_current at tt: 1.5 against 1"):
        size_por.search(small, None)


def test_the_mismatch_model_against_signoffs_samples():
    """The committed design's trip sigma by the model, against the 20 fixed-seed samples of the release at tt in
    the last sign-off run, which also carry the ramp's delay and lag."""
    loaded_inputs = size_por.load_inputs(INPUTS)
    loaded = design.load(DESIGN)
    ohms = {name: resistor.ohms for name, resistor in loaded.resistors.items()}
    text = DESIGN.read_text()
    ratio = float(text.split("resistor_ratio = ")[1].split()[0])
    trip = float(text.split("trip_target_v = ")[1].split()[0])
    modelled = size_por.trip_sigma_v(loaded_inputs, ohms, ratio, trip)
    samples = [value.value for value in datasheet.read_values(VALUES)
               if value.row == "rising_threshold_mismatch" and value.sample]
    assert len(samples) == 20
    assert modelled == pytest.approx(statistics.stdev(samples), rel=0.25)


@pytest.mark.parametrize("old, new, message", [
    ("current_copies = 5", "current_copies = 0", "current_copies"),
    ("lag_v = 0.030", "lag_v = -1", "lag_v"),
    ("currents_a = [30e-9", "currents_a = [-30e-9", "currents_a"),
    ("[sizing.margin]\ndefault = 0.15", "[sizing.margin]\ndefault = 1.5", "margin"),
    ("core_offset_mv_um = 16.3\n", "", "core_offset_mv_um"),
])
def test_garbled_sizing_inputs_fail(tmp_path, old, new, message):
    text = INPUTS.read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new, 1).replace('limits = "signoff/', f'limits = "{ROOT}/signoff/'))
    with pytest.raises(size.SizingError, match=message):
        size_por.load_inputs(path)


def test_inputs_without_a_sizing_table_fail(tmp_path):
    text = INPUTS.read_text()
    path = tmp_path / "inputs.toml"
    path.write_text(text[:text.index("[sizing]")].replace('limits = "signoff/', f'limits = "{ROOT}/signoff/'))
    with pytest.raises(size.SizingError, match=r"\[sizing\] is missing"):
        size_por.load_inputs(path)


def test_a_miss_in_the_closing_runs_keeps_the_design_file(tmp_path, monkeypatch, capsys):
    design_path = tmp_path / "por.toml"
    design_path.write_text(DESIGN.read_text())
    monkeypatch.setattr(size_por, "size", lambda *args, **kwargs: (_candidate(area=1.0), 1, 0.0))
    monkeypatch.setattr(size_por, "design_text", lambda *args: DESIGN.read_text().replace("ohms = ", "ohms = 1", 1))
    row = size.Row("release_delay", "por_ramp", "t_delay_us", "min", 5.0, "us")
    monkeypatch.setattr(size_por, "closing_runs", lambda *args, **kwargs: [size.Closing(row, "fs_hot", 5.5, 0.0,
                                                                                        5.75)])
    argv = ["size", "por", "--inputs", str(INPUTS), "--design", str(design_path), "--out-dir", str(tmp_path / "run")]
    assert cli.main(argv) == 1
    assert design_path.read_text() == DESIGN.read_text()
    said = capsys.readouterr().err
    assert "release_delay" in said and "fs_hot" in said and f"kept {design_path}" in said


def test_the_predicted_current_from_vddh_against_por_iq():
    """The sizing's current from VDD_H, whose pull-up share is its own run of Mpu1 and Mpu2, within 5 % of sign-off's
    por_iq total at each corner of the limits; leaving the pull-up out reads 8 to 37 % low."""
    rows = datasheet.read_values(VALUES)
    measured = {value.corner: value.value for value in rows if value.row == "quiescent_current" and not value.sample}
    predicted = {name: table["quiescent_ua"] for name, table in tomllib.loads(DESIGN.read_text())["predicted"].items()}
    for name, value in predicted.items():
        assert value == pytest.approx(measured[name], rel=0.05), name


def test_inputs_without_the_pull_up_fail(tmp_path):
    inputs = por.load_inputs(INPUTS)
    mos = {name: device for name, device in inputs.mos.items() if name != "Mpu2"}
    corner = next(iter(inputs.corners.values()))
    with pytest.raises(por.FirstCutError, match="Mpu2"):
        por.pull_up_current(mos, corner, tmp_path / "run")
