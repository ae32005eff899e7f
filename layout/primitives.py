"""Drawing primitives in um on the SG13G2 layers: boxes, contact and via arrays, rings, taps and pins."""

import math

import klayout.db as db

from fosrail.kit import CONTACT

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

GRID = 0.005

# cut size and space
CONT = CONTACT
VIA1 = {"size": 0.19, "space": 0.22}
# arrays of more than three rows and columns need the wider space (V1.b1, Vn.b1)
VIA_ARRAY = {"size": 0.19, "space": 0.29}
TOP_VIA = {"size": 0.42, "space": 0.42}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = (snap(v) for v in (left, bottom, right, top))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center_x(self):
        return (self.left + self.right) / 2

    @property
    def center_y(self):
        return (self.bottom + self.top) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def dbox(self):
        return db.DBox(self.left, self.bottom, self.right, self.top)


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, layer, box):
        self.cell.shapes(self.layer(layer)).insert(box.dbox())
        return box

    def rect(self, layer, left, bottom, right, top):
        return self.box(layer, Box(left, bottom, right, top))

    def cuts(self, layer, area, rule):
        """Fills area with a centred array of square cuts; returns the count."""
        size, space = rule["size"], rule["space"]
        pitch = size + space
        columns = max(0, math.floor((area.width - size) / pitch + 1e-9) + 1)
        rows = max(0, math.floor((area.height - size) / pitch + 1e-9) + 1)
        if columns == 0 or rows == 0:
            raise ValueError(f"no {layer} fits in {area.width:.3f} x {area.height:.3f} um")
        left = snap(area.center_x - ((columns - 1) * pitch + size) / 2)
        bottom = snap(area.center_y - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def via1(self, area):
        """Metal1, Via1 and Metal2 over area, with the vias inset by their enclosure."""
        self.box("Metal1", area)
        self.box("Metal2", area)
        return self.cuts("Via1", area.grown(-0.05), VIA1)

    def stack(self, area, lower, upper):
        """Vias from Metal{lower} up to Metal{upper} over area, with a patch of every metal from lower to upper."""
        for level in range(lower, upper + 1):
            self.box(f"Metal{level}", area)
        for level in range(lower, upper):
            self.cuts(f"Via{level}", area.grown(-0.05), VIA_ARRAY)

    def ring(self, layer, outer, width):
        """A closed ring of width inside the box outer, drawn as four boxes."""
        inner = outer.grown(-width)
        self.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom)
        self.rect(layer, outer.left, inner.top, outer.right, outer.top)
        self.rect(layer, outer.left, inner.bottom, inner.left, inner.top)
        self.rect(layer, inner.right, inner.bottom, outer.right, inner.top)

    def contacted_ring(self, outer, width, wells):
        """A diffusion ring with contacts along every side and Metal1 over it; wells maps a layer to its margin."""
        self.ring("Activ", outer, width)
        for layer, margin in wells.items():
            self.ring(layer, outer.grown(margin), width + 2 * margin)
        self.ring("Metal1", outer, width)
        inner = outer.grown(-width)
        cut_area = 0.07
        sides = [
            Box(outer.left, outer.bottom, outer.right, inner.bottom),
            Box(outer.left, inner.top, outer.right, outer.top),
            Box(outer.left, inner.bottom + 0.25, inner.left, inner.top - 0.25),
            Box(inner.right, inner.bottom + 0.25, outer.right, inner.top - 0.25),
        ]
        for side in sides:
            self.cuts("Cont", side.grown(-cut_area), CONT)

    def pin(self, metal, box, net):
        """A port: a pin shape and a text label on the metal, at the box's centre."""
        self.box(metal + ".pin", box)
        text = db.DText(net, db.DTrans(db.DVector(box.center_x, box.center_y)))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)

    def label(self, metal, box, net):
        """A net name on metal, without a pin."""
        text = db.DText(net, db.DTrans(db.DVector(box.center_x, box.center_y)))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)
