"""The power-on reset's sizing against a brute-force ngspice sweep of one slice at its weakest corner:
build/venv/bin/python studies/por_benchmark_slice.py [--jobs N]

The divider's ratio Rbot / (Rhys + Rtop + Rbot) and Rd take eight values each round the design file's point, with
the divider's total and Rhys's share kept, and every other device stays there. At fs_hot, where both the release
delay's least and the rising threshold's window bind, the por_ramp bench runs at each of the 64 points on a copy
of the schematic netlist with the three resistors written in, and the equations of fosrail.por predict the same
points from the first cut's sweeps. Each side takes the point of least area that holds the rising threshold
inside 2.58 to 2.92 V and the delay at 5.75 us or more (the rows' limits with the sizing's margins, without the
mismatch), the ratio nearest the design's among equal areas, and the script prints both choices, the wall time of
each side, and the points that the two sides judge differently.
"""

import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import benches, design, por, size_por, spice  # noqa: E402

DESIGN = ROOT / "design" / "por.toml"
INPUTS = ROOT / "design" / "por.inputs.toml"
BENCH = ROOT / "build" / "benches" / "por_ramp.spice"
NETLIST = ROOT / "build" / "netlist" / "por.spice"
OUT = ROOT / "build" / "benchmark" / "por"
CORNER = "fs_hot"
RATIOS = np.linspace(0.97, 1.03, 8)
DELAYS = np.linspace(0.8, 1.5, 8)
RISING = (2.58, 2.92)
LEAST_DELAY_US = 5.75


def slice_points(loaded):
    ohms = {name: resistor.ohms for name, resistor in loaded.resistors.items()}
    total = ohms["Rhys"] + ohms["Rtop"] + ohms["Rbot"]
    points = []
    for ratio, delay in itertools.product(RATIOS, DELAYS):
        bottom = ohms["Rbot"] * ratio
        points.append({**ohms, "Rbot": bottom, "Rtop": total - ohms["Rhys"] - bottom, "Rd": ohms["Rd"] * delay,
                       "ratio": ratio, "delay": delay})
    return points


def netlist_with(text, values, model, w_um):
    for name in ("Rtop", "Rbot", "Rd"):
        length = design.resistor_length_um(model, values[name], w_um)
        text, count = re.subn(rf"^(X{name}\s.*\bl=)\S+", rf"\g<1>{length:.6f}e-6", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{NETLIST} has no single X{name}")
    return text


def meets(rising, delay_us):
    return RISING[0] <= rising <= RISING[1] and delay_us >= LEAST_DELAY_US


def choice(points, judged, areas):
    chosen = [index for index, ok in enumerate(judged) if ok]
    if not chosen:
        return None
    return min(chosen, key=lambda index: (round(areas[index]), abs(points[index]["ratio"] - 1)))


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(arguments)
    os.environ["PDK"] = "ihp-sg13g2"

    inputs = size_por.load_inputs(INPUTS)
    loaded = design.load(DESIGN)
    points = slice_points(loaded)
    corner = inputs.first.corners[CORNER]
    model, w_um = inputs.first.resistor["model"], inputs.first.resistor["w_um"]
    farads = loaded.capacitors["Cd"].farads
    areas = [size_por.area_um2(inputs, {name: point[name] for name in por.RESISTORS}, farads) for point in points]

    # the equations, with the first cut's sweeps run once
    began = time.monotonic()
    measured = por.measure(inputs.first, OUT / "measure", min(args.jobs, por.JOBS))
    predicted = []
    for point in points:
        found = por.predict(inputs.first, measured, {name: point[name] for name in por.RESISTORS}, farads)[CORNER]
        predicted.append((found.rising_v + inputs.lag_v, found.delay_s * 1e6))
    equations_s = time.monotonic() - began

    # ngspice at every point
    began = time.monotonic()
    bench, text = benches.read(BENCH), NETLIST.read_text()

    def one(index):
        folder = OUT / "runs" / f"{index:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "por.spice"
        cell.write_text(netlist_with(text, points[index], model, w_um))
        deck = benches.deck(bench, [cell], benches.Point(corner), hbt=True)
        figures = spice.run(deck, folder / "run", ["v_rise_v", "t_delay_us"], benches.TIMEOUT_S)
        return figures["v_rise_v"], figures["t_delay_us"]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        simulated = list(pool.map(one, range(len(points))))
    ngspice_s = time.monotonic() - began

    by_model = [meets(*found) for found in predicted]
    by_spice = [meets(*found) for found in simulated]
    print(f"slice at {CORNER}: Rbot's share {RATIOS[0]:.2f} to {RATIOS[-1]:.2f} and Rd {DELAYS[0]:.2f} to "
          f"{DELAYS[-1]:.2f} times the design's, {len(points)} points, on {args.jobs} workers")
    print("| side | wall time | points that meet | chosen share, Rd | area | ngspice at the choice | equations at the choice |")
    print("|---|---|---|---|---|---|---|")
    for side, judged, seconds in (("ngspice", by_spice, ngspice_s), ("equations", by_model, equations_s)):
        index = choice(points, judged, areas)
        if index is None:
            print(f"| {side} | {seconds:.1f} s | 0 | none | | | |")
            continue
        point = points[index]
        print(f"| {side} | {seconds:.1f} s | {sum(judged)} | {point['ratio']:.3f}, {point['Rd'] / 1e6:.4g} MOhm | "
              f"{areas[index]:.0f} um2 | {simulated[index][0]:.4g} V, {simulated[index][1]:.4g} us | "
              f"{predicted[index][0]:.4g} V, {predicted[index][1]:.4g} us |")
    differ = [index for index in range(len(points)) if by_model[index] != by_spice[index]]
    errors_rise = [(predicted[index][0] - simulated[index][0]) * 1e3 for index in range(len(points))]
    errors_delay = [(predicted[index][1] / simulated[index][1] - 1) * 100 for index in range(len(points))]
    print(f"\npoints judged differently: {len(differ)}; the equations' release {min(errors_rise):+.1f} to "
          f"{max(errors_rise):+.1f} mV off ngspice's, their delay {min(errors_delay):+.1f} to {max(errors_delay):+.1f} %")


if __name__ == "__main__":
    main(sys.argv[1:])
