"""Our transient solver with the driver model against the cell into the same net."""

from __future__ import annotations

import math
from collections.abc import Mapping, Sequence

from ipora.benches.bench_points import sink_pins
from ipora.benches.recordings import Model, interpolate_vin, weighted_recordings
from ipora.benches.reference_decks import Crossings, solved_crossings
from ipora.benches.scoring import DriverBenchError, PERCENT_FROM_PS, compare, worst
from ipora.drivers import playback
from ipora.nets import moments, rc, receivers, transient

SOLVER_STEP_S = 0.5e-12
# the far sink settles within this many of its Elmore delays after the driver pin into the lumped total
SOLVER_SETTLE_ELMORE = 5.0
SOLVER_TAIL_S = 0.1e-9

VIN_CORNER_RULE = ("V(in) is a node inside the cell and smooth where it was recorded, so its only breakpoints "
                   "are where the recordings begin and end")

SOLVER_QUANTITIES = ("delay", "net_delay", "slew")
SOLVER_FIGURES = (tuple(f"solver_{quantity}_ratio" for quantity in SOLVER_QUANTITIES)
                  + tuple(f"solver_{quantity}_error_{unit}" for quantity in SOLVER_QUANTITIES for unit in ("pct", "ps")))

# a routed net's solution starts from the receivers' bands at this slew and is taken again at the
# sinks' own slews until none moves by more than this share, at most this many times
BAND_START_SLEW_NS = 0.1
BAND_SLEW_SETTLED = 0.005
BAND_ITERATIONS = 6


def band_steps(values: Sequence[float], vdd: float, rising: bool) -> list[tuple[float, float]]:
    """The voltage at which each band after the first begins, in the order of travel, with its value."""
    count = len(values)
    if count < 2:
        raise DriverBenchError(f"{count} bands of a receiver's swing, at least 2 are needed")
    return [((k / count if rising else 1 - k / count) * vdd, value) for k, value in enumerate(values) if k]


def solve_net(model: Model, tree: rc.RCTree, slew_ns: float, sink_cap_ff: float | Mapping[str, float], vdd: float,
              step: float = SOLVER_STEP_S,
              bands: Mapping[str, Mapping[str, Sequence[tuple[float, Sequence[float]]]]] | None = None
              ) -> dict[str, dict[str, Crossings]]:
    """Per output edge, the crossings at the driver pin ("pin") and at each sink from our solver,
    with V(in) interpolated at the net's total capacitance and times from the clock's 50 percent point.

    With bands, each sink's capacitance on an edge steps through its values, one for each equal
    band of the swing in the order that the sink passes them. The values are taken at the sink's
    own 20 to 80 percent slew, which the solution gives, so the edge is solved again, from
    BAND_START_SLEW_NS on, until no sink's slew moves by more than BAND_SLEW_SETTLED of itself."""
    pins = sink_pins(tree, sink_cap_ff)
    load_pf = (tree.total_cap_ff + math.fsum(pins.values())) * 1e-3
    elmore_s = max(m.m1_fs for m in moments.sink_moments(tree, pins).values()) * 1e-15
    if bands is not None and set(bands) != set(tree.sinks):
        raise DriverBenchError(f"net {tree.name}: bands are given for {sorted(bands)}, the sinks are "
                               f"{sorted(tree.sinks)}")
    found = {}
    plain = transient.network(tree, pins) if bands is None else None
    for edge in playback.EDGES:
        if bands is None:
            found[edge] = solve_edge(model, plain, tree, edge, slew_ns, load_pf, elmore_s, vdd, step)
            continue
        sink_slews = {sink: BAND_START_SLEW_NS for sink in tree.sinks}
        for _ in range(BAND_ITERATIONS):
            values = {sink: receivers.bands_at(bands[sink][edge], sink_slews[sink]) for sink in tree.sinks}
            net = transient.network(tree, {sink: value[0] for sink, value in values.items()},
                                    {sink: band_steps(value, vdd, edge == "rise") for sink, value in values.items()},
                                    edge == "rise")
            found[edge] = solve_edge(model, net, tree, edge, slew_ns, load_pf, elmore_s, vdd, step)
            moved = {sink: found[edge][sink].slew_20_80 * 1e9 for sink in tree.sinks}
            settled = all(abs(moved[sink] - sink_slews[sink]) <= BAND_SLEW_SETTLED * sink_slews[sink]
                          for sink in tree.sinks)
            sink_slews = moved
            if settled:
                break
        else:
            raise DriverBenchError(f"net {tree.name}, {edge} edge: the sinks' slews still move after "
                                   f"{BAND_ITERATIONS} solutions with the receivers' bands")
    return found


def solve_edge(model: Model, net: transient.Network, tree: rc.RCTree, edge: str, slew_ns: float, load_pf: float,
               elmore_s: float, vdd: float, step: float) -> dict[str, Crossings]:
    """The crossings of one output edge at the driver pin and at each sink."""
    axis, volts = interpolate_vin(model.recordings, edge, slew_ns, load_pf)
    stage = transient.TableDriver(model.table, axis, volts, model.fit.c_out, model.fit.c_miller,
                                  breakpoints=(axis[0], axis[-1]))
    # each recording ends where V(out) into its own lumped load has settled, so their weighted
    # end is where the driver pin settles into a lumped load of the net's total capacitance
    settled = sum(weight * rec.t[-1] for rec, weight in weighted_recordings(model.recordings, edge, slew_ns, load_pf))
    stop = settled + SOLVER_SETTLE_ELMORE * elmore_s + SOLVER_TAIL_S
    response = transient.simulate(net, stage, step, stop, start=axis[0])
    waves = {"pin": response.pin} | response.sinks
    try:
        return {probe: solved_crossings(response.t, wave, vdd, edge == "rise") for probe, wave in waves.items()}
    except transient.TransientError as error:
        raise DriverBenchError(f"net {tree.name}, {edge} edge: {error}") from None


def sink_marks(net_delays: Mapping[str, Mapping[str, float]]) -> dict[str, str]:
    """Per sink, the edges on which it is the slowest and the fastest sink by net delay; ties go to
    the sink listed first."""
    marks = {}
    for edge, delays in net_delays.items():
        fastest, slowest = moments.near_and_far(delays)
        marks.setdefault(slowest, []).append(f"slowest {edge}")
        marks.setdefault(fastest, []).append(f"fastest {edge}")
    return {sink: ", ".join(words) for sink, words in marks.items()}


def solution_lines(solved: Mapping[str, Mapping[str, Crossings]]) -> list[str]:
    """One row per sink: total delay, net delay, 10 to 90 and 20 to 80 percent slew of each edge, in ps."""
    sinks = [probe for probe in solved[playback.EDGES[0]] if probe != "pin"]
    net_delays = {edge: {sink: solved[edge][sink].t50 - solved[edge]["pin"].t50 for sink in sinks}
                  for edge in playback.EDGES}
    marks = sink_marks(net_delays)
    width = max(len("sink"), *(len(sink) for sink in sinks))
    columns = [f"{edge}_{name}" for edge in playback.EDGES
               for name in ("delay_ps", "net_ps", "slew_10_90_ps", "slew_20_80_ps")]
    lines = [" ".join([f"{'sink':<{width}}", *(f"{column:>18}" for column in columns), " mark"])]
    for sink in sinks:
        values = []
        for edge in playback.EDGES:
            found = solved[edge][sink]
            values += [found.t50, net_delays[edge][sink], found.slew, found.slew_20_80]
        lines.append(" ".join([f"{sink:<{width}}", *(f"{value * 1e12:>18.2f}" for value in values),
                               f" {marks.get(sink, '')}"]).rstrip())
    return lines


def solver_rows(net: str, reference: Mapping[str, Mapping[str, Crossings]],
                solved: Mapping[str, Mapping[str, Crossings]]) -> list[dict]:
    """Per edge and sink: total delay, net delay from the driver pin, 10 to 90 and 20 to 80 percent slew."""
    rows = []
    for edge in playback.EDGES:
        if set(reference[edge]) != set(solved[edge]):
            raise DriverBenchError(f"net {net}, {edge} edge: the reference probes {sorted(reference[edge])} "
                                   f"and the solver's {sorted(solved[edge])} differ")
        ref_pin, our_pin = reference[edge]["pin"], solved[edge]["pin"]
        for sink, ref in reference[edge].items():
            if sink == "pin":
                continue
            our = solved[edge][sink]
            for quantity, ref_s, our_s in (("delay", ref.t50, our.t50),
                                           ("net_delay", ref.t50 - ref_pin.t50, our.t50 - our_pin.t50),
                                           ("slew", ref.slew, our.slew),
                                           ("slew_20_80", ref.slew_20_80, our.slew_20_80)):
                rows.append({"net": net, "edge": edge, "sink": sink, "quantity": quantity}
                            | compare(ref_s, our_s, "solver"))
    return rows


def solver_figures(rows: list[dict]) -> dict[str, float]:
    """Per quantity the worst ratio and ps error over every row, and the worst percent error over
    the rows whose reference is long enough for the 5 percent part of the bound to govern."""
    found = {}
    for quantity in SOLVER_QUANTITIES:
        chosen = [row for row in rows if row["quantity"] == quantity]
        found[f"solver_{quantity}_ratio"] = worst((k, row["ratio"]) for k, row in enumerate(chosen))[1]
        found[f"solver_{quantity}_error_ps"] = worst((k, abs(row["error_ps"])) for k, row in enumerate(chosen))[1]
        long_enough = [row for row in chosen if abs(row["reference_ps"]) >= PERCENT_FROM_PS]
        if not long_enough:
            raise DriverBenchError(f"no {quantity} reference reaches {PERCENT_FROM_PS:g} ps, so its percent error "
                                   f"has no point")
        found[f"solver_{quantity}_error_pct"] = worst((k, abs(row["error_pct"]))
                                                      for k, row in enumerate(long_enough))[1]
    return {name: found[name] for name in SOLVER_FIGURES}
