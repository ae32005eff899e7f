"""Draws a test case for the kit's antenna deck: one nMOS gate of 0.5 um2 whose poly is contacted to a square
Metal1 plate of a given area, with no diffusion on its net (no protection diode):
python antenna_cases.py DST PLATE_UM2."""

import math
import sys

import klayout.db as db

CELL = "antenna_case"
GATE_UM2 = 0.5


def draw(dst, plate_um2):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(layer, 0)).insert(db.DBox(left, bottom, right, top_edge))

    # gate: 0.5 um of poly across 1 um of Activ
    box(1, 0.0, 0.0, 2.0, 1.0)
    box(5, 0.75, -0.3, 1.25, 2.0)
    # contact on the poly's far end, under the plate's lower-left corner
    box(6, 0.92, 1.6, 1.08, 1.76)
    side = math.sqrt(plate_um2)
    box(8, 0.85, 1.53, 0.85 + side, 1.53 + side)
    layout.write(str(dst))
    return dst


if __name__ == "__main__":
    draw(sys.argv[1], float(sys.argv[2]))
