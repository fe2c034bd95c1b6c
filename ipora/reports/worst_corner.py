"""The worst-corner report: for each cell and delay table, the slowest and the fastest corner at
the reference point of ipora.tcq, read from our written libraries.

The corners are those of the sweep configurations. A configured corner with no library given, a
corner that the pending list holds (not characterised yet, or a cell left out of its library) and
a corner whose library lacks the cell are named beside the cell's rows as not included, and the
header says when the slowest and fastest were picked without some configured corners. Corners
whose delays print the same at 0.01 ps are a tie and are all named.
"""

from __future__ import annotations

import csv
import glob
import io
import tomllib
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from ipora import pending
from ipora.cells import liberty
from ipora.corners import CornerError, parse
from ipora.studies import tcq

SLEW_NS = tcq.SLEW_NS
LOAD_PF = tcq.LOAD_PF
DELAY_KINDS = ("cell_rise", "cell_fall")
DIGITS = 2
COMMAND = "ipora report worst-corner"
CONFIGS = ("config/sweep.toml", "config/sweep_tt.toml", "config/sweep_ss.toml", "config/sweep_ff.toml")
NO_LIBRARY = "no library given"
COLUMNS = ("cell", "output", "related_pin", "timing_type", "table", "slowest", "slowest_ps", "fastest", "fastest_ps",
           "included", "not_included")


class WorstCornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class LeftOut:
    corner: str
    reason: str


def libraries(patterns: Iterable[str]) -> dict[str, Path]:
    """Each written library by the corner that its header states; a pattern that matches nothing,
    or two libraries of one corner, fail."""
    found: dict[str, Path] = {}
    for pattern in patterns:
        paths = sorted(glob.glob(pattern))
        if not paths:
            raise WorstCornerError(f"{pattern} matches no written library")
        for path in map(Path, paths):
            corner = liberty.library_corner(path).name
            if corner in found and found[corner].resolve() != path.resolve():
                raise WorstCornerError(f"{found[corner]} and {path} are both libraries of {corner}")
            found[corner] = path
    if not found:
        raise WorstCornerError("no written library given")
    return found


def configured_corners(paths: Iterable[str | Path]) -> list[str]:
    """The corners that the sweep configurations list, in their order; a configuration that is
    missing, unreadable or without a list of corners fails."""
    found: dict[str, None] = {}
    for path in map(Path, paths):
        try:
            with path.open("rb") as handle:
                config = tomllib.load(handle)
        except OSError as error:
            raise WorstCornerError(f"{path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise WorstCornerError(f"{path}: {error}") from None
        corners = config.get("corners")
        if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
            raise WorstCornerError(f"{path} has no list of corners")
        for name in corners:
            try:
                parse(name)
            except CornerError as error:
                raise WorstCornerError(f"{path}: {error}") from None
            found[name] = None
    if not found:
        raise WorstCornerError("no sweep configuration given")
    return list(found)


def _parts(row: pending.Row) -> tuple[str, str, str]:
    parts = row.key.split(":")
    return parts[0], parts[1], parts[2] if len(parts) > 2 else ""


def pending_row(rows: Sequence[pending.Row], cell: str, corner: str) -> pending.Row | None:
    """The first pending row that keeps the cell at the corner out: the corner not characterised
    yet (plan:corner:NAME), or the cell or corner left out of a library (NAME:liberty:...)."""
    for row in rows:
        name, check, item = _parts(row)
        if name == "plan" and check == "corner" and fnmatchcase(corner, item):
            return row
        if name != "plan" and check == "liberty" and (fnmatchcase(f"{cell}/{corner}/present", item)
                                                      or fnmatchcase(f"{corner}/present", item)):
            return row
    return None


def pending_corners(rows: Sequence[pending.Row]) -> list[str]:
    """The corners that pending rows name outright; a pattern names none."""
    found = []
    for row in rows:
        name, check, item = _parts(row)
        if name == "plan" and check == "corner":
            candidate = item
        elif name != "plan" and check == "liberty" and item.endswith("/present"):
            candidate = item.removesuffix("/present").rsplit("/", 1)[-1]
        else:
            continue
        if "*" in candidate:
            continue
        try:
            parse(candidate)
        except CornerError:
            continue
        found.append(candidate)
    return found


def delay_tables(cells: Mapping[str, Mapping], path: Path, cell: str) -> dict[tuple, object]:
    tables = {key: table for key, table in cells[cell].items() if key[3] in DELAY_KINDS}
    if not tables:
        raise WorstCornerError(f"{path}: {cell} has no delay table")
    return tables


def extremes(delays: Mapping[str, float]) -> tuple[list[str], float, list[str], float]:
    """The slowest corners and their delay, and the fastest and theirs; corners that round to the
    same 0.01 ps stand together, by name."""
    if not delays:
        raise WorstCornerError("no corner to choose from")
    rounded = {corner: round(value, DIGITS) for corner, value in sorted(delays.items())}
    high, low = max(rounded.values()), min(rounded.values())
    return ([corner for corner, value in rounded.items() if value == high], high,
            [corner for corner, value in rounded.items() if value == low], low)


def cell_corners(found: Mapping[str, Path], rows: Sequence[pending.Row], cell: str,
                 holds: Mapping[str, Mapping], configured: Sequence[str]) -> tuple[list[str], list[LeftOut]]:
    """The corners included for a cell and those left out, each with its reason."""
    corners = sorted(set(configured) | set(pending_corners(rows)))
    included, left_out = [], []
    for corner in corners:
        row = pending_row(rows, cell, corner)
        if row is not None:
            left_out.append(LeftOut(corner, f"pending {row.key}"))
        elif corner not in found:
            left_out.append(LeftOut(corner, NO_LIBRARY))
        elif cell not in holds[corner]:
            left_out.append(LeftOut(corner, f"not in {found[corner]}"))
        else:
            included.append(corner)
    return included, left_out


def report(found: Mapping[str, Path], rows: Sequence[pending.Row], configured: Sequence[str]) -> list[dict]:
    """One row per cell and delay table, cells and tables in name order, over the configured
    corners; a library of a corner that no configuration lists fails."""
    for corner, path in sorted(found.items()):
        if corner not in configured:
            raise WorstCornerError(f"{path}: {corner} is a corner of no sweep configuration")
    holds = {corner: liberty.read_tables(path) for corner, path in found.items()}
    cells = sorted(set().union(*holds.values()))
    out = []
    for cell in cells:
        included, left_out = cell_corners(found, rows, cell, holds, configured)
        if not included:
            raise WorstCornerError(f"{cell}: no corner is included; left out "
                                   + ", ".join(f"{item.corner} ({item.reason})" for item in left_out))
        tables = {corner: delay_tables(holds[corner], found[corner], cell) for corner in included}
        keys = sorted(set().union(*(set(per) for per in tables.values())))
        for corner in included:
            missing = [key for key in keys if key not in tables[corner]]
            if missing:
                raise WorstCornerError(f"{found[corner]}: {cell} has no {'/'.join(missing[0])} table, which "
                                       f"another corner's library holds")
        for key in keys:
            delays = {corner: tables[corner][key].lookup(SLEW_NS, LOAD_PF) * 1e3 for corner in included}
            slowest, high, fastest, low = extremes(delays)
            output, related, timing_type, kind = key
            out.append({"cell": cell, "output": output, "related_pin": related, "timing_type": timing_type,
                        "table": kind, "slowest": " = ".join(slowest), "slowest_ps": high,
                        "fastest": " = ".join(fastest), "fastest_ps": low, "included": len(included),
                        "not_included": left_out})
    return out


def _cell(row: Mapping, column: str) -> str:
    value = row[column]
    if column == "not_included":
        return "; ".join(f"{item.corner} ({item.reason})" for item in value) or "none"
    return f"{value:.{DIGITS}f}" if isinstance(value, float) else str(value)


def banner(run: str, found: Sequence[Mapping]) -> str:
    if not run.strip():
        raise WorstCornerError("name the run that made the libraries")
    missing = sorted({item.corner for row in found for item in row["not_included"] if item.reason == NO_LIBRARY})
    if missing:
        counted = "configured corner" if len(missing) == 1 else f"{len(missing)} configured corners"
        corners = (f"No library was given for the {counted} {', '.join(missing)}, so the slowest and fastest are "
                   f"picked among the rest.")
    else:
        corners = "A library was given for every configured corner."
    return (f"Generated by {COMMAND}; do not edit. Run: {run}. Delay in ps of each table of our written "
            f"libraries at {SLEW_NS * 1e3:g} ps input slew and {LOAD_PF * 1e3:g} fF. {corners}")


def text(found: Sequence[Mapping], run: str) -> str:
    """A fixed-width table per cell, headed by the corners that it left out."""
    shown = [column for column in COLUMNS if column not in ("cell", "not_included")]
    lines = [f"# {banner(run, found)}"]
    for cell in dict.fromkeys(row["cell"] for row in found):
        rows = [row for row in found if row["cell"] == cell]
        widths = {column: max(len(column), *(len(_cell(row, column)) for row in rows)) for column in shown}
        counted = rows[0]["included"] + len(rows[0]["not_included"])
        lines += ["", f"{cell}: {rows[0]['included']} of {counted} corners included; not included: "
                      f"{_cell(rows[0], 'not_included')}",
                  "  ".join(f"{column:<{widths[column]}}" for column in shown).rstrip()]
        lines += ["  ".join(f"{_cell(row, column):<{widths[column]}}" for column in shown).rstrip() for row in rows]
    return "\n".join(lines) + "\n"


def csv_text(found: Sequence[Mapping], run: str) -> str:
    buffer = io.StringIO()
    buffer.write(f"# {banner(run, found)}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in found:
        writer.writerow({column: _cell(row, column) for column in COLUMNS})
    return buffer.getvalue()
