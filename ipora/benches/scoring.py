"""A model's edge against its reference, and the worst of a bench's rows."""

from __future__ import annotations

import re

import math
from bisect import bisect_right
from collections.abc import Iterable, Sequence

from ipora.cells.table import ARC_PCT, ARC_PS
from ipora.drivers import playback


# what a name in a deck or a sign-off row may not hold
NAME_UNSAFE = re.compile(r"[^a-z0-9]+")


class DriverBenchError(RuntimeError):
    pass


# the worst point

def worst(entries: Iterable[tuple[object, float]]) -> tuple[object, float]:
    """The key with the largest value; ties go to the entry given first."""
    best = None
    for key, value in entries:
        if not math.isfinite(value):
            raise DriverBenchError(f"{key} has no finite value: {value}")
        if best is None or value > best[1]:
            best = (key, value)
    if best is None:
        raise DriverBenchError("no point to choose the worst from")
    return best


def compare(reference_s: float, model_s: float, model: str = "playback") -> dict:
    """Error of the model against the reference and the error allowed there, in ps."""
    error = (model_s - reference_s) * 1e12
    reference = reference_s * 1e12
    allowed = max(ARC_PCT / 100.0 * abs(reference), ARC_PS)
    return {"reference_ps": reference, f"{model}_ps": model_s * 1e12, "error_ps": error,
            "error_pct": error / abs(reference) * 100 if reference else math.inf,
            "allowed_ps": allowed, "ratio": abs(error) / allowed}


def bracket(grid: Sequence[float], x: float, what: str) -> tuple[int, float]:
    """k and u with x = (1 - u) grid[k] + u grid[k + 1]; a value outside the grid fails."""
    if len(grid) < 2:
        raise DriverBenchError(f"the {what} has {len(grid)} recorded values, at least 2 are needed")
    if not grid[0] <= x <= grid[-1]:
        raise DriverBenchError(f"{what} {x:g} is outside the recorded {grid[0]:g} to {grid[-1]:g}")
    k = min(bisect_right(grid, x) - 1, len(grid) - 2)
    return k, (x - grid[k]) / (grid[k + 1] - grid[k])


# below this reference the 2 ps part of the bound governs, and a percent error says little
PERCENT_FROM_PS = ARC_PS / (ARC_PCT / 100.0)
