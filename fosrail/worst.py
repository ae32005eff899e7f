"""The worst corner of a row: the least figure against a lower limit, the greatest against an upper one."""

import math


class WorstError(RuntimeError):
    pass


SENSES = ("min", "max")


def worst(figures, sense):
    """(corner, value) of the worst figure among figures, a mapping of corner name to value. sense is "min" for
    a row with a lower limit, whose least figure is worst, and "max" for one with an upper limit. Of equal
    figures the first listed is taken."""
    if sense not in SENSES:
        raise WorstError(f"sense {sense!r} is neither min nor max")
    if not figures:
        raise WorstError("no figure to pick the worst corner from")
    for corner, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WorstError(f"the figure at {corner} is {value!r}, not a number")

    chosen = None
    for corner, value in figures.items():
        if chosen is None:
            chosen = (corner, value)
        elif sense == "min" and value < chosen[1]:
            chosen = (corner, value)
        elif sense == "max" and value > chosen[1]:
            chosen = (corner, value)
    return chosen


def margin(value, sense, limit):
    """How far value lies inside limit, as a fraction of the limit: positive inside, negative outside."""
    if sense not in SENSES:
        raise WorstError(f"sense {sense!r} is neither min nor max")
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit != 0):
        raise WorstError(f"limit {limit!r} is not a nonzero number")
    return (value - limit) / abs(limit) if sense == "min" else (limit - value) / abs(limit)
