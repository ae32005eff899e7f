"""What the sizing of every block shares: the rows of a limits file and the figures that they must reach with a
margin, the closing runs' verdict per row and corner, and the writing of a sized design file, which goes to the
run folder as a candidate first and to the design file only once its closing runs pass.
"""

import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, design, spice, worst


class SizingError(RuntimeError):
    pass


# readers of an inputs file, raising the caller's error

def table_of(data, key, where, error=SizingError):
    value = data.get(key)
    if not isinstance(value, dict):
        raise error(f"{where}: [{key}] is missing")
    return value


def number_of(table, key, where, positive=True, error=SizingError):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise error(f"{where}: {key} must be positive, not {value}")
    return value


def numbers_of(table, key, where, error=SizingError):
    """A non-empty list of positive numbers, as floats."""
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise error(f"{where}: {key} must be a list of numbers")
    return [float(number_of({key: value}, key, where, error=error)) for value in values]


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    sense: str
    limit: float
    unit: str
    temp: float = None


def binding_rows(limits, stretch=False):
    """Each bound of every binding row of the limits file, without the mismatch rows, which sample at tt; with
    stretch, the stretch rows as well, for a block whose rows are all stretch in this release."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    rows = []
    for entry in data.get("spec", []):
        if (entry.get("stretch") and not stretch) or entry.get("samples"):
            continue
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not bench or not figure:
            raise SizingError(f"{path}: row {entry.get('name')!r} has no bench.figure")
        temp = entry.get("at", {}).get("temp")
        for sense in ("min", "max"):
            if sense in entry:
                rows.append(Row(entry["name"], bench, figure, sense, float(entry[sense]), entry.get("unit", ""),
                                temp))
    if not rows:
        raise SizingError(f"{path} has no {'' if stretch else 'binding '}row")
    return rows


def window_held(row, low, high, share):
    """The figure that a row with both bounds must reach: share of the window's half-width inside each bound."""
    inside = share * (high - low) / 2
    return row.limit + inside if row.sense == "min" else row.limit - inside


def write_candidate(text, run_folder):
    """The sized design file in the run folder, refused where a device falls outside what the kit draws."""
    path = Path(run_folder) / "candidate.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    try:
        design.load(path)
    except design.DesignError as error:
        raise SizingError(f"the sized candidate {path} cannot be drawn: {error}") from None
    return path


def write_design(text, path):
    """Writes the design file only where its text changes, so that make rebuilds nothing after a sizing that
    lands on the same point."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.write_text(text)
    return True


@dataclass(frozen=True)
class Closing:
    row: Row
    corner: str
    schematic: float
    allowance: float
    held: float

    @property
    def extracted(self):
        return self.schematic + self.allowance

    @property
    def met(self):
        return self.extracted >= self.held if self.row.sense == "min" else self.extracted <= self.held

    @property
    def margin(self):
        return worst.margin(self.extracted, self.row.sense, self.row.limit)


def closing_table(judged):
    """Each row's worst corner by the figure with its allowance, with the margin there."""
    lines = [f"{'row':<26} {'bound':>5} {'limit':>8} {'held':>8} {'worst':>8} {'schematic':>10} "
             f"{'allowance':>10} {'extracted':>10} {'margin':>7}  verdict"]
    seen = []
    for item in judged:
        key = (item.row.name, item.row.sense)
        if key in seen:
            continue
        seen.append(key)
        group = {entry.corner: entry for entry in judged if (entry.row.name, entry.row.sense) == key}
        corner, _ = worst.worst({name: entry.extracted for name, entry in group.items()}, item.row.sense)
        entry = group[corner]
        lines.append(f"{entry.row.name:<26} {entry.row.sense:>5} {entry.row.limit:>8.4g} {entry.held:>8.4g} "
                     f"{corner:>8} {entry.schematic:>10.4g} {entry.allowance:>10.4g} {entry.extracted:>10.4g} "
                     f"{entry.margin:>7.1%}  {'met' if all(e.met for e in group.values()) else 'MISSED'}")
    return "\n".join(lines)


def misses(judged):
    return [item for item in judged if not item.met]


def write_closing(judged, path):
    """The closing runs' figures, a row per row, bound and corner."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,bound,corner,schematic,allowance,extracted,held,met"]
    lines += [f"{item.row.name},{item.row.sense},{item.corner},{item.schematic:.7g},{item.allowance:.7g},"
              f"{item.extracted:.7g},{item.held:.7g},{'yes' if item.met else 'no'}" for item in judged]
    path.write_text("\n".join(lines) + "\n")


def run_closing(work, run_folder, jobs=None):
    """Runs each (bench, point, deck) of work in a folder of its own, one ngspice thread each, and returns the
    figures by bench and corner; any failed run fails the closing runs."""
    def one(item):
        bench_name, point, text = item
        try:
            return bench_name, point, spice.run(text, Path(run_folder) / bench_name / point.name, (),
                                                benches.TIMEOUT_S)
        except spice.SpiceError as error:
            return bench_name, point, error

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, work))
    failed = [f"{bench_name} at {point.name}: {found}" for bench_name, point, found in results
              if isinstance(found, Exception)]
    if failed:
        raise SizingError("closing runs failed:\n" + "\n".join(failed))
    figures = {}
    for bench_name, point, found in results:
        figures.setdefault(bench_name, {})[point.name] = found
    return figures
