"""Corner ratios: the delay at a corner over the delay at tt_1p20V_25C, from our written tables
and from fresh ngspice runs at both corners.

Every delay table of a cell is read at two points that lie on the grid of neither corner's
table: the geometric middle of the third interval of the kit's delay index in each axis, and the
geometric middle of the last interval of both grids together. Both corners are run in ngspice
at those points in every side state, and the slowest state is taken as the tables take it. The
ratio of the tables is held to the ratio of the runs through the delay that it implies at the
corner, within 5 percent or 2 ps.
"""

from __future__ import annotations

import glob
import math
from collections.abc import Iterable, Mapping, Sequence
from pathlib import Path

from ipora.cells import arcs, characterize, liberty
from ipora.cells.table import ARC_PCT, ARC_PS, Table
from ipora.corners import Corner, parse
from ipora.run import joblist, spice

REFERENCE = parse("tt_1p20V_25C")
DELAY_KINDS = ("cell_rise", "cell_fall")
# the interval of the kit's delay index whose geometric middle is the first point, in each axis
MIDDLE_INTERVAL = 2
# Liberty is written to six digits, so a point closer than this share to an index value is on it
ON_GRID = 1e-5
FIGURES = ("corner_ratio_error_ratio", "corner_ratio_error_pct", "corner_ratio_error_ps", "corner_ratio_points",
           "runs")


class RatioError(RuntimeError):
    pass


# the written tables

def library_path(pattern: str, corner: Corner) -> Path:
    """The one written library that the pattern gives at the corner; its header must state it."""
    if "{corner}" not in pattern:
        raise RatioError(f"library pattern {pattern!r} has no {{corner}}")
    wanted = pattern.replace("{corner}", corner.name)
    found = sorted(glob.glob(wanted))
    if len(found) != 1:
        raise RatioError(f"{wanted} matches {len(found)} libraries, not one")
    path = Path(found[0])
    stated = liberty.library_corner(path)
    if stated != corner:
        raise RatioError(f"{path} is the library of {stated.name}, not {corner.name}")
    return path


def delay_tables(path: Path, cell: str) -> dict[tuple, Table]:
    """The cell_rise and cell_fall tables of one cell; a library without the cell or without a
    delay table fails."""
    found = {key: table for key, table in liberty.cell_tables(path, cell).items() if key[3] in DELAY_KINDS}
    if not found:
        raise RatioError(f"{path}: {cell} has no delay table")
    return found


def arc_keys(cell: characterize.CellView) -> dict[tuple, arcs.Arc]:
    """Each delay table key that the cell's arcs measure, with its arc."""
    found = {}
    for arc in arcs.cell_arcs(cell):
        for step in arc.sequence(arc.states[0]).steps:
            for measured in step.measured:
                key = characterize.table_keys(measured)[0]
                if key in found:
                    raise RatioError(f"{cell.name}: {'/'.join(key)} is measured by two arcs")
                found[key] = arc
    return found


def matched_keys(corner_tables: Mapping, reference_tables: Mapping, measured: Mapping, corner: Corner,
                 cell: str) -> list[tuple]:
    """The delay keys, which both libraries and the cell's arcs must hold alike."""
    for name, tables in ((corner.name, corner_tables), (REFERENCE.name, reference_tables)):
        for key in measured:
            if key not in tables:
                raise RatioError(f"the {name} library has no {'/'.join(key)} table of {cell}")
        for key in tables:
            if key not in measured:
                raise RatioError(f"the {name} library has a {'/'.join(key)} table of {cell} that no arc measures")
    return sorted(measured)


# the points

def geometric_middle(low: float, high: float) -> float:
    if not 0 < low < high:
        raise RatioError(f"no geometric middle of the interval {low} to {high}")
    return math.sqrt(low * high)


def on_index(value: float, index: Sequence[float]) -> bool:
    return any(abs(value - point) <= ON_GRID * abs(point) for point in index)


def check_off_grid(point: tuple[float, float], tables: Mapping[str, Table]) -> None:
    """A point on the index of any of the tables, in either axis, is refused."""
    slew, load = point
    for name, table in tables.items():
        if on_index(slew, table.index_1):
            raise RatioError(f"slew {slew:.6g} ns lies on the index of the {name} table")
        if on_index(load, table.index_2):
            raise RatioError(f"load {load:.6g} pF lies on the index of the {name} table")


def last_middle(first: Sequence[float], second: Sequence[float]) -> float:
    """The geometric middle of the last interval of both indices together, inside both."""
    top = min(first[-1], second[-1])
    below = [x for x in sorted(set(first) | set(second)) if x < top]
    if not below:
        raise RatioError(f"the indices {list(first)} and {list(second)} share no interval")
    return geometric_middle(below[-1], top)


def table_points(corner_table: Table, reference_table: Table, base_1: Sequence[float],
                 base_2: Sequence[float]) -> list[tuple[float, float]]:
    """The middle point from the kit's index, then the point in the last interval of both tables."""
    for name, base in (("slew", base_1), ("load", base_2)):
        if len(base) < MIDDLE_INTERVAL + 2:
            raise RatioError(f"the kit's {name} index {list(base)} has no interval {MIDDLE_INTERVAL + 1}")
    middle = (geometric_middle(base_1[MIDDLE_INTERVAL], base_1[MIDDLE_INTERVAL + 1]),
              geometric_middle(base_2[MIDDLE_INTERVAL], base_2[MIDDLE_INTERVAL + 1]))
    last = (last_middle(corner_table.index_1, reference_table.index_1),
            last_middle(corner_table.index_2, reference_table.index_2))
    for point in (middle, last):
        check_off_grid(point, {"corner": corner_table, "reference": reference_table})
    return [middle, last]


# rows and figures

def ratio_row(table_corner_ns: float, table_reference_ns: float, ngspice_corner_ns: float,
              ngspice_reference_ns: float) -> dict:
    """Both ratios, and the error of the table's ratio on the delay that it implies at the corner
    from the reference run, against 5 percent of the corner's run or 2 ps."""
    values = {"table_corner_ps": table_corner_ns * 1e3, "table_tt_ps": table_reference_ns * 1e3,
              "ngspice_corner_ps": ngspice_corner_ns * 1e3, "ngspice_tt_ps": ngspice_reference_ns * 1e3}
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise RatioError(f"{name} is {value}, not a positive delay")
    ratio_table = values["table_corner_ps"] / values["table_tt_ps"]
    ratio_ngspice = values["ngspice_corner_ps"] / values["ngspice_tt_ps"]
    error = (ratio_table - ratio_ngspice) * values["ngspice_tt_ps"]
    allowed = max(ARC_PCT / 100 * values["ngspice_corner_ps"], ARC_PS)
    return values | {"ratio_table": ratio_table, "ratio_ngspice": ratio_ngspice, "error_ps": error,
                     "error_pct": error / values["ngspice_corner_ps"] * 100, "allowed_ps": allowed,
                     "ratio": abs(error) / allowed}


def figures(rows: Sequence[Mapping], runs: int) -> dict[str, float]:
    """The worst ratio, percent and ps over the rows, each on its own."""
    if not rows:
        raise RatioError("no corner ratio to judge")
    for row in rows:
        for name in ("ratio", "error_pct", "error_ps"):
            if not math.isfinite(row[name]):
                raise RatioError(f"{row.get('table', 'a row')} has no finite {name}: {row[name]}")
    return {"corner_ratio_error_ratio": max(row["ratio"] for row in rows),
            "corner_ratio_error_pct": max(abs(row["error_pct"]) for row in rows),
            "corner_ratio_error_ps": max(abs(row["error_ps"]) for row in rows),
            "corner_ratio_points": len(rows), "runs": runs}


def figure_lines(found: Mapping[str, float]) -> list[str]:
    return [f"{name} = {found[name]:.6g}" for name in FIGURES]


# the runs

def measure_arc(bench: characterize.Bench, arc: arcs.Arc, points: Sequence[tuple[float, float]]) -> dict:
    """Per point, the delay of every table of the arc in ns, the slowest over all its side states."""
    run = characterize.ArcRun(bench, arc)
    return dict(zip(points, run.measure(list(points))))


def compare(corner_bench: characterize.Bench, reference_bench: characterize.Bench, corner_library: Path,
            reference_library: Path) -> dict:
    """Every delay table of the bench's cell at its points, the tables against both corners' runs."""
    cell, corner = corner_bench.cell, corner_bench.corner
    if reference_bench.corner != REFERENCE or reference_bench.cell.name != cell.name:
        raise RatioError(f"the reference bench is {reference_bench.cell.name} at {reference_bench.corner.name}, "
                         f"not {cell.name} at {REFERENCE.name}")
    measured = arc_keys(cell)
    corner_tables = delay_tables(corner_library, cell.name)
    reference_tables = delay_tables(reference_library, cell.name)
    keys = matched_keys(corner_tables, reference_tables, measured, corner, cell.name)
    base_1, base_2 = corner_bench.header.delay_index_1, corner_bench.header.delay_index_2
    points = {key: table_points(corner_tables[key], reference_tables[key], base_1, base_2) for key in keys}
    report = {"cell": cell.name, "corner": corner.name, "reference": REFERENCE.name,
              "libraries": {corner.name: str(corner_library), REFERENCE.name: str(reference_library)},
              "point_rule": point_rule(base_1, base_2)}

    if corner == REFERENCE:
        rows = [reference_row(key, point, corner_tables[key].lookup(*point))
                for key in keys for point in points[key]]
        report |= {"rows": rows, "runs": {}, "cpu_s": {},
                   "note": f"at {REFERENCE.name} both ratios are 1 at every point, so the error is zero; no run is made"}
        report["figures"] = reference_figures(rows)
        return report

    # one pool for both corners and every arc
    per_arc: dict[str, list] = {}
    for key in keys:
        chosen = per_arc.setdefault(measured[key].name, [])
        chosen += [point for point in points[key] if point not in chosen]
    by_name = {arc.name: arc for arc in arcs.cell_arcs(cell)}
    tasks = [(bench, by_name[name], tuple(chosen)) for bench in (corner_bench, reference_bench)
             for name, chosen in per_arc.items()]
    results = joblist.run_list(tasks, lambda task: measure_arc(*task))
    runs = {bench.corner.name: {} for bench in (corner_bench, reference_bench)}
    for (bench, arc, _), found in zip(tasks, results):
        runs[bench.corner.name][arc.name] = found

    rows = []
    for key in keys:
        arc = measured[key].name
        for point in points[key]:
            row = ratio_row(corner_tables[key].lookup(*point), reference_tables[key].lookup(*point),
                            runs[corner.name][arc][point][key], runs[REFERENCE.name][arc][point][key])
            rows.append(key_fields(key, point) | row)
    counts = {bench.corner.name: dict(bench.counts) for bench in (corner_bench, reference_bench)}
    report |= {"rows": rows, "runs": {name: count["runs"] for name, count in counts.items()},
               "cpu_s": {name: count["cpu_s"] for name, count in counts.items()},
               "states": {arc.name: [arc.label(state) for state in arc.states] for arc in by_name.values()}}
    report["figures"] = figures(rows, sum(report["runs"].values()))
    return report


def key_fields(key: tuple, point: tuple[float, float]) -> dict:
    output, related, timing_type, kind = key
    return {"table": "/".join(key), "output": output, "related_pin": related, "timing_type": timing_type,
            "kind": kind, "slew_ns": point[0], "load_pf": point[1]}


def reference_row(key: tuple, point: tuple[float, float], table_ns: float) -> dict:
    """A row at the reference corner itself: one table over itself, with no run to compare."""
    if not math.isfinite(table_ns) or table_ns <= 0:
        raise RatioError(f"{'/'.join(key)} at {point} is {table_ns} ns, not a positive delay")
    return key_fields(key, point) | {"table_corner_ps": table_ns * 1e3, "table_tt_ps": table_ns * 1e3,
                                     "ngspice_corner_ps": None, "ngspice_tt_ps": None, "ratio_table": 1.0,
                                     "ratio_ngspice": 1.0, "error_ps": 0.0, "error_pct": 0.0, "allowed_ps": None,
                                     "ratio": 0.0}


def reference_figures(rows: Sequence[Mapping]) -> dict[str, float]:
    if not rows:
        raise RatioError("no corner ratio to judge")
    return {"corner_ratio_error_ratio": 0.0, "corner_ratio_error_pct": 0.0, "corner_ratio_error_ps": 0.0,
            "corner_ratio_points": len(rows), "runs": 0}


def point_rule(base_1: Sequence[float], base_2: Sequence[float]) -> str:
    return (f"the geometric middle of interval {MIDDLE_INTERVAL + 1} of the kit's delay index in each axis "
            f"({base_1[MIDDLE_INTERVAL]:g} to {base_1[MIDDLE_INTERVAL + 1]:g} ns, {base_2[MIDDLE_INTERVAL]:g} to "
            f"{base_2[MIDDLE_INTERVAL + 1]:g} pF), and the geometric middle of the last interval of both tables' "
            f"indices together in each axis; a point on either table's index is refused")


# what signoff hands the bench

def check_header(path: Path, corner: Corner, mos_lib: Path) -> None:
    """The models, temperature and supply of signoff's header must be those that our decks take."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RatioError(f"signoff's header {path} is missing") from None
    section = temp = vdd = None

    def number(text, line_number):
        try:
            return float(text)
        except ValueError:
            raise RatioError(f"{path}:{line_number}: {text!r} is not a number") from None

    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name == mos_lib.name:
            if Path(words[1]).resolve() != mos_lib.resolve():
                raise RatioError(f"{path}:{line_number}: {words[1]} is not the kit's {mos_lib}")
            section = words[2]
        elif len(words) == 2 and words[0].lower() == ".temp":
            temp = number(words[1], line_number)
        elif len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
            vdd = number(words[1].split("=", 1)[1], line_number)
    if section is None:
        raise RatioError(f"{path} names no section of {mos_lib.name}")
    if section != corner.section:
        raise RatioError(f"{path}: the section is {section}, not {corner.section} of {corner.name}")
    for name, found, want in (("temperature", temp, corner.temp), ("supply", vdd, corner.vdd)):
        if found is None:
            raise RatioError(f"{path} states no {name}")
        if abs(found - want) > 1e-9:
            raise RatioError(f"{path}: the {name} is {found:g}, not {want:g} of {corner.name}")


def device_lines(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*") and line.split()[0].lower() != ".ends"]


def check_netlist(path: Path, cell: characterize.CellView) -> None:
    """The cell in signoff's netlist must be the kit's subcircuit that our decks include."""
    try:
        given = spice.subckt_text(Path(path), cell.name)
    except spice.SpiceError as error:
        raise RatioError(str(error)) from None
    if device_lines(given) != device_lines(cell.subckt):
        raise RatioError(f"{path}: {cell.name} differs from the kit's subcircuit that the bench simulates")


def worst_rows(rows: Iterable[Mapping], count: int = 3) -> list[Mapping]:
    return sorted(rows, key=lambda row: (-row["ratio"], row["table"], row["slew_ns"], row["load_pf"]))[:count]
