"""The corners of a locked specification, as its limits file lists them."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, spice

LIMITS = Path("signoff/rail_clamp.limits.toml")


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: dict = field(default_factory=dict)
    hbt: str = "typ"

    def record(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp, "res": self.res,
                "cap": self.cap, "hbt": self.hbt}


def load(path=LIMITS):
    """The kit and the corners, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    return from_table(table, path)


def from_table(table, path):
    """The kit and the corners of a limits table already read from path, in its order."""
    try:
        kit_name = kit.check_kit(table.get("kit"))
    except kit.KitError as error:
        raise CornerError(f"{path}: {error}") from None

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} has no [[corner]]")

    found = {}
    for number, entry in enumerate(entries, start=1):
        where = f"{path}, corner {number}"
        try:
            corner = Corner(str(entry["name"]), entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry["res"], entry["cap"], dict(entry.get("params", {})), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{where}: missing or unreadable {error}") from None
        if corner.process not in spice.MOS_CORNERS:
            raise CornerError(f"{where}: process {corner.process!r} is not a corner of the kit")
        kinds = (("res", corner.res, spice.PASSIVE_CORNERS), ("cap", corner.cap, spice.PASSIVE_CORNERS),
                 ("hbt", corner.hbt, spice.HBT_CORNERS))
        for kind, value, allowed in kinds:
            if value not in allowed:
                raise CornerError(f"{where}: {kind} {value!r} is not a corner of the kit")
        if not (math.isfinite(corner.temp) and -60 <= corner.temp <= 175):
            raise CornerError(f"{where}: temperature {corner.temp} C is outside the kit's models")
        if corner.name in found:
            raise CornerError(f"{where}: corner {corner.name} is listed twice")
        found[corner.name] = corner
    return kit_name, found


def pick(corners, names):
    """The named corners, refusing a name that the specification does not list."""
    if not names:
        return list(corners.values())
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)}; the specification lists {', '.join(corners)}")
    return [corners[name] for name in names]
