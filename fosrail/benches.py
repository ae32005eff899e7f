"""Runs the testbench decks that the build writes on netlists of the cells, at the specification's corners.

A bench deck as xschem writes it holds its own copies of the cells. Those are dropped, and the deck is given the
corner's model sections, temperature and supplies and the chosen netlists (the schematic's or the extracted
ones), as sign-off gives them. A mismatch sample loads the kit's mismatch sections with a fixed seed. Each
run goes through fosrail.spice in a folder of its own, one ngspice thread a run.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

SUBCIRCUIT = re.compile(r"^\.subckt\b.*?^\.ends\b.*?$", re.M | re.S | re.I)
CONTROL = re.compile(r"^\.control$.*?^\.endc$", re.M | re.S)
TIMEOUT_S = 600.0


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One run of a bench: a corner, and a mismatch seed or None for the corner's nominal models."""
    corner: object
    seed: int = None

    @property
    def name(self):
        return self.corner.name if self.seed is None else f"{self.corner.name}_sample_{self.seed}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; make benches writes it")
    text = path.read_text()
    if not re.search(r"^\.control$", text, re.M):
        raise BenchError(f"{path} has no .control block")
    return text


def deck(bench, netlists, point, temp=None, hbt=False):
    """The bench's text at one point, on the given netlists of its cells, at the corner's temperature or at
    temp. The clamp's benches take the corner's vddl; with hbt, a bench of the power-on reset takes the corner's
    bipolar models and no vddl."""
    title, _, body = bench.partition("\n")
    missing = [str(path) for path in netlists if not Path(path).is_file()]
    if missing:
        raise BenchError(f"no netlist {', '.join(missing)}")
    corner = point.corner
    if not hbt and "vddl" not in corner.params:
        raise BenchError(f"corner {corner.name} gives no vddl")
    mismatch = point.seed is not None
    lines = [title, *spice.corner_lines(corner.process, corner.res, corner.cap, mismatch=mismatch,
                                        hbt=corner.hbt if hbt else None)]
    if point.seed is not None:
        lines.append(f".option seed={point.seed}")
    supplies = f".param vdd={corner.vdd:g}" + ("" if hbt else f" vddl={corner.params['vddl']:g}")
    lines += [f".temp {corner.temp if temp is None else temp:g}", supplies,
              *(f".include {Path(path).resolve()}" for path in netlists), SUBCIRCUIT.sub("", body)]
    return "\n".join(lines)


def with_control(text, lines):
    """The deck with its one .control block replaced by lines, which run on one ngspice thread; a study or a
    test keeps the bench's circuit and options and asks for other analyses."""
    found = CONTROL.findall(text)
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} .control blocks, not one")
    block = "\n".join([".control", "set num_threads=1", *lines, ".endc"])
    return CONTROL.sub(lambda _: block, text)


def points(corners, samples=0, sampled=("tt",)):
    """Every corner at its nominal models, then samples mismatch seeds (1 to samples) at each sampled corner."""
    found = [Point(corner) for corner in corners]
    for corner in corners:
        if corner.name in sampled:
            found += [Point(corner, seed) for seed in range(1, samples + 1)]
    return found


def run(bench, netlists, chosen, folder, figures=(), jobs=None):
    """Run the bench at each point and return, in order, (point, figures) or (point, SpiceError)."""
    folder = Path(folder)
    texts = [(point, deck(bench, netlists, point)) for point in chosen]
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))

    def one(item):
        point, text = item
        try:
            return point, spice.run(text, folder / point.name, figures, TIMEOUT_S)
        except spice.SpiceError as error:
            return point, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, texts))


def figures_table(results):
    """Every figure of the nominal runs, a row per corner; a failed run says so, and a figure that one run did
    not print reads none."""
    nominal = [(point, figures) for point, figures in results if point.seed is None]
    names = list(dict.fromkeys(name for _, figures in nominal if not isinstance(figures, Exception)
                               for name in figures))
    lines = [f"{'corner':<10}" + "".join(f"{name:>20}" for name in names)]
    for point, figures in nominal:
        if isinstance(figures, Exception):
            lines.append(f"{point.name:<10} the run failed: {figures}")
            continue
        lines.append(f"{point.name:<10}" + "".join(
            f"{figures[name]:>20.5g}" if name in figures else f"{'none':>20}" for name in names))
    return "\n".join(lines)
