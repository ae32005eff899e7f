"""Every gate's antenna ratios in the kit's deck, against the deck's limits.

build/venv/bin/python studies/antenna_ratios.py [CELL ...]

The deck reports a gate only past a limit, so each cell's GDS (build/gds) is run once through a copy of the
kit's DRC folder whose default rule values set every antenna limit to 0, which reports every gate with all its
ratios. The copy is needed because the deck lets its default values override those of --drc_json. The study
prints, per set of gates that share every ratio, their gate area, whether the deck found a protection diode on
their net, and their largest cumulative metal and via ratios with the limits that apply (Ant.b and Ant.d without
a diode, Ant.e and Ant.f with one). Run folders are under build/studies/antenna.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
KIT_DRC = KLAYOUT_PATH / "tech" / "drc"
RULES = KLAYOUT_PATH / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
KIT_PYTHON = os.environ.get("KIT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
OUT = ROOT / "build" / "studies" / "antenna"
LIMITS = ("Ant_b", "Ant_d", "Ant_e", "Ant_f")
VALUE = re.compile(r"\[#(\w+)\] float: (\S+)")
POLYGON = re.compile(r"polygon: \((.*)\)")


def zero_deck():
    """A copy of the kit's DRC folder with every antenna limit of its default values at 0; returns the limits."""
    deck = OUT / "deck"
    shutil.rmtree(deck, ignore_errors=True)
    shutil.copytree(KIT_DRC, deck)
    defaults = deck / "rule_decks" / "sg13g2_tech_default.json"
    rules = json.loads(defaults.read_text())
    limits = {name: rules["drc_rules"][name] for name in LIMITS}
    for name in LIMITS:
        rules["drc_rules"][name] = 0
    defaults.write_text(json.dumps(rules, indent=4))
    return deck / "run_drc.py", limits


def run(cell, deck):
    folder = OUT / cell
    shutil.rmtree(folder, ignore_errors=True)
    run_dir = folder / "run"
    subprocess.run([KIT_PYTHON, str(deck), f"--path={ROOT / 'build' / 'gds' / f'{cell}.gds'}", f"--topcell={cell}",
                    f"--run_dir={run_dir}", "--antenna_only", f"--drc_json={RULES}"],
                   env=dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(KLAYOUT_PATH)), capture_output=True,
                   timeout=1800)
    # run_drc.py exits 1 on a violation, which every gate is here, so only its report tells
    reports = list(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise SystemExit(f"antenna_ratios.py: {len(reports)} reports in {run_dir}")
    return ElementTree.parse(reports[0]).getroot()


def gates(root):
    """Each reported gate once, with its ratios and its area in um2."""
    found = {}
    for item in root.find("items").findall("item"):
        values = [value.text for value in item.find("values").findall("value")]
        shape = next(POLYGON.search(text).group(1) for text in values if POLYGON.search(text))
        ratios = {match.group(1): float(match.group(2)) for match in map(VALUE.search, values) if match}
        found[shape] = ratios
    return found


def area(shape):
    points = [tuple(float(v) for v in point.split(",")) for point in shape.split(";")]
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))) / 2


def nets(found):
    """Gates that share every ratio, which are one device's gates, with their areas added up; two devices on one net
    that join only above Metal1 have different ratios at the lower layers."""
    grouped = {}
    for shape, ratios in found.items():
        key = tuple(sorted(ratios.items()))
        entry = grouped.setdefault(key, {"ratios": ratios, "gates": 0, "area": 0.0})
        entry["gates"] += 1
        entry["area"] += area(shape)
    return list(grouped.values())


def main(cells):
    deck, limits = zero_deck()
    for cell in cells:
        root = run(cell, deck)
        print(f"\n{cell} (deck limits: {', '.join(f'{name} {value:g}' for name, value in limits.items())})\n")
        print("| gates | gate area (um2) | diode | largest metal ratio | its limit | largest via ratio | its limit |")
        print("|---|---|---|---|---|---|---|")
        for entry in sorted(nets(gates(root)), key=lambda entry: -entry["ratios"].get("sum_m1_tm2", 0)):
            ratios = entry["ratios"]
            diode = ratios.get("has_diode", 0) == 1
            metal = ratios.get("sum_m1_tm2", 0)
            via = ratios.get("sum_v1_tv2", 0)
            print(f"| {entry['gates']} | {entry['area']:.3f} | {'yes' if diode else 'no'} | {metal:.2f} | "
                  f"{limits['Ant_e' if diode else 'Ant_b']:g} | {via:.3f} | {limits['Ant_f' if diode else 'Ant_d']:g} |")


if __name__ == "__main__":
    main(sys.argv[1:] or ["esd_detector", "stnmos_clamp", "rail_clamp"])
