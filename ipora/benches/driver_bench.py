"""The bench of one driven output: its driver model, our transient solver and the moment engine,
each against ngspice on the cell itself.

At one corner we build the model of the output (its stage's current table, V(in) recorded on the
clock arc at every slew of the delay index and four loads, and C_out and C_m fitted at the fastest
slew and least load). The reference is ngspice on the cell from SIGNOFF_NETLIST with the models of
SIGNOFF_HEADER, on test points that no recording used. The model is played back in ngspice on
lumped loads and development nets, and the solver and the moment engine run on the sample nets,
all held to 5 percent or 2 ps. A small fault bench runs the solver on two sample nets only.
"""

from __future__ import annotations

import json
import re
import resource
import time
from collections.abc import Mapping, Sequence
from pathlib import Path

from ipora.benches.bench_points import (FAULT_NETS, FAULT_WIRE_T_NETS, LUMPED_POINTS, NETS, NET_SLEW_NS, Point,
                                        ROUTED_DRIVER, SINK_CELL, SINK_PIN, SUBSET_RULE, ZERO_OHM_RULE, lumped_points,
                                        manifest_layers, net_points, resistive_nets, routed_points, sample_nets,
                                        sink_capacitance_ff)
from ipora.benches.ceff_check import (CEFF_FIGURES, FAULT_CEFF_FIGURES, FAULT_CEFF_QUANTITIES, OFFSET_NET, ceff_figures,
                                      ceff_study, offset_figures, section_figures)
from ipora.benches.moment_check import MOMENT_FIGURES, moment_figures, moment_rows
from ipora.benches.opensta_check import OPENSTA_FIGURES, opensta_about, opensta_figures, opensta_study
from ipora.benches.playback_check import FIGURES, check_points, figures
from ipora.benches.recordings import Model, RECORD_LOADS_PF, VIN_LOAD_RULE, build_model, needed_recordings
from ipora.benches.reference_decks import OTHER_OUTPUTS_PF, checked_ports, reference_edges, reference_job
from ipora.benches.scoring import DriverBenchError
from ipora.benches.solver_check import (SOLVER_FIGURES, SOLVER_STEP_S, VIN_CORNER_RULE, solve_net, solver_figures,
                                        solver_rows)
from ipora.benches.wire_check import WIRE_T_FIGURES, wire_t_figures, wire_t_study
from ipora.cells import characterize, liberty
from ipora.cells.table import Table
from ipora.drivers import playback
from ipora.nets import receivers


def _cpu_s() -> float:
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


BENCH_FIGURES = (FIGURES + SOLVER_FIGURES + MOMENT_FIGURES + CEFF_FIGURES + OPENSTA_FIGURES + WIRE_T_FIGURES
                 + ("runs",))
FAULT_FIGURES = SOLVER_FIGURES + FAULT_CEFF_FIGURES + WIRE_T_FIGURES + ("runs",)

# the fault bench's ngspice runs: the current table, one pilot per arc of sg13g2_dfrbpq_1 (2),
# V(in) at 2 slews by 3 loads, per fault net a reference into the tree and one into its pi, and
# a reference with the wires at the corner's temperature
FAULT_RUNS_BUDGET = 1 + 2 + 2 * 3 + 2 * len(FAULT_NETS) + len(FAULT_WIRE_T_NETS)


def runs_budget(arcs_in_cell: int, slews: int, sample_nets_most: int, other_outputs: int = 0,
                routed_nets: int = 0, receiver_pins: int = 0, wire_t_nets: int = 0) -> int:
    """The ngspice runs that a driver bench needs at the corner with the most sample nets: the
    current table, one settling pilot per arc, V(in) at every slew and recorded load, a reference
    and a playback of each edge at every check point, and per sample net a reference into the net,
    one into its pi model and one into the ladder of each edge. A cell with other outputs also runs
    the net with a copy of it on the other outputs, as the Ceff reference. Routed nets join the
    sample nets, with the charge runs of each distinct receiver pin: one at the settings' slew and
    one at each slew of its bands. Each net of the wire temperature row adds its reference."""
    for name, value in (("arcs", arcs_in_cell), ("slews", slews), ("sample nets", sample_nets_most)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DriverBenchError(f"a run budget needs a whole number of {name} of at least 1, not {value!r}")
    for name, value in (("other outputs", other_outputs), ("routed nets", routed_nets),
                        ("receiver pins", receiver_pins), ("wire temperature nets", wire_t_nets)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DriverBenchError(f"a run budget needs a whole number of {name}, not {value!r}")
    points = len(LUMPED_POINTS) + len(NETS)
    per_net = 2 + len(playback.EDGES) + (1 if other_outputs else 0)
    return (1 + arcs_in_cell + slews * len(RECORD_LOADS_PF) + points * (1 + len(playback.EDGES))
            + per_net * (sample_nets_most + routed_nets) + receiver_pins * (1 + len(receivers.BAND_SLEWS_NS))
            + wire_t_nets)


def net_study(bench: characterize.Bench, model: Model, points: Sequence[Point], header: Path, netlist: Path,
              sink_cap_ff: float, tables: Mapping[tuple, Table] | None = None,
              resistive: Mapping[str, bool] | None = None, ladders: bool = True,
              lib_path: Path | None = None, layer_fields: Mapping[str, str] | None = None,
              wire_t_nets: Sequence[str] | None = None) -> dict:
    """One reference run per net for both edges, the solver on each edge, with the cell's Liberty
    tables the moment engine and Ceff, with the Liberty's file OpenSTA's delay calculators, and
    with layer_fields the wire temperature on the nets of wire_t_nets (all when None); the rows
    and the CPU seconds of each."""
    ports = checked_ports(bench, netlist)
    references = [reference_job(bench, model.stage, point, header, netlist, ports, sink_cap_ff, drive=model.drive)
                  for point in points]
    cpu_before = bench.counts["cpu_s"]
    results = bench.run([reference.job for reference in references], 2)
    reference_cpu_s = bench.counts["cpu_s"] - cpu_before

    rows, moments_found, solver_cpu_s, all_measured = [], [], {}, []
    for point, reference, values in zip(points, references, results):
        measured = reference_edges(reference, values, bench.vdd)
        all_measured.append(measured)
        started = time.process_time()
        solved = solve_net(model, point.tree, point.slew_ns, point.pins(sink_cap_ff), bench.vdd, bands=point.bands)
        solver_cpu_s[point.name] = time.process_time() - started
        rows += solver_rows(point.name, measured, solved)
        if tables is not None:
            moments_found += moment_rows(point, measured, tables, reference.tables, sink_cap_ff)
    found_ceff, offsets, ceff_runs, opensta_found, opensta_about = [], {}, 0, [], {}
    if tables is not None and resistive is not None:
        found_ceff, offsets, ceff_runs, used = ceff_study(bench, model, points, all_measured, header, netlist, ports,
                                                          sink_cap_ff, tables, references[0].tables, resistive,
                                                          ladders)
        if lib_path is not None:
            opensta_found, opensta_about = opensta_study(bench, model.stage.pin, points, used, lib_path, sink_cap_ff,
                                                         related=model.drive.arc.related)
    wire_t = None
    if layer_fields is not None:
        taken = [(point, measured) for point, measured in zip(points, all_measured)
                 if wire_t_nets is None or point.name in wire_t_nets]
        if wire_t_nets is not None and len(taken) != len(wire_t_nets):
            raise DriverBenchError(f"wire temperature nets {list(wire_t_nets)} are not all among the bench's nets")
        wire_t = wire_t_study(bench, model, [point for point, _ in taken], [measured for _, measured in taken],
                              header, netlist, ports, sink_cap_ff, layer_fields)
    return {"nets": [point.name for point in points], "rows": rows, "moment_rows": moments_found, "wire_t": wire_t,
            "ceff_rows": found_ceff, "other_output_offsets": offsets, "ceff_reference_runs": ceff_runs,
            "opensta_rows": opensta_found, "opensta": opensta_about,
            "reference_runs": len(references), "reference_cpu_s": reference_cpu_s,
            "reference_cpu_s_per_net": reference_cpu_s / len(points), "solver_cpu_s": solver_cpu_s,
            "solver_cpu_s_per_net": sum(solver_cpu_s.values()) / len(points)}


def run_bench(bench: characterize.Bench, pin: str, header: Path, netlist: Path, lib_path: Path,
              cases_dir: Path, routed_spef: Path | None = None, related: str | None = None) -> dict:
    """The whole bench for one output at the bench's corner, on the arc of the related pin (the
    cell's first arc when None): the report with its figures. The routed nets of routed_spef join
    the sample where the bench drives them."""
    cpu_started, wall_started = _cpu_s(), time.time()
    sink_cap_ff = sink_capacitance_ff(lib_path)
    points = lumped_points(LUMPED_POINTS) + net_points(cases_dir, NETS, NET_SLEW_NS, sink_cap_ff)
    sample = net_points(cases_dir, sample_nets(cases_dir, bench.corner.name), NET_SLEW_NS, sink_cap_ff, "sample")
    resistive = resistive_nets(cases_dir)
    routed = {}
    if routed_spef is not None and (bench.cell.name, pin) == ROUTED_DRIVER:
        routed_sample, routed = routed_points(bench, routed_spef, pin, NET_SLEW_NS)
        sample += routed_sample
        resistive |= {name: about["resistive"] for name, about in routed["nets"].items()}
    tables = liberty.cell_tables(lib_path, bench.cell.name)

    settle = characterize.size_settle(bench)
    model = build_model(bench, pin, related=related)
    rows, checks = check_points(bench, model, points, header, netlist, sink_cap_ff)
    study = net_study(bench, model, sample, header, netlist, sink_cap_ff, tables, resistive, lib_path=lib_path,
                      layer_fields=manifest_layers(cases_dir))
    found = (figures(rows, model.shifts_ps, model.fit) | solver_figures(study["rows"])
             | moment_figures(study["moment_rows"]) | ceff_figures(study["ceff_rows"])
             | opensta_figures(study["opensta_rows"], study["opensta"]) | wire_t_figures(study["wire_t"]))
    if study["other_output_offsets"]:
        found |= offset_figures(OFFSET_NET, study["other_output_offsets"])
    found |= section_figures(study["ceff_rows"])

    runs = bench.counts["runs"] + 1 + len(points) * len(playback.EDGES)
    found["runs"] = runs
    return {
        "cell": bench.cell.name, "pin": pin, "corner": bench.corner.name,
        "arc": model.drive.arc.name, "related": related or "", "side_state": model.drive.arc.label(model.drive.levels),
        "header": str(header), "netlist": str(netlist), "liberty": str(lib_path),
        "sink_pin": f"{SINK_CELL}/{SINK_PIN}", "sink_pin_capacitance_ff": sink_cap_ff,
        "vin_load": VIN_LOAD_RULE, "zero_ohm": ZERO_OHM_RULE, "other_outputs_pf": OTHER_OUTPUTS_PF,
        "recorded_slews_ns": list(bench.header.delay_index_1), "recorded_loads_pf": list(RECORD_LOADS_PF),
        "step_control": {"options": bench.options, "max_step_ps": bench.step_ps}, "settle": settle,
        "model": {"stage_input": model.stage.input, "c_out_ff": model.fit.c_out * 1e15,
                  "c_miller_ff": model.fit.c_miller * 1e15, "fit_residual": model.fit.residual,
                  "fit_samples": model.fit.samples, "fit_held_at_zero": list(model.fit.held_at_zero),
                  "fit_residual_rise": model.fit.residual_rise,
                  "vin_shift_ps": {f"{edge} {slew * 1e3:g}ps": shift
                                   for (edge, slew), shift in model.shifts_ps.items()}},
        "points": [{"name": p.name, "slew_ns": p.slew_ns, "vin_load_pf": p.vin_load_pf,
                    "net": None if p.tree is None else p.tree.name} for p in points],
        "rows": rows, "net_study": study_report(study, sample), "routed": routed, "figures": found,
        "runs": runs, "transient_runs": bench.counts["runs"], "playback_and_reference_runs": checks,
        "cpu_s": _cpu_s() - cpu_started, "wall_s": time.time() - wall_started,
    }


def study_report(study: dict, points: Sequence[Point]) -> dict:
    return {"subset_rule": SUBSET_RULE, "vin_breakpoints": VIN_CORNER_RULE, "solver_step_ps": SOLVER_STEP_S * 1e12,
            "slew_ns": NET_SLEW_NS, "vin_load_pf": {point.name: point.vin_load_pf for point in points}} | study


def run_fault_bench(bench: characterize.Bench, pin: str, header: Path, netlist: Path, lib_path: Path,
                    cases_dir: Path) -> dict:
    """The solver alone on the fault nets, with V(in) recorded only where they need it."""
    cpu_started, wall_started = _cpu_s(), time.time()
    sink_cap_ff = sink_capacitance_ff(lib_path)
    points = net_points(cases_dir, FAULT_NETS, NET_SLEW_NS, sink_cap_ff, "sample")
    settle = characterize.size_settle(bench)
    slews, loads = needed_recordings(bench.header.delay_index_1, [(p.slew_ns, p.vin_load_pf) for p in points])
    model = build_model(bench, pin, slews, loads)
    tables = liberty.cell_tables(lib_path, bench.cell.name)
    study = net_study(bench, model, points, header, netlist, sink_cap_ff, tables, resistive_nets(cases_dir),
                      ladders=False, layer_fields=manifest_layers(cases_dir), wire_t_nets=FAULT_WIRE_T_NETS)
    return {
        "cell": bench.cell.name, "pin": pin, "corner": bench.corner.name, "nets": "fault",
        "header": str(header), "netlist": str(netlist), "liberty": str(lib_path),
        "sink_pin": f"{SINK_CELL}/{SINK_PIN}", "sink_pin_capacitance_ff": sink_cap_ff,
        "recorded_slews_ns": list(slews), "recorded_loads_pf": list(loads), "settle": settle,
        "model": {"stage_input": model.stage.input, "c_out_ff": model.fit.c_out * 1e15,
                  "c_miller_ff": model.fit.c_miller * 1e15, "fit_residual": model.fit.residual},
        "net_study": study_report(study, points),
        "figures": (solver_figures(study["rows"]) | ceff_figures(study["ceff_rows"], FAULT_CEFF_QUANTITIES)
                    | wire_t_figures(study["wire_t"]) | {"runs": bench.counts["runs"] + 1}),
        "runs": bench.counts["runs"] + 1, "cpu_s": _cpu_s() - cpu_started, "wall_s": time.time() - wall_started,
    }


def write_report(report: dict, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path


def figure_lines(found: Mapping[str, float], names: Sequence[str] = BENCH_FIGURES) -> list[str]:
    """The named figures, then every other figure of the report in its own order."""
    return [f"{name} = {found[name]:.6g}" for name in (*names, *(name for name in found if name not in names))]

