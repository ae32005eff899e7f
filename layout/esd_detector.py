"""The RC-triggered detector, drawn in the block's coordinates round the clamp that it stands over.

C and Cgl stand over the clamp's row on a Metal5 plate at VSS that covers the whole block and straps the
clamp's VSS through Via4. The transistors and resistors stand in one short row above the clamp: R1 along
the bottom, the gate wires rc and gl above it, then Mn1 and Mn2 in a p+ ring, Mp2 and Mp1 in an n-well, and
R2 and R3. TRIG runs from the drains of Mn1 and Mp2 along the top of the devices to a riser at the left end,
beside the p+ ring and under the plate. Each top plate comes down through a hole in the plate onto its gate
wire, and Metal4 legs carry VDDH down to the clamp's strap.
"""

import klayout.db as db

from fosrail import area
from fosrail.floorplan import (BLOCK_GAP, GATE_RAISE, GATE_REACH, ISLAND, ISLAND_GAP, LEG, NMOS_GAP,
                               NWELL_ENCLOSURE, PMOS_GAP, PSD_ENCLOSURE, R1_RAISE, RESISTOR_GAP, RING, RING_GAP,
                               RINGS_ABOVE_WIRES, RINGS_GAP, TRIG_CLEAR, WIRE, WIRE_GAP, WIRES_ABOVE_R1, cap_lefts)
from primitives import CONT, TOP_VIA, VIA1, VIA_ARRAY, Box, snap
from stnmos_clamp import band_boxes, trig_pin

# metal, um
COLUMN = 0.26
BAND_MARGIN = 0.3
BAND_GAP = 0.6
TRIG_WIDTH = 1.0
# a band over fingers too short to hold two bands reaches past the shorter ones, and their Via1 stand in the
# finger's part nearest it
LEAST_BAND = 0.4
VIA_ROOM = 0.29
# a 0.26 um column this long holds the least Metal2 area (M2.d)
LEAST_METAL2 = 0.6


def gate_bar(canvas, mos, reach=0.0):
    """Joins the gate stripes below the diffusion with contacted poly; returns the Metal1 bar, lengthened to the
    right by reach."""
    left, right = mos.gates[0].left, mos.gates[-1].right
    edge = mos.activ.bottom
    poly = canvas.rect("GatPoly", left, edge - 0.50, right, edge - 0.16)
    canvas.cuts("Cont", poly.grown(-0.07), CONT)
    return canvas.rect("Metal1", left, edge - 0.46, right + reach, edge - 0.20)


def via1_row(canvas, bar, left, right):
    """One row of Via1 along a 0.26 um Metal1 bar between left and right, under a Metal2 strip; returns the strip."""
    canvas.cuts("Via1", Box(left + 0.05, bar.center_y - 0.095, right - 0.05, bar.center_y + 0.095), VIA1)
    return canvas.rect("Metal2", left, bar.center_y - 0.145, right, bar.center_y + 0.145)


def widen(canvas, mos, index, top=None):
    """Metal1 over one source/drain column, 0.26 um wide, from the diffusion's bottom to top (default: its top)."""
    x = mos.columns[index]
    high = mos.activ.top if top is None else top
    return canvas.rect("Metal1", x - COLUMN / 2, mos.activ.bottom, x + COLUMN / 2, high)


def tap(canvas, mos, index, low, high, band=None):
    """Via1 and Metal2 along one source/drain column between low and high, and Via2 up to band where given.
    Where a short finger ends below or starts above the span, the Via1 stand in the finger's part nearest it."""
    x = mos.columns[index]
    first, last = mos.activ.bottom + 0.15, mos.activ.top - 0.15
    cut_low = min(max(low + 0.05, first), last - VIA_ROOM)
    cut_high = max(min(high - 0.05, last), first + VIA_ROOM)
    canvas.cuts("Via1", Box(x - 0.1, cut_low, x + 0.1, cut_high), VIA1)
    metal_low = min(low, cut_low - 0.05)
    metal_high = max(high, cut_high + 0.05, metal_low + LEAST_METAL2)
    metal = canvas.rect("Metal2", x - COLUMN / 2, metal_low, x + COLUMN / 2, metal_high)
    if band is not None:
        canvas.cuts("Via2", Box(x - 0.1, band.bottom + 0.05, x + 0.1, band.top - 0.05), VIA1)
    return metal


def head_pad(canvas, head, outward):
    """Metal1 grown outward (-1 left, 1 right) from a resistor head, wide enough for a via stack."""
    if outward > 0:
        return canvas.rect("Metal1", head.left, head.bottom, head.left + 0.4, head.top)
    return canvas.rect("Metal1", head.right - 0.4, head.bottom, head.right, head.top)


def stub(canvas, x, bar, wire, via1=True):
    """Metal2 from a gate bar down to a Metal3 wire, with Via1 at a Metal1 bar and Via2 at the wire."""
    x = snap(x)
    if via1:
        canvas.rect("Via1", x - 0.095, bar.center_y - 0.095, x + 0.095, bar.center_y + 0.095)
    canvas.rect("Metal2", x - 0.145, wire.bottom, x + 0.145, bar.center_y + 0.145)
    canvas.rect("Via2", x - 0.095, wire.center_y - 0.095, x + 0.095, wire.center_y + 0.095)


def plate(canvas, outline, holes):
    """The Metal5 VSS plate over outline, with a hole round each island."""
    region = db.Region(outline.dbox().to_itype(canvas.layout.dbu))
    for hole in holes:
        region -= db.Region(hole.dbox().to_itype(canvas.layout.dbu))
    canvas.cell.shapes(canvas.layer("Metal5")).insert(region)


def draw(canvas, design, kit):
    """Draws the detector and returns its ports as {net: (metal, box)}."""
    mp1, mp2, mn1, mn2 = (design.mos[name] for name in ("Mp1", "Mp2", "Mn1", "Mn2"))
    r1, r2, r3 = (design.resistors[name] for name in ("R1", "R2", "R3"))
    clamp = area.clamp(design)
    straps = band_boxes(design)
    riser = trig_pin(design)
    row = clamp.top + BLOCK_GAP

    # R1 along x: rc at the left head, VDDH at the right
    rc_head, vddh_head = kit.resistor(r1, riser.right + TRIG_CLEAR, row + R1_RAISE)
    r1_top = max(rc_head.top, vddh_head.top)

    # the gate wires, rc below gl
    rc_low = r1_top + WIRES_ABOVE_R1
    gl_low = rc_low + WIRE + WIRE_GAP
    rings = gl_low + WIRE + RINGS_ABOVE_WIRES
    inner = RING + RING_GAP

    # Mn1 and Mn2 in a p+ ring on VSS
    n_left = riser.right + TRIG_CLEAR
    n1 = kit.mos(mn1, n_left + inner, rings + inner + GATE_RAISE)
    n2 = kit.mos(mn2, n1.activ.right + NMOS_GAP, n1.activ.bottom)
    n_ring = Box(n_left, rings, n2.activ.right + GATE_REACH + RING_GAP + RING,
                 max(n1.activ.top, n2.activ.top) + RING_GAP + RING)
    canvas.contacted_ring(n_ring, RING, {"pSD": PSD_ENCLOSURE})
    canvas.stack(Box(n_ring.left, n_ring.top - RING, n_ring.right, n_ring.top), 1, 5)

    # Mp2 and Mp1 in one n-well on VDDH
    p_left = n_ring.right + RINGS_GAP
    p2 = kit.mos(mp2, p_left + inner, n1.activ.bottom)
    p1 = kit.mos(mp1, p2.activ.right + PMOS_GAP, n1.activ.bottom)
    p_ring = Box(p_left, rings, p1.activ.right + RING_GAP + RING, max(p1.activ.top, p2.activ.top) + RING_GAP + RING)
    canvas.contacted_ring(p_ring, RING, {"NWell": NWELL_ENCLOSURE})
    canvas.box("NWell", p_ring.grown(NWELL_ENCLOSURE))
    canvas.rect("ThickGateOx", p2.activ.left - 0.62, p2.activ.bottom - 0.62, p1.activ.right + 0.62,
                p1.activ.top + 0.62)
    for mos in (p2, p1):
        canvas.rect("pSD", mos.activ.left - 0.18, mos.activ.bottom - 0.6, mos.activ.right + 0.18, mos.activ.bottom)

    # bands: TRIG over the upper part of Mn1 and Mp2, VDDH over Mp1's, mid_p over the lower part of both pMOS
    bottom = n1.activ.bottom
    height = min(mos.activ.top for mos in (n1, n2, p1, p2)) - bottom
    half = max((height - 2 * BAND_MARGIN - BAND_GAP) / 2, LEAST_BAND)
    lower = (bottom + BAND_MARGIN, bottom + BAND_MARGIN + half)
    upper = (lower[1] + BAND_GAP, lower[1] + BAND_GAP + half)
    edge = lambda mos, index, side: mos.columns[index] + side * COLUMN / 2  # noqa: E731
    last_drain = len(p2.columns) - 1 - len(p2.columns) % 2
    trig_band = canvas.rect("Metal3", riser.left, upper[0], edge(p2, last_drain, 1), upper[1])
    vddh_band = canvas.rect("Metal3", edge(p1, 0, -1), upper[0], p_ring.right, upper[1])
    mid_p = canvas.rect("Metal3", edge(p2, 0, -1), lower[0], edge(p1, -1, 1), lower[1])

    # nMOS: sources up to the ring's top side, Mn1's drains to TRIG, Mn2's drains down to gl at Mn1's gate bar
    for mos in (n1, n2):
        for index in range(0, len(mos.columns), 2):
            widen(canvas, mos, index, top=n_ring.top - 0.1)
        for index in range(1, len(mos.columns), 2):
            widen(canvas, mos, index)
    n1_gate = gate_bar(canvas, n1)
    n2_gate = gate_bar(canvas, n2, GATE_REACH)
    gl_strip = via1_row(canvas, n1_gate, n1_gate.left, n1_gate.right)
    for index in range(1, len(n1.columns), 2):
        tap(canvas, n1, index, upper[0], upper[1], trig_band)
    for index in range(1, len(n2.columns), 2):
        tap(canvas, n2, index, gl_strip.bottom, lower[1])
    canvas.rect("Metal2", gl_strip.left, gl_strip.bottom, n2.columns[-2] + COLUMN / 2, gl_strip.top)

    # Mn2's gate joins TRIG at the end of its bar
    pad = Box(n2_gate.right - 0.6, n2_gate.center_y - 0.145, n2_gate.right, n2_gate.center_y + 0.145)
    canvas.box("Metal2", pad)
    canvas.cuts("Via1", pad.grown(-0.05), VIA1)
    canvas.cuts("Via2", pad.grown(-0.05), VIA1)
    canvas.rect("Metal3", pad.left, pad.bottom, pad.right, trig_band.top)

    # pMOS: every column to its own band only
    for mos, upper_net in ((p2, "TRIG"), (p1, "VDDH")):
        band = trig_band if upper_net == "TRIG" else vddh_band
        drains_up = upper_net == "TRIG"
        for index in range(len(mos.columns)):
            widen(canvas, mos, index)
            goes_up = (index % 2 == 1) == drains_up
            if goes_up:
                tap(canvas, mos, index, upper[0] - 0.05, upper[1] + 0.05, band)
            else:
                tap(canvas, mos, index, lower[0] - 0.05, lower[1] + 0.05, mid_p)

    # R2 and R3 to the right of the n-well: VDDL | R2 | gl | R3 | VSS
    left = p_ring.right + NWELL_ENCLOSURE + RESISTOR_GAP
    vddl_head, r2_gl = kit.resistor(r2, left, rings + RING)
    r3_gl, vss_head = kit.resistor(r3, r2_gl.right + RESISTOR_GAP, rings + RING)
    link = canvas.rect("Metal1", r2_gl.left, r2_gl.bottom, r3_gl.right, r3_gl.top)
    junction = Box(link.center_x - 0.2, link.bottom, link.center_x + 0.2, link.top)
    canvas.stack(junction, 1, 3)
    vddl_pad = head_pad(canvas, vddl_head, -1)
    canvas.stack(vddl_pad, 1, 2)
    vddl = canvas.rect("Metal2", vddl_pad.left, row, vddl_pad.right, vddl_pad.top)
    canvas.stack(head_pad(canvas, vss_head, 1), 1, 5)

    # VDDH legs: from Mp1's band over the ring's right side, and from R1's right head, down to a copy of the
    # clamp's strap
    vddh_strap = straps["VDDH"]
    foot = vddh_strap.center_y
    canvas.stack(Box(p_ring.right - RING, upper[0], p_ring.right, upper[1]), 1, 4)
    well_leg = canvas.rect("Metal4", p_ring.right - LEG, foot, p_ring.right, upper[1])
    head = head_pad(canvas, vddh_head, 1)
    canvas.stack(head, 1, 4)
    leg_left = min(head.left, vddh_strap.right - LEG)
    head_leg = canvas.rect("Metal4", leg_left, foot, max(head.right, leg_left + LEG), head.top)

    # C and Cgl over the clamp's row, each with its island to its right on its gate wire
    rc_wire_y, gl_wire_y = (rc_low, rc_low + WIRE), (gl_low, gl_low + WIRE)
    caps = (("Cgl", gl_wire_y), ("C", rc_wire_y))
    plates = [area.plate(design.capacitors[name]) for name, _ in caps]
    lefts = cap_lefts(clamp.left, plates, [(well_leg.left, well_leg.right)])
    islands, cap_tops = {}, []
    for (name, (low, high)), x in zip(caps, lefts):
        cap = kit.cmim(design.capacitors[name], x, clamp.bottom)
        middle = (low + high) / 2
        island = Box(cap.plate.right + ISLAND_GAP, middle - ISLAND / 2, cap.plate.right + ISLAND_GAP + ISLAND,
                     middle + ISLAND / 2)
        tab_x = cap.mim.right - 1.0 - ISLAND
        canvas.rect("TopMetal1", tab_x, min(island.bottom, cap.mim.top - ISLAND), tab_x + ISLAND,
                    max(island.top, cap.mim.top - 1.0))
        canvas.rect("TopMetal1", tab_x, island.bottom, island.right, island.top)
        canvas.cuts("TopVia1", island.grown(-0.42), TOP_VIA)
        canvas.box("Metal5", island)
        canvas.box("Metal4", island)
        canvas.cuts("Via4", island.grown(-0.05), VIA_ARRAY)
        canvas.cuts("Via3", Box(island.left, low, island.right, high).grown(-0.05), VIA_ARRAY)
        islands[name] = island
        cap_tops.append(cap.plate.top)

    # gate wires from the stubs and R1's rc head to the islands
    rc_pad = head_pad(canvas, rc_head, -1)
    canvas.stack(rc_pad, 1, 3)
    canvas.rect("Metal3", rc_pad.left, rc_pad.bottom, rc_pad.right, rc_wire_y[1])
    p1_gate = gate_bar(canvas, p1)
    p2_gate = gate_bar(canvas, p2)
    rc_right = max(islands["C"].right, p1_gate.center_x + 0.25)
    rc_wire = canvas.rect("Metal3", rc_pad.left, rc_wire_y[0], rc_right, rc_wire_y[1])
    gl_left = n1_gate.center_x - 0.25
    gl_right = max(islands["Cgl"].right, junction.right, p2_gate.center_x + 0.25)
    gl_wire = canvas.rect("Metal3", gl_left, gl_wire_y[0], gl_right, gl_wire_y[1])
    stub(canvas, n1_gate.center_x, gl_strip, gl_wire, via1=False)
    stub(canvas, p2_gate.center_x, p2_gate, gl_wire)
    stub(canvas, p1_gate.center_x, p1_gate, rc_wire)
    canvas.rect("Metal3", junction.left, gl_wire.bottom, junction.right, junction.top)

    # TRIG down the left end, beside the p+ ring
    canvas.rect("Metal3", riser.left, row, riser.right, trig_band.top)
    trig = Box(riser.left, row, riser.right, row + TRIG_WIDTH)

    # the VSS plate over the whole block, strapped to the clamp's VSS strap along the row
    top = max(n_ring.top + PSD_ENCLOSURE, p_ring.top + NWELL_ENCLOSURE, *cap_tops)
    right = max(clamp.right, vss_head.right + 0.5, vddh_head.right + 0.5, head_leg.right,
                islands["C"].right + ISLAND_GAP)
    outline = Box(clamp.left, clamp.bottom, right, top)
    plate(canvas, outline, [island.grown(ISLAND_GAP) for island in islands.values()])
    vss_strap = straps["VSS"]
    canvas.box("Metal4", vss_strap)
    canvas.box("Metal4", vddh_strap)
    canvas.cuts("Via4", vss_strap.grown(-0.1), VIA_ARRAY)

    ports = {"VDDH": ("Metal4", vddh_strap), "VDDL": ("Metal2", vddl),
             "VSS": ("Metal4", vss_strap), "TRIG": ("Metal3", trig)}
    for net, (metal, box) in ports.items():
        canvas.pin(metal, box, net)
    canvas.label("Metal3", rc_wire, "rc")
    canvas.label("Metal3", gl_wire, "gl")
    canvas.label("Metal3", mid_p, "mid_p")
    return ports
