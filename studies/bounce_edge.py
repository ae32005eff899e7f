"""The bounce current on its edge, resolved by breakpoints, and the held currents on the two levels of netlist.

build/venv/bin/python studies/bounce_edge.py [CORNER]   the edge's convergence (default ss_hot)
build/venv/bin/python studies/bounce_edge.py levels     itrig_max_ua of power_on and bounce at every corner

The first runs the bounce deck that the build wrote on the cells as signoff extracts them (build/extracted),
with the supply's edge rewritten by fosrail.bounce.edge_pwl: breakpoints every 0.25 ps (the bench's own) and
every 0.1 ps after each corner, each with trap and with gear, then each corner rounded by a 20 ps quadratic
blend. It prints the held sense current's largest value and when it comes, and fails when the sharp-cornered
figures differ by more than 0.5 % between the two spacings or between the two methods. The blended figure is a
note beside the judged one. A last run bounds the step at 10 ps on the plain two-point edge, as the listed miss
in tests/test_block_benches.py does. The second runs power_on and bounce as the build wrote them on both
levels at every corner. Runs go through fosrail.spice in folders under build/studies/bounce_edge.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import benches, bounce, corners, spice  # noqa: E402

OUT = ROOT / "build" / "studies" / "bounce_edge"
LEVELS = {"schematic": ROOT / "build" / "netlist", "extracted": ROOT / "build" / "extracted"}
CELLS = ("esd_detector", "stnmos_clamp")
WORKERS = 4
TOLERANCE = 0.005
EDGE_LINE = re.compile(r"^(Vvddh VDDH GND )pwl\(.*\)$", re.M)
STEPPED_START_NS = 1
TRAN_LINE = re.compile(r"^tran 0\.1n 5u 0 1n$", re.M)
# (name, fine spacing in ps, blend in ps, integration method)
CASES = (
    ("bench, trap", Fraction(1, 4), 0, "trap"),
    ("0.1 ps, trap", Fraction(1, 10), 0, "trap"),
    ("bench, gear", Fraction(1, 4), 0, "gear"),
    ("0.1 ps, gear", Fraction(1, 10), 0, "gear"),
    ("20 ps blend, trap", Fraction(1, 4), 20, "trap"),
    ("20 ps blend, gear", Fraction(1, 4), 20, "gear"),
)


class StudyError(RuntimeError):
    pass


def netlists(level):
    return [LEVELS[level] / f"{cell}.spice" for cell in CELLS]


def with_edge(text, pwl, method="trap"):
    """The deck with Vvddh's value replaced by pwl, integrated by method. xschem folds the bench's long PWL
    into continuation lines, which are joined first."""
    text = re.sub(r"\n\+", " ", text)
    text, replaced = EDGE_LINE.subn(lambda found: found.group(1) + pwl, text)
    if replaced != 1:
        raise StudyError("the bounce deck has no Vvddh PWL line that this study can replace")
    return text.replace("\n.control", f"\n.option method={method}\n.control", 1)


def stepped_deck(text):
    """The bounce deck with the plain two-point edge moved to 1 ns and steps bounded at 10 ps, and no breakpoints
    along the edge; the listed miss in tests/test_block_benches.py runs it."""
    text = with_edge(text, f"pwl(0 {{vdd}} {STEPPED_START_NS}n {{vdd}} {STEPPED_START_NS + 1}n {{vdd+0.33}})")
    text, stepped = TRAN_LINE.subn("tran 0.002n 2.5n 0 0.01n", text)
    if stepped != 1:
        raise StudyError("the bounce deck's tran line is not the one this study edits")
    return text


def peak(text, folder, start_ns):
    """The held sense current's largest value (uA) and its time from the edge's start at start_ns (ps)."""
    text = text.replace("\n.endc", "\nwrite waves.raw time i(vsense)\n.endc", 1)
    found = spice.run(text, folder, ("itrig_max_ua",), 1800.0)
    vectors, _ = spice.read_raw(folder / "waves.raw", ["time", "i(vsense)"], None)
    current = vectors["i(vsense)"] * 1e6
    at_ps = (vectors["time"][current.argmax()] - start_ns * 1e-9) * 1e12
    return found["itrig_max_ua"], float(current.max()), float(at_ps)


def edge(corner):
    bench = benches.deck(benches.read(ROOT / "build" / "benches" / "bounce.spice"), netlists("extracted"),
                         benches.Point(corner))
    jobs = [(name, with_edge(bench, bounce.edge_pwl(fine, blend), method), bounce.EDGE_START_NS)
            for name, fine, blend, method in CASES]
    jobs.append(("10 ps steps, no breakpoints", stepped_deck(bench), STEPPED_START_NS))

    def one(job):
        name, text, start_ns = job
        folder = OUT / corner.name / re.sub(r"\W+", "_", name).strip("_")
        return name, peak(text, folder, start_ns)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(pool.map(one, jobs))

    print(f"bounce at {corner.name} on build/extracted; times from the lower corner of the edge")
    print("| edge | itrig_max_ua (uA) | largest sample (uA) | at (ps) |")
    print("|---|---|---|---|")
    for name, (figure, largest, at_ps) in found.items():
        print(f"| {name} | {figure:.4f} | {largest:.4f} | {at_ps:.1f} |")

    pairs = [("bench, trap", "0.1 ps, trap"), ("bench, gear", "0.1 ps, gear"),
             ("bench, trap", "bench, gear"), ("0.1 ps, trap", "0.1 ps, gear")]
    apart = []
    for first, second in pairs:
        a, b = found[first][0], found[second][0]
        share = abs(a - b) / max(abs(a), abs(b))
        print(f"{first} against {second}: {share:.3%}")
        if not np.isfinite(share) or share > TOLERANCE:
            apart.append(f"{first} and {second} differ by {share:.3%}")
    if apart:
        raise StudyError("; ".join(apart) + f", more than {TOLERANCE:.1%}")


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
    try:
        if argv == ["levels"]:
            levels(list(listed.values()))
        else:
            edge(corners.pick(listed, argv or ["ss_hot"])[0])
    except (StudyError, benches.BenchError, corners.CornerError, spice.SpiceError) as error:
        sys.exit(f"bounce_edge: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
