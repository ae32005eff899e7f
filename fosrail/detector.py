"""The detector under the ESD ramp, predicted from the tables.

While VDDH rises from 0 to 7 V in 10 ns, rc follows as a capacitive divider of C to VSS and Mp1's gate
capacitance to VDDH, and then relaxes through R1 with (C + Cg), which has a closed form. At each time point
mid_p is found by bisection where Mp1's current equals Mp2's current into TRIG held at 0.7 V, both from the
pMOS table and Mp2 with its body effect. The trigger current gives the peak in the first 10 ns and the time
above 10 mA, which stand beside the esd_ramp bench's figures, and the hold-time equations beside hold_time's.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import design, lookup

# Mp1's |Vtp|: the model's vth at this Vsg and Vsd (V), source on bulk, as the hold_time bench reads it
VTP_BIAS = (0.6, 3.5)

PMOS = "sg13_hv_pmos"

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


def r1_at(resistor, passives):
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
    vddh, gap = np.broadcast_arrays(np.asarray(vddh, float), np.asarray(gap, float))
    current = np.zeros(vddh.shape)

    # below 0.7 V on VDDH the held TRIG sits above it, and the figures never read that reverse current
    live = vddh > TRIG_V
    supply, vsg1 = vddh[live], np.clip(gap[live], 0.0, V_ESD)

    # Mp2's Vbs is held at the table's 6 V edge where mid_p falls below VDDH - 6 V, under 1 V on the 7 V
    # plateau. Mp2 then has under 1 V of Vsg against 6 V of body bias and carries nanoamps at most, so the
    # body effect it misses moves neither figure.
    def mp2_a(middle):
        vbs = np.minimum(supply - middle, pmos.vsb[-1])
        return pmos.id(middle, middle - TRIG_V, vbs, l_um=mp2.l_um) * mp2.w_um

    def mp1_a(middle):
        return pmos.id(vsg1, supply - middle, 0.0, l_um=mp1.l_um) * mp1.w_um

    # Mp1's current falls and Mp2's rises as mid_p rises from TRIG to VDDH
    low, high = np.full(supply.shape, TRIG_V), supply.copy()
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = mp1_a(middle) >= mp2_a(middle)
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    current[live] = mp2_a(0.5 * (low + high)) * 1e3
    return current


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


def predict(loaded, corner, lut_folder="build/lut"):
    pmos = lookup.load(PMOS, corner, lut_folder, loaded.kit)
    passives = lookup.load_passives(lut_folder, corner, loaded.kit)
    try:
        mp1, mp2 = loaded.mos["Mp1"], loaded.mos["Mp2"]
        resistor, capacitor = loaded.resistors["R1"], loaded.capacitors["C"]
    except KeyError as error:
        raise DetectorError(f"{loaded.path} has no {error.args[0]}") from None
    for mos in (mp1, mp2):
        if mos.model != PMOS:
            raise DetectorError(f"{loaded.path}: {mos.name} is {mos.model}, and the model knows only {PMOS}")

    r1_ohm, c_farad = r1_at(resistor, passives), c_at(capacitor, passives)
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
