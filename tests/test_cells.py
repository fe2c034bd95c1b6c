# The scan flip-flop, the latch and the clock gate: logic, arcs, screening, settling and Liberty groups
import math
import os
import stat

import pytest

from ipora.cells import arcs, characterize, liberty, logic
from ipora.cells.characterize import ArcRun, equivalent_states, same_delay, slowest_and_fastest, time_constant_per_pf
from ipora.run import spice
from test_liberty import fake_result


def view(kit_facts, cell):
    return characterize.cell_view(kit_facts["paths"], kit_facts["cdl"], kit_facts["sizes"], cell)


# Liberty boolean expressions

@pytest.mark.parametrize("expression, levels, value", [
    ("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 0}, 1),
    ("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 1}, 0),
    ("(D&!SCE)|(SCD&SCE)", {"D": 0, "SCD": 1, "SCE": 1}, 1),
    ("GATE|SCE", {"GATE": 0, "SCE": 0}, 0),
    ("GATE+SCE", {"GATE": 0, "SCE": 1}, 1),
    ("CLK*IQ", {"CLK": 1, "IQ": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
])
def test_evaluate(expression, levels, value):
    assert logic.evaluate(expression, levels) == value


def test_pins_in_order_of_appearance():
    assert logic.pins("(D&!SCE)|(SCD&SCE)") == ["D", "SCE", "SCD"]


@pytest.mark.parametrize("expression", ["D&", "(D|SCE", "D)", "D&#", ""])
def test_garbled_expression_fails(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, {"D": 1, "SCE": 0})


def test_missing_level_fails():
    with pytest.raises(logic.LogicError, match="SCE"):
        logic.evaluate("D&SCE", {"D": 1})


def test_assignments_cover_every_level():
    found = list(logic.assignments(["A", "B"]))
    assert found == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


# arcs of the new cells

def test_scan_flop_clock_states_split_next_state(kit_facts):
    arc = arcs.flop_clock_arc(view(kit_facts, "sg13g2_sdfbbp_1"))
    assert len(arc.states) == 4
    for state in arc.states:
        rise = {pin: state[f"{pin}r"] for pin in ("D", "SCD", "SCE")}
        fall = {pin: state[f"{pin}f"] for pin in ("D", "SCD", "SCE")}
        assert logic.evaluate("(D&!SCE)|(SCD&SCE)", rise) == 1
        assert logic.evaluate("(D&!SCE)|(SCD&SCE)", fall) == 0


@pytest.mark.parametrize("control, q_type, qn_type, q_rises", [
    ("RESET_B", "clear", "preset", False),
    ("SET_B", "preset", "clear", True),
])
def test_scan_flop_async_arcs_name_the_output_edge(kit_facts, control, q_type, qn_type, q_rises):
    arc = arcs.flop_async_arc(view(kit_facts, "sg13g2_sdfbbp_1"), control)
    assert len(arc.states) == 16
    for state in (arc.states[0], arc.states[-1]):
        seq = arc.sequence(state)
        measured = {m.out: m for m in seq.steps[-1].measured}
        assert seq.steps[-1].pin == control and seq.steps[-1].level == 0
        assert (measured["Q"].timing_type, measured["Q"].rise) == (q_type, q_rises)
        assert (measured["Q_N"].timing_type, measured["Q_N"].rise) == (qn_type, not q_rises)
        levels = seq.levels()
        assert levels["RESET_B" if control == "SET_B" else "SET_B"] == 1
        assert all(levels[pin] == level for pin, level in state.items())


def test_latch_arcs(kit_facts):
    enable, data = arcs.cell_arcs(view(kit_facts, "sg13g2_dlhq_1"))
    assert (enable.related, data.related) == ("GATE", "D")
    steps = [s for s in data.sequence({}).steps if s.measured]
    assert data.sequence({}).start["GATE"] == 1
    assert [(s.pin, s.level) for s in steps] == [("D", 1), ("D", 0)]
    assert {m.timing_type for s in steps for m in s.measured} == {"combinational"}
    assert {m.sense for s in steps for m in s.measured} == {"positive_unate"}


def test_clock_gate_states_are_the_enabled_ones(kit_facts):
    (arc,) = arcs.cell_arcs(view(kit_facts, "sg13g2_slgcp_1"))
    assert arc.states == [{"GATE": 0, "SCE": 1}, {"GATE": 1, "SCE": 0}, {"GATE": 1, "SCE": 1}]


# screening of clear and preset side states

def fake_rows(arc, delays):
    """One row per (corner, state), as measure_states returns them, from per-state delays."""
    def rows(points, states):
        out = []
        for n, _ in enumerate(points):
            for state in states:
                value = delays[arc.tag(state)][n]
                out.append({("Q", arc.related, "t", "cell_fall"): value,
                            ("Q", arc.related, "t", "fall_transition"): 0.01})
        return out
    return rows


@pytest.mark.parametrize("control", ["RESET_B", "SET_B"])
@pytest.mark.parametrize("reverse", [False, True])
def test_screening_keeps_the_slowest_states(kit_facts, control, reverse):
    arc = arcs.flop_async_arc(view(kit_facts, "sg13g2_sdfbbp_1"), control)
    if reverse:
        arc.states = arc.states[::-1]
    tags = [arc.tag(s) for s in arc.states]
    delays = {tag: [0.200, 0.300] for tag in tags}
    slow_first, slow_second = "clk0d1scd0sce0", "clk1d0scd1sce1"
    delays[slow_first] = [0.210, 0.300]
    delays[slow_second] = [0.200, 0.320]
    run = ArcRun(None, arc)
    run.measure_states = fake_rows(arc, delays)
    report = run.screen([(0.0186, 0.001), (2.5074, 1.5)])
    assert sorted(arc.tag(s) for s in run.chosen) == sorted([slow_first, slow_second])
    assert len(report["equivalent"]) == 1 and len(report["equivalent"][0]) == 14


def test_equal_states_keep_the_first_listed(kit_facts):
    arc = arcs.flop_async_arc(view(kit_facts, "sg13g2_sdfbbp_1"), "RESET_B")
    delays = {arc.tag(s): [0.2, 0.3] for s in arc.states}
    run = ArcRun(None, arc)
    run.measure_states = fake_rows(arc, delays)
    run.screen([(0.0186, 0.001), (2.5074, 1.5)])
    assert run.chosen == arc.states[:1]


@pytest.mark.parametrize("a, b, same", [
    (0.2000, 0.20004, True),          # 0.04 ps apart, under 0.05 ps
    (0.2000, 0.20006, False),         # 0.06 ps apart
    (3.0000, 3.0006, True),           # 0.02 percent
    (3.0000, 3.0007, False),          # just past 0.02 percent
])
def test_screening_resolution(a, b, same):
    assert same_delay(a, b) is same
    assert same_delay(b, a) is same


def test_equivalent_states_group_in_order():
    key = ("Q", "CLK", "t", "cell_rise")
    rows = [[{key: v}] for v in (0.3, 0.2, 0.30001, 0.2)]
    assert equivalent_states(rows) == [[0, 2], [1, 3]]
    assert equivalent_states(rows[::-1]) == [[0, 2], [1, 3]]


# settling window from the pilot, and the step control of the decks

def test_time_constant_of_a_single_pole():
    # 20 to 80 percent of a single RC pole lasts RC ln 4; 2 kohm and 1.5 pF give 3 ns
    transition = 3.0 * math.log(4)
    header = type("H", (), {"thresholds": {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80}})
    assert time_constant_per_pf(transition, 1.5, header) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(characterize.CharacterizeError):
        time_constant_per_pf(0.0, 1.5, header)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_and_fastest_transition(order):
    values = {"Q/rise_transition": 3.0, "Q_N/fall_transition": 2.0, "Q/fall_transition": 2.5}
    picked = slowest_and_fastest(dict(list(values.items())[::order]))
    assert picked == ("Q/rise_transition", "Q_N/fall_transition")
    with pytest.raises(characterize.CharacterizeError):
        slowest_and_fastest({})


def test_step_is_fixed_and_settle_follows_the_time_constants(make_bench):
    bench = make_bench()
    settings = bench.settings
    assert bench.step_ps == settings.max_step_ps
    assert bench.settle_ns_per_pf == settings.pilot_settle_ns_per_pf
    bench.slow_tau_ns_per_pf, bench.fast_tau_ns_per_pf = 2.0, 1.0
    assert bench.step_ps == settings.max_step_ps
    assert bench.settle_ns_per_pf == pytest.approx(settings.settle_time_constants * 2.0)
    assert bench.settle(0.0186, 1.0) == pytest.approx(0.0186e-9 / 0.6 + 1e-9 + 14e-9)
    bench.max_step_ps = 5.0
    assert bench.step_ps == 5.0


# the print step never exceeds the largest step, in the first deck or in the finer one
@pytest.mark.parametrize("step_scale, reltol_scale, reltol, tran, finer_tran", [
    (1.0, 1.0, "0.0001", ("1p", "20p"), ("1p", "18p")),
    (0.5, 0.1, "1e-05", ("1p", "10p"), ("1p", "9p")),
    (0.025, 1.0, "0.0001", ("0.5p", "0.5p"), ("0.45p", "0.45p")),
])
def test_deck_takes_the_step_control(make_bench, step_scale, reltol_scale, reltol, tran, finer_tran):
    bench = make_bench(step_scale=step_scale, reltol_scale=reltol_scale)
    arc = arcs.cell_arcs(bench.cell)[0]
    job, _ = bench.sequence_job(arc.sequence(arc.states[0]), 0.0186, 0.001, "deck")
    assert f".option method=trap reltol={reltol} chgtol=1e-17 trtol=1 autostop" in job.deck.splitlines()
    for deck, (print_step, max_step) in ((job.deck, tran), (job.finer.deck, finer_tran)):
        (line,) = [line for line in deck.splitlines() if line.startswith(".tran ")]
        words = line.split()
        assert (words[1], words[3], words[4]) == (print_step, "0", max_step)


# Liberty groups of the new cells

@pytest.fixture
def new_cells(kit_facts, tmp_path):
    cells = ("sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1")
    results = [fake_result(kit_facts, cell, "ff_1p32V_m40C") for cell in cells]
    path = tmp_path / "ff.lib"
    liberty.write_library(path, results[0].corner, kit_facts["header"], results, "pytest")
    return liberty.read_library(path)


def test_scan_flop_group_reads_back(new_cells):
    cell = new_cells.one("cell", "sg13g2_sdfbbp_1")
    assert cell.one("ff").attributes == {
        "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)", "clear": "!RESET_B", "preset": "!SET_B",
        "clear_preset_var1": "H", "clear_preset_var2": "L",
    }
    for pin in ("CLK", "D", "SCD", "SCE", "SET_B", "RESET_B"):
        assert cell.one("pin", pin).attributes["direction"] == "input"
    types = {(t.attributes["related_pin"], t.attributes["timing_type"])
             for t in cell.one("pin", "Q_N").find("timing")}
    assert types == {("CLK", "rising_edge"), ("RESET_B", "preset"), ("SET_B", "clear")}


def test_latch_group_reads_back(new_cells):
    cell = new_cells.one("cell", "sg13g2_dlhq_1")
    latch = cell.one("latch")
    assert latch.args == ["IQ", "IQN"]
    assert latch.attributes == {"enable": "GATE", "data_in": "D"}
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    timings = {t.attributes["related_pin"]: t.attributes for t in cell.one("pin", "Q").find("timing")}
    assert timings["GATE"]["timing_type"] == "rising_edge"
    assert (timings["D"]["timing_type"], timings["D"]["timing_sense"]) == ("combinational", "positive_unate")


def test_clock_gate_group_reads_back(new_cells):
    cell = new_cells.one("cell", "sg13g2_slgcp_1")
    assert cell.attributes["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    assert cell.one("latch").attributes == {"enable": "!CLK", "data_in": "GATE|SCE"}
    assert cell.one("pin", "CLK").attributes["clock_gate_clock_pin"] == "true"
    assert cell.one("pin", "GATE").attributes["clock_gate_enable_pin"] == "true"
    assert cell.one("pin", "SCE").attributes["clock_gate_test_pin"] == "true"
    out = cell.one("pin", "GCLK")
    assert out.attributes["clock_gate_out_pin"] == "true"
    assert out.attributes["function"] == "CLK&IQ"
    (timing,) = out.find("timing")
    assert timing.attributes["related_pin"] == "CLK"
    assert timing.attributes["timing_sense"] == "positive_unate"


# a run stopped on a time step too small is made once more at a finer step

def fake_ngspice(tmp_path, monkeypatch, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


STOPS_UNLESS_FINER = """
if grep -q 'finer' deck.sp; then echo 'x_delay = 1.5e-10' > run.log; exit 0; fi
echo 'doAnalyses: TRAN:  Timestep too small; time = 3.8e-08, timestep = 5e-24' > run.log; exit 1
"""


def test_time_step_too_small_runs_the_finer_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STOPS_UNLESS_FINER)
    finer = spice.Job(tmp_path / "run" / "finer_step", "* finer\n.end\n", ("x_delay",))
    job = spice.Job(tmp_path / "run", "* first\n.end\n", ("x_delay",), finer=finer)
    assert spice.run(job, "", tmp_path) == {"x_delay": 1.5e-10}
    without = spice.Job(tmp_path / "alone", "* first\n.end\n", ("x_delay",))
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(without, "", tmp_path)


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt' > run.log; exit 1\n")
    finer = spice.Job(tmp_path / "run" / "finer_step", "* finer\n.end\n", ("x_delay",))
    job = spice.Job(tmp_path / "run", "* first\n.end\n", ("x_delay",), finer=finer)
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(job, "", tmp_path)
    assert not finer.folder.exists()


def test_extra_settling_follows_every_measured_edge(make_bench):
    bench = make_bench()
    arc = arcs.cell_arcs(bench.cell)[0]
    seq = arc.sequence(arc.states[0])
    _, plain, stop = bench.timeline(seq, 0.0576, 0.1)
    _, later, stop_later = bench.timeline(seq, 0.0576, 0.1, 3e-9)
    measured_before = 0
    for (step, t), (_, t_later) in zip(plain, later):
        assert t_later == pytest.approx(t + 3e-9 * measured_before)
        measured_before += bool(step.measured)
    assert measured_before >= 2
    assert stop_later == pytest.approx(stop + 3e-9 * measured_before)
    for bad in (-1e-12, float("nan")):
        with pytest.raises(characterize.CharacterizeError, match="extra settling time"):
            bench.timeline(seq, 0.0576, 0.1, bad)
