"""The detector under the ESD ramp, predicted from the tables.

While VDDH rises from 0 to 7 V in 10 ns, rc follows as a capacitive divider of C to VSS and Mp1's gate
capacitance to VDDH, and then relaxes through R1 with (C + Cg), which has a closed form. At each time point
mid_p is found by bisection where Mp1's current equals Mp2's current into TRIG held at 0.7 V, both from the
pMOS table and Mp2 with its body effect. The trigger current gives the peak in the first 10 ns and the time
above 10 mA, which stand beside the esd_ramp bench's figures, and the hold-time equations beside hold_time's.

Under the bounce bench's 330 mV, 1 ns step on VDDH, TRIG held at 0 V takes the displacement current of Mp2's
drain junction to its n-well, and that of gl's coupled step through the gate-drain capacitances of Mp2, Mn1 and
Mn2. How fast gl moves on the edge comes from the capacitances of gl, mid_p and rc to VDDH and to each other at
the operating point, and gl then relaxes through R2 in parallel with R3. The channel currents of Mp1 and Mp2
are left out, because they add under 0.3 uA to TRIG, and only after the edge.
"""

import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, lookup, spice

# Mp1's |Vtp|: the model's vth at this Vsg and Vsd (V), source on bulk, as the hold_time bench reads it
VTP_BIAS = (0.6, 3.5)

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"

# ESD ramp bench
V_ESD = 7.0
RAMP_NS = 10.0
WINDOW_NS = 20000.0
TRIG_V = 0.7
ON_MA = 10.0

# Mp1's gate capacitance at Vsg and Vsd (V) halfway through the ESD voltage, in saturation as through most
# of the hold. At tt it runs from about 130 fF near |Vtp| to 225 fF with Mp1 fully on.
CG_BIAS = (V_ESD / 2, V_ESD / 2)

# time points: 0.1 ns along the edge, then geometric steps of 0.76 % to the window's end
EDGE_POINTS = 101
TAIL_POINTS = 1000
BISECTIONS = 32


class DetectorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Prediction:
    corner: str
    r1_ohm: float
    c_farad: float
    cg_farad: float
    vtp: float
    hold_ns: float
    hold_divider_ns: float
    itrig_peak_ma: float
    t_on_ns: float


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise DetectorError(f"{name} = {value!r} is not a positive number")


def hold_time_ns(r1_ohm, c_farad, v_esd, vtp):
    """Time in ns at which VDDH - rc decays from v_esd to |Vtp| with the time constant R1 C."""
    _positive(r1_ohm=r1_ohm, c_farad=c_farad, v_esd=v_esd, vtp=vtp)
    if vtp >= v_esd:
        raise DetectorError(f"|Vtp| of {vtp} V is not below the step of {v_esd} V")
    return r1_ohm * c_farad * math.log(v_esd / vtp) * 1e9


def hold_time_divider_ns(r1_ohm, c_farad, cg_farad, v_esd, vtp):
    """As hold_time_ns, with the step shared between C and Mp1's gate capacitance Cg, and the time constant
    R1 (C + Cg)."""
    _positive(r1_ohm=r1_ohm, c_farad=c_farad, cg_farad=cg_farad, v_esd=v_esd, vtp=vtp)
    total = c_farad + cg_farad
    step = v_esd * c_farad / total
    if vtp >= step:
        raise DetectorError(f"|Vtp| of {vtp} V is not below the {step:.4g} V that the divider leaves across Mp1")
    return r1_ohm * total * math.log(step / vtp) * 1e9


def ohms_at(resistor, passives):
    """Ohms of the drawn resistor with its material's sheet and end resistance at the passives' corner."""
    return design.resistor_ohms(resistor.model, resistor.w_um, resistor.l_um,
                                sheet=getattr(passives, f"{resistor.model}_sheet"),
                                end=getattr(passives, f"{resistor.model}_end"))


def c_at(capacitor, passives):
    return design.cmim_farads(capacitor.side_um, passives.cmim_area, passives.cmim_perimeter)


def gate_farads(pmos, mos):
    vsg, vsd = CG_BIAS
    return sum(pmos.value(name, vsg, vsd, 0.0, l_um=mos.l_um) for name in ("cgs", "cgd", "cgb")) * mos.w_um


def vtp_at(pmos, mos):
    return pmos.vth(*VTP_BIAS, 0.0, l_um=mos.l_um)


def times_ns():
    return np.concatenate([np.linspace(0.0, RAMP_NS, EDGE_POINTS),
                           np.geomspace(RAMP_NS, WINDOW_NS, TAIL_POINTS + 1)[1:]])


def gap_v(times, r1_ohm, c_farad, cg_farad):
    """VDDH - rc, which is Mp1's Vsg, along the ramp and after it."""
    tau_ns = r1_ohm * (c_farad + cg_farad) * 1e9
    share = c_farad / (c_farad + cg_farad)
    slope = V_ESD / RAMP_NS
    on_edge = slope * share * tau_ns * -np.expm1(-np.minimum(times, RAMP_NS) / tau_ns)
    return on_edge * np.exp(-np.maximum(times - RAMP_NS, 0.0) / tau_ns)


def trigger_ma(pmos, mp1, mp2, vddh, gap):
    """Current of Mp1 and Mp2 in series into TRIG, with gl at 0 V.

    In the bench gl rises by some tens of millivolts on the edge, coupled through Mp2's gate, so the peak
    reads a few percent high.
    """
    return series_ma(pmos, mp1.l_um, mp1.w_um, mp2.l_um, mp2.w_um, vddh, gap)


def series_ma(pmos, mp1_l_um, mp1_w_um, mp2_l_um, mp2_w_um, vddh, gap):
    """As trigger_ma, from the lengths and widths of Mp1 and Mp2; the widths may be arrays that broadcast
    with vddh and gap."""
    return series_state(pmos, mp1_l_um, mp1_w_um, mp2_l_um, mp2_w_um, vddh, gap)[0]


def series_state(pmos, mp1_l_um, mp1_w_um, mp2_l_um, mp2_w_um, vddh, gap):
    """The series current (mA) and mid_p (V, NaN where VDDH is below the held TRIG)."""
    vddh, gap, mp1_w, mp2_w = np.broadcast_arrays(np.asarray(vddh, float), np.asarray(gap, float),
                                                  np.asarray(mp1_w_um, float), np.asarray(mp2_w_um, float))
    current = np.zeros(vddh.shape)

    # below 0.7 V on VDDH the held TRIG sits above it, and the figures never read that reverse current
    live = vddh > TRIG_V
    supply, vsg1, width1, width2 = vddh[live], np.clip(gap[live], 0.0, V_ESD), mp1_w[live], mp2_w[live]

    # Mp2's Vbs is held at the table's 6 V edge where mid_p falls below VDDH - 6 V, under 1 V on the 7 V
    # plateau. Mp2 then has under 1 V of Vsg against 6 V of body bias and carries nanoamps at most, so the
    # body effect it misses moves neither figure.
    def mp2_a(middle):
        vbs = np.minimum(supply - middle, pmos.vsb[-1])
        return pmos.id(middle, middle - TRIG_V, vbs, l_um=mp2_l_um) * width2

    def mp1_a(middle):
        return pmos.id(vsg1, supply - middle, 0.0, l_um=mp1_l_um) * width1

    # Mp1's current falls and Mp2's rises as mid_p rises from TRIG to VDDH
    low, high = np.full(supply.shape, TRIG_V), supply.copy()
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = mp1_a(middle) >= mp2_a(middle)
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    middle = np.full(vddh.shape, np.nan)
    middle[live] = 0.5 * (low + high)
    current[live] = mp2_a(middle[live]) * 1e3
    return current, middle


def on_time_ns(times, current_ma):
    """From the first to the last crossing of 10 mA, as the bench measures it: 0 if the current never reaches
    10 mA, and the window's length if it never falls back."""
    times, current_ma = np.asarray(times, float), np.asarray(current_ma, float)
    above = np.flatnonzero(current_ma >= ON_MA)
    if above.size == 0:
        return 0.0
    first, last = above[0], above[-1]
    if last == times.size - 1:
        return float(times[-1])

    rise = times[0]
    if first > 0:
        rise = np.interp(ON_MA, current_ma[[first - 1, first]], times[[first - 1, first]])
    fall = np.interp(ON_MA, current_ma[[last + 1, last]], times[[last + 1, last]])
    return float(fall - rise)


def predict(loaded, corner, lut_folder="build/lut", tables=None):
    """The ESD ramp's figures at one corner; tables, from load_tables, saves reading them again."""
    tables = tables or load_tables(loaded.kit, corner, lut_folder)
    pmos, passives = tables.pmos, tables.passives
    try:
        mp1, mp2 = loaded.mos["Mp1"], loaded.mos["Mp2"]
        resistor, capacitor = loaded.resistors["R1"], loaded.capacitors["C"]
    except KeyError as error:
        raise DetectorError(f"{loaded.path} has no {error.args[0]}") from None
    for mos in (mp1, mp2):
        if mos.model != PMOS:
            raise DetectorError(f"{loaded.path}: {mos.name} is {mos.model}, and the model knows only {PMOS}")

    r1_ohm, c_farad = ohms_at(resistor, passives), c_at(capacitor, passives)
    cg_farad, vtp = gate_farads(pmos, mp1), vtp_at(pmos, mp1)

    times = times_ns()
    vddh = np.minimum(times / RAMP_NS, 1.0) * V_ESD
    current = trigger_ma(pmos, mp1, mp2, vddh, gap_v(times, r1_ohm, c_farad, cg_farad))

    return Prediction(
        corner=getattr(corner, "name", corner), r1_ohm=r1_ohm, c_farad=c_farad, cg_farad=cg_farad, vtp=vtp,
        hold_ns=hold_time_ns(r1_ohm, c_farad, V_ESD, vtp),
        hold_divider_ns=hold_time_divider_ns(r1_ohm, c_farad, cg_farad, V_ESD, vtp),
        itrig_peak_ma=float(current[times <= RAMP_NS].max()), t_on_ns=on_time_ns(times, current))


def table(predictions):
    lines = [f"{'corner':<8} {'R1 kohm':>8} {'C pF':>6} {'Cg fF':>6} {'|Vtp| V':>8} {'hold ns':>8} "
             f"{'divider ns':>10} {'itrig_peak_ma':>13} {'t_on_ns':>8}"]
    for row in predictions:
        lines.append(f"{row.corner:<8} {row.r1_ohm / 1e3:>8.1f} {row.c_farad * 1e12:>6.3f} "
                     f"{row.cg_farad * 1e15:>6.1f} {row.vtp:>8.4f} {row.hold_ns:>8.1f} {row.hold_divider_ns:>10.1f} "
                     f"{row.itrig_peak_ma:>13.2f} {row.t_on_ns:>8.1f}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Tables:
    pmos: object
    nmos: object
    passives: object


def load_tables(kit_name, corner, lut_folder="build/lut"):
    return Tables(lookup.load(PMOS, corner, lut_folder, kit_name), lookup.load(NMOS, corner, lut_folder, kit_name),
                  lookup.load_passives(lut_folder, corner, kit_name))


def error_pct(predicted, simulated):
    """|predicted - simulated| in percent of simulated, and 100 when either is missing or not a finite number,
    or simulated is zero, so that such a figure fails its row."""
    try:
        predicted, simulated = float(predicted), float(simulated)
    except (TypeError, ValueError):
        return 100.0
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        return 100.0
    return abs(predicted - simulated) / abs(simulated) * 100


# Bounce bench: VDDH steps up from vdd by 330 mV in 1 ns, TRIG held at 0 V
BOUNCE_V = 0.33
BOUNCE_RISE_NS = 1.0
BOUNCE_POINTS = 21

# A MOS netlisted with ng fingers and no ad, as, pd or ps takes its drain and source from the kit's own
# subcircuit (sg13_hv_pmos and the others in sg13g2_moshv_mod.lib and sg13g2_moslv_mod.lib, the branch taken
# when as <= 1e-50), whose outer strips are z1 and inner strips z2 wide, at a finger width of at least wmin (um).
KIT_Z1_UM = 0.34
KIT_Z2_UM = 0.38
KIT_WMIN_UM = 0.15

LV_TIMEOUT_S = 60.0


@dataclass(frozen=True)
class Bounce:
    corner: str
    gl_v: float
    mid_p_v: float
    junction_farad: float
    gate_drain_farad: float
    gl_tau_ns: float
    shares: dict
    junction_ua: float
    gl_ua: float
    itrig_max_ua: float
    wired_max_ua: float = None


def kit_diffusion(mos):
    """Drain area (um2) and perimeter (um), then the source's, that the kit's subcircuit gives a MOS netlisted
    without them. With an even finger count the drains are the inner strips, each shared by two fingers."""
    width, count = max(mos.w_um / mos.fingers, KIT_WMIN_UM), mos.fingers
    z1, z2 = KIT_Z1_UM, KIT_Z2_UM
    if count % 2:
        area = width * (z1 + (count - 1) / 2 * z2)
        perimeter = 2 * (width * ((count - 1) / 2 + 1) + z1 + (count - 1) / 2 * z2)
        return area, perimeter, area, perimeter
    inner = max(count - 2, 0) / 2
    return (width * z2 / 2 * count, (width + z2) * count,
            width * (2 * z1 + inner * z2), 2 * (width * (2 + inner) + 2 * z1 + inner * z2))


def gate_parts(table, mos, vgs, vds, vsb):
    return {name: table.value(name, vgs, vds, vsb, l_um=mos.l_um) * mos.w_um for name in ("cgs", "cgd", "cgb")}


def lv_gate_parts(mos, corner, vgs, folder=None):
    """cgs, cgd and cgb in F of a 1.2 V nMOS as netlisted, at vgs with drain, source and bulk at 0 V, from one
    ngspice operating point, since the tables hold only the 3.3 V devices. The run's folder is removed after a
    good run and kept after a failed one."""
    device = f"@n.x{mos.name.lower()}.n{mos.model}"
    deck = "\n".join([
        f"* {mos.name} at {vgs:.6g} V on its gate, {corner.name}",
        *spice.corner_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}", f"Vg g 0 {vgs:.6g}",
        f"X{mos.name} 0 g 0 0 {mos.model} w={mos.w_um:g}u l={mos.l_um:g}u ng={mos.fingers}",
        ".control", "set num_threads=1", "op",
        f"let x_cgs = {device}[cgs] + {device}[cgsol]", f"let x_cgd = {device}[cgd] + {device}[cgdol]",
        f"let x_cgb = {device}[cgb]", "print x_cgs x_cgd x_cgb", ".endc", ".end", ""])
    run_folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="fosrail-lv-gate-"))
    try:
        found = spice.run(deck, run_folder, ("x_cgs", "x_cgd", "x_cgb"), LV_TIMEOUT_S)
    except spice.SpiceError as error:
        raise DetectorError(str(error)) from None
    parts = {name[2:]: value for name, value in found.items() if name in ("x_cgs", "x_cgd", "x_cgb")}
    if not (parts["cgs"] > 0 and parts["cgd"] > 0 and parts["cgb"] >= 0):
        raise DetectorError(f"{mos.name}'s gate capacitances {parts} are not positive; see {run_folder}")
    if folder is None:
        shutil.rmtree(run_folder, ignore_errors=True)
    return parts


def mid_p_bias(pmos, mp1, mp2, vdd, gl):
    """mid_p at the operating point, where Mp1's leakage with rc at VDDH meets Mp2's current into TRIG at 0 V."""
    if not 0 < gl < vdd:
        raise DetectorError(f"gl at {gl:.4g} V is not between 0 V and VDDH at {vdd:g} V")

    def mp1_a(middle):
        return pmos.id(0.0, vdd - middle, 0.0, l_um=mp1.l_um) * mp1.w_um

    def mp2_a(middle):
        return pmos.id(middle - gl, middle, vdd - middle, l_um=mp2.l_um) * mp2.w_um

    # Mp1's current falls and Mp2's rises as mid_p rises from gl to VDDH
    low, high = gl, vdd
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if mp1_a(middle) >= mp2_a(middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _part(parts, name, path):
    try:
        return parts[name]
    except KeyError:
        raise DetectorError(f"{path} has no {name}") from None


def _mos(loaded, name, models):
    mos = _part(loaded.mos, name, loaded.path)
    if mos.model not in models:
        raise DetectorError(f"{loaded.path}: {name} is {mos.model}, and the model knows only {', '.join(models)}")
    return mos


def divider_ohms(loaded, passives):
    """R2 and R3 at the passives' corner."""
    return (ohms_at(_part(loaded.resistors, "R2", loaded.path), passives),
            ohms_at(_part(loaded.resistors, "R3", loaded.path), passives))


def gl_bias(loaded, corner, passives):
    """gl in standby: VDDL of the corner on R2 and R3."""
    r2, r3 = divider_ohms(loaded, passives)
    return corner.params["vddl"] * r3 / (r2 + r3)


def predict_bounce(loaded, corner, lut_folder="build/lut", couplings=None, folder=None, tables=None, mn1_parts=None):
    """The largest current into TRIG held at 0 V under the bounce at one corner of the specification, and with
    couplings (from wiring.couplings of TRIG) the same with TRIG's wiring capacitance to the nets that move. tables
    (from load_tables) and mn1_parts (Mn1's gate capacitances at gl, from lv_gate_parts) save reading and
    simulating them again."""
    vdd, vddl = getattr(corner, "vdd", None), getattr(corner, "params", {}).get("vddl")
    _positive(vdd=vdd, vddl=vddl)
    tables = tables or load_tables(loaded.kit, corner, lut_folder)
    pmos, nmos, passives = tables.pmos, tables.nmos, tables.passives
    mp1, mp2, mn2 = _mos(loaded, "Mp1", (PMOS,)), _mos(loaded, "Mp2", (PMOS,)), _mos(loaded, "Mn2", (NMOS,))
    mn1 = _mos(loaded, "Mn1", ("sg13_lv_nmos", NMOS))
    r2, r3 = divider_ohms(loaded, passives)
    cgl = c_at(_part(loaded.capacitors, "Cgl", loaded.path), passives)
    c = c_at(_part(loaded.capacitors, "C", loaded.path), passives)

    # operating point: rc at VDDH, gl on the divider, mid_p where Mp1's and Mp2's currents meet
    gl = vddl * r3 / (r2 + r3)
    mid = mid_p_bias(pmos, mp1, mp2, vdd, gl)

    # capacitances at the operating point; junction voltages are the reverse bias
    mp1_gate = gate_parts(pmos, mp1, 0.0, vdd - mid, 0.0)
    mp2_gate = gate_parts(pmos, mp2, mid - gl, mid, vdd - mid)
    mn2_gate = gate_parts(nmos, mn2, 0.0, gl, 0.0)
    if mn1_parts is not None:
        mn1_gate = mn1_parts
    elif mn1.model == NMOS:
        mn1_gate = gate_parts(nmos, mn1, gl, 0.0, 0.0)
    else:
        mn1_gate = lv_gate_parts(mn1, corner, gl, folder)
    mp1_area, mp1_perimeter = kit_diffusion(mp1)[:2]
    mp2_drain_area, mp2_drain_perimeter, mp2_source_area, mp2_source_perimeter = kit_diffusion(mp2)
    mn2_area, mn2_perimeter = kit_diffusion(mn2)[:2]
    mid_junction = (pmos.drain_junction(vdd - mid, mp1_area, mp1_perimeter, mp1.w_um)
                    + pmos.drain_junction(vdd - mid, mp2_source_area, mp2_source_perimeter, mp2.w_um))
    gl_total = (cgl + sum(mp2_gate.values()) + sum(mn1_gate.values()) + mn2_gate["cgd"]
                + nmos.drain_junction(gl, mn2_area, mn2_perimeter, mn2.w_um))
    gate_drain = mp2_gate["cgd"] + mn1_gate["cgd"] + mn2_gate["cgd"]

    # each node's share of VDDH's slope at the start of the edge, before any resistor carries a change
    matrix = np.array([[gl_total, -mp2_gate["cgs"], 0.0],
                       [-mp2_gate["cgs"], mid_junction + mp2_gate["cgs"] + mp1_gate["cgd"], -mp1_gate["cgd"]],
                       [0.0, -mp1_gate["cgd"], c + sum(mp1_gate.values())]])
    to_vddh = np.array([mp2_gate["cgb"], mid_junction, mp1_gate["cgs"] + mp1_gate["cgb"]])
    shares = dict(zip(("gl", "mid_p", "rc"), (float(share) for share in np.linalg.solve(matrix, to_vddh))))

    # along the edge: the drain junction's capacitance falls as VDDH rises, and gl's slope decays through R2 || R3
    slope = BOUNCE_V / (BOUNCE_RISE_NS * 1e-9)
    times = np.linspace(0.0, BOUNCE_RISE_NS, BOUNCE_POINTS)
    tau_ns = r2 * r3 / (r2 + r3) * gl_total * 1e9
    decay = np.exp(-times / tau_ns)
    junction = pmos.drain_junction(vdd + BOUNCE_V * times / BOUNCE_RISE_NS, mp2_drain_area, mp2_drain_perimeter,
                                   mp2.w_um) * slope
    coupled = gate_drain * shares["gl"] * slope * decay
    total = junction + coupled

    wired_max = None
    if couplings is not None:
        # Each net moves by its share on the schematic, without the wiring's own load. VSS and VDDL stand still,
        # and Magic's floating pieces (net_*), a few aF each, are left out.
        moving = {"vddh": 1.0, "mid_p": shares["mid_p"], "gl": shares["gl"] * decay, "rc": shares["rc"]}
        wiring = sum(farads * moving[net] for net, farads in couplings.items() if net in moving) * slope
        wired_max = float(np.max(total + wiring)) * 1e6

    return Bounce(
        corner=corner.name, gl_v=gl, mid_p_v=mid,
        junction_farad=float(pmos.drain_junction(vdd, mp2_drain_area, mp2_drain_perimeter, mp2.w_um)),
        gate_drain_farad=gate_drain, gl_tau_ns=tau_ns, shares=shares, junction_ua=float(junction[0]) * 1e6,
        gl_ua=float(coupled[0]) * 1e6, itrig_max_ua=float(total.max()) * 1e6, wired_max_ua=wired_max)


def bounce_table(rows):
    wired = any(row.wired_max_ua is not None for row in rows)
    lines = [f"{'corner':<8} {'gl V':>6} {'mid_p V':>7} {'Cj fF':>6} {'Cgd fF':>6} {'gl share':>8} "
             f"{'junction uA':>11} {'gl uA':>6} {'itrig_max_ua':>12}" + (f" {'with wiring':>11}" if wired else "")]
    for row in rows:
        line = (f"{row.corner:<8} {row.gl_v:>6.3f} {row.mid_p_v:>7.3f} {row.junction_farad * 1e15:>6.2f} "
                f"{row.gate_drain_farad * 1e15:>6.1f} {row.shares['gl']:>8.4f} {row.junction_ua:>11.3f} "
                f"{row.gl_ua:>6.3f} {row.itrig_max_ua:>12.3f}")
        if wired:
            line += f" {row.wired_max_ua:>11.3f}" if row.wired_max_ua is not None else f" {'-':>11}"
        lines.append(line)
    return "\n".join(lines)
