"""The specification's rows on one bench's figures, judged on runs that fosrail makes itself.

This stands in where signoff cannot judge a row, and only for the rows that signoff/pending keeps open with a
reason that starts with 'tool:'. The rows, their limits, corners and sample counts are read from the locked limits file, never
written here. A row with samples is judged on its mismatch samples at its corners, any other on every corner's
nominal run. A figure that a run did not print, or a run that failed, is a miss.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class RowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()
    samples: int = 0

    def holds(self, value):
        if value is None or not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def bounds(self):
        parts = ([f"at least {self.low:g}"] if self.low is not None else []) + \
                ([f"at most {self.high:g}"] if self.high is not None else [])
        return " and ".join(parts)


@dataclass(frozen=True)
class Verdict:
    row: Row
    met: bool
    worst: float
    where: str
    values: int
    misses: tuple


def load(path, bench):
    """The binding rows whose figure the bench prints, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path}: {error}") from None

    found = []
    for entry in table.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise RowError(f"{path}: a [[spec]] row without a name or a BENCH.FIGURE figure: {entry}")
        if figure.split(".", 1)[0] != bench or entry.get("stretch"):
            continue
        if "at" in entry:
            raise RowError(f"{path}: row {name} sweeps {entry['at']}, which fosrail's own runs do not")
        low, high = entry.get("min"), entry.get("max")
        for bound in (low, high):
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise RowError(f"{path}: row {name} has a bound {bound!r} that is not a number")
        if low is None and high is None:
            raise RowError(f"{path}: row {name} has no min or max")
        if entry.get("statistic"):
            raise RowError(f"{path}: row {name} asks for a statistic, which fosrail's own runs do not give")
        found.append(Row(name, figure.split(".", 1)[1].lower(), low, high, entry.get("unit", ""),
                         tuple(entry.get("corners", ())), int(entry.get("samples", 0))))
    if not found:
        raise RowError(f"{path} has no binding row on bench {bench}")
    return found


def tool_rows(path, block, found):
    """Those of the rows found that signoff/pending keeps open with a reason starting 'tool:', which fosrail's
    own runs stand in for; the rest signoff judges itself."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path} not found")
    reasons = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reasons[key] = reason.strip()
    chosen = [row for row in found if reasons.get(f"{block}:spec:{row.name}", "").startswith("tool:")]
    if not chosen:
        raise RowError(f"{path} keeps none of the rows {', '.join(row.name for row in found)} open with a "
                       f"'tool:' reason, so there is nothing to stand in for")
    return chosen


def judge(row, results, corner_names):
    """The row's verdict on results, a list of (point, figures or an error) from fosrail.benches.run. The worst
    value is the one furthest past a bound, or nearest to one when every value holds."""
    corners = row.corners or tuple(corner_names)
    unknown = [name for name in corners if name not in corner_names]
    if unknown:
        raise RowError(f"row {row.name} names corners {', '.join(unknown)}, which the runs do not have")
    chosen = [(point, figures) for point, figures in results
              if point.corner.name in corners and (point.seed is not None) == bool(row.samples)]
    expected = len(corners) * (row.samples or 1)
    if len(chosen) != expected:
        raise RowError(f"row {row.name} needs {expected} runs, and {len(chosen)} were made")

    misses, values = [], []
    for point, figures in chosen:
        if isinstance(figures, Exception):
            misses.append(f"{point.name}: the run failed: {figures}")
            continue
        value = figures.get(row.figure)
        if value is None:
            misses.append(f"{point.name}: {row.figure} was not printed")
            continue
        values.append((point.name, value))
        if not row.holds(value):
            misses.append(f"{point.name}: {row.figure} = {value:.4g} {row.unit}, not {row.bounds()}")
    if not values:
        return Verdict(row, False, math.nan, "", 0, tuple(misses))
    name, value = min(values, key=lambda item: margin(row, item[1]))
    return Verdict(row, not misses, value, name, len(values), tuple(misses))


def margin(row, value):
    """How far value lies inside the row's nearer bound, negative when past it."""
    inside = []
    if row.low is not None:
        inside.append(value - row.low)
    if row.high is not None:
        inside.append(row.high - value)
    return min(inside)


def figures_table(results, names):
    """Each nominal run's figures of the given names, a row per corner."""
    lines = [f"{'corner':<10}" + "".join(f"{name:>16}" for name in names)]
    for point, figures in results:
        if point.seed is not None:
            continue
        if isinstance(figures, Exception):
            lines.append(f"{point.name:<10} the run failed")
            continue
        lines.append(f"{point.name:<10}" + "".join(
            f"{figures[name]:>16.4g}" if name in figures else f"{'none':>16}" for name in names))
    return "\n".join(lines)


def table(verdicts):
    lines = [f"{'row':<28} {'worst':>14} {'at':<14} {'runs':>4}  verdict"]
    for verdict in verdicts:
        row = verdict.row
        figure = f"{verdict.worst:.4g} {row.unit}" if verdict.values else "none"
        lines.append(f"{row.name:<28} {figure:>14} {verdict.where:<14} {verdict.values:>4}  "
                     f"{'met' if verdict.met else 'MISSED'} ({row.bounds()} {row.unit})")
        lines += [f"    {miss}" for miss in verdict.misses]
    return "\n".join(lines)
