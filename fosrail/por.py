"""First cut of the power-on reset from hand equations, on the kit's pnp, rhigh and cap_cmim as ngspice gives them.

The reference's current I sets delta-VEB = VEB(I) - VEB(I / N) across R1, so I = delta-VEB / R1, and runs through R2
into Q3, so VREF = VEB3(I, T) + (R2 / R1) delta-VEB, with R2 / R1 chosen to make VREF equal at both ends of the
temperature range as rhigh's own temperature coefficient moves I. The plain forms with VT ln(N) and I0 T / T0 stay
as the hand check of the sweep-based ones. The divider sets the comparator's
trips as multiples of VREF, and Rd and Cd hold the release until d reaches the Schmitt trigger's threshold. The
corners enter only through the pnp sweeps, the passives' factors and that threshold, each a direct ngspice run.
"""

import math
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from . import corners, design, kit, passives, pnp, spice
from .sizing import number_of, table_of

INPUTS = Path("design/por.inputs.toml")
OUTPUT = Path("design/por.toml")

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15

# the passives' factors are taken against this corner
REFERENCE = corners.Corner("reference", "tt", 3.3, 27.0, "typ", "typ")
# one rhigh of the block's order of value stands for all of them, since their ends are a few hundred ohms
FACTOR_OHMS = 1e6

RESISTORS = ("R1", "R2", "Rhys", "Rtop", "Rbot", "Rd")
SCHMITT = ("MP1", "MP2", "MP3", "MN1", "MN2", "MN3")
PNP = ("Q1", "Q2", "Q3")
SIGNIFICANT = 4
JOBS = 4


class FirstCutError(RuntimeError):
    pass


# equations

def kelvin(temp):
    return temp + ZERO_CELSIUS


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * kelvin(temp)


def ptat_current(current, temp, reference_temp):
    """The bias current at temp, from current at reference_temp, as I0 T / T0."""
    return current * kelvin(temp) / kelvin(reference_temp)


def bias_resistor(current, ratio, temp):
    """R1 that sets current at temp with emitter ratio N: VT ln(N) / I."""
    return thermal_voltage(temp) * math.log(ratio) / current


def bias_current(r1_ohms, ratio, temp, rhigh_factor=1.0):
    return thermal_voltage(temp) * math.log(ratio) / (r1_ohms * rhigh_factor)


def vref(veb, resistor_ratio, current, temp, emitter_ratio):
    """VEB3 at the bias current plus the PTAT drop of R2: VEB(I, T) + (R2 / R1) VT ln(N)."""
    return veb(current, temp) + resistor_ratio * thermal_voltage(temp) * math.log(emitter_ratio)


def flat_ratio(veb, ratio, current, temps, reference_temp=27.0):
    """R2 / R1 at which VREF is equal at the two temperatures, with the PTAT current I0 T / T0."""
    low, high = temps
    if low == high:
        raise FirstCutError(f"VREF cannot be made flat between {low} C and itself")
    fall = veb(ptat_current(current, low, reference_temp), low) - veb(ptat_current(current, high, reference_temp), high)
    return fall / (math.log(ratio) * (thermal_voltage(high) - thermal_voltage(low)))


def delta_veb(veb, current, temp, ratio):
    """VEB of Q1 at the bias current less that of Q2's ratio devices sharing it: VEB(I) - VEB(I / N)."""
    return veb(current, temp) - veb(current / ratio, temp)


def core_resistor(veb, current, ratio, temp):
    """R1 that sets current at temp, from the sweep's delta-VEB: (VEB(I) - VEB(I / N)) / I."""
    return delta_veb(veb, current, temp, ratio) / current


def core_current(veb, r1_ohms, ratio, temp, rhigh_factor=1.0, rounds=20):
    """The current at which delta-VEB across R1 (rhigh_factor of nominal) equals I R1, by fixed-point rounds."""
    resistance = r1_ohms * rhigh_factor
    current = bias_current(r1_ohms, ratio, temp, rhigh_factor)
    for _ in range(rounds):
        following = delta_veb(veb, current, temp, ratio) / resistance
        if abs(following - current) <= 1e-9 * current:
            return following
        current = following
    raise FirstCutError(f"the core's current at {temp:g} C did not settle in {rounds} rounds")


def core_vref(veb, resistor_ratio, current, temp, ratio):
    """VEB3 at the core's current plus R2's drop, (R2 / R1) times delta-VEB."""
    return veb(current, temp) + resistor_ratio * delta_veb(veb, current, temp, ratio)


def core_flat_ratio(veb, ratio, r1_ohms, temps, rhigh):
    """R2 / R1 at which VREF is equal at the two temperatures, with the core's current set by delta-VEB over R1
    as rhigh(temp) scales it."""
    low, high = temps
    if low == high:
        raise FirstCutError(f"VREF cannot be made flat between {low} C and itself")
    ends = [core_current(veb, r1_ohms, ratio, temp, rhigh(temp)) for temp in (low, high)]
    fall = veb(ends[0], low) - veb(ends[1], high)
    return fall / (delta_veb(veb, ends[1], high, ratio) - delta_veb(veb, ends[0], low, ratio))


def divider(vref, rise, fall, total_ohms):
    """Rhys, Rtop and Rbot of total_ohms that trip at rise with Rhys in and at fall with Rhys shorted."""
    if not 0 < vref < fall < rise:
        raise FirstCutError(f"the trips need 0 < VREF < falling < rising, not {vref:.4g}, {fall:.4g} and {rise:.4g} V")
    bottom = total_ohms * vref / rise
    top = total_ohms * (fall - vref) / rise
    hysteresis = total_ohms * (rise - fall) / rise
    return hysteresis, top, bottom


def divider_total(vdd, current, rhigh_factor):
    """The divider's nominal total that draws current from vdd where rhigh is rhigh_factor of nominal."""
    return vdd / (current * rhigh_factor)


def delay_resistor(target_s, cd, schmitt_fraction, rc_factor):
    """Rd that charges Cd from 0 to schmitt_fraction of the supply in target_s, where Rd Cd is rc_factor of
    nominal."""
    return target_s / (cd * rc_factor * _charge_time_constants(schmitt_fraction))


def delay(rd, cd, schmitt_fraction, rc_factor):
    return rd * cd * rc_factor * _charge_time_constants(schmitt_fraction)


def _charge_time_constants(fraction):
    if not 0 < fraction < 1:
        raise FirstCutError(f"the Schmitt trigger's threshold must lie inside the supply, not at {fraction:.3g} of it")
    return -math.log(1 - fraction)


def threshold(vref, ratio, slope, delay_s=0.0):
    """VDDH at which the output moves on a ramp: the comparator's trip, VREF times the divider's ratio, plus the
    ramp's rise over the delay."""
    return vref * ratio + slope * delay_s


def rising_trip_target(release, slopes, delays):
    """The comparator's rising trip that puts the release on the ramp at release, on average over the corners."""
    return release - sum(slope * delay_s for slope, delay_s in zip(slopes, delays, strict=True)) / len(slopes)


# inputs

@dataclass(frozen=True)
class Inputs:
    path: Path
    block: str
    kit: str
    limits: Path
    corners: dict
    bias: dict
    threshold: dict
    divider: dict
    delay: dict
    resistor: dict
    capacitor: dict
    mos: dict
    pnp: dict
    fixed_capacitors: dict


_table = partial(table_of, error=FirstCutError)
_number = partial(number_of, error=FirstCutError)


def _corner(table, where, listed, limits):
    name = table.get("corner")
    if name not in listed:
        raise FirstCutError(f"{where}: corner {name!r} is not in {limits}, which lists {', '.join(listed)}")
    return name


def _model(table, allowed, where):
    model = table.get("model")
    if model not in allowed:
        raise FirstCutError(f"{where}: model {model!r} is not one of {', '.join(allowed)}")
    return model


def _count(table, key, where):
    value = _number(table, key, where)
    if not isinstance(value, int):
        raise FirstCutError(f"{where}: {key} must be a whole number")
    return value


def load_inputs(path=INPUTS):
    path = Path(path)
    if not path.is_file():
        raise FirstCutError(f"first-cut inputs {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FirstCutError(f"{path}: {error}") from None
    where = str(path)
    for key in ("block", "kit", "limits"):
        if not isinstance(data.get(key), str):
            raise FirstCutError(f"{where}: {key} is missing")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise FirstCutError(f"{where}: {error}") from None
    known = {"block", "kit", "limits", "bias", "threshold", "divider", "delay", "resistor", "capacitor", "mos", "pnp",
             "sizing"}
    unknown = set(data) - known
    if unknown:
        raise FirstCutError(f"{where}: unknown keys {', '.join(sorted(unknown))}")

    limits = Path(data["limits"])
    try:
        _, listed = corners.load(limits)
    except corners.CornerError as error:
        raise FirstCutError(f"{where}: {error}") from None

    # bias
    bias = _table(data, "bias", where)
    _corner(bias, f"{where}: [bias]", listed, limits)
    for key in ("current_a", "emitter_ratio"):
        _number(bias, key, f"{where}: [bias]")
    _number(bias, "temp", f"{where}: [bias]", positive=False)
    temps = bias.get("flat_between_c")
    if not (isinstance(temps, list) and len(temps) == 2):
        raise FirstCutError(f"{where}: [bias] flat_between_c must list two temperatures")
    for temp in temps:
        _number({"flat_between_c": temp}, "flat_between_c", f"{where}: [bias]", positive=False)
    if not bias["emitter_ratio"] > 1:
        raise FirstCutError(f"{where}: [bias] emitter_ratio must exceed 1, not {bias['emitter_ratio']}")

    # trips and delay
    trips = _table(data, "threshold", where)
    for key in ("rising_v", "falling_v", "ramp_s"):
        _number(trips, key, f"{where}: [threshold]")
    if not trips["falling_v"] < trips["rising_v"]:
        raise FirstCutError(f"{where}: [threshold] falling_v must lie below rising_v")
    division = _table(data, "divider", where)
    _number(division, "current_a", f"{where}: [divider]")
    release = _table(data, "delay", where)
    _corner(release, f"{where}: [delay]", listed, limits)
    for key in ("least_s", "farads"):
        _number(release, key, f"{where}: [delay]")
    margin = _number(release, "margin", f"{where}: [delay]", positive=False)
    if not 0 <= margin < 1:
        raise FirstCutError(f"{where}: [delay] margin must lie between 0 and 1, not {margin}")

    # passives
    resistor = _table(data, "resistor", where)
    _model(resistor, kit.RESISTOR_MODELS, f"{where}: [resistor]")
    _number(resistor, "w_um", f"{where}: [resistor]")
    capacitor = _table(data, "capacitor", where)
    _model(capacitor, kit.CAPACITOR_MODELS, f"{where}: [capacitor]")
    fixed_capacitors = {name: _number(table, "farads", f"{where}: [capacitor.{name}]")
                        for name, table in capacitor.items() if isinstance(table, dict)}
    if "Cd" in fixed_capacitors:
        raise FirstCutError(f"{where}: Cd is worked out from [delay], not given in [capacitor]")

    # fixed devices
    mos = {}
    for name, table in _table(data, "mos", where).items():
        at = f"{where}: [mos.{name}]"
        mos[name] = design.Mos(name, _model(table, kit.MOS_MODELS, at), _number(table, "w_um", at),
                               _number(table, "l_um", at), _count(table, "fingers", at))
    missing = [name for name in SCHMITT if name not in mos]
    if missing:
        raise FirstCutError(f"{where}: the Schmitt trigger's {', '.join(missing)} are missing from [mos]")
    bipolar = {}
    for name, table in _table(data, "pnp", where).items():
        at = f"{where}: [pnp.{name}]"
        bipolar[name] = design.Pnp(name, _model(table, kit.PNP_MODELS, at), _number(table, "w_um", at),
                                   _number(table, "l_um", at), _count(table, "count", at))
    missing = [name for name in PNP if name not in bipolar]
    if missing:
        raise FirstCutError(f"{where}: {', '.join(missing)} are missing from [pnp]")
    single = {(device.model, device.w_um, device.l_um) for device in bipolar.values()}
    if len(single) != 1:
        raise FirstCutError(f"{where}: Q1, Q2 and Q3 must be of one model and size")
    if bipolar["Q2"].count != bias["emitter_ratio"] * bipolar["Q1"].count or bipolar["Q3"].count != bipolar["Q1"].count:
        raise FirstCutError(f"{where}: Q2 must be emitter_ratio times Q1, and Q3 equal to Q1")

    return Inputs(path, data["block"], data["kit"], limits, listed, bias, trips, division, release, resistor,
                  capacitor, mos, bipolar, fixed_capacitors)


# runs

def _stand_in(inputs):
    model, w_um = inputs.resistor["model"], inputs.resistor["w_um"]
    farads = inputs.delay["farads"]
    return design.Design(inputs.block, inputs.kit, {},
                         {"R": design.Resistor("R", model, FACTOR_OHMS, w_um,
                                               design.resistor_length_um(model, FACTOR_OHMS, w_um))},
                         {"C": design.Capacitor("C", inputs.capacitor["model"], farads, design.cmim_side_um(farads))},
                         inputs.path)


def mos_line(mos, name, drain, gate, source, bulk):
    """The instance line of one MOS of the inputs, as the sheet draws it."""
    device = mos[name]
    return (f"X{name} {drain} {gate} {source} {bulk} {device.model} w={device.w_um:g}u l={device.l_um:g}u "
            f"ng={device.fingers} m=1")


def part_deck(title, corner, circuit, control):
    """A deck of one part of the cell alone at a corner's MOS and passive models and temperature, with its
    circuit lines and the lines of its .control block, which runs on one ngspice thread."""
    return "\n".join([f"* {title}", *spice.corner_lines(corner.process, corner.res, corner.cap),
                      f".temp {corner.temp:g}", "", *circuit, "", ".control", "set num_threads=1", *control,
                      ".endc", ".end", ""])


def schmitt_deck(mos, corner, supply):
    def line(name, drain, gate, source, bulk):
        return mos_line(mos, name, drain, gate, source, bulk)

    circuit = [f"Vdd VDDH 0 {supply:g}",
               "Vd d 0 0",
               line("MP1", "xp", "d", "VDDH", "VDDH"),
               line("MP2", "yb", "d", "xp", "VDDH"),
               line("MP3", "0", "yb", "xp", "VDDH"),
               line("MN1", "xn", "d", "0", "0"),
               line("MN2", "yb", "d", "xn", "0"),
               line("MN3", "VDDH", "yb", "xn", "0")]
    # the sweep starts each point from the last, so rising d follows the upper branch
    control = [f"dc Vd 0 {supply:g} 1m", f"meas dc d_rising when v(yb)={supply / 2:g} fall=1"]
    return part_deck(f"the Schmitt trigger alone: its rising threshold at {corner.name}", corner, circuit, control)


def schmitt_fraction(mos, corner, supply, folder, timeout=60.0):
    """The Schmitt trigger's rising threshold as a share of its supply."""
    figures = spice.run(schmitt_deck(mos, corner, supply), folder, ["d_rising"], timeout, name="schmitt.sp")
    return figures["d_rising"] / supply


# the validity hold's pull-up: two pMOS in series with their gates at VSS, drawing from VDDH whatever the core does
PULL_UP = ("Mpu1", "Mpu2")


def pull_up_deck(mos, corner):
    """The current of the validity hold's pull-up into refbad held at 0 V, as Mv2 holds it while VREF is up."""
    circuit = [f"Vdd VDDH 0 {corner.vdd:g}",
               "Vref refbad 0 0",
               mos_line(mos, "Mpu1", "pu", "0", "VDDH", "VDDH"),
               mos_line(mos, "Mpu2", "refbad", "0", "pu", "VDDH")]
    control = ["op", "let pull_up_a = i(Vref)", 'echo "pull_up_a = $&pull_up_a"']
    return part_deck(f"the validity hold's pull-up alone at {corner.name}", corner, circuit, control)


def pull_up_current(mos, corner, folder, timeout=60.0):
    """The pull-up's current in A at the corner's supply."""
    missing = [name for name in PULL_UP if name not in mos]
    if missing:
        raise FirstCutError(f"the inputs size no {', '.join(missing)}, the validity hold's pull-up")
    current = spice.run(pull_up_deck(mos, corner), folder, ["pull_up_a"], timeout, name="pull_up.sp")["pull_up_a"]
    if not current > 0:
        raise FirstCutError(f"the pull-up's current at {corner.name} reads {current} A, not a positive current")
    return current


@dataclass(frozen=True)
class Measured:
    sweeps: dict
    rhigh: dict
    cmim: dict
    schmitt: dict
    # rhigh at the bias corner at each temperature of flat_between_c, against the reference
    rhigh_flat: dict = None
    # the validity hold's pull-up current at each corner's supply
    pull_up: dict = None


def measure(inputs, folder, jobs=JOBS):
    """The pnp sweep, the rhigh and cap_cmim factors, the Schmitt trigger's threshold and the validity hold's
    pull-up current of every corner."""
    if not 1 <= jobs <= JOBS:
        raise FirstCutError(f"{jobs} runs at a time; the first cut runs 1 to {JOBS}")
    folder = Path(folder)
    stand_in = _stand_in(inputs)
    supply = inputs.threshold["rising_v"]
    device = inputs.pnp["Q3"]

    work = {("passives", REFERENCE.name): lambda: passives.measure(stand_in, folder / "passives_reference",
                                                                   REFERENCE.process, REFERENCE.res, REFERENCE.cap,
                                                                   REFERENCE.temp)}
    for name, corner in inputs.corners.items():
        work[("pnp", name)] = lambda corner=corner: pnp.sweep(device, corner, folder / f"pnp_{corner.name}")
        work[("passives", name)] = lambda corner=corner: passives.measure(
            stand_in, folder / f"passives_{corner.name}", corner.process, corner.res, corner.cap, corner.temp)
        work[("schmitt", name)] = lambda corner=corner: schmitt_fraction(inputs.mos, corner, supply,
                                                                         folder / f"schmitt_{corner.name}")
        work[("pull_up", name)] = lambda corner=corner: pull_up_current(inputs.mos, corner,
                                                                        folder / f"pull_up_{corner.name}")
    bias = inputs.corners[inputs.bias["corner"]]
    for temp in inputs.bias["flat_between_c"]:
        work[("flat", temp)] = lambda temp=temp: passives.measure(
            stand_in, folder / f"passives_flat_{temp:g}", bias.process, bias.res, bias.cap, temp)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(task) for key, task in work.items()}
        done = {key: future.result() for key, future in futures.items()}

    reference = done[("passives", REFERENCE.name)]
    names = list(inputs.corners)
    return Measured({name: done[("pnp", name)] for name in names},
                    {name: done[("passives", name)]["R"] / reference["R"] for name in names},
                    {name: done[("passives", name)]["C"] / reference["C"] for name in names},
                    {name: done[("schmitt", name)] for name in names},
                    {temp: done[("flat", temp)]["R"] / reference["R"] for temp in inputs.bias["flat_between_c"]},
                    {name: done[("pull_up", name)] for name in names})


# the first cut

@dataclass(frozen=True)
class Prediction:
    corner: str
    vref_v: float
    bias_current_a: float
    trip_rising_v: float
    rising_v: float
    falling_v: float
    delay_s: float
    divider_current_a: float
    rhigh_factor: float
    cmim_factor: float
    schmitt_fraction: float


@dataclass(frozen=True)
class FirstCut:
    resistors: dict
    farads: float
    resistor_ratio: float
    trip_target_v: float
    predictions: dict
    seconds: float


def _rounded(ohms):
    return float(f"{ohms:.{SIGNIFICANT}g}")


def ramp_slope(corner, inputs):
    return corner.vdd / inputs.threshold["ramp_s"]


def predict(inputs, measured, resistors, farads):
    """Each corner's figures from the equations, with the design's rounded values."""
    ratio = inputs.bias["emitter_ratio"]
    total = resistors["Rhys"] + resistors["Rtop"] + resistors["Rbot"]
    rising_ratio = total / resistors["Rbot"]
    falling_ratio = (resistors["Rtop"] + resistors["Rbot"]) / resistors["Rbot"]
    found = {}
    for name, corner in inputs.corners.items():
        rhigh, cmim, fraction = measured.rhigh[name], measured.cmim[name], measured.schmitt[name]
        veb = measured.sweeps[name].veb
        current = core_current(veb, resistors["R1"], ratio, corner.temp, rhigh)
        level = core_vref(veb, resistors["R2"] / resistors["R1"], current, corner.temp, ratio)
        delay_s = delay(resistors["Rd"], farads, fraction, rhigh * cmim)
        found[name] = Prediction(name, level, current, threshold(level, rising_ratio, 0.0),
                                 threshold(level, rising_ratio, ramp_slope(corner, inputs), delay_s),
                                 threshold(level, falling_ratio, 0.0), delay_s, corner.vdd / (total * rhigh), rhigh,
                                 cmim, fraction)
    return found


def values(inputs, measured, current, divider_current, farads, lag_v=0.0):
    """R1, R2, Rhys, Rtop, Rbot and Rd by the equations for a bias current at the bias corner, a divider current
    at the corner of least rhigh and Cd, with the release on the ramp at the inputs' rising_v once the
    comparator's lag on the ramp, lag_v, is counted; and R2 / R1 and the comparator's rising trip."""
    bias, trips, release = inputs.bias, inputs.threshold, inputs.delay
    ratio, bias_temp = bias["emitter_ratio"], bias["temp"]

    # reference core
    sweep = measured.sweeps[bias["corner"]]
    r1 = core_resistor(sweep.veb, current, ratio, bias_temp)
    resistor_ratio = core_flat_ratio(sweep.veb, ratio, r1, bias["flat_between_c"], measured.rhigh_flat.__getitem__)
    level = core_vref(sweep.veb, resistor_ratio, current, bias_temp, ratio)

    # delay at its shortest corner
    shortest = release["corner"]
    rd = delay_resistor(release["least_s"] * (1 + release["margin"]), farads, measured.schmitt[shortest],
                        measured.rhigh[shortest] * measured.cmim[shortest])

    # divider, drawing its current at the corner of least rhigh
    lowest = min(inputs.corners, key=lambda name: measured.rhigh[name])
    total = divider_total(inputs.corners[lowest].vdd, divider_current, measured.rhigh[lowest])
    slopes = [ramp_slope(corner, inputs) for corner in inputs.corners.values()]
    delays = [delay(rd, farads, measured.schmitt[name], measured.rhigh[name] * measured.cmim[name])
              for name in inputs.corners]
    trip = rising_trip_target(trips["rising_v"] - lag_v, slopes, delays)
    hysteresis, top, bottom = divider(level, trip, trips["falling_v"], total)

    resistors = {name: _rounded(ohms) for name, ohms in zip(
        RESISTORS, (r1, resistor_ratio * r1, hysteresis, top, bottom, rd), strict=True)}
    return resistors, resistor_ratio, trip


def first_cut(inputs, folder="build/firstcut/por", jobs=JOBS):
    began = time.monotonic()
    measured = measure(inputs, folder, jobs)
    farads = inputs.delay["farads"]
    resistors, resistor_ratio, trip = values(inputs, measured, inputs.bias["current_a"],
                                             inputs.divider["current_a"], farads)
    return FirstCut(resistors, farads, resistor_ratio, trip, predict(inputs, measured, resistors, farads),
                    time.monotonic() - began)


# the design file

HEADER = """# Written by fosrail firstcut por from {inputs} and the pnpMPA sweeps of each corner.
# Change the inputs and run it again rather than editing this file by hand. Resistor lengths follow from the
# value, the width and the kit's nominal sheet resistance, and MIM plates are square.
"""


def _value(number):
    return f"{number:.6g}"


def device_lines(inputs, resistors, farads):
    """The design file's device tables: the inputs' MOS, pnp and fixed capacitors as given, the resistors and Cd as
    worked out."""
    lines = []
    for device in inputs.mos.values():
        lines += [f"[mos.{device.name}]", f'model = "{device.model}"', f"w_um = {_value(device.w_um)}",
                  f"l_um = {_value(device.l_um)}", f"fingers = {device.fingers}", ""]
    for name, ohms in resistors.items():
        lines += [f"[resistor.{name}]", f'model = "{inputs.resistor["model"]}"', f"ohms = {ohms:.0f}",
                  f"w_um = {_value(inputs.resistor['w_um'])}", ""]
    for name, value in {"Cd": farads, **inputs.fixed_capacitors}.items():
        lines += [f"[capacitor.{name}]", f'model = "{inputs.capacitor["model"]}"', f"farads = {_value(value)}", ""]
    for device in inputs.pnp.values():
        lines += [f"[pnp.{device.name}]", f'model = "{device.model}"', f"w_um = {_value(device.w_um)}",
                  f"l_um = {_value(device.l_um)}", f"count = {device.count}", ""]
    return lines


def design_text(result, inputs):
    lines = [HEADER.format(inputs=inputs.path), f'block = "{inputs.block}"', f'kit = "{inputs.kit}"', ""]
    lines += device_lines(inputs, result.resistors, result.farads)

    lines += ["# predicted by the equations of fosrail.por with the values above; trip_rising_v is the comparator's",
              "# trip and rising_v the release on the ramp, later by the ramp's rise over the delay",
              "[first_cut]", f'inputs = "{inputs.path}"', f"resistor_ratio = {result.resistor_ratio:.5g}",
              f"trip_target_v = {result.trip_target_v:.5g}", ""]
    for prediction in result.predictions.values():
        lines += [f"[first_cut.{prediction.corner}]", f"vref_v = {prediction.vref_v:.5g}",
                  f"bias_current_na = {prediction.bias_current_a * 1e9:.4g}",
                  f"trip_rising_v = {prediction.trip_rising_v:.4g}", f"rising_v = {prediction.rising_v:.4g}",
                  f"falling_v = {prediction.falling_v:.4g}", f"delay_us = {prediction.delay_s * 1e6:.4g}",
                  f"divider_current_ua = {prediction.divider_current_a * 1e6:.4g}",
                  f"rhigh_factor = {prediction.rhigh_factor:.4g}", f"cmim_factor = {prediction.cmim_factor:.4g}",
                  f"schmitt_fraction = {prediction.schmitt_fraction:.4g}", ""]
    return "\n".join(lines)


def write_design(text, path=OUTPUT):
    path = Path(path)
    path.write_text(text)
    return path


def table(result):
    lines = [f"{'corner':<8} {'VREF V':>7} {'I nA':>6} {'trip V':>7} {'rise V':>7} {'fall V':>7} {'delay us':>8} "
             f"{'Idiv uA':>7} {'rhigh':>6} {'cmim':>6} {'schmitt':>7}"]
    for row in result.predictions.values():
        lines.append(f"{row.corner:<8} {row.vref_v:7.4f} {row.bias_current_a * 1e9:6.2f} {row.trip_rising_v:7.4f} "
                     f"{row.rising_v:7.4f} {row.falling_v:7.4f} {row.delay_s * 1e6:8.2f} "
                     f"{row.divider_current_a * 1e6:7.3f} {row.rhigh_factor:6.3f} {row.cmim_factor:6.3f} "
                     f"{row.schmitt_fraction:7.3f}")
    return "\n".join(lines)
