"""Rows and gaps of the cells' layouts, in um, which the layout scripts draw with and the area model counts."""

# esd_detector: the p+ ring round Mn1 and Mn2, the n+ ring round Mp1 and Mp2, and the gaps between them
RING = 1.0
RING_GAP = 1.2
NWELL_ENCLOSURE = 0.5
PSD_ENCLOSURE = 0.18
PMOS_GAP = 1.5
NMOS_GAP = 2.0
GATE_REACH = 0.8
RESISTOR_GAP = 1.5
WIRE = 0.5
WIRE_GAP = 0.6
# the p+ ring's right edge to the n+ ring's left edge
RINGS_GAP = 2.0
# room below every device for its gate bar
GATE_RAISE = 0.5
# R1's heads above the detector's row, the gate wires above R1, and the rings above the gate wires
R1_RAISE = 0.5
WIRES_ABOVE_R1 = 1.0
RINGS_ABOVE_WIRES = 1.5
# TRIG's riser to R1's rc head and to the p+ ring, so that TRIG runs beside nothing but VSS
TRIG_CLEAR = 1.5
# Metal4 legs from VDDH in the detector down to the clamp's VDDH strap
LEG = 1.0
# a top plate's island: TopMetal1 comes down onto a Metal5 square in a hole of the VSS plate
ISLAND = 1.64
ISLAND_GAP = 0.6
CAP_GAP = 1.2

# stnmos_clamp: the p+ guard ring outside the n-well ring, the straps' overhang past it, and Rg above it
GUARD_GAP = 0.6
GUARD_WIDTH = 1.0
GUARD_PSD = 0.18
STRAP_OVERHANG = 1.0
RG_GAP = 1.0
# the Metal2 that carries VDDL past Rg's right head
VDDL_TAIL = 1.0

# rail_clamp: the detector's row this far above the clamp's outline
BLOCK_GAP = 2.0


def cap_lefts(start, plates, legs):
    """Left edges of the capacitors' plates, placed from start along the clamp's row, each with its top plate's
    island to its right; an island that would stand on a VDDH leg (left, right) moves right past it."""
    lefts, x = [], start
    for plate in plates:
        while True:
            island = (x + plate + ISLAND_GAP, x + plate + ISLAND_GAP + ISLAND)
            hit = [leg for leg in legs if leg[0] - ISLAND_GAP < island[1] and island[0] < leg[1] + ISLAND_GAP]
            if not hit:
                break
            x = round(max(leg[1] for leg in hit) - plate + 0.005, 3)
        lefts.append(round(x, 3))
        x = island[1] + CAP_GAP
    return lefts
