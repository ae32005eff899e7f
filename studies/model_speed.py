"""The detector model's speed against the extracted detector: build/venv/bin/python studies/model_speed.py

Runs the hold-time bench's set-up (the detector alone under the 0 to 7 V, 10 ns ramp over 20 us, TRIG held at
0.7 V, no clamp) at ss_hot, once on the detector as signoff extracted it with resistance and once on the model
card of models/esd_detector.lib, each REPEATS times in turn on one thread, in build/studies/model_speed. Prints
the wall time of every run, the median of each side and their ratio, and the peak trigger current of each.
Needs `make signoff` (the extracted detector) and `make osdi`.
"""

import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import benches, corners, model_bench, spice  # noqa: E402

BENCH = ROOT / "build" / "benches" / "hold_time.spice"
EXTRACTED = ROOT / "build" / "signoff" / "rail_clamp" / "netlists" / "esd_detector.spice"
LIB = ROOT / "models" / "esd_detector.lib"
OSDI = ROOT / "build" / "osdi" / "esd_detector.osdi"
FOLDER = ROOT / "build" / "studies" / "model_speed"
CORNER = "ss_hot"
REPEATS = 3
# the bench's own run, with the current into the held TRIG in place of its gate figures
CONTROL = ["tran 0.1n 20u 0 1n", "let itrig_ma = i(Vhold) * 1e3", "meas tran itrig_peak_ma max itrig_ma"]


def main():
    for path in (BENCH, EXTRACTED, OSDI):
        if not path.is_file():
            sys.exit(f"{path} is missing; make signoff osdi writes it")
    corner = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")[1][CORNER]
    bench = benches.read(BENCH)
    FOLDER.mkdir(parents=True, exist_ok=True)
    wrapper = FOLDER / "esd_detector_model.spice"
    wrapper.write_text(model_bench.wrapper(LIB, CORNER))
    decks = {
        "extracted": benches.with_control(benches.deck(bench, [EXTRACTED], benches.Point(corner)), CONTROL),
        "model": model_bench.with_model(
            benches.with_control(benches.deck(bench, [wrapper], benches.Point(corner)), CONTROL), OSDI),
    }
    times = {label: [] for label in decks}
    peaks = {}
    for repeat in range(REPEATS):
        for label, deck in decks.items():
            began = time.perf_counter()
            found = spice.run(deck, FOLDER / f"{label}_{repeat}", ("itrig_peak_ma",), 1800.0)
            times[label].append(time.perf_counter() - began)
            peaks[label] = found["itrig_peak_ma"]
            print(f"{label} run {repeat + 1}: {times[label][-1]:.2f} s, peak trigger current "
                  f"{peaks[label]:.3f} mA", flush=True)
    medians = {label: statistics.median(values) for label, values in times.items()}
    print(f"\nmedian wall time at {CORNER}: extracted {medians['extracted']:.2f} s, model {medians['model']:.2f} s, "
          f"ratio {medians['extracted'] / medians['model']:.1f}")


if __name__ == "__main__":
    main()
