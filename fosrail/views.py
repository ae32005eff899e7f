"""Agreement between a cell's xschem symbol and its SPICE subcircuit."""

import re
from pathlib import Path

HEADER = re.compile(r"^v \{xschem version=")
COORDINATE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
PIN = re.compile(rf"^B 5 {COORDINATE} {COORDINATE} {COORDINATE} {COORDINATE} \{{(.*)\}}\s*$", re.S | re.I)
ATTRIBUTE = re.compile(r"(\w+)=(\"[^\"]*\"|\S+)")


class ViewError(RuntimeError):
    pass


def _read(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ViewError(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"cannot read {what} {path} ({error})") from None


def _pin_records(lines):
    """Each `B 5` record whole, with its attribute block joined where it runs over several lines."""
    records = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.startswith("B 5 "):
            continue
        record = line
        while record.count("{") > record.count("}") and index < len(lines):
            record += "\n" + lines[index]
            index += 1
        records.append((index, record))
    return records


def symbol_pin_attributes(path):
    """[(name, {attribute: value})] of an xschem symbol's pins, in the order of its file."""
    text = _read(path, "symbol")
    lines = text.splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise ViewError(f"{path} is not an xschem file: it lacks the 'v {{xschem version=...' line")

    pins = []
    for number, record in _pin_records(lines):
        match = PIN.match(record)
        if not match:
            raise ViewError(f"{path}:{number}: garbled pin line {record!r}")
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(match.group(1))}
        if "name" not in attributes or "dir" not in attributes:
            raise ViewError(f"{path}:{number}: pin line lacks name= or dir=: {record!r}")
        pins.append((attributes["name"], attributes))

    if not pins:
        raise ViewError(f"{path} has no pins")
    names = [name for name, _ in pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ViewError(f"{path} repeats the pin {', '.join(repeated)}")
    return pins


def symbol_pins(path):
    """The pin names of an xschem symbol, in the order of its file."""
    return [name for name, _ in symbol_pin_attributes(path)]


def subcircuit_ports(path, cell):
    """The port list of `.subckt CELL` in a SPICE netlist, with continuation lines joined."""
    text = _read(path, "netlist")

    # join continuation lines
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    found = []
    for statement in statements:
        fields = statement.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            found.append([field for field in fields[2:] if "=" not in field])
    if not found:
        raise ViewError(f"{path} has no .subckt {cell}")
    if len(found) > 1:
        raise ViewError(f"{path} defines .subckt {cell} {len(found)} times")
    return found[0]


def check_pins(symbol, netlist, cell=None):
    """Raise ViewError unless the symbol's pins are the subcircuit's ports, in the same order."""
    cell = cell or Path(symbol).stem
    pins = symbol_pins(symbol)
    ports = subcircuit_ports(netlist, cell)
    if pins == ports:
        return pins

    missing = [port for port in ports if port not in pins]
    extra = [pin for pin in pins if pin not in ports]
    problems = []
    if missing:
        problems.append(f"lacks the port {', '.join(missing)}")
    if extra:
        problems.append(f"has the pin {', '.join(extra)}, which the subcircuit lacks")
    if not problems:
        problems.append(f"orders its pins {' '.join(pins)}, where the subcircuit has {' '.join(ports)}")
    raise ViewError(f"{symbol} {' and '.join(problems)} ({netlist}, .subckt {cell})")
