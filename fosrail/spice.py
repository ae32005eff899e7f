"""Batch ngspice runs on the kit's models.

Each run writes its deck into a folder of its own beside a copy of the kit's .spiceinit, which loads the
OSDI models, and runs ngspice -b there. The figures come from the lines the deck prints as "name = number";
any sign of a failed run raises SpiceError instead.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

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


class SpiceError(RuntimeError):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK


def corner_lines(mos="tt", res="typ", cap="typ"):
    """The .lib lines of the kit's corner files for one corner."""
    for kind, corner, allowed in (("MOS", mos, MOS_CORNERS), ("resistor", res, PASSIVE_CORNERS),
                                  ("capacitor", cap, PASSIVE_CORNERS)):
        if corner not in allowed:
            raise SpiceError(f"unknown {kind} corner {corner!r}; the kit has {', '.join(allowed)}")
    return [
        f".lib cornerMOShv.lib mos_{mos}",
        f".lib cornerMOSlv.lib mos_{mos}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".lib cornerDIO.lib dio_{DIODE_CORNERS[mos]}",
    ]


def parse_figures(text):
    figures = {}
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
        if name in figures:
            raise SpiceError(f"figure {name} is printed twice")
        figures[name] = number
    return figures


def run(deck, folder, figures=(), timeout=60.0, name="deck.sp"):
    """Run the deck text with ngspice in folder and return its figures by lower-case name."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's {spiceinit} is missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(deck)
    log = folder / "ngspice.out"
    log.unlink(missing_ok=True)

    # PDK is forced because the kit's .spiceinit builds its model paths from it
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name} ran over its time-out of {timeout} s") from None
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)

    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        reason = f"exit code {result.returncode}" + (f", {errors[0]!r}" if errors else "")
        raise SpiceError(f"ngspice failed on {folder / name} ({reason}); see {log}")
    if FALLBACK.search(output):
        raise SpiceError(f"{folder / name}: the operating point did not converge by Newton, gmin or source "
                         f"stepping, and ngspice fell back to a transient operating point; see {log}")

    found = parse_figures(result.stdout)
    if not found:
        raise SpiceError(f"{folder / name} printed no figure; see {log}")
    missing = [figure for figure in figures if figure.lower() not in found]
    if missing:
        raise SpiceError(f"{folder / name} did not print {', '.join(missing)}; see {log}")
    return found
