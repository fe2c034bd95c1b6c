"""Written constraint tables of one cell against direct searches between their grid points.

At each bench point the table is looked up as OpenSTA reads it, bilinear over the constrained
pin's and the related pin's slews, and compared with a direct search by the characterisation's
own trials and pass rule, seeded at the lookup. The points lie in the two end cells of the kit's
grid off its diagonal: their centres, and the points a third and two thirds of the way into them,
which refinement never checks, because it only halves intervals.
"""

from __future__ import annotations

import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from ipora.cells import constraint_runs
from ipora.cells.constraints import ConstraintError, liberty_value
from ipora.cells.liberty import read_constraints
from ipora.cells.table import ARC_PCT, ARC_PS, Table
from ipora.run import spice

NS = 1.0e-9
PS = 1.0e-12
# every run of the bench is counted against this
BUDGET_RUNS = 1500
FIGURES = ("constraint_error_ratio", "constraint_error_pct", "constraint_error_ps", "constraint_points", "runs")


def bench_points(index_1: Sequence[float], index_2: Sequence[float] | None) -> list[tuple[float, ...]]:
    """The bench points of a table on the kit's index, in ns."""
    def into(index, k, share):
        return index[k] + share * (index[k + 1] - index[k])

    last_1 = len(index_1) - 2
    if index_2 is None:
        return [(into(index_1, 0, 0.5),), (into(index_1, last_1, 0.5),), (into(index_1, 0, 1 / 3),),
                (into(index_1, last_1, 2 / 3),)]
    last_2 = len(index_2) - 2
    return [(into(index_1, 0, 0.5), into(index_2, last_2, 0.5)), (into(index_1, last_1, 0.5), into(index_2, 0, 0.5)),
            (into(index_1, 0, 1 / 3), into(index_2, last_2, 2 / 3)),
            (into(index_1, last_1, 2 / 3), into(index_2, 0, 1 / 3))]


def lookup(index_1, index_2, values, point: tuple[float, ...]) -> float:
    """The written value at a point, in ns, never extrapolated."""
    if index_2 is None:
        (slew,) = point
        if not index_1[0] <= slew <= index_1[-1]:
            raise ConstraintError(f"{slew} ns lies outside the index {list(index_1)}")
        return float(np.interp(slew, index_1, values))
    return Table(tuple(index_1), tuple(index_2), np.asarray(values)).lookup(*point)


def error_row(key: tuple, point: tuple[float, ...], table_ns: float, direct_ns: float) -> dict:
    """One table at one point: the error of the lookup over the error allowed there."""
    allowed_ns = max(ARC_PCT / 100 * abs(direct_ns), ARC_PS * 1e-3)
    error_ns = table_ns - direct_ns
    return {"pin": key[0], "related": key[1], "timing_type": key[2], "quantity": key[3], "slews_ns": list(point),
            "table_ns": table_ns, "direct_ns": direct_ns, "error_ps": error_ns * 1e3,
            "error_pct": 100 * abs(error_ns) / abs(direct_ns) if direct_ns else float("inf"),
            "allowed_ps": allowed_ns * 1e3, "ratio": abs(error_ns) / allowed_ns}


def figures(rows: Sequence[Mapping], runs: int) -> dict[str, float]:
    if not rows:
        raise ConstraintError("no constraint table was judged, so the bench has no figure")
    return {"constraint_error_ratio": max(row["ratio"] for row in rows),
            "constraint_error_pct": max(row["error_pct"] for row in rows),
            "constraint_error_ps": max(abs(row["error_ps"]) for row in rows),
            "constraint_points": len(rows), "runs": runs}


def compare(bench, library: Path, kit_index: tuple, settings) -> dict:
    """Every constraint table that the library holds for the bench's cell, at its bench points."""
    cell, corner = bench.cell, bench.corner
    held = read_constraints(library).get(cell.name, {})
    if not held:
        raise ConstraintError(f"{library} holds no constraint table of {cell.name}, so there is nothing to judge at "
                              f"{corner.name}")
    specs = constraint_runs.cell_specs(cell)
    unknown = sorted(" ".join(key) for key in held if key not in specs)
    if unknown:
        raise ConstraintError(f"{library}: {cell.name} holds constraint tables that no trial measures: "
                              f"{', '.join(unknown)}")
    searches = constraint_runs.CellConstraints(bench, *kit_index, BUDGET_RUNS, {}, threading.Lock(), None,
                                               settings.refinement_share, settings.refinement_rounds)
    tasks = []
    for key, (index_1, index_2, values) in sorted(held.items()):
        kit_2 = None if index_2 is None else kit_index[1]
        for point in bench_points(kit_index[0], kit_2):
            tasks.append((key, point, lookup(index_1, index_2, values, point)))

    def direct(task):
        key, point, table_ns = task
        group_specs = specs[key]
        raw = table_ns * NS if group_specs[0].pulse else liberty_value(group_specs[0].group, table_ns * NS)
        return searches.search_between(group_specs, point, {spec.name: raw for spec in group_specs})

    with ThreadPoolExecutor(max_workers=max(1, min(len(tasks), spice.workers()))) as pool:
        found = list(pool.map(direct, tasks))
    rows = [error_row(key, point, table_ns, result["written_s"] / NS) | {"runs": result["runs"],
                                                                          "side": result["side"]}
            for (key, point, table_ns), result in zip(tasks, found)]
    runs = searches.counts.runs
    return {"cell": cell.name, "corner": corner.name, "library": str(library), "rows": rows,
            "relaxed_runs": searches.relaxed_runs, "runs": runs, "reused": searches.counts.reused,
            "cpu_s": searches.counts.cpu_s, "figures": figures(rows, runs)}


def figure_lines(found: Mapping[str, float]) -> list[str]:
    return [f"{name} = {found[name]:.6g}" for name in FIGURES]
