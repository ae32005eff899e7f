"""The bounce model against the held bounce: build/venv/bin/python studies/bounce_model.py

Runs tests/cases/held_bounce.spice at every corner on the schematic netlist of the detector and on the extracted
one, in build/studies/bounce_model, and prints a Markdown table of the model's two forms (without and with the
extracted TRIG wiring) and their errors in percent of each simulated figure.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import benches, corners, design, detector, lookup, spice, wiring  # noqa: E402

DECK = ROOT / "tests" / "cases" / "held_bounce.spice"
LUT = ROOT / "build" / "lut"
NETLISTS = {"schematic": ROOT / "build" / "netlist" / "esd_detector.spice",
            "extracted": ROOT / "build" / "extracted" / "esd_detector.spice"}
JOBS = 3


def simulated(listed):
    figures = {}
    for label, netlist in NETLISTS.items():
        results = benches.run(benches.read(DECK), [netlist], [benches.Point(corner) for corner in listed],
                              ROOT / "build" / "studies" / "bounce_model" / label, ("itrig_max_ua",), jobs=JOBS)
        for point, result in results:
            if isinstance(result, Exception):
                sys.exit(f"{label} {point.name}: {result}")
            figures[label, point.name] = result["itrig_max_ua"]
    return figures


def main():
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    loaded = design.load(ROOT / "design" / "rail_clamp.toml")
    try:
        couplings = wiring.couplings(NETLISTS["extracted"], "TRIG", "esd_detector")
        predictions = [detector.predict_bounce(loaded, corner, LUT, couplings) for corner in listed.values()]
        figures = simulated(listed.values())
    except (benches.BenchError, detector.DetectorError, lookup.TableError, spice.SpiceError,
            wiring.WiringError) as error:
        sys.exit(str(error))

    print("TRIG's wiring in the extracted detector: "
          + ", ".join(f"{farads * 1e15:.2f} fF to {net}" for net, farads in sorted(couplings.items())) + "\n")
    print("| corner | mid_p share | model (uA) | schematic (uA) | error (%) | model with wiring (uA) | "
          "extracted (uA) | error (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in predictions:
        plain, wired = figures["schematic", row.corner], figures["extracted", row.corner]
        print(f"| {row.corner} | {row.shares['mid_p']:.3f} | {row.itrig_max_ua:.3f} | {plain:.3f} | "
              f"{100 * (row.itrig_max_ua - plain) / plain:+.1f} | {row.wired_max_ua:.3f} | {wired:.3f} | "
              f"{100 * (row.wired_max_ua - wired) / wired:+.1f} |")


if __name__ == "__main__":
    main()
