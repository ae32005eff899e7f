"""The stress figures of the benches that hold the detector and the clamp.

Every MOS device of both cells is one row of DEVICES, with the nets on its drain, gate, source and bulk. The
benches print, for each device, the largest |Vgs|, |Vgd| or |Vgb| over the whole transient, and for each class
the largest over its devices: stress_hv_v for the 3.3 V devices and stress_lv_v for the 1.2 V device. The
ngspice lines that do so are rendered from this table into the bench sheets, and check_netlist() holds the
table against the cells' schematic netlists, so that a device added to a cell cannot slip past the figures.
"""

import re
from dataclasses import dataclass

# the kit's MOS models by class: the 3.3 V (thick-oxide) devices and the 1.2 V core devices
CLASSES = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
FIGURES = {"hv": "stress_hv_v", "lv": "stress_lv_v"}
TERMINALS = ("d", "g", "s", "b")


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str

    @property
    def kind(self):
        return CLASSES[self.model]

    def nets(self):
        return tuple(getattr(self, terminal) for terminal in TERMINALS)


# Every MOS of esd_detector and stnmos_clamp, as the cell sheets draw them (fosrail/templates)
DEVICES = (
    Device("esd_detector", "Mp1", "sg13_hv_pmos", d="mid_p", g="rc", s="VDDH", b="VDDH"),
    Device("esd_detector", "Mp2", "sg13_hv_pmos", d="TRIG", g="gl", s="mid_p", b="VDDH"),
    Device("esd_detector", "Mn1", "sg13_lv_nmos", d="TRIG", g="gl", s="VSS", b="VSS"),
    Device("esd_detector", "Mn2", "sg13_hv_nmos", d="gl", g="TRIG", s="VSS", b="VSS"),
    Device("stnmos_clamp", "Mtop", "sg13_hv_nmos", d="VDDH", g="gtop", s="mid_n", b="TRIG"),
    Device("stnmos_clamp", "Mbot", "sg13_hv_nmos", d="mid_n", g="VSS", s="VSS", b="TRIG"),
)

PORTS = {"esd_detector": ("VDDH", "VDDL", "VSS", "TRIG"), "stnmos_clamp": ("VDDH", "VDDL", "VSS", "TRIG")}

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends\b", re.M | re.S | re.I)


def _node(instance, ports, net):
    """The ngspice expression of a cell's net: a port is the bench's net on it, any other net is an inner one."""
    if net in ports:
        top = ports[net]
        return None if top in ("0", "gnd", "GND") else f"v({top})"
    return f"v({instance}.{net})"


def _difference(a, b):
    if a is None and b is None:
        return "0"
    if b is None:
        return f"abs({a})"
    if a is None:
        return f"abs({b})"
    return f"abs({a} - {b})"


def _greater(a, b):
    """ngspice's control language has no max of two vectors, so the greater is (a + b + |a - b|) / 2."""
    return f"({a} + {b} + abs({a} - {b})) / 2"


def control(instances, devices=DEVICES):
    """The .control lines that print every device's stress and each class's largest.

    instances is a list of (instance name, cell, {port: bench net}) for the instances whose devices are
    measured; a bench net of 0 is ground. Each device gets a figure stress_<device>_v, so each cell is
    measured in one instance.
    """
    lines = []
    by_class = {}
    if not instances:
        raise StressError("no instance to measure")
    cells = [cell for _, cell, _ in instances]
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise StressError(f"{', '.join(twice)} is measured in more than one instance")
    for instance, cell, ports in instances:
        if cell not in PORTS:
            raise StressError(f"{instance} is a {cell}, which has no devices in the stress table")
        missing = [port for port in PORTS[cell] if port not in ports]
        if missing:
            raise StressError(f"{instance} gives no bench net for {', '.join(missing)}")
        members = [device for device in devices if device.cell == cell]
        if not members:
            raise StressError(f"the stress table has no device of {cell}")
        for device in members:
            node = {terminal: _node(instance, ports, net) for terminal, net in zip(TERMINALS, device.nets())}
            figure = f"stress_{device.name}_v".lower()
            vector = f"s_{device.name}".lower()
            lines.append(f"* {device.name} of {instance} ({device.model}): drain {device.d}, gate {device.g}, "
                         f"source {device.s}, bulk {device.b}")
            lines.append(f"let {vector} = {_difference(node['g'], node['s'])}")
            for terminal in ("d", "b"):
                part = f"{vector}_g{terminal}"
                lines.append(f"let {part} = {_difference(node['g'], node[terminal])}")
                lines.append(f"let {vector} = {_greater(vector, part)}")
            lines.append(f"let {figure} = vecmax({vector})")
            by_class.setdefault(device.kind, []).append(figure)
    for kind in sorted(by_class):
        figure = FIGURES[kind]
        first, *rest = by_class[kind]
        lines.append(f"let {figure} = {first}")
        for other in rest:
            lines.append(f"let {figure} = {_greater(figure, other)}")
    for kind in sorted(by_class):
        for figure in by_class[kind]:
            lines.append(f'echo "{figure} = $&{figure}"')
        lines.append(f'echo "{FIGURES[kind]} = $&{FIGURES[kind]}"')
    return lines


def netlist_devices(text, cell):
    """The MOS devices of one cell's subcircuit in a netlist, as Device rows."""
    for match in SUBCIRCUIT.finditer(text):
        if match.group(1).lower() != cell.lower():
            continue
        ports = match.group(2).split()
        if tuple(port.upper() for port in ports) != tuple(port.upper() for port in PORTS[cell]):
            raise StressError(f"{cell}'s ports are {' '.join(ports)}, not {' '.join(PORTS[cell])}")
        found = []
        body = re.sub(r"\n\+", " ", match.group(3))
        for line in body.splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "xXmM":
                continue
            models = [field for field in fields[1:] if field.lower() in CLASSES]
            if not models:
                if any(field.lower().startswith(("sg13_hv_", "sg13_lv_")) and "mos" in field.lower()
                       for field in fields[1:]):
                    raise StressError(f"{cell}: {line.strip()!r} names a MOS model the stress table has no class for")
                continue
            model = models[0].lower()
            nets = fields[1:fields.index(models[0])]
            if len(nets) != 4:
                raise StressError(f"{cell}: {fields[0]} has {len(nets)} nets, not drain, gate, source and bulk")
            name = fields[0][1:] if fields[0][0] in "xX" else fields[0]
            found.append(Device(cell, name, model, *nets))
        return found
    raise StressError(f"the netlist holds no subcircuit {cell}")


def check_netlist(text, cell, devices=DEVICES):
    """Raise unless the table's devices of cell are exactly the MOS devices of its subcircuit in text, with
    the same model and the same nets on each terminal."""
    def key(device):
        return (device.name.lower(), device.model, *(net.lower() for net in device.nets()))

    drawn = {key(device) for device in netlist_devices(text, cell)}
    listed = {key(device) for device in devices if device.cell == cell}
    if drawn != listed:
        problems = [f"the netlist has {' '.join(item)} and the table does not" for item in sorted(drawn - listed)]
        problems += [f"the table has {' '.join(item)} and the netlist does not" for item in sorted(listed - drawn)]
        raise StressError(f"{cell}: " + "; ".join(problems))
    return len(drawn)
