# The solver's gate: its figures, the sink marks, and one net against playback and Elmore in ngspice
from pathlib import Path

import pytest

from ipora import cli
from ipora.benches import bench_points, playback_check, recordings, scoring, solver_check
from ipora.benches.reference_decks import Crossings
from ipora.cells import characterize
from ipora.corners import parse
from ipora.nets import moments

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
DRIVER = ["--cell", "sg13g2_dfrbpq_1", "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576"]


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


# the command on one routed net

@pytest.mark.ngspice
def test_solve_runs_on_one_gcd_net(capsys, tmp_path):
    assert cli.main(["solve", str(GCD), "--net", "_003_", *DRIVER, "--sink-cap-ff", "3.0",
                     "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("net _003_: sg13g2_dfrbpq_1 Q at tt_1p20V_25C")
    assert sum(1 for line in out.splitlines() if line.startswith(("_174_:D", "_296_:A0", "_291_:A1", "_165_/_198_:B"))) == 4
