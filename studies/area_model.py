"""The area model against drawn layouts: build/venv/bin/python studies/area_model.py [pcells] [cells]

pcells draws the kit's PCells over a grid of sizes with studies/pcell_extents.py, fits the extents that
fosrail/area.py uses and prints them beside the model's own constants. cells writes variants of the first cut
(tests/cases/first_cut.toml) into build/area_study/variants, draws every cell of each with layout/build.py,
three at a time, and prints the model's bounding box against the drawn one. The run fails when a fitted constant differs from the model's, or
when a cell's modelled area is off by more than 10 %. Both run when no mode is given.
"""

import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fosrail import area, design  # noqa: E402

STUDY = ROOT / "build" / "area_study"
FIRST = ROOT / "tests" / "cases" / "first_cut.toml"
CELLS = ("esd_detector", "stnmos_clamp", "rail_clamp")
WORKERS = 3
TIMEOUT_S = 600
TOLERANCE = 0.10
AIM = 0.05
# the gl divider's ratio R3 / (R2 + R3)
RATIO = 0.92


class StudyError(RuntimeError):
    pass


def kit_environment(folder):
    """The kit's environment for one KLayout run, with a temporary folder of its own, since the kit's PCell
    library writes its preprocessed modules under fixed names there."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR=str(folder))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = str(Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return env


def klayout(script, folder, **variables):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, env=kit_environment(folder / "tmp"), capture_output=True, text=True,
                            timeout=TIMEOUT_S, cwd=ROOT)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)}: {result.stderr.strip() or result.stdout.strip()}")
    return result


# PCell extents

MOS_PCELLS = ("pmosHV", "nmosHV", "nmos", "pmos")
MOS_LENGTHS = {"pmosHV": (0.4, 0.45, 0.545, 1.0), "nmosHV": (0.45, 0.545, 1.0), "nmos": (0.13, 0.45, 1.0),
               "pmos": (0.13, 0.45, 1.0)}
MOS_FINGERS = (1, 2, 5, 12)
MOS_FINGER_W = (0.5, 5.0, 30.0, 150.0)
# total widths over finger counts that do not divide on the grid, one rounding up and one down
MOS_OFF_GRID = ((100.0, 3), (100.0, 6))
RESISTOR_W = (0.5, 1.0, 2.0)
RESISTOR_L = (0.5, 20.0, 617.5)
CMIM_SIDES = (1.14, 5.0, 16.3, 36.46, 51.6)


def pcell_requests():
    requests = []
    for pcell in MOS_PCELLS:
        for l_um in MOS_LENGTHS[pcell]:
            sizes = [(fingers * finger, fingers) for fingers in MOS_FINGERS for finger in MOS_FINGER_W]
            for w_um, fingers in sizes + list(MOS_OFF_GRID):
                requests.append({"pcell": pcell, "params": {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "ng": fingers},
                                 "size": [w_um, l_um, fingers]})
    for pcell in area.RESISTOR_HEADS:
        for w_um in RESISTOR_W:
            for l_um in RESISTOR_L:
                requests.append({"pcell": pcell, "params": {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "b": 0,
                                                            "Calculate": "R"}, "size": [w_um, l_um]})
    for side in CMIM_SIDES:
        requests.append({"pcell": "cmim", "params": {"w": f"{side:g}u", "l": f"{side:g}u"}, "size": [side]})
    return requests


def spread(values):
    return min(values), max(values)


def fit_mos(answers):
    """Activ width = (2 END - BETWEEN) + fingers BETWEEN + fingers l, fitted over every MOS PCell."""
    rows, widths, heights = [], [], []
    for answer in answers:
        w_um, l_um, fingers = answer["size"]
        activ = max(answer["shapes"]["Activ"], key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        rows.append([1.0, fingers, fingers * l_um])
        widths.append(activ[2] - activ[0])
        heights.append(activ[3] - activ[1] - area.finger_height(design.Mos('', '', w_um, l_um, fingers)))
    (constant, between, per_length), *_ = np.linalg.lstsq(np.array(rows), np.array(widths), rcond=None)
    residual = np.abs(np.array(rows) @ [constant, between, per_length] - widths).max()
    return {"MOS_END": ((constant + between) / 2,) * 2, "MOS_BETWEEN": (between,) * 2,
            "MOS gate length factor": (per_length,) * 2, "MOS width residual": (residual,) * 2,
            "MOS height - finger width on the grid": spread(heights)}


def fit_resistors(answers):
    """The PCell draws the body along y from 0 to l, heads below and above it."""
    found = {}
    for answer in answers:
        w_um, l_um = answer["size"]
        left, bottom, right, top = answer["bbox"]
        body = answer["shapes"]["PolyRes"][0]
        heads = sorted(answer["shapes"]["Metal1"], key=lambda box: box[1])
        if len(heads) != 2 or abs(body[3] - body[1] - l_um) > 1e-3:
            raise StudyError(f"{answer['pcell']} at w = {w_um}, l = {l_um}: {len(heads)} heads, body {body}")
        lower, upper = heads
        figures = {"RESISTOR_END": (-bottom, top - l_um), "RESISTOR_SIDE": (-left, right - w_um),
                   "RESISTOR_HEAD_NARROWING": (w_um - (lower[2] - lower[0]), w_um - (upper[2] - upper[0])),
                   f"RESISTOR_HEADS {answer['pcell']} near": (-lower[3], upper[1] - l_um),
                   f"RESISTOR_HEADS {answer['pcell']} far": (-lower[1], upper[3] - l_um)}
        for name, values in figures.items():
            found.setdefault(name, []).extend(values)
    return {name: spread(values) for name, values in found.items()}


def fit_cmim(answers):
    sides = [answer["size"][0] for answer in answers]
    plates = [answer["shapes"]["Metal5"][0] for answer in answers]
    mims = [answer["shapes"]["MIM"][0] for answer in answers]
    slope, constant = np.polyfit(sides, [plate[2] - plate[0] for plate in plates], 1)
    outline = [answer["bbox"][2] - plate[2] for answer, plate in zip(answers, plates)]
    return {"CMIM_ENCLOSURE": (constant / 2,) * 2, "cmim plate per side": (slope,) * 2,
            "cmim MIM inset": spread([mim[0] - plate[0] for mim, plate in zip(mims, plates)]),
            "cmim outline past plate": spread(outline)}


def model_constants():
    constants = {name: getattr(area, name) for name in ("MOS_END", "MOS_BETWEEN", "RESISTOR_END", "RESISTOR_SIDE",
                                                        "RESISTOR_HEAD_NARROWING", "CMIM_ENCLOSURE")}
    for model, heads in area.RESISTOR_HEADS.items():
        for side, value in heads.items():
            constants[f"RESISTOR_HEADS {model} {side}"] = value
    constants.update({"MOS gate length factor": 1.0, "MOS width residual": 0.0,
                      "MOS height - finger width on the grid": 0.0, "cmim plate per side": 1.0,
                      "cmim MIM inset": area.CMIM_ENCLOSURE, "cmim outline past plate": 0.0})
    return constants


def pcells():
    folder = STUDY / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    requests = pcell_requests()
    (folder / "requests.json").write_text(json.dumps(requests))
    klayout(ROOT / "studies" / "pcell_extents.py", folder, requests=folder / "requests.json",
            out=folder / "answers.json")
    answers = json.loads((folder / "answers.json").read_text())
    measured = {
        **fit_mos([answer for answer in answers if answer["pcell"] in MOS_PCELLS]),
        **fit_resistors([answer for answer in answers if answer["pcell"] in area.RESISTOR_HEADS]),
        **fit_cmim([answer for answer in answers if answer["pcell"] == "cmim"]),
    }
    constants = model_constants()
    print(f"{len(answers)} PCells drawn: {', '.join(sorted({answer['pcell'] for answer in answers}))}\n")
    print("| constant | measured, least | measured, greatest | fosrail/area.py |")
    print("|---|---|---|---|")
    misses = []
    for name, (low, high) in measured.items():
        model = constants[name]
        print(f"| {name} | {low:.4f} | {high:.4f} | {model:g} |")
        if max(abs(low - model), abs(high - model)) > 1e-3:
            misses.append(name)
    if misses:
        print(f"\nmeasured extents differ from the model's: {', '.join(misses)}")
    return not misses


# cells of design variants

def mos(w_um, l_um, fingers):
    return {"w_um": w_um, "l_um": l_um, "fingers": fingers}


def divider(total_ohms):
    return {"R2": {"ohms": round(total_ohms * (1 - RATIO), 3)}, "R3": {"ohms": round(total_ohms * RATIO, 3)}}


def clamp(fingers):
    return {name: mos(300, 0.45, fingers) for name in ("Mtop", "Mbot")}


# Each variant changes some of the first cut's devices, over the ranges that the sizing searches (R1 and C up to
# the inputs' greatest). Mn1 has two fingers at least, because layout/esd_detector.py cannot contact the gate
# bar of a single 0.13 um finger.
VARIANTS = {
    "first_cut": {},
    "p040_least": {"Mp1": mos(20, 0.40, 2), "Mp2": mos(20, 0.40, 2)},
    "p040_greatest": {"Mp1": mos(300, 0.40, 12), "Mp2": mos(300, 0.40, 12)},
    "p040_fine": {"Mp1": mos(60, 0.40, 12), "Mp2": mos(40, 0.40, 8)},
    "p0545_tall": {"Mp1": mos(300, 0.545, 2), "Mp2": mos(100, 0.545, 4)},
    "p0545_least": {"Mp1": mos(20, 0.545, 4), "Mp2": mos(40, 0.545, 2)},
    "p_unequal": {"Mp1": mos(20, 0.545, 4), "Mp2": mos(300, 0.40, 10)},
    "p_mixed": {"Mp1": mos(160, 0.545, 6), "Mp2": mos(60, 0.40, 2)},
    "mn1_least": {"Mn1": mos(4, 0.13, 2)},
    "mn1_tall": {"Mn1": mos(30, 0.13, 2)},
    "mn1_greatest": {"Mn1": mos(30, 0.13, 6)},
    "r1_100k": {"R1": {"ohms": 100e3}},
    "r1_500k": {"R1": {"ohms": 500e3}},
    "r1_1meg": {"R1": {"ohms": 1e6}},
    "r1_2meg": {"R1": {"ohms": 2e6}},
    "r1_5meg": {"R1": {"ohms": 5e6}},
    "c_0p4": {"C": {"farads": 0.4e-12}},
    "c_1p0": {"C": {"farads": 1e-12}},
    "c_4p0": {"C": {"farads": 4e-12}},
    "c_6p0": {"C": {"farads": 6e-12}},
    "divider_51k": divider(51e3),
    "divider_60k": divider(60e3),
    "clamp_8": clamp(8),
    "clamp_12": clamp(12),
    "clamp_28": clamp(28),
    "clamp_40": clamp(40),
    "least": {"Mp1": mos(20, 0.40, 2), "Mp2": mos(20, 0.40, 2), "Mn1": mos(4, 0.13, 2), "R1": {"ohms": 100e3},
              "C": {"farads": 0.4e-12}, **divider(51e3), **clamp(8)},
    "greatest": {"Mp1": mos(300, 0.545, 10), "Mp2": mos(300, 0.545, 10), "Mn1": mos(30, 0.13, 6),
                 "R1": {"ohms": 2e6}, "C": {"farads": 4e-12}, **divider(60e3), **clamp(40)},
    "middle": {"Mp1": mos(120, 0.40, 4), "Mp2": mos(80, 0.545, 4), "R1": {"ohms": 750e3},
               "C": {"farads": 1.5e-12}, **clamp(16)},
}


def toml_value(value):
    return json.dumps(value) if isinstance(value, str) else repr(value)


def design_text(name, changes):
    data = tomllib.loads(FIRST.read_text())
    tables = {kind: data[kind] for kind in ("mos", "resistor", "capacitor")}
    for device, values in changes.items():
        kind = next((kind for kind, table in tables.items() if device in table), None)
        if kind is None:
            raise StudyError(f"variant {name}: the first cut has no device {device}")
        tables[kind][device] = {**tables[kind][device], **values}
    lines = [f"# variant {name} of studies/area_model.py, from {FIRST.relative_to(ROOT)}", "",
             f"block = {toml_value(data['block'])}", f"kit = {toml_value(data['kit'])}"]
    for kind, table in tables.items():
        for device, values in table.items():
            lines += ["", f"[{kind}.{device}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def describe(changes):
    parts = []
    for device, values in changes.items():
        if device == "Mbot":
            continue
        if "w_um" in values:
            parts.append(f"{device} {values['w_um']:g}/{values['l_um']:g} x{values['fingers']}")
        elif "ohms" in values:
            parts.append(f"{device} {values['ohms'] / 1e3:g}k")
        else:
            parts.append(f"{device} {values['farads'] * 1e12:g}p")
    return ", ".join(parts) or "none"


def drawn_outline(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def draw(folder, cell):
    out = folder / f"{cell}.gds"
    klayout(ROOT / "layout" / "build.py", folder / cell, cell=cell, design=folder / "rail_clamp.toml", out=out)
    return drawn_outline(out)


def cells(names):
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name in names:
            folder = STUDY / "variants" / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "rail_clamp.toml").write_text(design_text(name, VARIANTS[name]))
            for cell in CELLS:
                jobs[name, cell] = pool.submit(draw, folder, cell)

    print("| variant | changed | R1 l (um) | C side (um) |")
    print("|---|---|---|---|")
    for name in names:
        loaded = design.load(STUDY / "variants" / name / "rail_clamp.toml")
        print(f"| {name} | {describe(VARIANTS[name])} | {loaded.resistors['R1'].l_um:g} | "
              f"{loaded.capacitors['C'].side_um:g} |")

    print("\n| variant | cell | model w x h (um) | drawn w x h (um) | model (um2) | drawn (um2) | error (%) |")
    print("|---|---|---|---|---|---|---|")
    errors, failed = [], []
    for name in names:
        modelled = area.cells(design.load(STUDY / "variants" / name / "rail_clamp.toml"))
        for cell in CELLS:
            outline = modelled[cell]
            try:
                width, height = jobs[name, cell].result()
            except (StudyError, subprocess.TimeoutExpired) as error:
                failed.append((name, cell, str(error).splitlines()[-1]))
                print(f"| {name} | {cell} | {outline.width_um:.3f} x {outline.height_um:.3f} | not drawn | "
                      f"{outline.area_um2:.1f} | | |")
                continue
            error = 100 * (outline.area_um2 / (width * height) - 1)
            errors.append((abs(error), name, cell))
            print(f"| {name} | {cell} | {outline.width_um:.3f} x {outline.height_um:.3f} | {width:.3f} x {height:.3f} "
                  f"| {outline.area_um2:.1f} | {width * height:.1f} | {error:+.2f} |")

    print()
    for name, cell, message in failed:
        print(f"{name} {cell} was not drawn: {message}")
    worst = max(errors) if errors else (math.nan, "", "")
    print(f"{len(errors)} cells compared, largest error {worst[0]:.2f} % ({worst[1]} {worst[2]}), "
          f"{sum(error > AIM * 100 for error, *_ in errors)} beyond {AIM:.0%}, "
          f"{sum(error > TOLERANCE * 100 for error, *_ in errors)} beyond {TOLERANCE:.0%}")
    return not failed and all(error <= TOLERANCE * 100 for error, *_ in errors)


def main(arguments):
    modes = arguments or ["pcells", "cells"]
    unknown = set(modes) - {"pcells", "cells"}
    if unknown:
        sys.exit(f"unknown mode {', '.join(sorted(unknown))}; the modes are pcells and cells")
    passed = True
    try:
        if "pcells" in modes:
            passed &= pcells()
            print()
        if "cells" in modes:
            passed &= cells(list(VARIANTS))
    except StudyError as error:
        sys.exit(str(error))
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main(sys.argv[1:])
