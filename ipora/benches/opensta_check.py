"""OpenSTA's delay calculators on the bench nets against the cell into the net."""

from __future__ import annotations

from collections.abc import Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ipora.benches.bench_points import Point, SINK_CELL, SINK_PIN
from ipora.benches.reference_decks import Crossings
from ipora.benches.scoring import DriverBenchError, compare, worst
from ipora.cells import characterize, liberty
from ipora.drivers import driver, playback
from ipora.nets import receivers
from ipora.opensta import dcalc
from ipora.run import spice

OPENSTA_QUANTITIES = ("driver_delay", "sink_delay", "sink_slew")
OPENSTA_FIGURES = (tuple(f"opensta_{calculator}_{quantity}_error_pct_{kind}" for calculator in dcalc.CALCULATORS
                         for quantity in OPENSTA_QUANTITIES for kind in ("worst", "median"))
                   + tuple(f"opensta_{calculator}_sinks_without_figure" for calculator in dcalc.CALCULATORS))


def opensta_receivers(point: Point) -> dict[str, dcalc.Receiver]:
    """The cell on each sink as OpenSTA links it: a routed net's receivers, or our sink cell's D pin."""
    if point.receivers is not None:
        return {sink: dcalc.Receiver(found.cell, found.pin) for sink, found in point.receivers.items()}
    return {sink: dcalc.Receiver(SINK_CELL, SINK_PIN) for sink in point.tree.sinks}


def opensta_rows(net: str, calculator: str, reference: Mapping[str, Mapping[str, Crossings]],
                 result: dcalc.DcalcResult) -> list[dict]:
    """Per edge, the driver's delay, and every sink's delay from the clock and 20 to 80 percent slew,
    each against the reference."""
    rows = []
    for edge in playback.EDGES:
        base = {"net": net, "edge": edge, "calculator": calculator}
        rows.append(base | {"sink": "pin", "quantity": "driver_delay"}
                    | compare(reference[edge]["pin"].t50, result.driver[edge]["delay_ps"] * 1e-12, "opensta"))
        for sink, ref in reference[edge].items():
            if sink == "pin":
                continue
            if sink not in result.sinks:
                raise DriverBenchError(f"net {net}: OpenSTA's {calculator} gives no figure for sink {sink}")
            got = result.sinks[sink][edge]
            if got["arrival_ps"] is None:
                continue
            rows.append(base | {"sink": sink, "quantity": "sink_delay"}
                        | compare(ref.t50, got["from_launch_ps"] * 1e-12, "opensta"))
            rows.append(base | {"sink": sink, "quantity": "sink_slew"}
                        | compare(ref.slew_20_80, got["slew_ps"] * 1e-12, "opensta"))
    return rows


def opensta_study(bench: characterize.Bench, pin: str, points: Sequence[Point], references: Sequence[Mapping],
                  lib_path: Path, sink_cap_ff: float, related: str | None = None) -> tuple[list[dict], dict]:
    """Every calculator on every net, against the reference of the Ceff rows; a cell's other outputs
    drive a copy of the net there, and so they do in OpenSTA. A routed net's receivers are linked
    from a copy of the kit's Liberty of the corner that holds the receiver cells alone, read before
    ours, so that the driver binds to our library and no cell is in both."""
    others = [out for out in bench.cell.outputs if out != pin]
    ours = liberty.read_library(lib_path).args[0]
    root = bench.run_root / bench.corner.name / bench.cell.name / f"opensta_{pin}{'_' + related if related else ''}"
    cells = sorted({found.cell for point in points if point.receivers for found in point.receivers.values()})
    kit_lib = None
    if cells:
        kit_lib = receivers.library_subset(bench.paths.liberty(bench.corner.name), cells,
                                           root / "kit_receivers.lib")
    tasks = []
    for n, point in enumerate(points):
        libraries = [lib_path] if point.receivers is None else [kit_lib, lib_path]
        for calculator in dcalc.CALCULATORS:
            tasks.append((n, calculator, libraries))

    def run(task):
        n, calculator, libraries = task
        point = points[n]
        return dcalc.run_dcalc(point.tree, bench.cell.name, pin, opensta_receivers(point), libraries, point.slew_ns,
                               calculator, root / point.name / calculator, {out: point.tree for out in others},
                               expect_library=ours, related_pin=related)

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        results = list(pool.map(run, tasks))
    rows, about = [], {}
    for (n, calculator, libraries), result in zip(tasks, results):
        point = points[n]
        rows += opensta_rows(point.name, calculator, references[n], result)
        missing = [f"{sink} {edge}" for sink, edges in result.sinks.items() for edge, got in edges.items()
                   if got["arrival_ps"] is None]
        entry = about.setdefault(point.name, {"libraries": [str(path) for path in libraries],
                                              "our_pin_cap_ff": point.pins(sink_cap_ff), "calculators": {}})
        entry["calculators"][calculator] = {"pin_cap_ff": result.pin_cap_ff, "net_cap_ff": result.net_cap_ff,
                                            "driver_library": result.driver_library, "notes": result.notes,
                                            "driver": result.driver, "sinks_without_figure": missing}
    return rows, about


def opensta_figures(rows: Sequence[Mapping], about: Mapping) -> dict[str, float]:
    """Per calculator and quantity, the worst and the median magnitude of the percent error, and
    per calculator the sink edges that it gave no finite figure for."""
    found = {f"opensta_{calculator}_sinks_without_figure": 0 for calculator in dcalc.CALCULATORS}
    for net in about.values():
        for calculator, entry in net["calculators"].items():
            found[f"opensta_{calculator}_sinks_without_figure"] += len(entry["sinks_without_figure"])
    for calculator in dcalc.CALCULATORS:
        for quantity in OPENSTA_QUANTITIES:
            errors = [abs(row["error_pct"]) for row in rows
                      if row["calculator"] == calculator and row["quantity"] == quantity]
            if not errors:
                raise DriverBenchError(f"OpenSTA's {calculator} has no {quantity} row")
            found[f"opensta_{calculator}_{quantity}_error_pct_worst"] = worst(enumerate(errors))[1]
            found[f"opensta_{calculator}_{quantity}_error_pct_median"] = float(np.median(errors))
    return {name: found[name] for name in OPENSTA_FIGURES}


def opensta_about(figure: str) -> str:
    """What a printed OpenSTA figure holds, from its name."""
    calculator = next(name for name in dcalc.CALCULATORS if figure.startswith(f"opensta_{name}_"))
    if figure.endswith("_sinks_without_figure"):
        return f"sink edges to which OpenSTA's {calculator} gave no finite arrival or slew"
    quantity = next(name for name in OPENSTA_QUANTITIES if f"_{name}_" in figure)
    what = {"driver_delay": "driver delay", "sink_delay": "clock to sink delay",
            "sink_slew": "20 to 80 percent sink slew"}[quantity]
    kind = "worst" if figure.endswith("_worst") else "median"
    return f"{kind} {what} error of OpenSTA's {calculator} against ngspice, over every net and edge"
