"""A bench run's console log and corner, as signoff hands them to a post step."""

import os
from pathlib import Path

from . import corners, spice


def figures(text):
    """The figures of a run's console text; a line that does not parse is left to the missing-figure rule, so
    that a garbled run fails its rows instead of crashing the step."""
    found = {}
    for line in text.splitlines():
        try:
            for name, value in spice.figure_lines(line):
                found.setdefault(name, value)
        except spice.SpiceError:
            continue
    return found


def read(log):
    """The log's text, or none when the run wrote no log."""
    log = Path(log)
    return log.read_text(errors="replace") if log.is_file() else ""


def settled(text, log):
    """Raise unless the run's log holds output and shows no fallback to a transient operating point. ngspice
    45 reports success after that fallback, and signoff only notes it, so a post step refuses the run."""
    if not text.strip():
        raise spice.SpiceError(f"{log} is missing or empty")
    if spice.FALLBACK.search(text):
        raise spice.SpiceError(f"{log}: the operating point did not converge by Newton, gmin or source stepping, "
                               "and ngspice fell back to a transient operating point")


def corner(limits, name):
    _, listed = corners.load(limits)
    return corners.pick(listed, [name])[0]


def signoff_run():
    """The run's log and corner as signoff passes them to a post step."""
    folder, name = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not name:
        raise corners.CornerError("SIGNOFF_DIR and SIGNOFF_CORNER are not set; give --log and --corner")
    return Path(folder) / "run.log", name
