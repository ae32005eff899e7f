"""Where the power-on reset's rising threshold comes from, corner by corner, and how much room the reference has.

The schematic netlist build/netlist/por.spice is run at the corners of signoff/por.limits.toml through
fosrail.spice, four ngspice runs at a time in folders under build/studies/por_budget. Copies of the netlist
with a 1 mV source in the reference core or at the comparator's input, or without the start-up device Ms1,
are written beside them. The figures of the last signoff run are read from build/signoff/por/spec.

build/venv/bin/python studies/por_budget.py
"""

import csv
import datetime
import hashlib
import json
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import design, spice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "por.spice"
LIMITS = ROOT / "signoff" / "por.limits.toml"
SIGNOFF = ROOT / "build" / "signoff" / "por" / "spec"
STUDY = ROOT / "build" / "studies" / "por_budget"
WORKERS = 4

TEMPERATURES = (-40, 0, 27, 60, 90, 125)
SEEDS = range(1, 21)
OFFSET_V = 1e-3
DIP_V = 2.2
DIP_END_US = 13

# The sweep starts below every falling threshold, where only the reset state exists, and its step is fine
# enough to resolve a 1 mV offset at the comparator's input as about 2.3 mV of VDD_H. Its deck sets vdd to
# the start, because a nodeset written for the corner's vdd sent the first point to a transient operating
# point in one of the copies.
SWEEP_START_V = 2.45
SWEEP_STOP_V = 2.95
SWEEP_STEP_V = 50e-6

RAMP_MS = 1.0
RAMP_END_MS = 1.2

NODESET = (".nodeset v(x1.p)={vdd-0.9} v(x1.g)=1.4 v(x1.e1)=0.65 v(x1.n2)=0.65 v(x1.e2)=0.6 "
           "v(x1.refbad)=0 v(x1.refok)={vdd}")
IDS_M3 = "@n.x1.xm3.nsg13_hv_pmos[ids]"
# An operating point from scratch stopped 0.46 mV short of VREF at the default reltol (tt, 60 C), so the
# operating points run tighter. The sweeps follow on from point to point and agree with tight runs to a
# microvolt, and a tight sweep lost convergence at the trip.
TIGHT = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
BRANCHES = ("i_vddh_ua", "i_divider_ua", "i_reference_ua", "i_comparator_ua", "i_rest_ua")


class StudyError(RuntimeError):
    pass


# corners and netlist values

def load_corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                                "res": entry["res"], "cap": entry["cap"], "hbt": entry.get("hbt", "typ")}
    return found


def library_lines(corner, mismatch=False):
    """The kit's .lib lines of one corner, as fosrail.spice.corner_lines gives them, with the bipolar models."""
    tail = "_mismatch" if mismatch else ""
    return [
        f".lib cornerMOShv.lib mos_{corner['process']}{tail}",
        f".lib cornerMOSlv.lib mos_{corner['process']}{tail}",
        f".lib cornerRES.lib res_{corner['res']}{tail}",
        f".lib cornerCAP.lib cap_{corner['cap']}{tail}",
        f".lib cornerDIO.lib dio_{spice.DIODE_CORNERS[corner['process']]}",
        f".lib cornerHBT.lib hbt_{corner['hbt']}{tail}",
    ]


def divider_ratio(text):
    """k = Rbot / (Rhys + Rtop + Rbot) of the drawn rhigh values."""
    ohms = {}
    for name in ("Rhys", "Rtop", "Rbot"):
        match = re.search(rf"^X{name} \S+ \S+ \S+ rhigh w=(\S+) l=(\S+) ", text, re.M)
        if not match:
            raise StudyError(f"{NETLIST} has no rhigh line for {name}")
        width, length = (float(value) * 1e6 for value in match.groups())
        ohms[name] = design.resistor_ohms("rhigh", width, length)
    return ohms["Rbot"] / sum(ohms.values()), ohms


# netlist copies

def replace_line(text, old, new):
    pattern = re.compile(rf"^{re.escape(old)}.*$", re.M)
    lines = pattern.findall(text)
    if len(lines) != 1:
        raise StudyError(f"{NETLIST} has {len(lines)} lines starting {old!r}, not one")
    return pattern.sub(lambda match: new(match.group(0)), text)


def netlist_copies(folder):
    text = NETLIST.read_text()
    copies = {"base": text}

    # M2's source raised 1 mV above n2, as if M2's threshold were 1 mV higher
    copies["core"] = replace_line(text, "XM2 p g n2 VSS",
                                  lambda line: line.replace("XM2 p g n2 VSS", "XM2 p g n2off VSS")
                                  + f"\nVoffcore n2off n2 {OFFSET_V:g}")

    # Ma's gate 1 mV above vdiv
    copies["comparator"] = replace_line(text, "XMa na vdiv tail",
                                        lambda line: line.replace("XMa na vdiv tail", "XMa na vdivoff tail")
                                        + f"\nVoffcomp vdivoff vdiv {OFFSET_V:g}")

    copies["no_startup"] = replace_line(text, "XMs1 ", lambda line: "* Ms1 left out")

    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, body in copies.items():
        paths[name] = folder / f"por_{name}.spice"
        paths[name].write_text(body)
    return paths


# decks

def deck(title, corner, netlist, vdd, source, control, temp=None, seed=None, nodeset=True, tight=False):
    lines = [f"* {title}", *library_lines(corner, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f".include {netlist}",
        f".temp {corner['temp'] if temp is None else temp:g}",
        f".param vdd={vdd:g}",
        f"Vvddh VDDH 0 {source}",
        "X1 VDDH 0 RESET_N por",
        # with uic, ngspice starts the transient from the nodeset, so a ramp from 0 V must go without it
        NODESET if nodeset else "",
        # itl2 lets the sweep's Newton iterations cross the comparator's snap at the trip, where the default
        # of 50 fell back to a transient operating point in some mismatch samples
        ".option gmin=1e-15 itl1=2000 itl2=1000" + (f" {TIGHT}" if tight else ""),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


OP_CONTROL = [
    "op",
    "let vref_v = v(x1.vref)",
    f"let ids_m3_na = {IDS_M3} * 1e9",
    'echo "vref_v = $&vref_v"',
    'echo "ids_m3_na = $&ids_m3_na"',
]

SWEEP_CONTROL = OP_CONTROL + [
    f"dc vvddh {SWEEP_START_V:g} {SWEEP_STOP_V:g} {SWEEP_STEP_V:g}",
    "write sweep.raw v(vddh) v(x1.lowv) v(x1.vref) v(x1.vdiv)",
]


def ramp_control():
    return [
        f"tran 0.2u {RAMP_END_MS:g}m 0 1u uic",
        "write ramp.raw v(vddh) v(x1.vref) v(x1.refbad) v(x1.ok) v(reset_n)",
    ]


def dip_control(hold_end_us):
    return [
        f"save v(vddh) v(x1.vref) v(x1.vdiv) v(x1.lowv) {IDS_M3}",
        f"tran 0.05u {hold_end_us:g}u",
        f"meas tran vref_v find v(x1.vref) at={hold_end_us:g}u",
        f"meas tran ids_m3 find {IDS_M3} at={hold_end_us:g}u",
        f"meas tran vddh_v find v(vddh) at={hold_end_us:g}u",
        f"meas tran vdiv_v find v(x1.vdiv) at={hold_end_us:g}u",
        f"meas tran lowv_v find v(x1.lowv) at={hold_end_us:g}u",
        "let ids_m3_na = ids_m3 * 1e9",
        'echo "ids_m3_na = $&ids_m3_na"',
    ]


# runs

def job_list(corners, netlists):
    jobs = []
    for name, corner in corners.items():
        for variant in ("base", "core", "comparator"):
            jobs.append(("sweep", (name, variant), deck(f"por rising trip at {name}, {variant}", corner,
                                                        netlists[variant], SWEEP_START_V, "{vdd}",
                                                        SWEEP_CONTROL)))
        jobs.append(("op", (name, "core"), deck(f"por at {name}, core offset", corner, netlists["core"],
                                                corner["vdd"], "{vdd}", OP_CONTROL, tight=True)))
        for variant in ("base", "no_startup"):
            source = f"pwl(0 0 {RAMP_MS:g}m {{vdd}} {RAMP_END_MS:g}m {{vdd}})"
            jobs.append(("ramp", (name, variant), deck(f"por ramp at {name}, {variant}", corner, netlists[variant],
                                                       corner["vdd"], source, ramp_control(), nodeset=False)))
    tt = corners["tt"]
    for seed in SEEDS:
        jobs.append(("sweep", ("seed", seed), deck(f"por rising trip at tt, mismatch seed {seed}", tt,
                                                   netlists["base"], SWEEP_START_V, "{vdd}", SWEEP_CONTROL,
                                                   seed=seed)))
        jobs.append(("op", ("seed", seed), deck(f"por at tt, mismatch seed {seed}", tt, netlists["base"],
                                                tt["vdd"], "{vdd}", OP_CONTROL, seed=seed, tight=True)))
    for name, corner in corners.items():
        source = f"pwl(0 {{vdd}} 2u {{vdd}} 3u {DIP_V:g} {DIP_END_US}u {DIP_V:g})"
        jobs.append(("dip", (name, "tran"), deck(f"por dip to {DIP_V:g} V at {name}", corner, netlists["base"],
                                                 corner["vdd"], source, dip_control(DIP_END_US))))
        jobs.append(("op", (name, "dip"), deck(f"por at {DIP_V:g} V, {name}", corner, netlists["base"], DIP_V,
                                               "{vdd}", OP_CONTROL, tight=True)))
        for temp in TEMPERATURES:
            jobs.append(("op", (name, temp), deck(f"por at {name}, {temp} C", corner, netlists["base"],
                                                  corner["vdd"], "{vdd}", OP_CONTROL, temp=temp, tight=True)))
    return jobs


def folder_name(kind, key):
    return re.sub(r"\W+", "_", f"{kind}_{key[0]}_{key[1]}").strip("_")


def one(job):
    kind, key, text = job
    folder = STUDY / "runs" / folder_name(kind, key)
    if kind == "ramp":
        spice.execute(text, folder, timeout=180.0)
        return kind, key, read_ramp(folder / "ramp.raw")

    figures = spice.run(text, folder, ("vref_v", "ids_m3_na"), timeout=180.0)
    if kind == "sweep":
        figures.update(read_sweep(folder / "sweep.raw"))
    return kind, key, figures


# reading vectors

def rising(x, y, level, start=0):
    """x where y first rises through level at or after index start, by linear interpolation, else None."""
    above = y >= level
    found = np.nonzero(~above[start:-1] & above[start + 1:])[0] + start
    if found.size == 0:
        return None
    index = found[0]
    return float(np.interp(level, y[index:index + 2], x[index:index + 2]))


def last_rising(x, y, level, start=0):
    """x where y last rises through level after index start, if y ends above it, else None."""
    above = y >= level
    found = np.nonzero(~above[start:-1] & above[start + 1:])[0] + start
    if found.size == 0 or not above[-1]:
        return None
    index = found[-1]
    return float(np.interp(level, y[index:index + 2], x[index:index + 2]))


def read_sweep(path):
    """The rising trip of a DC sweep: the VDD_H where lowv falls through half of VDD_H, with the divider's ratio,
    VREF and vdiv taken at the last point before it."""
    vectors, _ = spice.read_raw(path, ("v(vddh)", "v(x1.lowv)", "v(x1.vref)", "v(x1.vdiv)"), None)
    vddh, lowv, vref, vdiv = (vectors[name] for name in ("v(vddh)", "v(x1.lowv)", "v(x1.vref)", "v(x1.vdiv)"))
    margin = lowv - vddh / 2
    good = np.nonzero(margin < 0)[0]
    if good.size == 0:
        raise StudyError(f"{path}: lowv never falls below half of VDD_H")
    index = good[0] - 1
    if index < 0:
        raise StudyError(f"{path}: the sweep starts with lowv already low")
    trip = float(np.interp(0.0, [margin[index + 1], margin[index]], [vddh[index + 1], vddh[index]]))
    ratio = float(vdiv[index] / vddh[index])
    return {"trip_v": trip, "ratio": ratio, "vref_trip_v": float(vref[index]),
            "offset_comparator_v": ratio * trip - float(vref[index])}


def read_ramp(path):
    names = ("v(vddh)", "v(x1.vref)", "v(x1.refbad)", "v(x1.ok)", "v(reset_n)")
    vectors, _ = spice.read_raw(path, ("time",) + names, None)
    time = vectors["time"]
    vddh, vref, refbad, ok, reset = (vectors[name] for name in names)
    start = int(np.searchsorted(vddh, 0.5))

    # below 1 V the logic is not yet driven, as in por_ramp, where RESET_N is judged from 1 V up
    logic = int(np.searchsorted(vddh, 1.0))
    final = float(vref[-1])
    at_ramp_end = float(np.interp(RAMP_MS * 1e-3, time, vref))
    # the start-up stops for good where refbad last falls under half of VDD_H
    refbad_time = last_rising(time, vddh / 2 - refbad, 0.0, start)
    vref_time = rising(time, vref, 0.95 * final, start)
    ok_time = last_rising(time, ok - vddh / 2, 0.0, logic)
    release_time = last_rising(time, reset - vddh / 2, 0.0, logic)

    def vddh_at(moment):
        return None if moment is None else float(np.interp(moment, time, vddh))

    return {"vref_ramp_end_v": at_ramp_end, "vref_final_v": final, "refbad_vddh_v": vddh_at(refbad_time),
            "vref95_vddh_v": vddh_at(vref_time), "ok_vddh_v": vddh_at(ok_time),
            "release_vddh_v": vddh_at(release_time)}


# signoff figures

def signoff_values():
    rows = {}
    with open(SIGNOFF / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return rows


def signoff_currents(corners):
    found = {}
    for name in corners:
        log = (SIGNOFF / "por_iq" / name / "run.log").read_text()
        figures = {}
        for branch in BRANCHES:
            match = re.search(rf"^{branch}\s*=\s*(\S+)\s*$", log, re.M)
            if not match:
                raise StudyError(f"the por_iq log of {name} prints no {branch}")
            figures[branch] = float(match.group(1))
        found[name] = figures
    return found


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def signed(value, digits=1):
    return "none" if value is None else f"{value:+.{digits}f}"


def report(corners, results, ratio, ohms, values, currents):
    sweeps = {key: figures for (kind, key), figures in results.items() if kind == "sweep"}
    ramps = {key: figures for (kind, key), figures in results.items() if kind == "ramp"}
    ops = {key: figures for (kind, key), figures in results.items() if kind == "op"}
    dips = {key: figures for (kind, key), figures in results.items() if kind == "dip"}
    out = []

    # VREF against temperature
    rows = []
    for name, corner in corners.items():
        vrefs = [ops[(name, temp)]["vref_v"] for temp in TEMPERATURES]
        own = ops[(name, int(corner["temp"]))]
        rows.append([name, f"{corner['process']}/{corner['res']}/{corner['cap']}/{corner['hbt']}",
                     f"{corner['vdd']:g}", *(f"{value * 1e3:.1f}" for value in vrefs),
                     f"{(max(vrefs) - min(vrefs)) * 1e3:.1f}", f"{corner['temp']:g}", f"{own['ids_m3_na']:.1f}"])
    out.append("## VREF against temperature\n")
    out.append(table(["corner", "process/res/cap/hbt", "VDD_H (V)", *(f"{temp} C (mV)" for temp in TEMPERATURES),
                      "spread (mV)", "own temp (C)", "ids M3 (nA)"], rows))

    # trip budget
    tt = ops[("tt", 27)]["vref_v"]
    out.append(f"\n## Rising threshold budget\n\nk = Rbot / (Rhys + Rtop + Rbot) = {ohms['Rbot'] / 1e6:.3f} / "
               f"({ohms['Rhys'] / 1e6:.3f} + {ohms['Rtop'] / 1e6:.3f} + {ohms['Rbot'] / 1e6:.3f}) MOhm = "
               f"{ratio:.5f}, 1/k = {1 / ratio:.4f}; VREF at tt, 27 C = {tt * 1e3:.2f} mV\n")
    seeds = [sweeps[("seed", seed)] for seed in SEEDS]
    mean_ratio = statistics.mean(seed["ratio"] for seed in seeds)
    ratio_sigma = statistics.stdev(seed["ratio"] for seed in seeds) / mean_ratio
    comparator_sigma = statistics.stdev(seed["offset_comparator_v"] for seed in seeds)
    rows = []
    for name, corner in corners.items():
        base, core, comparator = (sweeps[(name, variant)] for variant in ("base", "core", "comparator"))
        vref = ops[(name, int(corner["temp"]))]["vref_v"]
        slope = corner["vdd"] / RAMP_MS
        delay = values["release_delay"][name]
        ramp = ramps[(name, "base")]
        rows.append([
            name,
            signed((base["ratio"] / ratio - 1) * base["trip_v"] * 1e3, 2),
            number(ratio_sigma * base["trip_v"] * 1e3),
            signed((vref - tt) / ratio * 1e3),
            signed((ops[(name, "core")]["vref_v"] - vref) * 1e3 / (OFFSET_V * 1e3), 2),
            signed((core["trip_v"] - base["trip_v"]) * 1e3 / (OFFSET_V * 1e3)),
            signed((comparator["trip_v"] - base["trip_v"]) * 1e3 / (OFFSET_V * 1e3), 2),
            f"{slope:.2f} x {delay:.2f} = {slope * delay:.1f}",
            f"{base['trip_v']:.4f}",
            number(None if ramp["ok_vddh_v"] is None else (ramp["ok_vddh_v"] - base["trip_v"]) * 1e3),
            number(ramp["release_vddh_v"], 4),
            f"{values['rising_threshold'][name]:.4f}",
        ])
    out.append(table(["corner", "(a) k against drawn (mV)", "(a) k mismatch 1 sigma (mV)", "(b) VREF (mV)",
                      "(c) dVREF per mV", "(c) trip per mV (mV)", "(d) trip per mV (mV)",
                      "(e) mV/us x us = mV", "DC trip (V)", "ok lag on ramp (mV)", "ramp release (V)",
                      "signoff rising (V)"], rows))

    # mismatch
    samples = [values["rising_threshold_mismatch"][f"tt sample {seed}"] for seed in SEEDS]
    vrefs = [seed["vref_trip_v"] for seed in seeds]
    trips = [seed["trip_v"] for seed in seeds]
    op_vrefs = [ops[("seed", seed)]["vref_v"] for seed in SEEDS]
    rows = [
        ["signoff rising threshold (V)", *summary(samples, 4)],
        ["DC trip, same seeds (V)", *summary(trips, 4)],
        ["VREF at 3.3 V (mV)", *summary([value * 1e3 for value in op_vrefs], 2)],
        ["VREF at 3.3 V / k (mV)", *summary([value * 1e3 / ratio for value in op_vrefs], 1)],
        ["VREF at the trip / k (mV)", *summary([value * 1e3 / ratio for value in vrefs], 1)],
        ["k (ppm of its mean)", *summary([(seed["ratio"] / mean_ratio - 1) * 1e6 for seed in seeds], 0)],
        ["comparator offset (mV)", *summary([seed["offset_comparator_v"] * 1e3 for seed in seeds], 2)],
    ]
    out.append("\n## Mismatch at tt, 20 seeds\n")
    out.append(table(["figure", "mean", "sigma", "least", "greatest"], rows))
    correlation = float(np.corrcoef(samples, trips)[0, 1])
    shift = statistics.mean(sample - trip for sample, trip in zip(samples, trips))
    reference_share = statistics.stdev(vrefs) / ratio
    out.append(f"\nsigma(VREF at 3.3 V)/k = {statistics.stdev(op_vrefs) / ratio * 1e3:.1f} mV against the signoff "
               f"threshold's sigma of {statistics.stdev(samples) * 1e3:.1f} mV. Split of the DC trip's sigma "
               f"({statistics.stdev(trips) * 1e3:.1f} mV): reference {reference_share * 1e3:.1f} mV, divider "
               f"{ratio_sigma * statistics.mean(trips) * 1e3:.1f} mV, comparator "
               f"{comparator_sigma / ratio * 1e3:.1f} mV. Signoff sample against DC trip of the same seed: "
               f"correlation {correlation:.3f}, mean difference {shift * 1e3:.1f} mV.")

    # quiescent current
    rows = []
    for name in corners:
        figures = currents[name]
        branches = sum(figures[branch] for branch in BRANCHES[1:])
        rows.append([name, *(f"{figures[branch]:.4f}" for branch in BRANCHES[1:]), f"{branches:.4f}",
                     f"{figures['i_vddh_ua']:.4f}", signed((branches - figures["i_vddh_ua"]) * 1e3, 2)])
    out.append("\n## Quiescent current by branch (signoff por_iq)\n")
    out.append(table(["corner", "divider (uA)", "reference (uA)", "comparator (uA)", "rest (uA)",
                      "sum (uA)", "i_vddh (uA)", "sum - total (nA)"], rows))

    # dip
    rows = []
    for name, corner in corners.items():
        op, tran = ops[(name, "dip")], dips[(name, "tran")]
        own = ops[(name, int(corner["temp"]))]
        rows.append([name, f"{own['vref_v'] * 1e3:.1f}", f"{op['vref_v'] * 1e3:.1f}", f"{tran['vref_v'] * 1e3:.1f}",
                     f"{own['ids_m3_na']:.1f}", f"{op['ids_m3_na']:.1f}", f"{tran['ids_m3_na']:.1f}",
                     f"{(tran['vref_v'] - tran['vdiv_v']) * 1e3:.1f}", f"{tran['lowv_v']:.2f}"])
    out.append(f"\n## Reference at the dip's bottom, VDD_H = {DIP_V:g} V\n")
    out.append(table(["corner", "VREF at vdd (mV)", "VREF op (mV)", "VREF after 10 us (mV)", "ids M3 at vdd (nA)",
                      "ids M3 op (nA)", "ids M3 after 10 us (nA)", "VREF - vdiv after 10 us (mV)",
                      "lowv after 10 us (V)"], rows))

    # start-up
    rows = []
    for name in corners:
        with_startup, without = ramps[(name, "base")], ramps[(name, "no_startup")]
        rows.append([name, f"{with_startup['vref_ramp_end_v'] * 1e3:.1f}", f"{without['vref_ramp_end_v'] * 1e3:.1f}",
                     number(with_startup["refbad_vddh_v"], 3), number(with_startup["vref95_vddh_v"], 3),
                     release(with_startup["release_vddh_v"]), release(without["release_vddh_v"])])
    out.append(f"\n## Start-up on a {RAMP_MS:g} ms ramp from 0 V\n")
    out.append(table(["corner", "VREF at 1 ms with Ms1 (mV)", "without Ms1 (mV)", "VDD_H where refbad last falls under VDD_H/2 (V)",
                      "VDD_H at 95 % VREF (V)", "release with Ms1 (V)", "release without Ms1 (V)"], rows))
    return "\n".join(out)


def release(value):
    return "never" if value is None else f"{value:.4f}"


def summary(items, digits):
    # adding 0.0 turns the -0.0 of a mean that rounds to zero into 0.0
    values = (statistics.mean(items), statistics.stdev(items), min(items), max(items))
    return [f"{round(value, digits) + 0.0:.{digits}f}" for value in values]


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def main():
    corners = load_corners()
    text = NETLIST.read_text()
    netlist_digest = hashlib.sha256(text.encode()).hexdigest()
    ratio, ohms = divider_ratio(text)

    # the netlist is regenerated by firstcut, so the signoff figures must be of this very netlist
    signoff_inputs = json.loads((SIGNOFF.parent / "report.json").read_text())["inputs"]
    if signoff_inputs.get("build/netlist/por.spice") != netlist_digest:
        raise StudyError(f"the signoff run in {SIGNOFF.parent} is not of the present {NETLIST}")
    values = signoff_values()
    currents = signoff_currents(corners)
    netlists = netlist_copies(STUDY / "netlists")

    # the long transients and sweeps go first, so the short operating points fill in at the end
    jobs = job_list(corners, netlists)
    order = {"ramp": 0, "sweep": 1, "dip": 2, "op": 3}
    jobs.sort(key=lambda job: order[job[0]])
    with ThreadPoolExecutor(WORKERS) as pool:
        finished = list(pool.map(one, jobs))
    results = {}
    for kind, key, figures in finished:
        results[(kind, key)] = figures

    if digest(NETLIST) != netlist_digest:
        raise StudyError(f"{NETLIST} changed while the study ran")

    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True, check=True).stdout.strip()
    print(f"# POR budget, {commit}, {datetime.date.today().isoformat()}\n\nNetlist sha256 {netlist_digest[:16]}, "
          f"the same as the signoff run's.\n")
    print(report(corners, results, ratio, ohms, values, currents))


if __name__ == "__main__":
    main()
