# Ceff of one resistive line against the lumped load that gives ngspice the same driver delay
import shutil
from dataclasses import dataclass

import pytest

from conftest import ROOT, reference_files
from ipora.benches import bench_points, reference_decks
from ipora.cells import arcs, characterize, liberty
from ipora.drivers import driver
from ipora.nets import ceff, spef

CELL, PIN, CORNER = "sg13g2_dfrbpq_1", "Q", "tt_1p20V_25C"
NET = "resistive_line_00"
SLEW_NS = 0.0576
VDD = 1.2
LIB = ROOT / "liberty" / f"ipora_sg13g2_{CORNER}.lib"
# Ctotal lies 11 percent above the bisected load on this line
CEFF_TOLERANCE = 0.05
BRACKET_SHARE = 0.01
MOST_RUNS = 10


@dataclass(frozen=True)
class Bisection:
    """The load at the middle of the last bracket, the bracket, and every load tried with its delay."""

    load_ff: float
    bracket_ff: tuple[float, float]
    delays_s: dict[float, float]

    @property
    def runs(self) -> int:
        return len(self.delays_s)


def bisect_load(delay_at, target_s: float, ends_ff: tuple[float, float], width_ff: float,
                most_runs: int = MOST_RUNS) -> Bisection:
    """The load whose delay is target_s, halving the bracket between the two ends until it is
    within width_ff or most_runs loads have been tried, the two ends included. The delay may rise
    or fall with the load, and the ends may come in either order."""
    a, b = ends_ff
    delays = {a: delay_at(a), b: delay_at(b)}
    if not min(delays[a], delays[b]) <= target_s <= max(delays[a], delays[b]):
        raise AssertionError(f"target delay {target_s * 1e12:.2f} ps is not bracketed by {delays[a] * 1e12:.2f} ps "
                             f"at {a:.2f} fF and {delays[b] * 1e12:.2f} ps at {b:.2f} fF")

    while abs(b - a) > width_ff and len(delays) < most_runs:
        middle = 0.5 * (a + b)
        delays[middle] = delay_at(middle)
        if (delays[middle] - target_s) * (delays[a] - target_s) > 0:
            a = middle
        else:
            b = middle
    return Bisection(0.5 * (a + b), (a, b), delays)


# the bisection on made-up delays

def linear_delay(increasing: bool):
    def delay_at(load_ff):
        return (100.0 + (3.0 if increasing else -3.0) * load_ff) * 1e-12
    return delay_at


@pytest.mark.parametrize("increasing", [True, False])
@pytest.mark.parametrize("ends", [(50.0, 300.0), (300.0, 50.0)])
def test_bisection_finds_the_load_of_the_target_delay(ends, increasing):
    delay_at = linear_delay(increasing)
    target = delay_at(171.3)
    found = bisect_load(delay_at, target, ends, 3.0)
    assert abs(found.bracket_ff[1] - found.bracket_ff[0]) <= 3.0
    assert min(found.bracket_ff) <= 171.3 <= max(found.bracket_ff)
    assert found.load_ff == pytest.approx(171.3, abs=1.5)
    assert found.runs == 2 + 7


@pytest.mark.parametrize("ends", [(50.0, 300.0), (300.0, 50.0)])
def test_bisection_stops_at_its_run_limit(ends):
    found = bisect_load(linear_delay(True), linear_delay(True)(171.3), ends, 1e-6, most_runs=5)
    assert found.runs == 5
    assert min(found.bracket_ff) <= 171.3 <= max(found.bracket_ff)
    assert abs(found.bracket_ff[1] - found.bracket_ff[0]) == pytest.approx(250.0 / 8)


@pytest.mark.parametrize("ends", [(50.0, 300.0), (300.0, 50.0)])
@pytest.mark.parametrize("target_ps", [99.0, 1001.0])
def test_bisection_outside_the_bracket_fails(ends, target_ps):
    with pytest.raises(AssertionError, match=rf"target delay {target_ps:.2f} ps is not bracketed by"):
        bisect_load(linear_delay(True), target_ps * 1e-12, ends, 3.0)


# Ceff against ngspice

def rise_delays(bench, stage, points, header, netlist, ports, sink_ff) -> list[float]:
    """Clock-to-Q of the rising edge at the driver pin, one ngspice run per point, all at once."""
    references = [reference_decks.reference_job(bench, stage, point, header, netlist, ports, sink_ff)
                  for point in points]
    results = bench.run([reference.job for reference in references], 2)
    return [reference_decks.reference_edges(reference, values, bench.vdd)["rise"]["pin"].t50
            for reference, values in zip(references, results)]


def lumped(load_ff: float) -> bench_points.Point:
    return bench_points.Point(f"lumped_{load_ff:.4f}fF", SLEW_NS, load_ff * 1e-3)


@pytest.mark.ngspice
def test_ceff_against_the_lumped_load_of_equal_delay(make_bench, kit_facts, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"

    # our Ceff
    sink_ff = bench_points.sink_capacitance_ff(LIB)
    tables = liberty.read_tables(LIB)[CELL]
    edges = [ceff.table_lookups(tables, characterize.table_keys(arcs.Measured(PIN, rise, "CLK", "rising_edge",
                                                                             "positive_unate")), SLEW_NS)
             for rise in (True, False)]
    delay, slew = edges[0]
    tree = spef.read_spef(ROOT / "tests" / "cases" / f"{NET}.spef")[0]
    pi = ceff.driven_pi(tree, {pin: sink_ff for pin in tree.sinks}, [lookup for lookup, _ in edges])
    found = ceff.effective_capacitance(pi, delay, slew, VDD, NET)

    # the cell and its corner models for ngspice
    paths = kit_facts["paths"]
    bench = make_bench(cell=CELL, corner=CORNER)
    header, netlist = reference_files(paths, bench, tmp_path)
    ports = reference_decks.checked_ports(bench, netlist)
    stage = driver.cut_stage(paths.spice, CELL, PIN)

    # the full tree and the two ends of the bracket in one batch
    ends = (pi.c1_ff, pi.total_ff)
    points = [bench_points.Point(NET, SLEW_NS, pi.total_ff * 1e-3, tree)] + [lumped(c) for c in ends]
    tree_s, *end_delays = rise_delays(bench, stage, points, header, netlist, ports, sink_ff)
    known = dict(zip(ends, end_delays))

    def delay_at(load_ff):
        if load_ff in known:
            return known[load_ff]
        return rise_delays(bench, stage, [lumped(load_ff)], header, netlist, ports, sink_ff)[0]

    # bisection on the rising edge
    bisected = bisect_load(delay_at, tree_s, ends, BRACKET_SHARE * pi.total_ff)
    tried = ", ".join(f"{c:.1f} fF {d * 1e12:.1f} ps" for c, d in bisected.delays_s.items())
    figures = (f"Ceff {found.ceff_ff:.1f} fF, bisected {bisected.load_ff:.1f} fF, Ctotal {pi.total_ff:.1f} fF, "
               f"C1 {pi.c1_ff:.1f} fF, tree delay {tree_s * 1e12:.1f} ps, lumped {tried}, "
               f"{bench.counts['runs']} runs")

    assert bisected.runs <= MOST_RUNS and bench.counts["runs"] == 1 + bisected.runs, figures
    assert found.ceff_ff == pytest.approx(bisected.load_ff, rel=CEFF_TOLERANCE), figures
    # Ctotal itself must miss the same bound, or the check above could not tell Ceff from Ctotal
    assert abs(pi.total_ff - bisected.load_ff) > CEFF_TOLERANCE * bisected.load_ff, figures
