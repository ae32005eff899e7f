"""The substrate-triggered stacked nMOS clamp.

Mtop and Mbot are drawn as one row of groups. Each group is one strip of Activ with four gates,
VSS | Mbot | mid_n | Mtop | VDDH | Mtop | mid_n | Mbot | VSS, so the middle diffusion is the drain of
Mbot and the source of Mtop. p+ trigger taps on TRIG stand between the groups. The row sits in an
isolated p-well: an n-well ring on VDDH directly round it and nBuLay under the ring's hole, so the
well is the net TRIG in both extractors. A p+ guard ring on VSS lies outside the n-well ring.
The row and the n-well ring come from fosrail/isolation.py, which also sizes the benches' isolbox.
"""

from fosrail import isolation
from fosrail.floorplan import GUARD_GAP, GUARD_PSD, GUARD_WIDTH, RG_GAP, STRAP_OVERHANG, VDDL_TAIL
from fosrail.isolation import DRAIN_CONTACT_TO_GATE, NTAP_WIDTH, NWELL_ENCLOSURE, TAP, TAP_GAP, drain_width
from primitives import CONT, VIA1, VIA_ARRAY, Box

# gate heads, um
GATE_EXTENSION = 0.53
GATE_CONT_NEAR = 0.30

# drain ballast, um
SALBLOCK_GAP = 0.20

# metal columns, um
COLUMN_METAL = 0.26
CONTACT_ENCLOSURE = 0.06

# horizontal Metal3 bands over the row, um
BAND_MARGIN = 0.2
BAND_GAP = 0.4
SIGNAL_BAND = 0.8
# a band wider than this needs the wider gap to its neighbours (M3.f)
WIDE_BAND = 10.0
WIDE_BAND_GAP = 0.6

# nBuLay short of the n-well ring's outer edge, um
NBULAY_SHORT = 0.5


def column(canvas, center, width, bottom, top, contacts, band):
    """A contacted diffusion column: Cont, Metal1 and Metal2 over its length, Via1 along all of it,
    and Via2 up to the Metal3 band of its net."""
    metal = Box(center - width / 2, bottom, center + width / 2, top)
    canvas.cuts("Cont", contacts, CONT)
    canvas.box("Metal1", metal)
    canvas.box("Metal2", metal)
    canvas.cuts("Via1", metal.grown(-0.01, -0.05), VIA1)
    canvas.cuts("Via2", Box(metal.left, band.bottom, metal.right, band.top).grown(-0.01, -0.05), VIA1)


def band_boxes(design):
    """The Metal3 bands over the row, widened over the ring that ties each supply; the supply bands carry the
    Metal4 straps too."""
    clamp_row = isolation.row(design)
    height, width = clamp_row.height, clamp_row.width
    well = Box(*clamp_row.well)
    ntap = well.grown(-NWELL_ENCLOSURE)
    guard = well.grown(GUARD_GAP + GUARD_WIDTH)
    outside_left = guard.left - STRAP_OVERHANG

    gap = BAND_GAP
    power = (height - 2 * BAND_MARGIN - 3 * gap - 2 * SIGNAL_BAND) / 2
    if power > WIDE_BAND:
        gap = WIDE_BAND_GAP
        power = (height - 2 * BAND_MARGIN - 3 * gap - 2 * SIGNAL_BAND) / 2
    y = BAND_MARGIN
    spans = {"VSS": (guard.left, guard.right), "TRIG": (outside_left, width), "mid_n": (0, width),
             "VDDH": (ntap.left, ntap.right)}
    bands = {}
    for net, size in (("VSS", power), ("TRIG", SIGNAL_BAND), ("mid_n", SIGNAL_BAND), ("VDDH", power)):
        left, right = spans[net]
        bands[net] = Box(left, y, right, y + size)
        y += size + gap
    return bands


def trig_pin(design):
    """The clamp's TRIG port: the first um of its band, past the guard ring."""
    trig = band_boxes(design)["TRIG"]
    return Box(trig.left, trig.bottom, trig.left + 1.0, trig.top)


def draw(canvas, design, kit):
    """Draws the clamp and returns its ports as {net: (metal, box)}."""
    clamp_row = isolation.row(design)
    height, pitch, width, groups = clamp_row.height, clamp_row.pitch, clamp_row.width, clamp_row.groups
    columns, group_width = clamp_row.columns, clamp_row.group_width
    drain_left = next(left for name, left, _ in columns if name == "VDDH")

    # rings, the n-well ring's outer edge being the isolbox of the benches
    well = Box(*clamp_row.well)
    ntap = well.grown(-NWELL_ENCLOSURE)
    guard = well.grown(GUARD_GAP + GUARD_WIDTH)
    outside_left = guard.left - STRAP_OVERHANG

    bands = {net: canvas.box("Metal3", box) for net, box in band_boxes(design).items()}

    # trigger taps
    for i in range(groups + 1):
        x = i * pitch
        canvas.rect("Activ", x, 0, x + TAP, height)
        canvas.rect("pSD", x - 0.18, -0.18, x + TAP + 0.18, height + 0.18)
        center = x + TAP / 2
        column(canvas, center, COLUMN_METAL, 0.02, height - 0.02,
               Box(x + 0.07, 0.07, x + TAP - 0.07, height - 0.07), bands["TRIG"])

    # groups of fingers
    for i in range(groups):
        x0 = i * pitch + TAP + TAP_GAP
        canvas.rect("Activ", x0, 0, x0 + group_width, height)
        gate_centers = {"Mtop": [], "Mbot": []}
        for name, left, size in columns:
            left = x0 + left
            center = left + size / 2
            if name in gate_centers:
                gate_centers[name].append(center)
                if name == "Mtop":
                    canvas.rect("GatPoly", left, -0.18, left + size, height + GATE_EXTENSION)
                    cut = height + GATE_CONT_NEAR
                else:
                    canvas.rect("GatPoly", left, -GATE_EXTENSION, left + size, height + 0.18)
                    cut = -GATE_CONT_NEAR - 0.16
                canvas.rect("Cont", center - 0.08, cut, center + 0.08, cut + 0.16)
                continue
            if name == "VDDH":
                contacts = Box(left + DRAIN_CONTACT_TO_GATE, 0.07, left + size - DRAIN_CONTACT_TO_GATE, height - 0.07)
                metal_width = contacts.width + 2 * CONTACT_ENCLOSURE
                for side in (left + SALBLOCK_GAP, contacts.right + SALBLOCK_GAP):
                    canvas.rect("SalBlock", side, -0.2, side + DRAIN_CONTACT_TO_GATE - 2 * SALBLOCK_GAP,
                                height + 0.2)
            else:
                contacts = Box(center - 0.08, 0.07, center + 0.08, height - 0.07)
                metal_width = COLUMN_METAL
            bottom = -GATE_CONT_NEAR - 0.21 if name == "VSS" else 0.02
            column(canvas, center, metal_width, bottom, height - 0.02, contacts, bands[name])

        # gate bars: Mtop's to the gtop strap, Mbot's to the sources
        left, right = min(gate_centers["Mtop"]), max(gate_centers["Mtop"])
        bar = Box(left - 0.13, height + GATE_CONT_NEAR - 0.05, right + 0.13, height + GATE_CONT_NEAR + 0.21)
        canvas.box("Metal1", bar)
        via_x = x0 + drain_left + drain_width() / 2
        canvas.rect("Via1", via_x - 0.095, bar.center_y - 0.095, via_x + 0.095, bar.center_y + 0.095)
        canvas.rect("Metal1", x0 + 0.02, -GATE_CONT_NEAR - 0.21, x0 + group_width - 0.02, -GATE_CONT_NEAR + 0.05)

    core = Box(0, -GATE_EXTENSION, width, height + GATE_EXTENSION)
    canvas.box("ThickGateOx", core.grown(0.5))

    # isolated p-well: n-well ring on VDDH, nBuLay from the hole to just short of the ring's outer edge
    canvas.contacted_ring(ntap, NTAP_WIDTH, {"NWell": NWELL_ENCLOSURE})
    canvas.box("nBuLay", well.grown(-NBULAY_SHORT))

    # p+ guard ring on VSS
    canvas.contacted_ring(guard, GUARD_WIDTH, {"pSD": GUARD_PSD})

    # each supply band drops to its ring on both sides
    for net, ring, ring_width in (("VDDH", ntap, NTAP_WIDTH), ("VSS", guard, GUARD_WIDTH)):
        band = bands[net]
        for left in (ring.left, ring.right - ring_width):
            canvas.stack(Box(left, band.bottom, left + ring_width, band.top), 1, 3)

    # Metal4 supply straps over the bands, tied by Via3 along the whole row
    straps = {}
    for net in ("VSS", "VDDH"):
        straps[net] = canvas.box("Metal4", bands[net])
        canvas.cuts("Via3", bands[net].grown(-0.1), VIA_ARRAY)

    # gtop strap above the row
    gtop = canvas.box("Metal2", Box(outside_left, height + 0.2, width, height + 0.7))

    # Rg from VDDL to gtop, lying along the top of the guard ring
    gtop_end, vddl_end = kit.resistor(design.resistors["Rg"], outside_left, guard.top + RG_GAP)
    canvas.box("Metal2", Box(outside_left, gtop.bottom, gtop_end.right, gtop_end.top))
    canvas.via1(gtop_end)
    canvas.via1(vddl_end)
    vddl = canvas.box("Metal2", Box(vddl_end.left, vddl_end.bottom, vddl_end.right + VDDL_TAIL, vddl_end.top))

    # ports: the supply pins cover their straps, so the block can feed them anywhere along the row
    ports = {"VSS": ("Metal4", straps["VSS"]), "VDDH": ("Metal4", straps["VDDH"]),
             "TRIG": ("Metal3", trig_pin(design)), "VDDL": ("Metal2", vddl)}
    for net, (metal, box) in ports.items():
        canvas.pin(metal, box, net)
    canvas.label("Metal2", gtop, "gtop")
    canvas.label("Metal3", bands["mid_n"], "mid_n")
    return ports
