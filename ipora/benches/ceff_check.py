"""Ceff, the ladder that its loop ends on, and the pi against the cell into the net."""

from __future__ import annotations

from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from ipora.benches.bench_points import Point
from ipora.benches.recordings import Model
from ipora.benches.reference_decks import Crossings, reference_edges, reference_job
from ipora.benches.scoring import DriverBenchError, PERCENT_FROM_PS, compare, worst
from ipora.cells import characterize
from ipora.cells.table import Table
from ipora.drivers import playback
from ipora.nets import ceff, rc

CEFF_QUANTITIES = ("ceff_delay", "ceff_slew", "ladder_delay", "pi_delay", "pi_slew")
CEFF_RATIO_QUANTITIES = ("ceff_delay", "ladder_delay", "pi_delay", "pi_slew")
FAULT_CEFF_QUANTITIES = ("ceff_delay", "ceff_slew", "pi_delay", "pi_slew")


def ceff_figure_names(quantities: Sequence[str]) -> tuple[str, ...]:
    return (tuple(f"{quantity}_ratio" for quantity in CEFF_RATIO_QUANTITIES if quantity in quantities)
            + tuple(f"{quantity}_error_{unit}" for quantity in quantities for unit in ("pct", "ps"))
            + ("ceff_over_ctotal", "ceff_over_ctotal_resistive"))


CEFF_FIGURES = ceff_figure_names(CEFF_QUANTITIES) + ("ladder_sections_most",)
FAULT_CEFF_FIGURES = ceff_figure_names(FAULT_CEFF_QUANTITIES)
# the other output's effect: our table at Ctotal minus the cell with the other output at 1 fF, on this net
OFFSET_NET = "lumped_01"
OFFSET_FIGURES = tuple(f"other_output_offset_{edge}_{unit}" for edge in ("rise", "fall") for unit in ("ps", "pct"))


def ladder_tree(ladder: ceff.Ladder, name: str, kind: str = "ladder") -> rc.RCTree:
    """A ladder as a net: C1 at the driver pin, then R1 to C2 and so on, with its far node as the
    sink; a lumped ladder has a far node of 0 ohm and 0 fF."""
    count = max(ladder.sections, 1)
    nodes = [f"{name}_{kind}:drv"] + [f"{name}_{kind}:{k}" for k in range(1, count + 1)]
    r_ohm = [0.0, *ladder.r_ohm] if ladder.sections else [0.0, 0.0]
    c_ff = list(ladder.c_ff) if ladder.sections else [ladder.c_ff[0], 0.0]
    return rc.RCTree(f"{name}_{kind}", nodes[0], nodes, list(range(-1, count)), r_ohm, c_ff, {nodes[-1]: count},
                     [f"{ladder.sections}-section ladder of {name}"])


def pi_tree(pi: ceff.PiModel, name: str) -> rc.RCTree:
    """The pi as a net: C1 at the driver pin, R to C2 at one far node."""
    return ladder_tree(pi.ladder, name, "pi")


@dataclass(frozen=True)
class NetCeff:
    """One net's pi, the driver resistance that decides whether it is lumped, and per edge the Ceff
    on the ladder that the order rule ended on."""

    point: Point
    pi: ceff.PiModel
    driver_ohm: float
    edges: dict[str, ceff.LadderCeff]


def net_ceff(point: Point, tables: Mapping[tuple, Table], keys: Mapping[str, tuple[tuple, tuple]],
             sink_cap_ff: float, vdd: float) -> NetCeff:
    pins = point.pins(sink_cap_ff)
    lookups = {edge: ceff.table_lookups(tables, keys[edge], point.slew_ns) for edge in playback.EDGES}
    driver_ohm = ceff.driver_resistance(point.tree, pins, [delay for delay, _ in lookups.values()])
    pi = ceff.pi_model(point.tree, pins, driver_ohm=driver_ohm)
    edges = {edge: ceff.ladder_ceff(point.tree, pins, *lookups[edge], vdd, driver_ohm, point.name)
             for edge in playback.EDGES}
    return NetCeff(point, pi, driver_ohm, edges)


def ceff_rows(found: NetCeff, reference: Mapping[str, Mapping[str, Crossings]],
              loads: Mapping[str, Mapping[str, Mapping[str, Crossings]]], resistive: bool) -> list[dict]:
    """Per edge at the driver pin: delay and 20 to 80 percent transition from our Liberty at Ceff,
    the delay of the cell into the ladder that the loop ended on, and the delay and 10 to 90
    percent slew of the cell into the pi, each against the cell into the full net. loads holds the
    measured runs of the pi ("pi") and of each ladder ("ladder2" and up) by edge; a ladder of one
    section is the pi, and a lumped net's ladder is its lumped capacitance, which the pi run holds.
    Without the ladder's run there is no ladder row."""
    rows = []
    for edge in playback.EDGES:
        chosen = found.edges[edge]
        ref = reference[edge]["pin"]
        pi_ref = loads["pi"][edge]["pin"]
        ladder = loads.get("pi" if chosen.sections <= 1 else f"ladder{chosen.sections}")
        base = {"net": found.point.name, "edge": edge, "sink": "pin", "ceff_ff": chosen.result.ceff_ff,
                "ctotal_ff": found.pi.total_ff, "iterations": chosen.result.iterations, "resistive": resistive,
                "sections": chosen.sections, "stopped": chosen.stopped,
                "pin_t50_ps": [t * 1e12 for t in chosen.pin_t50_s], "ladder_c_ff": list(chosen.ladder.c_ff),
                "ladder_r_ohm": list(chosen.ladder.r_ohm), "rd_ohm": chosen.result.rd_ohm}
        compared = [("ceff_delay", ref.t50, chosen.result.delay_s), ("ceff_slew", ref.slew_20_80, chosen.result.slew_s)]
        if ladder is not None:
            compared.append(("ladder_delay", ref.t50, ladder[edge]["pin"].t50))
        compared += [("pi_delay", ref.t50, pi_ref.t50), ("pi_slew", ref.slew, pi_ref.slew)]
        for quantity, ref_s, our_s in compared:
            rows.append(base | {"quantity": quantity} | compare(ref_s, our_s, "model"))
    return rows


def ceff_figures(rows: list[dict], quantities: Sequence[str] = CEFF_QUANTITIES) -> dict[str, float]:
    """Worst ratio, ps and percent error per quantity, the largest Ceff over Ctotal over every net
    and over the resistive nets, and with the ladder the most sections that any net and edge used."""
    found = {}
    for quantity in quantities:
        chosen = [row for row in rows if row["quantity"] == quantity]
        if not chosen:
            raise DriverBenchError(f"the Ceff study has no {quantity} row")
        found[f"{quantity}_ratio"] = worst((k, row["ratio"]) for k, row in enumerate(chosen))[1]
        found[f"{quantity}_error_ps"] = worst((k, abs(row["error_ps"])) for k, row in enumerate(chosen))[1]
        long_enough = [row for row in chosen if abs(row["reference_ps"]) >= PERCENT_FROM_PS]
        if not long_enough:
            raise DriverBenchError(f"no {quantity} reference reaches {PERCENT_FROM_PS:g} ps, so its percent error "
                                   f"has no point")
        found[f"{quantity}_error_pct"] = worst((k, abs(row["error_pct"])) for k, row in enumerate(long_enough))[1]
    shares = [row for row in rows if row["quantity"] == "ceff_delay"]
    found["ceff_over_ctotal"] = worst((k, row["ceff_ff"] / row["ctotal_ff"]) for k, row in enumerate(shares))[1]
    resistive = [row for row in shares if row["resistive"]]
    if not resistive:
        raise DriverBenchError("the Ceff study holds no resistive net")
    found["ceff_over_ctotal_resistive"] = worst((k, row["ceff_ff"] / row["ctotal_ff"])
                                                for k, row in enumerate(resistive))[1]
    names = ceff_figure_names(quantities)
    if "ladder_delay" in quantities:
        found["ladder_sections_most"] = worst((k, row["sections"]) for k, row in enumerate(shares))[1]
        names += ("ladder_sections_most",)
    return {name: found[name] for name in names}


def section_figures(rows: Sequence[Mapping]) -> dict[str, int]:
    """The sections of the ladder that each net and edge ended on, 0 for a lumped net."""
    return {f"ladder_sections_{row['net']}_{row['edge']}": row["sections"]
            for row in rows if row["quantity"] == "ceff_delay"}


def offset_figures(net: str, offsets: Mapping[str, Mapping[str, float]]) -> dict[str, float]:
    """Per edge, our table at Ctotal minus the cell with the other output at 1 fF, in ps and percent."""
    if set(offsets) != set(playback.EDGES):
        raise DriverBenchError(f"net {net}: the other output's offset has edges {sorted(offsets)}, not both")
    found = {}
    for edge in ("rise", "fall"):
        table_s, cell_s = offsets[edge]["table_s"], offsets[edge]["cell_s"]
        if not cell_s > 0:
            raise DriverBenchError(f"net {net}: the {edge} delay of the cell is {cell_s}, so no offset has a percent")
        found[f"other_output_offset_{edge}_ps"] = (table_s - cell_s) * 1e12
        found[f"other_output_offset_{edge}_pct"] = (table_s - cell_s) / cell_s * 100
    return found


def ceff_study(bench: characterize.Bench, model: Model, points: Sequence[Point], references: Sequence[dict],
               header: Path, netlist: Path, ports: Sequence[str], sink_cap_ff: float, tables: Mapping[tuple, Table],
               keys: Mapping[str, tuple[tuple, tuple]], resistive: Mapping[str, bool],
               ladders: bool = True) -> tuple[list[dict], dict, int, list[dict]]:
    """The reference runs of the Ceff study and its rows, the other output's offset, the runs, and
    per net the reference that the rows were taken against.

    Per net the cell drives its pi and, with ladders, each ladder of two sections or more that an
    edge ended on. A cell with other outputs gives each of them a copy of the net, sink pins
    included, in these runs and in one more run into the full net that is then the reference,
    because our tables were characterised with every output at the same load. A single-output
    cell's reference is the solver's run into the net.
    """
    others = [out for out in bench.cell.outputs if out != model.stage.pin]
    found = [net_ceff(point, tables, keys, sink_cap_ff, bench.vdd) for point in points]
    jobs, where = [], {}
    for n, net in enumerate(found):
        point = net.point
        other = point if others else None
        loads = {"pi": pi_tree(net.pi, point.name)}
        if ladders:
            for chosen in net.edges.values():
                if chosen.sections > 1:
                    kind = f"ladder{chosen.sections}"
                    loads[kind] = ladder_tree(chosen.ladder, point.name, kind)
        for kind, tree in loads.items():
            where[(n, kind)] = len(jobs)
            jobs.append(reference_job(bench, model.stage, Point(tree.name, point.slew_ns, point.vin_load_pf, tree),
                                      header, netlist, ports, 0.0, other, drive=model.drive))
        if others:
            where[(n, "net")] = len(jobs)
            jobs.append(reference_job(bench, model.stage, point, header, netlist, ports, sink_cap_ff, other,
                                      "_other_loaded", drive=model.drive))
    results = bench.run([job.job for job in jobs], 2)
    measured = [reference_edges(job, values, bench.vdd) for job, values in zip(jobs, results)]

    rows, offsets, used = [], {}, []
    for n, net in enumerate(found):
        name = net.point.name
        if name not in resistive:
            raise DriverBenchError(f"net {name} is not in the manifest")
        loads = {kind: measured[k] for (m, kind), k in where.items() if m == n and kind != "net"}
        reference = measured[where[(n, "net")]] if others else references[n]
        used.append(reference)
        rows += ceff_rows(net, reference, loads, resistive[name])
        if others and name == OFFSET_NET:
            offsets = {edge: {"table_s": net.edges[edge].result.delay_s, "cell_s": references[n][edge]["pin"].t50}
                       for edge in playback.EDGES}
    if others:
        if not offsets:
            raise DriverBenchError(f"the sample holds no {OFFSET_NET}, on which the other output's offset is taken")
        if any(net.edges[edge].sections for net in found if net.point.name == OFFSET_NET for edge in playback.EDGES):
            raise DriverBenchError(f"{OFFSET_NET} is not lumped, so its Ceff is not its Ctotal")
    return rows, offsets, len(jobs), used
