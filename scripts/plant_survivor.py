"""Copies the clamp's GDS with one of the layout probe's surviving changes:
klayout -zz -r plant_survivor.py -rd src= -rd dst= -rd change=NAME."""

import sys

import klayout.db as db

CHANGES = ("salblock_one_drain_side", "salblock_every_drain", "trigger_tap_missing", "trigger_tap_psd_missing",
           "guard_ring_side_missing")

layout = db.Layout()
layout.read(src)  # noqa: F821 (set by klayout -rd)
top = layout.top_cell()


def region(number, datatype):
    return db.Region(top.begin_shapes_rec(layout.find_layer(number, datatype)))


def remove(number, datatype, area):
    kept = region(number, datatype) - area
    shapes = top.shapes(layout.find_layer(number, datatype))
    shapes.clear()
    shapes.insert(kept)


activ, psd = region(1, 0), region(14, 0)
wells = region(31, 0)
p_plus = (activ & psd).merged()
salblock = region(28, 0).inside(wells.holes())

if change == "salblock_one_drain_side":  # noqa: F821
    remove(28, 0, db.Region(min(salblock.each(), key=lambda shape: shape.bbox().left)))
elif change == "salblock_every_drain":  # noqa: F821
    remove(28, 0, salblock)
elif change in ("trigger_tap_missing", "trigger_tap_psd_missing"):  # noqa: F821
    taps = sorted(p_plus.inside(wells.holes()).each(), key=lambda shape: shape.bbox().left)
    column = db.Region(taps[3].bbox().enlarged(180, 180))
    if change == "trigger_tap_missing":  # noqa: F821
        for number, datatype in ((1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0)):
            remove(number, datatype, column)
    else:
        remove(14, 0, column)
elif change == "guard_ring_side_missing":  # noqa: F821
    ring = p_plus.outside(wells.holes()).bbox()
    side = db.Region(db.Box(ring.left, ring.bottom, ring.right, ring.bottom + 1000))
    for number, datatype in ((1, 0), (6, 0), (8, 0)):
        remove(number, datatype, side)
    remove(14, 0, side.sized(180))
else:
    print(f"plant_survivor.py: unknown change {change!r}; there are {', '.join(CHANGES)}", file=sys.stderr)  # noqa: F821
    sys.exit(1)
layout.write(dst)  # noqa: F821
