"""The isolbox's share of the standby figures: build/venv/bin/python studies/isolbox_share.py

Runs the kit's isolbox alone at each corner's VDDH and at 27 C and 125 C, TRIG at VSS, in build/studies/isolbox_share,
and divides its current from VDDH by sign-off's i_vddh_na of the same place (build/signoff/rail_clamp/spec/values.csv,
from make signoff). Prints a Markdown table.
"""

import csv
import sys
from pathlib import Path

from fosrail import corners, design, isolation, spice

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "rail_clamp" / "spec" / "values.csv"
ROWS = {27: "standby_current", 125: "standby_current_hot"}


def signoff_figures():
    if not VALUES.is_file():
        sys.exit(f"{VALUES} is missing; make signoff writes it")
    with VALUES.open(newline="") as stream:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(stream)
                if row["netlist"] == "layout"}


def main():
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    size = isolation.isolbox_size(design.load(ROOT / "design" / "rail_clamp.toml"))
    figures = signoff_figures()
    print(f"isolbox {size[0]:g} by {size[1]:g} um, gmin {isolation.GMIN:g} S\n")
    print("| corner | temperature (C) | isolbox alone (nA) | i_vddh_na (nA) | share (%) |")
    print("|---|---|---|---|---|")
    for corner in listed.values():
        for temp, row in ROWS.items():
            folder = ROOT / "build" / "studies" / "isolbox_share" / f"{corner.name}_{temp}"
            try:
                alone = isolation.alone(size, folder, corner.process, temp, corner.vdd)["i_vddh_na"]
            except spice.SpiceError as error:
                sys.exit(str(error))
            where = f"{corner.name} temp={temp}"
            if (row, where) not in figures:
                sys.exit(f"{VALUES} has no {row} at {where}")
            total = figures[row, where]
            print(f"| {corner.name} | {temp} | {alone:.4g} | {total:.4g} | {100 * alone / total:.2f} |")


if __name__ == "__main__":
    main()
