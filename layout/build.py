"""Draws one cell of the block from the design file: klayout -zz -r layout/build.py -rd cell=NAME -rd out=FILE."""

import sys
from pathlib import Path

import klayout.db as db

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here))
sys.path.insert(0, str(here.parent))

from fosrail import design as design_file  # noqa: E402
from primitives import Box, Canvas  # noqa: E402

import stnmos_clamp  # noqa: E402

DRAWERS = {"stnmos_clamp": stnmos_clamp.draw}


def kit_resistor(canvas, device, left, bottom):
    """Places the kit's resistor PCell lying along x with its lower-left corner of heads at (left, bottom).

    Returns the two Metal1 head boxes, left one first.
    """
    pcell = canvas.layout.create_cell(device.model, "SG13_dev", {
        "w": f"{device.w_um}u", "l": f"{device.l_um}u", "b": 0, "Calculate": "R"})
    if pcell is None:
        raise RuntimeError(f"the kit's PCell library has no {device.model}; is KLAYOUT_PATH set?")
    turn = db.DTrans(db.DTrans.R270)
    heads = [turn * shape.dbox for shape in pcell.shapes(canvas.layer("Metal1")).each()]
    if len(heads) != 2:
        raise RuntimeError(f"{device.model} PCell drew {len(heads)} Metal1 heads")
    heads.sort(key=lambda box: box.left)
    shift = db.DVector(left - heads[0].left, bottom - min(box.bottom for box in heads))
    canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(shift) * turn))
    return [Box(box.left + shift.x, box.bottom + shift.y, box.right + shift.x, box.top + shift.y)
            for box in heads]


def main(cell, design_path, out):
    if cell not in DRAWERS:
        raise ValueError(f"no layout script for cell {cell}; there are {', '.join(DRAWERS)}")
    design = design_file.load(design_path)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    canvas = Canvas(layout, cell)

    DRAWERS[cell](canvas, design, lambda device, left, bottom: kit_resistor(canvas, device, left, bottom))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)


try:
    main(cell, design, out)  # noqa: F821 (set by klayout -rd)
except Exception as error:  # one line for the Makefile's log instead of a traceback
    print(f"layout/build.py: {error}", file=sys.stderr)
    sys.exit(1)
