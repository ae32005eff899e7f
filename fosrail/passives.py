"""Simulates every resistor and capacitor of a design alone, in one ngspice deck, and compares with the design file.

Each resistor is the kit's subcircuit with 1 V across it in an operating point, R = V / I. Each capacitor
is the kit's cap_cmim driven by an AC source; its series resistance drops out of C = -1 / (omega Im Z).
"""

from dataclasses import dataclass

from . import spice

LIMIT = 0.01
FREQUENCY = 1e6


@dataclass(frozen=True)
class Row:
    name: str
    design: float
    simulated: float

    @property
    def error(self):
        return self.simulated / self.design - 1


def deck(loaded, mos="tt", res="typ", cap="typ", temp=27.0):
    names = [name.lower() for name in (*loaded.resistors, *loaded.capacitors)]
    if len(set(names)) != len(names):
        raise spice.SpiceError("device names of the design differ only in case, which ngspice does not tell apart")

    lines = [f"* {loaded.block}: every resistor and capacitor alone", *spice.corner_lines(mos, res, cap),
             f".temp {temp}", ""]
    for resistor in loaded.resistors.values():
        name = resistor.name
        lines += [f"Vr_{name} r_{name} 0 1",
                  f"Xr_{name} r_{name} 0 0 {resistor.model} w={resistor.w_um}e-6 l={resistor.l_um}e-6 b=0"]
    for capacitor in loaded.capacitors.values():
        name, side = capacitor.name, capacitor.side_um
        lines += [f"Vc_{name} c_{name} 0 dc 0 ac 1",
                  f"Xc_{name} c_{name} 0 {capacitor.model} w={side}e-6 l={side}e-6"]

    lines += ["", ".control", "set num_threads=1", "op"]
    for name in loaded.resistors:
        lines += [f"let r_{name} = -v(r_{name}) / i(vr_{name})", f"print r_{name}"]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in loaded.capacitors:
        lines += [f"let c_{name} = real(1 / (2 * pi * frequency * imag(v(c_{name}) / i(vc_{name}))))",
                  f"print c_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(loaded, folder, mos="tt", res="typ", cap="typ", temp=27.0, timeout=60.0):
    """Simulated ohms of each resistor and farads of each capacitor, by device name."""
    names = {f"r_{name}": name for name in loaded.resistors} | {f"c_{name}": name for name in loaded.capacitors}
    if not names:
        raise spice.SpiceError(f"{loaded.path} has no resistor or capacitor")
    figures = spice.run(deck(loaded, mos, res, cap, temp), folder, list(names), timeout, name="passives.sp")

    values = {}
    for figure, name in names.items():
        value = figures[figure.lower()]
        if not value > 0:
            raise spice.SpiceError(f"{name} simulates to {value}, not a positive value")
        values[name] = value
    return values


def compare(loaded, simulated):
    rows = [Row(name, resistor.ohms, simulated[name]) for name, resistor in loaded.resistors.items()]
    rows += [Row(name, capacitor.farads, simulated[name]) for name, capacitor in loaded.capacitors.items()]
    return rows


def failures(rows, limit=LIMIT):
    return [row for row in rows if abs(row.error) > limit]


def table(rows):
    lines = [f"{'device':<8} {'design':>12} {'simulated':>12} {'error %':>8}"]
    for row in rows:
        lines.append(f"{row.name:<8} {row.design:>12.6g} {row.simulated:>12.6g} {100 * row.error:>8.3f}")
    return "\n".join(lines)
