"""Judge a run folder of the kit's antenna deck (run_drc.py --antenna_only).

The deck writes one report database, RUN_DIR/*_antenna.lyrdb, with a category for every rule it ran and an
item for every violation. check() passes a report of the cell that holds every rule of the deck and no item,
and fails on a missing, unreadable or cut report.
"""

import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
# Ant.b, Ant.d without a protection diode, Ant.e, Ant.f with one
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be")
         + tuple(f"Ant.{rule}_{via}" for via in VIAS for rule in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))


class AntennaError(RuntimeError):
    pass


def read(run_dir, cell):
    """The categories of the report and the category of each item."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise AntennaError(f"{cell}: no antenna run folder {run_dir}")
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{cell}: {len(reports)} antenna reports in {run_dir}, where one run writes one")
    report = reports[0]
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{cell}: antenna report {report} is cut or garbled ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{cell}: {report} is not a KLayout report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{cell}: {report} is a report on {top!r}, not on {cell}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{cell}: {report} is cut before its {'categories' if categories is None else 'items'}")
    names = {category.findtext("name") for category in categories.findall("category")}
    found = [(item.findtext("category") or "").strip("'") for item in items.findall("item")]
    return report, names, found


def check(run_dir, cell):
    report, names, found = read(run_dir, cell)
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise AntennaError(f"{cell}: {report} lacks the rules {', '.join(missing)}, so the deck did not run whole")
    if found:
        counts = ", ".join(f"{count} {rule}" for rule, count in sorted(Counter(found).items()))
        raise AntennaError(f"{cell}: {len(found)} antenna violations ({counts}) in {report}")
    return f"{cell}: no antenna violation, {len(RULES)} rules ({report})"
