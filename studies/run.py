"""Runs a study deck at the corners of the clamp's specification: python3 studies/run.py DECK [CORNER ...]

Each corner runs through fosrail.spice in a folder of its own under build/studies. The deck's @LIBS@ is
filled with the corner's .lib lines from spice.corner_lines, and @ROOT@, @TEMP@, @VDD@ and @VDDL@ with the
checkout's folder and the corner's values.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import corners, spice  # noqa: E402

LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
STUDIES = ROOT / "build" / "studies"
TIMEOUT_S = 1800.0
PLACEHOLDER = re.compile(r"@\w+@")


class StudyError(RuntimeError):
    pass


def fill(text, corner):
    """The deck text with its placeholders filled in for one corner of the specification."""
    if "vddl" not in corner.params:
        raise StudyError(f"corner {corner.name} gives no vddl")
    values = {"LIBS": "\n".join(spice.corner_lines(corner.process, corner.res, corner.cap)), "ROOT": str(ROOT),
              "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "VDDL": f"{corner.params['vddl']:g}"}
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise StudyError(f"the deck's {', '.join(left)} has no value")
    return text


def run(deck, corner):
    """The figures that the deck prints at one corner, in the order printed."""
    done = spice.execute(fill(deck.read_text(), corner), STUDIES / deck.stem / corner.name, TIMEOUT_S, deck.name)
    figures = spice.figure_lines(done.output)
    if not figures:
        raise StudyError(f"{done.deck} printed no figure; see {done.log}")
    return figures


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 studies/run.py DECK [CORNER ...]", file=sys.stderr)
        return 2
    deck = Path(args[0]).resolve()
    try:
        if not deck.is_file():
            raise StudyError(f"no deck {deck}")
        _, listed = corners.load(LIMITS)
        for corner in corners.pick(listed, args[1:]):
            for name, value in run(deck, corner):
                print(f"{deck.stem} {corner.name}: {name} = {value:.6e}", flush=True)
    except (corners.CornerError, spice.SpiceError, StudyError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
