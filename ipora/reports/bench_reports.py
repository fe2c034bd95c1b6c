"""Reading the JSON reports of the driver benches."""

from __future__ import annotations

import json
import statistics
from pathlib import Path
from typing import Iterable, Mapping, Sequence


CORNERS = ("ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C")


class ReportError(ValueError):
    pass


def load_json(path: Path) -> dict:
    try:
        found = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"bench report {path} is missing") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"bench report {path} is garbled: {error}") from None
    if not isinstance(found, dict):
        raise ReportError(f"bench report {path} is not a JSON object")
    return found


def _field(report: Mapping, key: str, path: Path):
    if key not in report:
        raise ReportError(f"bench report {path} has no {key!r}")
    return report[key]


def read_benches(paths: Iterable[Path]) -> list[dict]:
    """The driver bench reports, each with its path; two reports of one output at one corner fail."""
    found, seen = [], {}
    for path in paths:
        report = load_json(path)
        key = tuple(str(_field(report, name, path)) for name in ("cell", "pin", "corner")) + (output_arc(report),)
        if key in seen:
            raise ReportError(f"{path} and {seen[key]} both report {' '.join(part for part in key if part)}")
        seen[key] = path
        for name in ("rows", "figures", "model", "net_study", "runs", "cpu_s"):
            _field(report, name, path)
        found.append(report | {"path": str(path)})
    if not found:
        raise ReportError("no driver bench report given")
    return found


def output_arc(report: Mapping) -> str:
    """The related pin of a bench that its command named (the latch's GATE or D), else nothing."""
    return str(report.get("related", "") or "")


def output_name(report: Mapping) -> str:
    """The output as the reports print it: the pin, and the arc where the bench named one."""
    related = output_arc(report)
    return f"{report['pin']} on {related}" if related else str(report["pin"])


def report_order(report: Mapping) -> tuple:
    corner = report["corner"]
    return (report["cell"], report["pin"], output_arc(report),
            CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def median(values: Sequence[float]) -> float:
    if not values:
        raise ReportError("no value to take the median of")
    return float(statistics.median(values))
