"""Two-dimensional timing tables and their bilinear interpolation.

Every place that reads a table goes through Table.lookup, which never extrapolates: a query
outside either index is an error. Refinement checks a table against direct runs at interval
midpoints and cell centres, chosen where the second differences of the values predict an
interpolation error above a share of the arc bound (5 percent or 2 ps).
"""

from __future__ import annotations

from collections.abc import Hashable, Mapping
from dataclasses import dataclass

import numpy as np

ARC_PCT = 5.0
ARC_PS = 2.0
CHECK_SHARE = 0.25
AXIS_SHARE = 0.25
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


# checks predicted from second differences

@dataclass(frozen=True)
class Check:
    """A point for a direct run, the index values that join the grid if the table misses there,
    and the predicted and allowed interpolation error in ns."""

    point: tuple[float, float]
    new_slew: float | None
    new_load: float | None
    predicted_ns: float
    allowed_ns: float

    @property
    def ratio(self) -> float:
        return self.predicted_ns / self.allowed_ns


@dataclass(frozen=True)
class SharedCheck:
    """One direct run at a point for every table of an arc that selected it."""

    point: tuple[float, float]
    new_slew: float | None
    new_load: float | None
    tables: frozenset
    ratio: float
    # per table that selected the point, the (slew, load) it adds on a miss; a table missing here
    # adds the union
    axes: tuple = ()

    def adds(self, table) -> tuple[float | None, float | None]:
        """The index values that a miss of this table at the point adds."""
        return dict(self.axes).get(table, (self.new_slew, self.new_load))


def _allowed(value_ns: float) -> float:
    return max(ARC_PCT / 100.0 * abs(value_ns), ARC_PS * 1e-3)


def _curvature(index: tuple[float, ...], values: np.ndarray) -> np.ndarray:
    """|f''| along the first axis at every node, as twice the second divided difference.

    The first and last node have no second difference and get zero, so an end interval is
    judged by its one interior node.
    """
    x = np.asarray(index)
    slopes = np.diff(values, axis=0) / np.diff(x)[:, None]
    result = np.zeros_like(values)
    result[1:-1] = 2.0 * np.abs(np.diff(slopes, axis=0)) / (x[2:] - x[:-2])[:, None]
    return result


def _check_share(share: float) -> None:
    if not 0.0 <= share <= 1.0:
        raise TableError(f"check share must lie in [0, 1]: {share}")


def predicted_checks(table: Table, share: float = CHECK_SHARE) -> list[Check]:
    """Every interval midpoint and cell centre whose predicted bilinear error exceeds share
    of the error allowed there, worst ratio first."""
    _check_share(share)
    slews, loads = table.index_1, table.index_2
    bend_1 = _curvature(slews, table.values)
    bend_2 = _curvature(loads, table.values.T).T
    found = []

    def consider(point, new_slew, new_load, predicted):
        allowed = _allowed(table.lookup(*point))
        if predicted > share * allowed:
            found.append(Check(point, new_slew, new_load, float(predicted), allowed))

    # slew midpoints on every load
    for i in range(len(slews) - 1):
        middle = 0.5 * (slews[i] + slews[i + 1])
        weight = (slews[i + 1] - slews[i]) ** 2 / 8.0
        for j, load in enumerate(loads):
            consider((middle, load), middle, None, weight * max(bend_1[i, j], bend_1[i + 1, j]))

    # load midpoints on every slew
    for j in range(len(loads) - 1):
        middle = 0.5 * (loads[j] + loads[j + 1])
        weight = (loads[j + 1] - loads[j]) ** 2 / 8.0
        for i, slew in enumerate(slews):
            consider((slew, middle), None, middle, weight * max(bend_2[i, j], bend_2[i, j + 1]))

    # cell centres
    for i in range(len(slews) - 1):
        slew = 0.5 * (slews[i] + slews[i + 1])
        weight_1 = (slews[i + 1] - slews[i]) ** 2 / 8.0
        for j in range(len(loads) - 1):
            load = 0.5 * (loads[j] + loads[j + 1])
            weight_2 = (loads[j + 1] - loads[j]) ** 2 / 8.0
            part_1 = weight_1 * bend_1[i : i + 2, j : j + 2].max()
            part_2 = weight_2 * bend_2[i : i + 2, j : j + 2].max()
            # a miss adds only the axes that carry a fair part of the predicted error, because a
            # bend along one axis alone would otherwise add a whole row or column of the other
            predicted = part_1 + part_2
            consider((slew, load), slew if part_1 >= AXIS_SHARE * predicted else None,
                     load if part_2 >= AXIS_SHARE * predicted else None, predicted)

    found.sort(key=lambda c: (-c.ratio, c.point))
    return found


def line_checks(index: tuple[float, ...], values, share: float = CHECK_SHARE) -> list[float]:
    """The interval midpoints of a one-dimensional table whose predicted linear-interpolation error
    exceeds share of the error allowed there, worst ratio first."""
    _check_share(share)
    values = np.asarray(values, dtype=float)
    if len(index) < 2 or values.shape != (len(index),):
        raise TableError(f"a line of {len(index)} index points needs as many values, has shape {values.shape}")
    if not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
        raise TableError(f"index must be finite and strictly increasing: {list(index)}")
    if not np.all(np.isfinite(values)):
        raise TableError("values must all be finite")
    bends = _curvature(index, values[:, None])[:, 0]
    found = []
    for k in range(len(index) - 1):
        middle = 0.5 * (index[k] + index[k + 1])
        predicted = (index[k + 1] - index[k]) ** 2 / 8.0 * max(bends[k], bends[k + 1])
        allowed = _allowed(float(np.interp(middle, index, values)))
        if predicted > share * allowed:
            found.append((predicted / allowed, middle))
    found.sort(key=lambda entry: (-entry[0], entry[1]))
    return [middle for _, middle in found]


def shared_checks(tables: Mapping[Hashable, Table], share: float = CHECK_SHARE) -> list[SharedCheck]:
    """The checks of all tables of one arc, one per point, worst ratio first."""
    _check_share(share)
    if not tables:
        return []
    first = next(iter(tables.values()))
    for key, table in tables.items():
        if table.index_1 != first.index_1 or table.index_2 != first.index_2:
            raise TableError(f"table {key} is not on the same index as the others")

    merged: dict[tuple[float, float], dict] = {}
    for key, table in tables.items():
        for check in predicted_checks(table, share):
            entry = merged.setdefault(check.point, {"new_slew": None, "new_load": None, "tables": set(), "ratio": 0.0,
                                                    "axes": {}})
            if check.new_slew is not None:
                entry["new_slew"] = check.new_slew
            if check.new_load is not None:
                entry["new_load"] = check.new_load
            entry["tables"].add(key)
            entry["axes"][key] = (check.new_slew, check.new_load)
            entry["ratio"] = max(entry["ratio"], check.ratio)

    shared = [
        SharedCheck(point, entry["new_slew"], entry["new_load"], frozenset(entry["tables"]), entry["ratio"],
                    tuple(sorted(entry["axes"].items(), key=lambda item: str(item[0]))))
        for point, entry in merged.items()
    ]
    shared.sort(key=lambda c: (-c.ratio, c.point))
    return shared
