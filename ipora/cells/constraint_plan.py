"""A dry run of the constraint search on the kit's own tables, to count and price a sample's runs.

The kit's Liberty of a corner gives each constrained pin's tables on CONSTRAINT_4x4 and its
minimum pulse widths. Every point is searched with the project's bisection, in the order a real
run measures it, by a trial that passes on the passing side of the kit's value there, so the
count is what ngspice would run on a cell that matched the kit. The count is priced at a cell's
measured cost per run.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipora import kit
from ipora.cells.constraints import (LARGER_OFFSET_PASSES, RESOLUTION_S, ConstraintError, Label, Verdict,
                                     liberty_value, pulse_floor, search_offset, search_pulse_width,
                                     seed_from_neighbours)
from ipora.cells.liberty import read_library
from ipora.corners import parse

NS = 1.0e-9
PS = 1.0e-12

# A seed through two measured neighbours opens its bracket 32 ps wide. A seed from one
# neighbour, or the starting guess of a table's first point, has no slope to go by and opens
# 64 ps wide, which four doublings take to 1.024 ns.
PAIR_STEP_S = 32 * PS
WIDE_STEP_S = 64 * PS
START_OFFSET_S = 0.0
# float rounding of halved brackets
_SLACK = 1.0e-9

CORES = 2
CORE_USE = 0.86
CORE_USE_SOURCE = "the core use of the last two-core CI run, design review finding 11"

ORDERS = ("slowest-first", "fastest-first")

RISE, FALL = "rise_constraint", "fall_constraint"
BOTH = (RISE, FALL)
PULSE = "min_pulse_width"
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"

_FLIP_FLOP = (("D", "setup_rising", BOTH), ("D", "hold_rising", BOTH), ("RESET_B", "recovery_rising", (RISE,)),
              ("RESET_B", "removal_rising", (RISE,)), ("CLK", PULSE, BOTH), ("RESET_B", PULSE, (FALL,)))

# The tables each cell is measured on: constrained pin, timing_type and the edges of the pin.
# A pulse's rise_constraint is its high pulse and its fall_constraint its low one.
PLANNED = {
    "sg13g2_dfrbpq_1": _FLIP_FLOP,
    "sg13g2_dfrbp_2": _FLIP_FLOP,
    "sg13g2_sdfbbp_1": tuple((pin, f"{group}_rising", BOTH) for pin in ("D", "SCD", "SCE")
                             for group in ("setup", "hold"))
    + tuple((pin, f"{group}_rising", (RISE,)) for pin in ("RESET_B", "SET_B") for group in ("recovery", "removal"))
    + (("CLK", PULSE, BOTH), ("RESET_B", PULSE, (FALL,)), ("SET_B", PULSE, (FALL,))),
    "sg13g2_dlhq_1": (("D", "setup_falling", BOTH), ("D", "hold_falling", BOTH), ("GATE", PULSE, (RISE,))),
    "sg13g2_slgcp_1": (("GATE", "setup_rising", BOTH), ("GATE", "hold_rising", BOTH), ("SCE", "setup_rising", BOTH),
                       ("SCE", "hold_rising", BOTH), ("CLK", PULSE, BOTH)),
}


class PlanError(ValueError):
    pass


# the kit's tables

@dataclass(frozen=True, eq=False)
class KitTable:
    """One kit constraint table: slews in seconds, index_1 the constrained pin's, and the kit's
    values in seconds as Liberty writes them."""

    cell: str
    pin: str
    related: str
    timing_type: str
    quantity: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    values: np.ndarray
    line: int

    @property
    def pulse(self) -> bool:
        return self.timing_type == PULSE

    @property
    def group(self) -> str:
        return PULSE if self.pulse else self.timing_type.split("_")[0]

    @property
    def edge(self) -> str:
        if self.pulse:
            return f"{self.pin} {'high' if self.quantity == RISE else 'low'}"
        return f"{self.pin} {'rise' if self.quantity == RISE else 'fall'}"

    @property
    def name(self) -> str:
        return f"{self.pin} {self.timing_type} {self.quantity}"

    @property
    def points(self) -> int:
        return int(self.values.size)


@dataclass(frozen=True)
class KitConstraints:
    path: Path
    cell: str
    tables: tuple[KitTable, ...]
    # constraint tables of the kit's cell that the plan does not measure
    unplanned: tuple[str, ...]


def _numbers(where: str, name: str, *groups) -> list[float]:
    """The numbers of a complex attribute, from the first group that has it."""
    for group in groups:
        if name in group.complex:
            words = [word.strip() for word in ",".join(group.complex[name][0]).split(",")]
            break
    else:
        raise PlanError(f"{where}: no {name}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise PlanError(f"{where}: {name} holds {', '.join(words)!r}, which is not a list of numbers") from None
    if not all(math.isfinite(number) for number in numbers):
        raise PlanError(f"{where}: {name} holds a value that is not finite")
    return numbers


def _slews(where: str, name: str, *groups) -> tuple[float, ...]:
    values = _numbers(where, name, *groups)
    if not values or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise PlanError(f"{where}: {name} {values} is not a positive, strictly increasing slew index")
    return tuple(value * NS for value in values)


def _kit_table(path: Path, cell: str, pin: str, timing, table, templates) -> KitTable:
    timing_type, quantity = timing.attributes["timing_type"], table.kind
    where = f"{path}:{table.line}: {cell} pin {pin} {timing_type} {quantity}"
    related = timing.attributes.get("related_pin")
    if not related:
        raise PlanError(f"{where}: the timing group has no related_pin")
    name = table.args[0] if table.args else None
    template = templates.get(name)
    if template is None:
        raise PlanError(f"{where}: template {name!r} is not defined in the library")

    pulse = timing_type == PULSE
    variable_1, variable_2 = template.attributes.get("variable_1"), template.attributes.get("variable_2")
    if variable_1 != CONSTRAINED:
        raise PlanError(f"{where}: template {name} has variable_1 {variable_1}, not {CONSTRAINED}, so its index_1 "
                        f"is not the constrained pin's slew")
    if pulse and variable_2 is not None:
        raise PlanError(f"{where}: template {name} has a variable_2 ({variable_2}); a pulse width has one slew")
    if not pulse and variable_2 != RELATED:
        raise PlanError(f"{where}: template {name} has variable_2 {variable_2}, not {RELATED}")

    index_1 = _slews(where, "index_1", table, template)
    index_2 = None if pulse else _slews(where, "index_2", table, template)
    flat = _numbers(where, "values", table)
    shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
    if len(flat) != math.prod(shape):
        raise PlanError(f"{where}: {len(flat)} values for an index of {' by '.join(map(str, shape))}")
    values = np.array(flat, dtype=float).reshape(shape) * NS
    return KitTable(cell, pin, related, timing_type, quantity, index_1, index_2, values, table.line)


def read_kit_constraints(path: Path, cell: str) -> KitConstraints:
    """The planned constraint tables of one cell from the kit's Liberty of a corner. A missing or
    garbled group fails naming the cell and pin."""
    path = Path(path)
    if cell not in PLANNED:
        raise PlanError(f"{cell}: no constraint plan; the planned cells are {', '.join(PLANNED)}")
    library = read_library(path)
    time_unit = library.attributes.get("time_unit")
    if time_unit != "1ns":
        raise PlanError(f"{path}: time_unit is {time_unit!r}; the constraint tables are read in 1ns")
    found = [group for group in library.find("cell") if group.args and group.args[0] == cell]
    if len(found) != 1:
        raise PlanError(f"{path} holds {len(found)} cells named {cell}, not one")
    cell_group = found[0]
    templates = {group.args[0]: group for group in library.find("lu_table_template") if group.args}

    tables = []
    for pin, timing_type, quantities in PLANNED[cell]:
        pins = [group for group in cell_group.find("pin") if group.args and group.args[0] == pin]
        if len(pins) != 1:
            raise PlanError(f"{path}: {cell} has {len(pins)} pin groups {pin}, not one")
        timings = [group for group in pins[0].find("timing") if group.attributes.get("timing_type") == timing_type]
        if len(timings) != 1:
            raise PlanError(f"{path}:{pins[0].line}: {cell} pin {pin} has {len(timings)} {timing_type} groups, not one")
        for quantity in quantities:
            chosen = timings[0].find(quantity)
            if len(chosen) != 1:
                raise PlanError(f"{path}:{timings[0].line}: {cell} pin {pin} {timing_type} has {len(chosen)} "
                                f"{quantity} tables, not one")
            tables.append(_kit_table(path, cell, pin, timings[0], chosen[0], templates))

    planned = {(pin, timing_type, quantity) for pin, timing_type, quantities in PLANNED[cell]
               for quantity in quantities}
    unplanned = []
    for pin in cell_group.find("pin"):
        for timing in pin.find("timing"):
            for quantity in BOTH:
                key = (pin.args[0] if pin.args else "", timing.attributes.get("timing_type", ""), quantity)
                if timing.find(quantity) and key not in planned:
                    unplanned.append(" ".join(key))
    return KitConstraints(path, cell, tuple(tables), tuple(unplanned))


# the dry run

def measuring_order(shape: tuple[int, ...], order: str = "slowest-first") -> list[tuple[int, ...]]:
    """The points of a table in the order they are measured.

    Seeds come from the measured points on a point's own row and column, so any order that
    reaches a point after those beyond it on both gives the same seeds, and only the corner it
    starts from matters. Slowest first, every extrapolation reaches less far than the spacing of
    the pair it extrapolates from, because the slew index widens toward slow slews."""
    if order not in ORDERS:
        raise PlanError(f"order {order!r} is not one of {', '.join(ORDERS)}")
    if len(shape) == 1:
        # A pulse's floor rises with its slew, so a seed taken from a slower neighbour lies far
        # above a faster point's floor. Pulse tables therefore run from the fastest slew up.
        return [(k,) for k in range(shape[0])]
    if len(shape) != 2:
        raise PlanError(f"a constraint table has one or two indices, not {len(shape)}")
    points = [(i, j) for i in range(shape[0]) for j in range(shape[1])]
    return points[::-1] if order == "slowest-first" else points


def has_pair(measured: np.ndarray, point: tuple[int, ...]) -> bool:
    """Whether a row or column through the point holds two measured values to extrapolate from."""
    for axis in range(measured.ndim):
        line = tuple(slice(None) if a == axis else point[a] for a in range(measured.ndim))
        if np.count_nonzero(np.isfinite(measured[line])) >= 2:
            return True
    return False


@dataclass(frozen=True)
class PointResult:
    point: tuple[int, ...]
    slews_s: tuple[float, ...]
    kit_s: float
    runs: int
    # within: on the passing side within 1 ps; floor: at the pulse's full ramp, above the kit;
    # failed: the search raised; off: found, but not within 1 ps of the kit on its passing side
    outcome: str
    written_s: float | None
    note: str

    @property
    def slews(self) -> str:
        return " by ".join(f"{slew / PS:.1f}" for slew in self.slews_s) + " ps"


@dataclass(frozen=True)
class TableResult:
    table: KitTable
    points: tuple[PointResult, ...]

    @property
    def runs(self) -> int:
        return sum(point.runs for point in self.points)

    def count(self, *outcomes: str) -> int:
        return sum(point.outcome in outcomes for point in self.points)


def _dry_run_point(table: KitTable, point: tuple[int, ...], measured: np.ndarray, larger_passes: bool) -> PointResult:
    axes = (table.index_1,) if table.index_2 is None else (table.index_1, table.index_2)
    slews = tuple(axis[k] for axis, k in zip(axes, point))
    kit_value = float(table.values[point])
    boundary = kit_value if table.pulse else liberty_value(table.group, kit_value)
    folder = Path("dry-run", table.cell, table.pin, table.timing_type, table.quantity, "_".join(map(str, point)))
    made = []

    def trial(x: float) -> Verdict:
        made.append(x)
        passed = x >= boundary if larger_passes else x <= boundary
        side = "passing" if passed else "failing"
        return Verdict(passed, folder / f"trial_{len(made)}", f"on the {side} side of the kit's value")

    start = pulse_floor(slews[0]) if table.pulse else START_OFFSET_S
    seed = seed_from_neighbours(measured, point, start=start, index_1=axes[0],
                                index_2=axes[1] if len(axes) == 2 else None)
    step = PAIR_STEP_S if has_pair(measured, point) else WIDE_STEP_S
    label = Label(table.cell, table.timing_type, table.edge, slews)
    try:
        if table.pulse:
            result = search_pulse_width(trial, seed_s=seed, step_s=step, slew_s=slews[0], label=label)
        else:
            result = search_offset(trial, seed_s=seed, step_s=step, larger_passes=larger_passes, label=label)
    except ConstraintError as error:
        return PointResult(point, slews, kit_value, len(made), "failed", None, str(error))

    measured[point] = result.value_s
    written = result.value_s if table.pulse else liberty_value(table.group, result.value_s)
    margin = written - kit_value
    if 0 <= margin <= RESOLUTION_S * (1 + _SLACK):
        return PointResult(point, slews, kit_value, result.runs, "within", written,
                           f"{margin / PS:.3f} ps above the kit's value")
    if result.at_low_end and margin > 0:
        return PointResult(point, slews, kit_value, result.runs, "floor", written,
                           f"passes at its full ramp, {margin / PS:.1f} ps above the kit's value")
    return PointResult(point, slews, kit_value, result.runs, "off", written,
                       f"written {margin / PS:+.3f} ps from the kit's value, outside its 1 ps on the passing side")


def dry_run_table(table: KitTable, order: str = "slowest-first") -> TableResult:
    """Every point of one table searched against the kit's values, in the measuring order. A
    failed point stays unmeasured, and the points after it are seeded without it."""
    larger_passes = True if table.pulse else LARGER_OFFSET_PASSES[table.group]
    measured = np.full(table.values.shape, np.nan)
    points = [_dry_run_point(table, point, measured, larger_passes)
              for point in measuring_order(table.values.shape, order)]
    return TableResult(table, tuple(points))


@dataclass(frozen=True)
class CellDryRun:
    kit_tables: KitConstraints
    corner: str
    order: str
    tables: tuple[TableResult, ...]

    @property
    def runs(self) -> int:
        return sum(table.runs for table in self.tables)

    @property
    def points(self) -> int:
        return sum(table.table.points for table in self.tables)

    @property
    def failed(self) -> int:
        return sum(table.count("failed", "off") for table in self.tables)

    def groups(self) -> dict[tuple[str, str], list[TableResult]]:
        found: dict[tuple[str, str], list[TableResult]] = {}
        for table in self.tables:
            found.setdefault((table.table.pin, table.table.timing_type), []).append(table)
        return found


def dry_run_cell(path: Path, cell: str, corner: str, order: str = "slowest-first") -> CellDryRun:
    kit_tables = read_kit_constraints(path, cell)
    return CellDryRun(kit_tables, corner, order, tuple(dry_run_table(table, order) for table in kit_tables.tables))


# pricing

@dataclass(frozen=True)
class Price:
    core_s_per_run: float
    source: str


def given_price(core_s_per_run: float) -> Price:
    if not (math.isfinite(core_s_per_run) and core_s_per_run > 0):
        raise PlanError(f"cost per run {core_s_per_run!r} core-seconds is not a positive number")
    return Price(core_s_per_run, "given on the command line")


def default_report(build: Path, cell: str, corner: str) -> Path:
    """Where ipora run writes a cell's characterisation report."""
    return Path(build) / "reports" / corner / f"{cell}.json"


def report_price(path: Path, cell: str, corner: str) -> Price:
    """The cost per run of a cell's characterisation at a corner: its runs' CPU time over their
    number, the pilot and the step check included."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise PlanError(f"no characterisation report at {path}; give --cost-s-per-run or --report") from None
    except (OSError, ValueError) as error:
        raise PlanError(f"{path}: not a readable JSON report ({error})") from None
    if not isinstance(report, dict):
        raise PlanError(f"{path}: not a characterisation report")
    if "cells" in report and "counts" not in report:
        raise PlanError(f"{path} is a run summary; give the cell's own report, "
                        f"{default_report(path.parent.parent, cell, corner)}")
    if report.get("cell") != cell or report.get("corner") != corner:
        raise PlanError(f"{path} reports {report.get('cell')} at {report.get('corner')}, not {cell} at {corner}")

    counts = report.get("counts")
    if not isinstance(counts, dict):
        raise PlanError(f"{path}: the report has no counts")
    runs, cpu_s = counts.get("runs"), counts.get("cpu_s")
    if not (isinstance(runs, int) and runs > 0 and isinstance(cpu_s, (int, float)) and math.isfinite(cpu_s)):
        raise PlanError(f"{path}: counts {counts} hold no number of runs and CPU seconds")
    # A reused run folder books its run at no CPU time, so a report that reused any understates
    # the cost. A zero beside a run count is the one trace of it that the report keeps.
    for name in ("counts", "pilot_and_step_check_counts"):
        part = report.get(name) or {}
        if part.get("runs", 0) > 0 and not part.get("cpu_s", 0) > 0:
            raise PlanError(f"{path}: the {part['runs']} runs of its {name} took no CPU time, so they were reused "
                            f"from earlier folders and the report measures no cost")
    return Price(cpu_s / runs, f"{cpu_s:.0f} core-seconds over {runs} runs in {path}")


def core_minutes(runs: int, price: Price) -> float:
    return runs * price.core_s_per_run / 60


def wall_minutes(minutes: float, core_use: float) -> float:
    """Wall minutes on two cores that are busy core_use of the time."""
    return minutes / (CORES * core_use)


# the printed table

def _ps(seconds: float) -> str:
    return f"{seconds / PS:.1f} ps"


def _runs(count: int) -> str:
    return f"{count} run" if count == 1 else f"{count} runs"


def report_lines(result: CellDryRun, price: Price, core_use: float, core_use_source: str,
                 every_point: bool = False) -> list[str]:
    kit_tables = result.kit_tables
    lines = [f"constraint dry run of {kit_tables.cell} at {result.corner} on the kit's tables of {kit_tables.path}",
             f"two-dimensional tables {result.order}, pulse widths fastest first; brackets open "
             f"{PAIR_STEP_S / PS:g} ps wide from a seed through two neighbours and {WIDE_STEP_S / PS:g} ps otherwise",
             "",
             f"{'pin':<8} {'timing_type':<16} {'table':<16} {'points':>6} {'runs':>6} {'per point':>9} "
             f"{'failed':>6} {'at floor':>8} {'core-min':>8}"]
    for table in result.tables:
        kit_table = table.table
        lines.append(f"{kit_table.pin:<8} {kit_table.timing_type:<16} {kit_table.quantity:<16} {kit_table.points:>6} "
                     f"{table.runs:>6} {table.runs / kit_table.points:>9.2f} {table.count('failed', 'off'):>6} "
                     f"{table.count('floor'):>8} {core_minutes(table.runs, price):>8.2f}")

    lines += ["", f"{'pin':<8} {'group':<16} {'points':>6} {'runs':>6} {'core-min':>8}"]
    for (pin, timing_type), tables in result.groups().items():
        runs = sum(table.runs for table in tables)
        points = sum(table.table.points for table in tables)
        lines.append(f"{pin:<8} {timing_type:<16} {points:>6} {runs:>6} {core_minutes(runs, price):>8.2f}")

    minutes = core_minutes(result.runs, price)
    lines += ["",
              f"{kit_tables.cell} at {result.corner}: {result.points} points, {result.runs} runs, "
              f"{result.runs / result.points:.2f} a point, {result.failed} failed",
              f"priced at {price.core_s_per_run:.3g} core-seconds a run ({price.source}): {minutes:.1f} core-minutes, "
              f"{wall_minutes(minutes, core_use):.1f} wall minutes on {CORES} cores at {core_use * 100:.0f} percent "
              f"core use ({core_use_source})"]

    for table in result.tables:
        for point in table.points:
            if point.outcome in ("failed", "off"):
                lines.append(f"{point.outcome}: {table.table.name} at {point.slews} after {_runs(point.runs)}: "
                             f"{point.note}")
    for table in result.tables:
        for point in table.points:
            if point.outcome == "floor":
                lines.append(f"at floor: {table.table.name} at {point.slews}: written {_ps(point.written_s)}, "
                             f"the kit {_ps(point.kit_s)}, in {_runs(point.runs)}")
    for name in kit_tables.unplanned:
        lines.append(f"not planned, not counted: {name}")

    if every_point:
        lines += ["", f"{'table':<40} {'slews':<22} {'kit':>10} {'written':>10} {'runs':>4}  outcome"]
        for table in result.tables:
            for point in table.points:
                written = "" if point.written_s is None else _ps(point.written_s)
                lines.append(f"{table.table.name:<40} {point.slews:<22} {_ps(point.kit_s):>10} {written:>10} "
                             f"{point.runs:>4}  {point.outcome}")
    return lines


def dry_run_command(cell: str, corner_name: str, *, cost_s_per_run: float | None = None, report: str | None = None,
                    build: Path = Path("build"), order: str = "slowest-first", core_use: float | None = None,
                    every_point: bool = False) -> tuple[list[str], bool]:
    """The printed dry run of one cell at one corner, and whether every search ended on the kit's value."""
    corner = parse(corner_name).name
    if cost_s_per_run is not None:
        price = given_price(cost_s_per_run)
    else:
        price = report_price(Path(report) if report else default_report(build, cell, corner), cell, corner)
    if core_use is None:
        core_use, core_use_source = CORE_USE, CORE_USE_SOURCE
    elif math.isfinite(core_use) and 0 < core_use <= 1:
        core_use_source = "given on the command line"
    else:
        raise PlanError(f"core use {core_use!r} is not a fraction above 0 and at most 1")
    result = dry_run_cell(kit.kit_paths().liberty(corner), cell, corner, order)
    return report_lines(result, price, core_use, core_use_source, every_point), result.failed == 0
