"""The kit's SG13_dev PCells placed into a canvas, with the geometry that routing needs read back from them."""

from dataclasses import dataclass

import klayout.db as db

from primitives import Box

MOS_PCELLS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass
class PlacedMos:
    """A multi-finger MOS: its diffusion, the centre of every source/drain column from left to right
    (even columns are the PCell's source side), and its gate stripes."""
    activ: Box
    columns: list
    gates: list


@dataclass
class PlacedCap:
    mim: Box
    plate: Box
    top: Box


def _micron(value):
    return f"{value:g}u"


class Kit:
    def __init__(self, canvas):
        self.canvas = canvas

    def _pcell(self, name, params):
        cell = self.canvas.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell library has no {name}; is KLAYOUT_PATH set?")
        return cell

    def _boxes(self, cell, layer, transform):
        return [Box(*(lambda b: (b.left, b.bottom, b.right, b.top))(transform * shape.dbox))
                for shape in cell.shapes(self.canvas.layer(layer)).each()]

    def resistor(self, device, left, bottom):
        """Places a resistor lying along x with the lower-left corner of its heads at (left, bottom).

        Returns the two Metal1 head boxes, left one first.
        """
        pcell = self._pcell(device.model, {"w": _micron(device.w_um), "l": _micron(device.l_um), "b": 0,
                                           "Calculate": "R"})
        turn = db.DTrans(db.DTrans.R270)
        heads = [turn * shape.dbox for shape in pcell.shapes(self.canvas.layer("Metal1")).each()]
        if len(heads) != 2:
            raise RuntimeError(f"{device.model} PCell drew {len(heads)} Metal1 heads")
        heads.sort(key=lambda box: box.left)
        shift = db.DVector(left - heads[0].left, bottom - min(box.bottom for box in heads))
        self.canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(shift) * turn))
        return [Box(box.left + shift.x, box.bottom + shift.y, box.right + shift.x, box.top + shift.y)
                for box in heads]

    def mos(self, device, left, bottom):
        """Places a MOS upright with the lower-left corner of its diffusion at (left, bottom)."""
        pcell = self._pcell(MOS_PCELLS[device.model], {"w": _micron(device.w_um), "l": _micron(device.l_um),
                                                       "ng": device.fingers})
        here = db.DTrans()
        activ = max(self._boxes(pcell, "Activ", here), key=lambda box: box.width * box.height)
        move = db.DTrans(db.DVector(left - activ.left, bottom - activ.bottom))
        self.canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), move))
        columns = sorted(box.center_x for box in self._boxes(pcell, "Metal1", move))
        gates = sorted(self._boxes(pcell, "GatPoly", move), key=lambda box: box.left)
        if len(columns) != device.fingers + 1 or len(gates) != device.fingers:
            raise RuntimeError(f"{device.name}: the PCell drew {len(columns)} columns and {len(gates)} gates "
                               f"for {device.fingers} fingers")
        return PlacedMos(Box(left, bottom, left + activ.width, bottom + activ.height), columns, gates)

    def cmim(self, device, left, bottom):
        """Places a MIM capacitor with the lower-left corner of its Metal5 plate at (left, bottom)."""
        side = _micron(device.side_um)
        pcell = self._pcell("cmim", {"w": side, "l": side})
        here = db.DTrans()
        plate = self._boxes(pcell, "Metal5", here)[0]
        move = db.DTrans(db.DVector(left - plate.left, bottom - plate.bottom))
        self.canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), move))
        return PlacedCap(self._boxes(pcell, "MIM", move)[0], self._boxes(pcell, "Metal5", move)[0],
                         self._boxes(pcell, "TopMetal1", move)[0])
