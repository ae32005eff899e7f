"""Batch ngspice runs on the kit's models, the one way fosrail runs ngspice.

Each run empties a folder of its own, writes its deck there beside a copy of the kit's .spiceinit, which
loads the OSDI models, and runs ngspice -b with the kit named in the child's environment. The figures come
from the lines the deck prints as "name = number", and vectors from a binary raw file that the deck writes,
read with spicelib. Any sign of a failed run raises SpiceError instead.
"""

import logging
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK = "ihp-sg13g2"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
HBT_CORNERS = ("typ", "bcs", "wcs")

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
# .meas follows a MAX, MIN or WHEN result with its time, and an AVG or INTEG with its window
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?"
MEASURE_TAIL = re.compile(rf"^(\S+)(\s+(at|from|to)\s*=\s*{NUMBER})+$", re.I)
ERROR = re.compile(r"^\s*error\b|error:", re.I)
# ngspice 45 falls back to a transient operating point when Newton, gmin and source stepping all fail,
# and reports success; a node that has not settled can then pass a row
FALLBACK = re.compile(r"transient op started", re.I)

# the diode models (isolbox among them) have tt, ss and ff sections only, so the mixed MOS corners take
# the typical diodes, as signoff's decks do
DIODE_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}

LOG = "ngspice.out"

# spicelib logs its doubts about a file, and read_raw raises on them instead
logging.getLogger("spicelib").setLevel(logging.CRITICAL)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    deck: Path
    log: Path
    output: str


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK


def corner_lines(mos="tt", res="typ", cap="typ", mismatch=False, hbt=None):
    """The .lib lines of the kit's corner files for one corner, as every deck of fosrail loads them. With
    mismatch, the MOS, resistor and capacitor sections that draw each device's mismatch from the run's seed.
    The bipolar models are loaded only for a deck that names their corner with hbt."""
    checks = [("MOS", mos, MOS_CORNERS), ("resistor", res, PASSIVE_CORNERS), ("capacitor", cap, PASSIVE_CORNERS)]
    if hbt is not None:
        checks.append(("HBT", hbt, HBT_CORNERS))
    for kind, corner, allowed in checks:
        if corner not in allowed:
            raise SpiceError(f"unknown {kind} corner {corner!r}; the kit has {', '.join(allowed)}")
    tail = "_mismatch" if mismatch else ""
    lines = [
        f".lib cornerMOShv.lib mos_{mos}{tail}",
        f".lib cornerMOSlv.lib mos_{mos}{tail}",
        f".lib cornerRES.lib res_{res}{tail}",
        f".lib cornerCAP.lib cap_{cap}{tail}",
        f".lib cornerDIO.lib dio_{DIODE_CORNERS[mos]}",
    ]
    if hbt is not None:
        lines.append(f".lib cornerHBT.lib hbt_{hbt}{tail}")
    return lines


def figure_lines(text):
    """Every "name = number" line of text in order, as (lower-case name, number)."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        tail = MEASURE_TAIL.match(value)
        if tail:
            value = tail.group(1)
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure line {line.strip()!r} does not hold one number") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure line {line.strip()!r} is not a finite number")
        found.append((name, number))
    return found


def parse_figures(text):
    figures = {}
    for name, number in figure_lines(text):
        if name in figures:
            raise SpiceError(f"figure {name} is printed twice")
        figures[name] = number
    return figures


def execute(deck, folder, timeout=60.0, name="deck.sp"):
    """Run the deck text with ngspice in folder, which is emptied first, and keep the console in its log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    root = kit_root()
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's {spiceinit} is missing")

    # a stale raw file must not pass for this run's, and a hard-linked file must not be written through
    folder = Path(folder)
    if folder.resolve() in (Path.cwd(), *Path.cwd().parents):
        raise SpiceError(f"{folder} holds the working folder, so it cannot be a run folder")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    path = folder / name
    path.write_text(deck)
    log = folder / LOG

    # the kit's .spiceinit builds its model paths from PDK, which the shell may name otherwise
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path} ran over its time-out of {timeout} s") from None
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)

    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        reason = f"exit code {result.returncode}" + (f", {errors[0]!r}" if errors else "")
        raise SpiceError(f"ngspice failed on {path} ({reason}); see {log}")
    if FALLBACK.search(output):
        raise SpiceError(f"{path}: the operating point did not converge by Newton, gmin or source "
                         f"stepping, and ngspice fell back to a transient operating point; see {log}")
    return Run(folder, path, log, result.stdout)


def run(deck, folder, figures=(), timeout=60.0, name="deck.sp"):
    """Run the deck text and return its figures by lower-case name, refusing a run that prints none of them."""
    done = execute(deck, folder, timeout, name)
    found = parse_figures(done.output)
    if not found:
        raise SpiceError(f"{done.deck} printed no figure; see {done.log}")
    missing = [figure for figure in figures if figure.lower() not in found]
    if missing:
        raise SpiceError(f"{done.deck} did not print {', '.join(missing)}; see {done.log}")
    return found


def read_raw(path, names, points):
    """Vectors of the one plot of a binary ngspice raw file by name, each of exactly points finite values (any
    number, at least two, for a transient whose steps ngspice chose, with points None), and the simulator's
    name and build as the file gives them."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise SpiceError(f"{path} cannot be read: no binary section")
    if not data[:marker].isascii():
        raise SpiceError(f"{path} cannot be read: its header is not ASCII")

    # imported here because the layout scripts load fosrail in KLayout's own Python, which has no spicelib
    from spicelib import RawRead, SpiceReadException

    try:
        raw = RawRead(path, "*", dialect="ngspice", verbose=False)
        if len(raw.plots) != 1:
            raise ValueError(f"{len(raw.plots)} plots, not one")
        plot = raw.plots[0]
        listed = plot.get_trace_names()
        traces = [plot.get_trace(name) for name in listed]
        command = plot.get_raw_property("Command")
        lines = plot.header[plot.header.index("Variables:") + 1:-1]
        order = [int(line.split()[0]) for line in lines]
    except (SpiceReadException, ValueError, KeyError, IndexError, AssertionError) as error:
        raise SpiceError(f"{path} cannot be read: {error}") from None
    if order != list(range(len(listed))):
        raise SpiceError(f"{path} cannot be read: variables listed out of order")
    if plot.nVariables != len(listed):
        raise SpiceError(f"{path} cannot be read: {plot.nVariables} variables announced, {len(listed)} listed")

    # spicelib refuses values cut short but passes over bytes after them, so the length is checked here
    body = len(data) - marker - len(b"\nBinary:\n")
    width = sum(trace.data.itemsize for trace in traces)
    if body != plot.nPoints * width:
        raise SpiceError(f"{path} cannot be read: {body} bytes of values, not the {plot.nPoints * width} of "
                         f"{plot.nPoints} points of {len(listed)} variables")

    # take the data attribute, since spicelib's get_wave returns the absolute value of a vector named time (a
    # workaround for LTspice)
    variables = [_bare(name) for name in listed]
    vectors = {}
    for name in names:
        if _bare(name) not in variables:
            raise SpiceError(f"{path} has no vector {name}")
        vectors[name] = np.array(traces[variables.index(_bare(name))].data)
    for name, vector in vectors.items():
        if points is None and vector.size < 2:
            raise SpiceError(f"{path}: {name} holds {vector.size} points")
        if points is not None and vector.shape != (points,):
            raise SpiceError(f"{path}: {name} holds {vector.size} points, not {points}")
        if not np.all(np.isfinite(vector)):
            raise SpiceError(f"{path}: {name} holds a value that is not finite")
    return vectors, command


def _bare(name):
    """A raw file's vector name without the v( ) or i( ) that ngspice wraps round a device value."""
    name = name.lower()
    if name[:2] in ("v(", "i(") and name.endswith(")") and name[2:3] == "@":
        return name[2:-1]
    return name
