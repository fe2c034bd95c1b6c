"""The driver model played back in ngspice against the cell itself."""

from __future__ import annotations

from collections.abc import Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ipora.benches.bench_points import Point
from ipora.benches.recordings import Model, interpolate_vin
from ipora.benches.reference_decks import checked_ports, reference_edges, reference_job
from ipora.benches.scoring import compare, worst
from ipora.cells import characterize
from ipora.drivers import driver, playback
from ipora.run import spice

PLAYBACK_STEP_S = 1e-12
PLAYBACK_TAIL_S = 1e-9

FIGURES = ("delay_ratio", "slew_ratio", "delay_error_pct", "delay_error_ps", "slew_error_pct", "slew_error_ps",
           "vin_shift_ps", "c_out_ff", "c_miller_ff", "fit_residual_pct")


def figures(rows: list[dict], shifts_ps: Mapping, fit: driver.CapacitanceFit) -> dict[str, float]:
    """The printed figures: per quantity the worst ratio, percent and ps error over every row."""
    found = {}
    for quantity in ("delay", "slew"):
        chosen = [row for row in rows if row["quantity"] == quantity]
        found[f"{quantity}_ratio"] = worst((k, row["ratio"]) for k, row in enumerate(chosen))[1]
        found[f"{quantity}_error_pct"] = worst((k, abs(row["error_pct"])) for k, row in enumerate(chosen))[1]
        found[f"{quantity}_error_ps"] = worst((k, abs(row["error_ps"])) for k, row in enumerate(chosen))[1]
    found["vin_shift_ps"] = worst((key, abs(value)) for key, value in shifts_ps.items())[1]
    found["c_out_ff"] = fit.c_out * 1e15
    found["c_miller_ff"] = fit.c_miller * 1e15
    found["fit_residual_pct"] = fit.residual * 100
    return {name: found[name] for name in FIGURES}


def play(folder: Path, model: Model, point: Point, edge: str, vdd: float,
         sink_cap_ff: float) -> dict[str, playback.Edge]:
    """The model into the point's load, with times from the clock's 50 percent point."""
    axis, volts = interpolate_vin(model.recordings, edge, point.slew_ns, point.vin_load_pf)
    # a PWL source starts at time zero
    shift = -axis[0]
    times = axis + shift
    load, sinks = point.load(playback.OUT, sink_cap_ff, "w", transistors=False)
    # At DC only the table source holds the output, and without a starting point the operating
    # point of a rising edge met a singular matrix there; the nodeset starts the output at its rail.
    start_rail = 0.0 if edge == "rise" else vdd
    load += f"\n.nodeset v({playback.OUT})={start_rail:.9g}"
    stop = times[-1] + PLAYBACK_TAIL_S + point.settle_s
    result = playback.run_playback(folder, table=model.table, times=times, volts=volts, c_out=model.fit.c_out,
                                   c_miller=model.fit.c_miller, load=load, sinks=sinks, vdd=vdd, edge=edge,
                                   start=0.0, stop=stop, max_step=PLAYBACK_STEP_S,
                                   title=f"{model.stage.name} playback {point.name} {edge}")
    edges = {"pin": result.pin} | result.sinks
    return {probe: playback.Edge(e.t10 - shift, e.t50 - shift, e.t90 - shift) for probe, e in edges.items()}


def check_points(bench: characterize.Bench, model: Model, points: Sequence[Point], header: Path, netlist: Path,
                 sink_cap_ff: float) -> tuple[list[dict], int]:
    """Reference and playback at every point and edge, compared at every node; returns the rows and the runs."""
    ports = checked_ports(bench, netlist)
    references = [reference_job(bench, model.stage, point, header, netlist, ports, sink_cap_ff, drive=model.drive)
                  for point in points]
    results = bench.run([reference.job for reference in references], 2)
    measured = [reference_edges(reference, values, bench.vdd) for reference, values in zip(references, results)]

    arc_tag = driver.record_tag(bench.cell, model.drive)
    root = bench.run_root / bench.corner.name / bench.cell.name / f"driver_playback_{model.stage.pin}{arc_tag}"
    tasks = [(n, edge) for n in range(len(points)) for edge in playback.EDGES]
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = [pool.submit(play, root / points[n].name / edge, model, points[n], edge, bench.vdd, sink_cap_ff)
                   for n, edge in tasks]
        played = [future.result() for future in futures]

    rows = []
    for (n, edge), model_edges in zip(tasks, played):
        point = points[n]
        for probe, ref in measured[n][edge].items():
            for quantity, ref_s, model_s in (("delay", ref.t50, model_edges[probe].t50),
                                             ("slew", ref.slew, model_edges[probe].slew)):
                rows.append({"point": point.name, "slew_ns": point.slew_ns, "vin_load_pf": point.vin_load_pf,
                             "edge": edge, "node": probe, "quantity": quantity} | compare(ref_s, model_s))
    return rows, len(references) + len(tasks)
