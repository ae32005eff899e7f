"""Least-area sizing of the power-on reset on its first cut's equations.

The search runs over the bias current, the divider's current and Cd; for each point the first cut's equations
give R1, R2, the divider and Rd, and its predicted thresholds, delay and quiescent current at every corner. The
point of least area whose predictions hold every row with its margin is written as a candidate, and becomes
design/por.toml only once its closing runs, every POR bench at every corner on its schematic netlist, pass.
"""

import itertools
import math
import subprocess
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import benches, design, por
from .sizing import Closing, SizingError, binding_rows, number_of, numbers_of, run_closing, window_held

INPUTS = Path("design/por.inputs.toml")
OUTPUT = Path("design/por.toml")
BENCHES = ("por_ramp", "por_iq", "por_fast", "por_dip")
BUILD = ("make", "--no-print-directory", "por-schematic", "por-netlist", "por-benches")

# drawn extents of the kit's PCells, um, from a run of the kit's PCells on 2026-12-24 (tests/test_size_por.py
# draws them again): one-finger MOS grow by these past L and W, rhigh by its heads and sides, cmim by its plate
MOS_GROWTH = {"sg13_hv_pmos": (1.92, 1.24), "sg13_hv_nmos": (1.22, 1.04)}
RESISTOR_GROWTH = (1.22, 0.4)
CMIM_GROWTH = 1.2
PNP_AREA_UM2 = {("pnpMPA", 1.0, 2.0): 5.9 * 6.42}


@dataclass(frozen=True)
class Inputs:
    first: por.Inputs
    currents: tuple
    divider_currents: tuple
    farads: tuple
    lag_v: float
    copies: int
    margins: dict
    core_offset: float
    comparator_offset: float
    divider_ppm: float
    quiescent_goal_ua: float


def _numbers(table, key, where):
    return tuple(numbers_of(table, key, where))


def _number(table, key, where):
    """A number of at least 0."""
    value = float(number_of(table, key, where, positive=False))
    if value < 0:
        raise SizingError(f"{where}: {key} must be a number of at least 0, not {value!r}")
    return value


def load_inputs(path=INPUTS):
    try:
        first = por.load_inputs(path)
    except por.FirstCutError as error:
        raise SizingError(str(error)) from None
    where = f"{path}: [sizing]"
    table = tomllib.loads(Path(path).read_text()).get("sizing")
    if not isinstance(table, dict):
        raise SizingError(f"{path}: [sizing] is missing")
    margins = table.get("margin")
    if not isinstance(margins, dict) or "default" not in margins:
        raise SizingError(f"{where}: [sizing.margin] with a default is missing")
    for name in margins:
        if not 0 <= _number(margins, name, f"{where}.margin") < 1:
            raise SizingError(f"{where}.margin: the margin of {name} must lie between 0 and 1")
    copies = table.get("current_copies")
    if not isinstance(copies, int) or isinstance(copies, bool) or copies < 1:
        raise SizingError(f"{where}: current_copies must be a whole number of at least 1")
    single = [name for name, mos in first.mos.items() if mos.fingers != 1 or mos.model not in MOS_GROWTH]
    if single:
        raise SizingError(f"{path}: the area model knows one-finger 3.3 V MOS only, not {', '.join(single)}")
    missing = [name for name in ("M1", "M2", "Ma", "Mb") if name not in first.mos]
    if missing:
        raise SizingError(f"{path}: the mismatch model needs {', '.join(missing)} in [mos]")
    return Inputs(first, _numbers(table, "currents_a", where), _numbers(table, "divider_currents_a", where),
                  _numbers(table, "farads", where), _number(table, "lag_v", where), copies, dict(margins),
                  _number(table, "core_offset_mv_um", where), _number(table, "comparator_offset_mv_um", where),
                  _number(table, "divider_ppm", where), _number(table, "quiescent_goal_ua", where))


# mismatch

def core_gain(resistor_ratio, emitter_ratio):
    """VREF per volt of offset in the core's loop: R2 / R1 through delta-VEB, and 1 / ln(N) more through Q3's VEB
    at the current that the offset moves (VT over delta-VEB)."""
    return resistor_ratio + 1 / math.log(emitter_ratio)


def trip_sigma_v(inputs, resistors, resistor_ratio, trip):
    """One sigma of the comparator's trip over mismatch: the core's offset times VREF's gain and the comparator's
    offset, both over the divider's ratio, and the divider's own ratio, added in quadrature."""
    mos = inputs.first.mos
    core = inputs.core_offset / math.sqrt(mos["M1"].w_um * mos["M1"].l_um) * 1e-3
    comparator = inputs.comparator_offset / math.sqrt(mos["Ma"].w_um * mos["Ma"].l_um) * 1e-3
    ratio = resistors["Rbot"] / (resistors["Rhys"] + resistors["Rtop"] + resistors["Rbot"])
    gain = core_gain(resistor_ratio, inputs.first.bias["emitter_ratio"])
    return math.hypot(core * gain / ratio, comparator / ratio, inputs.divider_ppm * 1e-6 * trip)


def margin_of(inputs, name):
    return inputs.margins.get(name, inputs.margins["default"])


# area

def area_um2(inputs, resistors, farads):
    """The devices' drawn extents summed: each MOS, each rhigh as one straight PCell, each MIM plate and the pnps."""
    total = 0.0
    for mos in inputs.first.mos.values():
        grow_l, grow_w = MOS_GROWTH[mos.model]
        total += (mos.l_um + grow_l) * (mos.w_um + grow_w)
    model, w_um = inputs.first.resistor["model"], inputs.first.resistor["w_um"]
    for name, ohms in resistors.items():
        length = design.resistor_length_um(model, ohms, w_um)
        total += (length + RESISTOR_GROWTH[0]) * (w_um + RESISTOR_GROWTH[1])
    for value in (farads, *inputs.first.fixed_capacitors.values()):
        total += (design.cmim_side_um(value) + CMIM_GROWTH) ** 2
    for device in inputs.first.pnp.values():
        key = (device.model, float(device.w_um), float(device.l_um))
        if key not in PNP_AREA_UM2:
            raise SizingError(f"the area model has no drawn extent for {device.model} at {device.w_um} x {device.l_um} um")
        total += device.count * PNP_AREA_UM2[key]
    return total


# the search

@dataclass(frozen=True)
class Candidate:
    current: float
    divider_current: float
    farads: float
    resistors: dict
    resistor_ratio: float
    trip: float
    predictions: dict
    currents: dict
    area_um2: float
    sigma_v: float


def _limits(inputs):
    rows = binding_rows(inputs.first.limits, stretch=True)
    bounds = {}
    for row in rows:
        bounds.setdefault(row.name, {})[row.sense] = row
    return bounds


# rows whose margin is a share of their window's half-width; every other row's is a share of its limit
WINDOWED = ("rising_threshold", "falling_threshold")


def held(inputs, bounds, row):
    """A threshold holds a share of its window's half-width inside each bound; every other row holds a share of
    its limit, as the delay's window of 5 to 200 us would otherwise ask for 19.6 us."""
    share = margin_of(inputs, row.name)
    both = bounds[row.name]
    if row.name in WINDOWED:
        return window_held(row, both["min"].limit, both["max"].limit, share)
    return row.limit * (1 + share) if row.sense == "min" else row.limit * (1 - share)


# Rd is set this far above the delay's held least, so that its rounding to four figures keeps it there. The
# equation leaves out the gates' own delay and reads 5.3 to 7.2 % short of the sized design's closing runs at the
# five corners, which is on the safe side of the least.
DELAY_HEADROOM = 0.02


def evaluate(inputs, measured, current, divider_current, farads):
    """A candidate's values and predictions, or None where a resistor would fall under the kit's least length."""
    first = replace(inputs.first, delay={**inputs.first.delay,
                                         "margin": margin_of(inputs, "release_delay") + DELAY_HEADROOM})
    resistors, ratio, trip = por.values(first, measured, current, divider_current, farads, inputs.lag_v)
    model, w_um = first.resistor["model"], first.resistor["w_um"]
    try:
        short = [name for name, ohms in resistors.items()
                 if design.resistor_length_um(model, ohms, w_um) < design.MIN_RESISTOR_L_UM]
    except design.DesignError:
        return None
    if short or design.cmim_side_um(farads) < design.MIN_CMIM_SIDE_UM:
        return None
    predictions = por.predict(first, measured, resistors, farads)
    if not measured.pull_up:
        raise SizingError("the measurements hold no pull-up current of the validity hold")
    currents = {name: found.divider_current_a + inputs.copies * found.bias_current_a + measured.pull_up[name]
                for name, found in predictions.items()}
    return Candidate(current, divider_current, farads, resistors, ratio, trip, predictions, currents,
                     area_um2(inputs, resistors, farads), trip_sigma_v(inputs, resistors, ratio, trip))


def predicted(inputs, candidate):
    """Each predicted figure by row and corner, the release with the comparator's lag on the ramp."""
    found = {}
    for name, item in candidate.predictions.items():
        found[name] = {"rising_threshold": item.rising_v + inputs.lag_v, "falling_threshold": item.falling_v,
                       "hysteresis": (item.rising_v + inputs.lag_v - item.falling_v) * 1e3,
                       "release_delay": item.delay_s * 1e6, "quiescent_current": candidate.currents[name] * 1e6}
    return found


def misses(inputs, bounds, candidate):
    """(row, corner, figure, held) of each predicted figure that misses its held bound; the thresholds carry
    three sigma of the mismatch toward each bound."""
    found = []
    spread = 3 * candidate.sigma_v
    for corner, figures in predicted(inputs, candidate).items():
        for name, value in figures.items():
            for sense, row in bounds.get(name, {}).items():
                target = held(inputs, bounds, row)
                if name == "quiescent_current":
                    target = min(target, inputs.quiescent_goal_ua)
                reach = value if name not in WINDOWED else value - spread if sense == "min" else value + spread
                if (sense == "min" and reach < target) or (sense == "max" and reach > target):
                    found.append((name, corner, value, target))
    return found


def search(inputs, measured):
    """The candidate of least area that meets every predicted row with its margin."""
    bounds = _limits(inputs)
    tried = []
    for current, divider_current, farads in itertools.product(inputs.currents, inputs.divider_currents,
                                                              inputs.farads):
        candidate = evaluate(inputs, measured, current, divider_current, farads)
        if candidate is not None:
            tried.append(candidate)
    if not tried:
        raise SizingError("no point of the grid draws every resistor at the kit's least length or more")
    tried.sort(key=lambda candidate: candidate.area_um2)
    for candidate in tried:
        if not misses(inputs, bounds, candidate):
            return candidate, len(tried)
    least = tried[0]
    name, corner, value, target = misses(inputs, bounds, least)[0]
    raise SizingError(f"none of the {len(tried)} points of the grid meets every row; the least, "
                      f"{least.area_um2:.0f} um2, misses {name} at {corner}: {value:.4g} against {target:.4g}")


# the design file

HEADER = """# Written by fosrail size por from {inputs}, the first cut's equations and the pnpMPA sweeps of each corner.
# Change the inputs and size again rather than editing this file by hand. Resistor lengths follow from the
# value, the width and the kit's nominal sheet resistance, and MIM plates are square.
"""


def design_text(inputs, candidate, points):
    first = inputs.first
    lines = [HEADER.format(inputs=first.path), f'block = "{first.block}"', f'kit = "{first.kit}"', ""]
    lines += por.device_lines(first, candidate.resistors, candidate.farads)
    lines += ["# the point of least area of the search that meets every row with its margin; predicted by the first",
              "# cut's equations, the release with the comparator's lag on the ramp",
              "[sizing]", f'inputs = "{first.path}"', f"points = {points}",
              f"bias_current_na = {candidate.current * 1e9:.4g}",
              f"divider_current_ua = {candidate.divider_current * 1e6:.4g}",
              f"resistor_ratio = {candidate.resistor_ratio:.5g}", f"trip_target_v = {candidate.trip:.5g}",
              f"trip_sigma_mv = {candidate.sigma_v * 1e3:.3g}", f"area_um2 = {candidate.area_um2:.0f}", ""]
    for corner, figures in predicted(inputs, candidate).items():
        lines += [f"[predicted.{corner}]", f"vref_v = {candidate.predictions[corner].vref_v:.5g}",
                  f"rising_v = {figures['rising_threshold']:.4g}", f"falling_v = {figures['falling_threshold']:.4g}",
                  f"delay_us = {figures['release_delay']:.4g}", f"quiescent_ua = {figures['quiescent_current']:.4g}",
                  ""]
    return "\n".join(lines)


# closing runs

def closing_runs(inputs, design_path, run_folder, jobs=None, build_command=BUILD):
    """Every POR bench at every corner on the schematic netlist of design_path, and each row's figure there
    against its held bound."""
    if build_command:
        command = (*build_command, f"POR_DESIGN={design_path}")
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise SizingError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    netlist = Path("build/netlist/por.spice")
    work = []
    for bench_name in BENCHES:
        text = benches.read(Path("build/benches") / f"{bench_name}.spice")
        for corner in inputs.first.corners.values():
            point = benches.Point(corner)
            work.append((bench_name, point, benches.deck(text, [netlist], point, hbt=True)))

    return judge(inputs, run_closing(work, run_folder, jobs))


def judge(inputs, figures):
    """Each row's closing figure at every corner against its held bound; a missing or garbled figure fails."""
    bounds = _limits(inputs)
    judged = []
    for both in bounds.values():
        for row in both.values():
            for name in inputs.first.corners:
                value = figures.get(row.bench, {}).get(name, {}).get(row.figure)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"the closing run of {row.bench} at {name} gave {row.figure} = {value!r}")
                judged.append(Closing(row, name, value, 0.0, held(inputs, bounds, row)))
    return judged


def size(inputs, run_folder="build/size/por", jobs=None):
    """The candidate of least area, with the count of grid points that the kit can draw, and the time taken."""
    began = time.monotonic()
    measured = por.measure(inputs.first, Path(run_folder) / "measure", jobs or por.JOBS)
    candidate, points = search(inputs, measured)
    return candidate, points, time.monotonic() - began
