"""Our solver with the wires at the corner's temperature against ngspice applying TC1."""

from __future__ import annotations

from collections.abc import Callable, Mapping, Sequence
from dataclasses import replace
from pathlib import Path

from ipora import kit
from ipora.benches.bench_points import Point, REFERENCE_TC1_PPM
from ipora.benches.recordings import Model
from ipora.benches.reference_decks import reference_edges, reference_job
from ipora.benches.scoring import DriverBenchError, PERCENT_FROM_PS, worst
from ipora.benches.solver_check import solve_net, solver_rows
from ipora.cells import characterize
from ipora.drivers import playback
from ipora.nets import wires

WIRE_T_FIGURES = ("solver_wire_t_delay_ratio", "solver_wire_t_delay_error_pct", "solver_wire_t_delay_error_ps",
                  "wire_t_delay_shift_ps", "wire_t_nets", "wire_t_nets_held")


def wire_layers(point: Point, layer_fields: Mapping[str, str], tc1_per_k: Mapping[str, float],
                routing: Callable[[], Mapping] | None = None) -> wires.ResistorLayers:
    """The layer of each resistor of a point's net: from the manifest for the generated nets, and
    for a routed net from the SPEF's coordinates with the flow's LEF."""
    if point.name in layer_fields:
        return wires.from_manifest(point.tree, layer_fields[point.name], tc1_per_k)
    if routing is None:
        raise DriverBenchError(f"net {point.name} is not in the manifest and no LEF is given for its layers")
    return wires.from_coordinates(point.tree, routing(), tc1_per_k, f"the SPEF of {point.tree.name}")


def wire_t_study(bench: characterize.Bench, model: Model, points: Sequence[Point], nominal: Sequence[Mapping],
                 header: Path, netlist: Path, ports: Sequence[str], sink_cap_ff: float,
                 layer_fields: Mapping[str, str]) -> dict:
    """Each net with wire resistance at the corner's temperature: our solver on the net scaled by
    our reader's TC1, against ngspice with the nominal resistors and the TC1 of REFERENCE_TC1_PPM
    at the deck's temperature. A net with a resistor of unknown layer is held at nominal by our
    scaling, so it is listed and left out of the rows."""
    ours_tc1 = {layer: value.per_k for layer, value in kit.read_metal_tc1(bench.paths.process_spec).items()}
    reference_tc1 = {layer: ppm * 1e-6 for layer, ppm in REFERENCE_TC1_PPM.items()}
    temp = bench.corner.temp
    routing_found: list[Mapping] = []

    def routing():
        if not routing_found:
            routing_found.append(kit.read_lef_routing(kit.flow_tech_lef()))
        return routing_found[0]

    chosen, held, jobs = [], {}, []
    for point, measured in zip(points, nominal):
        if point.tree is None or not wires.resistors(point.tree):
            continue
        if point.name not in layer_fields and not point.tree.coordinates:
            held[point.name] = [f"{point.tree.name}: every resistor held at nominal: the SPEF gives no coordinates"]
            continue
        ours = wire_layers(point, layer_fields, ours_tc1, routing)
        if ours.unknown:
            held[point.name] = wires.held_lines(ours, point.tree)
            continue
        theirs = wire_layers(point, layer_fields, reference_tc1, routing)
        if theirs.unknown or set(theirs.tc1_per_k) != set(ours.tc1_per_k):
            raise DriverBenchError(f"net {point.name}: the reference and our scaling know different resistors")
        factor = max(wires.resistance_factor(tc1, temp) for tc1 in theirs.tc1_per_k.values())
        played = replace(point, wire_tc1=dict(theirs.tc1_per_k), wire_factor=factor)
        jobs.append(reference_job(bench, model.stage, played, header, netlist, ports, sink_cap_ff, tag="_wire_t",
                                  drive=model.drive))
        chosen.append((point, ours, measured))
    results = bench.run([reference.job for reference in jobs], 2) if jobs else []

    rows, shifts = [], []
    for (point, ours, nominal_measured), reference, values in zip(chosen, jobs, results):
        measured = reference_edges(reference, values, bench.vdd)
        scaled = wires.at_temperature(point.tree, ours, temp)
        solved = solve_net(model, scaled, point.slew_ns, point.pins(sink_cap_ff), bench.vdd, bands=point.bands)
        rows += [row for row in solver_rows(point.name, measured, solved) if row["quantity"] == "delay"]
        for edge in playback.EDGES:
            for sink, crossing in measured[edge].items():
                if sink != "pin":
                    shifts.append({"net": point.name, "edge": edge, "sink": sink,
                                   "shift_ps": (crossing.t50 - nominal_measured[edge][sink].t50) * 1e12,
                                   "resistance_factor": scaled.total_res_ohm / point.tree.total_res_ohm})
    return {"rows": rows, "shifts": shifts, "held": held, "runs": len(jobs), "temp_c": temp,
            "reference_tc1_ppm": dict(REFERENCE_TC1_PPM), "our_tc1_ppm": {k: v * 1e6 for k, v in ours_tc1.items()}}


def wire_t_figures(study: Mapping) -> dict[str, float]:
    """The worst ratio and errors of the sink delay with the wires at temperature, the signed
    largest shift of the reference sink delay from the nominal wires, and the nets counted."""
    rows = study["rows"]
    if not rows:
        raise DriverBenchError("no net of the sample has wire resistance of known layer, so the wire "
                               "temperature has nothing to judge")
    long_enough = [row for row in rows if abs(row["reference_ps"]) >= PERCENT_FROM_PS]
    if not long_enough:
        raise DriverBenchError(f"no sink delay with the wires at temperature reaches {PERCENT_FROM_PS:g} ps")
    largest = max(study["shifts"], key=lambda row: (abs(row["shift_ps"]), row["shift_ps"]))
    return {"solver_wire_t_delay_ratio": worst((k, row["ratio"]) for k, row in enumerate(rows))[1],
            "solver_wire_t_delay_error_pct": worst((k, abs(row["error_pct"])) for k, row in enumerate(long_enough))[1],
            "solver_wire_t_delay_error_ps": worst((k, abs(row["error_ps"])) for k, row in enumerate(rows))[1],
            "wire_t_delay_shift_ps": largest["shift_ps"],
            "wire_t_nets": len({row["net"] for row in rows}), "wire_t_nets_held": len(study["held"])}
