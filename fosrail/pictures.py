"""Pictures of the block for its datasheet: the layout as KLayout draws it and the xschem symbol.

The layout is drawn in this process by a headless KLayout view, with the kit's layer colours and every
level of the hierarchy. The symbol is read from its .sym file and drawn again with matplotlib. A picture
is written beside its place and moved there only once it is a PNG, so a failed render leaves no file.
"""

import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_PROPERTIES = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"

# layout view
# A dark background, because the kit's colours are made for one and Metal2 and TopMetal1 are nearly white.
BACKGROUND = "#000000"
MARGIN = 0.02
MIN_WIDTH_PX = 64

# symbol drawing
SYMBOL_HEADER = "v {xschem version="
HEADER_TAGS = "vGKVSEF"
WIRE_LAYER = 1
PIN_LAYER = 5
LAYER_COLOURS = {WIRE_LAYER: "#1e8449", 4: "#1f3a93", PIN_LAYER: "#c0392b"}
OTHER_COLOUR = "#555555"
TEXT_COLOUR = "#222222"
PIXELS_PER_UNIT = 4.0
MAX_SYMBOL_PX = 1600
DPI = 100
# xschem's vector font is 40 units high at size 1
FONT_UNITS = 40.0
PIN_NAME_SIZE = 0.2
PIN_NAME_GAP = 4.0
ATTRIBUTE = re.compile(r"(\w+)=(\"(?:[^\"\\]|\\.)*\"|\S+)")
# a text that xschem fills in from the instance, such as @name, @#0:net_name or m=@m
FILLED = re.compile(r"^@|@\w")


class PictureError(RuntimeError):
    pass


def _check_png(path, width_px=None):
    try:
        with open(path, "rb") as file:
            head = file.read(24)
    except OSError as error:
        raise PictureError(f"cannot read the rendered picture {path} ({error})") from None
    if not head.startswith(PNG_MAGIC):
        raise PictureError(f"{path} was written but is not a PNG")
    if width_px is not None:
        width = int.from_bytes(head[16:20], "big")
        if width != width_px:
            raise PictureError(f"{path} is {width} px wide, not the {width_px} px asked for")


def _write_png(out, draw, width_px=None):
    """Has draw(path) write a PNG beside out and moves it there only once it checks out."""
    out = Path(out)
    if not out.parent.is_dir():
        raise PictureError(f"no folder {out.parent} for {out}")
    partial = out.with_name(f".{out.stem}.{os.getpid()}.png")
    try:
        draw(partial)
        if not partial.is_file() or partial.stat().st_size == 0:
            raise PictureError(f"the render wrote nothing for {out}")
        _check_png(partial, width_px)
        os.replace(partial, out)
    finally:
        partial.unlink(missing_ok=True)
    return out


# layout

def layout_png(gds, cell, out, width_px=1200, lyp=LAYER_PROPERTIES):
    """Draws cell of gds into the PNG out, width_px wide, and returns out."""
    gds, lyp = Path(gds), Path(lyp)
    if not gds.is_file():
        raise PictureError(f"no layout file {gds}")
    if not lyp.is_file():
        raise PictureError(f"no KLayout layer properties file {lyp}")
    if not isinstance(width_px, int) or width_px < MIN_WIDTH_PX:
        raise PictureError(f"picture width {width_px!r} px is not a whole number of at least {MIN_WIDTH_PX}")

    import klayout.lay as lay

    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"cannot read layout {gds} ({error})") from None
    # The colours are loaded on their own, because a second string to load_layout names a
    # technology, not a .lyp, and load_layer_props raises on a file that does not parse.
    try:
        view.load_layer_props(str(lyp), True)
    except RuntimeError as error:
        raise PictureError(f"cannot read KLayout layer properties {lyp} ({error})") from None

    cellview = view.cellview(index)
    if not cellview.layout().has_cell(cell):
        raise PictureError(f"{gds} has no cell {cell!r}")
    cellview.cell_name = cell
    box = cellview.cell.dbbox()
    if box.empty():
        raise PictureError(f"cell {cell!r} of {gds} is empty")

    # Stipples are left out because they hide the fingers and contacts under
    # hatching at this scale and triple the PNG's size.
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true")
    view.max_hier()

    # height from the cell's shape, no taller than wide
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height_px = round(width_px * box.height() / box.width())
    height_px = max(width_px // 8, min(width_px, height_px))

    def draw(path):
        view.zoom_box(box)
        try:
            view.save_image(str(path), width_px, height_px)
        except RuntimeError as error:
            raise PictureError(f"KLayout could not draw {cell!r} of {gds} ({error})") from None

    return _write_png(out, draw, width_px)


# symbol

def _fields(text, path):
    """Splits a .sym file into records of fields; a {...} field keeps its braces and may span lines."""
    records = []
    i, line, n = 0, 1, len(text)
    while i < n:
        while i < n and text[i] in " \t\r\n":
            line += text[i] == "\n"
            i += 1
        if i == n:
            break
        start = line
        fields = []
        while i < n and text[i] != "\n":
            if text[i] in " \t\r":
                i += 1
            elif text[i] == "{":
                j, depth = i, 0
                while j < n:
                    if text[j] == "\\":
                        j += 1
                    elif text[j] == "{":
                        depth += 1
                    elif text[j] == "}":
                        depth -= 1
                        if depth == 0:
                            break
                    j += 1
                if j >= n:
                    raise PictureError(f"{path}:{start}: unclosed {{")
                line += text.count("\n", i, j)
                fields.append(text[i:j + 1])
                i = j + 1
            else:
                j = i
                while j < n and text[j] not in " \t\r\n{":
                    j += 1
                fields.append(text[i:j])
                i = j
        records.append((start, fields))
    return records


def _braced(field, path, line):
    if not (field.startswith("{") and field.endswith("}")):
        raise PictureError(f"{path}:{line}: expected {{...}}, found {field!r}")
    return re.sub(r"\\(.)", r"\1", field[1:-1])


def _numbers(fields, path, line):
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise PictureError(f"{path}:{line}: expected numbers, found {' '.join(fields)!r}") from None


def _attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


def _read_symbol(path):
    """The lines, boxes, polygons, arcs and texts of a symbol, in xschem's coordinates."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"no symbol file {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PictureError(f"cannot read symbol {path} ({error})") from None
    if not text.startswith(SYMBOL_HEADER):
        raise PictureError(f"{path} is not an xschem file: it lacks the '{SYMBOL_HEADER}...' line")

    shapes = {"lines": [], "boxes": [], "polygons": [], "arcs": [], "texts": []}
    for line, fields in _fields(text, path):
        tag, rest = fields[0], fields[1:]
        if tag in HEADER_TAGS and len(tag) == 1:
            if len(rest) != 1:
                raise PictureError(f"{path}:{line}: a {tag} record takes one {{...}} field")
            _braced(rest[0], path, line)
        elif tag in ("L", "B") and len(rest) == 6:
            layer, x1, y1, x2, y2 = _numbers(rest[:5], path, line)
            attributes = _attributes(_braced(rest[5], path, line))
            kind = "lines" if tag == "L" else "boxes"
            shapes[kind].append((int(layer), x1, y1, x2, y2, attributes))
        elif tag == "N" and len(rest) == 5:
            x1, y1, x2, y2 = _numbers(rest[:4], path, line)
            _braced(rest[4], path, line)
            shapes["lines"].append((WIRE_LAYER, x1, y1, x2, y2, {}))
        elif tag == "P" and len(rest) >= 3:
            layer, count = _numbers(rest[:2], path, line)
            points = _numbers(rest[2:-1], path, line)
            if len(points) != 2 * count or count < 2:
                raise PictureError(f"{path}:{line}: polygon of {count:g} points has {len(points)} coordinates")
            _braced(rest[-1], path, line)
            shapes["polygons"].append((int(layer), points[0::2], points[1::2]))
        elif tag == "A" and len(rest) == 7:
            layer, x, y, radius, start, sweep = _numbers(rest[:6], path, line)
            _braced(rest[6], path, line)
            shapes["arcs"].append((int(layer), x, y, radius, start, sweep))
        elif tag == "T" and len(rest) == 8:
            string = _braced(rest[0], path, line)
            x, y, rotation, flip, hsize, vsize = _numbers(rest[1:7], path, line)
            _braced(rest[7], path, line)
            shapes["texts"].append((string, x, y, int(rotation) % 4, int(flip) % 2, hsize, vsize))
        else:
            raise PictureError(f"{path}:{line}: cannot read the record {' '.join(fields)[:60]!r}")
    return shapes


def _turn(dx, dy, rotation, flip):
    """Where xschem moves the offset dx, dy by a flip and then quarter turns (y points down)."""
    dx = -dx if flip else dx
    for _ in range(rotation):
        dx, dy = -dy, dx
    return dx, dy


def _placement(rotation, flip):
    """Screen alignment and angle of a text, from the corner of it farthest from its anchor."""
    dx, dy = _turn(1, 1, rotation, flip)
    horizontal = "left" if dx > 0 else "right"
    vertical = "top" if dy > 0 else "bottom"
    return horizontal, vertical, 90 if rotation % 2 else 0


def symbol_png(sym, out):
    """Draws the xschem symbol sym into the PNG out and returns out."""
    shapes = _read_symbol(sym)
    texts = [text for text in shapes["texts"] if text[0].strip() and not FILLED.search(text[0])]
    pins = [box for box in shapes["boxes"] if box[0] == PIN_LAYER]
    if not (shapes["lines"] or shapes["boxes"] or shapes["polygons"] or shapes["arcs"]):
        raise PictureError(f"symbol {sym} draws nothing")

    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        from matplotlib.patches import Arc, Polygon, Rectangle
    except ImportError as error:
        raise PictureError(f"matplotlib is needed to draw symbols ({error})") from None

    # extent of the drawing
    xs, ys = [], []
    for _, x1, y1, x2, y2, _ in shapes["lines"] + shapes["boxes"]:
        xs += [x1, x2]
        ys += [y1, y2]
    for _, px, py in shapes["polygons"]:
        xs += px
        ys += py
    for _, x, y, radius, _, _ in shapes["arcs"]:
        xs += [x - radius, x + radius]
        ys += [y - radius, y + radius]
    body_x = (min(xs) + max(xs)) / 2
    body_y = (min(ys) + max(ys)) / 2

    # pin names outside the body, on the side each pin leaves by
    labels = []
    for _, x1, y1, x2, y2, attributes in pins:
        name = attributes.get("name")
        if not name:
            continue
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        half = max(abs(x2 - x1), abs(y2 - y1)) / 2 + PIN_NAME_GAP
        if abs(x - body_x) >= abs(y - body_y):
            side = 1 if x > body_x else -1
            labels.append((name, x + side * half, y, "left" if side > 0 else "right", "center", 0))
        else:
            side = 1 if y > body_y else -1
            labels.append((name, x, y + side * half, "center", "top" if side > 0 else "bottom", 90))

    # rough text extents, so that no text is cut at the edge
    for string, x, y, rotation, flip, hsize, vsize in texts:
        dx, dy = _turn(0.6 * FONT_UNITS * hsize * len(string), FONT_UNITS * vsize, rotation, flip)
        xs += [x, x + dx]
        ys += [y, y + dy]
    for name, x, y, horizontal, vertical, angle in labels:
        length = 0.6 * FONT_UNITS * PIN_NAME_SIZE * len(name)
        if angle:
            ys += [y - length if vertical == "bottom" else y + length]
        else:
            xs += [x - length if horizontal == "right" else x + length]

    pad = FONT_UNITS * PIN_NAME_SIZE
    left, right, top, bottom = min(xs) - pad, max(xs) + pad, min(ys) - pad, max(ys) + pad
    scale = min(PIXELS_PER_UNIT, MAX_SYMBOL_PX / (right - left), MAX_SYMBOL_PX / (bottom - top))
    points_per_unit = scale * 72 / DPI

    def font(size):
        # matplotlib's size is about 1.4 times the height of a capital
        return max(4.0, FONT_UNITS * size * points_per_unit / 1.4)

    figure = Figure(figsize=((right - left) * scale / DPI, (bottom - top) * scale / DPI), dpi=DPI)
    canvas = FigureCanvasAgg(figure)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_axis_off()
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    line_width = max(0.8, 0.5 * points_per_unit)

    # geometry
    for layer, x1, y1, x2, y2, _ in shapes["lines"]:
        axes.plot([x1, x2], [y1, y2], color=LAYER_COLOURS.get(layer, OTHER_COLOUR),
                  linewidth=line_width, solid_capstyle="round")
    for layer, x1, y1, x2, y2, _ in shapes["boxes"]:
        colour = LAYER_COLOURS.get(layer, OTHER_COLOUR)
        axes.add_patch(Rectangle((min(x1, x2), min(y1, y2)), abs(x2 - x1), abs(y2 - y1),
                                 edgecolor=colour, facecolor=colour if layer == PIN_LAYER else "none",
                                 linewidth=line_width))
    for layer, px, py in shapes["polygons"]:
        axes.add_patch(Polygon(list(zip(px, py)), closed=False, fill=False,
                               edgecolor=LAYER_COLOURS.get(layer, OTHER_COLOUR), linewidth=line_width))
    for layer, x, y, radius, start, sweep in shapes["arcs"]:
        # xschem's angles run counterclockwise on screen, so they turn negative with y pointing down
        axes.add_patch(Arc((x, y), 2 * radius, 2 * radius, theta1=-(start + sweep), theta2=-start,
                           edgecolor=LAYER_COLOURS.get(layer, OTHER_COLOUR), linewidth=line_width))

    # texts
    for string, x, y, rotation, flip, hsize, vsize in texts:
        horizontal, vertical, angle = _placement(rotation, flip)
        axes.text(x, y, string, ha=horizontal, va=vertical, rotation=angle,
                  fontsize=font(vsize), color=TEXT_COLOUR, family="DejaVu Sans Mono")
    for name, x, y, horizontal, vertical, angle in labels:
        axes.text(x, y, name, ha=horizontal, va=vertical, rotation=angle,
                  fontsize=font(PIN_NAME_SIZE), color=LAYER_COLOURS[PIN_LAYER], family="DejaVu Sans Mono")

    def draw(path):
        try:
            canvas.print_png(str(path))
        except (OSError, ValueError, RuntimeError) as error:
            raise PictureError(f"matplotlib could not draw symbol {sym} ({error})") from None

    return _write_png(out, draw)
