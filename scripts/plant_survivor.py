"""Copies a cell's GDS with one of the layout probes' surviving changes:
klayout -b -r plant_survivor.py -rd src= -rd dst= -rd change=NAME.

The clamp's changes are cut from flattened layers of its top cell. The detector's delete whole shapes where
they are stored, inside a kit PCell's own cell where the shape belongs to one, and print what they deleted.
"""

import os
import sys

import klayout.db as db

os.environ["PDK"] = "ihp-sg13g2"

CLAMP_CHANGES = ("salblock_one_drain_side", "salblock_every_drain", "trigger_tap_missing", "trigger_tap_psd_missing",
                 "guard_ring_side_missing")
DETECTOR_CHANGES = ("detector_pring_side_missing", "detector_nring_side_missing", "mim_top_plate_missing",
                    "detector_pring_psd_missing", "rhigh_head_implant_missing")

# layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOP_METAL1 = (126, 0)
VMIM = (129, 0)

# reach of the pSD past the ring that it covers, nm; also the slack of every search round a ring's side
IMPLANT_MARGIN = 180


def fail(message):
    print(f"plant_survivor.py: {message}", file=sys.stderr)
    sys.exit(1)


# A reader that has the kit's PCell library (klayout -zz, the GUI) rebuilds every PCell cell from its stored
# parameters, which would undo a change made inside one. klayout -b loads no library.
if db.Library.library_by_name("SG13_dev") is not None:
    fail("the kit's PCell library is loaded; run with klayout -b so that the GDS is read as stored")

layout = db.Layout()
layout.read(src)  # noqa: F821 (set by klayout -rd)
top = layout.top_cell()
dbu = layout.dbu


def region(number, datatype):
    return db.Region(top.begin_shapes_rec(layout.find_layer(number, datatype)))


def remove(number, datatype, area):
    kept = region(number, datatype) - area
    shapes = top.shapes(layout.find_layer(number, datatype))
    shapes.clear()
    shapes.insert(kept)


def plant_clamp():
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


# detector: whole shapes deleted where they are stored

def own(cell, layer):
    """The shapes drawn in the cell itself, none of its children's."""
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def microns(box, trans=db.ICplxTrans()):
    return str((trans * box).to_dtype(dbu))


def delete(cell, layer, pick, trans=db.ICplxTrans()):
    """Deletes the cell's own shapes on a layer whose boxes pick accepts (in the cell's coordinates);
    returns how many went and where, in the top cell's coordinates through trans."""
    index = layout.find_layer(*layer)
    doomed = [shape for shape in cell.shapes(index).each() if pick(shape.bbox())] if index is not None else []
    extent = db.Box()
    for shape in doomed:
        extent += shape.bbox()
        cell.shapes(index).erase(shape)
    return len(doomed), f"{len(doomed)} on {layer[0]}/{layer[1]} in {microns(extent, trans)}" if doomed else ""


def ring(inside_well):
    """Outer and inner boxes of the top cell's diffusion ring inside the n-well (True) or outside it."""
    rings, well = own(top, ACTIV).merged(), own(top, NWELL).merged()
    found = rings.inside(well) if inside_well else rings.not_interacting(well)
    found = db.Region([polygon for polygon in found.each() if polygon.holes() > 0])
    if found.count() != 1:
        fail(f"found {found.count()} diffusion rings {'in' if inside_well else 'outside'} the n-well of {top.name}")
    return found.bbox(), found.holes().bbox()


def left_side(outer, inner):
    return db.Box(outer.left, inner.bottom, inner.left, inner.top)


def placements(cell):
    return sum(parent.inst().size() for parent in cell.each_parent_inst())


def kit_instances(name):
    """Top-level instances of the kit's PCell name, as stored (the cell's basic name survives a plain read)."""
    return [inst for inst in top.each_inst() if inst.cell.basic_name() == name]


def own_cell(inst):
    """The instance's cell, made static so that no reader with the kit's library rebuilds it and restores the
    deleted shape. Refuses a cell that other instances share, because the change would reach them too."""
    if placements(inst.cell) != 1:
        fail(f"{inst.cell.name} is placed {placements(inst.cell)} times; a change inside it would reach every one")
    old = inst.cell
    name = old.name
    static = layout.cell(layout.convert_cell_to_static(old.cell_index()))
    inst.cell_index = static.cell_index()
    layout.delete_cell(old.cell_index())
    static.name = name
    return static


def delete_one(cell, layer, pick, what, trans=db.ICplxTrans()):
    count, note = delete(cell, layer, pick, trans)
    if count != 1:
        fail(f"expected one shape for {what}, found {count}")
    return note


def plant_detector():
    notes = []
    if change in ("detector_pring_side_missing", "detector_pring_psd_missing"):  # noqa: F821
        outer, inner = ring(inside_well=False)
        if change == "detector_pring_side_missing":  # noqa: F821
            area = left_side(outer, inner).enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN)
            for layer in (ACTIV, CONT, METAL1, PSD):
                notes.append(delete(top, layer, lambda box: box.inside(area))[1])
        else:
            area = db.Box(outer.left, inner.top, outer.right, outer.top).enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN)
            notes.append(delete_one(top, PSD, lambda box: box.inside(area), "the pSD over the ring's top side"))
        where = "of esd_detector, p+ ring round Mn1 and Mn2"

    elif change == "detector_nring_side_missing":  # noqa: F821
        outer, inner = ring(inside_well=True)
        area = left_side(outer, inner).enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN)
        for layer in (ACTIV, CONT, METAL1):
            notes.append(delete(top, layer, lambda box: box.inside(area))[1])
        where = "of esd_detector, n+ ring round Mp1 and Mp2"

    elif change == "mim_top_plate_missing":  # noqa: F821
        # C is the larger capacitor in every design so far (1.37 to 2.51 pF against Cgl's 1 pF)
        inst = max(kit_instances("cmim"), key=lambda inst: inst.bbox().area())
        trans = inst.cplx_trans
        cell = own_cell(inst)
        notes.append(delete_one(cell, TOP_METAL1, lambda box: True, "C's TopMetal1 plate", trans))
        vmim = own(cell, VMIM).transformed(trans)
        covered = vmim.inside(region(*TOP_METAL1).merged()).count()
        where = f"of cell {cell.name} (C); {vmim.count() - covered} of its {vmim.count()} Vmim on no TopMetal1"

    elif change == "rhigh_head_implant_missing":  # noqa: F821
        # R2 is the resistor nearest the p+ ring's right side, at the ring's height; its left head is VDDL's
        outer, _ = ring(inside_well=False)
        beside = [inst for inst in kit_instances("rhigh")
                  if inst.bbox().left > outer.right and inst.bbox().bottom < outer.top]
        if not beside:
            fail("no rhigh beside the p+ ring round Mn1 and Mn2")
        inst = min(beside, key=lambda inst: inst.bbox().left)
        trans = inst.cplx_trans
        cell = own_cell(inst)
        head = min((box.bbox() for box in own(cell, METAL1).each()), key=lambda box: (trans * box).left)
        notes.append(delete_one(cell, NSD, lambda box: head.inside(box), "the nSD over R2's left head", trans))
        where = f"of cell {cell.name} (R2, its head on VDDL)"

    print(f"{change}: deleted {', '.join(note for note in notes if note)} {where}")  # noqa: F821


if change in CLAMP_CHANGES:  # noqa: F821
    plant_clamp()
elif change in DETECTOR_CHANGES:  # noqa: F821
    plant_detector()
else:
    fail(f"unknown change {change!r}; there are {', '.join(CLAMP_CHANGES + DETECTOR_CHANGES)}")  # noqa: F821
layout.write(dst)  # noqa: F821
