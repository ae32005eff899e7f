"""The substrate-triggered stacked nMOS clamp.

Mtop and Mbot are drawn as one row of groups. Each group is one strip of Activ with four gates,
VSS | Mbot | mid_n | Mtop | VDDH | Mtop | mid_n | Mbot | VSS, so the middle diffusion is the drain of
Mbot and the source of Mtop. p+ trigger taps on TRIG stand between the groups. DigiSub and DigiBnd
cover the whole row inside a p+ guard ring on VSS, so both extractors see the local substrate as the
net TRIG, and an n-well ring on VDDH surrounds the guard ring.
"""

from primitives import CONT, VIA1, Box, snap

# gate head and column geometry, um
GATE_EXTENSION = 0.53
GATE_CONT_NEAR = 0.30
COLUMN_METAL = 0.26
SOURCE = 0.38
MIDDLE = 0.38
DRAIN_CONTACT_TO_GATE = 1.0
SALBLOCK_GAP = 0.20
TAP = 0.30
TAP_GAP = 0.40

# rings and markers, um
MARKER_MARGIN = 1.2
GUARD_GAP = 0.5
GUARD_WIDTH = 1.0
NWELL_GAP = 1.0
NTAP_WIDTH = 1.0
NWELL_ENCLOSURE = 0.5
STRAP_OVERHANG = 1.0
RESISTOR_GAP = 1.0

VIA_PITCH = 0.41


def group_columns(length, drain):
    """Left edges and widths of the diffusions and gates of one group, from its left edge."""
    parts = [("VSS", SOURCE), ("Mbot", length), ("mid_n", MIDDLE), ("Mtop", length), ("VDDH", drain),
             ("Mtop", length), ("mid_n", MIDDLE), ("Mbot", length), ("VSS", SOURCE)]
    x = 0.0
    columns = []
    for name, width in parts:
        columns.append((name, snap(x), width))
        x += width
    return columns, snap(x)


def via_column(canvas, center_x, bottom, top):
    """Via1 in a column over a Metal1 column, between bottom and top."""
    count = int((top - bottom - 0.19) / VIA_PITCH) + 1
    start = (bottom + top) / 2 - ((count - 1) * VIA_PITCH + 0.19) / 2
    for i in range(count):
        y = snap(start + i * VIA_PITCH)
        canvas.rect("Via1", center_x - 0.095, y, center_x + 0.095, y + 0.19)


def draw(canvas, design, place_resistor):
    """Draws the clamp; place_resistor(device, left, bottom) places a kit resistor along x."""
    top_device, bottom_device = design.mos["Mtop"], design.mos["Mbot"]
    if (top_device.w_um, top_device.l_um, top_device.fingers) != (
            bottom_device.w_um, bottom_device.l_um, bottom_device.fingers):
        raise ValueError("Mtop and Mbot share their diffusion, so they need equal sizes")
    if top_device.fingers % 2:
        raise ValueError("Mtop needs an even number of fingers, two to a group")

    length = top_device.l_um
    height = snap(top_device.finger_w_um)
    drain = snap(2 * DRAIN_CONTACT_TO_GATE + CONT["size"])
    columns, group_width = group_columns(length, drain)
    drain_left = next(left for name, left, _ in columns if name == "VDDH")
    groups = top_device.fingers // 2
    pitch = snap(group_width + 2 * TAP_GAP + TAP)
    width = snap(groups * pitch + TAP)

    # metal2 bands over the fingers
    gap = 0.4
    bands = {}
    signal = 0.8
    power = (height - 0.4 - 3 * gap - 2 * signal) / 2
    y = 0.2
    for net, size in (("VSS", power), ("TRIG", signal), ("mid_n", signal), ("VDDH", power)):
        bands[net] = (snap(y), snap(y + size))
        y += size + gap
    gtop_band = (snap(height + 0.2), snap(height + 0.7))

    # trigger taps
    for i in range(groups + 1):
        x = i * pitch
        canvas.rect("Activ", x, 0, x + TAP, height)
        canvas.rect("pSD", x - 0.18, -0.18, x + TAP + 0.18, height + 0.18)
        canvas.cuts("Cont", Box(x + 0.07, 0.07, x + TAP - 0.07, height - 0.07), CONT)
        center = x + TAP / 2
        canvas.rect("Metal1", center - COLUMN_METAL / 2, 0.02, center + COLUMN_METAL / 2, height - 0.02)
        via_column(canvas, center, *bands["TRIG"])

    # groups of fingers
    for i in range(groups):
        x0 = i * pitch + TAP + TAP_GAP
        canvas.rect("Activ", x0, 0, x0 + group_width, height)
        gate_centers = {"Mtop": [], "Mbot": []}
        for name, left, size in columns:
            left = x0 + left
            if name in gate_centers:
                gate_centers[name].append(left + size / 2)
                if name == "Mtop":
                    canvas.rect("GatPoly", left, -0.18, left + size, height + GATE_EXTENSION)
                    cut = height + GATE_CONT_NEAR
                else:
                    canvas.rect("GatPoly", left, -GATE_EXTENSION, left + size, height + 0.18)
                    cut = -GATE_CONT_NEAR - 0.16
                center = left + size / 2
                canvas.rect("Cont", center - 0.08, cut, center + 0.08, cut + 0.16)
                continue
            center = left + size / 2
            canvas.cuts("Cont", Box(center - 0.08, 0.07, center + 0.08, height - 0.07), CONT)
            metal_bottom = -GATE_CONT_NEAR - 0.21 if name == "VSS" else 0.02
            canvas.rect("Metal1", center - COLUMN_METAL / 2, metal_bottom, center + COLUMN_METAL / 2,
                        height - 0.02)
            via_column(canvas, center, *bands[name])
            if name == "VDDH":
                for side in (left + SALBLOCK_GAP, center + 0.08 + SALBLOCK_GAP):
                    canvas.rect("SalBlock", side, -0.2, side + DRAIN_CONTACT_TO_GATE - 2 * SALBLOCK_GAP,
                                height + 0.2)

        # gate bars: Mtop's to the gtop strap, Mbot's to the sources
        left, right = min(gate_centers["Mtop"]), max(gate_centers["Mtop"])
        bar = Box(left - 0.13, height + GATE_CONT_NEAR - 0.05, right + 0.13, height + GATE_CONT_NEAR + 0.21)
        canvas.box("Metal1", bar)
        via_x = x0 + drain_left + drain / 2
        canvas.rect("Via1", via_x - 0.095, bar.center_y - 0.095, via_x + 0.095, bar.center_y + 0.095)
        canvas.rect("Metal1", x0 + 0.02, -GATE_CONT_NEAR - 0.21, x0 + group_width - 0.02, -GATE_CONT_NEAR + 0.05)

    core = Box(0, -GATE_EXTENSION, width, height + GATE_EXTENSION)
    canvas.box("ThickGateOx", core.grown(0.5))
    marker = Box(0, 0, width, height).grown(MARKER_MARGIN)
    canvas.box("DigiSub", marker)
    canvas.box("DigiBnd", marker)

    # p+ guard ring on VSS, then the n-well ring on VDDH
    guard = marker.grown(GUARD_GAP + GUARD_WIDTH)
    canvas.contacted_ring(guard, GUARD_WIDTH, {"pSD": 0.18})
    well = guard.grown(NWELL_GAP + NWELL_ENCLOSURE + NTAP_WIDTH)
    canvas.contacted_ring(well.grown(-NWELL_ENCLOSURE), NTAP_WIDTH, {"NWell": NWELL_ENCLOSURE})

    # metal2 straps; VSS and VDDH reach their rings on the right, TRIG leaves on the left
    outside_left = well.left - STRAP_OVERHANG
    outside_right = well.right + STRAP_OVERHANG
    straps = {
        "VSS": Box(0, bands["VSS"][0], outside_right, bands["VSS"][1]),
        "TRIG": Box(outside_left, bands["TRIG"][0], width, bands["TRIG"][1]),
        "mid_n": Box(0, bands["mid_n"][0], width, bands["mid_n"][1]),
        "VDDH": Box(0, bands["VDDH"][0], outside_right, bands["VDDH"][1]),
        "gtop": Box(outside_left, gtop_band[0], width, gtop_band[1]),
    }
    for box in straps.values():
        canvas.box("Metal2", box)
    guard_right = Box(guard.right - GUARD_WIDTH, 0, guard.right, 0)
    ring_right = Box(well.right - NWELL_ENCLOSURE - NTAP_WIDTH, 0, well.right - NWELL_ENCLOSURE, 0)
    for ring_side, net in ((guard_right, "VSS"), (ring_right, "VDDH")):
        area = Box(ring_side.left + 0.1, straps[net].bottom + 0.1, ring_side.right - 0.1, straps[net].top - 0.1)
        canvas.cuts("Via1", area, VIA1)

    # Rg from VDDL to gtop, lying along the top of the n-well ring
    row = well.top + RESISTOR_GAP
    gtop_end, vddl_end = place_resistor(design.resistors["Rg"], outside_left, row)
    riser = Box(outside_left, gtop_band[0], gtop_end.right, gtop_end.top)
    canvas.box("Metal2", riser)
    canvas.via1(gtop_end)
    canvas.via1(vddl_end)
    vddl = canvas.box("Metal2", Box(vddl_end.left, vddl_end.bottom, vddl_end.right + 1.0, vddl_end.top))

    for net in ("VSS", "VDDH"):
        end = straps[net]
        canvas.pin("Metal2", Box(end.right - 1.0, end.bottom, end.right, end.top), net)
    trig = straps["TRIG"]
    canvas.pin("Metal2", Box(trig.left, trig.bottom, trig.left + 1.0, trig.top), "TRIG")
    canvas.pin("Metal2", vddl, "VDDL")
    canvas.label("Metal2", straps["gtop"], "gtop")
    canvas.label("Metal2", straps["mid_n"], "mid_n")
