"""The bounce current on its edge, resolved, and the held currents on the two levels of netlist.

build/venv/bin/python studies/bounce_edge.py [CORNER]   the bounce resolved to 0.01 ns (default ss_hot)
build/venv/bin/python studies/bounce_edge.py levels     itrig_max_ua of power_on and bounce at every corner

The first runs the bounce deck that the build wrote with its step moved to 1 ns and steps of 0.01 ns at most,
on the schematic netlists (build/netlist) and on the cells as signoff extracts them (build/extracted), and
prints the held sense current's largest value and when it comes, and its value a quarter, half and all the way
up the edge. The second runs power_on and bounce as the build wrote them on both levels at every corner.
Runs go through fosrail.spice in folders under build/studies/bounce_edge, three at a time.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import benches, corners, spice  # noqa: E402

OUT = ROOT / "build" / "studies" / "bounce_edge"
LEVELS = {"schematic": ROOT / "build" / "netlist", "extracted": ROOT / "build" / "extracted"}
CELLS = ("esd_detector", "stnmos_clamp")
EDGE_NS = (1.0, 2.0)
WORKERS = 3


def netlists(level):
    return [LEVELS[level] / f"{cell}.spice" for cell in CELLS]


def resolved_deck(text):
    """The bounce deck with its step moved to 1 ns, so that steps of 0.01 ns cover only the edge and its
    corners; tests/test_block_benches.py runs the same deck."""
    text, moved = re.subn(r"pwl\(0 \{vdd\} 100n \{vdd\} 101n \{vdd\+0\.33\}\)", "pwl(0 {vdd} 1n {vdd} 2n {vdd+0.33})",
                          text)
    text, stepped = re.subn(r"^tran 0\.1n 5u 0 1n$", "tran 0.002n 2.5n 0 0.01n", text, flags=re.M)
    if (moved, stepped) != (1, 1):
        raise RuntimeError("the bounce deck's step or tran line is not the one this study edits")
    return text


def resolved(corner, level):
    text = resolved_deck(benches.deck(benches.read(ROOT / "build" / "benches" / "bounce.spice"), netlists(level),
                                      benches.Point(corner)))
    text = text.replace("\n.endc", "\nwrite waves.raw time i(vsense)\n.endc", 1)
    folder = OUT / f"{corner.name}_{level}"
    spice.run(text, folder, ("itrig_max_ua",), 600.0)
    vectors, _ = spice.read_raw(folder / "waves.raw", ["time", "i(vsense)"], None)
    time_ns, current = vectors["time"] * 1e9, vectors["i(vsense)"] * 1e6
    start, end = EDGE_NS
    marks = [np.interp(start + share * (end - start), time_ns, current) for share in (0.25, 0.5, 1.0)]
    return float(current.max()), float(time_ns[current.argmax()] - start) * 1e3, marks


def edge(corner):
    print(f"bounce at {corner.name}, resolved to 0.01 ns; times from the ramp's start")
    print("| netlists | largest (uA) | at (ps) | a quarter up (uA) | half up (uA) | at the top (uA) |")
    print("|---|---|---|---|---|---|")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(LEVELS, pool.map(lambda level: resolved(corner, level), LEVELS)))
    for level, (peak, at_ps, marks) in found.items():
        print(f"| {level} | {peak:.3f} | {at_ps:.0f} | " + " | ".join(f"{mark:.3f}" for mark in marks) + " |")


def levels(listed):
    jobs = [(bench, level, corner) for bench in ("power_on", "bounce") for level in LEVELS for corner in listed]

    def one(job):
        bench, level, corner = job
        text = benches.deck(benches.read(ROOT / "build" / "benches" / f"{bench}.spice"), netlists(level),
                            benches.Point(corner))
        figure = spice.run(text, OUT / f"{bench}_{level}_{corner.name}", ("itrig_max_ua",), 600.0)["itrig_max_ua"]
        return (bench, level, corner.name), figure

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(pool.map(one, jobs))
    print("| bench | netlists | " + " | ".join(corner.name for corner in listed) + " |")
    print("|---|---|" + "---|" * len(listed))
    for bench in ("power_on", "bounce"):
        for level in LEVELS:
            print(f"| {bench} | {level} | " + " | ".join(f"{found[(bench, level, corner.name)]:.4g}" for corner in listed)
                  + " |")


def main(argv):
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    if argv == ["levels"]:
        levels(list(listed.values()))
    else:
        edge(corners.pick(listed, argv or ["ss_hot"])[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
