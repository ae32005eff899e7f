"""Rows and gaps of the cells' layouts, in um, which the layout scripts draw with and the area model counts."""

# esd_detector: the p+ ring round Mn1 and Mn2, the n+ ring round Mp1 and Mp2, and the gaps between rows
RING = 1.0
RING_GAP = 1.2
NWELL_ENCLOSURE = 0.5
PSD_ENCLOSURE = 0.18
PMOS_GAP = 1.5
NMOS_GAP = 2.0
GATE_REACH = 0.8
RESISTOR_GAP = 1.5
CAP_GAP = 2.0
WIRE = 0.5
WIRE_GAP = 0.6
TRIG_LEFT = -2.0
# room above the nMOS for their gate bars
GATE_ROOM = 0.5
# R1's left head from the cell's edge, and R1 above the gl wire
R1_LEFT = 0.3
R1_ABOVE_GL = 1.4
# the gate wires above R1, and the n-well ring above the rc wire
WIRES_ABOVE_R1 = 1.0
NWELL_ABOVE_RC = 1.0
# the pMOS diffusion above its ring's inner edge
PMOS_RAISE = 0.5
# Metal4 drops from R1's VDDH head and from Mp1's band to the VDDH strap
DROP = 1.0

# stnmos_clamp: the p+ guard ring outside the n-well ring, the straps' overhang past it, and Rg above it
GUARD_GAP = 0.6
GUARD_WIDTH = 1.0
GUARD_PSD = 0.18
STRAP_OVERHANG = 1.0
RG_GAP = 1.0
# the Metal2 that carries VDDL past Rg's right head
VDDL_TAIL = 1.0

# rail_clamp: the detector this far above the clamp
BLOCK_GAP = 2.0
