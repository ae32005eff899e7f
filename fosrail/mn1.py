"""Mn1's width from a direct ngspice sweep under the bounce, since the tables hold only the 3.3 V devices.

Each corner runs one transient deck that holds a copy of the little circuit per candidate width, side by side:
Mn1 with its gate on gl, its drain on a TRIG of its own and its own isolbox from that TRIG to VDDH, which steps up
by 330 mV in 1 ns from the corner's vdd. The deck prints each TRIG's value at the start and just before the edge,
and its largest value after, and the least width whose rise stays at or below the target at every corner is chosen.
"""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bounce, design, isolation, spice, worst

# candidate Mn1 sizes in whole fingers, a fixed grid
FINGERS = tuple(range(1, 25))

# one run a corner
JOBS = 5
TIMEOUT_S = 600.0

# bounce timing (ns): the edge starts after a settled stretch and the run stops a while after its top corner
EDGE_START_NS = 2.0
RISE_NS = bounce.EDGE_RISE_PS / 1000
AFTER_NS = 2.0
STEP_NS = 0.005

# The detector adds up to 10 uA into TRIG during the edge (the bounce_current row), so each copy takes it too
# unless the caller passes another extra_ua.
DETECTOR_UA = 10.0

# TRIG at the start and before the edge must sit within this of VSS (mV), or the start was not settled
REST_MV = 1.0

# the kit's least finger width of a 1.2 V MOS (um)
WMIN_UM = 0.15


class Mn1Error(RuntimeError):
    pass


@dataclass(frozen=True)
class CornerSweep:
    corner: str
    gl_v: float
    rises_mv: dict
    seconds: float


@dataclass(frozen=True)
class Sizing:
    hold_mv: float
    finger_w_um: float
    fingers: int
    worst_corner: str
    worst_mv: float
    sweeps: tuple

    @property
    def w_um(self):
        return self.fingers * self.finger_w_um


@dataclass(frozen=True)
class HandCheck:
    corner: str
    fingers: int
    vds_mv: float
    r_ohm: float
    c_well_pf: float
    current_ua: float
    rise_mv: float


def _mn1(loaded):
    try:
        return loaded.mos["Mn1"]
    except KeyError:
        raise Mn1Error(f"{loaded.path} has no Mn1") from None


def _gl(loaded, corner):
    vddl = corner.params.get("vddl")
    if not isinstance(vddl, (int, float)) or not vddl > 0:
        raise Mn1Error(f"corner {corner.name} gives no vddl")
    try:
        return vddl * design.gl_ratio(loaded)
    except design.DesignError as error:
        raise Mn1Error(str(error)) from None


def _check_grid(finger_w_um, fingers):
    if not (isinstance(finger_w_um, (int, float)) and math.isfinite(finger_w_um) and finger_w_um >= WMIN_UM):
        raise Mn1Error(f"a finger width of {finger_w_um!r} um is below the kit's {WMIN_UM} um")
    if not fingers or any(not isinstance(count, int) or count < 1 for count in fingers):
        raise Mn1Error(f"the candidates {fingers!r} are not whole finger counts")
    if list(fingers) != sorted(set(fingers)):
        raise Mn1Error("the candidate finger counts must rise without repeats")


# the sweep deck

def deck(loaded, corner, finger_w_um, fingers=FINGERS, extra_ua=DETECTOR_UA):
    """One corner's transient deck with a copy of Mn1, its isolbox and TRIG (trig_N) per finger count N."""
    _check_grid(finger_w_um, fingers)
    mos = _mn1(loaded)
    w, l = isolation.isolbox_size(loaded)
    gl = _gl(loaded, corner)
    edge_end = EDGE_START_NS + RISE_NS
    stop = edge_end + AFTER_NS
    lines = [f"* {mos.name} sweep under the bounce at {corner.name}, {len(fingers)} widths of {finger_w_um:g} um "
             f"fingers", *spice.corner_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
             f".option gmin={isolation.GMIN:g}", "",
             "* supplies",
             f"Vvddh VDDH 0 pwl(0 {corner.vdd:g} {EDGE_START_NS:g}n {corner.vdd:g} {edge_end:g}n "
             f"{corner.vdd + bounce.STEP_V:g})",
             f"Vgl gl 0 {gl:.6g}", ""]

    # the extra current as a square pulse over the edge, with 1 ps sides
    extra = (f"pwl(0 0 {EDGE_START_NS:g}n 0 {EDGE_START_NS + 0.001:g}n {extra_ua:g}u {edge_end:g}n "
             f"{extra_ua:g}u {edge_end + 0.001:g}n 0)")
    for count in fingers:
        lines += [f"* {count} fingers",
                  f"XMn1_{count} trig_{count} gl 0 0 {mos.model} w={count * finger_w_um:g}u l={mos.l_um:g}u "
                  f"ng={count}",
                  f"Xiso_{count} trig_{count} VDDH 0 isolbox w={w:g}u l={l:g}u",
                  f"Iextra_{count} 0 trig_{count} {extra}"]

    # Without a nodeset, Newton can settle with TRIG near -1 V and tens of mA circling through Mn1's drain
    # junction and the isolbox, which then relaxes before the edge; TRIG starts at VSS instead.
    lines += ["", ".nodeset " + " ".join(f"v(trig_{count})=0" for count in fingers)]

    lines += ["", ".control", "set num_threads=1", f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n"]
    for count in fingers:
        lines += [f"meas tran trig_start_{count} find v(trig_{count}) at=0",
                  f"meas tran trig_rest_{count} find v(trig_{count}) at={EDGE_START_NS:g}n",
                  f"meas tran trig_peak_{count} max v(trig_{count}) from={EDGE_START_NS:g}n to={stop:g}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figure_names(fingers=FINGERS):
    return [f"trig_{kind}_{count}" for count in fingers for kind in ("start", "rest", "peak")]


def rises(figures, corner_name, fingers=FINGERS):
    """TRIG's rise in mV by finger count from a run's figures, refusing a missing figure, an unsettled start and
    a rise that does not fall as Mn1 widens."""
    missing = [name for name in figure_names(fingers) if name not in figures]
    if missing:
        raise Mn1Error(f"{corner_name}: the run printed no {', '.join(missing)}")
    found = {}
    for count in fingers:
        start, rest, peak = (figures[f"trig_{kind}_{count}"] * 1e3 for kind in ("start", "rest", "peak"))
        if not all(math.isfinite(value) for value in (start, rest, peak)):
            raise Mn1Error(f"{corner_name}: TRIG at {count} fingers reads {start}, {rest} and {peak} mV")
        for when, value in (("starts", start), ("reaches the edge", rest)):
            if abs(value) > REST_MV:
                raise Mn1Error(f"{corner_name}: TRIG at {count} fingers {when} at {value:.4g} mV, not settled "
                               f"at VSS")
        if peak <= rest:
            raise Mn1Error(f"{corner_name}: TRIG at {count} fingers never rises above its start of {rest:.4g} mV")
        found[count] = peak - rest
    for smaller, larger in zip(fingers, fingers[1:]):
        if not found[larger] < found[smaller]:
            raise Mn1Error(f"{corner_name}: TRIG rises {found[larger]:.4g} mV at {larger} fingers, not below "
                           f"{found[smaller]:.4g} mV at {smaller}")
    return found


def sweep_corner(loaded, corner, finger_w_um, folder, fingers=FINGERS, extra_ua=DETECTOR_UA):
    text = deck(loaded, corner, finger_w_um, fingers, extra_ua)
    start = time.monotonic()
    try:
        figures = spice.run(text, folder, figure_names(fingers), TIMEOUT_S, name="mn1.sp")
    except spice.SpiceError as error:
        raise Mn1Error(f"{corner.name}: {error}") from None
    seconds = time.monotonic() - start
    return CornerSweep(corner.name, _gl(loaded, corner), rises(figures, corner.name, fingers), seconds)


def sweep(loaded, corners, finger_w_um, folder, fingers=FINGERS, extra_ua=DETECTOR_UA, jobs=JOBS):
    """One run per corner, up to jobs at a time, each in folder/<corner>; the sweeps in the corners' order."""
    chosen = list(corners.values()) if isinstance(corners, dict) else list(corners)
    if not chosen:
        raise Mn1Error("no corner to sweep")
    if not (isinstance(jobs, int) and jobs >= 1):
        raise Mn1Error(f"{jobs!r} runs at a time is not a whole number of at least one")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=min(jobs, len(chosen))) as pool:
        futures = [pool.submit(sweep_corner, loaded, corner, finger_w_um, folder / corner.name, fingers,
                               extra_ua) for corner in chosen]
        return [future.result() for future in futures]


# choosing the width

def pick(sweeps, hold_mv, finger_w_um):
    """The least finger count whose rise is at or below hold_mv at every corner, in a Sizing."""
    if not sweeps:
        raise Mn1Error("no corner swept")
    counts = sorted(sweeps[0].rises_mv)
    for item in sweeps[1:]:
        if sorted(item.rises_mv) != counts:
            raise Mn1Error(f"{item.corner} was swept over other widths than {sweeps[0].corner}")

    # a corner at which no width meets names the target's miss
    short = [(min(item.rises_mv.values()), item) for item in sweeps if min(item.rises_mv.values()) > hold_mv]
    if short:
        best, item = max(short, key=lambda pair: pair[0])
        at = min(item.rises_mv, key=item.rises_mv.get)
        raise Mn1Error(f"no Mn1 width of {counts[0]} to {counts[-1]} fingers of {finger_w_um:g} um holds TRIG's rise "
                       f"to {hold_mv:g} mV at {item.corner}: the best is {best:.4g} mV at {at} fingers")

    for count in counts:
        corner, rise = worst.worst({item.corner: item.rises_mv[count] for item in sweeps}, "max")
        if rise <= hold_mv:
            return Sizing(hold_mv, finger_w_um, count, corner, rise, tuple(sweeps))
    best = min(((max(item.rises_mv[count] for item in sweeps), count) for count in counts))
    raise Mn1Error(f"no Mn1 width of {counts[0]} to {counts[-1]} fingers meets {hold_mv:g} mV at every corner at "
                   f"once; the best is {best[0]:.4g} mV at {best[1]} fingers")


def least_width(loaded, corners, hold_mv, finger_w_um, folder, fingers=FINGERS, extra_ua=DETECTOR_UA,
                jobs=JOBS):
    """Mn1's least width in whole fingers of finger_w_um whose TRIG rises at most hold_mv under the bounce at
    every corner, with the sweeps it was chosen from."""
    if not (isinstance(hold_mv, (int, float)) and math.isfinite(hold_mv) and hold_mv > 0):
        raise Mn1Error(f"a target of {hold_mv!r} mV is not a positive number")
    return pick(sweep(loaded, corners, finger_w_um, folder, fingers, extra_ua, jobs), hold_mv, finger_w_um)


def table(sizing):
    """TRIG's rise in mV, a row per finger count and a column per corner, the chosen row marked."""
    names = [item.corner for item in sizing.sweeps]
    lines = [f"Mn1 in fingers of {sizing.finger_w_um:g} um, TRIG's rise in mV under the bounce, target "
             f"{sizing.hold_mv:g} mV",
             f"{'fingers':>7} {'w um':>7}" + "".join(f" {name:>8}" for name in names)]
    for count in sorted(sizing.sweeps[0].rises_mv):
        mark = "  <" if count == sizing.fingers else ""
        lines.append(f"{count:>7} {count * sizing.finger_w_um:>7.2f}"
                     + "".join(f" {item.rises_mv[count]:>8.2f}" for item in sizing.sweeps) + mark)
    lines.append(f"chosen: {sizing.fingers} fingers, w = {sizing.w_um:g} um, worst {sizing.worst_corner} at "
                 f"{sizing.worst_mv:.2f} mV")
    lines.append(f"{'run s':<15}" + "".join(f" {item.seconds:>8.1f}" for item in sizing.sweeps))
    return "\n".join(lines)


# hand check

def on_resistance(loaded, corner, fingers, finger_w_um, vds_mv, folder):
    """Vds / Id in ohm of Mn1 at fingers, gate on gl, from one ngspice operating point at vds_mv."""
    mos = _mn1(loaded)
    text = "\n".join([
        f"* {mos.name} of {fingers} fingers at {vds_mv:g} mV drain, gate on gl, {corner.name}",
        *spice.corner_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
        f"Vd d 0 {vds_mv / 1e3:.6g}", f"Vgl gl 0 {_gl(loaded, corner):.6g}",
        f"XMn1 d gl 0 0 {mos.model} w={fingers * finger_w_um:g}u l={mos.l_um:g}u ng={fingers}",
        ".control", "set num_threads=1", "op", "let mn1_id = -i(vd)", 'echo "mn1_id = $&mn1_id"', ".endc", ".end",
        ""])
    try:
        current = spice.run(text, folder, ("mn1_id",), TIMEOUT_S, name="mn1_op.sp")["mn1_id"]
    except spice.SpiceError as error:
        raise Mn1Error(f"{corner.name}: {error}") from None
    if not current > 0:
        raise Mn1Error(f"{corner.name}: Mn1 carries {current} A at {vds_mv:g} mV; see {folder}")
    return vds_mv / 1e3 / current


def hand_rise(loaded, corner, fingers, finger_w_um, vds_mv, folder, extra_ua=DETECTOR_UA):
    """TRIG's rise by hand: Mn1's Vds / Id at vds_mv times the isolbox's displacement current under the edge
    (its capacitance at vdd times 0.33 V/ns) and the extra current that the sweep adds."""
    folder = Path(folder)
    r_ohm = on_resistance(loaded, corner, fingers, finger_w_um, vds_mv, folder / "op")
    try:
        c_pf = isolation.alone(isolation.isolbox_size(loaded), folder / "isolbox", corner.process, corner.temp,
                               corner.vdd)["c_well_pf"]
    except spice.SpiceError as error:
        raise Mn1Error(f"{corner.name}: {error}") from None
    if not c_pf > 0:
        raise Mn1Error(f"{corner.name}: the isolbox reads {c_pf} pF")
    current_ua = c_pf * bounce.STEP_V / RISE_NS * 1e3 + extra_ua
    return HandCheck(corner.name, fingers, vds_mv, r_ohm, c_pf, current_ua, r_ohm * current_ua * 1e-3)
