"""The worst-sink report: for each net, edge and engine, the slowest and the fastest sink.

Delays are clock to sink, from the JSON reports of the driver benches. ngspice is the reference
run of the transistor-level cell into the net; the engines are our solver, the moment engine and
each OpenSTA delay calculator that the bench ran. Sinks whose delays print the same at 0.01 ps
are a tie and are all named. A configured driver model without a bench report at a corner is
named as not run, so that no output is left out without a word.
"""

from __future__ import annotations

import csv
import io
from collections.abc import Iterable, Mapping, Sequence

from ipora.reports.bench_reports import ReportError

EDGES = ("rise", "fall")
DIGITS = 2
COLUMNS = ("cell", "pin", "arc", "corner", "net", "edge", "engine", "slowest", "slowest_ps", "fastest",
           "fastest_ps")
NOT_RUN = "not run"


def sink_delays(report: Mapping) -> dict[tuple[str, str], dict[str, dict[str, float]]]:
    """Per (net, edge), per engine, the clock-to-sink delay of every sink in ps."""
    study = report.get("net_study")
    if not isinstance(study, Mapping) or "rows" not in study:
        raise ReportError(f"bench report {report.get('path', '')} has no net study rows")
    found: dict = {}

    def put(row, engine, key):
        if key not in row:
            raise ReportError(f"bench report {report.get('path', '')}: a {engine} row has no {key}")
        found.setdefault((row["net"], row["edge"]), {}).setdefault(engine, {})[row["sink"]] = float(row[key])

    for row in study["rows"]:
        if row.get("quantity") == "delay":
            put(row, "ngspice", "reference_ps")
            put(row, "solver", "solver_ps")
    for row in study.get("moment_rows", []):
        if row.get("quantity") == "delay":
            put(row, "moment", "moment_ps")
    for row in study.get("opensta_rows", []):
        if row.get("quantity") == "sink_delay":
            put(row, f"opensta {row['calculator']}", "opensta_ps")
    if not found:
        raise ReportError(f"bench report {report.get('path', '')} holds no sink delay")
    return found


def extremes(delays: Mapping[str, float]) -> tuple[list[str], float, list[str], float]:
    """The slowest sinks and their delay, and the fastest sinks and theirs; sinks that round to
    the same 0.01 ps stand together, in the order given."""
    if not delays:
        raise ReportError("no sink to choose from")
    rounded = {sink: round(value, DIGITS) for sink, value in delays.items()}
    high, low = max(rounded.values()), min(rounded.values())
    return ([sink for sink, value in rounded.items() if value == high], high,
            [sink for sink, value in rounded.items() if value == low], low)


def rows(reports: Iterable[Mapping]) -> list[dict]:
    """One row per output, corner, net, edge and engine; ngspice first, then the engines by name."""
    found = []
    for report in reports:
        for (net, edge), engines in sink_delays(report).items():
            sinks = set(engines["ngspice"]) if "ngspice" in engines else None
            for engine in sorted(engines, key=lambda name: (name != "ngspice", name)):
                if sinks is not None and set(engines[engine]) != sinks:
                    raise ReportError(f"{net} {edge}: {engine} gives sinks {sorted(engines[engine])}, ngspice "
                                      f"{sorted(sinks)}")
                slowest, high, fastest, low = extremes(engines[engine])
                found.append({"cell": report["cell"], "pin": report["pin"], "arc": report_arc(report),
                              "corner": report["corner"], "net": net,
                              "edge": edge, "engine": engine, "slowest": " = ".join(slowest), "slowest_ps": high,
                              "fastest": " = ".join(fastest), "fastest_ps": low})
    return found


def report_arc(report: Mapping) -> str:
    """The related pin of the arc that a bench ran: the one its command named, else the input of
    the arc that its report names, else nothing for a report that names no arc."""
    related = str(report.get("related", "") or "")
    return related or str(report.get("arc", "") or "").partition("-")[0]


def not_run(reports: Iterable[Mapping], models: Sequence[tuple[str, str, str | None]],
            corners: Sequence[str]) -> list[dict]:
    """A row for each driver model (cell, pin, related pin or None) and corner that no report covers."""
    have = {(report["cell"], report["pin"], report_arc(report), report["corner"]) for report in reports}
    missing = []
    for cell, pin, related in models:
        for corner in corners:
            if not any(key[:2] == (cell, pin) and key[3] == corner and (related is None or key[2] == related)
                       for key in have):
                missing.append({"cell": cell, "pin": pin, "arc": related or "", "corner": corner, "net": "",
                                "edge": "", "engine": NOT_RUN, "slowest": "", "slowest_ps": "", "fastest": "",
                                "fastest_ps": ""})
    return missing


def text(found: Sequence[Mapping], run: str, missing: Sequence[Mapping] = ()) -> str:
    """A fixed-width table of the rows, headed by the run that made them and the benches not run."""
    every = [*found, *missing]
    widths = {column: max(len(column), *(len(_cell(row, column)) for row in every)) for column in COLUMNS}
    names = [f"{row['cell']} {row['pin']}{' on ' + row['arc'] if row['arc'] else ''} at {row['corner']}"
             for row in missing]
    lines = [f"# worst sinks, clock to sink delay in ps; run: {run}",
             f"# benches not run: {', '.join(names) if names else 'none'}",
             "  ".join(f"{column:<{widths[column]}}" for column in COLUMNS)]
    lines += ["  ".join(f"{_cell(row, column):<{widths[column]}}" for column in COLUMNS).rstrip() for row in every]
    return "\n".join(lines) + "\n"


def csv_text(found: Sequence[Mapping], missing: Sequence[Mapping] = ()) -> str:
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in [*found, *missing]:
        writer.writerow({column: _cell(row, column) for column in COLUMNS})
    return buffer.getvalue()


def _cell(row: Mapping, column: str) -> str:
    value = row[column]
    return f"{value:.{DIGITS}f}" if isinstance(value, float) else str(value)
