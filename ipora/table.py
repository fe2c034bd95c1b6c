"""Two-dimensional timing tables and their bilinear interpolation.

Every place that reads a table goes through Table.lookup, which never extrapolates: a query
outside either index is an error. The refinement helpers pick the interval midpoints where
the measured values bend most, and judge a midpoint by the arc bound (5 percent or 2 ps).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

ARC_PCT = 5.0
ARC_PS = 2.0
_EDGE_TOLERANCE = 1e-9


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """Values over index_1 (input slew, ns) by index_2 (load, pF)."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: np.ndarray

    def __post_init__(self):
        values = np.asarray(self.values, dtype=float)
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(index) < 2:
                raise TableError(f"{name} needs at least two points, has {len(index)}")
            if not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
                raise TableError(f"{name} must be finite and strictly increasing: {list(index)}")
        if values.shape != (len(self.index_1), len(self.index_2)):
            raise TableError(f"values have shape {values.shape}, index gives {(len(self.index_1), len(self.index_2))}")
        if not np.all(np.isfinite(values)):
            raise TableError("values must all be finite")
        object.__setattr__(self, "index_1", tuple(float(x) for x in self.index_1))
        object.__setattr__(self, "index_2", tuple(float(x) for x in self.index_2))
        object.__setattr__(self, "values", values)

    def lookup(self, x1: float, x2: float) -> float:
        i = _interval(self.index_1, x1, "index_1")
        j = _interval(self.index_2, x2, "index_2")
        a1, b1 = self.index_1[i], self.index_1[i + 1]
        a2, b2 = self.index_2[j], self.index_2[j + 1]
        u = (x1 - a1) / (b1 - a1)
        v = (x2 - a2) / (b2 - a2)
        corners = self.values[i : i + 2, j : j + 2]
        return float(
            corners[0, 0] * (1 - u) * (1 - v)
            + corners[1, 0] * u * (1 - v)
            + corners[0, 1] * (1 - u) * v
            + corners[1, 1] * u * v
        )


def _interval(index: tuple[float, ...], x: float, name: str) -> int:
    span = index[-1] - index[0]
    if not np.isfinite(x) or x < index[0] - _EDGE_TOLERANCE * span or x > index[-1] + _EDGE_TOLERANCE * span:
        raise TableError(f"{name} query {x} lies outside [{index[0]}, {index[-1]}]; tables are never extrapolated")
    k = int(np.searchsorted(index, x, side="right")) - 1
    return min(max(k, 0), len(index) - 2)


def within_bound(table_ns: float, direct_ns: float, pct: float = ARC_PCT, ps: float = ARC_PS) -> bool:
    """True where the table is within pct percent or ps picoseconds of a direct run, whichever is larger."""
    allowed = max(pct / 100.0 * abs(direct_ns), ps * 1e-3)
    return abs(table_ns - direct_ns) <= allowed


def bend(index: tuple[float, ...], values: np.ndarray, k: int) -> float:
    """How far the value at interior point k lies off the line through its two neighbours."""
    x0, x1, x2 = index[k - 1], index[k], index[k + 1]
    line = (values[k - 1] * (x2 - x1) + values[k + 1] * (x1 - x0)) / (x2 - x0)
    return abs(float(values[k] - line))


@dataclass(frozen=True, order=True)
class Midpoint:
    """The midpoint of interval k on one axis, at grid point other of the other axis."""

    score: float
    axis: int
    k: int
    other: int

    def point(self, table: Table) -> tuple[float, float]:
        index = table.index_1 if self.axis == 1 else table.index_2
        middle = 0.5 * (index[self.k] + index[self.k + 1])
        if self.axis == 1:
            return middle, table.index_2[self.other]
        return table.index_1[self.other], middle


def midpoints(table: Table, count: int) -> list[Midpoint]:
    """The count interval midpoints whose end points bend most, largest first."""
    if count < 0:
        raise TableError(f"midpoint count must not be negative: {count}")
    found = []
    for axis in (1, 2):
        index = table.index_1 if axis == 1 else table.index_2
        lines = table.values.T if axis == 1 else table.values
        for other, line in enumerate(lines):
            bends = [0.0] + [bend(index, line, k) for k in range(1, len(index) - 1)] + [0.0]
            for k in range(len(index) - 1):
                found.append(Midpoint(max(bends[k], bends[k + 1]), axis, k, other))
    found.sort(key=lambda m: (-m.score, m.axis, m.k, m.other))
    return found[:count]
