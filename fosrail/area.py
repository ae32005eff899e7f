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
from .floorplan import (BLOCK_GAP, CAP_GAP, DROP, GATE_REACH, GATE_ROOM, GUARD_GAP, GUARD_PSD, GUARD_WIDTH,
                        NMOS_GAP, NWELL_ABOVE_RC, NWELL_ENCLOSURE, PMOS_GAP, PMOS_RAISE, PSD_ENCLOSURE,
                        R1_ABOVE_GL, R1_LEFT, RESISTOR_GAP, RG_GAP, RING, RING_GAP, STRAP_OVERHANG, TRIG_LEFT,
                        VDDL_TAIL, WIRE, WIRE_GAP, WIRES_ABOVE_R1)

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
    """The detector's bounding box, from the lower-left corner of its p+ ring."""
    mp1, mp2, mn1, mn2 = (_device(design, "mos", name, "detector") for name in DETECTOR_MOS)
    r1, r2, r3 = (_device(design, "resistor", name, "detector") for name in DETECTOR_RESISTORS)
    c, cgl = (_device(design, "capacitor", name, "detector") for name in DETECTOR_CAPACITORS)
    inner = RING + RING_GAP

    # Mn1 and Mn2 in their p+ ring, R2 and R3 to its right
    (n1_width, n1_height), (n2_width, n2_height) = activ(mn1), activ(mn2)
    n_ring_right = inner + n1_width + NMOS_GAP + n2_width + GATE_REACH + RING_GAP + RING
    n_ring_top = inner + max(n1_height, n2_height) + GATE_ROOM + RING_GAP + RING
    r2_left = n_ring_right + PSD_ENCLOSURE + RESISTOR_GAP
    r3_left = r2_left + resistor_reach(r2)[2] + _head_length(r2) + RESISTOR_GAP
    divider_right = r3_left + resistor_reach(r3)[1]

    # R1 above the gl wire, then the gate wires
    r1_bottom = n_ring_top + WIRE_GAP + WIRE + R1_ABOVE_GL
    r1_top = r1_bottom + resistor_rise(r1)[0]
    r1_head = R1_LEFT + resistor_reach(r1)[2]
    r1_right = max(R1_LEFT + resistor_reach(r1)[1], r1_head + DROP)
    rc_top = r1_top + WIRES_ABOVE_R1 + 2 * WIRE + WIRE_GAP

    # Mp2 and Mp1 in their n-well ring, C and Cgl to its right
    p_bottom = rc_top + NWELL_ABOVE_RC + NWELL_ENCLOSURE
    (p1_width, p1_height), (p2_width, p2_height) = activ(mp1), activ(mp2)
    p_ring_right = inner + p2_width + PMOS_GAP + p1_width + RING_GAP + RING
    p_ring_top = p_bottom + inner + PMOS_RAISE + max(p1_height, p2_height) + RING_GAP + RING
    caps_right = p_ring_right + NWELL_ENCLOSURE + CAP_GAP + plate(c) + CAP_GAP + plate(cgl)
    caps_top = p_bottom + max(plate(c), plate(cgl))

    right = max(caps_right, p_ring_right + DROP, r1_right, divider_right)
    top = max(p_ring_top + NWELL_ENCLOSURE, caps_top)
    return Extent(TRIG_LEFT, -PSD_ENCLOSURE, right, top)


def clamp(design):
    """The clamp's bounding box, from the lower-left corner of the row's first tap."""
    row = isolation.row(design)
    rg = _device(design, "resistor", "Rg", "clamp")
    well_left, well_bottom, well_right, well_top = row.well
    guard = GUARD_GAP + GUARD_WIDTH + GUARD_PSD
    outside_left = well_left - GUARD_GAP - GUARD_WIDTH - STRAP_OVERHANG

    # Rg along the top of the guard ring, from the strap's overhang
    outline_left, outline_right, far_head = resistor_reach(rg)
    rg_bottom = well_top + GUARD_GAP + GUARD_WIDTH + RG_GAP
    rg_top = rg_bottom + resistor_rise(rg)[1]
    rg_right = outside_left + max(outline_right, far_head + _head_length(rg) + VDDL_TAIL)

    return Extent(min(well_left - guard, outside_left + outline_left), well_bottom - guard,
                  max(well_right + guard, rg_right), max(well_top + guard, rg_top))


def trig_shift(design):
    """How far right the block moves the detector, so that its TRIG exit stands over the clamp's TRIG pin (which
    starts at the strap's overhang)."""
    return isolation.row(design).well[0] - GUARD_GAP - GUARD_WIDTH - STRAP_OVERHANG - TRIG_LEFT


def block(design, upper=None, lower=None):
    """The block's bounding box: the detector BLOCK_GAP above the clamp, TRIG over TRIG."""
    upper = detector(design) if upper is None else upper
    lower = clamp(design) if lower is None else lower
    dx = trig_shift(design)
    height = upper.top - upper.bottom
    return Extent(min(lower.left, upper.left + dx), lower.bottom, max(lower.right, upper.right + dx),
                  lower.top + BLOCK_GAP + height)


def cells(design):
    """Modelled outline of each cell, by name."""
    upper, lower = detector(design), clamp(design)
    return {"esd_detector": upper.outline(), "stnmos_clamp": lower.outline(),
            "rail_clamp": block(design, upper, lower).outline()}
