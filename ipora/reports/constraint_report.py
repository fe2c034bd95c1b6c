"""Our constraint tables against the kit's, and what each point cost to measure.

Every constraint table of our written library of a corner is compared with the kit's table of
the same cell, pin, timing_type and quantity at the kit's grid points, index_1 against index_1.
Our index holds every value of the kit's and may hold more where refinement added points. The
differences are summarised per table and per cell, group and corner, beside the runs and core
seconds per written point that the cells' characterisation reports book for those tables.
"""

from __future__ import annotations

import argparse
import csv
import io
import json
import statistics
import sys
from collections.abc import Callable, Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipora import kit
from ipora.cells.constraint_plan import BOTH, PULSE, KitTable, PlanError, _kit_table, read_kit_constraints
from ipora.cells.constraints import RESOLUTION_S
from ipora.cells.liberty import LibertyError, read_library
from ipora.corners import CornerError
from ipora.reports.worst_corner import WorstCornerError, libraries

PS = 1.0e-12
COMMAND = "python -m ipora.reports.constraint_report"
GROUPS = ("setup", "hold", "recovery", "removal", PULSE)
# A kit value this close to zero gives no useful relative error, so its point is left out of
# the relative median and counted beside it.
NEAR_ZERO_S = RESOLUTION_S
NOT_IN_KIT = "not in the kit"
COLUMNS = ("corner", "cell", "group", "pin", "related", "timing_type", "quantity", "points", "median_diff_ps",
           "worst_diff_ps", "runs_per_point", "core_s_per_point", "kit")


class ConstraintReportError(RuntimeError):
    pass


def group_of(timing_type: str) -> str:
    return PULSE if timing_type == PULSE else timing_type.rsplit("_", 1)[0]


def median(values: Iterable[float]) -> float:
    values = list(values)
    if not values:
        raise ConstraintReportError("no value to take the median of")
    return float(statistics.median(values))


def worst(values: Iterable[float]) -> float:
    """The value of largest magnitude, with its sign; of two equal magnitudes the positive one."""
    values = list(values)
    if not values:
        raise ConstraintReportError("no value to pick the worst of")
    return float(max(values, key=lambda value: (abs(value), value)))


# our tables

def our_tables(path: Path) -> dict[str, tuple[KitTable, ...]]:
    """Every constraint table of every cell of our written library that has one, read as the kit's
    tables are. Two tables of one cell, pin, timing_type and quantity fail."""
    path = Path(path)
    library = read_library(path)
    time_unit = library.attributes.get("time_unit")
    if time_unit != "1ns":
        raise ConstraintReportError(f"{path}: time_unit is {time_unit!r}; the constraint tables are read in 1ns")
    templates = {group.args[0]: group for group in library.find("lu_table_template") if group.args}

    found = {}
    for cell_group in library.find("cell"):
        cell = cell_group.args[0] if cell_group.args else ""
        tables, seen = [], set()
        for pin in cell_group.find("pin"):
            for timing in pin.find("timing"):
                for quantity in BOTH:
                    for table in timing.find(quantity):
                        read = _kit_table(path, cell, pin.args[0] if pin.args else "", timing, table, templates)
                        key = (read.pin, read.timing_type, read.quantity)
                        if key in seen:
                            raise ConstraintReportError(f"{path}:{table.line}: {cell} has two {' '.join(key)} tables")
                        seen.add(key)
                        tables.append(read)
        if tables:
            found[cell] = tuple(tables)
    return found


# the costs booked in the reports

@dataclass(frozen=True)
class Cost:
    points: int
    runs: int
    cpu_s: float

    @property
    def runs_per_point(self) -> float:
        return self.runs / self.points

    @property
    def core_s_per_point(self) -> float:
        return self.cpu_s / self.points


def report_path(reports: Path, corner: str, cell: str) -> Path:
    return Path(reports) / corner / f"{cell}.json"


def _array(path: Path, name: str, entry: Mapping, field: str, shape: tuple[int, ...]) -> np.ndarray:
    try:
        array = np.array(entry.get(field), dtype=float)
    except (TypeError, ValueError):
        array = np.array([])
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise ConstraintReportError(f"{path}: {name} has {field} {entry.get(field)!r}, not "
                                    f"{' by '.join(map(str, shape))} finite numbers")
    return array


def _check_cost(path: Path, name: str, entry: Mapping, field: str, whole: bool) -> float:
    """A table's check_runs or check_cpu_s, 0 when the entry has none."""
    value = entry.get(field, 0)
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not number or not np.isfinite(value) or value < 0 or (whole and value != int(value)):
        kind = "whole number" if whole else "finite number"
        raise ConstraintReportError(f"{path}: {name} books {field} {value!r}, not a {kind} of at least zero")
    return value


def report_costs(path: Path, cell: str, corner: str, tables: Sequence[KitTable]) -> dict[tuple, Cost]:
    """The runs and CPU seconds of each of our tables from the cell's characterisation report: those
    of its written points, shaped as our table, and those of the direct searches that its refinement
    made at checked points (check_runs, check_cpu_s, none in an older report). A missing report,
    one without a constraints part or without one of the tables fails, and so does a point that
    books no run or no CPU time."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ConstraintReportError(f"no characterisation report at {path}, so the cost of {cell} at {corner} "
                                    f"is unknown") from None
    except (OSError, ValueError) as error:
        raise ConstraintReportError(f"{path}: not a readable JSON report ({error})") from None
    if not isinstance(report, dict):
        raise ConstraintReportError(f"{path}: not a characterisation report")
    for name, want in (("cell", cell), ("corner", corner)):
        if name in report and report[name] != want:
            raise ConstraintReportError(f"{path} reports {name} {report[name]}, not {want}")
    part = report.get("constraints")
    if not isinstance(part, dict) or not isinstance(part.get("tables"), list):
        raise ConstraintReportError(f"{path}: the report has no constraints part with a list of tables")

    entries = {}
    for entry in part["tables"]:
        if not isinstance(entry, dict):
            raise ConstraintReportError(f"{path}: a constraint table entry is not a mapping")
        key = (entry.get("pin"), entry.get("timing_type"), entry.get("quantity"))
        if key in entries:
            raise ConstraintReportError(f"{path}: two entries for {' '.join(map(str, key))}")
        entries[key] = entry

    costs = {}
    for table in tables:
        key = (table.pin, table.timing_type, table.quantity)
        entry = entries.get(key)
        if entry is None:
            raise ConstraintReportError(f"{path}: no constraint entry for {cell} {table.name}, which our library "
                                        f"holds")
        if entry.get("related") != table.related:
            raise ConstraintReportError(f"{path}: {table.name} is related to {entry.get('related')}, our library's "
                                        f"table to {table.related}")
        shape = table.values.shape
        runs = _array(path, table.name, entry, "runs", shape)
        cpu_s = _array(path, table.name, entry, "cpu_s", shape)
        if np.any(runs != np.round(runs)) or np.any(runs < 1):
            raise ConstraintReportError(f"{path}: {table.name} books runs {entry['runs']}; every point needs a "
                                        f"whole number of at least one")
        # A reused run folder books its run at no CPU time, which would price the point at nothing.
        if np.any(cpu_s <= 0):
            raise ConstraintReportError(f"{path}: {table.name} books no CPU time at some point ({entry['cpu_s']}), "
                                        f"so its runs were reused and the report measures no cost")
        check_runs = _check_cost(path, table.name, entry, "check_runs", whole=True)
        check_cpu_s = _check_cost(path, table.name, entry, "check_cpu_s", whole=False)
        costs[key] = Cost(table.points, int(runs.sum()) + int(check_runs),
                          float(cpu_s.sum()) + float(check_cpu_s))
    return costs


# the comparison

@dataclass(frozen=True, eq=False)
class Compared:
    """One of our tables beside the kit's, with its cost; kit and ours_at_kit, our values at the
    kit's grid points, are None when the kit has no such table."""

    corner: str
    ours: KitTable
    kit: KitTable | None
    cost: Cost
    ours_at_kit: np.ndarray | None

    @property
    def group(self) -> str:
        return group_of(self.ours.timing_type)

    @property
    def diffs_ps(self) -> np.ndarray:
        """Ours minus the kit's at each of the kit's grid points, in ps, shaped as the kit's table."""
        if self.kit is None:
            raise ConstraintReportError(f"{self.ours.cell} {self.ours.name}: {NOT_IN_KIT}")
        return (self.ours_at_kit - self.kit.values) / PS


@dataclass(frozen=True)
class CornerResult:
    corner: str
    library: Path
    kit_library: Path
    reports: tuple[Path, ...]
    tables: tuple[Compared, ...]
    # kit tables of a cell of ours that our library does not hold
    unwritten: tuple[str, ...]

    @property
    def compared(self) -> list[Compared]:
        return [table for table in self.tables if table.kit is not None]

    def relative(self) -> tuple[list[float], int]:
        """|ours - kit| / |kit| in percent at every compared point whose kit value is at least
        NEAR_ZERO_S from zero, and the number of points left out for being nearer."""
        errors, left_out = [], 0
        for table in self.compared:
            kit_values = table.kit.values.ravel()
            ours = table.ours_at_kit.ravel()
            near = np.abs(kit_values) < NEAR_ZERO_S
            left_out += int(near.sum())
            errors += list(np.abs(ours[~near] - kit_values[~near]) / np.abs(kit_values[~near]) * 100)
        return errors, left_out


def _positions(ours: Sequence[float], kit_index: Sequence[float]) -> list[int | None]:
    """Where each value of the kit's index stands in ours, None where ours lacks it."""
    ours = np.asarray(ours, dtype=float)
    found = []
    for value in kit_index:
        matches = np.flatnonzero(np.isclose(ours, value, rtol=1e-6, atol=0))
        found.append(int(matches[0]) if matches.size else None)
    return found


def _on_kit_grid(library: Path, ours: KitTable, kit_table: KitTable) -> np.ndarray:
    """Our values at the kit's grid points, shaped as the kit's table. Our index must hold every
    value of the kit's index; a missing one fails, naming the axis and the value."""
    where = f"{library}:{ours.line}: {ours.cell} {ours.name}"
    if ours.related != kit_table.related:
        raise ConstraintReportError(f"{where} is related to {ours.related}, the kit's table to {kit_table.related}")
    selection = []
    for name in ("index_1", "index_2"):
        mine, theirs = getattr(ours, name), getattr(kit_table, name)
        if mine is None or theirs is None:
            if mine is not theirs:
                holder = "the kit's table but not ours" if mine is None else "our table but not the kit's"
                raise ConstraintReportError(f"{where}: {name} is in {holder}")
            continue
        positions = _positions(mine, theirs)
        if None in positions:
            missing = theirs[positions.index(None)]
            shown = [round(x / 1e-9, 6) for x in mine]
            raise ConstraintReportError(f"{where}: {name} {shown} ns lacks the kit's value {round(missing / 1e-9, 6)} "
                                        f"ns, so that kit point cannot be compared")
        selection.append(positions)
    return ours.values[np.ix_(*selection)]


def compare_corner(corner: str, library: Path, reports: Path, kit_library: Path) -> CornerResult:
    ours = our_tables(library)
    if not ours:
        raise ConstraintReportError(f"{library} holds no constraint table")
    tables, unwritten, read_reports = [], [], []
    for cell, cell_tables in ours.items():
        kit_tables = {(table.pin, table.timing_type, table.quantity): table
                      for table in read_kit_constraints(kit_library, cell).tables}
        path = report_path(reports, corner, cell)
        costs = report_costs(path, cell, corner, cell_tables)
        read_reports.append(path)
        for table in cell_tables:
            key = (table.pin, table.timing_type, table.quantity)
            kit_table = kit_tables.get(key)
            ours_at_kit = None if kit_table is None else _on_kit_grid(library, table, kit_table)
            tables.append(Compared(corner, table, kit_table, costs[key], ours_at_kit))
        written = {(table.pin, table.timing_type, table.quantity) for table in cell_tables}
        unwritten += [f"{cell} {table.name}" for key, table in kit_tables.items() if key not in written]
    return CornerResult(corner, Path(library), Path(kit_library), tuple(read_reports), tuple(tables),
                        tuple(unwritten))


def compare(libs: Sequence[str | Path], reports: str | Path,
            kit_liberty: Callable[[str], Path] | None = None) -> list[CornerResult]:
    """One result per corner, in name order. libs are paths or globs of our written libraries,
    one a corner; a library that is not ours fails."""
    found = libraries([str(lib) for lib in libs])
    if kit_liberty is None:
        kit_liberty = kit.kit_paths().liberty
    return [compare_corner(corner, path, Path(reports), kit_liberty(corner)) for corner, path in sorted(found.items())]


# the printed report

def _ps(value: float) -> str:
    # rounded first, so that a value just below zero prints as +0.0
    return f"{round(value, 1) + 0.0:+.1f}"


def _group_order(group: str) -> tuple[int, str]:
    return (GROUPS.index(group) if group in GROUPS else len(GROUPS), group)


def group_rows(results: Sequence[CornerResult]) -> list[dict]:
    """Per cell, group and corner over the tables that the kit also has."""
    pooled: dict[tuple[str, str, str], list[Compared]] = {}
    for result in results:
        for table in result.compared:
            pooled.setdefault((table.ours.cell, table.group, result.corner), []).append(table)
    rows = []
    for cell, group, corner in sorted(pooled, key=lambda key: (key[0], _group_order(key[1]), key[2])):
        tables = pooled[(cell, group, corner)]
        diffs = np.concatenate([table.diffs_ps.ravel() for table in tables])
        points = sum(table.cost.points for table in tables)
        rows.append({"cell": cell, "group": group, "corner": corner, "points": points,
                     "median_diff_ps": median(diffs), "worst_diff_ps": worst(diffs),
                     "runs_per_point": sum(table.cost.runs for table in tables) / points,
                     "core_s_per_point": sum(table.cost.cpu_s for table in tables) / points})
    return rows


def table_rows(results: Sequence[CornerResult]) -> list[dict]:
    """Per table, cells in name order and each cell's tables in our library's order; a table the
    kit does not have stands with no difference."""
    rows = []
    for result in results:
        for table in result.tables:
            ours = table.ours
            row = {"corner": result.corner, "cell": ours.cell, "group": table.group, "pin": ours.pin,
                   "related": ours.related, "timing_type": ours.timing_type, "quantity": ours.quantity,
                   "points": ours.points, "median_diff_ps": None, "worst_diff_ps": None,
                   "runs_per_point": table.cost.runs_per_point, "core_s_per_point": table.cost.core_s_per_point,
                   "kit": NOT_IN_KIT if table.kit is None else str(result.kit_library)}
            if table.kit is not None:
                diffs = table.diffs_ps.ravel()
                row["median_diff_ps"], row["worst_diff_ps"] = median(diffs), worst(diffs)
            rows.append(row)
    return sorted(rows, key=lambda row: (row["cell"], row["corner"]))


def corner_line(result: CornerResult) -> str:
    errors, left_out = result.relative()
    near = (f"with {'no' if left_out == 0 else left_out} point{'' if left_out in (0, 1) else 's'} left out for a "
            f"kit value within {NEAR_ZERO_S / PS:g} ps of zero")
    if not errors:
        return f"- {result.corner}: no point to take a relative error at, {near}"
    return f"- {result.corner}: median relative error {median(errors):.2f} percent over {len(errors)} points, {near}"


def banner(results: Sequence[CornerResult], reports: str | Path) -> str:
    libraries_read = ", ".join(f"`{result.library}`" for result in results)
    count = sum(len(result.reports) for result in results)
    return (f"Generated by `{COMMAND}`; do not edit. It read the libraries {libraries_read} and the {count} "
            f"characterisation reports under `{reports}`.")


def _table_cells(row: Mapping) -> list[str]:
    if row["median_diff_ps"] is None:
        median_cell = worst_cell = NOT_IN_KIT
    else:
        median_cell, worst_cell = _ps(row["median_diff_ps"]), _ps(row["worst_diff_ps"])
    return [row["cell"], row["corner"], row["pin"], row["related"], row["timing_type"], row["quantity"],
            str(row["points"]), median_cell, worst_cell, f"{row['runs_per_point']:.2f}",
            f"{row['core_s_per_point']:.2f}"]


def markdown_lines(results: Sequence[CornerResult], reports: str | Path) -> list[str]:
    lines = ["# Constraint tables against the kit's", "", banner(results, reports), "",
             "Each difference is our value minus the kit's at the same grid point, in ps, with index_1 the "
             "constrained pin's slew and index_2 the related pin's. Only the kit's grid points are compared, "
             "and a point that refinement added to our table is left out. The worst difference is the one of "
             "largest magnitude, with its sign. Runs and core-seconds per point are everything that the "
             "characterisation reports book for a table, the direct searches of its refinement included, "
             "divided by the points that our table holds.",
             "",
             "## By cell, group and corner",
             "",
             "| cell | group | corner | points | median diff, ps | worst diff, ps | runs/point | core-s/point |",
             "|---|---|---|---|---|---|---|---|"]
    for row in group_rows(results):
        lines.append(f"| {row['cell']} | {row['group']} | {row['corner']} | {row['points']} "
                     f"| {_ps(row['median_diff_ps'])} | {_ps(row['worst_diff_ps'])} | {row['runs_per_point']:.2f} "
                     f"| {row['core_s_per_point']:.2f} |")

    lines += ["", "## Relative error by corner", "",
              f"The relative error is |ours - kit| / |kit| over every compared point of the corner. A point whose "
              f"kit value lies within {NEAR_ZERO_S / PS:g} ps of zero gives no useful ratio, so it is left out of "
              f"the median and counted.", ""]
    lines += [corner_line(result) for result in results]

    lines += ["", "## By table", "",
              "| cell | corner | pin | related | timing_type | table | points | median diff, ps | worst diff, ps "
              "| runs/point | core-s/point |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(_table_cells(row)) + " |" for row in table_rows(results)]

    unwritten = [(result.corner, name) for result in results for name in result.unwritten]
    if unwritten:
        lines += ["", "Tables of the kit that our library does not hold:", ""]
        lines += [f"- {name} at {corner}" for corner, name in unwritten]
    return lines


def csv_lines(results: Sequence[CornerResult], reports: str | Path) -> list[str]:
    """The per-table rows, headed by the banner as a comment."""
    buffer = io.StringIO()
    buffer.write(f"# {banner(results, reports)}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in table_rows(results):
        writer.writerow({column: "" if row[column] is None
                         else f"{row[column]:.3f}" if isinstance(row[column], float) else row[column]
                         for column in COLUMNS})
    return buffer.getvalue().splitlines()


def report_lines(libs: Sequence[str | Path], reports: str | Path,
                 kit_liberty: Callable[[str], Path] | None = None) -> list[str]:
    """The Markdown report on our libraries (paths or globs, one a corner) and the reports folder."""
    return markdown_lines(compare(libs, reports, kit_liberty), reports)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="our constraint tables against the kit's")
    parser.add_argument("--libs", nargs="+", required=True, help="globs of our written libraries, one a corner")
    parser.add_argument("--reports", required=True,
                        help="the folder of the characterisation reports, CORNER/CELL.json under it")
    parser.add_argument("--out", help="the Markdown report (default the standard output)")
    parser.add_argument("--csv", help="also write the per-table rows to this CSV file")
    parser.add_argument("--run", help="the run that made the libraries, named under the report's first line")
    args = parser.parse_args(argv)
    try:
        results = compare(args.libs, args.reports)
    except (ConstraintReportError, PlanError, LibertyError, WorstCornerError, CornerError, kit.KitError) as error:
        print(f"constraint_report: {error}", file=sys.stderr)
        return 1

    lines = markdown_lines(results, args.reports)
    if args.run:
        lines[3:3] = [f"The libraries and reports come from {args.run}.", ""]
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    if args.csv:
        Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
        Path(args.csv).write_text("\n".join(csv_lines(results, args.reports)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
