"""The bounce bench's supply edge, and its post step: the detector model's held bounce current for the run's
corner against its figure.

The edge is the specification's linear 1 ns step with sharp corners. The extracted network overshoots for some
10 ps after the lower corner, which a largest time step alone does not resolve, so the edge is written as a PWL
whose points are breakpoints: fine for 50 ps after each corner, coarse along the edge and for 1 ns after it.
"""

from fractions import Fraction

from . import design, detector, runlog, wiring

FIGURE = "itrig_max_ua"
EDGE_START_NS = 100
EDGE_RISE_PS = 1000
STEP_V = 0.33
FINE_PS = Fraction(1, 4)
FINE_SPAN_PS = 50
COARSE_PS = 10
AFTER_PS = 1000


class EdgeError(ValueError):
    pass


def edge_points(fine_ps=FINE_PS, blend_ps=0):
    """The edge as (time from its start in ps, share of the step) at every breakpoint, from the lower corner to
    1 ns after the upper one. With blend_ps each corner is rounded by a quadratic blend of that width centred on
    it, as a real supply edge would have, and the fine points start half a blend before the corner."""
    fine_ps, blend_ps = Fraction(fine_ps), Fraction(blend_ps)
    if fine_ps <= 0 or COARSE_PS % fine_ps or FINE_SPAN_PS % fine_ps:
        raise EdgeError(f"a fine step of {float(fine_ps)} ps does not divide {COARSE_PS} and {FINE_SPAN_PS} ps")
    if blend_ps < 0 or blend_ps / 2 >= FINE_SPAN_PS or (blend_ps / 2) % fine_ps:
        raise EdgeError(f"a blend of {float(blend_ps)} ps does not fit the fine points")
    times = {Fraction(t) for t in range(0, EDGE_RISE_PS + AFTER_PS + 1, COARSE_PS)}
    for corner in (0, EDGE_RISE_PS):
        first = corner - blend_ps / 2
        count = int((FINE_SPAN_PS + blend_ps / 2) / fine_ps)
        times |= {first + k * fine_ps for k in range(count + 1)}
    return [(time, _share(time, blend_ps)) for time in sorted(times)]


def _share(time, blend_ps):
    rise = Fraction(EDGE_RISE_PS)
    half = blend_ps / 2
    if blend_ps and abs(time) < half:
        return (time + half) ** 2 / (2 * blend_ps * rise)
    if blend_ps and abs(time - rise) < half:
        return 1 - (rise - time + half) ** 2 / (2 * blend_ps * rise)
    return min(max(time / rise, Fraction(0)), Fraction(1))


def edge_pwl(fine_ps=FINE_PS, blend_ps=0):
    """The supply's PWL value, from vdd to vdd + 330 mV, in ngspice's syntax."""
    points = edge_points(fine_ps, blend_ps)
    start = EDGE_START_NS * 1000 + points[0][0]
    words = ["0 {vdd}", f"{_ns(start)} {{vdd}}"]
    for time, share in points[1:]:
        value = "vdd" if share == 0 else f"vdd+{STEP_V}*{float(share):.10g}"
        words.append(f"{_ns(EDGE_START_NS * 1000 + time)} {{{value}}}")
    return "pwl(" + " ".join(words) + ")"


def _ns(time_ps):
    return f"{float(time_ps) / 1000:.6f}".rstrip("0").rstrip(".") + "n"


def post(log, corner_name, design_path, limits, lut_folder, cells=None):
    """The lines that the post step prints for one run. With cells, the netlist that the run simulated, TRIG's
    wiring capacitance in its detector is added to the prediction."""
    couplings = None if cells is None else wiring.couplings(cells, "TRIG", "esd_detector")
    prediction = detector.predict_bounce(design.load(design_path), runlog.corner(limits, corner_name), lut_folder,
                                         couplings)
    predicted = prediction.itrig_max_ua if couplings is None else prediction.wired_max_ua
    simulated = runlog.figures(runlog.read(log)).get(FIGURE)
    return [f"bounce_err_pct = {detector.error_pct(predicted, simulated):.6g}",
            f"predicted_itrig_max_ua = {predicted:.6g}"]
