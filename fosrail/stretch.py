"""Holds a block's stretch rows to their limits from signoff's values.csv.

signoff only notes a stretch row, and an analog block whose rows are all stretch leaves its spec check unable to
judge, so this check fails CI on a stretch row that is unmet, or measured at fewer corners or samples than the
limits ask, unless signoff/pending lists the row (NAME:spec:ROW) or the bench that measures it as not drawn yet
(fosrail:bench:BENCH). It reads a limits file, or a signoff configuration whose rows and corners add to those
of the limits that it includes, as signoff adds them.
"""

import math
import tomllib
from pathlib import Path

from . import corners, datasheet


class StretchError(RuntimeError):
    pass


def _bench_of(entry):
    return entry["figure"].split(".")[0]


def read_table(path):
    """The rows and corners of a limits file, or of a configuration after those of each file that it includes,
    whose paths are taken from the working folder, the project's root."""
    path = Path(path)
    table = tomllib.loads(path.read_text())
    included = table.get("include", [])
    merged = {key: value for key, value in table.items() if key not in ("include", "corner", "spec")}
    corner_list, spec_list = [], []
    for name in [included] if isinstance(included, str) else included:
        inner = tomllib.loads(Path(name).read_text())
        if "include" in inner:
            raise StretchError(f"{name}, included by {path}, includes another file")
        for key, value in inner.items():
            if key not in ("corner", "spec"):
                merged.setdefault(key, value)
        corner_list += inner.get("corner", [])
        spec_list += inner.get("spec", [])
    merged["corner"] = corner_list + table.get("corner", [])
    merged["spec"] = spec_list + table.get("spec", [])
    return merged


def judge(block, limits, values, pending, only=()):
    """(lines, misses): a line per row with its status, and the misses that pending does not list; with only,
    those rows alone, as a run of some benches measures them."""
    try:
        table = read_table(limits)
        listed = corners.from_table(table, limits)[1]
        rows = datasheet.judge_table(table, datasheet.read_values(values))
        keys = {key for key, _ in datasheet.read_pending(pending)}
    except (OSError, tomllib.TOMLDecodeError, corners.CornerError, datasheet.DatasheetError) as error:
        raise StretchError(str(error)) from None

    entries = {entry["name"]: entry for entry in table.get("spec", [])}
    unknown = [name for name in only if name not in entries]
    if unknown:
        raise StretchError(f"{limits} has no row {', '.join(unknown)}")
    lines, misses = [], []
    for row in rows:
        if not row.stretch or (only and row.name not in only):
            continue
        if row.samples:
            found = len(row.sampled or [])
            short = f"{found} of {row.samples} samples" if found != row.samples else ""
        else:
            absent = [name for name in listed if name not in (row.by_corner or {})]
            short = f"no figure at {', '.join(absent)}" if absent else ""
        status = "missed" if row.status == "missed" else "not measured" if short or row.status != "met" else "met"
        detail = f" ({short})" if short else ""
        figure = f"{row.worst_value:.4g} {row.unit} at {row.worst_corner}" if math.isfinite(row.worst_value) else "no figure"
        excused = {f"{block}:spec:{row.name}", f"fosrail:bench:{_bench_of(entries[row.name])}"} & keys
        if status != "met" and not excused:
            misses.append(row.name)
        note = f"; pending: {sorted(excused)[0]}" if status != "met" and excused else ""
        lines.append(f"{status:13s}{row.name}: {figure}, limit {datasheet.limit_text(row)}{detail}{note}")
    if not lines:
        raise StretchError(f"{limits} has no stretch row")
    return lines, misses
