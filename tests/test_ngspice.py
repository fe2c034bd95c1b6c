# Measurements that run ngspice on the kit netlists
import pytest

from ipora.cells import arcs, characterize
from ipora.run import spice


def arc_named(bench, name):
    return next(arc for arc in arcs.cell_arcs(bench.cell) if arc.name == name)


@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"])
def test_step_check_at_the_fast_corner(make_bench, cell):
    # at ff the first try may fail and tighten reltol; the last try must pass every arc
    bench = make_bench(cell, "ff_1p32V_m40C")
    characterize.size_settle(bench)
    found = characterize.choose_max_step(bench)
    last = found["tries"][-1]
    for check in last["arcs"].values():
        assert check["passed"], check
        assert check["points"] == [(0.0186, 0.001), (2.5074, 1.5)]
    assert found["max_step_ps"] == bench.step_ps and found["reltol"] <= bench.settings.reltol


def test_capacitance_step_check_at_the_fast_corner(make_bench):
    bench = make_bench(corner="ff_1p32V_m40C")
    values, check = characterize.checked_capacitance(bench, "CLK")
    assert check["passed"], check
    assert 0.5e-3 < values["capacitance"] < 10e-3


@pytest.mark.parametrize("cell, pin", [
    ("sg13g2_dfrbpq_1", "CLK"), ("sg13g2_dfrbpq_1", "D"), ("sg13g2_dfrbpq_1", "RESET_B"),
    ("sg13g2_sdfbbp_1", "SET_B"), ("sg13g2_sdfbbp_1", "SCE"), ("sg13g2_dlhq_1", "GATE"),
    ("sg13g2_slgcp_1", "CLK"), ("sg13g2_slgcp_1", "GATE"),
])
def test_capacitance_against_another_edge_rate(make_bench, cell, pin):
    bench = make_bench(cell)
    usual = characterize.capacitance(bench, pin)
    slow = characterize.capacitance(bench, pin, slew_ns=0.6408)
    assert usual["capacitance"] == pytest.approx(slow["capacitance"], rel=0.15)
    assert 0.5e-3 < usual["capacitance"] < 10e-3


def test_capacitance_sees_a_known_capacitor(make_bench):
    bench = make_bench()
    plain = characterize.capacitance(bench, "D")
    bench.cell.subckt = bench.cell.subckt.replace(".ends", "cextra D VSS 2f\n.ends", 1)
    loaded = characterize.capacitance(bench, "D")
    for key in ("rise_capacitance", "fall_capacitance"):
        assert loaded[key] - plain[key] == pytest.approx(2e-3, rel=0.01)


def test_clock_edges_rise_then_fall(make_bench):
    bench = make_bench("sg13g2_dfrbp_2")
    row = characterize.ArcRun(bench, arc_named(bench, "CLK-rising_edge")).measure([(0.0966, 0.0234)])[0]
    assert set(row) == {
        ("Q", "CLK", "rising_edge", "cell_rise"), ("Q", "CLK", "rising_edge", "rise_transition"),
        ("Q", "CLK", "rising_edge", "cell_fall"), ("Q", "CLK", "rising_edge", "fall_transition"),
        ("Q_N", "CLK", "rising_edge", "cell_rise"), ("Q_N", "CLK", "rising_edge", "rise_transition"),
        ("Q_N", "CLK", "rising_edge", "cell_fall"), ("Q_N", "CLK", "rising_edge", "fall_transition"),
    }
    assert all(0.005 < value < 1.0 for value in row.values())


def test_reset_clears_q_and_presets_q_n(make_bench):
    bench = make_bench("sg13g2_dfrbp_2")
    arc = arc_named(bench, "RESET_B-clear")
    row = characterize.ArcRun(bench, arc).measure_states([(0.0966, 0.0234)], [{"CLK": 0, "D": 0}])[0]
    assert set(row) == {
        ("Q", "RESET_B", "clear", "cell_fall"), ("Q", "RESET_B", "clear", "fall_transition"),
        ("Q_N", "RESET_B", "preset", "cell_rise"), ("Q_N", "RESET_B", "preset", "rise_transition"),
    }


def test_unsettled_output_fails(make_bench):
    bench = make_bench()
    bench.slow_tau_ns_per_pf, bench.fast_tau_ns_per_pf = 0.0, 1.0
    with pytest.raises(spice.SpiceError, match="not settled|failed"):
        characterize.ArcRun(bench, arc_named(bench, "CLK-rising_edge")).measure([(2.5074, 1.5)])


def test_ngspice_error_names_the_run_folder(make_bench):
    bench = make_bench()
    arc = arc_named(bench, "CLK-rising_edge")
    job, _ = bench.sequence_job(arc.sequence(arc.states[0]), 0.0186, 0.001, "broken")
    job.deck = job.deck.replace("sg13g2_dfrbpq_1\n", "nokit_cell\n")
    with pytest.raises(spice.SpiceError, match=str(job.folder)):
        bench.run([job], 2)


def test_budget_is_counted_in_edges(make_bench):
    bench = make_bench()
    budget = bench.settings.budget_edges
    bench.ledger["edges"] = budget - 2
    arc = arc_named(bench, "CLK-rising_edge")
    job, _ = bench.sequence_job(arc.sequence(arc.states[0]), 0.0186, 0.001, "budget")
    with pytest.raises(characterize.CharacterizeError, match=f"reach {budget + 1} edges, past the budget"):
        bench.run([job], 3)
    bench.run([job], 2)
    assert bench.ledger["edges"] == budget


def test_scan_flop_side_states_agree_once_the_data_has_settled(make_bench):
    # At 0.3 ns of set-up gap the scan-data state pushed Q_N rise out by 85 ps here
    bench = make_bench("sg13g2_sdfbbp_1", "ss_1p08V_125C")
    run = characterize.ArcRun(bench, arc_named(bench, "CLK-rising_edge"))
    rows = run.measure_states([(0.0186, 0.039)], run.arc.states)
    key = ("Q_N", "CLK", "rising_edge", "cell_rise")
    delays = [row[key] for row in rows]
    assert len(delays) == 4
    assert max(delays) - min(delays) <= 0.002 * min(delays), [f"{d * 1e3:.1f} ps" for d in delays]
