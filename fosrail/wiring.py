"""Wiring resistance from a port to every finger, read from a netlist with extracted resistance.

Magic's resistance extraction writes each net as pieces (NET, NET__...) joined by resistors, with
every device terminal on a piece of its own. For each net we build the conductance matrix of its
resistors, ground the port's piece, and take the effective resistance to each terminal from the
diagonal of the inverse. The nearest and farthest fingers are the least and greatest of these.
"""

import math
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
