"""The least-area choice over one slice at the weakest corner, from the tables and from ngspice:
build/venv/bin/python studies/benchmark_slice.py [--jobs N]

Mp1's width, Mp2's width and R1 take eight values each round the design file's point, and every other device
stays there. The esd_ramp bench runs at each of the 512 points on the schematic netlists with the three values
written into a copy of the detector. From the tables, the full detector model predicts the same points, and the
sizing's closed form (fosrail.size.closed_form, which its search uses) does too, followed by the full model at
its choice. Each side takes the least-area point that holds the targets, and the script prints the choices with
their figures from ngspice and the full model, the wall time of each side and the points that the full model
and ngspice judge differently.
"""

import argparse
import csv
import hashlib
import itertools
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import area, benches, corners, design, detector, isolation, kit, lookup, spice, worst  # noqa: E402
from fosrail import size as sizing  # noqa: E402

DESIGN = ROOT / "design" / "rail_clamp.toml"
LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
LUT = ROOT / "build" / "lut"
BENCH = ROOT / "build" / "benches" / "esd_ramp.spice"
NETLISTS = ROOT / "build" / "netlist"
OUT = ROOT / "build" / "benchmark"
CELLS = ("esd_detector", "stnmos_clamp")
FIGURES = ("itrig_peak_ma", "t_on_ns")

# each swept value runs from 0.6x to 1.4x of the sized one in equal ratios, shifted so that one of them is the
# sized value itself: 0.616x to 1.438x for eight values
SPAN = (0.6, 1.4)
VALUES = 8

# the rows' limits with this share of margin, judged on the schematic figure for ngspice and on the model's
# figure for the tables, without the sizing's extraction allowance or model factor
MARGIN = 0.15
ROWS = {"trigger_current": "itrig_peak_ma", "on_time": "t_on_ns"}

# The modelled block area stays flat while the pMOS fingers are shorter than C's plate and R1 is shorter than
# the capacitors' row, so ties go to the least area of the devices themselves.
R1_PITCH_UM = 1.0


class BenchmarkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    index: tuple
    mp1_w_um: float
    mp2_w_um: float
    r1_ohms: float
    r1_l_um: float

    @property
    def name(self):
        return "_".join(str(number) for number in self.index)


# the slice

def factors(count, span=SPAN):
    """count ratios in equal steps over span's ratio, the lower half below 1 and 1 itself among them."""
    if count < 1:
        raise BenchmarkError(f"{count} values is not a slice")
    if count == 1:
        return np.ones(1)
    step = (span[1] / span[0]) ** (1 / (count - 1))
    return step ** np.arange(-(count // 2), count - count // 2)


def slice_points(sized, count=VALUES):
    """Every combination of count values of Mp1's width, Mp2's width and R1 round the sized design. The widths
    are totals on the kit's grid, as the design file gives them."""
    mp1, mp2, r1 = sized.mos["Mp1"], sized.mos["Mp2"], sized.resistors["R1"]
    steps = factors(count)
    widths1 = [kit.snap(mp1.w_um * factor) for factor in steps]
    widths2 = [kit.snap(mp2.w_um * factor) for factor in steps]
    values = [float(r1.ohms * factor) for factor in steps]
    points = []
    for index in itertools.product(range(count), repeat=3):
        i, j, k = index
        length = design.resistor_length_um(r1.model, values[k], r1.w_um)
        points.append(Point(index, widths1[i], widths2[j], values[k], length))
    return points


def at_point(sized, point):
    """The sized design with the point's Mp1, Mp2 and R1, finger counts kept."""
    mos = dict(sized.mos)
    mos["Mp1"] = replace(mos["Mp1"], w_um=point.mp1_w_um)
    mos["Mp2"] = replace(mos["Mp2"], w_um=point.mp2_w_um)
    resistors = dict(sized.resistors)
    resistors["R1"] = replace(resistors["R1"], ohms=point.r1_ohms, l_um=point.r1_l_um)
    return replace(sized, mos=mos, resistors=resistors)


# targets and the choice

def targets(limits, margin=MARGIN):
    """(least, greatest) of each figure: the rows' limits moved inward by margin, None where a row has no
    bound."""
    data = tomllib.loads(Path(limits).read_text())
    found = {}
    for entry in data.get("spec", []):
        figure = ROWS.get(entry.get("name"))
        if figure is None:
            continue
        least = entry["min"] * (1 + margin) if "min" in entry else None
        greatest = entry["max"] * (1 - margin) if "max" in entry else None
        found[figure] = (least, greatest)
    missing = [name for name, figure in ROWS.items() if figure not in found]
    if missing:
        raise BenchmarkError(f"{limits} has no row {', '.join(missing)}")
    return found


def misses(figures, bounds):
    """The figures that lie outside their bounds; a missing or failed figure misses."""
    found = []
    for figure, (least, greatest) in bounds.items():
        value = figures.get(figure) if figures else None
        if (value is None or not math.isfinite(value) or (least is not None and value < least)
                or (greatest is not None and value > greatest)):
            found.append(figure)
    return found


def meets(figures, bounds):
    return not misses(figures, bounds)


def choose(candidates, size):
    """The candidate of least size(candidate), a tuple compared in order; of equal sizes the first listed."""
    best = None
    for candidate in candidates:
        key = size(candidate)
        if best is None or key < best[0]:
            best = (key, candidate)
    return None if best is None else best[1]


def device_um2(candidate):
    """C's plate, R1's length on a 1 um pitch and the pMOS gates."""
    mp1, mp2 = candidate.mos["Mp1"], candidate.mos["Mp2"]
    return (candidate.capacitors["C"].side_um ** 2 + candidate.resistors["R1"].l_um * R1_PITCH_UM
            + mp1.w_um * mp1.l_um + mp2.w_um * mp2.l_um)


def block_size(sized):
    """The sort key of a point: the block's modelled area, then the detector's, then the devices' own."""
    def size(point):
        candidate = at_point(sized, point)
        cells = area.cells(candidate)
        return cells["rail_clamp"].area_um2, cells["esd_detector"].area_um2, device_um2(candidate)
    return size


# netlists

def _um(word):
    """A length as xschem writes it (100u or 0.5e-6), in um."""
    return float(word[:-1]) if word.lower().endswith("u") else float(word) * 1e6


def instances(text):
    """Each subcircuit instance's parameters and model, by instance name in lower case."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next((word for word in reversed(words) if "=" not in word), None)
        found[words[0].lower()] = {"model": model, **params}
    return found


def _differs(found, model, sizes):
    if found["model"] != model:
        return True
    return any(not math.isclose(_um(found.get(key, "nan")), value, rel_tol=1e-6) for key, value in sizes.items())


def check_netlist(text, sized, path):
    """Refuse a netlist whose devices differ from the design file, as a build of another design leaves it."""
    listed = instances(text)
    wrong = []
    for name, mos in sized.mos.items():
        found = listed.get(f"x{name.lower()}")
        if found and (_differs(found, mos.model, {"w": mos.w_um, "l": mos.l_um})
                      or found.get("ng") != str(mos.fingers)):
            wrong.append(name)
    for name, resistor in sized.resistors.items():
        found = listed.get(f"x{name.lower()}")
        if found and _differs(found, resistor.model, {"w": resistor.w_um, "l": resistor.l_um}):
            wrong.append(name)
    for name, capacitor in sized.capacitors.items():
        found = listed.get(f"x{name.lower()}")
        if found and _differs(found, capacitor.model, {"w": capacitor.side_um, "l": capacitor.side_um}):
            wrong.append(name)
    if wrong:
        raise BenchmarkError(f"{path} differs from {sized.path} in {', '.join(wrong)}; make schematic netlist "
                             f"benches writes it from the design file")


def with_sizes(text, point):
    """The detector's netlist with the point's widths of Mp1 and Mp2 (finger counts kept) and R1's length."""
    edits = {"xmp1": ("w", f"{point.mp1_w_um:.6g}u"), "xmp2": ("w", f"{point.mp2_w_um:.6g}u"),
             "xr1": ("l", f"{point.r1_l_um:.6g}e-6")}
    lines = text.splitlines()
    for name, (key, value) in edits.items():
        hits = [number for number, line in enumerate(lines) if line.lower().split()[:1] == [name]]
        if len(hits) != 1:
            raise BenchmarkError(f"the detector's netlist has {len(hits)} lines of {name}, not one")
        lines[hits[0]], count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", lines[hits[0]])
        if count != 1:
            raise BenchmarkError(f"{name} has {count} values of {key}, not one")
    return "\n".join(lines) + "\n"


# the two sides

def from_tables(points, sized, corner):
    tables = detector.load_tables(sized.kit, corner, LUT)
    return {point.index: detector.predict(at_point(sized, point), corner, tables=tables) for point in points}


def brute_force(points, corner, bench, detector_text, clamp_netlist, out, jobs, log):
    """(point, figures or the SpiceError of a failed run, the run's wall time) for each point."""
    copies = out / "netlists"
    work = []
    for point in points:
        path = copies / f"{point.name}.spice"
        path.write_text(with_sizes(detector_text, point))
        work.append((point, benches.deck(bench, [path, clamp_netlist], benches.Point(corner))))
    done = []

    def one(item):
        point, text = item
        began = time.monotonic()
        try:
            found = spice.run(text, out / "runs" / point.name, FIGURES, benches.TIMEOUT_S)
        except spice.SpiceError as error:
            found = error
        done.append(point)
        if len(done) % 32 == 0:
            log(f"{len(done)} of {len(points)} runs done")
        return point, found, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, work))


# report

def row(label, point, simulated, predicted, size, seconds="", count=""):
    if point is None:
        return f"{label:<8} {seconds:>7} {count:>5}  no point holds the targets"
    figures = simulated.get(point.index) or {}
    model = predicted[point.index]
    return (f"{label:<8} {seconds:>7} {count:>5} {point.mp1_w_um:>7.2f} {point.mp2_w_um:>7.2f} "
            f"{point.r1_ohms / 1e3:>7.1f} {size(point)[0]:>9.0f} {figures.get('itrig_peak_ma', math.nan):>8.2f} "
            f"{figures.get('t_on_ns', math.nan):>8.1f} {model.itrig_peak_ma:>8.2f} {model.t_on_ns:>8.1f}")


def write_points(path, points, simulated, predicted, bounds, size):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "mp1_w_um", "mp2_w_um", "r1_ohms", "r1_l_um", "block_um2", "device_um2",
                         "ngspice_itrig_peak_ma", "ngspice_t_on_ns", "model_itrig_peak_ma", "model_t_on_ns",
                         "ngspice_meets", "model_meets"])
        for point in points:
            figures, model = simulated.get(point.index), predicted[point.index]
            block, _, devices = size(point)
            writer.writerow([point.name, f"{point.mp1_w_um:g}", f"{point.mp2_w_um:g}", f"{point.r1_ohms:.6g}",
                             f"{point.r1_l_um:g}", f"{block:.1f}", f"{devices:.1f}",
                             *(f"{figures[name]:.6g}" if figures else "failed" for name in FIGURES),
                             f"{model.itrig_peak_ma:.6g}", f"{model.t_on_ns:.6g}",
                             "yes" if meets(figures, bounds) else "no",
                             "yes" if meets(vars(model), bounds) else "no"])


def errors_pct(points, simulated, predicted, figure):
    """The model over ngspice, less one, in percent, at every point that ran."""
    return np.array([100 * (getattr(predicted[point.index], figure) / simulated[point.index][figure] - 1)
                     for point in points if point.index in simulated and simulated[point.index][figure]])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at a time (default: the cores this process may use)")
    parser.add_argument("--values", type=int, default=VALUES, help="values of each swept device (default: 8)")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder (default: build/benchmark)")
    args = parser.parse_args(argv)

    def log(line):
        print(line, file=sys.stderr, flush=True)

    # the build's files as they stand now, since another make can rewrite them during the runs
    (args.out / "netlists").mkdir(parents=True, exist_ok=True)
    written = DESIGN.read_bytes()
    copy = args.out / "design.toml"
    copy.write_bytes(written)
    sized = replace(design.load(copy), path=DESIGN)
    bench = benches.read(BENCH)
    isolation.check_bench(bench, isolation.isolbox_size(sized))
    detector_path, clamp_path = (NETLISTS / f"{cell}.spice" for cell in CELLS)
    detector_text, clamp_text = detector_path.read_text(), clamp_path.read_text()
    check_netlist(detector_text, sized, detector_path)
    check_netlist(clamp_text, sized, clamp_path)
    clamp_copy = args.out / "netlists" / clamp_path.name
    clamp_copy.write_text(clamp_text)

    # the weakest corner by the model's trigger current at the design's point
    _, listed = corners.load(LIMITS)
    bounds = targets(LIMITS)
    began = time.monotonic()
    peaks = {name: detector.predict(sized, corner, LUT).itrig_peak_ma for name, corner in listed.items()}
    weakest, _ = worst.worst(peaks, "min")
    corner = listed[weakest]
    picking_s = time.monotonic() - began
    points = slice_points(sized, args.values)
    size = block_size(sized)
    log(f"{len(points)} points at {weakest}, {args.jobs} runs at a time, in {args.out}")

    # tables
    began = time.monotonic()
    predicted = from_tables(points, sized, corner)
    model_choice = choose([point for point in points if meets(vars(predicted[point.index]), bounds)], size)
    tables_s = time.monotonic() - began

    # the sizing's closed form at every point, then the full model at its choice, as fosrail size checks it
    began = time.monotonic()
    place = sizing.Corner(corner, detector.load_tables(sized.kit, corner, LUT))
    mp1, mp2, r1 = sized.mos["Mp1"], sized.mos["Mp2"], sized.resistors["R1"]
    peak, t_on = sizing.closed_form(place, mp1.l_um, mp2.l_um, np.array([point.mp1_w_um for point in points]),
                                    np.array([point.mp2_w_um for point in points]),
                                    np.array([point.r1_ohms for point in points]), sized.capacitors["C"].farads,
                                    r1.model, r1.w_um)
    closed = {point.index: {"itrig_peak_ma": float(peak[number]), "t_on_ns": float(t_on[number])}
              for number, point in enumerate(points)}
    closed_meets = [point for point in points if meets(closed[point.index], bounds)]
    closed_choice = choose(closed_meets, size)
    if closed_choice is not None:
        detector.predict(at_point(sized, closed_choice), corner, tables=place.tables)
    closed_s = time.monotonic() - began

    # ngspice
    began = time.monotonic()
    results = brute_force(points, corner, bench, detector_text, clamp_copy, args.out, args.jobs, log)
    simulated = {point.index: found for point, found, _ in results if not isinstance(found, Exception)}
    spice_choice = choose([point for point in points if meets(simulated.get(point.index), bounds)], size)
    spice_s = time.monotonic() - began
    run_s = [seconds for _, _, seconds in results]

    # judged differently, and by which figure
    write_points(args.out / "points.csv", points, simulated, predicted, bounds, size)
    spice_meets = {point.index for point in points if meets(simulated.get(point.index), bounds)}
    model_meets = {point.index for point in points if meets(vars(predicted[point.index]), bounds)}
    differing = [point for point in points if (point.index in spice_meets) != (point.index in model_meets)]
    flipped = {figure: 0 for figure in FIGURES}
    for point in differing:
        for figure in set(misses(simulated.get(point.index), bounds)) ^ set(misses(vars(predicted[point.index]),
                                                                                     bounds)):
            flipped[figure] += 1

    least, greatest = bounds["t_on_ns"]
    sized_point = next(point for point in points if point.index == (args.values // 2,) * 3)
    lines = [
        f"{DESIGN.relative_to(ROOT)} (sha256 {hashlib.sha256(written).hexdigest()[:12]}); weakest corner {weakest} "
        f"by the model's trigger current at the design's point ("
        + ", ".join(f"{name} {value:.2f}" for name, value in peaks.items()) + f" mA; {picking_s:.1f} s)",
        f"{len(points)} points: Mp1 {points[0].mp1_w_um:g} to {points[-1].mp1_w_um:g} um, Mp2 {points[0].mp2_w_um:g} "
        f"to {points[-1].mp2_w_um:g} um, R1 {points[0].r1_ohms / 1e3:.4g} to {points[-1].r1_ohms / 1e3:.4g} kohm "
        f"({factors(args.values)[0]:.3f}x to {factors(args.values)[-1]:.3f}x of the design's, in equal ratios)",
        f"targets: itrig_peak_ma >= {bounds['itrig_peak_ma'][0]:g} mA and {least:g} <= t_on_ns <= {greatest:g} ns "
        f"(the rows' limits with {MARGIN:.0%} margin), on the schematic figure for ngspice and on the model's for "
        f"the tables",
        "choice: the least block area (fosrail.area) among the points that meet the targets, ties to the least "
        "device area; the closed form's row gives its choice's figures from ngspice and the full model",
        "",
        f"{'side':<8} {'wall s':>7} {'meet':>5} {'Mp1 um':>7} {'Mp2 um':>7} {'R1 kohm':>7} {'block um2':>9} "
        f"{'ngspice':>8} {'ngspice':>8} {'model':>8} {'model':>8}",
        f"{'':<8} {'':>7} {'':>5} {'':>7} {'':>7} {'':>7} {'':>9} {'mA':>8} {'ns':>8} {'mA':>8} {'ns':>8}",
        row("ngspice", spice_choice, simulated, predicted, size, f"{spice_s:.1f}", len(spice_meets)),
        row("tables", model_choice, simulated, predicted, size, f"{tables_s:.1f}", len(model_meets)),
        row("closed", closed_choice, simulated, predicted, size, f"{closed_s:.1f}", len(closed_meets)),
        row("design", sized_point, simulated, predicted, size),
        "",
        f"ngspice over tables: {spice_s / tables_s:.1f} times the wall time, over the closed form "
        f"{spice_s / closed_s:.0f} times; {len(results)} runs, {args.jobs} at a "
        f"time, {np.mean(run_s):.1f} s a run on average ({min(run_s):.1f} to {max(run_s):.1f} s, {sum(run_s):.0f} s "
        f"in all)",
        f"judged differently: {len(differing)} of {len(points)} points, {len(model_meets - spice_meets)} met by "
        f"the model only and {len(spice_meets - model_meets)} by ngspice only; the verdict on itrig_peak_ma differs "
        f"at {flipped['itrig_peak_ma']}, on t_on_ns at {flipped['t_on_ns']}",
    ]
    for figure in FIGURES:
        found = errors_pct(points, simulated, predicted, figure)
        if found.size:
            lines.append(f"model against ngspice, {figure}: {found.min():+.1f} to {found.max():+.1f} %, "
                         f"{np.mean(found):+.1f} % on average")
    lines.append(f"every point is in {args.out / 'points.csv'}")
    print("\n".join(lines))
    (args.out / "report.txt").write_text("\n".join(lines) + "\n")

    failed = [(point, found) for point, found, _ in results if isinstance(found, Exception)]
    for point, error in failed:
        print(f"benchmark_slice: the run at {point.name} failed: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchmarkError, benches.BenchError, corners.CornerError, design.DesignError, detector.DetectorError,
            isolation.IsolationError, lookup.TableError, spice.SpiceError, worst.WorstError) as error:
        print(f"benchmark_slice: {error}", file=sys.stderr)
        sys.exit(1)
