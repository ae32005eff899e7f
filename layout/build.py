"""Draws one cell of the block from the design file: klayout -zz -r layout/build.py -rd cell=NAME -rd out=FILE."""

import sys
from pathlib import Path

import klayout.db as db

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here))
sys.path.insert(0, str(here.parent))

from fosrail import design as design_file  # noqa: E402
from pcells import Kit  # noqa: E402
from primitives import Canvas  # noqa: E402

import esd_detector  # noqa: E402
import rail_clamp  # noqa: E402
import stnmos_clamp  # noqa: E402

DRAWERS = {"esd_detector": esd_detector.draw, "stnmos_clamp": stnmos_clamp.draw, "rail_clamp": rail_clamp.draw}


def draw(layout, cell, design):
    """Draws cell into layout and returns its canvas and port shapes; a cell that holds others draws them first."""
    canvas = Canvas(layout, cell)
    if cell == "rail_clamp":
        parts = {name: draw(layout, name, design) for name in ("esd_detector", "stnmos_clamp")}
        return canvas, DRAWERS[cell](canvas, design, parts)
    return canvas, DRAWERS[cell](canvas, design, Kit(canvas))


def main(cell, design_path, out):
    if cell not in DRAWERS:
        raise ValueError(f"no layout script for cell {cell}; there are {', '.join(DRAWERS)}")
    design = design_file.load(design_path)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout, cell, design)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)


try:
    main(cell, design, out)  # noqa: F821 (set by klayout -rd)
except Exception as error:  # one line for the Makefile's log instead of a traceback
    print(f"layout/build.py: {error}", file=sys.stderr)
    sys.exit(1)
