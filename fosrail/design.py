"""The design file: sizes of every device of the block, and the drawn geometry that follows from them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class DesignError(RuntimeError):
    pass


# Kit resistors at res_typ. sheet: rsh_rppd and rsh_rhigh of cornerRES.lib (ohm/sq); end: rzspec of the
# subcircuit, counted at each end over the drawn width (ohm m); weff: subcircuit weff - w (m); xw: width
# offset of the subcircuit's r3_cmc model, written there in um (m here).
RESISTOR_NOMINAL = {
    "rppd": {"sheet": 260.0, "end": 35e-6, "weff": 0.006e-6, "xw": 0.006e-6},
    "rhigh": {"sheet": 1360.0, "end": 80e-6, "weff": -0.04e-6, "xw": -0.04e-6},
}

# cmim_core of the kit's cap_cmim at cap_typ: CJ = cap_carea (F/um2) and CJSW (F/um), l and w in um
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18

MIN_RESISTOR_L_UM = 0.5
MIN_CMIM_SIDE_UM = 1.14


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    ohms: float
    w_um: float
    l_um: float

    @property
    def ohms_drawn(self):
        """Nominal value of the drawn length, which the grid rounds."""
        return resistor_ohms(self.model, self.w_um, self.l_um)


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    farads: float
    side_um: float


@dataclass(frozen=True)
class Pnp:
    """A vertical pnp of the kit (collector on the substrate), drawn as count equal devices in parallel."""
    name: str
    model: str
    w_um: float
    l_um: float
    count: int


@dataclass(frozen=True)
class Design:
    block: str
    kit: str
    mos: dict
    resistors: dict
    capacitors: dict
    path: Path
    pnp: dict = None


def _ends_and_width(model, w_um, end=None):
    nominal = RESISTOR_NOMINAL[model]
    w = w_um * 1e-6
    return 2 * (nominal["end"] if end is None else end) / w, w + nominal["weff"] + nominal["xw"]


def resistor_ohms(model, w_um, l_um, sheet=None, end=None):
    """Value of a straight kit resistor, as the kit's subcircuit and model simulate it: nominal, or with the
    sheet (ohm/sq) and end (ohm m) resistance of a corner."""
    ends, width = _ends_and_width(model, w_um, end)
    return ends + (RESISTOR_NOMINAL[model]["sheet"] if sheet is None else sheet) * l_um * 1e-6 / width


def resistor_length_um(model, ohms, w_um):
    ends, width = _ends_and_width(model, w_um)
    body = ohms - ends
    if body <= 0:
        raise DesignError(f"{model} of {ohms} ohm is below its end resistance at w = {w_um} um")
    return kit.snap(body * width / RESISTOR_NOMINAL[model]["sheet"] * 1e6)


def cmim_farads(side_um, area=CMIM_AREA, perimeter=CMIM_PERIMETER):
    return area * side_um**2 + perimeter * 4 * side_um


def cmim_side_um(farads):
    # root of CMIM_AREA s^2 + 4 CMIM_PERIMETER s - farads
    a, b = CMIM_AREA, 4 * CMIM_PERIMETER
    return kit.snap((-b + math.sqrt(b * b + 4 * a * farads)) / (2 * a))


def _number(table, key, where, positive=True):
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} must be a number, not {value!r}")
    if positive and not value > 0:
        raise DesignError(f"{where}: {key} must be positive, not {value}")
    return value


def _model(table, allowed, where):
    model = table.get("model")
    if model not in allowed:
        raise DesignError(f"{where}: model {model!r} is not one of {', '.join(allowed)}")
    return model


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None

    for key in ("block", "kit"):
        if not isinstance(data.get(key), str):
            raise DesignError(f"{path}: {key} is missing")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    unknown = set(data) - {"block", "kit", "mos", "resistor", "capacitor", "pnp", "sizing", "predicted", "first_cut"}
    if unknown:
        raise DesignError(f"{path}: unknown keys {', '.join(sorted(unknown))}")

    mos = {}
    for name, table in data.get("mos", {}).items():
        where = f"{path}: mos.{name}"
        fingers = _number(table, "fingers", where)
        if not isinstance(fingers, int):
            raise DesignError(f"{where}: fingers must be a whole number")
        mos[name] = Mos(name, _model(table, kit.MOS_MODELS, where),
                        _number(table, "w_um", where), _number(table, "l_um", where), fingers)

    resistors = {}
    for name, table in data.get("resistor", {}).items():
        where = f"{path}: resistor.{name}"
        model = _model(table, kit.RESISTOR_MODELS, where)
        ohms = _number(table, "ohms", where)
        w_um = _number(table, "w_um", where)
        l_um = resistor_length_um(model, ohms, w_um)
        if l_um < MIN_RESISTOR_L_UM:
            raise DesignError(f"{where}: {ohms} ohm gives l = {l_um} um, under {MIN_RESISTOR_L_UM} um")
        resistors[name] = Resistor(name, model, ohms, w_um, l_um)

    capacitors = {}
    for name, table in data.get("capacitor", {}).items():
        where = f"{path}: capacitor.{name}"
        model = _model(table, kit.CAPACITOR_MODELS, where)
        farads = _number(table, "farads", where)
        side = cmim_side_um(farads)
        if side < MIN_CMIM_SIDE_UM:
            raise DesignError(f"{where}: {farads} F needs a plate under {MIN_CMIM_SIDE_UM} um")
        capacitors[name] = Capacitor(name, model, farads, side)

    pnp = {}
    for name, table in data.get("pnp", {}).items():
        where = f"{path}: pnp.{name}"
        count = _number(table, "count", where)
        if not isinstance(count, int):
            raise DesignError(f"{where}: count must be a whole number")
        pnp[name] = Pnp(name, _model(table, kit.PNP_MODELS, where),
                        _number(table, "w_um", where), _number(table, "l_um", where), count)

    return Design(data["block"], data["kit"], mos, resistors, capacitors, path, pnp)


def gl_ratio(loaded):
    """R3 / (R2 + R3) of the design's values, the share of VDDL that the divider sets on gl."""
    try:
        r2, r3 = loaded.resistors["R2"].ohms, loaded.resistors["R3"].ohms
    except KeyError as error:
        raise DesignError(f"{loaded.path} has no {error.args[0]}") from None
    return r3 / (r2 + r3)
