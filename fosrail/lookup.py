"""Interpolated look-up in the tables that fosrail lut stores.

A table is loaded for one device at one corner and refuses a file made for another device, corner or kit.
Points are interpolated linearly in Vgs, Vds and Vsb and in 1/L between the four lengths. Currents and
conductances span many decades, so they are interpolated as asinh(x / scale), which is logarithmic well
above the scale and linear through zero. A point outside the grid is refused, never extrapolated.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit, lut

# per um of width; well below any current or conductance the sizing works with
SCALES = {"id": 1e-15, "gm": 1e-14, "gds": 1e-14}
SLACK = 1e-9


class TableError(RuntimeError):
    pass


def _corner_name(corner):
    return corner if isinstance(corner, str) else corner.name


def _check_corner(recorded, corner, path):
    if recorded.get("name") != _corner_name(corner):
        raise TableError(f"{path} was made for corner {recorded.get('name')!r}, not {_corner_name(corner)!r}")
    if not isinstance(corner, str) and recorded != corner.record():
        raise TableError(f"{path} was made for corner {corner.name} as {recorded}, but the specification has "
                         f"{corner.record()}")


class Table:
    """Per-width figures of one device at one corner. Voltages are magnitudes: Vgs, Vds and Vsb of an
    nMOS, and Vsg, Vsd and Vbs of a pMOS."""

    def __init__(self, path, meta, arrays):
        self.path = path
        self.meta = meta
        self.device = meta["device"]
        self.corner = meta["corner"]["name"]
        self.l_um = arrays["l_um"]
        self.vsb = arrays["vsb"]
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vdb = arrays["vdb"]
        self._arrays = arrays
        self._interpolators = {}

    def _axes(self):
        # 1/L falls as L grows, so -1/L is the ascending axis
        return (-1 / self.l_um, self.vsb, self.vgs, self.vds)

    def _interpolator(self, name):
        if name not in self._interpolators:
            values = self._arrays[name].astype(np.float64)
            if name in SCALES:
                values = np.arcsinh(values / SCALES[name])
            self._interpolators[name] = RegularGridInterpolator(self._axes(), values, method="linear",
                                                                bounds_error=True)
        return self._interpolators[name]

    def _check(self, label, values, axis):
        low, high = axis[0], axis[-1]
        values = np.asarray(values, dtype=np.float64)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{label} of {values} is not a number")
        if np.any(values < low - SLACK) or np.any(values > high + SLACK):
            raise TableError(f"{label} = {values} lies outside the {self.device} table at {self.corner} "
                             f"({low:g} to {high:g})")
        return np.clip(values, low, high)

    def value(self, name, vgs, vds, vsb=0.0, *, l_um):
        if name not in lut.QUANTITIES:
            raise TableError(f"the tables hold no {name!r}; they hold {', '.join(lut.QUANTITIES)}")
        length = self._check("L (um)", l_um, self.l_um)
        points = np.broadcast_arrays(-1 / length, self._check("Vsb", vsb, self.vsb),
                                     self._check("Vgs", vgs, self.vgs), self._check("Vds", vds, self.vds))
        shape = points[0].shape
        result = self._interpolator(name)(np.stack([point.ravel() for point in points], axis=-1)).reshape(shape)
        if name in SCALES:
            result = np.sinh(result) * SCALES[name]
        return float(result) if result.ndim == 0 else result

    def id(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("id", vgs, vds, vsb, l_um=l_um)

    def gm(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("gm", vgs, vds, vsb, l_um=l_um)

    def gds(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("gds", vgs, vds, vsb, l_um=l_um)

    def gm_id(self, vgs, vds, vsb=0.0, *, l_um):
        return self.gm(vgs, vds, vsb, l_um=l_um) / self.id(vgs, vds, vsb, l_um=l_um)

    def cgs(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("cgs", vgs, vds, vsb, l_um=l_um)

    def cgd(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("cgd", vgs, vds, vsb, l_um=l_um)

    def cgb(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("cgb", vgs, vds, vsb, l_um=l_um)

    def vth(self, vgs, vds, vsb=0.0, *, l_um):
        return self.value("vth", vgs, vds, vsb, l_um=l_um)

    def junction(self, name, vdb):
        if name not in lut.JUNCTION:
            raise TableError(f"the tables hold no {name!r}; they hold {', '.join(lut.JUNCTION)}")
        result = np.interp(self._check("Vdb", vdb, self.vdb), self.vdb, self._arrays[name].astype(np.float64))
        return float(result) if np.ndim(result) == 0 else result

    def drain_junction(self, vdb, ad_um2, pd_um, w_um):
        """Drain-bulk capacitance in F of a drain of area ad_um2 and perimeter pd_um, of which w_um faces the
        gate, as the kit's PSP instance counts them."""
        return (self.junction("cj_area", vdb) * ad_um2 + self.junction("cj_perimeter", vdb) * (pd_um - w_um)
                + self.junction("cj_gate_edge", vdb) * w_um)


def load(device, corner, folder="build/lut", kit_name=kit.KITS[0]):
    """The table of device at corner (a name, or a corner of the specification, whose whole definition must
    then match the table's)."""
    kit.check_kit(kit_name)
    lut.check_device(device)
    path = lut.table_path(folder, device, _corner_name(corner))
    if not path.is_file():
        raise TableError(f"no table {path}; make it with fosrail lut")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
        meta = json.loads(str(arrays.pop("meta")))
    except Exception as error:
        raise TableError(f"{path} cannot be read: {error}") from None

    if meta.get("kit") != kit_name:
        raise TableError(f"{path} was made for kit {meta.get('kit')!r}, not {kit_name!r}")
    if meta.get("device") != device:
        raise TableError(f"{path} holds {meta.get('device')!r}, not {device!r}")
    _check_corner(meta.get("corner", {}), corner, path)

    missing = [name for name in ("l_um", "vsb", "vgs", "vds", "vdb", *lut.QUANTITIES, *lut.JUNCTION)
               if name not in arrays]
    if missing:
        raise TableError(f"{path} has no {', '.join(missing)}")
    shape = tuple(arrays[name].size for name in ("l_um", "vsb", "vgs", "vds"))
    for name in lut.QUANTITIES:
        if arrays[name].shape != shape:
            raise TableError(f"{path}: {name} is {arrays[name].shape}, not the axes' {shape}")
    for name in lut.JUNCTION:
        if arrays[name].shape != arrays["vdb"].shape:
            raise TableError(f"{path}: {name} does not follow the Vdb axis")
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {name} holds a value that is not finite")
    for name in ("l_um", "vsb", "vgs", "vds", "vdb"):
        if arrays[name].size < 2 or np.any(np.diff(arrays[name]) <= 0):
            raise TableError(f"{path}: the {name} axis does not rise")
    return Table(path, meta, arrays)


@dataclass(frozen=True)
class Passives:
    corner: str
    rhigh_sheet: float
    rhigh_end: float
    rppd_sheet: float
    rppd_end: float
    cmim_area: float
    cmim_perimeter: float


def load_passives(folder, corner, kit_name=kit.KITS[0]):
    """Sheet resistance (ohm per effective square), end resistance (ohm m) and MIM capacitance per um2 and
    per um of one corner."""
    kit.check_kit(kit_name)
    path = lut.passives_path(folder, _corner_name(corner))
    if not path.is_file():
        raise TableError(f"no passives {path}; make them with fosrail lut")
    try:
        record = json.loads(path.read_text())
        if record.get("kit") != kit_name:
            raise TableError(f"{path} was made for kit {record.get('kit')!r}, not {kit_name!r}")
        _check_corner(record.get("corner", {}), corner, path)
        values = Passives(_corner_name(corner), record["rhigh"]["sheet_ohm"], record["rhigh"]["end_ohm_m"],
                          record["rppd"]["sheet_ohm"], record["rppd"]["end_ohm_m"], record["cmim"]["area_f_um2"],
                          record["cmim"]["perimeter_f_um"])
    except TableError:
        raise
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise TableError(f"{path} cannot be read: {error!r}") from None
    for name, value in vars(values).items():
        if name != "corner" and not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise TableError(f"{path}: {name} = {value!r} is not a positive number")
    return values


def passives_table(rows):
    lines = [f"{'corner':<8} {'rhigh ohm/sq':>12} {'rppd ohm/sq':>11} {'MIM fF/um2':>10} {'MIM aF/um':>9}"]
    for row in rows:
        lines.append(f"{row.corner:<8} {row.rhigh_sheet:>12.1f} {row.rppd_sheet:>11.2f} "
                     f"{row.cmim_area * 1e15:>10.4f} {row.cmim_perimeter * 1e18:>9.2f}")
    return "\n".join(lines)
