"""Error of the tables against direct ngspice runs, per device and corner: build/venv/bin/python studies/lut_accuracy.py

Reads the tables in build/lut (make lut) and runs one operating point per device, corner and length in
build/studies/lut_accuracy. Prints the errors in percent (Vth in mV) as Markdown tables.
"""

import sys
from pathlib import Path

from fosrail import corners, lookup, lut

ROOT = Path(__file__).resolve().parent.parent
VALUES = ("id", "gm", "gds", "cgs", "cgd", "cgb")
POINTS = {"sg13_hv_nmos": dict(vgs=1.23, vds=2.47, vsb=0.6), "sg13_hv_pmos": dict(vgs=1.87, vds=3.33, vsb=3.0)}
# between the tables' lengths: the first cut's 0.45 um pMOS, and 0.5 um for the nMOS
BETWEEN = {"sg13_hv_nmos": 0.5, "sg13_hv_pmos": 0.45}
# fingers other than the tables' 10 um: the first cut's Mtop and Mbot (15 um) and Mp1 and Mp2 (25 um)
FINGERS = {"sg13_hv_nmos": 15.0, "sg13_hv_pmos": 25.0}


def errors(device, corner, l_um, folder, w_um=lut.FINGER_W_UM):
    point = dict(POINTS[device.name], l_um=l_um)
    simulated = lut.operating_point(device, corner, folder, w_um=w_um, **point)
    table = lookup.load(device.name, corner, ROOT / "build" / "lut")
    row = [100 * (table.value(name, **point) / simulated[name] - 1) for name in VALUES]
    return row + [1000 * (table.vth(**point) - simulated["vth"])]


def main():
    kit_name, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    folder = ROOT / "build" / "studies" / "lut_accuracy"
    header = "| device | corner | W (um) | L (um) | " + " | ".join(f"{name} (%)" for name in VALUES) + " | Vth (mV) |"
    print(header)
    print("|" + "---|" * (len(VALUES) + 5))
    for device in lut.DEVICES.values():
        shortest = device.lengths_um[0]
        cases = [(corner, lut.FINGER_W_UM, shortest) for corner in listed.values()]
        cases += [(listed["tt"], lut.FINGER_W_UM, BETWEEN[device.name]), (listed["tt"], FINGERS[device.name], shortest)]
        for corner, w_um, l_um in cases:
            row = errors(device, corner, l_um, folder / f"{device.name}_{corner.name}_{w_um:g}_{l_um:g}", w_um)
            print(f"| {device.name} | {corner.name} | {w_um:g} | {l_um:g} | "
                  + " | ".join(f"{value:+.2f}" for value in row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
