"""Wiring resistance from a port to every finger, and wiring capacitance between nets, read from a netlist
with extracted resistance.

Magic's resistance extraction writes each net as pieces (NET, NET__...) joined by resistors, with
every device terminal on a piece of its own. For each net we build the conductance matrix of its
resistors, ground the port's piece, and take the effective resistance to each terminal from the
diagonal of the inverse. The nearest and farthest fingers are the least and greatest of these. The wiring
capacitance between two nets is the sum of the capacitors between their pieces.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

PINS = {"d": 0, "g": 1, "s": 2, "b": 3}


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spread:
    net: str
    pins: str
    terminals: int
    nearest_ohm: float
    nearest: str
    farthest_ohm: float
    farthest: str


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WiringError(f"{where}: {text!r} is not a resistance") from None
    if not math.isfinite(value) or value <= 0:
        raise WiringError(f"{where}: resistance {text} is not positive")
    return value


def _statements(path):
    """The netlist's statements as (file:line, words), each continuation line (+) joined to the one before, and
    blank lines and comments left out."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist {path} not found")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return [(f"{path}:{number}", line.split()) for number, line in lines
            if line.split() and not line.split()[0].startswith("*")]


def read(path):
    """Resistors (node, node, ohms) and MOS devices (name, d, g, s, b) of one extracted subcircuit."""
    subcircuit, resistors, devices = False, [], []
    for where, words in _statements(path):
        head = words[0].lower()
        if head == ".subckt":
            if subcircuit:
                raise WiringError(f"{where}: a second .subckt; give one extracted cell")
            subcircuit = True
        elif head.startswith("r"):
            if len(words) < 4:
                raise WiringError(f"{where}: cannot read resistor {' '.join(words)!r}")
            resistors.append((words[1], words[2], _value(words[3], where)))
        elif head.startswith("x") and len(words) >= 6 and words[5] in kit.MOS_MODELS:
            devices.append((words[0], *words[1:5]))
    if not subcircuit:
        raise WiringError(f"{path}: no .subckt")
    return resistors, devices


def net_of(node):
    return node.split("__")[0]


def effective_resistances(port, resistors, terminals):
    """Effective resistance from node port to each of terminals through resistors."""
    nodes = sorted({port, *terminals, *(n for a, b, _ in resistors for n in (a, b))})
    index = {node: i for i, node in enumerate(nodes)}
    neighbours = {node: set() for node in nodes}
    for a, b, _ in resistors:
        neighbours[a].add(b)
        neighbours[b].add(a)

    reached, frontier = {port}, [port]
    while frontier:
        node = frontier.pop()
        for other in neighbours[node] - reached:
            reached.add(other)
            frontier.append(other)
    cut_off = sorted(set(terminals) - reached)
    if cut_off:
        raise WiringError(f"{', '.join(cut_off)} not joined to {port} by any resistor")

    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        if i == j:
            continue
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    kept = [i for i, node in enumerate(nodes) if node in reached and node != port]
    position = {i: k for k, i in enumerate(kept)}
    inverse = np.linalg.inv(conductance[np.ix_(kept, kept)])
    return {node: float(inverse[position[index[node]], position[index[node]]]) for node in terminals}


def spread(path, net, pins):
    """Nearest and farthest MOS terminal of net, over the pins named ('d', 'g', 's', 'b').

    Distances run from the piece that carries the net's own name: its port, or its label for an
    inner net."""
    resistors, devices = read(path)
    unknown = set(pins) - set(PINS)
    if unknown or not pins:
        raise WiringError(f"pins must be letters of dgsb, not {pins!r}")

    own = [(a, b, ohms) for a, b, ohms in resistors if net_of(a) == net and net_of(b) == net]
    if not own:
        raise WiringError(f"{path}: {net} has no extracted resistor; was the cell extracted with resistance?")
    if not any(net in (a, b) for a, b, _ in own):
        raise WiringError(f"{path}: no piece of {net} carries its port or label")
    terminals = {}
    for name, *nodes in devices:
        for pin in pins:
            node = nodes[PINS[pin]]
            if net_of(node) == net:
                terminals.setdefault(node, f"{name}.{pin}")
    if not terminals:
        raise WiringError(f"{path}: no MOS {pins} terminal on {net}")
    if net in terminals:
        raise WiringError(f"{path}: {terminals[net]} sits on the port node of {net} itself")

    ohms = effective_resistances(net, own, list(terminals))
    nearest = min(ohms, key=ohms.get)
    farthest = max(ohms, key=ohms.get)
    return Spread(net, pins, len(ohms), ohms[nearest], terminals[nearest], ohms[farthest], terminals[farthest])


def report(path, requests):
    """Table of the spread for each (net, pins) in requests."""
    lines = ["| net | pins | terminals | nearest (ohm) | farthest (ohm) | nearest at | farthest at |",
             "|---|---|---|---|---|---|---|"]
    for net, pins in requests:
        result = spread(path, net, pins)
        lines.append(f"| {result.net} | {result.pins} | {result.terminals} | {result.nearest_ohm:.3f} | "
                     f"{result.farthest_ohm:.3f} | {result.nearest} | {result.farthest} |")
    return "\n".join(lines)


# SPICE values, such as 3f or 1.5e-15
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


@dataclass(frozen=True)
class Subcircuit:
    path: Path
    cell: str
    nets: frozenset
    capacitors: tuple


def _farads(word, where):
    match = NUMBER.match(word)
    if not match:
        raise WiringError(f"{where}: capacitance {word!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: capacitance {word} is negative or not finite")
    return value


def _subcircuit(path, cell):
    """Nets and capacitors (net, net, farads) of one subcircuit, by lower-case net name.

    A net is in the subcircuit when a port or a node of any element is one of its pieces. An element's nodes
    are the words ahead of its parameters, less the last, which is its model or value."""
    found, inside, nets, capacitors = False, False, set(), []
    for where, words in _statements(path):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            if inside:
                nets.update(net_of(word).lower() for word in words[2:])
        elif head.startswith(".ends"):
            inside = False
        elif not inside or head.startswith("."):
            continue
        elif head.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"{where}: cannot read capacitor {' '.join(words)!r}")
            first, second = (net_of(word).lower() for word in words[1:3])
            capacitors.append((first, second, _farads(words[3], where)))
            nets.update((first, second))
        else:
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            nets.update(net_of(word).lower() for word in nodes[:-1])
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    return Subcircuit(path, cell, frozenset(nets), tuple(capacitors))


def _coupled(extracted, net):
    key = net.lower()
    if key not in extracted.nets:
        raise WiringError(f"{extracted.path}: {extracted.cell} has no piece of {net}")
    found = {}
    for first, second, farads in extracted.capacitors:
        if first == second:
            continue
        if key in (first, second):
            other = second if first == key else first
            found[other] = found.get(other, 0.0) + farads
    return found


def couplings(path, net, cell):
    """Capacitance in F between the pieces of net and those of each other net in the cell's subcircuit, by
    lower-case net name, since SPICE names ignore case. A capacitor between two pieces of one net does not count,
    and a netlist without extracted wiring gives none."""
    return _coupled(_subcircuit(path, cell), net)


def coupling_report(path, net, others, cell):
    """Table of net's wiring capacitance to each of others, and to every net of the cell."""
    if not net or not others or not all(others):
        raise WiringError(f"cannot couple {net!r} to {others!r}; name a net and every net to couple it to")
    extracted = _subcircuit(path, cell)
    found = _coupled(extracted, net)
    lines = ["| net | to | capacitance (fF) |", "|---|---|---|"]
    for other in others:
        if other.lower() == net.lower():
            raise WiringError(f"{other} is {net} itself")
        if other.lower() not in extracted.nets:
            raise WiringError(f"{path}: {cell} has no piece of {other}")
        lines.append(f"| {net} | {other} | {found.get(other.lower(), 0.0) * 1e15:.3f} |")
    lines.append(f"| {net} | every net | {sum(found.values()) * 1e15:.3f} |")
    return "\n".join(lines)


# the hand count of a plate capacitance, from the layout and the kit's extraction rules

MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"
GDS_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TEXT_DATATYPE = 25


def _rule(path, wanted):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:len(wanted)] == wanted and len(words) == len(wanted) + 1:
            return float(words[-1]) * 1e-18
    raise WiringError(f"{path} has no rule {' '.join(wanted)}")


def plate_capacitance(kit_root, upper, lower):
    """The kit's capacitance between metal lower and metal upper over it (such as Metal4 under Metal5), with
    lower's own to the substrate, from the first values of Magic's extraction rules, which are the nominal
    style's: F per um2 of lower under upper, and F per um of lower's edge."""
    path = Path(kit_root) / MAGIC_EXTRACT
    if not path.is_file():
        raise WiringError(f"no extraction rules at {path}")
    top, bottom = (f"allm{name[-1]} metal{name[-1]}".split() for name in (upper, lower))
    area = _rule(path, ["defaultoverlap", *top, *bottom]) + _rule(path, ["defaultareacap", *bottom])
    edge = _rule(path, ["defaultsideoverlap", *bottom, *top]) + _rule(path, ["defaultperimeter", *bottom])
    return area, edge


def overlap_um2(gds, net, lower, upper):
    """Area in um2 and perimeter in um of the part of net's shapes of metal lower that metal upper covers; net's
    shapes are those that hold its text label in the top cell, read from a GDS as stored."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise WiringError(f"layout {path} not found")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(*GDS_LAYERS[name])
        if index is None:
            raise WiringError(f"{path} has no {name}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    text_layer = layout.find_layer(GDS_LAYERS[lower][0], TEXT_DATATYPE)
    spots = [db.Point(shape.text.x, shape.text.y) for shape in top.shapes(text_layer).each()
             if shape.is_text() and shape.text.string == net] if text_layer is not None else []
    if not spots:
        raise WiringError(f"{path}: no {lower} label {net} in {top.name}")
    carrying = db.Region()
    for polygon in region(lower).each():
        if any(polygon.inside(spot) for spot in spots):
            carrying.insert(polygon)
    covered = carrying & region(upper)
    return covered.area() * layout.dbu ** 2, covered.perimeter() * layout.dbu


def plate_count(gds, net, lower, upper, kit_root):
    """Hand count in F of the capacitance between net's shapes of metal lower and metal upper over them: the
    covered area and edge times the kit's capacitances. It fits a net that a plate of another covers whole."""
    area, edge = overlap_um2(gds, net, lower, upper)
    if area <= 0:
        raise WiringError(f"{gds}: no {upper} lies over {net}'s {lower}")
    per_area, per_edge = plate_capacitance(kit_root, upper, lower)
    return area * per_area + edge * per_edge
