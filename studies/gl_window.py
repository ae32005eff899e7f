"""The window of the gl divider's ratio k = R3 / (R2 + R3) with R2 and R3 both of rhigh at 0.5 um.

build/venv/bin/python studies/gl_window.py sweep [TOTAL_OHM]
build/venv/bin/python studies/gl_window.py point R2_OHM R3_OHM [--cgl=FARADS] [CORNER ...]
build/venv/bin/python studies/gl_window.py hold R2_OHM R3_OHM

The schematic netlists of build/netlist are run with only the R2 and R3 lines redrawn (and Cgl's, when a
value is given), at every corner of the specification, three ngspice runs at a time in folders under
build/studies/gl_window. sweep steps k by 0.005 and then by 0.001 round each edge of the window, and prints
a Markdown table and the edges. hold sets Mn1's pull-down at 0.1 V against Mp2's largest current in the
held bounce.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fosrail import corners, design, isolation, spice
from fosrail.worst import worst as pick_worst

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import run  # noqa: E402

STUDIES = ROOT / "build" / "studies" / "gl_window"
DETECTOR = ROOT / "build" / "netlist" / "esd_detector.spice"
WINDOW_DECK = ROOT / "studies" / "gl_window.sp.in"
HOLD_DECK = ROOT / "studies" / "gl_hold.sp.in"
TIMEOUT_S = 1800.0
WORKERS = 3

MATERIAL = "rhigh"
WIDTH_UM = 0.5
TOTAL_OHM = 52e3
COARSE = np.round(np.arange(0.88, 0.96 + 1e-9, 0.005), 4)
FINE_STEP = 0.001

# rules: gl at least 90 % of VDD_L in standby, Mn1's stress 5 % under its 1.32 V limit
GL_FRACTION_MIN = 0.90
STRESS_LIMIT_V = 1.32
STRESS_TARGET_V = STRESS_LIMIT_V * 0.95


class WindowError(RuntimeError):
    pass


def resistor_line(name, plus, minus, ohms):
    length = design.resistor_length_um(MATERIAL, ohms, WIDTH_UM)
    return f"X{name} {plus} {minus} VSS {MATERIAL} w={WIDTH_UM:g}e-6 l={length:g}e-6 m=1 b=0"


def drawn_ratio(r2, r3):
    """k of the lengths as drawn, which the grid rounds."""
    ohms = [design.resistor_ohms(MATERIAL, WIDTH_UM, design.resistor_length_um(MATERIAL, value, WIDTH_UM))
            for value in (r2, r3)]
    return ohms[1] / sum(ohms)


def detector(r2, r3, cgl=None, mp2_sense=False):
    """The schematic's esd_detector with R2 and R3 redrawn in rhigh, and Cgl's side for cgl farads if given.
    With mp2_sense, Mp2's drain reaches TRIG through a 0 V source Vmp2."""
    replace = {"XR2": resistor_line("R2", "VDDL", "gl", r2), "XR3": resistor_line("R3", "gl", "VSS", r3)}
    if cgl is not None:
        side = design.cmim_side_um(cgl)
        replace["XCgl"] = f"XCgl gl VSS cap_cmim w={side:g}e-6 l={side:g}e-6 m=1"
    if mp2_sense:
        replace["XMp2"] = None

    lines, found = [], set()
    for line in DETECTOR.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in replace:
            if name in found:
                raise WindowError(f"{DETECTOR} holds {name} twice")
            found.add(name)
            if replace[name] is None:
                words = line.split()
                if words[1] != "TRIG":
                    raise WindowError(f"{DETECTOR}: Mp2's drain is {words[1]}, not TRIG")
                lines.append(" ".join(["XMp2", "mp2_drain", *words[2:]]))
                lines.append("Vmp2 mp2_drain TRIG 0")
                continue
            line = replace[name]
        lines.append(line)
    missing = sorted(set(replace) - found)
    if missing:
        raise WindowError(f"{DETECTOR} has no {', '.join(missing)}")
    return "\n".join(lines)


def fill(template, corner, detector_text):
    width, length = isolation.isolbox_size(design.load(ROOT / "design" / "rail_clamp.toml"))
    text = template.read_text()
    for key, value in {"DETECTOR": detector_text, "ISO_W": f"{width:g}u", "ISO_L": f"{length:g}u"}.items():
        text = text.replace(f"@{key}@", value)
    return run.fill(text, corner)


def simulate(template, case, corner, detector_text):
    deck = fill(template, corner, detector_text)
    done = spice.execute(deck, STUDIES / case / corner.name, TIMEOUT_S, template.name)
    figures = dict(spice.figure_lines(done.output))
    figures["log"] = str(done.log)
    return figures


def point_figures(case, corner, r2, r3, cgl=None):
    figures = simulate(WINDOW_DECK, case, corner, detector(r2, r3, cgl))
    vddl = corner.params["vddl"]
    figures["gl_fraction"] = figures["gl_standby_v"] / vddl
    figures["mn1_stress_v"] = max(figures["mn1_gs_v"], figures["mn1_gd_v"])
    return figures


def run_points(jobs):
    """Figures of every (case, corner, r2, r3, cgl) job by (case, corner name), three runs at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {(case, corner.name): pool.submit(point_figures, case, corner, r2, r3, cgl)
                   for case, corner, r2, r3, cgl in jobs}
        return {key: future.result() for key, future in futures.items()}


def split(k, total):
    r2 = round((1 - k) * total)
    return r2, round(total) - r2


def case_name(k, total):
    return f"k{k:.4f}_total{total:g}"


def sweep_ratios(ratios, total, listed, results):
    jobs = []
    for k in ratios:
        if any((case_name(k, total), name) in results for name in listed):
            continue
        r2, r3 = split(k, total)
        jobs += [(case_name(k, total), corner, r2, r3, None) for corner in listed.values()]
    results.update(run_points(jobs))


def worst(results, ratios, total, listed, figure, pick):
    """(value, corner name) of the figure at each ratio, worst over the corners by pick (min or max)."""
    rows = []
    for k in ratios:
        values = {name: results[case_name(k, total), name][figure] for name in listed}
        name, value = pick_worst(values, "min" if pick is min else "max")
        rows.append((value, name))
    return rows


def edges(results, ratios, total, listed):
    """The lowest k whose gl holds 90 % of VDD_L at every corner, and the highest k whose stress holds its
    target at every corner, with the corner that sets each, or None where no swept k holds."""
    fraction = worst(results, ratios, total, listed, "gl_fraction", min)
    stress = worst(results, ratios, total, listed, "mn1_stress_v", max)
    low = next(((k, name) for k, (value, name) in zip(ratios, fraction) if value >= GL_FRACTION_MIN), None)
    high = next(((k, name) for k, (value, name) in reversed(list(zip(ratios, stress)))
                 if value <= STRESS_TARGET_V), None)
    return low, high


def sweep(total):
    _, listed = corners.load(run.LIMITS)
    results = {}
    sweep_ratios(COARSE, total, listed, results)

    # 0.001 steps across the coarse step that holds each edge
    fine = set()
    low, high = edges(results, COARSE, total, listed)
    for edge, step in ((low, -1), (high, 1)):
        if edge is None:
            continue
        fine |= {round(edge[0] + step * FINE_STEP * i, 4) for i in range(1, 5)}
    ratios = sorted(set(COARSE) | fine)
    sweep_ratios(sorted(fine), total, listed, results)

    print(f"R2 + R3 = {total:g} ohm, both {MATERIAL} at w = {WIDTH_UM} um, Cgl as in the schematic\n")
    print("| k | k drawn | R2 (ohm) | R3 (ohm) | corner | gl standby (V) | gl / VDDL | gl peak (V) | Mn1 stress (V) "
          "| TRIG peak (V) | TRIG least (V) | held bounce current (uA) | VDDL current (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for k in ratios:
        r2, r3 = split(k, total)
        for name in listed:
            f = results[case_name(k, total), name]
            print(f"| {k:.3f} | {drawn_ratio(r2, r3):.4f} | {r2} | {r3} | {name} | {f['gl_standby_v']:.4f} "
                  f"| {f['gl_fraction']:.4f} | {f['gl_peak_v']:.4f} | {f['mn1_stress_v']:.4f} "
                  f"| {f['trig_peak_v']:.4f} | {f['trig_least_v']:.4f} | {f['i_held_max_ua']:.3f} "
                  f"| {f['i_vddl_ua']:.3f} |")

    print("\n| k | least gl / VDDL | at | largest Mn1 stress (V) | at |")
    print("|---|---|---|---|---|")
    fraction = worst(results, ratios, total, listed, "gl_fraction", min)
    stress = worst(results, ratios, total, listed, "mn1_stress_v", max)
    for k, (fmin, fat), (smax, sat) in zip(ratios, fraction, stress):
        print(f"| {k:.3f} | {fmin:.4f} | {fat} | {smax:.4f} | {sat} |")

    low, high = edges(results, ratios, total, listed)
    print()
    print(f"lowest k with gl >= {GL_FRACTION_MIN:g} VDDL at every corner: "
          + ("none swept" if low is None else f"{low[0]:.3f}, set by {low[1]}"))
    print(f"highest k with Mn1 stress <= {STRESS_TARGET_V:.4g} V at every corner: "
          + ("none swept" if high is None else f"{high[0]:.3f}, set by {high[1]}"))


def point(r2, r3, cgl=None, names=()):
    _, listed = corners.load(run.LIMITS)
    picked = corners.pick(listed, list(names))
    case = f"r2_{r2:g}_r3_{r3:g}" + ("" if cgl is None else f"_cgl{cgl:g}")
    results = run_points([(case, corner, r2, r3, cgl) for corner in picked])

    print(f"R2 {r2:g} ohm, R3 {r3:g} ohm, both {MATERIAL} at w = {WIDTH_UM} um, k {r3 / (r2 + r3):.4f} "
          f"(drawn {drawn_ratio(r2, r3):.4f}), Cgl " + ("as in the schematic" if cgl is None else f"{cgl:g} F")
          + "\n")
    print("| corner | VDDL (V) | gl standby (V) | gl / VDDL | gl bounce peak (V) | Mn1 stress (V) "
          "| margin to 1.32 V (%) | TRIG peak (V) | held bounce current (uA) | VDDL current (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in picked:
        f = results[case, corner.name]
        margin = 100 * (1 - f["mn1_stress_v"] / STRESS_LIMIT_V)
        print(f"| {corner.name} | {corner.params['vddl']:g} | {f['gl_standby_v']:.4f} | {f['gl_fraction']:.4f} "
              f"| {f['gl_peak_v']:.4f} | {f['mn1_stress_v']:.4f} | {margin:.2f} | {f['trig_peak_v']:.4f} "
              f"| {f['i_held_max_ua']:.3f} | {f['i_vddl_ua']:.3f} |")


def hold_figures(case, corner, r2, r3):
    return simulate(HOLD_DECK, case, corner, detector(r2, r3, mp2_sense=True))


def hold(r2, r3):
    _, listed = corners.load(run.LIMITS)
    case = f"hold_r2_{r2:g}_r3_{r3:g}"
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(hold_figures, case, corner, r2, r3) for name, corner in listed.items()}
        results = {name: future.result() for name, future in futures.items()}

    print(f"R2 {r2:g} ohm, R3 {r3:g} ohm, both {MATERIAL} at w = {WIDTH_UM} um\n")
    print("| corner | VDDL (V) | gl standby (V) | Mn1 at 0.1 V (mA) | Mp2 into TRIG, held bounce, largest (uA) "
          "| ratio | held bounce current (uA) |")
    print("|---|---|---|---|---|---|---|")
    for name, corner in listed.items():
        f = results[name]
        ratio = f["mn1_sink_ma"] * 1e3 / f["mp2_max_ua"]
        print(f"| {name} | {corner.params['vddl']:g} | {f['gl_standby_v']:.4f} | {f['mn1_sink_ma']:.3f} "
              f"| {f['mp2_max_ua']:.3f} | {ratio:.0f} | {f['i_held_max_ua']:.3f} |")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if args[:1] == ["sweep"] and len(args) <= 2:
            total = float(args[1]) if len(args) == 2 else TOTAL_OHM
            if total < 51e3:
                raise WindowError("R2 + R3 must be at least 51 kOhm")
            sweep(total)
        elif args[:1] == ["point"] and len(args) >= 3:
            options = [arg for arg in args[3:] if arg.startswith("--cgl=")]
            cgl = float(options[-1].removeprefix("--cgl=")) if options else None
            point(float(args[1]), float(args[2]), cgl, [arg for arg in args[3:] if arg not in options])
        elif args[:1] == ["hold"] and len(args) == 3:
            hold(float(args[1]), float(args[2]))
        else:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 2
    except (WindowError, corners.CornerError, design.DesignError, spice.SpiceError, run.StudyError, KeyError,
            ValueError) as error:
        print(f"gl_window.py: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
