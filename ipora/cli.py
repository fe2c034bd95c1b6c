"""The ipora command."""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import arcs, cases, characterize, kit, liberty, mapping, moments, pending, rc
from .corners import parse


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
    for corner_name in settings.corners:
        corner = parse(corner_name)
        results = []
        for name in present:
            if f"{name}/{corner.name}" in settings.left_out:
                print(f"ipora: {name} at {corner.name} is left out by the settings; its pending row gives the miss")
                continue
            cell = characterize.cell_view(paths, cdl, sizes, name)
            cell_started = time.time()
            result = characterize.characterize_cell(cell, corner, header, settings, paths, run_root, ledger)
            result.report["wall_s"] = time.time() - cell_started
            characterize.write_report(result, Path(args.build) / "reports" / corner.name / f"{name}.json")
            results.append(result)
            counts = result.report["counts"]
            summary["cells"].append({"cell": name, "corner": corner.name, "edges": counts["edges"],
                                     "runs": counts["runs"], "cpu_s": counts["cpu_s"],
                                     "check_edges": result.report["pilot_and_halving_counts"]["edges"],
                                     "check_cpu_s": result.report["pilot_and_halving_counts"]["cpu_s"],
                                     "settle_ns_per_pf": result.report["settle"]["settle_ns_per_pf"],
                                     "wall_s": result.report["wall_s"]})
            checks = result.report["pilot_and_halving_counts"]
            print(f"ipora: {name} at {corner.name}: {counts['edges']} edges, {counts['cpu_s']:.0f} core-seconds, "
                  f"of which {checks['edges']} edges in the pilot and the print-step check; settling window "
                  f"{result.report['settle']['settle_ns_per_pf']:.1f} ns/pF")
        out = Path(args.build) / "lib" / corner.name / f"{liberty.library_name(corner)}.lib"
        liberty.write_library(out, corner, header, results, "ipora run --config " + args.config)
        print(f"ipora: wrote {out}")
    summary["total"] = ledger | {"wall_s": time.time() - started}
    summary_path = Path(args.build) / "reports" / "summary.json"
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary, indent=1) + "\n")
    return 0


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
    if args.sink_cap_ff < 0:
        raise moments.MomentError(f"--sink-cap-ff {args.sink_cap_ff} must not be negative")
    for tree in rc.read_spef(Path(args.spef)):
        extra = {pin: args.sink_cap_ff for pin in tree.sinks}
        print(f"sink pin capacitance {args.sink_cap_ff:g} fF each")
        print("\n".join(moments.table(tree, extra)))
    return 0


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
    moments_parser.add_argument("--sink-cap-ff", type=float, default=0.0,
                                help="pin capacitance added at every sink, in fF")
    moments_parser.set_defaults(handler=moments_command)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, characterize.CharacterizeError, pending.PendingError, arcs.ArcError,
            mapping.MappingError, rc.SpefError, moments.MomentError, cases.CaseError) as error:
        print(f"ipora: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if error.__class__.__name__ in ("SpiceError", "TableError", "LibertyError", "CornerError"):
            print(f"ipora: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
