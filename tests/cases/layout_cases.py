"""Draws the layout check's test cases at test time from a built GDS, since no GDS is committed.

Each change edits the file as stored, with klayout.db and no kit library, so that the kit's PCell cells keep
their stored parameters: python layout_cases.py SRC DST CHANGE [NAME=VALUE ...]. Lengths are in um.
"""

import sys

import klayout.db as db

GRID = 0.005
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0), "NWell": (31, 0), "nBuLay": (32, 0),
          "MIM": (36, 0), "TopMetal1": (126, 0), "Vmim": (129, 0)}


def um(layout, value):
    return round(value / layout.dbu)


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def region(layout, cell, name):
    return db.Region(shapes(layout, cell, name))


def replace(layout, cell, name, kept):
    target = shapes(layout, cell, name)
    target.clear()
    target.insert(kept)


def cut(layout, cell, names, area):
    """Removes area from the cell's own shapes on each layer; contacts and vias that it touches go whole."""
    for name in names:
        if name in ("Cont", "Via1", "Via2", "Vmim"):
            replace(layout, cell, name, region(layout, cell, name).not_interacting(area))
        else:
            replace(layout, cell, name, region(layout, cell, name) - area)


def ring(layout, cell, kind):
    """Outer and inner boxes of the cell's own p+ ring outside NWell, or n+ ring inside it."""
    loops = [polygon for polygon in region(layout, cell, "Activ").merged().each() if polygon.holes() == 1]
    nwell = region(layout, cell, "NWell")
    found = [p for p in loops if (db.Region(p) & nwell).is_empty() == (kind == "p+")]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} {kind} rings in {cell.name}")
    polygon = found[0]
    return polygon.bbox(), db.Region(polygon).holes().bbox()


def bottom_side(outer, inner):
    return db.Box(outer.left, outer.bottom, outer.right, inner.bottom)


def ring_slit(layout, cell, kind, layer, width=GRID):
    """A slit of width across the middle of the ring's bottom side, on one layer (pSD a little wider)."""
    outer, inner = ring(layout, cell, kind)
    middle = outer.center().x
    half = um(layout, width) // 2
    reach = um(layout, 0.5)
    area = db.Region(db.Box(middle - half, outer.bottom - reach, middle - half + um(layout, width),
                            inner.bottom + reach))
    cut(layout, cell, [layer], area)


def ring_narrowed(layout, cell, kind, step=GRID):
    """The bottom side's Activ narrowed by step along its inner edge."""
    outer, inner = ring(layout, cell, kind)
    area = db.Region(db.Box(inner.left, inner.bottom - um(layout, step), inner.right, inner.bottom))
    cut(layout, cell, ["Activ"], area)


def ring_missing(layout, cell, kind):
    """The ring removed whole: its Activ, implant, contacts and Metal1 (the Metal1 of its width only)."""
    outer, inner = ring(layout, cell, kind)
    area = db.Region(outer) - db.Region(inner)
    cut(layout, cell, ["Activ", "Cont", "Metal1"], area)
    if kind == "p+":
        cut(layout, cell, ["pSD"], area.sized(um(layout, 0.18)))


def ring_contact_gap(layout, cell, kind, gap, at="start"):
    """The columns of contacts of the bottom side taken out after the third column from the side's start or the
    tenth from its end, and the next column moved, so that the side has exactly gap um without a contact there."""
    outer, inner = ring(layout, cell, kind)
    side = db.Region(bottom_side(outer, inner))
    columns = {}
    for shape in shapes(layout, cell, "Cont").each():
        if not (db.Region(shape.bbox()) & side).is_empty():
            columns.setdefault(shape.bbox().left, []).append(shape)
    lefts = sorted(columns)
    first = lefts[2] if at == "start" else lefts[-10]
    wanted = first + um(layout, 0.16) + um(layout, gap)
    target = shapes(layout, cell, "Cont")
    for left in (left for left in lefts if first < left < wanted):
        for shape in columns[left]:
            target.erase(shape)
    nearest = min(left for left in lefts if left >= wanted)
    for shape in columns[nearest]:
        box = shape.bbox()
        target.erase(shape)
        target.insert(box.moved(wanted - box.left, 0))


def salblock_short(layout, cell, side="left", step=GRID):
    """One SalBlock of the first drain shortened by step: the left one of the pair or the right one."""
    blocks = sorted(shapes(layout, cell, "SalBlock").each(), key=lambda shape: shape.bbox().left)
    shape = blocks[0] if side == "left" else blocks[1]
    box = shape.bbox()
    shapes(layout, cell, "SalBlock").erase(shape)
    shapes(layout, cell, "SalBlock").insert(db.Box(box.left, box.bottom, box.right - um(layout, step), box.top))


def trigger_taps(layout, cell):
    """The cell's own p+ taps inside the n-well ring's hole, from left to right."""
    nwell = region(layout, cell, "NWell").merged()
    hole = nwell.holes()
    activ = region(layout, cell, "Activ").merged().inside(hole)
    gates = activ & db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    return sorted((polygon.bbox() for polygon in activ.not_interacting(gates).each()), key=lambda box: box.left)


def tap_gaps(layout, cell, index):
    """The gaps in um from one trigger tap to the groups of fingers on its left and on its right."""
    tap = trigger_taps(layout, cell)[index]
    hole = region(layout, cell, "NWell").merged().holes()
    activ = [polygon.bbox() for polygon in region(layout, cell, "Activ").merged().inside(hole).each()]
    left = min(tap.left - box.right for box in activ if box.right <= tap.left)
    right = min(box.left - tap.right for box in activ if box.left >= tap.right)
    return left * layout.dbu, right * layout.dbu


def tap_moved(layout, cell, dx, index=3):
    """Every shape of one trigger tap's column (Activ, pSD, contacts, Metal1, Metal2 and vias) moved by dx."""
    tap = trigger_taps(layout, cell)[index]
    column = db.Box(tap.left - um(layout, 0.2), tap.bottom - um(layout, 0.2), tap.right + um(layout, 0.2),
                    tap.top + um(layout, 0.2))
    move = db.Trans(um(layout, dx), 0)
    for name in ("Activ", "pSD", "Cont", "Metal1", "Metal2", "Via1", "Via2"):
        target = shapes(layout, cell, name)
        for shape in [shape for shape in target.each() if shape.bbox().inside(column)]:
            target.insert(move * shape.polygon)
            target.erase(shape)


def nbulay_short(layout, cell, reach):
    """nBuLay cut back on the left so that it reaches reach um past the n-well ring's hole."""
    nwell = region(layout, cell, "NWell").merged()
    hole = nwell.holes().bbox()
    buried = region(layout, cell, "nBuLay")
    edge = hole.left - um(layout, reach)
    replace(layout, cell, "nBuLay", buried & db.Region(db.Box(edge, buried.bbox().bottom, buried.bbox().right,
                                                               buried.bbox().top)))


def layer_missing(layout, cell, layer):
    layout.clear_layer(layout.layer(*LAYERS[layer]))


def label_missing(layout, cell, label):
    for number in (8, 10, 30, 50, 67):
        texts = cell.shapes(layout.layer(number, 25))
        for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == label]:
            texts.erase(shape)


def ring_unhooked(layout, cell):
    """The Via1 over the top side of the detector's p+ ring deleted, which leaves the ring and Mn1's and Mn2's
    sources off VSS."""
    outer, inner = ring(layout, cell, "p+")
    top = db.Region(db.Box(outer.left, inner.top, outer.right, outer.top))
    replace(layout, cell, "Via1", region(layout, cell, "Via1").not_interacting(top))


def ring_implant(layout, cell):
    """pSD over the middle of the n+ ring's bottom side."""
    outer, inner = ring(layout, cell, "n+")
    middle = outer.center().x
    shapes(layout, cell, "pSD").insert(db.Box(middle - um(layout, 0.5), outer.bottom, middle + um(layout, 0.5),
                                              inner.bottom))


def nwell_short(layout, cell):
    """The n+ ring's NWell cut back to the middle of the ring's left side."""
    outer, inner = ring(layout, cell, "n+")
    edge = (outer.left + inner.left) // 2
    nwell = region(layout, cell, "NWell")
    replace(layout, cell, "NWell", nwell - db.Region(db.Box(nwell.bbox().left, nwell.bbox().bottom, edge,
                                                              nwell.bbox().top)))


def kit_cell(layout, name):
    cells = [cell for cell in layout.each_cell() if cell.is_proxy() and cell.basic_name() == name]
    return max(cells, key=lambda cell: cell.bbox().area())


def pcell_shape_deleted(layout, cell, pcell="rhigh", layer="nSD"):
    """One shape deleted inside the largest kit cell of a PCell; the cell keeps its stored parameters."""
    target = shapes(layout, kit_cell(layout, pcell), layer)
    target.erase(next(iter(target.each())))


def pcell_made_static(layout, cell, pcell="rhigh"):
    """A kit PCell's cell made a plain cell with the same shapes, without its stored parameters."""
    proxy = kit_cell(layout, pcell)
    name = proxy.name
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    for parent in layout.each_cell():
        for inst in [inst for inst in parent.each_inst() if inst.cell_index == proxy.cell_index()]:
            inst.cell_index = static.cell_index()
    layout.delete_cell(proxy.cell_index())
    static.name = name


def top_plate_short(layout, cell, step=GRID):
    """C's TopMetal1 cut back inside its kit cell to one step short of the right edge of its last Vmim column."""
    cmim = kit_cell(layout, "cmim")
    vmim = db.Region(shapes(layout, cmim, "Vmim"))
    plate = db.Region(shapes(layout, cmim, "TopMetal1"))
    edge = vmim.bbox().right - um(layout, step)
    replace(layout, cmim, "TopMetal1", plate & db.Region(db.Box(plate.bbox().left, plate.bbox().bottom, edge,
                                                                 plate.bbox().top)))


CHANGES = {function.__name__: function for function in (
    ring_slit, ring_narrowed, ring_missing, ring_contact_gap, salblock_short, tap_moved, nbulay_short, layer_missing,
    label_missing, ring_unhooked, ring_implant, nwell_short, pcell_shape_deleted, pcell_made_static, top_plate_short)}


def draw(src, dst, change, **params):
    layout = db.Layout()
    layout.read(str(src))
    CHANGES[change](layout, layout.top_cell(), **params)
    layout.write(str(dst))
    return dst


def value(text):
    try:
        return float(text)
    except ValueError:
        return text


if __name__ == "__main__":
    source, target, name = sys.argv[1:4]
    draw(source, target, name, **dict((key, value(text)) for key, text in (arg.split("=", 1) for arg in sys.argv[4:])))
