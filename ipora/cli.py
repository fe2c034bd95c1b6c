"""The ipora command."""

from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from ipora import kit, pending
from ipora.benches import bench_points, constraint_check, corner_ratios, driver_bench, recordings, scoring, signoff_rows, solver_check
from ipora.cells import arcs, characterize, liberty, mapping
from ipora.corners import parse
from ipora.drivers import driver, playback
from ipora.nets import cases, ceff, loads, moments, rc, receivers, spef, transient, wires
from ipora.opensta import dcalc
from ipora.reports import bench_reports, engine_reports, worst_corner, worst_sink
from ipora.run import joblist, spice
from ipora.studies import tcq

SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def drivers_in_kit(cdl: dict, rows, cells) -> list[str]:
    """The sample's cells that the kit's CDL holds; every driver it lacks must stand in pending."""
    unknown = [name for name in cells if name not in kit.DRIVERS]
    if unknown:
        raise kit.KitError(f"{', '.join(unknown)} is not one of the drivers {', '.join(kit.DRIVERS)}")
    _, missing = kit.check_drivers(cdl, kit.DRIVERS)
    for name in missing:
        print(f"ipora: {name} is not in the kit's CDL and is dropped")
        if not pending.covers(rows, f"plan:cell:{name}"):
            raise pending.PendingError(f"{name} is dropped but the pending list has no row plan:cell:{name}")
    return [name for name in cells if name not in missing]


def run(args) -> int:
    settings = characterize.load_settings(Path(args.config))
    paths = kit.kit_paths()
    cdl = kit.read_cdl(paths.cdl)
    present = drivers_in_kit(cdl, pending.read(Path(args.pending)), settings.cells)
    sizes = kit.read_lef_sizes(paths.lef)
    header = kit.read_liberty_header(paths.typical_lib)
    run_root = Path(args.build) / "runs"
    ledger = characterize.new_ledger()
    summary = {"config": args.config, "budget_edges": settings.budget_edges, "cells": []}
    started = time.time()
    todo = [(parse(corner_name), name) for corner_name, name in settings.tasks()
            if name in present and f"{name}/{corner_name}" not in settings.left_out]
    for name in present:
        for corner_name in settings.corners:
            if f"{name}/{corner_name}" in settings.left_out:
                print(f"ipora: {name} at {corner_name} is left out by the settings; its pending row gives the miss")
    runs_done: dict[str, int] = {}
    remaining = list(todo)

    def work(task):
        corner, name = task
        cell = characterize.cell_view(paths, cdl, sizes, name)
        cell_started = time.time()
        result = characterize.characterize_cell(cell, corner, header, settings, paths, run_root, ledger)
        result.report["wall_s"] = time.time() - cell_started
        characterize.write_report(result, Path(args.build) / "reports" / corner.name / f"{name}.json")
        return result

    def done(task, result, left):
        corner, name = task
        counts = result.report["counts"]
        checks = result.report["pilot_and_step_check_counts"]
        runs_done.setdefault(name, counts["runs"])
        remaining.remove(task)
        progress = spice.PROGRESS
        print(f"ipora: {name} at {corner.name}: {counts['runs']} runs, {counts['edges']} edges, "
              f"{counts['cpu_s']:.0f} core-seconds ({checks['edges']} edges in the pilot and the step check), "
              f"largest step {result.report['step_control']['max_step_ps']:g} ps; over the whole list "
              f"{progress['done']} runs done ({progress['reused']} reused), {left} cells and corners left, "
              f"about {runs_left(remaining, runs_done)} runs", file=sys.stderr, flush=True)

    results = joblist.run_list(todo, work, done)
    for (corner, name), result in zip(todo, results):
        counts = result.report["counts"]
        checks = result.report["pilot_and_step_check_counts"]
        summary["cells"].append({"cell": name, "corner": corner.name, "edges": counts["edges"],
                                 "runs": counts["runs"], "cpu_s": counts["cpu_s"],
                                 "check_edges": checks["edges"], "check_cpu_s": checks["cpu_s"],
                                 "max_step_ps": result.report["step_control"]["max_step_ps"],
                                 "settle_ns_per_pf": result.report["settle"]["settle_ns_per_pf"],
                                 "wall_s": result.report["wall_s"]})
    for corner_name in dict.fromkeys(corner_name for corner_name, _ in settings.tasks()):
        corner = parse(corner_name)
        chosen = [result for (c, _), result in zip(todo, results) if c == corner]
        out = Path(args.build) / "lib" / corner.name / f"{liberty.library_name(corner)}.lib"
        liberty.write_library(out, corner, header, chosen, "ipora run --config " + args.config)
        print(f"ipora: wrote {out}")
    summary["total"] = ledger | {"wall_s": time.time() - started}
    summary_path = Path(args.build) / "reports" / "summary.json"
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary, indent=1) + "\n")
    return 0


def runs_left(todo, runs_done: dict[str, int]) -> int:
    """Runs still to come, taking each cell's runs at its first corner, or the mean before that."""
    if not runs_done:
        return 0
    mean = sum(runs_done.values()) / len(runs_done)
    return round(sum(runs_done.get(name, mean) for _, name in todo))


def pending_command(args) -> int:
    rows = pending.read(Path(args.file))
    for row in rows:
        print(f"{row.key}  {row.reason}")
    gates = pending.accuracy_rows(rows)
    for row in gates:
        print(f"ipora: accuracy gate on the pending list: {row.key}", file=sys.stderr)
    print(f"ipora: {len(rows)} pending rows, {len(gates)} accuracy gates")
    return 1 if gates else 0


def map_command(args) -> int:
    failed = 0
    for library in args.libs:
        try:
            counts = mapping.map_library(Path(library), Path(args.build) / "yosys")
        except mapping.MappingError as error:
            print(f"ipora: {error}", file=sys.stderr)
            failed += 1
            continue
        cells = ", ".join(f"{count} {name}" for name, count in counts.items())
        print(f"ipora: {library} maps the check design onto {cells}")
    return 1 if failed else 0


def cases_command(args) -> int:
    metals = kit.read_itf_metals(kit.kit_paths().itf)
    written = cases.write(Path(args.out), metals)
    print(f"ipora: wrote {len(written)} files under {args.out}")
    return 0


def moments_command(args) -> int:
    overridden = given_override(args)
    trees = spef_nets(args)
    if overridden is None and args.corner is None:
        raise loads.LoadError("moments needs --corner for the pin capacitances of the load rule, or --sink-cap-ff "
                              "for one value at every sink")
    corner = None if args.corner is None else parse(args.corner)
    for tree in trees:
        found = sink_loads(args, tree, corner)
        words = (f"sink pin capacitance {overridden:g} fF each" if overridden is not None
                 else f"sink pin capacitances by the load rule at {corner.name}")
        print(f"net {tree.name}: {words}, {coupling_words(tree)}")
        print("\n".join(moments.table(tree, found.extra)))
        print("\n".join(loads.lines(found)))
    return 0


def given_override(args) -> float | None:
    """The value of --sink-cap-ff, checked, or None when the load rule holds."""
    return None if args.sink_cap_ff is None else loads.checked_override(args.sink_cap_ff)


def sink_loads(args, tree, corner, library=None) -> loads.NetLoads:
    """The sinks' loads of a net: the value of --sink-cap-ff at every sink where it is given, and the
    load rule otherwise, with our Liberty of --lib or build/lib for the D pins of sinks without *D."""
    if args.sink_cap_ff is not None:
        return loads.override(tree, args.sink_cap_ff)
    settings = characterize.load_settings(Path(args.config))

    def written():
        return loads.our_library(args.lib, corner)

    return loads.rule(tree, corner, settings, Path(args.build), library or written)


def sink_words(found: loads.NetLoads, overridden: float | None) -> str:
    if overridden is not None:
        return f"{len(found.sinks)} sinks with {overridden:g} fF pin capacitance each"
    return f"{len(found.sinks)} sinks loaded by the load rule"


def spef_nets(args) -> list:
    """The net that --net names, or the only net of the file; a file of several nets needs --net.
    Coupling capacitors are grounded at their full value, and their count is printed."""
    return [spef.pick_net(Path(args.spef), args.net)]


def coupling_words(tree) -> str:
    return f"{tree.coupling_count} coupling capacitors grounded ({tree.coupling_ff:.4f} fF)"


def signoff_environment() -> dict[str, str]:
    """The variables that signoff sets for a command bench; each must be there."""
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise scoring.DriverBenchError(f"{', '.join(missing)} not set; a bench runs under signoff, "
                                            f"which sets {', '.join(SIGNOFF_VARIABLES)}")
    return {name: os.environ[name] for name in SIGNOFF_VARIABLES}


def _one_file(pattern: str) -> Path:
    found = sorted(Path().glob(pattern))
    if len(found) != 1:
        raise scoring.DriverBenchError(f"{pattern} matches {len(found)} files, not one")
    return found[0]


def kit_cell(name: str):
    """The kit's paths and the view of one cell; a cell that the kit's CDL lacks fails."""
    paths = kit.kit_paths()
    cdl = kit.read_cdl(paths.cdl)
    if name not in cdl:
        raise kit.KitError(f"{name} is not in the kit's CDL")
    return paths, characterize.cell_view(paths, cdl, kit.read_lef_sizes(paths.lef), name)


def cell_bench(name: str, corner, settings, run_root: Path) -> characterize.Bench:
    """A bench for one cell at one corner, its runs under run_root."""
    paths, view = kit_cell(name)
    return characterize.Bench(view, corner, kit.read_liberty_header(paths.typical_lib), settings, paths, run_root)


def driver_bench_command(args) -> int:
    env = signoff_environment()
    corner = parse(env["SIGNOFF_CORNER"])
    for name, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        given = os.environ.get(name)
        if given is not None and abs(float(given) - value) > 1e-9:
            raise scoring.DriverBenchError(f"{name}={given} does not match corner {corner.name}")
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise scoring.DriverBenchError(f"{path} is missing")
    lib_path = _one_file((args.lib or "build/lib/{corner}/*.lib").replace("{corner}", corner.name)).resolve()
    work = Path(env["SIGNOFF_DIR"]).resolve()
    stem = "driver" if args.nets == "sample" else "solver_fault"
    if args.arc and args.nets != "sample":
        raise scoring.DriverBenchError("the fault bench runs on the cell's first arc, so it takes no --arc")
    arc = f"_{args.arc}" if args.arc else ""
    out = Path(args.out).resolve() if args.out else work / f"{stem}_{args.cell}_{args.pin}{arc}.json"

    settings = characterize.load_settings(Path(args.config))
    bench = cell_bench(args.cell, corner, settings, work / "runs")
    if args.nets == "sample":
        report = driver_bench.run_bench(bench, args.pin, header, netlist, lib_path, Path(args.cases).resolve(),
                                        Path(args.routed).resolve(), related=args.arc)
        names = driver_bench.BENCH_FIGURES
    else:
        report = driver_bench.run_fault_bench(bench, args.pin, header, netlist, lib_path, Path(args.cases).resolve())
        names = driver_bench.FAULT_FIGURES
    driver_bench.write_report(report, out)
    print(f"ipora: {stem} bench of {args.cell} {args.pin}{' on ' + args.arc if args.arc else ''} at {corner.name}: "
          f"{report['runs']} runs, "
          f"{report['cpu_s']:.0f} core-seconds; report {out}", file=sys.stderr)
    print("\n".join(driver_bench.figure_lines(report["figures"], names)))
    return 0


def ratios_bench_command(args) -> int:
    """Corner ratios of one cell: our tables at the corner that signoff gives over those at
    tt_1p20V_25C, against ngspice at both corners."""
    try:
        return _ratios_bench(args)
    except corner_ratios.RatioError as error:
        print(f"ipora: {error}", file=sys.stderr)
        return 1


def signoff_cell(name: str) -> tuple:
    """The corner, work folder, kit paths and cell view of a bench that signoff runs, with its
    supply, temperature, models and netlist checked against the corner and the kit."""
    env = signoff_environment()
    corner = parse(env["SIGNOFF_CORNER"])
    for variable, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        given = os.environ.get(variable)
        try:
            matches = given is None or abs(float(given) - value) <= 1e-9
        except ValueError:
            matches = False
        if not matches:
            raise corner_ratios.RatioError(f"{variable}={given} does not match corner {corner.name}")
    paths, view = kit_cell(name)
    corner_ratios.check_header(Path(env["SIGNOFF_HEADER"]), corner, paths.corner_mos_lib)
    corner_ratios.check_netlist(Path(env["SIGNOFF_NETLIST"]), view)
    return corner, Path(env["SIGNOFF_DIR"]).resolve(), paths, view


def _ratios_bench(args) -> int:
    corner, work, paths, view = signoff_cell(args.cell)
    libraries = [corner_ratios.library_path(args.libs, c) for c in (corner, corner_ratios.REFERENCE)]

    settings = characterize.load_settings(Path(args.config))
    header = kit.read_liberty_header(paths.typical_lib)
    benches = [characterize.Bench(view, c, header, settings, paths, work / "runs")
               for c in (corner, corner_ratios.REFERENCE)]
    report = corner_ratios.compare(*benches, *libraries)
    out = Path(args.out).resolve() if args.out else work / f"ratios_{args.cell}.json"
    driver_bench.write_report(report, out)

    if corner == corner_ratios.REFERENCE:
        print(f"ipora: {args.cell} at {corner.name}, the reference corner itself: both ratios are 1 at each of "
              f"{len(report['rows'])} points, so the error is zero and no run is made; report {out}", file=sys.stderr)
    else:
        spent = ", ".join(f"{name} {report['runs'][name]} runs, {report['cpu_s'][name]:.0f} core-seconds"
                          for name in report["runs"])
        print(f"ipora: corner ratios of {args.cell} at {corner.name} over {corner_ratios.REFERENCE.name}: {spent}; "
              f"report {out}", file=sys.stderr)
        for row in corner_ratios.worst_rows(report["rows"]):
            print(f"ipora:   {row['table']} at {row['slew_ns'] * 1e3:.1f} ps, {row['load_pf'] * 1e3:.1f} fF: table "
                  f"ratio {row['ratio_table']:.4f}, ngspice {row['ratio_ngspice']:.4f}, error {row['error_ps']:+.2f} ps "
                  f"of {row['allowed_ps']:.2f} allowed", file=sys.stderr)
    print("\n".join(corner_ratios.figure_lines(report["figures"])))
    return 0


def constraints_bench_command(args) -> int:
    """The written constraint tables of one cell at the corner that signoff gives, against direct
    searches between their grid points."""
    from ipora.cells import constraints

    try:
        return _constraints_bench(args)
    except (constraints.ConstraintError, corner_ratios.RatioError, liberty.LibertyError, spice.SpiceError,
            scoring.DriverBenchError) as error:
        print(f"ipora: {error}", file=sys.stderr)
        return 1


def _constraints_bench(args) -> int:
    corner, work, paths, view = signoff_cell(args.cell)
    library = corner_ratios.library_path(args.libs, corner)

    settings = characterize.load_settings(Path(args.config))
    bench = characterize.Bench(view, corner, kit.read_liberty_header(paths.typical_lib), settings, paths,
                               work / "runs")
    index = kit.read_liberty_header(paths.typical_lib, characterize.CONSTRAINT_TEMPLATE, kit.CONSTRAINT_VARIABLES)
    report = constraint_check.compare(bench, library, (index.delay_index_1, index.delay_index_2), settings)
    out = Path(args.out).resolve() if args.out else work / f"constraints_{args.cell}.json"
    driver_bench.write_report(report, out)
    print(f"ipora: constraints of {args.cell} at {corner.name} between grid points: {report['runs']} runs "
          f"({report['reused']} reused), {report['cpu_s']:.0f} core-seconds; report {out}", file=sys.stderr)
    for row in sorted(report["rows"], key=lambda row: -row["ratio"])[:4]:
        slews = " by ".join(f"{slew * 1e3:.1f} ps" for slew in row["slews_ns"])
        print(f"ipora:   {row['pin']} {row['timing_type']} {row['quantity']} at {slews}: table "
              f"{row['table_ns'] * 1e3:.1f} ps, direct {row['direct_ns'] * 1e3:.1f} ps, error {row['error_ps']:+.2f} ps "
              f"of {row['allowed_ps']:.2f} allowed", file=sys.stderr)
    print("\n".join(constraint_check.figure_lines(report["figures"])))
    return 0


def model_for_nets(bench: characterize.Bench, pin: str, trees, slew_ns: float, sink_caps) -> tuple:
    """The driver model that the nets need, and the total capacitance of each net in fF with the pin
    capacitances of its sinks (one mapping of sink to fF per net), at which the model is taken."""
    characterize.size_settle(bench)
    totals = [tree.total_cap_ff + math.fsum(pins.values()) for tree, pins in zip(trees, sink_caps, strict=True)]
    slews, recorded = recordings.needed_recordings(bench.header.delay_index_1,
                                                   [(slew_ns, total * 1e-3) for total in totals])
    return recordings.build_model(bench, pin, slews, recorded), totals


def solve_command(args) -> int:
    overridden = given_override(args)
    corner = parse(args.corner)
    trees = spef_nets(args)
    found = [sink_loads(args, tree, corner) for tree in trees]
    settings = characterize.load_settings(Path(args.config))
    bench = cell_bench(args.cell, corner, settings, Path(args.build) / "solve")
    model, totals = model_for_nets(bench, args.pin, trees, args.slew, [net.extra for net in found])
    print(f"ipora: driver model of {args.cell} {args.pin} at {corner.name} from {bench.counts['runs'] + 1} runs, "
          f"{bench.counts['cpu_s']:.0f} core-seconds", file=sys.stderr)
    for tree, net, total in zip(trees, found, totals):
        solved = solver_check.solve_net(model, tree, args.slew, net.extra, bench.vdd)
        print(f"net {tree.name}: {args.cell} {args.pin} at {corner.name}, clock slew {args.slew * 1e3:g} ps, "
              f"{sink_words(net, overridden)}, {coupling_words(tree)}")
        print("\n".join(solver_check.solution_lines(solved)))
        print("\n".join(loads.lines(net)))
        print(f"the driver model is taken at the net's total load of {total:.4f} fF")
    return 0


def scaling_command(args) -> int:
    """The solver's CPU time on generated nets of growing size, with one driver model."""
    if args.repeat < 1:
        raise scoring.DriverBenchError(f"--repeat {args.repeat} must be at least 1")
    if args.sink_cap_ff < 0:
        raise scoring.DriverBenchError(f"--sink-cap-ff {args.sink_cap_ff} must not be negative")
    corner = parse(args.corner)
    metals = kit.read_itf_metals(kit.kit_paths().itf)
    trees = [cases.scaling_net(count, metals) for count in args.nodes]
    settings = characterize.load_settings(Path(args.config))
    bench = cell_bench(args.cell, corner, settings, Path(args.build) / "scaling")
    model, _ = model_for_nets(bench, args.pin, trees, args.slew,
                              [{pin: args.sink_cap_ff for pin in tree.sinks} for tree in trees])
    print(f"solver CPU seconds per net, both edges, least of {args.repeat} runs; {args.cell} {args.pin} at "
          f"{corner.name}, clock slew {args.slew * 1e3:g} ps, step {solver_check.SOLVER_STEP_S * 1e12:g} ps")
    print(f"{'net':<14} {'nodes':>6} {'sinks':>6} {'cpu_s':>9}")
    rows = []
    for tree in trees:
        times = []
        for _ in range(args.repeat):
            started = time.process_time()
            solver_check.solve_net(model, tree, args.slew, args.sink_cap_ff, bench.vdd)
            times.append(time.process_time() - started)
        rows.append({"net": tree.name, "nodes": len(tree.nodes) - 1, "sinks": len(tree.sinks),
                     "cpu_s": min(times)})
        print(f"{tree.name:<14} {len(tree.nodes) - 1:>6} {len(tree.sinks):>6} {min(times):>9.3f}")
    if args.out:
        driver_bench.write_report({"cell": args.cell, "pin": args.pin, "corner": corner.name, "slew_ns": args.slew,
                                   "repeat": args.repeat, "solver_step_ps": solver_check.SOLVER_STEP_S * 1e12,
                                   "rows": rows}, Path(args.out))
    return 0


def report_command(args) -> int:
    if args.benches[0] == "worst-sink":
        return worst_sink_command(args)
    if args.benches[0] == "worst-corner":
        return worst_corner_command(args)
    if not args.scaling or not args.scaling_run:
        raise bench_reports.ReportError("the solver and driver-model reports need --scaling and --scaling-run")
    written = engine_reports.write([Path(path) for path in args.benches], Path(args.scaling), args.run, args.scaling_run,
                            Path(args.out), pending.read(Path(args.pending)), Path(args.plots))
    print(f"ipora: wrote {', '.join(str(path) for path in written)}")
    return 0


def worst_sink_command(args) -> int:
    """The slowest and fastest sink of every net, edge and engine, as text and CSV."""
    paths = [Path(path) for path in args.benches[1:]]
    if not args.run.strip():
        raise bench_reports.ReportError("name the run that made the figures")
    reports = bench_reports.read_benches(paths)
    found = worst_sink.rows(reports)
    settings = characterize.load_settings(Path(args.config))
    models = [characterize.model_parts(model) for model in settings.driver_models]
    missing = worst_sink.not_run(reports, models, args.corners)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = [out / "worst-sink.txt", out / "worst-sink.csv"]
    written[0].write_text(worst_sink.text(found, args.run, missing))
    written[1].write_text(worst_sink.csv_text(found, missing))
    print(f"ipora: wrote {', '.join(str(path) for path in written)}, {len(found)} rows, "
          f"{len(missing)} benches of {args.config} not run")
    return 0


def worst_corner_command(args) -> int:
    """The slowest and fastest corner of every cell and delay table at the reference point, from
    our written libraries, as text and CSV, with the configured corners that each cell leaves out."""
    try:
        if args.benches[1:]:
            raise worst_corner.WorstCornerError(f"the worst-corner report reads libraries, not {args.benches[1]}")
        if not args.libs:
            raise worst_corner.WorstCornerError("the worst-corner report needs --libs")
        configured = worst_corner.configured_corners(args.configs)
        found = worst_corner.libraries(args.libs)
        rows = worst_corner.report(found, pending.read(Path(args.pending)), configured)
        texts = {"worst_corner.txt": worst_corner.text(rows, args.run),
                 "worst_corner.csv": worst_corner.csv_text(rows, args.run)}
    except worst_corner.WorstCornerError as error:
        print(f"ipora: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, content in texts.items():
        (out / name).write_text(content)
    print(f"ipora: wrote {', '.join(str(out / name) for name in texts)}, {len(rows)} rows over "
          f"{len(found)} libraries of {len(configured)} configured corners")
    return 0


def dcalc_command(args) -> int:
    """OpenSTA's delay calculators on one net with our Liberty of the corner: the driver's delay and
    slew, and each sink's wire delay and slew. Sinks with a *D cell are linked from a copy of the
    kit's Liberty that holds those cells alone; sinks without one are D pins of sg13g2_dfrbpq_1. The
    pin capacitance that OpenSTA used at each sink is printed with its library, beside our load rule's."""
    corner = parse(args.corner)
    tree = spef_nets(args)[0]
    lib_path = loads.our_library(args.lib, corner)
    ours_loaded = loads.rule(tree, corner, characterize.load_settings(Path(args.config)), Path(args.build),
                             lambda: lib_path)
    calculators = dcalc.CALCULATORS if args.calculator == "all" else (args.calculator,)
    folder = Path(args.build) / "dcalc" / corner.name / _safe(tree.name)
    cells = {tree.cells[sink] for sink in tree.sinks if sink in tree.cells}
    libraries = [lib_path]
    if cells:
        libraries.insert(0, receivers.library_subset(kit.kit_paths().liberty(corner.name), cells,
                                                     folder / "kit_receivers.lib"))
    found = {sink: dcalc.Receiver(tree.cells.get(sink, loads.SINK_CELL),
                                  receivers.split_pin(sink)[1] if sink in tree.cells else loads.SINK_PIN)
             for sink in tree.sinks}
    ours = liberty.read_library(lib_path).args[0]
    print(f"net {tree.name}: {args.cell} {args.pin} at {corner.name}, clock slew {args.slew * 1e3:g} ps, "
          f"{len(tree.sinks)} sinks, {coupling_words(tree)}; libraries {', '.join(str(path) for path in libraries)}")
    used = {}
    for calculator in calculators:
        result = dcalc.run_dcalc(tree, args.cell, args.pin, found, libraries, args.slew, calculator,
                                 folder / calculator, expect_library=ours)
        used = used or {sink: (result.pin_cap_ff[sink]["rise"], result.pin_library[sink]) for sink in tree.sinks}
        driver = result.driver
        print(f"{calculator}: driver delay {driver['rise']['delay_ps']:.2f} / {driver['fall']['delay_ps']:.2f} ps, "
              f"slew {driver['rise']['slew_ps']:.2f} / {driver['fall']['slew_ps']:.2f} ps (rise / fall, 20 to 80 "
              f"percent), timed with {result.driver_library}")
        width = max(len("sink"), *(len(sink) for sink in tree.sinks))
        print(f"  {'sink':<{width}} {'cell':<18} {'pin_cap_ff':>10} {'wire_rise_ps':>12} {'wire_fall_ps':>12} "
              f"{'slew_rise_ps':>12} {'slew_fall_ps':>12}")
        for sink in tree.sinks:
            values = result.sinks[sink]
            numbers = [values[edge][key] for key in ("wire_delay_ps", "slew_ps") for edge in ("rise", "fall")]
            shown = " ".join(f"{'none':>12}" if value is None else f"{value:>12.3f}" for value in numbers)
            print(f"  {sink:<{width}} {found[sink].cell:<18} {result.pin_cap_ff[sink]['rise']:>10.4f} {shown}")
        for note in result.notes:
            print(f"  note: {note}")
    # OpenSTA adds each pin from the Liberty that it links, so ours is printed and not added to the SPEF
    print("\n".join(loads.beside_lines(ours_loaded, used)))
    return 0


def spef_command(args) -> int:
    """The nets of a SPEF with every wire resistor of known layer at the corner's temperature, in
    one SPEF. Layers come from the manifest for a file beside it, and otherwise from the
    coordinates with the LEF's routing layers; TC1 comes from the process specification."""
    corner = parse(args.corner)
    spef_path = Path(args.spef)
    trees = spef.read_spef(spef_path, args.net)
    paths = kit.kit_paths()
    tc1 = {layer: value.per_k for layer, value in kit.read_metal_tc1(paths.process_spec).items()}
    manifest = Path(args.manifest)
    if spef_path.resolve().parent == manifest.resolve().parent:
        rows = [row for row in cases.read_manifest(manifest) if row["file"] == spef_path.name]
        if len(rows) != 1:
            raise wires.WireError(f"{manifest} has {len(rows)} rows for {spef_path.name}, not one")
        for tree in trees:
            if tree.name != rows[0]["name"]:
                raise wires.WireError(f"{manifest} gives {spef_path.name} the net {rows[0]['name']}, "
                                      f"but the file holds {tree.name}")
        source = str(manifest)
        layers = [wires.from_manifest(tree, rows[0]["layer"], tc1, source) for tree in trees]
    else:
        lef = Path(args.lef) if args.lef else kit.flow_tech_lef()
        routing = kit.read_lef_routing(lef)
        source = f"the coordinates of {spef_path} with {lef}"
        layers = [wires.from_coordinates(tree, routing, tc1, source) for tree in trees]
    scaled = [wires.at_temperature(tree, found, corner.temp) for tree, found in zip(trees, layers)]

    held = 0
    for tree, found, hot in zip(trees, layers, scaled):
        count = len(wires.resistors(tree))
        held += len(found.unknown)
        if tree.total_res_ohm > 0:
            ratio = (f"{tree.total_res_ohm:.6g} ohm at {wires.T0_K:g} K, {hot.total_res_ohm:.6g} ohm at "
                     f"{corner.temp:g} C, ratio {hot.total_res_ohm / tree.total_res_ohm:.6g}")
        else:
            ratio = "no wire resistance"
        print(f"net {tree.name}: {ratio}; {len(found.unknown)} of {count} resistors held at nominal; "
              f"{coupling_words(tree)}")
        for line in wires.held_lines(found, tree):
            print(f"  {line}")

    scaled[0].comments = [f"written by ipora spef at {corner.temp:g} C ({corner.name}): R(T) = R(T0) * (1 + TC1 * "
                          f"(T - T0)) with T0 {wires.T0_K:g} K and each layer's TC1 from section 2.13 of the SG13G2 "
                          f"process specification, layers from {source}; {held} resistors held at nominal",
                          *scaled[0].comments]
    out = Path(args.out) if args.out else Path("build") / "spef" / corner.name
    path = spef.write_spef(out / f"{spef_path.stem}_{corner.name}.spef", scaled, spef_path.stem, "ipora spef")
    print(f"ipora: wrote {path}: {len(scaled)} of the file's nets, layers from {source}, {held} resistors held "
          f"at nominal")
    return 0


def tcq_command(args) -> int:
    """Clock-to-Q of every cell of the configuration at five temperatures and each supply of the
    section, its table and plots, and our written tables held to those runs."""
    if not args.run.strip():
        raise tcq.TcqError("name the run that makes the figures")
    settings = characterize.load_settings(Path(args.config))
    paths = kit.kit_paths()
    cdl = kit.read_cdl(paths.cdl)
    sizes, header = kit.read_lef_sizes(paths.lef), kit.read_liberty_header(paths.typical_lib)
    views = [characterize.cell_view(paths, cdl, sizes, name) for name in settings.cells]
    libraries = {}
    for pattern in args.libs:
        found = sorted(Path().glob(pattern))
        if not found:
            raise tcq.TcqError(f"{pattern} matches no written library")
        for path in found:
            libraries[liberty.library_corner(path).name] = path
    points = tcq.sweep(views, args.process, header, settings, paths, Path(args.build) / "runs")
    found = tcq.complete(points)
    checks = tcq.table_checks(points, libraries)
    if not checks:
        raise tcq.TcqError("no written library is at a corner of the runs, so no table was checked")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tcq.text(found, checks, args.run))
    written = tcq.plots(found, Path(args.plots))
    print(out.read_text(), end="")
    print(f"ipora: wrote {out} and {', '.join(str(path) for path in written)}", file=sys.stderr)
    missed = [row for row in checks if row["ratio"] > 1]
    for row in missed:
        print(f"ipora: {row['cell']} {row['output']} {row['edge']} at {row['corner']}: table {row['table_ps']:.1f} ps "
              f"against the run's {row['run_ps']:.1f} ps, past 5 percent or 2 ps", file=sys.stderr)
    return 1 if missed else 0


def crossover_command(args) -> int:
    """The supply at which clock-to-Q at 125 C equals that at -40 C, for every cell, section and
    output edge asked for, its report and a plot per cell."""
    from ipora.studies import crossover

    if not args.run.strip():
        raise crossover.CrossoverError("name the run that makes the figures")
    settings = characterize.load_settings(Path(args.config))
    cells = args.cells if args.cells is not None else list(settings.cells)
    unknown = [name for name in cells if name not in kit.DRIVERS]
    if unknown:
        raise crossover.CrossoverError(f"{', '.join(unknown)} is not one of the drivers {', '.join(kit.DRIVERS)}")
    paths = kit.kit_paths()
    cdl = kit.read_cdl(paths.cdl)
    missing = [name for name in dict.fromkeys(cells) if name not in cdl]
    if missing:
        raise kit.KitError(f"{', '.join(missing)} is not in the kit's CDL")
    sizes, header = kit.read_lef_sizes(paths.lef), kit.read_liberty_header(paths.typical_lib)
    views = {name: characterize.cell_view(paths, cdl, sizes, name) for name in dict.fromkeys(cells)}
    tasks = crossover.plan(views, cells, args.sections, args.outputs, args.edges)
    runs = crossover.Runs(views, header, settings, paths, Path(args.build) / "runs")
    found, failed = crossover.searches(runs, tasks)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(crossover.text(found, runs, args.run, args.config, failed))
    written = crossover.plots(found, Path(args.plots), args.run) if found else []
    print(out.read_text(), end="")
    print(f"ipora: wrote {out}" + "".join(f", {path}" for path in written), file=sys.stderr)
    if failed:
        print(f"ipora: {len(failed)} of {len(tasks)} crossover searches failed; first: {failed[0]}", file=sys.stderr)
        return 1
    return 0


def _safe(name: str) -> str:
    return "".join(c if c.isalnum() or c in "_-" else "_" for c in name)


def clock_arc_keys(view, pin: str) -> dict[str, tuple[tuple, tuple]]:
    """Per output edge, the delay and transition table keys of the cell's clock arc to pin."""
    arc = driver.clock_arc(view)
    keys = {}
    for step in arc.sequence(arc.states[0]).steps:
        for measured in step.measured:
            if measured.out == pin:
                keys["rise" if measured.rise else "fall"] = characterize.table_keys(measured)
    if sorted(keys) != ["fall", "rise"]:
        raise ceff.CeffError(f"{view.name}: the clock arc {arc.name} does not move {pin} both ways")
    return {edge: keys[edge] for edge in ("rise", "fall")}


def ceff_command(args) -> int:
    overridden = given_override(args)
    corner = parse(args.corner)
    trees = spef_nets(args)
    lib_path = loads.our_library(args.lib, corner)
    found = [sink_loads(args, tree, corner, lambda: lib_path) for tree in trees]
    tables = liberty.cell_tables(lib_path, args.cell)
    _, view = kit_cell(args.cell)
    keys = clock_arc_keys(view, args.pin)

    lookups = {edge: ceff.table_lookups(tables, pair, args.slew) for edge, pair in keys.items()}
    for tree, net in zip(trees, found):
        extra = net.extra
        driver_ohm = ceff.driver_resistance(tree, extra, [delay for delay, _ in lookups.values()])
        pi = ceff.pi_model(tree, extra, driver_ohm=driver_ohm)
        print(f"net {tree.name}: {args.cell} {args.pin} at {corner.name}, clock slew {args.slew * 1e3:g} ps, "
              f"{sink_words(net, overridden)}, {coupling_words(tree)}, {lib_path}")
        print(f"Ctotal {pi.total_ff:.4f} fF  pi: C1 {pi.c1_ff:.4f} fF, R {pi.r_ohm:.4f} ohm, C2 {pi.c2_ff:.4f} fF")
        print(f"{'edge':<5} {'ceff_ff':>10} {'ceff/ctotal':>12} {'iterations':>10} {'delay_ps':>10} {'slew_ps':>10} "
              f"{'rd_ohm':>10} {'sections':>8}  pin_t50_ps by sections")
        ladders = {}
        for edge, (delay, transition) in lookups.items():
            chosen = ceff.ladder_ceff(tree, extra, delay, transition, corner.vdd, driver_ohm, tree.name)
            found = chosen.result
            ladders[chosen.sections] = chosen.ladder
            print(f"{edge:<5} {found.ceff_ff:>10.4f} {found.ceff_ff / pi.total_ff:>12.4f} {found.iterations:>10} "
                  f"{found.delay_s * 1e12:>10.2f} {found.slew_s * 1e12:>10.2f} {found.rd_ohm:>10.1f} "
                  f"{chosen.sections:>8}  {' '.join(f'{t * 1e12:.2f}' for t in chosen.pin_t50_s)} ({chosen.stopped})")
        for sections, ladder in sorted(ladders.items()):
            elements = [f"C1 {ladder.c_ff[0]:.4f} fF"]
            for k, r in enumerate(ladder.r_ohm):
                elements += [f"R{k + 1} {r:.4f} ohm", f"C{k + 2} {ladder.c_ff[k + 1]:.4f} fF"]
            print(f"ladder of {sections} sections: {', '.join(elements)}")
        print("\n".join(loads.lines(net)))
    return 0


def benches_command(args) -> int:
    settings = characterize.load_settings(Path(args.config))
    paths = kit.kit_paths()
    cdl = kit.read_cdl(paths.cdl)
    sizes, header = kit.read_lef_sizes(paths.lef), kit.read_liberty_header(paths.typical_lib)
    full_sample = bench_points.sample_nets(Path(args.cases), bench_points.FULL_SAMPLE_CORNER)
    sample = len(full_sample)
    wire_t_nets = bench_points.wire_t_net_count(Path(args.cases), full_sample)
    budgets, others = {}, {}
    for model in settings.driver_models:
        cell, pin, related = characterize.model_parts(model)
        if (pin, "O") not in cdl.get(cell, []):
            raise kit.KitError(f"driver model {model}: the kit's CDL has no output {pin} on {cell}")
        view = characterize.cell_view(paths, cdl, sizes, cell)
        if related:
            driver.driving_arc(view, related)
        others[model] = len([out for out in view.outputs if out != pin])
        routed_nets = receiver_pins = routed_wire_t_nets = 0
        if (cell, pin) == bench_points.ROUTED_DRIVER:
            chosen = receivers.routed_sample(spef.read_spef(Path(args.routed)), cell, pin)
            routed_nets = len(chosen)
            # a routed net without coordinates is held at nominal and runs no wire reference
            routed_wire_t_nets = sum(1 for tree in chosen if tree.coordinates)
            receiver_pins = len({(tree.cells[sink], receivers.split_pin(sink)[1]) for tree in chosen
                                 for sink in tree.sinks})
        budgets[model] = driver_bench.runs_budget(len(arcs.cell_arcs(view)), len(header.delay_index_1), sample,
                                                  others[model], routed_nets, receiver_pins,
                                                  wire_t_nets + routed_wire_t_nets)
    options = [] if args.config == "config/ci.toml" else [f"--config {args.config}"]
    if args.lib:
        options.append(f"--lib '{args.lib}'")
    block = signoff_rows.benches_text(settings, pending.read(Path(args.pending)), budgets, others, " ".join(options))
    path = Path(args.toml)
    path.write_text(signoff_rows.with_benches(path.read_text(), block))
    kept = len(settings.driver_models) - len(settings.driver_models_left_out)
    print(f"ipora: wrote {len(settings.driver_models)} driver benches into {path}, {kept} of them gating")
    return 0


def constraints_dry_run_command(args) -> int:
    """The runs of one cell's constraint searches counted on the kit's tables and priced; fails if
    any search did not end on the kit's value."""
    from ipora.cells import constraint_plan, constraints

    try:
        lines, ok = constraint_plan.dry_run_command(args.cell, args.corner, cost_s_per_run=args.cost_s_per_run,
                                                    report=args.report, build=Path(args.build), order=args.order,
                                                    core_use=args.core_use, every_point=args.points)
    except (constraint_plan.PlanError, constraints.ConstraintError) as error:
        print(f"ipora: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if ok else 1


LIB_HELP = ("our written Liberty of the corner, such as one of make sweep under build/sweep/lib "
            "(default build/lib/CORNER/*.lib, which make run writes)")
LOAD_RULE_HELP = ("pin capacitance added at every sink, in fF, in place of the load rule (a sink with a *D entry "
                  "at its cell pin's capacitance from our charge deck, any other as the D pin of sg13g2_dfrbpq_1)")


def _net_arguments(command, sink_cap: bool = True) -> None:
    """A SPEF and its driver: the cell, output pin, corner and clock slew, what the sinks' loads need,
    and unless the sinks' cells load them, the value that replaces the load rule."""
    command.add_argument("spef")
    command.add_argument("--net", help="the net to take from a SPEF file of several nets")
    command.add_argument("--cell", required=True)
    command.add_argument("--pin", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--slew", type=float, required=True, help="clock slew, 20 to 80 percent, in ns")
    _load_arguments(command, sink_cap)


def _load_arguments(command, sink_cap: bool = True) -> None:
    """The settings and build folder of the charge deck, our Liberty for D pins, and --sink-cap-ff."""
    command.add_argument("--config", default="config/ci.toml", help="the settings of the charge deck")
    command.add_argument("--build", default="build", help="the build folder, which keeps the pin capacitances")
    command.add_argument("--lib", help=LIB_HELP)
    if sink_cap:
        command.add_argument("--sink-cap-ff", type=float, help=LOAD_RULE_HELP)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ipora")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="characterise a sample and write Liberty")
    run_parser.add_argument("--config", default="config/ci.toml")
    run_parser.add_argument("--build", default="build")
    run_parser.add_argument("--pending", default="signoff/pending")
    run_parser.set_defaults(handler=run)
    pending_parser = commands.add_parser("pending", help="print the pending list; fail on an accuracy gate")
    pending_parser.add_argument("file", nargs="?", default="signoff/pending")
    pending_parser.set_defaults(handler=pending_command)
    map_parser = commands.add_parser("map", help="map a check design onto each library with Yosys")
    map_parser.add_argument("libs", nargs="+")
    map_parser.add_argument("--build", default="build")
    map_parser.set_defaults(handler=map_command)
    cases_parser = commands.add_parser("cases", help="write the generated nets and their manifest")
    cases_parser.add_argument("--out", default="tests/cases")
    cases_parser.set_defaults(handler=cases_command)
    moments_parser = commands.add_parser("moments", help="Elmore delay, second moment and step slew per sink")
    moments_parser.add_argument("spef")
    moments_parser.add_argument("--net", help="the net to take from a SPEF file of several nets")
    moments_parser.add_argument("--corner", help="the corner of the load rule's pin capacitances")
    _load_arguments(moments_parser)
    moments_parser.set_defaults(handler=moments_command)
    bench_parser = commands.add_parser("bench", help="one of our own signoff benches, at the corner signoff gives")
    bench_commands = bench_parser.add_subparsers(dest="bench", required=True)
    driver_parser = bench_commands.add_parser("driver", help="driver model played back against the cell in ngspice")
    driver_parser.add_argument("--cell", required=True)
    driver_parser.add_argument("--pin", required=True)
    driver_parser.add_argument("--arc", help="the related pin of the arc that the model is recorded on, for a cell that "
                                             "drives the output through more than one (default the cell's first arc)")
    driver_parser.add_argument("--config", default="config/ci.toml")
    driver_parser.add_argument("--lib", help="the written Liberty of the corner, where {corner} stands for the "
                                             "corner's name (default build/lib/{corner}/*.lib)")
    driver_parser.add_argument("--cases", default="tests/cases")
    driver_parser.add_argument("--routed", default="tests/fixtures/gcd/gcd.spef",
                               help="a routed design's SPEF whose nets driven by the bench's output join the sample")
    driver_parser.add_argument("--out", help="the JSON report (default in SIGNOFF_DIR)")
    driver_parser.add_argument("--nets", choices=("sample", "fault"), default="sample",
                               help="sample: the whole bench; fault: the solver alone on the fault bench's two nets")
    driver_parser.set_defaults(handler=driver_bench_command)
    ratios_parser = bench_commands.add_parser("ratios", help="corner ratios of our tables against ngspice at the "
                                                              "corner and at tt_1p20V_25C")
    ratios_parser.add_argument("--cell", required=True)
    ratios_parser.add_argument("--libs", default="build/lib/{corner}/*.lib",
                               help="the written library of a corner, with {corner} for its name")
    ratios_parser.add_argument("--config", default="config/ci.toml")
    ratios_parser.add_argument("--out", help="the JSON report (default in SIGNOFF_DIR)")
    ratios_parser.set_defaults(handler=ratios_bench_command)
    constraints_bench_parser = bench_commands.add_parser(
        "constraints", help="written constraint tables against direct searches between their grid points")
    constraints_bench_parser.add_argument("--cell", required=True)
    constraints_bench_parser.add_argument("--libs", default="build/lib/{corner}/*.lib",
                                          help="the written library of a corner, with {corner} for its name")
    constraints_bench_parser.add_argument("--config", default="config/ci.toml")
    constraints_bench_parser.add_argument("--out", help="the JSON report (default in SIGNOFF_DIR)")
    constraints_bench_parser.set_defaults(handler=constraints_bench_command)
    solve_parser = commands.add_parser("solve", help="per-sink delay and slew of each net of a SPEF from our solver")
    _net_arguments(solve_parser)
    solve_parser.set_defaults(handler=solve_command)
    scaling_parser = commands.add_parser("scaling", help="the solver's CPU time on generated nets of growing size")
    scaling_parser.add_argument("--cell", default="sg13g2_dfrbpq_1")
    scaling_parser.add_argument("--pin", default="Q")
    scaling_parser.add_argument("--corner", default="tt_1p20V_25C")
    scaling_parser.add_argument("--slew", type=float, default=0.0576, help="clock slew, 20 to 80 percent, in ns")
    scaling_parser.add_argument("--nodes", type=int, nargs="+", default=[10, 100, 1000])
    scaling_parser.add_argument("--repeat", type=int, default=3)
    scaling_parser.add_argument("--sink-cap-ff", type=float, default=0.0,
                                help="pin capacitance added at every sink, in fF")
    scaling_parser.add_argument("--config", default="config/ci.toml")
    scaling_parser.add_argument("--build", default="build")
    scaling_parser.add_argument("--out", help="a JSON copy of the table")
    scaling_parser.set_defaults(handler=scaling_command)
    report_parser = commands.add_parser("report", help="the driver-model and solver reports from bench JSON files")
    report_parser.add_argument("benches", nargs="+",
                               help="the JSON report of each driver bench, after the word worst-sink for that report")
    report_parser.add_argument("--scaling", help="the JSON table of ipora scaling --out")
    report_parser.add_argument("--run", required=True, help="the run that made the bench reports")
    report_parser.add_argument("--scaling-run", help="the run that made the scaling table")
    report_parser.add_argument("--out", default="reports")
    report_parser.add_argument("--plots", default="build/reports", help="the folder of the PNG histograms")
    report_parser.add_argument("--pending", default="signoff/pending")
    report_parser.add_argument("--libs", nargs="+", help="globs of our written libraries, for worst-corner")
    report_parser.add_argument("--configs", nargs="+", default=list(worst_corner.CONFIGS),
                               help="the sweep configurations whose corners worst-corner reports on")
    report_parser.add_argument("--config", default="config/ci.toml",
                               help="the configuration whose driver models worst-sink expects a bench of")
    report_parser.add_argument("--corners", nargs="+", default=["ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C"],
                               help="the corners at which worst-sink expects a bench of every driver model")
    report_parser.set_defaults(handler=report_command)
    ceff_parser = commands.add_parser("ceff", help="pi model and effective capacitance of each net of a SPEF")
    _net_arguments(ceff_parser)
    ceff_parser.set_defaults(handler=ceff_command)
    dcalc_parser = commands.add_parser("dcalc", help="OpenSTA's delay calculators on one net with our Liberty")
    _net_arguments(dcalc_parser, sink_cap=False)
    dcalc_parser.add_argument("--calculator", default="all", choices=("all",) + dcalc.CALCULATORS)
    dcalc_parser.set_defaults(handler=dcalc_command)
    spef_parser = commands.add_parser("spef", help="the nets of a SPEF with their wire resistance at a corner's "
                                                   "temperature")
    spef_parser.add_argument("spef")
    spef_parser.add_argument("--corner", required=True)
    spef_parser.add_argument("--net", help="the one net to write (default every net of the file)")
    spef_parser.add_argument("--out", help="the folder of the written SPEF (default build/spef/CORNER)")
    spef_parser.add_argument("--manifest", default="tests/cases/nets.csv",
                             help="the manifest whose layer column gives the layers of the SPEF files beside it")
    spef_parser.add_argument("--lef", help="the technology LEF whose routing layers the coordinates are matched "
                                           "with (default the flow's, under FLOW_HOME)")
    spef_parser.set_defaults(handler=spef_command)
    tcq_parser = commands.add_parser("tcq", help="clock-to-Q against temperature at each supply of a section")
    tcq_parser.add_argument("--config", default="config/sweep_tt.toml")
    tcq_parser.add_argument("--process", default="tt", choices=("tt", "ss", "ff"))
    tcq_parser.add_argument("--libs", nargs="+", required=True, help="globs of our written libraries to check")
    tcq_parser.add_argument("--out", default="reports/temperature.md")
    tcq_parser.add_argument("--plots", default="build/reports")
    tcq_parser.add_argument("--build", default="build/tcq")
    tcq_parser.add_argument("--run", required=True, help="the run that makes the figures")
    tcq_parser.set_defaults(handler=tcq_command)
    crossover_parser = commands.add_parser("crossover", help="the supply where clock-to-Q at 125 C equals that at "
                                                             "-40 C, by bisection")
    crossover_parser.add_argument("--config", default="config/sweep.toml")
    crossover_parser.add_argument("--cells", nargs="+", help="default the cells of the configuration")
    crossover_parser.add_argument("--sections", nargs="+", default=["tt", "ss", "ff"])
    crossover_parser.add_argument("--outputs", nargs="+", help="default every output of each cell's clock arc")
    crossover_parser.add_argument("--edges", nargs="+", default=["rise", "fall"])
    crossover_parser.add_argument("--out", default="reports/crossover.md")
    crossover_parser.add_argument("--plots", default="build/reports")
    crossover_parser.add_argument("--build", default="build/crossover")
    crossover_parser.add_argument("--run", required=True, help="the run that makes the figures")
    crossover_parser.set_defaults(handler=crossover_command)
    benches_parser = commands.add_parser("benches", help="write the driver benches into the signoff configuration")
    benches_parser.add_argument("--config", default="config/ci.toml")
    benches_parser.add_argument("--pending", default="signoff/pending")
    benches_parser.add_argument("--toml", default="signoff/ipora.toml")
    benches_parser.add_argument("--cases", default="tests/cases")
    benches_parser.add_argument("--routed", default="tests/fixtures/gcd/gcd.spef",
                                help="the routed design's SPEF whose nets join the sample of their driver's bench")
    benches_parser.add_argument("--lib", help="the library pattern that each bench reads, with {corner} for the "
                                              "corner's name (default build/lib/{corner}/*.lib)")
    benches_parser.set_defaults(handler=benches_command)
    constraints_parser = commands.add_parser("constraints", help="constraint searches")
    constraints_commands = constraints_parser.add_subparsers(dest="constraints", required=True)
    dry_run_parser = constraints_commands.add_parser("dry-run", help="count and price one cell's constraint runs, "
                                                                     "with the kit's tables in place of ngspice")
    dry_run_parser.add_argument("--cell", required=True)
    dry_run_parser.add_argument("--corner", required=True)
    price_arguments = dry_run_parser.add_mutually_exclusive_group()
    price_arguments.add_argument("--cost-s-per-run", type=float, help="the price of a run in core-seconds")
    price_arguments.add_argument("--report", help="the cell's characterisation report that gives the price "
                                                  "(default BUILD/reports/CORNER/CELL.json, which ipora run writes)")
    dry_run_parser.add_argument("--build", default="build")
    dry_run_parser.add_argument("--order", choices=("slowest-first", "fastest-first"), default="slowest-first",
                                help="the grid corner that a two-dimensional table is measured from")
    dry_run_parser.add_argument("--core-use", type=float,
                                help="the fraction of the two cores kept busy (default 0.86, the last two-core run)")
    dry_run_parser.add_argument("--points", action="store_true", help="list every point")
    dry_run_parser.set_defaults(handler=constraints_dry_run_command)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, characterize.CharacterizeError, pending.PendingError, arcs.ArcError,
            mapping.MappingError, rc.SpefError, moments.MomentError, cases.CaseError, driver.DriverError,
            scoring.DriverBenchError, playback.PlaybackError, transient.TransientError,
            bench_reports.ReportError, ceff.CeffError, dcalc.DcalcError, receivers.ReceiverError, joblist.JobListError,
            tcq.TcqError, wires.WireError, loads.LoadError) as error:
        print(f"ipora: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if error.__class__.__name__ in ("SpiceError", "TableError", "LibertyError", "CornerError"):
            print(f"ipora: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
