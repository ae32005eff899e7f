"""The power-on reset's validity hold alone: its pull-up current and the VREF at which Mv2 takes refbad low.

At each corner of signoff/por.toml (the limits' five and ff_hot), Mpu1 and Mpu2 of design/por.toml pull refbad
up from the corner's vdd and Mv2's gate is swept from 0 to 1.3 V in 1 mV steps. The threshold is the gate voltage
where refbad falls through half of vdd, and the pull-up's current is fosrail.por.pull_up_current, the sizing's own
run. The runs go through fosrail.spice, one thread each, in folders under build/studies/por_validity.

build/venv/bin/python studies/por_validity.py
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import corners, design, por, spice, stretch  # noqa: E402

CONFIG = ROOT / "signoff" / "por.toml"
DESIGN = ROOT / "design" / "por.toml"
STUDY = ROOT / "build" / "studies" / "por_validity"
SWEEP_STOP_V = 1.3
VREF_NOMINAL_V = 1.18


def threshold_deck(mos, corner):
    circuit = [f"Vdd VDDH 0 {corner.vdd:g}",
               "Vg vref 0 0",
               por.mos_line(mos, "Mpu1", "pu", "0", "VDDH", "VDDH"),
               por.mos_line(mos, "Mpu2", "refbad", "0", "pu", "VDDH"),
               por.mos_line(mos, "Mv2", "refbad", "vref", "0", "0")]
    control = [f"dc Vg 0 {SWEEP_STOP_V:g} 1m", f"meas dc vref_threshold_v when v(refbad)={corner.vdd / 2:g} fall=1"]
    return por.part_deck(f"the validity hold alone at {corner.name}", corner, circuit, control)


def one(mos, corner):
    folder = STUDY / corner.name
    found = spice.run(threshold_deck(mos, corner), folder / "threshold", ["vref_threshold_v"], name="threshold.sp")
    return corner.name, found["vref_threshold_v"], por.pull_up_current(mos, corner, folder / "pull_up")


def main():
    listed = corners.from_table(stretch.read_table(CONFIG), CONFIG)[1]
    mos = design.load(DESIGN).mos
    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(lambda corner: one(mos, corner), listed.values()))
    print("| corner | Mv2 takes refbad low at VREF (V) | below VREF's 1.18 V by (mV) | pull-up current (nA) |")
    print("|---|---|---|---|")
    for name, threshold, current in rows:
        print(f"| {name} | {threshold:.3f} | {(VREF_NOMINAL_V - threshold) * 1e3:.0f} | {current * 1e9:.1f} |")


if __name__ == "__main__":
    main()
