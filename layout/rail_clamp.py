"""The whole block: the clamp, and the detector that stands over it and beside it.

The detector is drawn in the clamp's coordinates, so both cells are placed at the origin. Its VDDH legs land
on the clamp's VDDH strap and its VSS plate on the clamp's VSS strap, which carry the ESD current and are the
block's supply pins. A Metal3 riser joins the two TRIG pins at the left end, and a Metal2 route the two VDDL
pins. The LEF obstructs every metal of the block except round its pins, so each pin runs out to the outline,
where the pad ring's buses reach it: the straps to both sides, VDDL along the gap to the right side.
"""

import klayout.db as db

from fosrail.floorplan import BLOCK_GAP


def draw(canvas, design, parts):
    """Draws the block from its two placed cells; parts maps a cell's name to its canvas and ports."""
    detector, detector_ports = parts["esd_detector"]
    clamp, clamp_ports = parts["stnmos_clamp"]
    for cell in (clamp, detector):
        canvas.cell.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans()))

    # TRIG
    low, high = clamp_ports["TRIG"][1], detector_ports["TRIG"][1]
    canvas.rect("Metal3", low.left, low.bottom, low.right, high.top)

    # VDDL: up from the clamp's pin, along the gap, up into the detector's
    low, high = clamp_ports["VDDL"][1], detector_ports["VDDL"][1]
    middle = clamp.cell.dbbox().top + BLOCK_GAP / 2
    canvas.rect("Metal2", low.left, low.bottom, low.right, middle + 0.25)
    canvas.rect("Metal2", min(low.left, high.left), middle - 0.25, max(low.right, high.right), middle + 0.25)
    canvas.rect("Metal2", high.left, middle - 0.25, high.right, high.top)

    # pins out to the outline
    outline = canvas.cell.dbbox()
    ports = {}
    for net in ("VDDH", "VSS"):
        metal, strap = clamp_ports[net]
        ports[net] = (metal, canvas.rect(metal, outline.left, strap.bottom, outline.right, strap.top))
    ports["VDDL"] = ("Metal2", canvas.rect("Metal2", low.left, middle - 0.25, outline.right, middle + 0.25))
    for net, (metal, box) in ports.items():
        canvas.pin(metal, box, net)
    return ports
