"""VEB of the kit's vertical pnp against emitter current and temperature, from one ngspice run per corner.

The deck feeds the emitter of one device from a current source, with base and collector at 0, and sweeps that
current inside a sweep of temperature, so the whole table comes from a single .dc. VEB is interpolated
linearly in temperature and in the logarithm of the current, along which it is nearly straight.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import spice

# start, stop and step of each sweep, in A and C
CURRENT_SWEEP = (1e-9, 1e-6, 1e-9)
TEMP_SWEEP = (-40.0, 125.0, 5.0)
RELTOL = 1e-6


class PnpError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    corner: str
    currents: np.ndarray
    temps: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        grid = RegularGridInterpolator((self.temps, np.log(self.currents)), self.values)
        object.__setattr__(self, "_grid", grid)

    def table(self):
        """VEB in V by temperature (rows) and emitter current (columns)."""
        return self.temps, self.currents, self.values

    def veb(self, current, temp):
        """VEB in V at an emitter current in A and a temperature in C."""
        current, temp = float(current), float(temp)
        if not self.currents[0] <= current <= self.currents[-1]:
            raise PnpError(f"{current:.4g} A lies outside the sweep of {self.currents[0]:.3g} to "
                           f"{self.currents[-1]:.3g} A at {self.corner}")
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise PnpError(f"{temp:g} C lies outside the sweep of {self.temps[0]:g} to {self.temps[-1]:g} C at "
                           f"{self.corner}")
        return float(self._grid([temp, math.log(current)])[0])


def _points(start, stop, step):
    count = round((stop - start) / step) + 1
    return np.linspace(start, start + (count - 1) * step, count)


def deck(device, corner):
    area = device.w_um * device.l_um
    perimeter = 2 * (device.w_um + device.l_um)
    current, temp = CURRENT_SWEEP, TEMP_SWEEP
    lines = [f"* {device.model} alone: VEB against emitter current and temperature at {corner.name}",
             *spice.corner_lines(corner.process, corner.res, corner.cap, hbt=corner.hbt), f".temp {corner.temp:g}",
             # each point starts from the last, and the default reltol leaves VEB half a millivolt off
             f".option reltol={RELTOL:g}",
             "",
             f"Ie 0 e dc {current[0]:g}",
             f"XQ 0 0 e {device.model} a={area:g}p p={perimeter:g}u",
             "",
             ".control",
             "set num_threads=1",
             f"dc Ie {current[0]:g} {current[1]:g} {current[2]:g} temp {temp[0]:g} {temp[1]:g} {temp[2]:g}",
             "write sweep.raw",
             "let veb_first = v(e)[0]",
             "print veb_first",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def sweep(device, corner, folder, timeout=60.0):
    """VEB of one device of the design's pnp at one corner, as a table and an interpolating function."""
    currents, temps = _points(*CURRENT_SWEEP), _points(*TEMP_SWEEP)
    points = currents.size * temps.size
    spice.run(deck(device, corner), folder, ["veb_first"], timeout, name="pnp.sp")
    vectors, _ = spice.read_raw(f"{folder}/sweep.raw", ["i(i-sweep)", "v(e)"], points)

    # the current runs inside the temperature
    swept = vectors["i(i-sweep)"].reshape(temps.size, currents.size)
    if not np.allclose(swept, currents, rtol=1e-6, atol=0):
        raise PnpError(f"{folder}/sweep.raw does not hold the currents of the sweep in order")
    veb = vectors["v(e)"].reshape(temps.size, currents.size)
    if not (np.all(np.diff(veb, axis=1) > 0) and np.all(np.diff(veb, axis=0) < 0)):
        raise PnpError(f"VEB at {corner.name} does not rise with current and fall with temperature; see {folder}")
    return Sweep(corner.name, currents, temps, veb)
