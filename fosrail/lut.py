"""Current-density tables of the kit's 3.3 V MOS devices, and the passives, at the specification's corners.

Each run is one batch ngspice deck in a folder of its own, run by fosrail.spice: one length of one device, with a
unit device for every source-bulk voltage on common gate and drain sources, in one nested DC sweep of Vds
and Vgs that saves the devices' operating-point values. The first run of each corner also measures unit
resistors and MIM capacitors. The raw files are checked against the grid and stored as float32 tables,
one file per device and corner.
"""

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__, design, kit, spice

FINGER_W_UM = 10.0
# one finger's drain and source as the kit's subcircuit draws them (z1 = 0.34 um), given explicitly
DIFFUSION_UM = 0.34
STEP_V = 0.05
MAX_V = 7.0
VSB_STEP_V = 0.25
TIMEOUT_S = 900.0

# operating-point values of the kit's PSP instance; PSP gives them for a pMOS with the signs of an nMOS
SAVED = ("ide", "gm", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "vth", "cjdbot", "cjdsti", "cjdgat")
QUANTITIES = {"id": "A/um", "gm": "S/um", "gds": "S/um", "cgs": "F/um", "cgd": "F/um", "cgb": "F/um", "vth": "V"}
JUNCTION = {"cj_area": "F/um2", "cj_perimeter": "F/um", "cj_gate_edge": "F/um"}

# unit passives: two lengths of each resistor at one width, and two square MIM plates
RESISTOR_W_UM = 0.5
RESISTOR_L_UM = (5.0, 20.0)
RESISTOR_V = 0.1
CMIM_SIDES_UM = (10.0, 20.0)
AC_FREQUENCY = 1e6


class LutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths_um: tuple
    vsb_max: float


# four lengths from the minimum to 2 um, evenly spaced in 1/L, along which the look-up interpolates
DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", 1, (0.45, 0.605, 0.93, 2.0), 2.0),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, (0.40, 0.545, 0.855, 2.0), 6.0),
}


@dataclass(frozen=True)
class Grid:
    """Voltage axes as magnitudes: Vgs and Vds from 0 in equal steps, Vsb in steps that are whole Vds steps."""
    step: float = STEP_V
    maximum: float = MAX_V
    vsb_step: float = VSB_STEP_V

    def __post_init__(self):
        ratio = self.vsb_step / self.step
        if not (self.step > 0 and self.maximum > 0 and abs(ratio - round(ratio)) < 1e-9 and ratio >= 1):
            raise LutError(f"grid of step {self.step} V to {self.maximum} V with Vsb step {self.vsb_step} V "
                           "is not a whole number of steps")

    @property
    def voltages(self):
        return np.arange(round(self.maximum / self.step) + 1) * self.step

    def vsb(self, device):
        return np.arange(round(device.vsb_max / self.vsb_step) + 1) * self.vsb_step

    def record(self, device):
        return {"vgs": [0.0, self.maximum, self.step], "vds": [0.0, self.maximum, self.step],
                "vsb": [0.0, device.vsb_max, self.vsb_step], "l_um": list(device.lengths_um)}


@dataclass(frozen=True)
class Unit:
    device: Device
    corner: object
    index: int
    passives: bool

    @property
    def l_um(self):
        return self.device.lengths_um[self.index]

    @property
    def label(self):
        return f"{self.device.name}_{self.corner.name}_l{self.index}"


def check_device(name):
    if name not in DEVICES:
        raise LutError(f"no table is made for {name!r}; fosrail makes them for {', '.join(DEVICES)}")
    return DEVICES[name]


def diffusion(w_um=FINGER_W_UM):
    """Drain (and source) area in um2 and perimeter in um of one finger."""
    return w_um * DIFFUSION_UM, 2 * (w_um + DIFFUSION_UM)


def instance(device, name, drain, gate, source, bulk, l_um, w_um=FINGER_W_UM):
    area, perimeter = diffusion(w_um)
    return (f"X{name} {drain} {gate} {source} {bulk} {device.name} w={w_um:g}u l={l_um:g}u ng=1 "
            f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u")


def opvar(device, index, value):
    return f"@n.xm{index}.n{device.name}[{value}]"


def _passive_lines():
    lines, measures = [], []
    for model in ("rhigh", "rppd"):
        for length in RESISTOR_L_UM:
            name = f"r_{model}_{length:g}"
            lines += [f"Vr_{model}_{length:g} {name} 0 {RESISTOR_V:g}",
                      f"X{name} {name} 0 0 {model} w={RESISTOR_W_UM:g}u l={length:g}u b=0"]
            measures += [f"let {name} = {RESISTOR_V:g} / -i(vr_{model}_{length:g})", f"print {name}"]
    measures.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    for side in CMIM_SIDES_UM:
        name = f"c_cmim_{side:g}"
        lines += [f"Vc_{side:g} {name} 0 dc 0 ac 1", f"X{name} {name} 0 cap_cmim w={side:g}u l={side:g}u"]
        measures += [f"let {name} = real(1 / (2 * pi * frequency * imag(v({name}) / i(vc_{side:g}))))",
                     f"print {name}"]
    return lines, ["op", *measures]


def passive_names():
    return [f"r_{model}_{length:g}" for model in ("rhigh", "rppd") for length in RESISTOR_L_UM] + \
        [f"c_cmim_{side:g}" for side in CMIM_SIDES_UM]


def deck(unit, grid):
    device, corner = unit.device, unit.corner
    sign = device.polarity
    lines = [f"* fosrail lut: {device.name} at {corner.name}, l = {unit.l_um:g} um, one unit device a "
             "source-bulk voltage", *spice.corner_lines(corner.process, corner.res, corner.cap),
             f".temp {corner.temp:g}", "", "Vd d 0 0", "Vg g 0 0"]

    # an nMOS's bulk sits below its source, a pMOS's n-well above it
    saves = ["v(d)", "v(g)"]
    for index, vsb in enumerate(grid.vsb(device)):
        lines += [f"Vb{index} b{index} 0 {-sign * vsb:g}",
                  instance(device, f"m{index}", "d", "g", "0", f"b{index}", unit.l_um)]
        saves += [opvar(device, index, value) for value in SAVED]

    control = ["set num_threads=1", "set filetype=binary"]
    if unit.passives:
        passive_lines, measures = _passive_lines()
        lines += ["", *passive_lines]
        control += measures

    end, step = sign * grid.maximum, sign * grid.step
    control += ["save " + " ".join(saves), f"dc vd 0 {end:g} {step:g} vg 0 {end:g} {step:g}", "write sweep.raw"]
    return "\n".join([*lines, "", ".control", *control, ".endc", ".end", ""])


def _check_sweep(vectors, grid, device, where):
    sign = device.polarity
    voltages = grid.voltages
    drain = np.tile(voltages, voltages.size) * sign
    gate = np.repeat(voltages, voltages.size) * sign
    for name, expected in (("v(d)", drain), ("v(g)", gate)):
        if np.max(np.abs(vectors[name] - expected)) > 1e-6:
            raise LutError(f"{where}: {name} does not follow the grid's sweep of Vds inside Vgs")


def read_unit(unit, grid, folder):
    """Per-width tables of one run, indexed [vsb, vgs, vds], and the drain junction per unit at vgs = 0."""
    device = unit.device
    count = grid.voltages.size
    vsb = grid.vsb(device)
    names = ["v(d)", "v(g)"] + [opvar(device, index, value) for index in range(vsb.size) for value in SAVED]
    try:
        vectors, command = spice.read_raw(Path(folder) / "sweep.raw", names, count * count)
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    _check_sweep(vectors, grid, device, folder)

    def stack(value):
        return np.stack([vectors[opvar(device, index, value)].reshape(count, count) for index in range(vsb.size)])

    width = FINGER_W_UM
    area, perimeter = diffusion(width)
    tables = {
        "id": stack("ide") / width,
        "gm": stack("gm") / width,
        "gds": stack("gds") / width,
        "cgs": (stack("cgs") + stack("cgsol")) / width,
        "cgd": (stack("cgd") + stack("cgdol")) / width,
        "cgb": stack("cgb") / width,
        "vth": stack("vth"),
    }
    junction = {
        "cj_area": stack("cjdbot")[:, 0, :] / area,
        "cj_perimeter": stack("cjdsti")[:, 0, :] / (perimeter - width),
        "cj_gate_edge": stack("cjdgat")[:, 0, :] / width,
    }
    return tables, junction, command


def junction_tables(junction, grid, device):
    """One axis of drain-bulk voltage from the unit devices' Vds rows, each on the lowest Vsb that reaches it."""
    voltages, vsb = grid.voltages, grid.vsb(device)
    per_vsb = round(grid.vsb_step / grid.step)
    vdb = np.arange(voltages.size + per_vsb * (vsb.size - 1)) * grid.step
    tables = {name: np.empty(vdb.size) for name in junction}
    for point in range(vdb.size):
        index = max(0, math.ceil((point - (voltages.size - 1)) / per_vsb))
        column = point - index * per_vsb
        for name, values in junction.items():
            tables[name][point] = values[index, column]
    return vdb, tables


def read_passives(output, where):
    try:
        figures = spice.parse_figures(output)
    except spice.SpiceError as error:
        raise LutError(f"{where}: {error}") from None
    missing = [name for name in passive_names() if name not in figures]
    if missing:
        raise LutError(f"{where} did not print {', '.join(missing)}")
    for name in passive_names():
        if not figures[name] > 0:
            raise LutError(f"{where}: {name} = {figures[name]:g}, not a positive value")

    result = {}
    short, long = RESISTOR_L_UM
    for model in ("rhigh", "rppd"):
        nominal = design.RESISTOR_NOMINAL[model]
        width_m = RESISTOR_W_UM * 1e-6 + nominal["weff"] + nominal["xw"]
        low, high = figures[f"r_{model}_{short:g}"], figures[f"r_{model}_{long:g}"]
        sheet = (high - low) * width_m / ((long - short) * 1e-6)
        if not sheet > 0:
            raise LutError(f"{where}: the longer {model} is not the larger ({low:g} and {high:g} ohm)")
        end = (low - sheet * short * 1e-6 / width_m) * RESISTOR_W_UM * 1e-6 / 2
        result[model] = {"sheet_ohm": sheet, "end_ohm_m": end, "ohms": {f"{short:g}": low, f"{long:g}": high}}

    # C = area a + perimeter p for two squares of sides s1 and s2
    small, large = CMIM_SIDES_UM
    c_small, c_large = figures[f"c_cmim_{small:g}"], figures[f"c_cmim_{large:g}"]
    matrix = np.array([[small**2, 4 * small], [large**2, 4 * large]])
    area, perimeter = np.linalg.solve(matrix, [c_small, c_large])
    result["cmim"] = {"area_f_um2": float(area), "perimeter_f_um": float(perimeter),
                      "farads": {f"{small:g}": c_small, f"{large:g}": c_large}}
    return result


def _run(unit, grid, folder, timeout):
    began = time.monotonic()
    try:
        output = spice.execute(deck(unit, grid), folder, timeout, name="lut.sp").output
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    tables, junction, command = read_unit(unit, grid, folder)
    passives = read_passives(output, folder) if unit.passives else None
    # a raw file of the full grid is up to 50 MB, and the tables hold all of it
    (Path(folder) / "sweep.raw").unlink()
    return tables, junction, passives, command, time.monotonic() - began


POINT_VALUES = ("gm", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "vth")


def point_deck(device, corner, vgs, vds, vsb, l_um, ac=False, w_um=FINGER_W_UM):
    sign = device.polarity
    gate = f"dc {sign * vgs:g} ac 1" if ac else f"{sign * vgs:g}"
    lines = [f"* {device.name} at {corner.name}: one operating point",
             *spice.corner_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
             f"Vd d 0 {sign * vds:g}", f"Vg g 0 {gate}", f"Vb b 0 {-sign * vsb:g}",
             instance(device, "m0", "d", "g", "0", "b", l_um, w_um), ".control", "set num_threads=1", "op",
             f"let x_id = {-sign} * i(vd)", "print x_id"]
    for value in POINT_VALUES:
        lines += [f"let x_{value} = {opvar(device, 0, value)}", f"print x_{value}"]
    if ac:
        lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let x_cgg = imag(-i(vg)) / (2 * pi * {AC_FREQUENCY:g})", "print x_cgg"]
    return "\n".join([*lines, ".endc", ".end", ""])


def operating_point(device, corner, folder, vgs, vds, vsb, l_um, ac=False, w_um=FINGER_W_UM, timeout=60.0):
    """The per-width values of a one-finger device (by default the unit device) at one point, from one direct
    ngspice run, with the current taken from the drain source's terminal current and, with ac, the whole gate
    capacitance from the AC gate current at 1 MHz, which holds the gate-bulk overlap that no operating-point
    value gives."""
    names = ["x_id", *(f"x_{value}" for value in POINT_VALUES), *(["x_cgg"] if ac else [])]
    try:
        figures = spice.run(point_deck(device, corner, vgs, vds, vsb, l_um, ac, w_um), folder, names, timeout)
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    found = {name[2:]: value for name, value in figures.items()}

    width = w_um
    result = {"id": found["id"] / width, "gm": found["gm"] / width, "gds": found["gds"] / width,
              "cgs": (found["cgs"] + found["cgsol"]) / width, "cgd": (found["cgd"] + found["cgdol"]) / width,
              "cgb": found["cgb"] / width, "vth": found["vth"]}
    if ac:
        result["cgg"] = found["cgg"] / width
    return result


def table_path(out, device, corner):
    return Path(out) / f"{device}_{corner}.npz"


def passives_path(out, corner):
    return Path(out) / f"passives_{corner}.json"


def units(corners, devices):
    found = []
    for corner in corners:
        first = True
        for device in devices:
            for index in range(len(device.lengths_um)):
                found.append(Unit(device, corner, index, first))
                first = False
    return found


def cores():
    return len(os.sched_getaffinity(0))


def build(kit_name, corners, devices, out, jobs=None, grid=Grid(), timeout=TIMEOUT_S, report=print):
    """Run every unit, up to jobs at a time, and store the tables; returns the paths written."""
    kit.check_kit(kit_name)
    devices = [check_device(name) if isinstance(name, str) else name for name in devices]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = cores() if jobs is None else jobs
    if jobs < 1:
        raise LutError(f"{jobs} runs at a time run nothing")

    planned = units(corners, devices)
    for unit in planned:
        table_path(out, unit.device.name, unit.corner.name).unlink(missing_ok=True)
        passives_path(out, unit.corner.name).unlink(missing_ok=True)

    # the longest runs first, so that the last ones to start are short
    order = sorted(planned, key=lambda unit: -grid.vsb(unit.device).size)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {unit.label: pool.submit(_run, unit, grid, out / "runs" / unit.label, timeout) for unit in order}
        results, failures = {}, []
        for label, future in futures.items():
            try:
                results[label] = future.result()
            except LutError as error:
                failures.append(str(error))
    if failures:
        raise LutError(f"{len(failures)} of {len(planned)} runs failed; first: {failures[0]}")

    written = []
    for corner in corners:
        for device in devices:
            mine = [unit.label for unit in planned if unit.corner == corner and unit.device == device]
            written.append(_store(out, kit_name, corner, device, grid, [results[label] for label in mine]))
            seconds = sum(results[label][4] for label in mine)
            report(f"{device.name:<13} {corner.name:<8} {len(mine)} runs, {seconds:6.1f} s of ngspice")
        passives = [results[unit.label][2] for unit in planned if unit.corner == corner and unit.passives]
        path = passives_path(out, corner.name)
        record = {"generator": f"fosrail lut {__version__}", "kit": kit_name, "corner": corner.record(),
                  **passives[0]}
        path.write_text(json.dumps(record, indent=2) + "\n")
        written.append(path)
    return written


def _store(out, kit_name, corner, device, grid, results):
    tables = {name: np.stack([result[0][name] for result in results]).astype(np.float32) for name in QUANTITIES}
    vdb, junction = junction_tables(results[0][1], grid, device)
    area, perimeter = diffusion()
    meta = {
        "generator": f"fosrail lut {__version__}", "simulator": results[0][3], "kit": kit_name,
        "device": device.name, "corner": corner.record(), "grid": grid.record(device),
        "unit": {"w_um": FINGER_W_UM, "fingers": 1, "ad_um2": area, "pd_um": perimeter},
        "axes": ["l_um", "vsb", "vgs", "vds"], "units": {**QUANTITIES, **JUNCTION},
        "signs": "voltages and values as magnitudes: Vgs, Vds and Vsb of an nMOS, Vsg, Vsd and Vbs of a pMOS",
    }
    path = table_path(out, device.name, corner.name)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), l_um=np.array(device.lengths_um),
             vsb=grid.vsb(device), vgs=grid.voltages, vds=grid.voltages, vdb=vdb, **tables,
             **{name: values.astype(np.float32) for name, values in junction.items()})
    os.replace(partial, path)
    return path
