"""The stacked clamp's row and the isolated p-well round it, and the kit's isolbox that models the well.

layout/stnmos_clamp.py draws the row and its rings from these figures, and the benches size the kit's isolbox
from the outer edge of the same n-well ring, so that a new size of Mtop and Mbot moves both together. The
extractors leave the well's junctions out, so every bench deck that holds the clamp must add the isolbox
between the clamp's TRIG, VDDH and VSS; check_bench finds a deck that does not.
"""

import re
from dataclasses import dataclass

from . import design as design_file
from . import spice
from .kit import CONTACT, snap

# diffusion columns, um
SOURCE = 0.38
MIDDLE = 0.38
DRAIN_CONTACT_TO_GATE = 1.0
DRAIN_CONTACT_COLUMNS = 2
TAP = 0.30
TAP_GAP = 0.40

# n-well ring round the row, um
NWELL_GAP = 1.0
NTAP_WIDTH = 1.0
NWELL_ENCLOSURE = 0.5

# ngspice's gmin (S) in the decks that hold the isolbox: it puts gmin across each of the model's ten diode
# junctions, and the default of 1e-12 S would pass more current from VDDH than the block leaks at 27 C
GMIN = 1e-15

# the instance ports of the cells that hold the clamp; a rail_clamp reaches TRIG inside itself
CELL_PORTS = {"stnmos_clamp": ("VDDH", "VDDL", "VSS", "TRIG"), "rail_clamp": ("VDDH", "VDDL", "VSS")}
GROUND = ("0", "gnd")


class IsolationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """The clamp's row with its lower-left Activ corner at the origin, and the n-well ring's outer box."""
    length: float
    height: float
    columns: tuple
    group_width: float
    groups: int
    pitch: float
    width: float

    @property
    def well(self):
        margin = NWELL_GAP + 2 * NWELL_ENCLOSURE + NTAP_WIDTH
        return tuple(snap(value) for value in (-margin, -margin, self.width + margin, self.height + margin))


def drain_width():
    contacts = DRAIN_CONTACT_COLUMNS * CONTACT["size"] + (DRAIN_CONTACT_COLUMNS - 1) * CONTACT["space"]
    return snap(2 * DRAIN_CONTACT_TO_GATE + contacts)


def group_columns(length):
    """Left edges and widths of the diffusions and gates of one group, from its left edge."""
    parts = [("VSS", SOURCE), ("Mbot", length), ("mid_n", MIDDLE), ("Mtop", length), ("VDDH", drain_width()),
             ("Mtop", length), ("mid_n", MIDDLE), ("Mbot", length), ("VSS", SOURCE)]
    x = 0.0
    columns = []
    for name, width in parts:
        columns.append((name, snap(x), width))
        x += width
    return tuple(columns), snap(x)


def row(design):
    top, bottom = design.mos.get("Mtop"), design.mos.get("Mbot")
    if top is None or bottom is None:
        raise design_file.DesignError(f"{design.path} needs Mtop and Mbot for the clamp's row")
    if (top.w_um, top.l_um, top.fingers) != (bottom.w_um, bottom.l_um, bottom.fingers):
        raise design_file.DesignError("Mtop and Mbot share their diffusion, so they need equal sizes")
    if top.fingers % 2:
        raise design_file.DesignError("Mtop needs an even number of fingers, two to a group")

    columns, group_width = group_columns(top.l_um)
    groups = top.fingers // 2
    pitch = snap(group_width + 2 * TAP_GAP + TAP)
    return Row(top.l_um, snap(top.finger_w_um), columns, group_width, groups, pitch, snap(groups * pitch + TAP))


def isolbox_size(design):
    """w and l in um of the kit's isolbox: the outer box of the drawn n-well ring, along and across the row."""
    left, bottom, right, top = row(design).well
    return snap(right - left), snap(top - bottom)


# the isolbox alone

def alone_deck(size, mos="tt", temp=27.0, vddh=3.3, trig=0.0, gmin=GMIN):
    """A deck of the isolbox alone, with VDDH on NWell, TRIG on isosub and VSS on bn: the current from VDDH,
    the part of it that enters the well, and the well's capacitance to VDDH at 1 MHz."""
    w, l = size
    lines = [f"* isolbox of {w:g} by {l:g} um alone, VDDH at {vddh:g} V, TRIG at {trig!r} V",
             *spice.corner_lines(mos), f".temp {temp:g}", f".option gmin={gmin:g}", "",
             f"Vvddh VDDH 0 {vddh!r}",
             f"Vtrig TRIG 0 dc {trig!r} ac 1",
             f"Xiso TRIG VDDH 0 isolbox w={w:g}u l={l:g}u", "",
             ".control", "set num_threads=1", "op",
             "let i_vddh_na = -i(vvddh) * 1e9",
             "let i_well_na = i(vtrig) * 1e9",
             'echo "i_vddh_na = $&i_vddh_na"',
             'echo "i_well_na = $&i_well_na"',
             "ac lin 1 1meg 1meg",
             "let c_well_pf = -imag(i(vtrig)) / (2 * pi * 1e6) * 1e12",
             'echo "c_well_pf = $&c_well_pf"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def alone(size, folder, mos="tt", temp=27.0, vddh=3.3, trig=0.0, gmin=GMIN):
    """Figures of alone_deck, with i_sub_na, the current from VDDH to the substrate, added."""
    figures = spice.run(alone_deck(size, mos, temp, vddh, trig, gmin), folder,
                        ["i_vddh_na", "i_well_na", "c_well_pf"], name="isolbox.sp")
    figures["i_sub_na"] = figures["i_vddh_na"] - figures["i_well_na"]
    return figures


# bench decks

def _statements(text):
    """The top-level element lines of a deck, continuation lines joined, subcircuits and .control left out."""
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    statements, depth, control = [], 0, False
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif depth == 0 and not control:
            statements.append(line.split())
    if depth or control:
        raise IsolationError("the deck leaves a .subckt or .control block open")
    return statements


def _instance(fields):
    """Name, nets and subcircuit of an X line, its parameters left out."""
    nodes = [field for field in fields[1:] if "=" not in field]
    if len(nodes) < 2:
        raise IsolationError(f"unreadable instance line {' '.join(fields)!r}")
    return fields[0], nodes[:-1], nodes[-1].lower()


def _net(name):
    name = name.lower()
    return "0" if name in GROUND else name


def _parameters(fields):
    found = {}
    for field in fields[1:]:
        key, equals, value = field.partition("=")
        if equals:
            found[key.lower()] = value
    return found


def _micron(text):
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)(u?)", text.lower())
    if not match:
        raise IsolationError(f"isolbox size {text!r} is not a length in um")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


def check_bench(text, size):
    """Raise unless every clamp that the deck instantiates has exactly one isolbox of size (w, l) on its TRIG,
    VDDH and VSS; return the number of clamps."""
    instances = [(fields, *_instance(fields)) for fields in _statements(text) if fields[0][0] in "xX"]
    boxes = []
    for fields, name, nets, cell in instances:
        if cell != "isolbox":
            continue
        if len(nets) != 3:
            raise IsolationError(f"isolbox {name} has {len(nets)} nets, not isosub, NWell and bn")
        boxes.append((name, tuple(_net(net) for net in nets), _parameters(fields)))

    clamps = [(name, nets, cell) for _, name, nets, cell in instances if cell in CELL_PORTS]
    for name, nets, cell in clamps:
        if len(nets) != len(CELL_PORTS[cell]):
            raise IsolationError(f"{name} has {len(nets)} nets, but {cell} has {len(CELL_PORTS[cell])} ports")
        ports = dict(zip(CELL_PORTS[cell], (_net(net) for net in nets)))
        wanted = (ports.get("TRIG", f"{name.lower()}.trig"), ports["VDDH"], ports["VSS"])
        tied = [(box, parameters) for box, nets, parameters in boxes if nets == wanted]
        if len(tied) != 1:
            found = ", ".join(f"{box} on {' '.join(nets)}" for box, nets, _ in boxes) or "none"
            raise IsolationError(f"{len(tied)} isolbox on {name}'s TRIG, VDDH and VSS ({' '.join(wanted)}), "
                                 f"not one; the deck has {found}")
        box, parameters = tied[0]
        if "w" not in parameters or "l" not in parameters:
            raise IsolationError(f"isolbox {box} has no w or l")
        drawn = (_micron(parameters["w"]), _micron(parameters["l"]))
        if any(abs(a - b) > 1e-6 for a, b in zip(drawn, size)):
            raise IsolationError(f"isolbox {box} is {drawn[0]:g} by {drawn[1]:g} um, but the ring is "
                                 f"{size[0]:g} by {size[1]:g} um")
    return len(clamps)
