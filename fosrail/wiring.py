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


def read(path):
    """Resistors (node, node, ohms) and MOS devices (name, d, g, s, b) of one extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist {path} not found")
    subcircuit, resistors, devices = False, [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if subcircuit:
                raise WiringError(f"{where}: a second .subckt; give one extracted cell")
            subcircuit = True
        elif head.startswith("r"):
            if len(words) < 4:
                raise WiringError(f"{where}: cannot read resistor {line.strip()!r}")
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
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist {path} not found")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    found, inside, nets, capacitors = False, False, set(), []
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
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
                raise WiringError(f"{where}: cannot read capacitor {line.strip()!r}")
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
