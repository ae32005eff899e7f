"""The block's datasheet, rendered from one sign-off run.

Every figure of the limits' rows and the verdict come from report.json and values.csv of the same run, which
must agree with each other. The plots and the supply-ramp table come from runs that the generator makes itself
on the netlists that this run extracted, so they show the same layout. The pins come from the committed LEF, the
layout picture from the built GDS and the wiring from `make wiring` of the run.
"""

import csv
import datetime
import json
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import benches, corners, design, spice, worst
from . import lef as lef_file

# a figure of report.json and its value in values.csv agree to this share
AGREE = 1e-6
RAMPS = (("1 ms", 1e-3), ("100 us", 1e-4), ("10 us", 1e-5), ("1 us", 1e-6))
POWER_ON_LIMIT_ROW = "power_on_current"
SUPPLIES = {"VDDH": "vdd", "VDDL": "vddl"}
TIMEOUT_S = 900.0
IMAGES = "datasheet"


class DatasheetError(RuntimeError):
    pass


# the sign-off run

@dataclass
class Value:
    row: str
    corner: str
    sample: int
    value: float
    unit: str


@dataclass
class Run:
    name: str
    verdict: str
    not_run: list
    figures: dict
    spec_items: list
    values: list
    date: str
    commit: str

    @property
    def verdict_line(self):
        line = f"SIGNOFF {self.verdict} {self.name}"
        return line + (f" (not run: {', '.join(self.not_run)})" if self.not_run else "")


def _where(text):
    """(corner, sample) of a values.csv 'where': 'tt', 'tt temp=27' or 'tt temp=27 sample 4'."""
    words = text.split()
    if not words:
        raise DatasheetError("an empty 'where'")
    sample = 0
    if "sample" in words:
        at = words.index("sample")
        try:
            sample = int(words[at + 1])
        except (IndexError, ValueError):
            raise DatasheetError(f"'{text}' names no sample number") from None
    return words[0], sample


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; signoff's spec check writes it")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise DatasheetError(f"{path}:{number}: the line is cut or has too many fields")
            if line["row"] == "area":
                corner, sample = "", 0
            else:
                corner, sample = _where(line["where"])
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {line['value']!r} is not finite")
            found.append(Value(line["row"], corner, sample, value, line["unit"]))
    if not found:
        raise DatasheetError(f"{path} holds no value")
    return found


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; signoff run writes it")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = [(item["name"], item["status"], item["text"]) for item in spec["items"]]
        figures = {key: float(value) for key, value in report["figures"].items()}
        verdict, name = str(report["verdict"]), str(report["name"])
        not_run = list(report.get("not_run") or [])
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is cut or garbled ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} lacks its verdict, figures or spec items ({error})") from None
    return verdict, name, not_run, figures, items


def read_commit(report):
    """The commit that `make signoff` recorded beside the run's folder (git describe --always --dirty)."""
    path = Path(report).parent.with_suffix(".commit")
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the run's commit is unknown; make signoff writes it")
    if path.stat().st_mtime < Path(report).stat().st_mtime:
        raise DatasheetError(f"{path} is older than {report}, so it names another run")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise DatasheetError(f"{path} holds {commit!r}, which is no commit")
    return commit.replace("-dirty", " with uncommitted changes")


def read_run(report, values):
    """The run, failing where report.json and values.csv disagree on a figure of a row."""
    verdict, name, not_run, figures, items = read_report(report)
    rows = read_values(values)
    by_row = {}
    for value in rows:
        by_row.setdefault(value.row, []).append(value)
    reported = {key[len("spec."):]: figure for key, figure in figures.items() if key.startswith("spec.")}
    for row, figure in reported.items():
        if row not in by_row:
            raise DatasheetError(f"report.json has {row} = {figure:g}, which values.csv lacks")
        if not any(math.isclose(value.value, figure, rel_tol=AGREE) for value in by_row[row]):
            raise DatasheetError(f"report.json has {row} = {figure:g}, which no value of it in values.csv equals")
    unreported = sorted(set(by_row) - set(reported))
    if unreported:
        raise DatasheetError(f"values.csv has {', '.join(unreported)}, which report.json does not report")
    date = datetime.datetime.fromtimestamp(Path(report).stat().st_mtime, datetime.timezone.utc)
    return Run(name, verdict, not_run, figures, items, rows, date.strftime("%Y-%m-%d %H:%M UTC"),
               read_commit(report))


# the rows of the specification

@dataclass
class RowResult:
    name: str
    about: str
    unit: str
    low: float
    high: float
    stretch: bool
    samples: int
    by_corner: dict = field(default_factory=dict)
    sampled: list = field(default_factory=list)
    worst_corner: str = ""
    worst_value: float = math.nan
    margin_pct: float = math.nan
    status: str = "not measured"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return ", ".join(parts)


def margins(value, low, high):
    """The least margin of value inside its limits, as a fraction of the limit."""
    found = []
    if low is not None:
        found.append(worst.margin(value, "min", low))
    if high is not None:
        found.append(worst.margin(value, "max", high))
    if not found:
        raise DatasheetError("a row with neither a min nor a max")
    return min(found)


def judge(limits, values):
    """A RowResult for every [[spec]] row of the limits file, in its order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits {limits} ({error})") from None
    return judge_table(table, values)


def judge_table(table, values):
    """A RowResult for every [[spec]] row of a limits table already read, in its order."""
    results = []
    for entry in table.get("spec", []):
        row = RowResult(entry["name"], entry.get("about", entry["name"]), entry.get("unit", ""), entry.get("min"),
                        entry.get("max"), bool(entry.get("stretch", False)), int(entry.get("samples", 0)))
        mine = [value for value in values if value.row == row.name]
        if mine:
            if row.samples:
                row.sampled = [value.value for value in mine if value.sample]
                picked = {f"sample {value.sample}": value.value for value in mine if value.sample}
            else:
                row.by_corner = {value.corner or "block": value.value for value in mine if not value.sample}
                picked = row.by_corner
            if not picked:
                results.append(row)
                continue
            # the worst is the least margin, which worst.worst picks as the least of the margins
            spare = {where: margins(value, row.low, row.high) for where, value in picked.items()}
            row.worst_corner, least = worst.worst(spare, "min")
            row.worst_value, row.margin_pct = picked[row.worst_corner], least * 100
            row.status = "met" if least >= 0 else "missed"
        results.append(row)
    return results


def sign_off_status(run, rows):
    """Marks every binding row that sign-off did not pass, whatever its figures, and returns {row: status}.
    Sign-off only notes the stretch rows, which keep their own judgement."""
    judged = {name: status for name, status, _ in run.spec_items}
    for row in rows:
        if row.status == "met" and row.name in judged and judged[row.name] != "pass":
            row.status = f"{judged[row.name]} in sign-off"
    return {row.name: row.status for row in rows}


# runs of the generator

@dataclass
class Waves:
    name: str
    corner: str
    vectors: dict


def ramp_deck(text, ramp_s):
    """The power-on bench with both supplies ramped in ramp_s; 1 ms is the bench itself."""
    if ramp_s == 1e-3:
        return text
    swapped, count = re.subn(r"pwl\(0 0 1m (\{vddl?\})\)", lambda match: f"pwl(0 0 {ramp_s:g} {match.group(1)})", text)
    if count != 2:
        raise DatasheetError(f"the power-on bench has {count} supplies ramped in 1 ms, not two")
    swapped, count = re.subn(r"^tran 1n 1\.5m 0 1u$", f"tran {ramp_s / 1e6:g} {1.5 * ramp_s:g} 0 {ramp_s / 1e3:g}",
                             swapped, flags=re.M)
    if count != 1:
        raise DatasheetError("the power-on bench's tran line is not 'tran 1n 1.5m 0 1u'")
    return swapped


def _figures_only(text, writes):
    """The deck's .control block cut to its run and the trigger figures, with a raw file of writes."""
    from . import model_bench

    try:
        return model_bench.trigger_only(text, ["write waves.raw " + " ".join(writes)] if writes else [])
    except model_bench.ModelBenchError as error:
        raise DatasheetError(str(error)) from None


def run_all(bench_dir, netlists, listed, weakest, folder, jobs=8):
    """The plotted runs and the supply-ramp table's runs, one thread each: ({name: Waves}, {(ramp, corner):
    figures or SpiceError})."""
    folder = Path(folder)
    tasks = []
    ramp_text = benches.read(Path(bench_dir) / "power_on.spice")
    for label, ramp in RAMPS:
        for corner in listed.values():
            writes = ("v(VDDH)", "v(VDDL)", "v(trigf_clamp)", "itrig_ua") if (label, corner.name) == ("1 ms", "tt") \
                else ()
            deck = _figures_only(ramp_deck(benches.deck(ramp_text, netlists, benches.Point(corner)), ramp), writes)
            tasks.append((("ramp", label, corner.name), deck, ("itrig_max_ua", "v_trig_max_mv"), bool(writes)))
    esd = benches.read(Path(bench_dir) / "esd_ramp.spice")
    for name in dict.fromkeys(("tt", weakest)):
        deck = _figures_only(benches.deck(esd, netlists, benches.Point(listed[name])), ("itrig_ma",))
        tasks.append((("esd_ramp", name), deck, ("itrig_peak_ma",), True))
    bounce = benches.read(Path(bench_dir) / "bounce.spice")
    deck = _figures_only(benches.deck(bounce, netlists, benches.Point(listed["tt"])), ("itrig_ua", "v(VDDH)"))
    tasks.append((("bounce", "tt"), deck, ("itrig_max_ua",), True))

    def one(task):
        key, deck, figures, waves = task
        where = folder / "_".join(part.replace(" ", "") for part in key)
        try:
            found = spice.run(deck, where, figures, TIMEOUT_S)
            if waves:
                names = [line.split()[2:] for line in deck.splitlines() if line.startswith("write waves.raw")][0]
                found = dict(found, _waves=read_waves(where / "waves.raw", names))
            return key, found
        except spice.SpiceError as error:
            return key, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks))


def read_waves(path, names):
    """{name: vector} of names and time from a raw file, where ngspice may have written a current as i(name)."""
    data = Path(path).read_bytes() if Path(path).is_file() else b""
    header = data[:data.find(b"\nBinary:\n")].decode("ascii", errors="replace")
    listed = [line.split()[1].lower() for line in header.split("Variables:")[-1].splitlines() if line.strip()]
    actual = {}
    for name in ["time", *names]:
        key = name.lower()
        choices = [key, f"i({key})", f"v({key})"]
        found = next((choice for choice in choices if choice in listed), None)
        if found is None:
            raise spice.SpiceError(f"{path} has no vector {name}")
        actual[name.lower()] = found
    vectors, _ = spice.read_raw(path, list(actual.values()), None)
    return {name: vectors[found] for name, found in actual.items()}


def ramp_table(results, listed):
    """{(ramp label, corner): (held current uA, free TRIG mV)}; a failed run fails the datasheet."""
    table = {}
    for label, _ in RAMPS:
        for corner in listed:
            found = results.get(("ramp", label, corner))
            if not isinstance(found, dict):
                raise DatasheetError(f"the power-on run ramped in {label} at {corner} failed: {found}")
            table[(label, corner)] = (found["itrig_max_ua"], found["v_trig_max_mv"])
    return table


def fastest_ramp(table, listed, limit):
    """The fastest ramp whose held current stays under limit at every corner, and every slower one too."""
    fastest = None
    for label, _ in RAMPS:
        if all(table[(label, corner)][0] < limit for corner in listed):
            fastest = label
        else:
            break
    return fastest


# plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot(results, weakest, folder):
    """The three plots, and the ESD ramp's plotted peak at tt (mA) for the test that holds it to the run."""
    plt = _pyplot()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plotted = {}

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=110)
    for name in dict.fromkeys(("tt", weakest)):
        found = results.get(("esd_ramp", name))
        if not isinstance(found, dict):
            raise DatasheetError(f"the ESD ramp at {name} failed: {found}")
        time_ns, current = found["_waves"]["time"] * 1e9, found["_waves"]["itrig_ma"]
        axes.plot(time_ns, current, label=name + (" (weakest)" if name == weakest and name != "tt" else ""))
        plotted[f"esd_ramp_peak_{name}"] = float(np.max(current[time_ns <= 10.0]))
    axes.axhline(10.0, color="grey", linestyle=":", linewidth=1, label="10 mA")
    axes.set_xscale("log")
    axes.set_xlim(0.1, 2e4)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("trigger current (mA)")
    axes.set_title("ESD ramp, 0 to 7 V in 10 ns, TRIG held at 0.7 V")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "esd_ramp.png")
    plt.close(figure)

    found = results.get(("bounce", "tt"))
    if not isinstance(found, dict):
        raise DatasheetError(f"the bounce at tt failed: {found}")
    time_ns = found["_waves"]["time"] * 1e9
    window = (time_ns > 95) & (time_ns < 110)
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=110)
    axes.plot(time_ns[window], found["_waves"]["itrig_ua"][window], color="C0")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("held trigger current (uA)", color="C0")
    other = axes.twinx()
    other.plot(time_ns[window], found["_waves"]["v(vddh)"][window], color="C1")
    other.set_ylabel("VDDH (V)", color="C1")
    axes.set_title("Bounce, 330 mV in 1 ns on VDDH at tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "bounce.png")
    plt.close(figure)
    plotted["bounce_peak_tt"] = float(np.max(found["_waves"]["itrig_ua"]))

    found = results.get(("ramp", "1 ms", "tt"))
    waves = found["_waves"]
    time_us = waves["time"] * 1e6
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=110)
    axes.plot(time_us, waves["v(vddh)"], label="VDDH")
    axes.plot(time_us, waves["v(vddl)"], label="VDDL")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("supply (V)")
    other = axes.twinx()
    other.plot(time_us, waves["v(trigf_clamp)"] * 1e3, color="C2", label="free TRIG")
    other.set_ylabel("free TRIG (mV)", color="C2")
    axes.set_title("Power-on, both rails in 1 ms at tt")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "power_on.png")
    plt.close(figure)
    plotted["power_on_trig_max_mv_tt"] = float(np.max(waves["v(trigf_clamp)"]) * 1e3)
    return plotted


# the pins

def supply_range(pin, listed):
    if pin.use == "GROUND":
        return "0 V"
    key = SUPPLIES.get(pin.name)
    if key is None:
        return "-"
    levels = [corner.vdd if key == "vdd" else corner.params[key] for corner in listed.values()]
    return f"{min(levels):g} to {max(levels):g} V"


# the page

def _number(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "-"
    return f"{value:.4g}"


def render(run, rows, listed, pins, size, table, fastest, plotted, wiring, loaded, pending, area):
    names = list(listed)
    lines = [
        "# rail_clamp: power-rail ESD clamp for the 3.3 V pad ring of IHP SG13G2", "",
        f"Rendered by `fosrail datasheet rail_clamp` from the sign-off run of {run.commit}, made {run.date}, whose "
        f"last line was {run.verdict_line}. Generated; do not edit.", "",
        "## Function", "",
        "rail_clamp holds VDDH against VSS during an ESD strike on the 3.3 V pad ring. An RC detector (R1 and C) keeps "
        "Mp1's gate low while VDDH rises fast, so Mp1 and Mp2 push current into the clamp's isolated p-well (TRIG). "
        "That current forward-biases the source junction of the stacked nMOS clamp (Mtop over Mbot) and turns on "
        "its lateral NPN, which carries the ESD current from VDDH to VSS. On a slow power-on, or once the supply "
        "settles, Mp1's gate follows VDDH, and Mn1, biased from VDDL through the gl divider, holds TRIG at VSS.", "",
        f"![rail_clamp symbol]({IMAGES}/symbol.png)", "",
        "## Pins", "",
        "| pin | direction | type | supply range | layer | shape (um, the cell's own coordinates) |",
        "|---|---|---|---|---|---|",
    ]
    for pin in pins:
        layer, (left, bottom, right, top) = pin.shapes[0]
        lines.append(f"| {pin.name} | {pin.direction.lower()} | {pin.use.lower()} | {supply_range(pin, listed)} | "
                     f"{layer} | {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} |")
    lines += ["", "The pins run out to the block's outline, where the pad ring's buses reach them; every metal of the "
              "block from Metal1 to TopMetal1 is obstructed in lef/rail_clamp.lef, and TopMetal2 is free.", "",
              "## Corners", "",
              "| corner | MOS | VDDH (V) | VDDL (V) | temperature (C) | resistors | capacitors |",
              "|---|---|---|---|---|---|---|"]
    for corner in listed.values():
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.params.get('vddl', '-')} | "
                     f"{corner.temp:g} | {corner.res} | {corner.cap} |")
    lines += ["", "## Parameters", "",
              "Each row of the locked limits, with its figure at each corner after extraction. The margin is that of "
              "the worst corner, in percent of its limit.", "",
              "| parameter | unit | limit | " + " | ".join(names) + " | worst | margin | status |",
              "|---|---|---|" + "---|" * len(names) + "---|---|---|"]
    for row in rows:
        label = row.about + (" (stretch)" if row.stretch else "")
        if row.samples:
            cells = [f"{len(row.sampled)} samples at tt: {_number(min(row.sampled))} to {_number(max(row.sampled))}"
                     if row.sampled else "not measured"] + [""] * (len(names) - 1)
        elif list(row.by_corner) == ["block"]:
            cells = [f"{_number(row.by_corner['block'])} (the block)"] + [""] * (len(names) - 1)
        else:
            cells = [_number(row.by_corner.get(name)) for name in names]
        if row.status == "not measured":
            verdict = "- | - | not measured"
        elif row.samples:
            # which sample is worst turns on the last digits of nearly equal figures, so it is not named
            verdict = f"{_number(row.worst_value)}, the worst sample | {_number(row.margin_pct)} % | {row.status}"
        else:
            verdict = f"{_number(row.worst_value)} at {row.worst_corner} | {_number(row.margin_pct)} % | {row.status}"
        lines.append(f"| {label} | {row.unit} | {limit_text(row)} | " + " | ".join(cells) + f" | {verdict} |")
    lines += ["", "## Plots", "",
              "Each plot comes from a run of the datasheet's own on the netlists that the sign-off run extracted.", "",
              f"![ESD ramp]({IMAGES}/esd_ramp.png)", "",
              f"![Bounce]({IMAGES}/bounce.png)", "",
              f"![Power-on]({IMAGES}/power_on.png)", "",
              f"Plotted peaks: ESD ramp at tt {plotted['esd_ramp_peak_tt']:.4g} mA, bounce at tt "
              f"{plotted['bounce_peak_tt']:.4g} uA, free TRIG on power-on at tt {plotted['power_on_trig_max_mv_tt']:.4g} mV.",
              "", "## Supply ramps", "",
              "The power-on bench with both rails ramped together in each time, at every corner: the trigger current "
              "with the clamp's side of TRIG held at 0 V, and the largest voltage of a free TRIG. The specification "
              "asks for 1 ms only.", "",
              "| ramp | " + " | ".join(f"{name} held (uA)" for name in names) + " | " +
              " | ".join(f"{name} free TRIG (mV)" for name in names) + " |",
              "|---|" + "---|" * (2 * len(names))]
    for label, _ in RAMPS:
        lines.append(f"| {label} | " + " | ".join(_number(table[(label, name)][0]) for name in names) + " | " +
                     " | ".join(_number(table[(label, name)][1]) for name in names) + " |")
    limit = next(row.high for row in rows if row.name == POWER_ON_LIMIT_ROW)
    lines += ["", (f"The fastest of these ramps at which the held trigger current stays under the power-on row's "
                   f"{limit:g} uA at every corner is {fastest}." if fastest else
                   f"Even the 1 ms ramp does not keep the held trigger current under {limit:g} uA at every corner.")]
    lines += ["", "## Layout", "", f"![rail_clamp layout]({IMAGES}/layout.png)", "",
              f"The block's outline is {size[0]:.2f} by {size[1]:.2f} um ({area:.1f} um2, signoff's area). "
              + "; ".join(f"{pin.name} is a {top - bottom:.2f} um {layer} strap {right - left:.2f} um long"
                          for pin in pins for layer, (left, bottom, right, top) in pin.shapes[:1])
              + ". The widths are stated without a current claim, since the kit gives only DC electromigration "
              "limits.", "",
              "Wiring resistance from each pin to the nearest and farthest device terminal, and TRIG's wiring "
              "capacitance, from the netlists that the sign-off run extracted with resistance (`make wiring`):", "",
              wiring.strip(), ""]
    clamp = loaded.mos["Mtop"]
    lines += ["## ESD strength", "",
              f"The stacked clamp is {clamp.w_um:g} um wide in {clamp.fingers} fingers at {clamp.l_um:g} um. The width "
              "is an estimate from the paper's Table III (300 um at 0.3 um reached 3.75 kV HBM with its detector), "
              "scaled to the kit's length. No HBM, MM or TLP figure is claimed: ngspice has no snapback or "
              "lateral-bipolar model, and the trigger benches hold the clamp's side of TRIG.", "",
              "## What is still open", ""]
    lines += [f"- {reason} ({key})" for key, reason in pending if about_the_clamp(key)] or ["Nothing."]
    return "\n".join(lines) + "\n"


# the project's other block, whose open items are not this datasheet's
OTHER_BLOCKS = ("por",)


def about_the_clamp(key):
    """Whether a row of signoff/pending concerns the clamp: none of its key's parts names another block or one
    of that block's benches or views (por, por_fast, por_layout)."""
    return not any(part == block or part.startswith(f"{block}_")
                   for part in key.split(":") for block in OTHER_BLOCKS)


def read_pending(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def wiring_tables(paths):
    parts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; make wiring writes it")
        parts.append(f"{path.stem}:\n\n{path.read_text().strip()}")
    return "\n\n".join(parts)


def build(report, values, limits, design_path, lef, symbol, gds, bench_dir, netlists, wiring_paths, pending, out,
          jobs=8):
    """Render the datasheet into out (the page, its images and its figures as JSON); returns the page's path."""
    from . import pictures

    run = read_run(report, values)
    rows = judge(limits, run.values)
    sign_off_status(run, rows)
    _, listed = corners.load(limits)
    loaded = design.load(design_path)
    trigger = next(row for row in rows if row.name == "trigger_current")
    if trigger.status == "not measured":
        raise DatasheetError("the run has no trigger_current, so the weakest corner is unknown")
    weakest = trigger.worst_corner
    out = Path(out)
    images = out / IMAGES
    images.mkdir(parents=True, exist_ok=True)
    results = run_all(bench_dir, netlists, listed, weakest, out / "runs", jobs)
    table = ramp_table(results, listed)
    limit = next(row.high for row in rows if row.name == POWER_ON_LIMIT_ROW)
    fastest = fastest_ramp(table, listed, limit)
    plotted = plot(results, weakest, images)
    try:
        pictures.layout_png(gds, "rail_clamp", images / "layout.png")
        pictures.symbol_png(symbol, images / "symbol.png")
    except pictures.PictureError as error:
        raise DatasheetError(str(error)) from None
    try:
        pins, size = lef_file.read_pins(lef)
    except lef_file.LefError as error:
        raise DatasheetError(str(error)) from None
    area = run.figures.get("rail_clamp.area_um2", math.nan)
    page = render(run, rows, listed, pins, size, table, fastest, plotted, wiring_tables(wiring_paths), loaded,
                  read_pending(pending), area)
    path = out / "rail_clamp.md"
    path.write_text(page)
    (out / "rail_clamp.json").write_text(json.dumps({
        "run": {"commit": run.commit, "date": run.date, "verdict": run.verdict_line},
        "rows": {row.name: {"by_corner": row.by_corner, "sampled": row.sampled, "worst": row.worst_corner,
                            "margin_pct": row.margin_pct, "status": row.status} for row in rows},
        "ramps": {f"{label}|{corner}": list(value) for (label, corner), value in table.items()},
        "fastest": fastest, "plotted": plotted}, indent=1, default=float))
    return path
