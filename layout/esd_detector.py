"""The RC-triggered detector.

Mp2 and Mp1 stand side by side in one n-well on VDDH. A Metal3 band over the lower half of each device
collects TRIG from Mp2 and VDDH for Mp1, and one band over both upper halves is mid_p, which joins Mp1's
drain to Mp2's source. C and Cgl stand to their right, their top plates brought down by TopMetal1 tabs and
their bottom plates by Metal5 tongues. Below them run the gate wires rc and gl, then R1, then Mn1 and Mn2 in a
p+ ring beside R2 and R3. Metal4 straps of VSS and VDDH run along the bottom edge, where the block meets the
clamp, and TRIG leaves on Metal3 at the bottom left.
"""

from fosrail.floorplan import (CAP_GAP, DROP, GATE_REACH, GATE_ROOM, NMOS_GAP, NWELL_ABOVE_RC, NWELL_ENCLOSURE,
                               PMOS_GAP, PMOS_RAISE, PSD_ENCLOSURE, R1_ABOVE_GL, R1_LEFT, RESISTOR_GAP, RING, RING_GAP,
                               TRIG_LEFT, WIRE, WIRE_GAP, WIRES_ABOVE_R1)
from primitives import CONT, TOP_VIA, VIA1, VIA_ARRAY, Box, snap

# metal, um
COLUMN = 0.26
BAND_MARGIN = 0.3
STRAP = 2.5
STRAP_GAP = 0.6
TRIG_WIDTH = 1.0
TONGUE = 4.0
TAB = 1.64
WIDE_GAP = 0.6


def gate_bar(canvas, mos, side, reach=0.0):
    """Joins the gate stripes above (side = 1) or below (side = -1) the diffusion with contacted poly;
    returns the Metal1 bar, lengthened to the right by reach."""
    left, right = mos.gates[0].left, mos.gates[-1].right
    edge = mos.activ.top if side > 0 else mos.activ.bottom
    near, far = (edge + 0.16, edge + 0.50) if side > 0 else (edge - 0.50, edge - 0.16)
    poly = canvas.rect("GatPoly", left, near, right, far)
    canvas.cuts("Cont", poly.grown(-0.07), CONT)
    inset = 0.04
    return canvas.rect("Metal1", left, near + inset, right + reach, far - inset)


def via1_row(canvas, bar, left, right):
    """One row of Via1 along a 0.26 um Metal1 bar between left and right, under a Metal2 strip; returns the strip."""
    canvas.cuts("Via1", Box(left + 0.05, bar.center_y - 0.095, right - 0.05, bar.center_y + 0.095), VIA1)
    return canvas.rect("Metal2", left, bar.center_y - 0.145, right, bar.center_y + 0.145)


def widen(canvas, mos, index, bottom=None):
    """Metal1 over one source/drain column, 0.26 um wide, from bottom (default: the diffusion's edge) to its top."""
    x = mos.columns[index]
    low = mos.activ.bottom if bottom is None else bottom
    return canvas.rect("Metal1", x - COLUMN / 2, low, x + COLUMN / 2, mos.activ.top)


def metal2_column(canvas, mos, index, top=None):
    """Metal2 with Via1 along one source/drain column; returns the Metal2 box."""
    x = mos.columns[index]
    canvas.cuts("Via1", Box(x - 0.1, mos.activ.bottom + 0.15, x + 0.1, mos.activ.top - 0.15), VIA1)
    high = mos.activ.top - 0.1 if top is None else top
    return canvas.rect("Metal2", x - COLUMN / 2, mos.activ.bottom + 0.1, x + COLUMN / 2, high)


def band_vias(canvas, mos, indices, band):
    for index in indices:
        x = mos.columns[index]
        canvas.cuts("Via2", Box(x - 0.1, band.bottom + 0.05, x + 0.1, band.top - 0.05), VIA1)


def head_pad(canvas, head, outward):
    """Metal1 grown outward (-1 left, 1 right) from a resistor head, wide enough for a via stack."""
    if outward > 0:
        return canvas.rect("Metal1", head.left, head.bottom, head.left + 0.4, head.top)
    return canvas.rect("Metal1", head.right - 0.4, head.bottom, head.right, head.top)


def cut_strip(canvas, layer, area, rule=VIA_ARRAY):
    canvas.cuts(layer, area.grown(-0.05), rule)


def draw(canvas, design, kit):
    """Draws the detector and returns its ports as {net: (metal, box)}."""
    mp1, mp2, mn1, mn2 = (design.mos[name] for name in ("Mp1", "Mp2", "Mn1", "Mn2"))
    r1, r2, r3 = (design.resistors[name] for name in ("R1", "R2", "R3"))

    # Mn1 and Mn2 in a p+ ring on VSS
    inner = RING + RING_GAP
    n1 = kit.mos(mn1, inner, inner)
    n2 = kit.mos(mn2, n1.activ.right + NMOS_GAP, inner)
    n_top = max(n1.activ.top, n2.activ.top)
    n_ring = Box(0, 0, n2.activ.right + GATE_REACH + RING_GAP + RING, n_top + GATE_ROOM + RING_GAP + RING)
    canvas.contacted_ring(n_ring, RING, {"pSD": PSD_ENCLOSURE})
    canvas.stack(Box(n_ring.left, n_ring.bottom, n_ring.right, RING), 1, 4)

    # sources down to the ring, drains on Metal2
    for mos in (n1, n2):
        for index in range(0, len(mos.columns), 2):
            widen(canvas, mos, index, bottom=RING - 0.1)
        for index in range(1, len(mos.columns), 2):
            widen(canvas, mos, index)
    n1_gate = gate_bar(canvas, n1, 1)
    n2_gate = gate_bar(canvas, n2, 1, GATE_REACH)
    gl_low = via1_row(canvas, n1_gate, n1_gate.left, n1_gate.right)
    # Mn2's drains reach up to gl's strip, and cover their own vias where Mn1 is the shorter device
    for index in range(1, len(n2.columns), 2):
        metal2_column(canvas, n2, index, top=max(gl_low.top, n2.activ.top - 0.1))
    gl_low = canvas.rect("Metal2", gl_low.left, gl_low.bottom, n2.columns[-2] + COLUMN / 2, gl_low.top)
    trig_band = Box(TRIG_LEFT, n1.activ.bottom + 0.6, n2_gate.right, n1.activ.top - 0.6)
    canvas.box("Metal3", trig_band)
    for index in range(1, len(n1.columns), 2):
        metal2_column(canvas, n1, index)
    band_vias(canvas, n1, range(1, len(n1.columns), 2), trig_band)

    # Mn2's gate joins TRIG at the end of its bar
    pad = Box(n2_gate.right - 0.6, n2_gate.center_y - 0.145, n2_gate.right, n2_gate.center_y + 0.145)
    canvas.box("Metal2", pad)
    canvas.cuts("Via1", pad.grown(-0.05), VIA1)
    canvas.cuts("Via2", pad.grown(-0.05), VIA1)
    canvas.rect("Metal3", pad.left, trig_band.bottom, pad.right, pad.top)

    # R2 and R3 beside the ring: VDDL | R2 | gl | R3 | VSS
    left = n_ring.right + PSD_ENCLOSURE + RESISTOR_GAP
    vddl_head, r2_gl = kit.resistor(r2, left, 0.6)
    r3_gl, vss_head = kit.resistor(r3, r2_gl.right + RESISTOR_GAP, 0.6)
    link = canvas.rect("Metal1", r2_gl.left, r2_gl.bottom, r3_gl.right, r3_gl.top)
    junction = Box(link.center_x - 0.2, link.bottom, link.center_x + 0.2, link.top)
    canvas.stack(junction, 1, 3)
    vddl_pad = head_pad(canvas, vddl_head, -1)
    canvas.stack(vddl_pad, 1, 2)
    vddl = canvas.rect("Metal2", vddl_pad.left, 0, vddl_pad.right, vddl_pad.top)
    canvas.stack(head_pad(canvas, vss_head, 1), 1, 4)

    # gl from the ring to the divider, above the ring
    gl_x = n1.activ.center_x
    gl_over = canvas.rect("Metal3", gl_x - 0.25, n_ring.top + WIRE_GAP, junction.right,
                          n_ring.top + WIRE_GAP + WIRE)
    canvas.rect("Metal3", junction.left, junction.bottom, junction.right, gl_over.top)

    # R1 along x: rc at the left head, VDDH at the right
    r1_bottom = gl_over.top + R1_ABOVE_GL
    rc_head, vddh_head = kit.resistor(r1, R1_LEFT, r1_bottom)
    r1_top = max(rc_head.top, vddh_head.top)

    # heights of the gate wires, which run from the gate stubs to the capacitors' islands
    gl_low_y, gl_high_y = r1_top + WIRES_ABOVE_R1, r1_top + WIRES_ABOVE_R1 + WIRE
    rc_low_y, rc_high_y = gl_high_y + WIRE_GAP, gl_high_y + WIRE_GAP + WIRE

    # Mp2 and Mp1 in one n-well on VDDH, gates joined below
    p_bottom = rc_high_y + NWELL_ABOVE_RC + NWELL_ENCLOSURE
    p2 = kit.mos(mp2, inner, p_bottom + inner + PMOS_RAISE)
    p1 = kit.mos(mp1, p2.activ.right + PMOS_GAP, p2.activ.bottom)
    p_ring = Box(0, p_bottom, p1.activ.right + RING_GAP + RING, max(p1.activ.top, p2.activ.top) + RING_GAP + RING)
    canvas.contacted_ring(p_ring, RING, {"NWell": NWELL_ENCLOSURE})
    canvas.box("NWell", p_ring.grown(NWELL_ENCLOSURE))
    canvas.rect("ThickGateOx", p2.activ.left - 0.62, p2.activ.bottom - 0.62, p1.activ.right + 0.62,
                p1.activ.top + 0.62)
    for mos in (p2, p1):
        canvas.rect("pSD", mos.activ.left - 0.18, mos.activ.bottom - 0.6, mos.activ.right + 0.18, mos.activ.bottom)
        for index in range(len(mos.columns)):
            widen(canvas, mos, index)
            metal2_column(canvas, mos, index)
    # the bands must lie within the shorter device, whose Metal2 columns end at its own diffusion
    height = min(p2.activ.top, p1.activ.top) - p2.activ.bottom
    lower = (p2.activ.bottom + BAND_MARGIN, p2.activ.bottom + height / 2 - BAND_MARGIN)
    upper = (p2.activ.bottom + height / 2 + BAND_MARGIN, p2.activ.bottom + height - BAND_MARGIN)
    edge = lambda mos, index, side: mos.columns[index] + side * COLUMN / 2  # noqa: E731
    trig_upper = canvas.rect("Metal3", TRIG_LEFT, lower[0], edge(p2, -1, 1), lower[1])
    vddh_band = canvas.rect("Metal3", edge(p1, 0, -1), lower[0], p_ring.right, lower[1])
    mid_p = canvas.rect("Metal3", edge(p2, 0, -1), upper[0], edge(p1, -1, 1), upper[1])
    band_vias(canvas, p2, range(1, len(p2.columns), 2), trig_upper)
    band_vias(canvas, p1, range(0, len(p1.columns), 2), vddh_band)
    band_vias(canvas, p2, range(0, len(p2.columns), 2), mid_p)
    band_vias(canvas, p1, range(1, len(p1.columns), 2), mid_p)

    # gate stubs: Mp1 down to rc, Mp2 down through gl to the gates of Mn1
    p2_gate = gate_bar(canvas, p2, -1)
    p1_gate = gate_bar(canvas, p1, -1)
    for bar, low in ((p1_gate, rc_low_y), (p2_gate, gl_low.bottom)):
        x = snap(bar.center_x if bar is p1_gate else gl_x)
        canvas.rect("Via1", x - 0.095, bar.center_y - 0.095, x + 0.095, bar.center_y + 0.095)
        canvas.rect("Metal2", x - 0.145, low, x + 0.145, bar.center_y + 0.145)
    p1_x = snap(p1_gate.center_x)
    rc_y, gl_y = (rc_low_y + rc_high_y) / 2, (gl_low_y + gl_high_y) / 2
    canvas.rect("Via2", p1_x - 0.095, rc_y - 0.095, p1_x + 0.095, rc_y + 0.095)
    for y in (gl_y, gl_over.center_y):
        canvas.rect("Via2", gl_x - 0.095, y - 0.095, gl_x + 0.095, y + 0.095)

    # TRIG leaves at the bottom left
    canvas.rect("Metal3", TRIG_LEFT, 0, TRIG_LEFT + TRIG_WIDTH, lower[1])
    trig = Box(TRIG_LEFT, 0, TRIG_LEFT + TRIG_WIDTH, TRIG_WIDTH)

    # capacitors to the right of the n-well
    plates_bottom = p_bottom
    c = kit.cmim(design.capacitors["C"], p_ring.right + NWELL_ENCLOSURE + CAP_GAP, plates_bottom)
    cgl = kit.cmim(design.capacitors["Cgl"], c.plate.right + CAP_GAP, plates_bottom)
    # the straps run on under R1's VDDH drop where R1 reaches past the capacitors
    right = max(cgl.plate.right, vddh_head.left + DROP)

    # Metal4 straps along the bottom edge
    vss = canvas.rect("Metal4", 0, 0, right, STRAP)
    vddh = canvas.rect("Metal4", 0, STRAP + STRAP_GAP, right, 2 * STRAP + STRAP_GAP)

    # top plates: a TopMetal1 tab down to a Metal5 island, then Metal4 down to the gate wire
    islands = []
    for cap, low, high in ((c, rc_low_y, rc_high_y), (cgl, gl_low_y, gl_high_y)):
        island = Box(cap.mim.left + 0.5, cap.plate.bottom - WIDE_GAP - TAB, cap.mim.left + 0.5 + TAB,
                     cap.plate.bottom - WIDE_GAP)
        canvas.rect("TopMetal1", island.left, island.bottom, island.right, cap.mim.bottom + 1.0)
        canvas.cuts("TopVia1", island.grown(-0.42), TOP_VIA)
        canvas.box("Metal5", island)
        cut_strip(canvas, "Via4", island)
        canvas.rect("Metal4", island.left, low, island.right, island.top)
        cut_strip(canvas, "Via3", Box(island.left, low, island.right, high))
        islands.append(island)

    # gate wires from the stubs to the islands
    rc_wire = canvas.rect("Metal3", rc_head.left, rc_low_y, islands[0].right, rc_high_y)
    gl_wire = canvas.rect("Metal3", gl_x - 0.25, gl_low_y, islands[1].right, gl_high_y)

    # R1's heads: rc up to its wire, VDDH down to its strap
    rc_pad = head_pad(canvas, rc_head, -1)
    canvas.stack(rc_pad, 1, 3)
    canvas.rect("Metal3", rc_pad.left, rc_pad.bottom, rc_pad.right, rc_wire.top)
    vddh_pad = head_pad(canvas, vddh_head, 1)
    canvas.stack(vddh_pad, 1, 4)
    canvas.rect("Metal4", vddh_pad.left, vddh.bottom, vddh_pad.left + DROP, vddh_pad.top)

    # bottom plates: Metal5 tongues down to the VSS strap
    for cap in (c, cgl):
        tongue = canvas.rect("Metal5", cap.plate.right - TONGUE, vss.bottom, cap.plate.right, cap.plate.bottom + 0.1)
        cut_strip(canvas, "Via4", Box(tongue.left, vss.bottom, tongue.right, vss.top))

    # VDDH: Mp1's band drops to the ring's right side and on down to its strap
    drop = Box(p_ring.right - RING, lower[0], p_ring.right, lower[1])
    canvas.stack(drop, 1, 4)
    canvas.rect("Metal4", drop.left, vddh.bottom, drop.right + DROP, drop.top)

    ports = {"VDDH": ("Metal4", vddh), "VDDL": ("Metal2", vddl), "VSS": ("Metal4", vss), "TRIG": ("Metal3", trig)}
    for net, (metal, box) in ports.items():
        canvas.pin(metal, box, net)
    canvas.label("Metal3", rc_wire, "rc")
    canvas.label("Metal3", gl_wire, "gl")
    canvas.label("Metal3", mid_p, "mid_p")
    return ports
