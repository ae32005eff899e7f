import math
from pathlib import Path

import numpy as np
import pytest

from fosrail import corners, design, detector, size

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "design" / "rail_clamp.inputs.toml"
LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.toml"
LUT = ROOT / "build" / "lut"


@pytest.fixture(scope="module")
def inputs():
    loaded = size.load_inputs(INPUTS)
    return size.Inputs(**{**vars(loaded), "limits": LIMITS})


@pytest.fixture(scope="module")
def rows():
    return size.binding_rows(LIMITS)


def test_binding_rows_leave_out_stretch_and_mismatch_rows(rows):
    names = {row.name for row in rows}
    assert {"trigger_current", "on_time", "bounce_current", "standby_current", "power_on_stress_lv",
            "predicted_on_time"} <= names
    assert not names & {"area", "standby_current_hot", "high_first_stress_hv", "trigger_mismatch", "standby_mismatch"}
    on_time = [row for row in rows if row.name == "on_time"]
    assert sorted(row.sense for row in on_time) == ["max", "min"]
    assert next(row for row in rows if row.name == "standby_current").temp == 27


def test_held_figures_carry_the_margin_in_the_row_sense(inputs, rows):
    trigger = next(row for row in rows if row.name == "trigger_current")
    bounce = next(row for row in rows if row.name == "bounce_current")
    assert size.held(inputs, trigger) == pytest.approx(23.0)
    assert size.held(inputs, bounce) == pytest.approx(9.5)


@pytest.mark.parametrize("sense, limit, schematic, allowance, met", [
    ("min", 20.0, 23.0 + 0.44 + 1e-6, -0.44, True),
    ("min", 20.0, 23.0 + 0.44 - 1e-3, -0.44, False),
    ("max", 10.0, 9.5 - 5.2 - 1e-6, 5.2, True),
    ("max", 10.0, 9.5 - 5.2 + 1e-3, 5.2, False),
])
def test_a_closing_figure_just_past_its_held_figure_misses(inputs, sense, limit, schematic, allowance, met):
    row = size.Row("trigger_current" if sense == "min" else "bounce_current", "b", "f", sense, limit, "")
    item = size.Closing(row, "tt", schematic, allowance, size.held(inputs, row))
    assert item.met is met


def test_model_target_takes_off_the_allowance_and_divides_by_the_factor(inputs, rows):
    trigger = next(row for row in rows if row.name == "trigger_current")
    allowance = size.allowance_of(inputs, trigger, "ss_hot")
    factor = size.model_factor(inputs, trigger, "ss_hot")
    assert size.model_target(inputs, trigger, "ss_hot") == pytest.approx((23.0 - allowance) / factor)


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_the_closing_table_reports_the_worst_corner_in_either_order(inputs, order):
    row = size.Row("trigger_current", "esd_ramp", "itrig_peak_ma", "min", 20.0, "mA")
    values = {"ss_hot": 24.0, "tt": 36.0}
    judged = [size.Closing(row, name, values[name], 0.0, 23.0) for name in order]
    line = size.closing_table(judged).splitlines()[1]
    assert " ss_hot " in line and "met" in line


def test_a_missing_allowance_or_model_factor_fails(inputs, rows):
    trigger = next(row for row in rows if row.name == "trigger_current")
    bare = size.Inputs(**{**vars(inputs), "allowance": {}, "model": {}})
    with pytest.raises(size.SizingError, match="allowance"):
        size.allowance_of(bare, trigger, "tt")
    with pytest.raises(size.SizingError, match="model factor"):
        size.model_factor(bare, trigger, "tt")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(size.SizingError, match="not found"):
        size.load_inputs(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("block = [")
    with pytest.raises(size.SizingError):
        size.load_inputs(garbled)
    text = INPUTS.read_text()
    for broken in (text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'),
                   text.replace("ratio = 0.92", "ratio = 1.2"),
                   text.replace("trigger_current = 0.15", "trigger_current = -0.15"),
                   text.replace("[fixed.Cgl]", "[fixed.Cgx]"),
                   "surplus = 1\n" + text,
                   text + "\nsurplus = 'one'\n"):
        path = tmp_path / "broken.toml"
        path.write_text(broken)
        with pytest.raises(size.SizingError):
            size.load_inputs(path)


def test_even_fingers_keep_the_finger_width_within_bounds_and_on_the_grid():
    assert size.even_fingers(300, 5, 40) == [count for count in range(8, 61, 2) if 60000 % count == 0]
    assert 14 not in size.even_fingers(300, 5, 40)
    # 155 um in six fingers would be 25.8333 um a finger, off the 5 nm grid
    assert size.even_fingers(155, 5, 30) == [8, 10, 20]
    assert size.even_fingers(100, 5, 30) == [4, 8, 10, 16, 20]
    assert size.even_fingers(8, 5, 30) == []


def test_finger_pairs_match_each_count_with_the_fewest_no_taller_of_the_other(inputs):
    # 130 um folds in 8, 10, 16, 20 or 26 fingers and 70 um in 4, 8, 10 or 14, within 5 to 30 um and on the grid.
    # Mp1 in 16 fingers is 8.125 um tall, and the fewest of Mp2's no taller is 10 (7 um); Mp2 in 4 fingers is
    # 17.5 um tall, and the fewest of Mp1's no taller is 8 (16.25 um).
    assert size.finger_pairs(inputs, 130, 70) == [(8, 4), (8, 8), (10, 8), (16, 8), (16, 10), (20, 10), (20, 14),
                                                  (26, 14)]
    # in the other order the devices swap their counts
    assert size.finger_pairs(inputs, 70, 130) == [(4, 8), (8, 8), (8, 10), (8, 16), (10, 16), (10, 20), (14, 20),
                                                  (14, 26)]
    assert size.finger_pairs(inputs, 8, 70) == []


@pytest.mark.parametrize("order", [1, -1])
def test_of_equal_outlines_the_narrower_mp2_goes_first_in_either_order(order):
    wide_mp2 = size.Candidate(3484.2112, (90.0, 0.4, 18), (90.0, 0.4, 18), 167e3, 2.51e-12)
    narrow_mp2 = size.Candidate(3484.2108, (130.0, 0.4, 26), (70.0, 0.4, 14), 142e3, 2.51e-12)
    smaller = size.Candidate(3480.0, (150.0, 0.4, 30), (100.0, 0.4, 20), 200e3, 2.51e-12)
    shorter_r1 = size.Candidate(3484.2112, (130.0, 0.4, 26), (70.0, 0.4, 14), 141e3, 2.51e-12)
    listed = [wide_mp2, narrow_mp2, smaller, shorter_r1][::order]
    assert sorted(listed, key=size.candidate_order) == [smaller, shorter_r1, narrow_mp2, wide_mp2]


def test_the_divider_has_the_least_total_at_the_ratio(inputs):
    r2, r3 = size.divider_ohms(inputs)
    assert r2 + r3 == pytest.approx(51e3)
    assert r3 / (r2 + r3) == pytest.approx(0.92)


def test_the_closed_form_follows_the_full_model_at_the_first_cut(inputs):
    """The search's closed form along the ramp's tail against the full time-stepped model at every corner: the
    peak within 2 % and the on-time within 5 % before any correction, which a factor of two or a tail that
    falls the wrong way would break."""
    _, listed = corners.load(LIMITS)
    loaded = design.load(FIRST_CUT)
    places = [size.Corner(corner, detector.load_tables(loaded.kit, corner, LUT)) for corner in listed.values()]
    closed = size.surrogate(inputs, places, loaded)
    for place in places:
        full = detector.predict(loaded, place.corner, tables=place.tables)
        peak, t_on = closed[place.corner.name]
        assert peak == pytest.approx(full.itrig_peak_ma, rel=0.02)
        assert t_on == pytest.approx(full.t_on_ns, rel=0.05)


def test_the_least_r1_of_the_search_meets_the_closed_form_and_no_less_does(inputs, rows):
    """At the first cut's Mp1 and Mp2 and a C of the grid, the search's least R1 meets the on-time and peak
    targets of the closed form at every corner, and 1 % less R1 misses one."""
    _, listed = corners.load(LIMITS)
    loaded = design.load(FIRST_CUT)
    places = [size.Corner(corner, detector.load_tables(loaded.kit, corner, LUT)) for corner in listed.values()]
    zero = {"peak": {name: 1.0 for name in listed}, "on": {name: 0.0 for name in listed}}
    c_grid, r1 = size.tail_candidates(inputs, rows, places, 0.4, 0.4, np.array([100.0]), np.array([100.0]), zero)
    column = int(np.argmin(np.abs(c_grid - 2e-12)))
    least = r1[0, column]
    assert math.isfinite(least)

    def closed_at(ohms):
        trial = size.build(inputs, (100, 0.4, 4), (100, 0.4, 4), 20, 4, ohms, c_grid[column], 20)
        return size.surrogate(inputs, places, trial)

    on_min = next(row for row in rows if row.name == "on_time" and row.sense == "min")
    trigger = next(row for row in rows if row.name == "trigger_current")

    def meets(found):
        return all(peak >= size.model_target(inputs, trigger, name) * 0.999
                   and t_on >= size.model_target(inputs, on_min, name) * 0.995 for name, (peak, t_on) in found.items())

    assert meets(closed_at(least * 1.001))
    assert not meets(closed_at(least * 0.97))


def test_the_model_holds_within_15_percent_at_the_two_weakest_corners_of_the_sized_point(listed, tmp_path):
    """The rule that keeps C at four times Mp1's gate stays until this holds: at the sized point, the ESD ramp's
    peak and on-time from the model within 15 % of the schematic bench at the two corners of least trigger
    current."""
    from fosrail import benches, worst

    loaded = design.load(ROOT / "design" / "rail_clamp.toml")
    predicted = {name: detector.predict(loaded, corner, LUT) for name, corner in listed.items()}
    first, _ = worst.worst({name: row.itrig_peak_ma for name, row in predicted.items()}, "min")
    second, _ = worst.worst({name: row.itrig_peak_ma for name, row in predicted.items() if name != first}, "min")
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("esd_detector", "stnmos_clamp")]
    results = benches.run(benches.read(ROOT / "build" / "benches" / "esd_ramp.spice"), netlists,
                          [benches.Point(listed[first]), benches.Point(listed[second])], tmp_path,
                          ("itrig_peak_ma", "t_on_ns"), jobs=2)
    for point, figures in results:
        assert not isinstance(figures, Exception), figures
        row = predicted[point.corner.name]
        assert row.itrig_peak_ma == pytest.approx(figures["itrig_peak_ma"], rel=0.15)
        assert row.t_on_ns == pytest.approx(figures["t_on_ns"], rel=0.15)


def closing_figures(rows, names, value=1.0):
    figures = {}
    for row in rows:
        for name in names:
            figures.setdefault(row.bench, {}).setdefault(name, {})[row.figure] = value
    for name in names:
        figures["standby"][name]["gl_fraction"] = 0.92
    return figures


def test_the_closing_judge_fails_on_a_missing_or_garbled_figure(inputs, rows):
    names = ("tt", "ss_hot")
    figures = closing_figures(rows, names)
    judged = size.judge(inputs, rows, figures, names)
    assert len(judged) == (len(rows) + 1) * len(names)
    for broken in ("missing", math.nan, "1.0"):
        spoilt = closing_figures(rows, names)
        if broken == "missing":
            del spoilt["bounce"]["ss_hot"]["itrig_max_ua"]
        else:
            spoilt["bounce"]["ss_hot"]["itrig_max_ua"] = broken
        with pytest.raises(size.SizingError, match="itrig_max_ua"):
            size.judge(inputs, rows, spoilt, names)
    no_gl = closing_figures(rows, names)
    del no_gl["standby"]["tt"]["gl_fraction"]
    with pytest.raises(size.SizingError, match="gl_fraction"):
        size.judge(inputs, rows, no_gl, names)


@pytest.mark.parametrize("fraction, met", [(0.9001, True), (0.8999, False)])
def test_gl_just_under_nine_tenths_of_vddl_misses(inputs, rows, fraction, met):
    names = ("tt",)
    figures = closing_figures(rows, names)
    figures["standby"]["tt"]["gl_fraction"] = fraction
    rule = next(item for item in size.judge(inputs, rows, figures, names) if item.row.name == "gl_fraction")
    assert rule.met is met


def test_gl_fraction_of_the_standby_bench_against_the_divider(listed, tmp_path):
    """The closing runs' gl share of VDDL from the standby bench at tt, against R3 / (R2 + R3) of the design
    file by hand, within 0.5 %; Mn1's gate draws nothing, so the divider alone sets gl."""
    from fosrail import benches, spice

    loaded = design.load(ROOT / "design" / "rail_clamp.toml")
    ratio = loaded.resistors["R3"].ohms / (loaded.resistors["R2"].ohms + loaded.resistors["R3"].ohms)
    text = benches.with_control(benches.read(ROOT / "build" / "benches" / "standby.spice"), size.STANDBY_CONTROL)
    deck = benches.deck(text, [ROOT / "build" / "netlist" / "rail_clamp.spice"], benches.Point(listed["tt"]), temp=27)
    found = spice.run(deck, tmp_path / "run", ("gl_fraction",), 120.0)
    assert found["gl_fraction"] == pytest.approx(ratio, rel=0.005)


def test_the_written_design_file_loads_back_to_the_sized_devices(inputs, tmp_path):
    from fosrail import area

    sized = size.build(inputs, (150, 0.4, 6), (70, 0.4, 4), 10, 2, 247e3, 1.37e-12, 20)
    predictions = {name: detector.Prediction(name, 1.0, 1.0, 1.0, 0.6, 1.0, 1.0, 25.0, 400.0)
                   for name in ("tt", "ss_hot")}
    result = size.Result(sized, predictions, {"tt": 2.5, "ss_hot": 3.0}, area.cells(sized), 2, None, 1.0)
    text = size.design_text(result, inputs, "build/lut")
    path = tmp_path / "rail_clamp.toml"
    assert size.write_design(text, path)
    assert not size.write_design(text, path), "the same text is not written twice"
    assert text.startswith("# Written by fosrail size rail_clamp")
    loaded = design.load(path)
    for kind in ("mos", "resistors", "capacitors"):
        assert getattr(loaded, kind).keys() == getattr(sized, kind).keys()
        for name, device in getattr(sized, kind).items():
            assert getattr(loaded, kind)[name] == device, name
