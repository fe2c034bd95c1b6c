# The solver's gate: sample subset, worst points, sink marks, the fault bench and a hand check in ngspice
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import patched_module
from ipora.benches import (bench_points, ceff_check, moment_check, playback_check, recordings, scoring, signoff_rows,
                           solver_check)
from ipora.benches.reference_decks import Crossings
from ipora.cells import characterize
from ipora.corners import parse
from ipora.nets import moments, rc, spef, transient
from ipora.nets.cases import read_manifest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOML = ROOT / "signoff" / "ipora.toml"
PATCH = ROOT / "tests" / "faults" / "sinks_swapped.patch"


# the sample and its subset

def test_every_sample_net_at_tt_and_no_development_net():
    names = bench_points.sample_nets(CASES, "tt_1p20V_25C")
    rows = {row["name"]: row for row in read_manifest(CASES / "nets.csv")}
    assert len(names) == 20
    assert all(rows[name]["use"] == "sample" for name in names)
    assert "single_rc_00" not in names and "branching_tree_00" not in names


def test_subset_at_the_other_corners_follows_the_rule():
    expected = ["lumped_01", "single_rc_01", "pi_chain_01", "branching_tree_01", "branching_tree_03",
                "branching_tree_04", "branching_tree_06", "resistive_line_01"]
    for corner in ("ss_1p08V_125C", "ff_1p32V_m40C"):
        assert bench_points.sample_nets(CASES, corner) == expected


def rows_of(*spec):
    return [{"name": name, "family": family, "sinks": str(sinks)} for name, family, sinks in spec]


def test_subset_takes_first_of_each_family_then_most_sinks_with_ties_in_order():
    rows = rows_of(("t1", "tree", 3), ("l1", "line", 1), ("t2", "tree", 9), ("l2", "line", 2), ("t3", "tree", 9),
                   ("t4", "tree", 4), ("l3", "line", 9))
    assert bench_points.sample_subset(rows, 4) == ["t1", "l1", "t2", "t3"]
    assert bench_points.sample_subset(rows, 5) == ["t1", "l1", "t2", "t3", "l3"]
    # the first of a family is kept even where it has the fewest sinks
    assert bench_points.sample_subset(rows, 2) == ["t1", "l1"]


def test_subset_with_more_families_than_places_fails():
    rows = rows_of(("a", "one", 1), ("b", "two", 1), ("c", "three", 1))
    with pytest.raises(scoring.DriverBenchError, match="3 families do not fit in a subset of 2"):
        bench_points.sample_subset(rows, 2)


def test_recordings_that_v_in_needs():
    index = (0.0186, 0.0966, 0.174, 0.3294)
    slews, loads = recordings.needed_recordings(index, [(0.0576, 0.149), (0.0576, 0.563)])
    assert slews == (0.0186, 0.0966)
    assert loads == (0.001, 0.0234, 0.18, 1.5)
    with pytest.raises(scoring.DriverBenchError, match="load \\(pF\\) 1.6 is outside"):
        recordings.needed_recordings(index, [(0.0576, 1.6)])


# the worst point of the bench

def solver_row(quantity, reference_ps, model_ps, sink):
    return {"net": "n", "edge": "rise", "sink": sink, "quantity": quantity} | scoring.compare(
        reference_ps * 1e-12, model_ps * 1e-12, "solver")


def solver_rows():
    return [solver_row("delay", 300.0, 309.0, "near"), solver_row("delay", 400.0, 380.0, "far"),
            solver_row("net_delay", 10.0, 13.0, "near"), solver_row("net_delay", 100.0, 104.0, "far"),
            solver_row("slew", 60.0, 61.0, "near"), solver_row("slew", 50.0, 53.0, "far")]


@pytest.mark.parametrize("reverse", [False, True])
def test_solver_figures_take_the_worst_in_either_order(reverse):
    rows = solver_rows()
    found = solver_check.solver_figures(rows[::-1] if reverse else rows)
    assert list(found) == list(solver_check.SOLVER_FIGURES)
    assert found["solver_delay_ratio"] == pytest.approx(1.0)
    assert found["solver_delay_error_pct"] == pytest.approx(5.0)
    assert found["solver_delay_error_ps"] == pytest.approx(20.0)
    # the near sink's 3 ps on 10 ps governs the ratio, and the far sink's 4 ps on 100 ps the errors
    assert found["solver_net_delay_ratio"] == pytest.approx(1.5)
    assert found["solver_net_delay_error_ps"] == pytest.approx(4.0)
    assert found["solver_net_delay_error_pct"] == pytest.approx(4.0)
    assert found["solver_slew_ratio"] == pytest.approx(1.2)
    assert found["solver_slew_error_pct"] == pytest.approx(6.0)


def test_solver_percent_without_a_long_reference_fails():
    rows = [solver_row("delay", 300.0, 309.0, "a"), solver_row("net_delay", 10.0, 13.0, "a"),
            solver_row("slew", 60.0, 61.0, "a")]
    with pytest.raises(scoring.DriverBenchError, match="no net_delay reference reaches 40 ps"):
        solver_check.solver_figures(rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_moment_figures_worst_and_median_in_either_order(reverse):
    rows = []
    for k, (reference, moment) in enumerate(((100.0, 110.0), (200.0, 190.0), (300.0, 390.0))):
        rows.append({"quantity": "delay"} | scoring.compare(reference * 1e-12, moment * 1e-12, "moment"))
    for reference, moment in ((50.0, 51.0), (80.0, 76.0)):
        rows.append({"quantity": "slew_20_80"} | scoring.compare(reference * 1e-12, moment * 1e-12, "moment"))
    found = moment_check.moment_figures(rows[::-1] if reverse else rows)
    assert found == pytest.approx({"moment_delay_error_pct_worst": 30.0, "moment_delay_error_pct_median": 10.0,
                                   "moment_slew_error_pct_worst": 5.0, "moment_slew_error_pct_median": 3.5})


# the slowest and fastest sink of the command

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_sink_marks_in_either_order(order):
    rise = {"a": 10.0, "b": 50.0, "c": 30.0}
    fall = {"a": 40.0, "b": 20.0, "c": 5.0}
    marks = solver_check.sink_marks({"rise": {pin: rise[pin] for pin in order},
                                     "fall": {pin: fall[pin] for pin in order}})
    assert marks == {"b": "slowest rise", "a": "fastest rise, slowest fall", "c": "fastest fall"}


def crossing(t50, slew):
    return Crossings(t50 - 0.5 * slew, t50 - 0.375 * slew, t50, t50 + 0.375 * slew, t50 + 0.5 * slew)


def test_solution_lines_give_each_sink_in_ps():
    solved = {edge: {"pin": crossing(100e-12 + shift, 40e-12), "s0:D": crossing(130e-12 + shift, 60e-12),
                     "s1:D": crossing(110e-12 + shift, 44e-12)} for edge, shift in (("rise", 0.0), ("fall", 20e-12))}
    lines = solver_check.solution_lines(solved)
    assert lines[0].split()[:3] == ["sink", "rise_delay_ps", "rise_net_ps"]
    first = lines[1].split()
    assert first[0] == "s0:D"
    assert [float(x) for x in first[1:9]] == pytest.approx([130, 30, 60, 45, 150, 30, 60, 45])
    assert lines[1].endswith("slowest rise, slowest fall")
    assert lines[2].endswith("fastest rise, fastest fall")


# the fault bench and its deliberate bug

def test_fault_bench_gates_and_names_its_net_delay_row():
    data = tomllib.loads(TOML.read_text())
    fault = next(entry for entry in data["fault"] if entry["name"] == "sinks_swapped")
    assert fault["patch"] == "tests/faults/sinks_swapped.patch"
    row = fault["fails"].removeprefix("spec:")
    spec = next(entry for entry in data["spec"] if entry["name"] == row)
    assert spec["figure"] == "solver_fault_dfrbpq_1_q.solver_net_delay_ratio" and spec["max"] == 1
    bench = next(entry for entry in data["bench"] if entry["name"] == "solver_fault_dfrbpq_1_q")
    assert bench["command"].endswith("--nets fault")

    # outside the generated block, so the generator leaves it alone
    text = TOML.read_text()
    block = text[text.index(signoff_rows.BEGIN_MARK):text.index(signoff_rows.END_MARK)]
    assert "solver_fault" not in block and "sinks_swapped" not in block


def test_fault_nets_are_a_resistive_line_and_a_tree_with_several_sinks():
    rows = {row["name"]: row for row in read_manifest(CASES / "nets.csv")}
    line, tree = (rows[name] for name in bench_points.FAULT_NETS)
    assert (line["family"], line["use"]) == ("resistive_line", "sample")
    assert (tree["family"], tree["use"]) == ("branching_tree", "sample") and int(tree["sinks"]) >= 3


def test_fault_patch_applies_to_a_copy_and_reverses_the_sinks(tmp_path, monkeypatch):
    patched = patched_module(PATCH, "nets/transient", tmp_path, monkeypatch)
    tree = rc.RCTree("b", "drv:Q", ["drv:Q", "b:1", "a:D", "c:D"], [-1, 0, 1, 1], [0.0, 100.0, 50.0, 900.0],
                     [5.0, 10.0, 20.0, 30.0], {"a:D": 2, "c:D": 3})
    source = [[0.0, 10e-12, 40e-12], [0.0, 0.0, 1.2]]
    clean = transient.simulate(transient.network(tree), transient.SourceDriver(*source, 200.0), 0.5e-12, 200e-12)
    bad = patched.simulate(patched.network(tree), patched.SourceDriver(*source, 200.0), 0.5e-12, 200e-12)
    np.testing.assert_array_equal(bad.sinks["a:D"], clean.sinks["c:D"])
    np.testing.assert_array_equal(bad.sinks["c:D"], clean.sinks["a:D"])


# one net: our solver against the same model played back in ngspice, and against Elmore

SINK_CAP_FF = 1.72


@pytest.fixture(scope="module")
def single_rc(kit_facts, tmp_path_factory):
    facts = kit_facts
    view = characterize.cell_view(facts["paths"], facts["cdl"], facts["sizes"], "sg13g2_dfrbpq_1")
    root = tmp_path_factory.mktemp("solver")
    bench = characterize.Bench(view, parse("tt_1p20V_25C"), facts["header"], facts["settings"], facts["paths"],
                               root / "runs")
    point = bench_points.net_points(CASES, ["single_rc_01"], 0.0576, SINK_CAP_FF, "sample")[0]
    slews, loads = recordings.needed_recordings(bench.header.delay_index_1, [(point.slew_ns, point.vin_load_pf)])
    model = recordings.build_model(bench, "Q", slews, loads)
    return bench, model, point, root


def net_delays(found):
    return {edge: found[edge]["single_rc_01_s0:D"].t50 - found[edge]["pin"].t50 for edge in found}


@pytest.mark.ngspice
def test_solver_net_delay_against_playback_and_elmore(single_rc):
    bench, model, point, root = single_rc
    ours = net_delays(solver_check.solve_net(model, point.tree, point.slew_ns, SINK_CAP_FF, bench.vdd))
    elmore = moments.sink_moments(point.tree, {"single_rc_01_s0:D": SINK_CAP_FF})["single_rc_01_s0:D"].m1_fs * 1e-15
    assert elmore == pytest.approx(323.742 * (147.155 + SINK_CAP_FF) * 1e-15, rel=1e-9)
    for edge in ("rise", "fall"):
        played = playback_check.play(root / "playback" / edge, model, point, edge, bench.vdd, SINK_CAP_FF)
        theirs = played["single_rc_01_s0:D"].t50 - played["pin"].t50
        assert ours[edge] == pytest.approx(theirs, rel=0.02, abs=0.5e-12), (edge, ours[edge], theirs)
        # the net delay of one RC lies near its time constant, which is its Elmore delay
        assert 0.8 * elmore < ours[edge] < 1.2 * elmore, (edge, ours[edge], elmore)


@pytest.mark.ngspice
def test_halving_the_solver_step_moves_no_delay_by_0p2_percent(single_rc):
    bench, model, point, _ = single_rc
    step = solver_check.SOLVER_STEP_S
    found = [solver_check.solve_net(model, point.tree, point.slew_ns, SINK_CAP_FF, bench.vdd, s)
             for s in (step, step / 2)]
    for edge in ("rise", "fall"):
        for probe, coarse in found[0][edge].items():
            fine = found[1][edge][probe]
            assert coarse.t50 == pytest.approx(fine.t50, rel=0.002), (edge, probe)
        assert net_delays(found[0])[edge] == pytest.approx(net_delays(found[1])[edge], rel=0.002), edge


# Ceff and the pi model in the bench

def test_pi_of_the_pi_net_is_the_pi_itself():
    from ipora.nets import ceff
    tree = spef.read_spef(CASES / "resistive_line_01.spef")[0]
    pi = ceff.pi_model(tree, {pin: 1.7 for pin in tree.sinks}, driver_ohm=2000.0)
    again = ceff.pi_model(ceff_check.pi_tree(pi, tree.name), driver_ohm=2000.0)
    for ours, theirs in ((again.c1_ff, pi.c1_ff), (again.r_ohm, pi.r_ohm), (again.c2_ff, pi.c2_ff)):
        assert ours == pytest.approx(theirs, rel=1e-9)


def ceff_row(quantity, ratio, ceff_ff, resistive, reference_ps=100.0, sections=1):
    return {"quantity": quantity, "ratio": ratio, "error_ps": ratio * 5.0, "error_pct": ratio * 5.0,
            "reference_ps": reference_ps, "ceff_ff": ceff_ff, "ctotal_ff": 100.0, "resistive": resistive,
            "sections": sections}


@pytest.mark.parametrize("reverse", [False, True])
def test_ceff_figures_take_the_worst_in_either_order(reverse):
    rows = []
    for quantity in ceff_check.CEFF_QUANTITIES:
        rows += [ceff_row(quantity, 0.3, 90.0, True, sections=3), ceff_row(quantity, 0.8, 99.0, False, sections=0)]
    found = ceff_check.ceff_figures(rows[::-1] if reverse else rows)
    assert found["ceff_delay_ratio"] == 0.8 and found["pi_slew_error_ps"] == 4.0
    assert found["ladder_delay_ratio"] == 0.8 and found["ladder_sections_most"] == 3
    assert found["ceff_over_ctotal"] == pytest.approx(0.99)
    assert found["ceff_over_ctotal_resistive"] == pytest.approx(0.90)
    assert list(found) == list(ceff_check.CEFF_FIGURES)


def test_fault_bench_ceff_figures_have_no_ladder():
    rows = [ceff_row(quantity, 0.3, 90.0, True) for quantity in ceff_check.FAULT_CEFF_QUANTITIES]
    found = ceff_check.ceff_figures(rows, ceff_check.FAULT_CEFF_QUANTITIES)
    assert list(found) == list(ceff_check.FAULT_CEFF_FIGURES)
    assert not any("ladder" in name for name in found)


def test_ceff_figures_without_a_resistive_net_or_a_quantity_fail():
    rows = [ceff_row(quantity, 0.3, 90.0, False) for quantity in ceff_check.CEFF_QUANTITIES]
    with pytest.raises(scoring.DriverBenchError, match="no resistive net"):
        ceff_check.ceff_figures(rows)
    with pytest.raises(scoring.DriverBenchError, match="no pi_slew row"):
        ceff_check.ceff_figures([row for row in rows if row["quantity"] != "pi_slew"])
    with pytest.raises(scoring.DriverBenchError, match="no ladder_delay row"):
        ceff_check.ceff_figures([row for row in rows if row["quantity"] != "ladder_delay"])


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_offset_figures_are_table_minus_cell(order):
    offsets = {"rise": {"table_s": 312.3e-12, "cell_s": 326.4e-12}, "fall": {"table_s": 300.0e-12, "cell_s": 290.0e-12}}
    found = ceff_check.offset_figures("lumped_01", {edge: offsets[edge] for edge in order})
    assert found["other_output_offset_rise_ps"] == pytest.approx(-14.1)
    assert found["other_output_offset_rise_pct"] == pytest.approx(-14.1 / 326.4 * 100)
    assert found["other_output_offset_fall_ps"] == pytest.approx(10.0)
    assert list(found) == list(ceff_check.OFFSET_FIGURES)


def test_offset_figures_refuse_a_missing_edge_or_a_zero_delay():
    with pytest.raises(scoring.DriverBenchError, match="not both"):
        ceff_check.offset_figures("lumped_01", {"rise": {"table_s": 1e-10, "cell_s": 1e-10}})
    with pytest.raises(scoring.DriverBenchError, match="no offset has a percent"):
        ceff_check.offset_figures("lumped_01", {edge: {"table_s": 1e-10, "cell_s": 0.0} for edge in ("rise", "fall")})


def test_section_figures_name_each_net_and_edge():
    rows = [ceff_row("ceff_delay", 0.1, 50.0, True, sections=2) | {"net": "line", "edge": "fall"},
            ceff_row("pi_delay", 0.1, 50.0, True, sections=2) | {"net": "line", "edge": "fall"},
            ceff_row("ceff_delay", 0.1, 50.0, False, sections=0) | {"net": "lumped_01", "edge": "rise"}]
    assert ceff_check.section_figures(rows) == {"ladder_sections_line_fall": 2, "ladder_sections_lumped_01_rise": 0}


def test_ladder_tree_is_the_ladder_again():
    from ipora.nets import ceff
    ladder = ceff.Ladder((94.6, 421.9, 843.1), (925.3, 1965.4), (1.0,))
    tree = ceff_check.ladder_tree(ladder, "line")
    assert tree.c_ff == [94.6, 421.9, 843.1] and tree.r_ohm == [0.0, 925.3, 1965.4] and tree.parent == [-1, 0, 1]
    assert list(tree.sinks.values()) == [2]
    lumped = ceff_check.ladder_tree(ceff.Ladder((40.0,), (), (40.0,)), "lumped")
    assert lumped.total_cap_ff == 40.0 and lumped.total_res_ohm == 0.0
