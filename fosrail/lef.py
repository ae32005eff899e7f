"""A block's LEF abstract, written from its GDS as stored.

The outline is the cell's bounding box on the manufacturing grid. Each port of the block's symbol becomes a
PIN on the pin shapes under its label in the top cell, with the symbol's direction and use. Every metal that
the block draws is obstructed over the whole outline, except round the pins by the layer's widest spacing where
nothing else is drawn, so that a router reaches each pin only from the side of the outline that it touches and
keeps everything else off the block. Layer names and GDS numbers come from the kit's tech LEF and layer map, so the file names no layer
that the tech LEF lacks. Coordinates are the cell's own, with ORIGIN moving the outline's corner to 0 0.
"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import views

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"

DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USES = ("signal", "analog", "power", "ground", "clock")


class LefError(RuntimeError):
    pass


@dataclass
class Layer:
    name: str
    kind: str
    spacing: float = 0.0


@dataclass
class Tech:
    grid: float
    layers: dict


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list = field(default_factory=list)  # (layer, db.DBox)


@dataclass
class Abstract:
    cell: str
    outline: db.DBox
    pins: list
    obstructions: dict  # layer: [db.DBox]


def _read(path, what):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LefError(f"{what} {path} not found") from None
    except OSError as error:
        raise LefError(f"cannot read {what} {path} ({error})") from None


def read_tech(path=TECH_LEF):
    """The routing and cut layers of a tech LEF, each routing layer with its widest spacing, and the grid."""
    text = re.sub(r"#.*", "", _read(path, "tech LEF"))
    grid = re.search(r"\bMANUFACTURINGGRID\s+([\d.]+)\s*;", text)
    if not grid:
        raise LefError(f"{path} has no MANUFACTURINGGRID")
    layers = {}
    for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        kind = re.search(r"\bTYPE\s+(\w+)\s*;", body)
        if not kind:
            raise LefError(f"{path}: LAYER {name} has no TYPE")
        layer = Layer(name, kind.group(1).upper())
        if layer.kind == "ROUTING":
            spacings = [float(value) for value in re.findall(r"^\s*SPACING\s+([\d.]+)", body, re.M)]
            table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH([^;]*);", body)
            if table:
                for row in re.split(r"\bWIDTH\b", table.group(1))[1:]:
                    spacings += [float(value) for value in row.split()[1:]]
            if not spacings:
                raise LefError(f"{path}: routing LAYER {name} has no SPACING or SPACINGTABLE")
            layer.spacing = max(spacings)
        layers[name] = layer
    if not any(layer.kind == "ROUTING" for layer in layers.values()):
        raise LefError(f"{path} defines no routing layer")
    return Tech(float(grid.group(1)), layers)


def read_map(path, tech):
    """{LEF routing layer: {"drawing", "pin", "label": (number, datatype)}} from the kit's layer map."""
    found = {}
    for number, line in enumerate(_read(path, "layer map").splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise LefError(f"{path}:{number}: garbled line {line.strip()!r}")
        name, kinds, gds = fields[0], fields[1].split(","), (int(fields[2]), int(fields[3]))
        if name == "NAME":
            name, _, purpose = fields[1].partition("/")
            if purpose == "PIN" and name in tech.layers:
                found.setdefault(name, {})["label"] = gds
        elif name in tech.layers and tech.layers[name].kind == "ROUTING":
            if "NET" in kinds:
                found.setdefault(name, {})["drawing"] = gds
            elif "PIN" in kinds:
                found.setdefault(name, {})["pin"] = gds
    whole = {name: entry for name, entry in found.items() if {"drawing", "pin", "label"} <= set(entry)}
    if not whole:
        raise LefError(f"{path} maps no routing layer of the tech LEF with its drawing, pin and label layers")
    return whole


def symbol_ports(path):
    """[(name, DIRECTION, USE)] of a block's symbol, in its order; `use` is the pins' own attribute."""
    try:
        pins = views.symbol_pin_attributes(path)
    except views.ViewError as error:
        raise LefError(str(error)) from None
    ports = []
    for name, attributes in pins:
        direction = DIRECTIONS.get(attributes["dir"])
        use = attributes.get("use", "signal")
        if direction is None:
            raise LefError(f"{path}: pin {name} has dir={attributes['dir']}, not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"{path}: pin {name} has use={use}, not one of {', '.join(USES)}")
        ports.append((name, direction, use.upper()))
    return ports


def _load(gds, cell):
    if not Path(gds).is_file():
        raise LefError(f"GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds} ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"GDS {gds} has no cell {cell}")
    return layout, top


def _on_grid(box, grid, dbu):
    step = round(grid / dbu)
    return all(value % step == 0 for value in (box.left, box.bottom, box.right, box.top))


def _rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"the shape at {piece.bbox()} is not rectangular; a LEF of RECTs cannot hold it")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(gds, cell, ports, tech, layer_map):
    """The block's abstract: outline, pins and obstructions, from the GDS and the symbol's ports."""
    layout, top = _load(gds, cell)
    dbu = layout.dbu
    step = round(tech.grid / dbu)

    # outline
    box = top.bbox()
    if box.empty():
        raise LefError(f"cell {cell} of {gds} is empty")
    outline = db.Box(math.floor(box.left / step) * step, math.floor(box.bottom / step) * step,
                     math.ceil(box.right / step) * step, math.ceil(box.top / step) * step)

    # labels of the top cell
    by_label = {entry["label"]: name for name, entry in layer_map.items()}
    names = {name for name, _, _ in ports}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text, disp = shape.text_string, shape.text.trans.disp
            at = db.Point(disp.x, disp.y)
            where = f"({at.x * dbu:.3f}, {at.y * dbu:.3f})"
            if (info.layer, info.datatype) not in by_label:
                raise LefError(f"the label {text} at {where} is on GDS layer {info.layer}/{info.datatype}, which "
                               "the kit's layer map gives no layer of the tech LEF for")
            if text not in names:
                raise LefError(f"the label {text} at {where} names no port of the symbol ({', '.join(sorted(names))})")
            labels.setdefault(text, []).append((by_label[(info.layer, info.datatype)], at, where))

    # pins
    pins = []
    for name, direction, use in ports:
        if name not in labels:
            raise LefError(f"the port {name} has no label in the top cell of {gds}")
        pin = Pin(name, direction, use)
        for metal, at, where in labels[name]:
            drawn = db.Region(top.begin_shapes_rec(layout.layer(*layer_map[metal]["drawing"]))).merged()
            marked = db.Region(top.shapes(layout.layer(*layer_map[metal]["pin"]))).merged()
            spot = db.Region(db.Box(at, at).enlarged(1, 1))
            shapes = marked.interacting(spot) if not marked.interacting(spot).is_empty() else drawn.interacting(spot)
            if shapes.is_empty():
                raise LefError(f"the label {name} at {where} lies on no {metal}")
            if not (shapes - drawn).is_empty():
                raise LefError(f"the pin shape of {name} at {where} reaches off the drawn {metal}")

            # the obstruction closes the block everywhere else, so the pin must run out to the outline
            reach, extent = round(tech.layers[metal].spacing / dbu), shapes.bbox()
            if not (extent.left - reach <= outline.left or extent.right + reach >= outline.right
                    or extent.bottom - reach <= outline.bottom or extent.top + reach >= outline.top):
                raise LefError(f"PIN {name} on {metal} at {extent.to_dtype(dbu)} reaches no side of the outline "
                               f"{outline.to_dtype(dbu)}, so the obstruction round it leaves no way in")
            for rectangle in _rectangles(shapes):
                if (metal, rectangle) in pin.shapes:
                    continue
                if not _on_grid(rectangle, tech.grid, dbu):
                    raise LefError(f"the pin shape of {name} at {rectangle.to_dtype(dbu)} is off the "
                                   f"{tech.grid:g} um grid")
                pin.shapes.append((metal, rectangle))
        pins.append(pin)

    # obstructions on every metal that the block draws
    obstructions = {}
    for metal, entry in layer_map.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*entry["drawing"])))
        if drawn.is_empty():
            continue
        halo = round(tech.layers[metal].spacing / step / dbu) * step
        own, kept = db.Region(), db.Region()
        for pin in pins:
            for layer, shape in pin.shapes:
                if layer == metal:
                    own.insert(shape)
                    kept.insert(shape.enlarged(halo, halo))
        # the drawn metal that stands in a pin's halo, such as the wire that feeds the pin, stays obstructed
        obstructions[metal] = _rectangles((db.Region(outline) - kept) + (drawn - own))

    order = [name for name, layer in tech.layers.items() if layer.kind == "ROUTING"]
    return Abstract(cell, outline.to_dtype(dbu),
                    [Pin(pin.name, pin.direction, pin.use,
                         sorted(((metal, shape.to_dtype(dbu)) for metal, shape in pin.shapes),
                                key=lambda item: (order.index(item[0]), item[1].bottom, item[1].left)))
                     for pin in pins],
                    {metal: [box.to_dtype(dbu) for box in obstructions[metal]]
                     for metal in order if metal in obstructions})


def render(block):
    """The abstract as LEF text, in the form of the kit's own macro LEF files."""
    def rect(box, indent):
        return f"{' ' * indent}RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"

    outline = block.outline
    lines = [
        f"# Generated by `fosrail lef` (make lef) from the GDS and the symbol of {block.cell}; do not edit.",
        "# lef/ holds the committed copy, which `make lef-update` refreshes from build/lef.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {block.cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {0.0 - outline.left:.3f} {0.0 - outline.bottom:.3f} ;",
        f"  FOREIGN {block.cell} ;",
        f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;",
        "  SYMMETRY X Y R90 ;",
    ]
    for pin in block.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        for metal, shape in pin.shapes:
            lines += ["    PORT", f"      LAYER {metal} ;", rect(shape, 8), "    END"]
        lines.append(f"  END {pin.name}")
    lines.append("  OBS")
    for metal, boxes in block.obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [rect(box, 6) for box in boxes]
    lines += ["  END", f"END {block.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_pins(path):
    """The pins of a LEF file that render wrote, each with its first PORT's layer and RECT as (left, bottom,
    right, top) in um, and the macro's SIZE."""
    text = re.sub(r"#.*", "", _read(path, "LEF"))
    pins = []
    for name, body in re.findall(r"(?s)\bPIN\s+(\S+)(.*?)\bEND\s+\1\b", text):
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        use = re.search(r"USE\s+(\w+)", body)
        shape = re.search(r"LAYER\s+(\S+)\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body)
        if not (direction and use and shape):
            raise LefError(f"{path}: PIN {name} lacks its direction, use or a RECT")
        rect = tuple(float(shape.group(index)) for index in range(2, 6))
        pins.append(Pin(name, direction.group(1), use.group(1), [(shape.group(1), rect)]))
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not pins or not size:
        raise LefError(f"{path} has no PIN or no SIZE")
    return pins, (float(size.group(1)), float(size.group(2)))


def write(gds, cell, symbol, out, tech_lef=TECH_LEF, layer_map=LAYER_MAP):
    tech = read_tech(tech_lef)
    block = abstract(gds, cell, symbol_ports(symbol), tech, read_map(layer_map, tech))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(block))
    return block
