"""Hand estimate of the block's standby current from VDDH, and its comparison with the sign-off figure.

In standby the current from VDDH runs through two devices that are off. Mp1 leaks into mid_p, which sits
at gl plus the HV pMOS threshold, and Mbot leaks from mid_n, which sits at VDDL less the HV nMOS threshold
and which Mtop feeds from VDDH. Each device's current per micron comes from one operating point of a
10 um unit device at that bias, and the estimate is the sum of width times that current.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

# threshold targets of the kit's VTPHV10x04 (magnitude) and VTNHV10x045, in V
VTP_HV = 0.65
VTN_HV = 0.70

UNIT_W_UM = 10.0

# The estimate leaves out junction leakage and sets mid_n half a volt low, so it reads about 13 % under
# the schematic at tt. A ratio within 1.5 either way keeps that clear and still fails a factor of 2.
BAND = 1.5

ROW = "standby_current"
WHERE = "tt temp=27"
HEADER = ["row", "where", "value", "unit", "netlist"]

# sign-off writes each figure once in full and once rounded to six digits
DUPLICATE_TOLERANCE = 1e-5

OFF_DEVICES = {"Mp1": "sg13_hv_pmos", "Mbot": "sg13_hv_nmos"}


class StandbyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Term:
    device: str
    model: str
    w_um: float
    l_um: float
    vds: float
    per_um_a: float

    @property
    def current_a(self):
        return self.w_um * self.per_um_a


@dataclass(frozen=True)
class Estimate:
    mos: str
    temp: float
    vddh: float
    vddl: float
    terms: tuple

    @property
    def current_a(self):
        return sum(term.current_a for term in self.terms)

    @property
    def current_na(self):
        return self.current_a * 1e9


@dataclass(frozen=True)
class Comparison:
    estimate_na: float
    figure_na: float
    band: float

    @property
    def ratio(self):
        return self.estimate_na / self.figure_na

    @property
    def within(self):
        return 1 / self.band <= self.ratio <= self.band


def _off_devices(loaded):
    devices = {}
    for name, model in OFF_DEVICES.items():
        mos = loaded.mos.get(name)
        if mos is None:
            raise StandbyError(f"{loaded.path} has no {name}")
        if mos.model != model:
            raise StandbyError(f"{loaded.path}: {name} is {mos.model}, but the estimate needs {model}")
        devices[name] = mos
    return devices


def biases(loaded, vddh=3.3, vddl=1.2):
    """|Vds| of each off device in standby, from the divider and the threshold targets."""
    for name in ("R2", "R3"):
        if name not in loaded.resistors:
            raise StandbyError(f"{loaded.path} has no {name}")
    r2, r3 = loaded.resistors["R2"].ohms, loaded.resistors["R3"].ohms
    gl = vddl * r3 / (r2 + r3)

    found = {"Mp1": vddh - gl - VTP_HV, "Mbot": vddl - VTN_HV}
    for name, vds in found.items():
        if not vds > 0:
            raise StandbyError(f"{name} would see |Vds| = {vds:.3f} V at VDDH = {vddh} V, VDDL = {vddl} V, "
                               "so it is not the off device that the estimate assumes")
    return found


def unit_deck(model, l_um, vds, mos="tt", temp=27.0):
    if model not in kit.MOS_MODELS:
        raise StandbyError(f"unknown MOS model {model!r}")

    # the supply feeds the drain of an nMOS and the source of a pMOS, with gate and bulk at the source
    if model.endswith("pmos"):
        pins = "0 high high high"
    else:
        pins = "high 0 0 0"
    lines = [f"* {model} off, W = {UNIT_W_UM:g} um, L = {l_um:g} um, |Vds| = {vds:.4f} V",
             *spice.corner_lines(mos), f".temp {temp}", "",
             f"Vhigh high 0 {vds:.6f}",
             f"Xunit {pins} {model} w={UNIT_W_UM:g}u l={l_um:g}u ng=1", "",
             ".control", "set num_threads=1", "op", "let i_off = -i(vhigh)", "print i_off", ".endc", ".end", ""]
    return "\n".join(lines)


def off_current_per_um(model, l_um, vds, folder, mos="tt", temp=27.0, timeout=60.0):
    """Current of a unit device in A/um, with its gate at its source."""
    figures = spice.run(unit_deck(model, l_um, vds, mos, temp), folder, ["i_off"], timeout, name="unit.sp")
    current = figures["i_off"]
    if not current > 0:
        raise StandbyError(f"the unit {model} in {folder} draws {current} A, not a positive leakage")
    return current / UNIT_W_UM


def estimate(loaded, folder, mos="tt", temp=27.0, vddh=3.3, vddl=1.2, timeout=60.0):
    devices = _off_devices(loaded)
    found = biases(loaded, vddh, vddl)

    terms = []
    for name, device in devices.items():
        per_um = off_current_per_um(device.model, device.l_um, found[name], Path(folder) / name, mos, temp, timeout)
        terms.append(Term(name, device.model, device.w_um, device.l_um, found[name], per_um))
    return Estimate(mos, temp, vddh, vddl, tuple(terms))


def read_figure(path, row=ROW, where=WHERE, netlist="layout", unit="nA"):
    """The figure of one row of the sign-off's values.csv, at one place, on one kind of netlist, in the given
    unit."""
    path = Path(path)
    if not path.is_file():
        raise StandbyError(f"{path} not found")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))

    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise StandbyError(f"{path} does not begin with the header {','.join(HEADER)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise StandbyError(f"{path}, line {number}: {len(line)} fields, not {len(HEADER)}")
        name, place, text, found_unit, kind = (field.strip() for field in line)
        if (name, place, kind) != (row, where, netlist):
            continue
        try:
            value = float(text)
        except ValueError:
            raise StandbyError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not value > 0:
            raise StandbyError(f"{path}, line {number}: {text} is not a positive current")
        if found_unit != unit:
            raise StandbyError(f"{path}, line {number}: unit {found_unit!r}, not {unit}")
        values.append(value)

    if not values:
        raise StandbyError(f"{path} has no row {row} at {where!r} on the {netlist} netlist")
    if max(values) - min(values) > DUPLICATE_TOLERANCE * max(values):
        raise StandbyError(f"{path} gives {row} at {where!r} as {', '.join(f'{value:g}' for value in values)}")
    return values[0]


def compare(estimate_na, figure_na, band=BAND):
    if not band > 1:
        raise StandbyError(f"a band of {band} holds no ratio but 1")
    for name, value in (("estimate", estimate_na), ("figure", figure_na)):
        if not (math.isfinite(value) and value > 0):
            raise StandbyError(f"the {name} of {value} nA is not a positive current")
    return Comparison(estimate_na, figure_na, band)


def table(result):
    lines = [f"{'device':<6} {'model':<13} {'W um':>6} {'L um':>5} {'|Vds| V':>8} {'pA/um':>9} {'pA':>8}"]
    for term in result.terms:
        lines.append(f"{term.device:<6} {term.model:<13} {term.w_um:>6g} {term.l_um:>5g} {term.vds:>8.3f} "
                     f"{term.per_um_a * 1e12:>9.4f} {term.current_a * 1e12:>8.3f}")
    lines.append(f"{'sum':<6} {'':<13} {'':>6} {'':>5} {'':>8} {'':>9} {result.current_a * 1e12:>8.3f}")
    return "\n".join(lines)
