"""The layout check: what neither DRC nor LVS looks at in a cell's GDS.

Every gate must stand inside closed, contacted tap rings on the right supply, the clamp's drains must keep
their silicide-blocked ballast, its isolated well its trigger taps and its buried layer, every Vmim its
TopMetal1 plate, and every cell of a kit PCell must be what the kit draws from the parameters stored with it.
The GDS is read as stored, by klayout.db without the kit's library, so that no PCell is rebuilt; the kit's
own draws come from klayout -zz with the library, into a second file (pcell_reference.py). The limits are the
check's own (the design notes, section "The layout check") and are never read from the layout scripts.
"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# limits, um
RING_WIDTH = 1.0
CONTACT_GAP = 1.0
BALLAST = 0.6
TAP_REACH = 0.5
NBULAY_INTO_RING = 1.0

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
# from diffusion and poly up to the top metal; a resistor's body (PolyRes) is not a wire
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2")
TEXT_DATATYPE = 25
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

KIT_LIBRARY = "SG13_dev"

# what each cell of the library holds
PARTS = {"stnmos_clamp": ("clamp",), "esd_detector": ("detector",), "rail_clamp": ("clamp", "detector")}
REQUIRED = {
    "clamp": ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "nBuLay", "SalBlock"),
    "detector": ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "MIM", "Vmim", "TopMetal1"),
}
LABELS = {"clamp": ("VDDH", "VSS", "TRIG"), "detector": ("VDDH", "VSS")}
RING_NET = {"p+": "VSS", "n+": "VDDH"}


class LayoutCheckError(RuntimeError):
    pass


@dataclass
class Ring:
    kind: str
    region: db.Region
    hole: db.Region
    outer: db.Box
    inner: db.Box
    loops: int


@dataclass
class Geometry:
    """The cell flattened, one merged region a layer, and its nets."""
    cell: str
    layout: db.Layout
    regions: dict
    problems: list = field(default_factory=list)
    nets: object = None
    labels: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.regions[name]

    def um(self, value):
        return round(value / self.layout.dbu)

    def place(self, box):
        box = box.to_dtype(self.layout.dbu)
        return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"

    def problem(self, layer, box, what):
        number, datatype = LAYERS[layer]
        self.problems.append(f"{self.cell}: {layer} {number}/{datatype} at {self.place(box)} um: {what}")


def read(gds, cell):
    """The cell's layout as stored, with the names of its cells checked; fails on a missing or unreadable file."""
    path = Path(gds)
    if not path.is_file():
        raise LayoutCheckError(f"{cell}: no layout {gds}")
    if db.Library.library_by_name(KIT_LIBRARY) is not None:
        raise LayoutCheckError(f"{cell}: the kit's PCell library is loaded here, so reading {gds} would rebuild "
                               "its PCells; the check must read the file as stored")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{cell}: cannot read {gds} ({str(error).splitlines()[0]})") from None
    if layout.cell(cell) is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells()))
        raise LayoutCheckError(f"{cell}: {gds} has no cell {cell} (its top cells: {names or 'none'})")
    return layout


def geometry(gds, cell):
    layout = read(gds, cell)
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region(top.shapes(index)) if index is not None else db.Region()
    return Geometry(cell, layout, regions)


def required_layers(shapes, parts):
    missing = []
    for part in parts:
        missing += [name for name in REQUIRED[part] if shapes[name].is_empty() and name not in missing]
    for name in missing:
        number, datatype = LAYERS[name]
        shapes.problems.append(f"{shapes.cell}: {name} {number}/{datatype}: the layout has no shape on the layer")
    return not missing


# nets

def connect(shapes):
    """Extracts the cell's nets through diffusion, poly outside resistor bodies, contacts, metals and vias, and
    names each by the labels that stand on it."""
    layout, top = shapes.layout, shapes.layout.cell(shapes.cell)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {}
    for name in ("Activ", "GatPoly", "PolyRes") + STACK:
        index = layout.find_layer(*LAYERS[name])
        made[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
    diffusion = made["Activ"] - made["GatPoly"]
    poly = made["GatPoly"] - made["PolyRes"]
    extractor.register(diffusion, "diffusion")
    extractor.register(poly, "poly")
    made["diffusion"], made["poly"] = diffusion, poly
    for name in ("diffusion", "poly") + STACK:
        extractor.connect(made[name])
    extractor.connect(diffusion, made["Cont"])
    extractor.connect(poly, made["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(made[lower], made[upper])
    texts = []
    for name in LABELLED:
        number, _ = LAYERS[name]
        index = layout.find_layer(number, TEXT_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                disp = shape.text_trans.disp
                texts.append((name, shape.text_string, db.Point(disp.x, disp.y)))
    extractor.extract_netlist()
    shapes.nets = (extractor, made)
    for metal, text, point in texts:
        net = extractor.probe_net(made[metal], point)
        if net is not None:
            shapes.labels.setdefault(text, set()).add(net.cluster_id)


def net_of(shapes, layer, polygon):
    extractor, made = shapes.nets
    net = extractor.probe_net(made[layer], inner_point(polygon))
    return None if net is None else net.cluster_id


def on_net(shapes, layer, polygon, label):
    net = net_of(shapes, layer, polygon)
    return net is not None and net in shapes.labels.get(label, set())


def inner_point(polygon):
    """A point inside the polygon, in database units."""
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    return polygon.decompose_convex()[0].bbox().center()


# rings

def rings(shapes):
    found = []
    nwell = shapes["NWell"]
    for polygon in shapes["Activ"].merged().each():
        if polygon.holes() == 0:
            continue
        region = db.Region(polygon)
        kind = "n+" if not (region & nwell).is_empty() else "p+"
        hole = region.holes().merged()
        found.append(Ring(kind, region, hole, polygon.bbox(), hole.bbox(), polygon.holes()))
    return found


def sides(ring):
    outer, inner = ring.outer, ring.inner
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), "x"),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), "x"),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
    }


def longest_gap(span, covers):
    """The longest stretch of span (low, high) that no interval of covers reaches, in database units."""
    low, high = span
    gap, reach = 0, low
    for start, end in sorted(covers):
        if end <= low or start >= high:
            continue
        gap = max(gap, start - reach)
        reach = max(reach, end)
    return max(gap, high - reach)


def contact_gap(contacts, box, axis):
    """The longest stretch of box along axis without a contact, in database units."""
    inside = contacts.interacting(db.Region(box))
    if axis == "x":
        return longest_gap((box.left, box.right), [(c.bbox().left, c.bbox().right) for c in inside.each()])
    return longest_gap((box.bottom, box.top), [(c.bbox().bottom, c.bbox().top) for c in inside.each()])


def check_ring(shapes, ring):
    name = f"{ring.kind} ring"
    if ring.loops != 1:
        shapes.problem("Activ", ring.outer, f"the {name} holds {ring.loops} holes, not one")
    if ring.kind == "p+":
        bare = ring.region - shapes["pSD"]
        if not bare.is_empty():
            shapes.problem("pSD", bare.bbox(), f"the {name} has Activ without pSD")
    else:
        implanted = ring.region & shapes["pSD"]
        if not implanted.is_empty():
            shapes.problem("pSD", implanted.bbox(), f"the {name} has pSD over its Activ")
        outside = ring.region - shapes["NWell"]
        if not outside.is_empty():
            shapes.problem("NWell", outside.bbox(), f"the {name} has Activ outside NWell")
    narrow = ring.region.width_check(shapes.um(RING_WIDTH))
    if not narrow.is_empty():
        shapes.problem("Activ", narrow.bbox(), f"the {name} is narrower than {RING_WIDTH} um")
    uncovered = ring.region - shapes["Metal1"]
    if not uncovered.is_empty():
        shapes.problem("Metal1", uncovered.bbox(), f"the {name} has Activ without Metal1 over it")
    contacts = shapes["Cont"].inside(ring.region)
    for side, (box, axis) in sides(ring).items():
        gap = contact_gap(contacts, box, axis)
        if gap > shapes.um(CONTACT_GAP):
            shapes.problem("Cont", box, f"the {side} side of the {name} has {gap * shapes.layout.dbu:g} um without "
                           f"a contact (at most {CONTACT_GAP} um)")
    polygon = next(iter(ring.region.each()))
    net = RING_NET[ring.kind]
    if not on_net(shapes, "diffusion", polygon, net):
        shapes.problem("Activ", ring.outer, f"the {name} is not on {net}")


def check_guarded(shapes, found):
    """Every gate inside the hole of a closed ring: nMOS in a p+ ring, pMOS in an n+ ring, and an nMOS of an
    isolated p-well also in the hole of the n+ ring round its well."""
    gates = (shapes["Activ"] & shapes["GatPoly"]).merged()
    holes = {kind: db.Region() for kind in ("p+", "n+")}
    for ring in found:
        holes[ring.kind] += ring.hole
    pmos = gates.inside(shapes["NWell"])
    nmos = gates - pmos
    isolated = nmos.interacting(shapes["nBuLay"])
    for gate_set, kind, what in ((nmos, "p+", "nMOS gates"), (pmos, "n+", "pMOS gates"),
                                 (isolated, "n+", "gates of the isolated p-well")):
        loose = gate_set - gate_set.inside(holes[kind])
        if not loose.is_empty():
            layer = "Activ"
            shapes.problem(layer, loose.bbox(), f"{loose.count()} {what} lie in no closed {kind} ring on "
                           f"{RING_NET[kind]}")
    return gates


# the clamp

def isolated_wells(shapes, gates):
    """The holes of n-well rings that hold gates, which are the isolated p-wells."""
    wells = []
    for polygon in shapes["NWell"].merged().each():
        if polygon.holes() == 0:
            continue
        hole = db.Region(polygon).holes().merged()
        if not gates.inside(hole).is_empty():
            wells.append(hole)
    return wells


def check_well(shapes, hole):
    bare = hole - shapes["nBuLay"]
    if not bare.is_empty():
        shapes.problem("nBuLay", bare.bbox(), "nBuLay leaves part of the isolated p-well's hole open")
    reach = hole.sized(shapes.um(NBULAY_INTO_RING)) - shapes["nBuLay"]
    if bare.is_empty() and not reach.is_empty():
        shapes.problem("nBuLay", reach.bbox(), f"nBuLay reaches less than {NBULAY_INTO_RING} um into the n-well ring")


def check_drains(shapes, hole, gates):
    """Every drain on VDDH in the isolated well keeps SalBlock across the whole finger, at least BALLAST long,
    between its contacts and the gate on each side."""
    diffusion = (shapes["Activ"] - shapes["GatPoly"]).inside(hole)
    drains = [polygon for polygon in diffusion.each() if on_net(shapes, "diffusion", polygon, "VDDH")]
    if not drains:
        shapes.problem("Activ", hole.bbox(), "no drain on VDDH in the isolated p-well")
    for polygon in drains:
        drain = polygon.bbox()
        contacts = shapes["Cont"].inside(db.Region(polygon))
        beside = gates.interacting(db.Region(drain.enlarged(1, 0)))
        if contacts.is_empty() or beside.count() != 2:
            shapes.problem("Activ", drain, f"the drain has {contacts.count()} contacts and {beside.count()} gates "
                           "beside it, not contacts between two gates")
            continue
        edges = contacts.bbox()
        for side, zone in (("left", db.Box(drain.left, drain.bottom, edges.left, drain.top)),
                           ("right", db.Box(edges.right, drain.bottom, drain.right, drain.top))):
            length = ballast(shapes, zone)
            if length < shapes.um(BALLAST):
                shapes.problem("SalBlock", zone, f"the drain's {side} side has {length * shapes.layout.dbu:g} um of "
                               f"SalBlock across the finger between contacts and gate (at least {BALLAST} um)")
    return len(drains)


def ballast(shapes, zone):
    """The longest stretch along x of zone that SalBlock covers over its whole height, in database units."""
    open_parts = db.Region(zone) - shapes["SalBlock"]
    return longest_gap((zone.left, zone.right), [(part.bbox().left, part.bbox().right) for part in open_parts.each()])


def check_taps(shapes, hole, gates):
    """A p+ tap on TRIG, contacted along its length, within TAP_REACH of each side of every group of fingers."""
    activ = shapes["Activ"].merged().inside(hole)
    groups = sorted(activ.interacting(gates).each(), key=lambda polygon: polygon.bbox().left)
    taps = sorted(activ.not_interacting(gates).each(), key=lambda polygon: polygon.bbox().left)
    if not groups:
        shapes.problem("Activ", hole.bbox(), "no group of fingers in the isolated p-well")
    for tap in taps:
        box = tap.bbox()
        region = db.Region(tap)
        bare = region - shapes["pSD"]
        if not bare.is_empty():
            shapes.problem("pSD", bare.bbox(), "the trigger tap has Activ without pSD")
        axis = "y" if box.height() >= box.width() else "x"
        gap = contact_gap(shapes["Cont"].inside(region), box, axis)
        if gap > shapes.um(CONTACT_GAP):
            shapes.problem("Cont", box, f"the trigger tap has {gap * shapes.layout.dbu:g} um without a contact "
                           f"(at most {CONTACT_GAP} um)")
        if not on_net(shapes, "diffusion", tap, "TRIG"):
            shapes.problem("Activ", box, "the trigger tap is not on TRIG")
    reach = shapes.um(TAP_REACH)
    for group in groups:
        box = group.bbox()
        for side in ("left", "right"):
            near = [tap.bbox() for tap in taps if tap.bbox().bottom <= box.bottom and tap.bbox().top >= box.top
                    and 0 <= (box.left - tap.bbox().right if side == "left" else tap.bbox().left - box.right) <= reach]
            if not near:
                edge = box.left if side == "left" else box.right
                shapes.problem("Activ", db.Box(edge - reach, box.bottom, edge + reach, box.top),
                               f"no trigger tap along the whole {side} side of the group of fingers within "
                               f"{TAP_REACH} um")
    return len(groups), len(taps)


# the detector

def check_vmim(shapes):
    vmim = shapes["Vmim"]
    for layer in ("TopMetal1", "MIM"):
        loose = vmim - vmim.inside(shapes[layer].merged())
        if not loose.is_empty():
            shapes.problem("Vmim", loose.bbox(), f"{loose.count()} of {vmim.count()} Vmim lie off {layer}")
    return vmim.count()


# kit PCells

def kit_cells(layout, cell):
    """The cells under cell, split into the kit's PCells and the others, as stored."""
    kit, other = [], []
    top = layout.cell(cell)
    for index in top.called_cells():
        child = layout.cell(index)
        if child.is_proxy() and child.library_name() == KIT_LIBRARY:
            kit.append(child)
        elif child.name not in PARTS:
            other.append(child)
    return kit, other


def reference(gds, folder):
    """The kit's own draw of every PCell in gds, written by klayout -zz into folder."""
    if shutil.which("klayout") is None:
        raise LayoutCheckError("klayout is not on PATH, so the kit's PCells cannot be drawn for comparison")
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR=str(folder))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("KLAYOUT_PATH", str(Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    out = Path(folder) / "reference.gds"
    script = Path(__file__).with_name("pcell_reference.py")
    try:
        result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"src={Path(gds).resolve()}",
                                 "-rd", f"dst={out}"], env=env, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise LayoutCheckError(f"klayout did not draw the kit's PCells of {gds} within 600 s") from None
    if result.returncode != 0 or not out.is_file():
        last = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        raise LayoutCheckError(f"klayout could not draw the kit's PCells of {gds}: {last}")
    return out


def layer_name(info):
    for name, pair in LAYERS.items():
        if pair == (info.layer, info.datatype):
            return f"{name} {info.layer}/{info.datatype}"
    return f"layer {info.layer}/{info.datatype}"


def check_pcells(gds, cell, layout, problems, drawn=None):
    """Each kit PCell cell equal, layer by layer, to the kit's draw of its stored parameters; no other cell but
    the library's own."""
    kit, other = kit_cells(layout, cell)
    for child in other:
        problems.append(f"{cell}: cell {child.name} is neither a kit PCell with its parameters nor a cell of the "
                        "library (a kit device copied as plain shapes?)")
    if not kit:
        return 0
    with tempfile.TemporaryDirectory(prefix="fosrail-pcells-") as folder:
        ref = db.Layout()
        ref.read(str(drawn or reference(gds, folder)))
    infos = {(info.layer, info.datatype): info for source in (layout, ref) for info in
             (source.get_info(index) for index in source.layer_indexes())}
    for child in kit:
        other_cell = ref.cell(child.name)
        if other_cell is None:
            problems.append(f"{cell}: the kit's draw has no cell {child.name}")
            continue
        for pair, info in sorted(infos.items()):
            stored = shape_region(layout, child, pair)
            fresh = shape_region(ref, other_cell, pair)
            differ = stored ^ fresh
            if not differ.is_empty():
                box = differ.bbox().to_dtype(layout.dbu)
                problems.append(f"{cell}: {layer_name(info)} at ({box.left:g}, {box.bottom:g}; {box.right:g}, "
                                f"{box.top:g}) um in the cell's own coordinates: kit cell {child.name} "
                                f"({child.basic_name()}) differs from the kit's draw of its parameters "
                                f"({stored.area() * layout.dbu ** 2:g} um2 drawn, {fresh.area() * ref.dbu ** 2:g} "
                                "um2 by the kit)")
    return len(kit)


def shape_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def check(cell, gds, drawn=None):
    """Returns the problems of the cell's layout and a summary; raises LayoutCheckError when it cannot check.
    drawn: a file of the kit's draws to use instead of drawing them (for tests of the other parts)."""
    if cell not in PARTS:
        raise LayoutCheckError(f"no layout check for cell {cell}; there are {', '.join(PARTS)}")
    parts = PARTS[cell]
    shapes = geometry(gds, cell)
    summary = {}
    if required_layers(shapes, parts):
        connect(shapes)
        for part in parts:
            for label in LABELS[part]:
                if label not in shapes.labels:
                    shapes.problems.append(f"{cell}: no label {label} on metal, so no ring or tap can be held to it")
        found = rings(shapes)
        for ring in found:
            check_ring(shapes, ring)
        gates = check_guarded(shapes, found)
        summary["rings"] = len(found)
        if "clamp" in parts:
            wells = isolated_wells(shapes, gates)
            if len(wells) != 1:
                shapes.problem("NWell", shapes["NWell"].bbox() if not shapes["NWell"].is_empty() else db.Box(),
                               f"{len(wells)} closed n-well rings hold gates, where the clamp needs one round its "
                               "isolated p-well")
            for hole in wells:
                check_well(shapes, hole)
                summary["drains"] = check_drains(shapes, hole, gates)
                summary["groups"], summary["taps"] = check_taps(shapes, hole, gates)
        if "detector" in parts:
            summary["Vmim"] = check_vmim(shapes)
    problems = shapes.problems
    summary["kit cells"] = check_pcells(gds, cell, read(gds, cell), problems, drawn)
    return problems, summary


def report(cell, gds, drawn=None):
    problems, summary = check(cell, gds, drawn)
    counts = ", ".join(f"{value} {name}" for name, value in summary.items())
    if problems:
        return False, problems + [f"{cell}: layout check failed, {len(problems)} problems ({gds})"]
    return True, [f"{cell}: layout check passed, {counts} ({gds})"]
