"""Least-area sizing of the detector and the clamp, from the tables and the detector model.

The search runs over Mp1's and Mp2's widths and lengths on a grid. The series current of the pair under the
ESD ramp scales with Mp2's width at a given ratio of widths, so one table of it per corner and pair of lengths
serves every candidate. For each pair the least R1 that meets the trigger-current and on-time targets at every
corner is found for each C on a grid, in closed form along the ramp's tail, and the candidates are taken in
order of area until one also meets the bounce target in the full bounce model. The full ESD ramp model then
checks the chosen point, and its difference from the closed form corrects the next round.

Targets are the rows' limits with the inputs' margins, less the extraction allowance of each row and corner
(extracted minus schematic, measured on a sign-off run) and divided by the model's factor (schematic over
model). The closing runs then hold every binding row's schematic figure plus its allowance to the margin.
"""

import math
import os
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import area, benches, corners, design, detector, kit, mn1, ramp, worst
from .sizing import (Closing, Row, SizingError, binding_rows, closing_table, misses, number_of, numbers_of,
                     run_closing, table_of, write_candidate, write_closing, write_design)

INPUTS = Path("design/rail_clamp.inputs.toml")
OUTPUT = Path("design/rail_clamp.toml")

# ratio of Mp1's to Mp2's width, and Mp1's Vsg, on the grid of the series-current tables
RATIOS = np.geomspace(0.1, 16.0, 81)
GAPS = np.linspace(0.0, detector.V_ESD, 281)

# Mn1's candidates: a single finger at 0.13 um leaves its gate bar in the detector too short to contact
MN1_FINGERS = tuple(count for count in mn1.FINGERS if count >= 2)

R1_BISECTIONS = 40
ROUNDS = 3
WALK = 400
PREDICTED_ROWS = {"trigger_current": "itrig_peak_ma", "on_time": "t_on_ns", "bounce_current": "itrig_max_ua"}


@dataclass(frozen=True)
class Inputs:
    path: Path
    block: str
    kit: str
    limits: Path
    margins: dict
    fixed: dict
    divider: dict
    clamp: dict
    mn1: dict
    pmos: dict
    r1: dict
    c: dict
    c_over_cg: float
    model: dict
    allowance: dict


_table = table_of
_numbers = numbers_of


def _number(table, key, where, positive=True):
    return float(number_of(table, key, where, positive))


def _per_corner(table, where, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise SizingError(f"{where} has no figure for {', '.join(missing)}")
    return {name: _number(table, name, where, positive=False) for name in names}


def load_inputs(path=INPUTS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing inputs {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    where = str(path)
    for key in ("block", "kit", "limits"):
        if not isinstance(data.get(key), str):
            raise SizingError(f"{where}: {key} is missing")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise SizingError(f"{where}: {error}") from None

    known = {"block", "kit", "limits", "margin", "fixed", "divider", "clamp", "mn1", "pmos", "r1", "c", "model",
             "allowance", "c_over_cg"}
    unknown = set(data) - known
    if unknown:
        raise SizingError(f"{where}: unknown keys {', '.join(sorted(unknown))}")

    margins = _table(data, "margin", where)
    for name, value in margins.items():
        _number(margins, name, f"{where}: [margin]", positive=False)
        if not 0 <= value < 1:
            raise SizingError(f"{where}: the margin of {name} must lie between 0 and 1, not {value}")
    if "default" not in margins:
        raise SizingError(f"{where}: [margin] has no default")

    fixed = _table(data, "fixed", where)
    for name, keys in (("Mn2", ("w_um", "l_um", "fingers")), ("Rg", ("ohms", "w_um")), ("Cgl", ("farads",))):
        device = fixed.get(name)
        if not isinstance(device, dict) or not isinstance(device.get("model"), str):
            raise SizingError(f"{where}: [fixed.{name}] is missing or has no model")
        for key in keys:
            _number(device, key, f"{where}: [fixed.{name}]")

    divider = _table(data, "divider", where)
    ratio = _number(divider, "ratio", f"{where}: [divider]")
    if not 0 < ratio < 1:
        raise SizingError(f"{where}: the divider's ratio {ratio} is not between 0 and 1")
    _number(divider, "least_ohms", f"{where}: [divider]")
    _number(divider, "least_gl_fraction", f"{where}: [divider]")
    _number(divider, "w_um", f"{where}: [divider]")

    clamp = _table(data, "clamp", where)
    for key in ("total_w_um", "l_um", "least_finger_w_um", "greatest_finger_w_um"):
        _number(clamp, key, f"{where}: [clamp]")
    if not isinstance(clamp.get("estimate"), str):
        raise SizingError(f"{where}: [clamp] must say where its total width comes from (estimate)")

    mn1_inputs = _table(data, "mn1", where)
    for key in ("l_um", "finger_w_um", "hold_mv", "extra_ua"):
        _number(mn1_inputs, key, f"{where}: [mn1]")

    pmos = _table(data, "pmos", where)
    _numbers(pmos, "lengths_um", f"{where}: [pmos]")
    for key in ("least_w_um", "greatest_w_um", "coarse_step_um", "fine_step_um", "least_finger_w_um",
                "greatest_finger_w_um"):
        _number(pmos, key, f"{where}: [pmos]")

    r1 = _table(data, "r1", where)
    for key in ("w_um", "least_ohms", "greatest_ohms"):
        _number(r1, key, f"{where}: [r1]")
    c = _table(data, "c", where)
    for key in ("least_farads", "greatest_farads", "steps"):
        _number(c, key, f"{where}: [c]")

    model = data.get("model", {})
    allowance = data.get("allowance", {})
    for kind, tables, positive in (("model", model, True), ("allowance", allowance, False)):
        for name, table in tables.items():
            if not isinstance(table, dict):
                raise SizingError(f"{where}: [{kind}.{name}] is not a table of corners")
            for corner in table:
                _number(table, corner, f"{where}: [{kind}.{name}]", positive)
    inputs = Inputs(path, data["block"], data["kit"], Path(data["limits"]), dict(margins), fixed, divider, clamp,
                    mn1_inputs, pmos, r1, c, _number(data, "c_over_cg", where) if "c_over_cg" in data else 4.0,
                    model, allowance)
    _within_the_kit(inputs)
    return inputs


def _within_the_kit(inputs):
    """Refuses inputs that would draw a resistor under the kit's least length: the divider's R2 and R3 at their
    least total, Rg, and R1 at the least value of its search."""
    divider = inputs.divider
    r2, r3 = divider_ohms(inputs)
    resistors = [("R2", divider.get("model", "rhigh"), r2, divider["w_um"]),
                 ("R3", divider.get("model", "rhigh"), r3, divider["w_um"]),
                 ("Rg", inputs.fixed["Rg"]["model"], inputs.fixed["Rg"]["ohms"], inputs.fixed["Rg"]["w_um"]),
                 ("R1", inputs.r1.get("model", "rhigh"), inputs.r1["least_ohms"], inputs.r1["w_um"])]
    for name, model, ohms, w_um in resistors:
        try:
            length = design.resistor_length_um(model, ohms, w_um)
        except design.DesignError as error:
            raise SizingError(f"{inputs.path}: {name}: {error}") from None
        if length < design.MIN_RESISTOR_L_UM:
            raise SizingError(f"{inputs.path}: {name} of {ohms:g} ohm would be {length:g} um of {model} at "
                              f"w = {w_um:g} um, under the kit's least length of {design.MIN_RESISTOR_L_UM} um")


# rows and targets

def margin_of(inputs, row):
    return inputs.margins.get(row.name, inputs.margins["default"])


def held(inputs, row):
    """The figure that a row must reach with its margin: above the limit for a lower bound, below for an upper."""
    share = margin_of(inputs, row)
    return row.limit * (1 + share) if row.sense == "min" else row.limit * (1 - share)


def allowance_of(inputs, row, corner):
    """Extracted minus schematic for the row at the corner, as measured; a row with no measured allowance
    fails."""
    table = inputs.allowance.get(row.name)
    if not isinstance(table, dict) or corner not in table:
        raise SizingError(f"{inputs.path}: no extraction allowance for {row.name} at {corner}")
    return _number(table, corner, f"{inputs.path}: [allowance.{row.name}]", positive=False)


def model_factor(inputs, row, corner):
    table = inputs.model.get(row.name)
    if not isinstance(table, dict) or corner not in table:
        raise SizingError(f"{inputs.path}: no model factor for {row.name} at {corner}")
    return _number(table, corner, f"{inputs.path}: [model.{row.name}]")


def model_target(inputs, row, corner):
    """What the model's figure must reach at the corner for the extracted figure to hold the margin."""
    return (held(inputs, row) - allowance_of(inputs, row, corner)) / model_factor(inputs, row, corner)


# candidates

def _mos(name, model, w_um, l_um, fingers):
    return design.Mos(name, model, float(w_um), float(l_um), int(fingers))


def _resistor(name, model, ohms, w_um):
    return design.Resistor(name, model, float(ohms), float(w_um), design.resistor_length_um(model, ohms, w_um))


def _capacitor(name, model, farads):
    return design.Capacitor(name, model, float(farads), design.cmim_side_um(farads))


def even_fingers(w_um, least_finger, greatest_finger):
    """Even finger counts whose finger width lies within the bounds and on the kit's grid, since the PCell snaps
    a finger to the grid and the kit's LVS then reads another total width."""
    low = max(2, 2 * math.ceil(w_um / greatest_finger / 2))
    high = 2 * math.floor(w_um / least_finger / 2)
    steps = round(w_um / kit.GRID_UM)
    return [count for count in range(low, high + 1, 2)
            if abs(w_um / kit.GRID_UM - steps) < 1e-6 and steps % count == 0]


def divider_ohms(inputs):
    """R2 and R3 of the least total that the second review's rule allows, at the inputs' ratio."""
    total = inputs.divider["least_ohms"]
    r3 = inputs.divider["ratio"] * total
    return total - r3, r3


def build(inputs, mp1, mp2, mn1_w, mn1_fingers, r1_ohms, c_farads, clamp_fingers):
    """A design in memory from the chosen values and the inputs' fixed devices."""
    fixed = inputs.fixed
    mos = {
        "Mp1": _mos("Mp1", detector.PMOS, *mp1),
        "Mp2": _mos("Mp2", detector.PMOS, *mp2),
        "Mn1": _mos("Mn1", inputs.mn1.get("model", "sg13_lv_nmos"), mn1_w, inputs.mn1["l_um"], mn1_fingers),
        "Mn2": _mos("Mn2", fixed["Mn2"]["model"], fixed["Mn2"]["w_um"], fixed["Mn2"]["l_um"], fixed["Mn2"]["fingers"]),
    }
    clamp = inputs.clamp
    for name in ("Mtop", "Mbot"):
        mos[name] = _mos(name, clamp.get("model", "sg13_hv_nmos"), clamp["total_w_um"], clamp["l_um"], clamp_fingers)
    r2, r3 = divider_ohms(inputs)
    material, width = inputs.divider.get("model", "rhigh"), inputs.divider["w_um"]
    resistors = {
        "R1": _resistor("R1", inputs.r1.get("model", "rhigh"), r1_ohms, inputs.r1["w_um"]),
        "R2": _resistor("R2", material, r2, width),
        "R3": _resistor("R3", material, r3, width),
        "Rg": _resistor("Rg", fixed["Rg"]["model"], fixed["Rg"]["ohms"], fixed["Rg"]["w_um"]),
    }
    capacitors = {
        "C": _capacitor("C", inputs.c.get("model", "cap_cmim"), c_farads),
        "Cgl": _capacitor("Cgl", fixed["Cgl"]["model"], fixed["Cgl"]["farads"]),
    }
    return design.Design(inputs.block, inputs.kit, mos, resistors, capacitors, inputs.path)


# the ESD ramp in closed form along its tail

def series_table(tables, l1, l2):
    """mA per um of Mp2's width into TRIG at VDDH = 7 V, over RATIOS (rows) and GAPS (columns)."""
    ratio, gap = np.meshgrid(RATIOS, GAPS, indexing="ij")
    return detector.series_ma(tables.pmos, l1, ratio, l2, 1.0, np.full(ratio.shape, detector.V_ESD), gap)


def _curves(table, ratios):
    """Rows of table at each ratio, interpolated in log ratio."""
    position = np.interp(np.log(ratios), np.log(RATIOS), np.arange(RATIOS.size))
    below = np.clip(np.floor(position).astype(int), 0, RATIOS.size - 2)
    share = (position - below)[:, None]
    return table[below] * (1 - share) + table[below + 1] * share


def _gap_for(curves, current):
    """Mp1's Vsg at which each curve reaches its current (mA); inf where it never does."""
    found = np.full(curves.shape[0], np.inf)
    for index, (curve, wanted) in enumerate(zip(curves, current)):
        rising = np.maximum.accumulate(curve)
        if rising[-1] >= wanted:
            found[index] = np.interp(wanted, rising + np.arange(rising.size) * 1e-12, GAPS)
    return found


@dataclass
class Corner:
    corner: object
    tables: object
    mn1_parts: dict = None


def _resistor_line(model, w_um, passives):
    """R1 at the corner as a + b * nominal ohms, for R1 of width w_um."""
    low, high = 1e5, 2e5
    values = []
    for ohms in (low, high):
        resistor = _resistor("R1", model, ohms, w_um)
        values.append(detector.ohms_at(resistor, passives))
    slope = (values[1] - values[0]) / (high - low)
    return values[0] - slope * low, slope


def _c_at(farads, passives):
    sides = np.array([design.cmim_side_um(value) for value in farads])
    return design.cmim_farads(sides, passives.cmim_area, passives.cmim_perimeter)


def tail_candidates(inputs, rows, places, l1, l2, w1, w2, corrections):
    """For each pair of widths (arrays w1, w2) and each C of the grid, the least nominal R1 that meets the
    trigger-current and on-time targets at every corner, or nan; returns (c_grid, r1) with r1 of shape
    (pairs, c_grid)."""
    c_grid = np.geomspace(inputs.c["least_farads"], inputs.c["greatest_farads"], int(inputs.c["steps"]))
    trigger = next(row for row in rows if row.name == "trigger_current")
    on_rows = [row for row in rows if row.name == "on_time"]
    on_min = next(row for row in on_rows if row.sense == "min")
    on_max = next(row for row in on_rows if row.sense == "max")

    pairs = w1.size
    low = np.full((pairs, c_grid.size), inputs.r1["least_ohms"])
    high = np.full((pairs, c_grid.size), inputs.r1["greatest_ohms"])
    checks = []
    for place in places:
        name = place.corner.name
        passives = place.tables.passives
        curves = _curves(series_table(place.tables, l1, l2), w1 / w2) * w2[:, None]
        peak_target = model_target(inputs, trigger, name) / corrections["peak"][name]
        need_gap = _gap_for(curves, np.full(pairs, peak_target))
        on_gap = _gap_for(curves, np.full(pairs, detector.ON_MA))
        cg = sum(place.tables.pmos.value(part, *detector.CG_BIAS, 0.0, l_um=l1) for part in ("cgs", "cgd", "cgb")) * w1
        c_corner = _c_at(c_grid, passives)
        intercept, slope = _resistor_line(inputs.r1.get("model", "rhigh"), inputs.r1["w_um"], passives)
        checks.append((name, need_gap, on_gap, cg, c_corner, intercept, slope))

    def meets(r1_nominal):
        good = np.ones(r1_nominal.shape, bool)
        for name, need_gap, on_gap, cg, c_corner, intercept, slope in checks:
            total = c_corner[None, :] + cg[:, None]
            tau = (intercept + slope * r1_nominal) * total * 1e9
            share = c_corner[None, :] / total
            gap10 = detector.V_ESD * share * tau / detector.RAMP_NS * -np.expm1(-detector.RAMP_NS / tau)
            with np.errstate(divide="ignore", invalid="ignore"):
                t_on = detector.RAMP_NS + tau * np.log(gap10 / on_gap[:, None]) + corrections["on"][name]
            good &= gap10 >= need_gap[:, None]
            good &= t_on >= model_target(inputs, on_min, name)
        return good

    possible = meets(high)
    for _ in range(R1_BISECTIONS):
        middle = np.sqrt(low * high)
        fine = meets(middle)
        high = np.where(fine, middle, high)
        low = np.where(fine, low, middle)
    r1 = np.where(possible, high, np.nan)

    # the least R1 must not hold the current past the on-time's upper bound, and C must dwarf Mp1's gate
    for name, need_gap, on_gap, cg, c_corner, intercept, slope in checks:
        total = c_corner[None, :] + cg[:, None]
        with np.errstate(invalid="ignore"):
            tau = (intercept + slope * r1) * total * 1e9
            share = c_corner[None, :] / total
            gap10 = detector.V_ESD * share * tau / detector.RAMP_NS * -np.expm1(-detector.RAMP_NS / tau)
            t_on = detector.RAMP_NS + tau * np.log(gap10 / on_gap[:, None]) + corrections["on"][name]
            r1 = np.where(t_on <= model_target(inputs, on_max, name), r1, np.nan)
        r1 = np.where(c_corner[None, :] >= inputs.c_over_cg * cg[:, None], r1, np.nan)
    return c_grid, r1


# the search

@dataclass
class Candidate:
    area_um2: float
    mp1: tuple
    mp2: tuple
    r1_ohms: float
    c_farads: float


def finger_pairs(inputs, w1_um, w2_um):
    """Mp1's and Mp2's even finger counts to try at one pair of widths: for every count of one device, the fewest
    of the other whose fingers are no taller, since the taller device sets the row's height."""
    pmos = inputs.pmos
    counts1, counts2 = (even_fingers(w_um, pmos["least_finger_w_um"], pmos["greatest_finger_w_um"])
                        for w_um in (w1_um, w2_um))
    if not counts1 or not counts2:
        return []

    def matched(w_um, height, counts):
        fitting = [count for count in counts if w_um / count <= height + 1e-9]
        return fitting[0] if fitting else counts[-1]

    pairs = {(count1, matched(w2_um, w1_um / count1, counts2)) for count1 in counts1}
    pairs |= {(matched(w1_um, w2_um / count2, counts1), count2) for count2 in counts2}
    return sorted(pairs, key=lambda pair: pair[0] + pair[1])


def _round_ohms(ohms):
    """R1 up to three significant figures, so that the design file reads as a designer would write it."""
    scale = 10 ** (math.floor(math.log10(ohms)) - 2)
    return math.ceil(ohms / scale - 1e-9) * scale


def _round_farads(farads):
    scale = 10 ** (math.floor(math.log10(farads)) - 2)
    return math.ceil(farads / scale - 1e-9) * scale


def candidates(inputs, rows, places, widths1, widths2, lengths, corrections, mn1_size, clamp_fingers):
    """Every pair of widths and lengths with its least-area C and R1, in order of area."""
    found = []
    for l1 in lengths:
        for l2 in lengths:
            w1, w2 = (grid.ravel() for grid in np.meshgrid(widths1, widths2, indexing="ij"))
            c_grid, r1 = tail_candidates(inputs, rows, places, l1, l2, w1, w2, corrections)
            for index in range(w1.size):
                pairs = finger_pairs(inputs, w1[index], w2[index])
                columns = [column for column in range(len(c_grid)) if not math.isnan(r1[index, column])]
                if not pairs or not columns:
                    continue

                # the finger counts of least area, at the first C that the tail allows
                ohms, farads = _round_ohms(r1[index, columns[0]]), _round_farads(c_grid[columns[0]])
                folded = []
                for count1, count2 in pairs:
                    trial = build(inputs, (w1[index], l1, count1), (w2[index], l2, count2), *mn1_size, ohms, farads,
                                  clamp_fingers)
                    folded.append((area.cells(trial)["rail_clamp"].area_um2, count1 + count2, count1, count2))
                _, _, count1, count2 = min(folded)
                mp1, mp2 = (w1[index], l1, count1), (w2[index], l2, count2)

                best = None
                for column in columns:
                    c_farads = c_grid[column]
                    ohms, farads = _round_ohms(r1[index, column]), _round_farads(c_farads)
                    candidate = build(inputs, mp1, mp2, *mn1_size, ohms, farads, clamp_fingers)
                    size = area.cells(candidate)["rail_clamp"].area_um2
                    # where the plates stand over the clamp, a larger C costs nothing, and R1 gets shorter
                    if best is None or (size, ohms) < (best.area_um2, best.r1_ohms):
                        best = Candidate(size, mp1, mp2, ohms, farads)
                if best is not None:
                    found.append(best)
    found.sort(key=candidate_order)
    return found


def candidate_order(candidate):
    """The block's outline first, then the narrower Mp2, whose drain junction sets the bounce current, then the
    narrower Mp1 and the shorter R1."""
    return round(candidate.area_um2, 3), candidate.mp2[0], candidate.mp1[0], candidate.r1_ohms


def bounce_figures(inputs, places, candidate_design):
    return {place.corner.name: detector.predict_bounce(candidate_design, place.corner, tables=place.tables,
                                                       mn1_parts=place.mn1_parts).itrig_max_ua
            for place in places}


def meets_bounce(inputs, rows, figures):
    row = next(row for row in rows if row.name == "bounce_current")
    return all(value <= model_target(inputs, row, name) for name, value in figures.items())


def ramp_figures(candidate_design, places):
    return {place.corner.name: detector.predict(candidate_design, place.corner, tables=place.tables)
            for place in places}


def closed_form(place, l1, l2, w1, w2, r1_ohms, c_farads, r1_model="rhigh", r1_w_um=0.5):
    """The ESD ramp's peak current (mA) and on-time (ns) at one corner in the search's closed form, for arrays
    of Mp1's and Mp2's widths, R1's nominal ohms and C's farads that broadcast together. The series current is
    taken at each pair of widths itself, where the search interpolates it in the ratio of widths."""
    w1, w2, r1_ohms, c_farads = (array.ravel() for array in np.broadcast_arrays(
        np.asarray(w1, float), np.asarray(w2, float), np.asarray(r1_ohms, float), np.asarray(c_farads, float)))
    passives = place.tables.passives
    curves = detector.series_ma(place.tables.pmos, l1, w1[:, None], l2, w2[:, None],
                                np.full((w1.size, GAPS.size), detector.V_ESD), GAPS[None, :])
    intercept, slope = _resistor_line(r1_model, r1_w_um, passives)
    c = _c_at(c_farads, passives)
    cg = sum(place.tables.pmos.value(part, *detector.CG_BIAS, 0.0, l_um=l1) for part in ("cgs", "cgd", "cgb")) * w1
    tau = (intercept + slope * r1_ohms) * (c + cg) * 1e9
    gap10 = detector.V_ESD * c / (c + cg) * tau / detector.RAMP_NS * -np.expm1(-detector.RAMP_NS / tau)
    peak = np.array([np.interp(gap, GAPS, curve) for gap, curve in zip(gap10, curves)])
    on_gap = _gap_for(curves, np.full(w1.size, detector.ON_MA))
    with np.errstate(divide="ignore", invalid="ignore"):
        t_on = np.where(np.isfinite(on_gap), detector.RAMP_NS + tau * np.log(gap10 / on_gap), 0.0)
    return peak, t_on


def surrogate(inputs, places, candidate_design):
    """The closed form's peak and on-time at one design, for the corrections."""
    mp1, mp2, r1 = candidate_design.mos["Mp1"], candidate_design.mos["Mp2"], candidate_design.resistors["R1"]
    found = {}
    for place in places:
        peak, t_on = closed_form(place, mp1.l_um, mp2.l_um, mp1.w_um, mp2.w_um, r1.ohms,
                                 candidate_design.capacitors["C"].farads, r1.model, r1.w_um)
        found[place.corner.name] = (float(peak[0]), float(t_on[0]))
    return found


def meets_ramp(inputs, rows, predictions):
    trigger = next(row for row in rows if row.name == "trigger_current")
    misses = []
    for name, prediction in predictions.items():
        if prediction.itrig_peak_ma < model_target(inputs, trigger, name):
            misses.append(("trigger_current", name, prediction.itrig_peak_ma))
        for row in rows:
            if row.name != "on_time":
                continue
            target = model_target(inputs, row, name)
            if (row.sense == "min" and prediction.t_on_ns < target) or (row.sense == "max" and prediction.t_on_ns > target):
                misses.append(("on_time", name, prediction.t_on_ns))
    return misses


def clamp_folding(inputs, candidate_design):
    """The even finger count of Mtop and Mbot that gives the block the least area."""
    clamp = inputs.clamp
    best = None
    for count in even_fingers(clamp["total_w_um"], clamp["least_finger_w_um"], clamp["greatest_finger_w_um"]):
        trial = replace(candidate_design, mos={**candidate_design.mos, **{
            name: replace(candidate_design.mos[name], fingers=count) for name in ("Mtop", "Mbot")}})
        size = area.cells(trial)["rail_clamp"].area_um2
        if best is None or size < best[0]:
            best = (size, count)
    if best is None:
        raise SizingError("no even finger count folds the clamp within the inputs' finger widths")
    return best[1]


@dataclass
class Result:
    design: object
    predictions: dict
    bounces: dict
    areas: dict
    rounds: int
    mn1: object
    seconds: float


def size(inputs, tables_folder="build/lut", run_folder="build/size", jobs=None, log=print):
    began = time.monotonic()
    _, listed = corners.load(inputs.limits)
    rows = binding_rows(inputs.limits)
    places = [Corner(corner, detector.load_tables(inputs.kit, corner, tables_folder)) for corner in listed.values()]

    # a start from which the clamp's folding is first chosen; each round chooses it again for its detector
    start = build(inputs, (100, 0.45, 4), (100, 0.45, 4), 20, 4, 250e3, 2e-12, 2)
    clamp_fingers = clamp_folding(inputs, start)
    mn1_size = swept = None

    pmos = inputs.pmos
    lengths = pmos["lengths_um"]
    coarse = np.arange(pmos["least_w_um"], pmos["greatest_w_um"] + 1e-9, pmos["coarse_step_um"])
    corrections = {"peak": {place.corner.name: 1.0 for place in places},
                   "on": {place.corner.name: 0.0 for place in places}}
    swept_at = None
    for round_number in range(1, ROUNDS + 1):
        # Mn1 takes the clamp's isolbox, whose size follows the clamp's folding
        if swept_at != clamp_fingers:
            mn1_size, swept = _size_mn1(inputs, listed, places, start, clamp_fingers, run_folder, jobs, log)
            swept_at = clamp_fingers
        listed_candidates = candidates(inputs, rows, places, coarse, coarse, lengths, corrections, mn1_size,
                                       clamp_fingers)
        chosen = _walk(inputs, rows, places, listed_candidates, mn1_size, clamp_fingers)
        if chosen is None:
            raise SizingError(f"round {round_number}: none of the {min(WALK, len(listed_candidates))} candidates "
                              f"of least area on the coarse grid that meet the ESD ramp's targets meets the bounce's")

        # a finer grid round the coarse choice, at its lengths
        fine_step = pmos["fine_step_um"]
        near1 = _near(chosen.mp1[0], pmos, fine_step)
        near2 = _near(chosen.mp2[0], pmos, fine_step)
        refined = candidates(inputs, rows, places, near1, near2, sorted({chosen.mp1[1], chosen.mp2[1]}), corrections,
                             mn1_size, clamp_fingers)
        chosen = _walk(inputs, rows, places, refined, mn1_size, clamp_fingers) or chosen

        sized = build(inputs, chosen.mp1, chosen.mp2, *mn1_size, chosen.r1_ohms, chosen.c_farads, clamp_fingers)
        sized = _best_fingers(inputs, rows, places, sized)
        folding = clamp_folding(inputs, sized)
        sized = build(inputs, _spec(sized, "Mp1"), _spec(sized, "Mp2"), *mn1_size, chosen.r1_ohms, chosen.c_farads,
                      folding)
        predictions = ramp_figures(sized, places)
        misses = meets_ramp(inputs, rows, predictions)
        if folding != swept_at:
            misses.append(("the clamp's folding", f"{folding} fingers", f"Mn1 was sized at {swept_at}"))
        clamp_fingers = folding
        log(f"round {round_number}: Mp1 {_spec(sized, 'Mp1')}, Mp2 {_spec(sized, 'Mp2')}, R1 {chosen.r1_ohms:g} ohm, "
            f"C {chosen.c_farads:g} F, block {area.cells(sized)['rail_clamp'].area_um2:.0f} um2"
            + (f"; the full model misses {misses}" if misses else "; the full model meets every target"))
        if not misses:
            bounces = bounce_figures(inputs, places, sized)
            return Result(sized, predictions, bounces, area.cells(sized), round_number, swept,
                          time.monotonic() - began)
        closed = surrogate(inputs, places, sized)
        corrections = {
            "peak": {name: corrections["peak"][name] * predictions[name].itrig_peak_ma / closed[name][0]
                     for name in closed},
            "on": {name: corrections["on"][name] + predictions[name].t_on_ns - closed[name][1] for name in closed},
        }
    raise SizingError(f"after {ROUNDS} rounds the full model still misses {misses}")


def _size_mn1(inputs, listed, places, start, clamp_fingers, run_folder, jobs, log):
    """Mn1 by a direct sweep with the clamp folded in clamp_fingers, then its gate capacitances at each corner's
    gl, which the bounce model takes."""
    folded = build(inputs, *(_spec(start, name) for name in ("Mp1", "Mp2")), 20, 4, 250e3, 2e-12, clamp_fingers)
    finger_w = inputs.mn1["finger_w_um"]
    swept = mn1.least_width(folded, list(listed.values()), inputs.mn1["hold_mv"], finger_w,
                            Path(run_folder) / "mn1", fingers=MN1_FINGERS, extra_ua=inputs.mn1["extra_ua"],
                            jobs=jobs or mn1.JOBS)
    mn1_size = (swept.fingers * finger_w, swept.fingers)
    log(f"Mn1: {swept.fingers} fingers of {finger_w:g} um hold the free TRIG within {inputs.mn1['hold_mv']:g} mV "
        f"in the bounce with the clamp in {clamp_fingers} fingers (worst {swept.worst_corner}, "
        f"{swept.worst_mv:.1f} mV)")
    device = build(inputs, *(_spec(start, name) for name in ("Mp1", "Mp2")), *mn1_size, 250e3, 2e-12,
                   clamp_fingers).mos["Mn1"]

    def gate_parts(place):
        gl = detector.gl_bias(folded, place.corner, place.tables.passives)
        return detector.lv_gate_parts(device, place.corner, gl, Path(run_folder) / "mn1_gate" / place.corner.name)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for place, parts in zip(places, pool.map(gate_parts, places)):
            place.mn1_parts = parts
    return mn1_size, swept


def _near(w_um, pmos, step):
    low = max(pmos["least_w_um"], w_um - 4 * pmos["coarse_step_um"] / 2)
    high = min(pmos["greatest_w_um"], w_um + 4 * pmos["coarse_step_um"] / 2)
    return np.arange(low, high + 1e-9, step)


def _spec(candidate_design, name):
    device = candidate_design.mos[name]
    return (device.w_um, device.l_um, device.fingers)


def _walk(inputs, rows, places, listed_candidates, mn1_size, clamp_fingers):
    """The first candidate, in order of area, that the bounce model passes."""
    for candidate in listed_candidates[:WALK]:
        trial = build(inputs, candidate.mp1, candidate.mp2, *mn1_size, candidate.r1_ohms, candidate.c_farads,
                      clamp_fingers)
        if meets_bounce(inputs, rows, bounce_figures(inputs, places, trial)):
            return candidate
    return None


def _best_fingers(inputs, rows, places, sized):
    """Mp1's and Mp2's finger counts for the least area at which the bounce still holds."""
    pmos = inputs.pmos
    best = None
    mp1, mp2 = sized.mos["Mp1"], sized.mos["Mp2"]
    for count1 in even_fingers(mp1.w_um, pmos["least_finger_w_um"], pmos["greatest_finger_w_um"]):
        for count2 in even_fingers(mp2.w_um, pmos["least_finger_w_um"], pmos["greatest_finger_w_um"]):
            trial = replace(sized, mos={**sized.mos, "Mp1": replace(mp1, fingers=count1),
                                        "Mp2": replace(mp2, fingers=count2)})
            size = area.cells(trial)["rail_clamp"].area_um2
            if best is not None and size >= best[0]:
                continue
            if meets_bounce(inputs, rows, bounce_figures(inputs, places, trial)):
                best = (size, trial)
    return best[1] if best else sized


# the design file

HEADER = """# Written by fosrail size rail_clamp from {inputs} and the tables of {tables}.
# Change the inputs and size again rather than editing it. MOS widths are totals over all fingers. Resistor
# lengths follow from the value, the width and the kit's nominal sheet resistance, and MIM plates are square.
"""


def _value(number):
    return f"{number:.6g}"


def design_text(result, inputs, tables_folder):
    sized = result.design
    lines = [HEADER.format(inputs=inputs.path, tables=tables_folder), f'block = "{sized.block}"',
             f'kit = "{sized.kit}"', ""]
    for name in ("Mp1", "Mp2", "Mn1", "Mn2", "Mtop", "Mbot"):
        device = sized.mos[name]
        lines += [f"[mos.{name}]", f'model = "{device.model}"', f"w_um = {_value(device.w_um)}",
                  f"l_um = {_value(device.l_um)}", f"fingers = {device.fingers}", ""]
    for name in ("R1", "R2", "R3", "Rg"):
        device = sized.resistors[name]
        lines += [f"[resistor.{name}]", f'model = "{device.model}"', f"ohms = {_value(device.ohms)}",
                  f"w_um = {_value(device.w_um)}", ""]
    for name in ("C", "Cgl"):
        device = sized.capacitors[name]
        lines += [f"[capacitor.{name}]", f'model = "{device.model}"', f"farads = {_value(device.farads)}", ""]

    lines += ["[sizing]", f'inputs = "{inputs.path}"', f"rounds = {result.rounds}",
              "# the share of each row's limit held at its worst corner on the extracted block, counting the inputs'",
              "# extraction allowance of each row and corner",
              "margin = {" + ", ".join(f"{name} = {_value(value)}" for name, value in inputs.margins.items()) + "}",
              f'clamp = "{inputs.clamp["estimate"]}"',
              f"mn1_hold_mv = {_value(inputs.mn1['hold_mv'])}",
              "area_um2 = {" + ", ".join(f"{cell} = {result.areas[cell].area_um2:.0f}" for cell in
                                         ("esd_detector", "stnmos_clamp", "rail_clamp")) + "}", ""]
    for name, prediction in result.predictions.items():
        lines += [f"[predicted.{name}]", f"itrig_peak_ma = {prediction.itrig_peak_ma:.4g}",
                  f"t_on_ns = {prediction.t_on_ns:.4g}", f"bounce_itrig_max_ua = {result.bounces[name]:.4g}", ""]
    return "\n".join(lines)


# closing runs

BENCH_CELLS = {"standby": ("rail_clamp",)}
DETECTOR_AND_CLAMP = ("esd_detector", "stnmos_clamp")
BUILD = ("make", "--no-print-directory", "schematic", "netlist", "benches")

# the standby bench as drawn, and gl's share of VDDL, which the second review's case 2 holds
STANDBY_CONTROL = ["op", "let i_vddh_na = -i(Vvddh) * 1e9", "let i_vddl_na = -i(Vvddl) * 1e9",
                   "let gl_fraction = v(x1.xdet.gl) / v(VDDL)", 'echo "i_vddh_na = $&i_vddh_na"',
                   'echo "i_vddl_na = $&i_vddl_na"', 'echo "gl_fraction = $&gl_fraction"']


def closing_runs(inputs, design_path, netlist_folder="build/netlist", bench_folder="build/benches",
                 run_folder="build/size/closing", lut_folder="build/lut", jobs=None, build_command=BUILD):
    """Every bench at schematic level at every corner on design_path, the candidate just sized, and each binding
    row's figure there with its allowance, against the row's limit with its margin."""
    if build_command:
        build_command = (*build_command, f"DESIGN={design_path}")
        done = subprocess.run(build_command, capture_output=True, text=True)
        if done.returncode != 0:
            raise SizingError(f"{' '.join(build_command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    _, listed = corners.load(inputs.limits)
    rows = binding_rows(inputs.limits)
    temps = {row.bench: row.temp for row in rows if row.temp is not None}

    work = []
    for bench_name in (*("standby", "esd_ramp", "hold_time", "power_on", "bounce", "power_on_high_first"),):
        text = benches.read(Path(bench_folder) / f"{bench_name}.spice")
        if bench_name == "standby":
            text = benches.with_control(text, STANDBY_CONTROL)
        cells = BENCH_CELLS.get(bench_name, DETECTOR_AND_CLAMP)
        netlists = [Path(netlist_folder) / f"{cell}.spice" for cell in cells]
        for corner in listed.values():
            point = benches.Point(corner)
            work.append((bench_name, point, benches.deck(text, netlists, point, temp=temps.get(bench_name))))

    figures = run_closing(work, run_folder, jobs)
    ramp_results = [(benches.Point(listed[name]), found) for name, found in figures["esd_ramp"].items()]
    with_errors, _ = ramp.with_errors(ramp_results, design_path, list(listed.values()), lut_folder)
    figures["esd_ramp"] = {point.name: found for point, found in with_errors}

    return judge(inputs, rows, figures, listed), figures


def judge(inputs, rows, figures, corner_names):
    """Each binding row's closing figure at every corner with its allowance and held figure, and gl's share of
    VDDL against the second review's rule; figures maps a bench to its figures by corner. A missing or garbled
    figure fails."""
    judged = []
    rule = Row("gl_fraction", "standby", "gl_fraction", "min", inputs.divider["least_gl_fraction"], "")
    for row in (rule, *rows):
        for name in corner_names:
            found = figures.get(row.bench, {}).get(name, {})
            value = found.get(row.figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"the closing run of {row.bench} at {name} gave {row.figure} = {value!r}")
            allowance = 0.0 if row is rule else allowance_of(inputs, row, name)
            judged.append(Closing(row, name, value, allowance, row.limit if row is rule else held(inputs, row)))
    return judged


