"""The detector's Verilog-A model on the sign-off benches, beside the extracted detector's figures.

The ESD ramp, bounce and power-on benches run at every corner with the model card of the corner in place of the
extracted detector and with the clamp as signoff extracted it. Their trigger figures are set beside the same
figures of the sign-off run (values.csv). The peak trigger current, the on-time and the bounce current must lie
within TARGET_PCT of sign-off's, and the power-on current under its row's limit. A miss passes only while
signoff/pending lists it as fosrail:view:verilog_a:ROW:CORNER, and a listed miss that no longer misses fails too,
so that the list stays true.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import benches, spice, worst

TARGET_PCT = 10.0
PENDING_KEY = "fosrail:view:verilog_a"
CARD = "esd_detector_card"

# (row of the specification, bench, figure), and whether it is held to TARGET_PCT or to its limit
ROWS = (("trigger_current", "esd_ramp", "itrig_peak_ma", "error"),
        ("on_time", "esd_ramp", "t_on_ns", "error"),
        ("bounce_current", "bounce", "itrig_max_ua", "error"),
        ("power_on_current", "power_on", "itrig_max_ua", "limit"))
TIMEOUT_S = 900.0


class ModelBenchError(RuntimeError):
    pass


@dataclass
class Comparison:
    row: str
    corner: str
    model: float
    signoff: float
    error_pct: float
    limit: float
    held_to: str
    met: bool
    listed: bool = False


def wrapper(lib, corner):
    """A netlist that defines esd_detector as the model card of corner."""
    return "\n".join([f"* esd_detector as its Verilog-A model at {corner}", f".lib {Path(lib).resolve()} {corner}",
                      ".subckt esd_detector VDDH VDDL VSS TRIG", f"Ndetector VDDH VDDL VSS TRIG {CARD}", ".ends", ""])


def trigger_only(text, extra=()):
    """The deck with its .control block cut to the run and the trigger figures, then the extra lines. The stress
    figures of the bounce and power-on benches probe nodes inside the detector's subcircuit, which the model keeps
    inside itself."""
    found = benches.CONTROL.findall(text)
    if len(found) != 1:
        raise ModelBenchError(f"the deck has {len(found)} .control blocks, not one")
    kept = [line for line in found[0].splitlines()
            if line.startswith("tran ") or line.split()[:2] in (["let", "itrig_ma"], ["let", "itrig_ua"],
                                                                  ["let", "itrig_free_ua"], ["let", "v_trig_mv"])
            or line.startswith(("meas tran itrig_", "meas tran v_trig_"))]
    if not any(line.startswith("tran ") for line in kept):
        raise ModelBenchError("the deck's .control block has no tran line")
    return benches.with_control(text, kept + list(extra))


def without_detector_nodes(text):
    """The deck with its .nodeset entries on nets inside the detector's subcircuits (xdet.rc and the like) left
    out, since the model keeps those nets inside itself."""
    lines, out = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and out and out[-1].lower().startswith(".nodeset"):
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    inner = re.compile(r"^v\(xdetf?\.\w+\)=", re.I)
    for index, line in enumerate(out):
        if line.lower().startswith(".nodeset"):
            words = [word for word in line.split()[1:] if not inner.match(word)]
            out[index] = ".nodeset " + " ".join(words) if words else "* (no .nodeset outside the detector)"
    return "\n".join(out)


def with_model(text, osdi):
    """The deck with the compiled model loaded ahead of the circuit."""
    lines = text.splitlines()
    try:
        at = lines.index(".control")
    except ValueError:
        raise ModelBenchError("the deck has no .control line") from None
    return "\n".join(lines[:at + 1] + [f"pre_osdi {Path(osdi).resolve()}"] + lines[at + 1:])


def run(bench_dir, lib, osdi, clamp, chosen, folder, jobs=8):
    """{(bench, corner): figures or SpiceError} of the three benches at each corner, one thread a run."""
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    for path, what in ((lib, "model card file"), (osdi, "compiled model"), (clamp, "extracted clamp")):
        if not Path(path).is_file():
            raise ModelBenchError(f"the {what} {path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    tasks = []
    for bench in dict.fromkeys(bench for _, bench, _, _ in ROWS):
        text = benches.read(Path(bench_dir) / f"{bench}.spice")
        for corner in chosen:
            netlist = folder / f"esd_detector_{corner.name}.spice"
            netlist.write_text(wrapper(lib, corner.name))
            deck = benches.deck(text, [netlist, clamp], benches.Point(corner))
            deck = with_model(without_detector_nodes(deck if bench == "esd_ramp" else trigger_only(deck)), osdi)
            figures = tuple(figure for _, name, figure, _ in ROWS if name == bench)
            tasks.append((bench, corner.name, deck, figures))

    def one(task):
        bench, corner, deck, figures = task
        try:
            return (bench, corner), spice.run(deck, folder / f"{bench}_{corner}", figures, TIMEOUT_S)
        except spice.SpiceError as error:
            return (bench, corner), error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks))


def read_values(path):
    """{(row, corner): value} of the nominal runs in signoff's values.csv."""
    from . import datasheet

    try:
        return {(value.row, value.corner): value.value for value in datasheet.read_values(path) if not value.sample}
    except datasheet.DatasheetError as error:
        raise ModelBenchError(str(error)) from None


def read_limits(path):
    """{row: (min, max)} of the locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelBenchError(f"cannot read the limits {path} ({error})") from None
    return {row["name"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])}


def listed_misses(pending):
    """The (row, corner) pairs that signoff/pending lists under fosrail:view:verilog_a."""
    found = set()
    path = Path(pending)
    if not path.is_file():
        raise ModelBenchError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if ":".join(parts[:3]) == PENDING_KEY and len(parts) == 5:
            found.add((parts[3], parts[4]))
    return found


def error_pct(model, signoff):
    """|model - signoff| in percent of signoff's; 100 where either is missing, zero or not finite."""
    if not all(isinstance(value, float) and math.isfinite(value) for value in (model, signoff)) or signoff == 0:
        return 100.0
    return abs(model - signoff) / abs(signoff) * 100


def compare(results, values, limits, chosen, listed):
    """A Comparison per row and corner; a failed run or a missing figure never meets its row."""
    rows = []
    for row, bench, figure, held_to in ROWS:
        for corner in chosen:
            outcome = results.get((bench, corner.name))
            model = outcome.get(figure) if isinstance(outcome, dict) else None
            signoff = values.get((row, corner.name))
            if signoff is None:
                raise ModelBenchError(f"values.csv has no {row} at {corner.name}")
            error = error_pct(model, signoff)
            low, high = limits.get(row, (None, None))
            if held_to == "error":
                met, limit = error <= TARGET_PCT, TARGET_PCT
            else:
                if high is None:
                    raise ModelBenchError(f"the limits give {row} no max")
                met, limit = model is not None and math.isfinite(model) and model <= high, high
            rows.append(Comparison(row, corner.name, model if model is not None else math.nan, signoff, error,
                                   limit, held_to, met, (row, corner.name) in listed))
    return rows


def failures(rows, listed, results):
    """What fails the check: a failed run, a miss that pending does not list, and a listed miss that is met."""
    found = [f"{bench} at {corner}: {outcome}" for (bench, corner), outcome in results.items()
             if isinstance(outcome, Exception)]
    found += [f"{row.row} at {row.corner} misses ({row.model:.4g} against {row.signoff:.4g}, {row.error_pct:.1f} %) "
              f"and {PENDING_KEY}:{row.row}:{row.corner} is not on signoff/pending"
              for row in rows if not row.met and not row.listed]
    met = {(row.row, row.corner) for row in rows if row.met}
    found += [f"{PENDING_KEY}:{row}:{corner} is on signoff/pending, but the model meets it: remove the row"
              for row, corner in sorted(listed & met)]
    known = {(row.row, row.corner) for row in rows}
    found += [f"{PENDING_KEY}:{row}:{corner} names no row and corner that the check compares"
              for row, corner in sorted(listed - known)]
    return found


def table(rows):
    lines = ["| row | corner | model | sign-off | error | held to | met |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        held = f"{row.limit:g} %" if row.held_to == "error" else f"at most {row.limit:g}"
        verdict = "yes" if row.met else ("listed miss" if row.listed else "no")
        lines.append(f"| {row.row} | {row.corner} | {row.model:.4g} | {row.signoff:.4g} | {row.error_pct:.1f} % | "
                     f"{held} | {verdict} |")
    return "\n".join(lines)


def worst_errors(rows):
    """{row: (corner, error in percent)} of the largest error of each row held to TARGET_PCT, by the project's
    worst-corner function."""
    found = {}
    for name in dict.fromkeys(row.row for row in rows if row.held_to == "error"):
        found[name] = worst.worst({row.corner: row.error_pct for row in rows if row.row == name}, "max")
    return found
