"""Area of the block's cells as the layout scripts draw them, in plain arithmetic for the sizing.

Each device's drawn extent follows from its size and the kit's PCell, whose extents studies/area_model.py
measures (`area_model.py pcells`). The cells are then put together in the rows and gaps of
layout/esd_detector.py, layout/stnmos_clamp.py and layout/rail_clamp.py, from the constants of
fosrail/floorplan.py that those scripts draw with. A cell's area is the bounding box of its top cell, as sign-off
gives it.
"""

import math
from dataclasses import dataclass

from . import design as design_file
from . import isolation, kit
from .floorplan import (BLOCK_GAP, GATE_RAISE, GATE_REACH, GUARD_GAP, GUARD_PSD, GUARD_WIDTH, ISLAND,
                        ISLAND_GAP, LEG, NMOS_GAP, NWELL_ENCLOSURE, PMOS_GAP, PSD_ENCLOSURE, R1_RAISE, RESISTOR_GAP,
                        RG_GAP, RING, RING_GAP, RINGS_ABOVE_WIRES, RINGS_GAP, STRAP_OVERHANG, TRIG_CLEAR, VDDL_TAIL,
                        WIRE, WIRE_GAP, WIRES_ABOVE_R1, cap_lefts)

# kit PCells, um, from `studies/area_model.py pcells`
# MOS (pmosHV, nmosHV, nmos, pmos alike): Activ runs 0.34 past the outer gates and 0.38 between gates, and is
# as tall as one finger, rounded down to the grid
MOS_END = 0.34
MOS_BETWEEN = 0.38
# rhigh and rppd: the outline (EXTBlock) runs 0.61 past the body's ends and 0.2 past its sides, and each Metal1
# head lies between near and far past its end of the body and is 0.04 narrower than the body
RESISTOR_END = 0.61
RESISTOR_SIDE = 0.2
RESISTOR_HEAD_NARROWING = 0.04
RESISTOR_HEADS = {"rhigh": {"near": 0.15, "far": 0.41}, "rppd": {"near": 0.13, "far": 0.43}}
# cmim: the Metal5 plate encloses the MIM by 0.6 and is the outline
CMIM_ENCLOSURE = 0.6


DETECTOR_MOS = ("Mp1", "Mp2", "Mn1", "Mn2")
DETECTOR_RESISTORS = ("R1", "R2", "R3")
DETECTOR_CAPACITORS = ("C", "Cgl")


@dataclass(frozen=True)
class Outline:
    width_um: float
    height_um: float
    area_um2: float


@dataclass(frozen=True)
class Extent:
    left: float
    bottom: float
    right: float
    top: float

    def outline(self):
        width, height = self.right - self.left, self.top - self.bottom
        return Outline(width, height, width * height)


def _device(design, kind, name, cell):
    table = {"mos": design.mos, "resistor": design.resistors, "capacitor": design.capacitors}[kind]
    if name not in table:
        raise design_file.DesignError(f"{design.path}: {kind}.{name} is missing, and the {cell} needs it")
    return table[name]


def finger_height(mos):
    """Finger width as the PCell draws it, rounded down to the grid."""
    steps = math.floor(mos.finger_w_um / kit.GRID_UM + 1e-6)
    return round(steps * kit.GRID_UM, 3)


def activ(mos):
    """Width and height of a multi-finger MOS's diffusion."""
    return 2 * MOS_END + mos.fingers * mos.l_um + (mos.fingers - 1) * MOS_BETWEEN, finger_height(mos)


def _heads(resistor):
    if resistor.model not in RESISTOR_HEADS:
        raise design_file.DesignError(f"{resistor.name}: no drawn extents for a resistor of {resistor.model}")
    return RESISTOR_HEADS[resistor.model]


def _head_length(resistor):
    heads = _heads(resistor)
    return heads["far"] - heads["near"]


def resistor_reach(resistor):
    """A resistor lying along x, measured from the left edge of its left head: its outline's left and right,
    and the left edge of its right head."""
    heads = _heads(resistor)
    outline_left = -(RESISTOR_END - heads["far"])
    outline_right = heads["far"] + resistor.l_um + RESISTOR_END
    far_head = heads["far"] + resistor.l_um + heads["near"]
    return outline_left, outline_right, far_head


def resistor_rise(resistor):
    """Heights of a resistor lying along x above the bottom of its heads: of the heads and of its outline."""
    _heads(resistor)
    head = resistor.w_um - RESISTOR_HEAD_NARROWING
    outline = head + (RESISTOR_SIDE + RESISTOR_HEAD_NARROWING / 2)
    return head, outline


def plate(capacitor):
    return capacitor.side_um + 2 * CMIM_ENCLOSURE


def detector(design):
    """The detector's bounding box in the clamp's coordinates: its VSS plate, which covers the clamp's row and the
    row of devices above it, and any capacitor that reaches past both."""
    mp1, mp2, mn1, mn2 = (_device(design, "mos", name, "detector") for name in DETECTOR_MOS)
    r1, r2, r3 = (_device(design, "resistor", name, "detector") for name in DETECTOR_RESISTORS)
    c, cgl = (_device(design, "capacitor", name, "detector") for name in DETECTOR_CAPACITORS)
    lower = clamp(design)
    row = lower.top + BLOCK_GAP
    inner = RING + RING_GAP
    riser_right = _outside_left(design) + 1.0

    # R1 and the gate wires
    r1_left = riser_right + TRIG_CLEAR
    r1_top = row + R1_RAISE + resistor_rise(r1)[0]
    head = r1_left + resistor_reach(r1)[2]
    leg_left = min(head, _vddh_strap_right(design) - LEG)
    head_leg_right = max(head + 0.4, leg_left + LEG)
    rings = r1_top + WIRES_ABOVE_R1 + 2 * WIRE + WIRE_GAP + RINGS_ABOVE_WIRES

    # Mn1 and Mn2 in their p+ ring, Mp2 and Mp1 in their n-well, R2 and R3 beside
    (n1_width, n1_height), (n2_width, n2_height) = activ(mn1), activ(mn2)
    (p1_width, p1_height), (p2_width, p2_height) = activ(mp1), activ(mp2)
    bottom = rings + inner + GATE_RAISE
    n_ring_right = r1_left + inner + n1_width + NMOS_GAP + n2_width + GATE_REACH + RING_GAP + RING
    n_ring_top = bottom + max(n1_height, n2_height) + RING_GAP + RING
    p_ring_right = n_ring_right + RINGS_GAP + inner + p2_width + PMOS_GAP + p1_width + RING_GAP + RING
    p_ring_top = bottom + max(p1_height, p2_height) + RING_GAP + RING
    r2_left = p_ring_right + NWELL_ENCLOSURE + RESISTOR_GAP
    r3_left = r2_left + resistor_reach(r2)[2] + _head_length(r2) + RESISTOR_GAP
    vss_head_right = r3_left + resistor_reach(r3)[2] + _head_length(r3)

    # Cgl and C over the clamp, each with its island to its right
    plates = [plate(cgl), plate(c)]
    lefts = cap_lefts(lower.left, plates, [(p_ring_right - LEG, p_ring_right)])
    island_right = lefts[-1] + plates[-1] + ISLAND_GAP + ISLAND

    right = max(lower.right, vss_head_right + 0.5, head + _head_length(r1) + 0.5, head_leg_right,
                island_right + ISLAND_GAP)
    top = max(n_ring_top + PSD_ENCLOSURE, p_ring_top + NWELL_ENCLOSURE, lower.bottom + max(plates))
    return Extent(lower.left, lower.bottom, right, top)


def _outside_left(design):
    """The left end of the clamp's straps and TRIG band, past its guard ring."""
    return isolation.row(design).well[0] - GUARD_GAP - GUARD_WIDTH - STRAP_OVERHANG


def _vddh_strap_right(design):
    return isolation.row(design).well[2] - isolation.NWELL_ENCLOSURE


def clamp(design):
    """The clamp's bounding box, from the lower-left corner of the row's first tap."""
    row = isolation.row(design)
    rg = _device(design, "resistor", "Rg", "clamp")
    well_left, well_bottom, well_right, well_top = row.well
    guard = GUARD_GAP + GUARD_WIDTH + GUARD_PSD
    outside_left = _outside_left(design)

    # Rg along the top of the guard ring, from the strap's overhang
    outline_left, outline_right, far_head = resistor_reach(rg)
    rg_bottom = well_top + GUARD_GAP + GUARD_WIDTH + RG_GAP
    rg_top = rg_bottom + resistor_rise(rg)[1]
    rg_right = outside_left + max(outline_right, far_head + _head_length(rg) + VDDL_TAIL)

    return Extent(min(well_left - guard, outside_left + outline_left), well_bottom - guard,
                  max(well_right + guard, rg_right), max(well_top + guard, rg_top))


def block(design, upper=None, lower=None):
    """The block's bounding box: the clamp and the detector, both placed at the origin."""
    upper = detector(design) if upper is None else upper
    lower = clamp(design) if lower is None else lower
    return Extent(min(lower.left, upper.left), min(lower.bottom, upper.bottom), max(lower.right, upper.right),
                  max(lower.top, upper.top))


def cells(design):
    """Modelled outline of each cell, by name."""
    upper, lower = detector(design), clamp(design)
    return {"esd_detector": upper.outline(), "stnmos_clamp": lower.outline(),
            "rail_clamp": block(design, upper, lower).outline()}
