"""The whole block: the detector above the stacked clamp.

The detector is placed so that its TRIG exit lies straight above the clamp's TRIG pin, and a Metal3 riser
joins them. Metal5 straps, alternately VSS and VDDH, drop from the detector's Metal4 straps onto the clamp's,
which carry the ESD current and are the block's supply pins. A Metal2 route joins the two VDDL pins.
"""

import klayout.db as db

from fosrail.floorplan import BLOCK_GAP as GAP
from primitives import VIA_ARRAY, Box

STRAP = 4.0
STRAP_SPACE = 0.6
STRAP_PITCH = 8.0


def _moved(box, dx, dy):
    return Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def _metal5(canvas, cell, dx, dy):
    """The boxes of a placed cell's Metal5, in the block's coordinates."""
    layer = canvas.layer("Metal5")
    return [_moved(Box(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top), dx, dy)
            for s in cell.shapes(layer).each()] + [
        _moved(Box(b.left, b.bottom, b.right, b.top), dx, dy)
        for b in (inst.dbbox_per_layer(layer) for inst in cell.each_inst()) if not b.empty()]


def draw(canvas, design, parts):
    """Draws the block from its two placed cells; parts maps a cell's name to its canvas and ports."""
    detector, detector_ports = parts["esd_detector"]
    clamp, clamp_ports = parts["stnmos_clamp"]

    # the detector above the clamp, TRIG over TRIG
    clamp_top = clamp.cell.dbbox().top
    dx = clamp_ports["TRIG"][1].left - detector_ports["TRIG"][1].left
    dy = clamp_top + GAP - detector.cell.dbbox().bottom
    canvas.cell.insert(db.DCellInstArray(clamp.cell.cell_index(), db.DTrans()))
    canvas.cell.insert(db.DCellInstArray(detector.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
    up = {net: (metal, _moved(box, dx, dy)) for net, (metal, box) in detector_ports.items()}

    # TRIG
    low, high = clamp_ports["TRIG"][1], up["TRIG"][1]
    canvas.rect("Metal3", low.left, low.bottom, low.right, high.top)

    # VDDL: up from the clamp's pin, across the gap, up into the detector's
    low, high = clamp_ports["VDDL"][1], up["VDDL"][1]
    middle = clamp_top + GAP / 2
    canvas.rect("Metal2", low.left, low.bottom, low.right, middle + 0.25)
    canvas.rect("Metal2", min(low.left, high.left), middle - 0.25, max(low.right, high.right), middle + 0.25)
    canvas.rect("Metal2", high.left, middle - 0.25, high.right, high.top)

    # Metal5 straps from the detector's supply straps down to the clamp's, clear of the detector's own Metal5
    # (its VSS tongues already have vias of their own, and a second array over them would overlap)
    below = {net: clamp_ports[net][1] for net in ("VSS", "VDDH")}
    above = {net: up[net][1] for net in ("VSS", "VDDH")}
    left = max(box.left for box in (*below.values(), *above.values())) + STRAP_SPACE
    right = min(box.right for box in (*below.values(), *above.values())) - STRAP_SPACE
    blocked = [box for box in _metal5(canvas, detector.cell, dx, dy) if box.bottom < above["VDDH"].top]
    nets = ("VSS", "VDDH")
    x, count = left, 0
    while x + STRAP <= right:
        net = nets[count % 2]
        strap = Box(x, below[net].bottom, x + STRAP, above[net].top)
        if any(box.left < strap.right + STRAP_SPACE and strap.left - STRAP_SPACE < box.right for box in blocked):
            x += 1.0
            continue
        canvas.box("Metal5", strap)
        for ends in (below[net], above[net]):
            canvas.cuts("Via4", Box(strap.left, ends.bottom, strap.right, ends.top).grown(-0.1), VIA_ARRAY)
        x += STRAP_PITCH
        count += 1

    ports = {net: clamp_ports[net] for net in ("VDDH", "VSS", "VDDL")}
    for net, (metal, box) in ports.items():
        canvas.pin(metal, box, net)
    return ports
