# Constraint trials: the specs of the five cells, the stimulus and its timeline, run folders and the table search
import json
import re
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ipora.cells import characterize, constraint_runs
from ipora.cells.constraint_plan import FALL, PLANNED, PULSE, RISE
from ipora.cells.constraint_runs import (LEAD_S, LONGEST_TRIAL_S, PRELUDE_GAP_S, VERDICT_FILE, WAVE_FILE,
                                         CellConstraints, Stimulus, _read_record, _write_record, cell_specs,
                                         read_columns, timeline)
from ipora.cells.constraints import ConstraintError, Verdict, pulse_floor

NS = 1e-9
PS = 1e-12
VDD = 1.2
# the kit's CONSTRAINT_4x4 slews, in ns
SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
FAST_RAMP = pulse_floor(SLEWS[0] * NS)


def specs_of(kit_facts, cell: str) -> dict:
    view = characterize.cell_view(kit_facts["paths"], kit_facts["cdl"], kit_facts["sizes"], cell)
    return cell_specs(view)


def only(specs: dict, pin: str, timing_type: str, quantity: str):
    found = [key for key in specs if (key[0], key[2], key[3]) == (pin, timing_type, quantity)]
    assert len(found) == 1, found
    return specs[found[0]]


def half_times(points, vdd: float = VDD) -> list[float]:
    """50 percent crossings of a PWL wave, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append(t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0))
    return found


def ramps(points) -> list[tuple[float, float]]:
    """(start, duration) of every sloped segment of a PWL wave."""
    return [(t0, t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


# trial specs of the five cells

@pytest.mark.parametrize("cell", list(PLANNED))
def test_every_planned_table_has_trials(kit_facts, cell):
    specs = specs_of(kit_facts, cell)
    planned = [(pin, timing_type, quantity) for pin, timing_type, quantities in PLANNED[cell]
               for quantity in quantities]
    assert sorted((key[0], key[2], key[3]) for key in specs) == sorted(planned)
    assert all(spec.table == key for key, found in specs.items() for spec in found)


def test_flip_flop_trials(kit_facts):
    specs = specs_of(kit_facts, "sg13g2_dfrbpq_1")

    def one(pin, timing_type, quantity):
        found = only(specs, pin, timing_type, quantity)
        assert len(found) == 1
        return found[0]

    # data edges: Q starts opposite to the level the clock captures
    rows = {
        ("setup_rising", RISE): ({"RESET_B": 0, "CLK": 0, "D": 0}, (("RESET_B", 1),), 1),
        ("setup_rising", FALL): ({"RESET_B": 0, "CLK": 0, "D": 1}, (("RESET_B", 1), ("CLK", 1), ("CLK", 0)), 0),
        ("hold_rising", RISE): ({"RESET_B": 0, "CLK": 0, "D": 1},
                                (("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("D", 0)), 0),
        ("hold_rising", FALL): ({"RESET_B": 0, "CLK": 0, "D": 0}, (("RESET_B", 1), ("D", 1)), 1),
    }
    for (timing_type, quantity), (start, prelude, captured) in rows.items():
        spec = one("D", timing_type, quantity)
        assert (spec.start, spec.prelude, spec.rule, spec.output, spec.output_level) == (
            start, prelude, "output", "Q", captured), spec
        assert spec.related == "CLK" and spec.clock_level == 1 and spec.pin_level == (quantity == RISE)

    # recovery and removal
    recovery = one("RESET_B", "recovery_rising", RISE)
    assert (recovery.start, recovery.prelude, recovery.rule, recovery.output_level) == (
        {"RESET_B": 0, "CLK": 0, "D": 1}, (), "output", 1)
    removal = one("RESET_B", "removal_rising", RISE)
    assert (removal.start, removal.prelude, removal.rule, removal.output_level) == (recovery.start, (), "quiet", 0)
    assert removal.partner == recovery.name

    # pulses, with Q moving either way, and the clear pulse with CLK low and high
    def sides(pin, quantity):
        return {spec.side: spec for spec in only(specs, pin, PULSE, quantity)}

    high = sides("CLK", RISE)
    assert (high["q1"].start, high["q1"].prelude, high["q1"].pin_level, high["q1"].rule, high["q1"].output_level,
            high["q1"].trigger) == ({"RESET_B": 0, "CLK": 0, "D": 0}, (("RESET_B", 1), ("D", 1)), 1, "output", 1,
                                    "first")
    assert (high["q0"].start, high["q0"].prelude, high["q0"].output_level) == (
        {"RESET_B": 0, "CLK": 0, "D": 1}, (("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("D", 0)), 0)
    low = sides("CLK", FALL)
    assert (low["q1"].start, low["q1"].prelude, low["q1"].pin_level, low["q1"].rule, low["q1"].output_level,
            low["q1"].trigger) == ({"RESET_B": 0, "CLK": 0, "D": 0}, (("RESET_B", 1), ("CLK", 1), ("D", 1)), 0,
                                   "output", 1, "last")
    assert (low["q0"].prelude[-2:], low["q0"].output_level) == ((("CLK", 1), ("D", 0)), 0)
    reset = sides("RESET_B", FALL)
    assert (reset["clk0"].start, reset["clk0"].prelude, reset["clk0"].pin_level, reset["clk0"].rule,
            reset["clk0"].output_level, reset["clk0"].trigger) == (
        {"RESET_B": 0, "CLK": 0, "D": 1}, (("RESET_B", 1), ("CLK", 1), ("CLK", 0)), 0, "output", 0, "first")
    # the state in which signoff found the first table short: CLK high, D high, Q high
    assert (reset["clk1"].start, reset["clk1"].prelude, reset["clk1"].output_level) == (
        {"RESET_B": 0, "CLK": 0, "D": 1}, (("RESET_B", 1), ("CLK", 1)), 0)


def test_scan_flop_side_states_and_preset(kit_facts):
    specs = specs_of(kit_facts, "sg13g2_sdfbbp_1")
    for quantity in (RISE, FALL):
        scan_enable = only(specs, "SCE", "setup_rising", quantity)
        assert sorted(spec.side for spec in scan_enable) == ["d0scd1", "d1scd0"]
        assert all(spec.start["D"] != spec.start["SCD"] for spec in scan_enable)
        (data,) = only(specs, "D", "setup_rising", quantity)
        assert (data.side, data.start["SCE"], data.start["SCD"]) == ("", 0, 0)

    # SET_B held low holds Q high until its release; the clock then captures 0
    (recovery,) = only(specs, "SET_B", "recovery_rising", RISE)
    assert recovery.prelude == (("RESET_B", 1), ("SET_B", 0))
    assert all(recovery.start[pin] == 0 for pin in ("D", "SCD", "SCE"))
    assert (recovery.rule, recovery.output, recovery.output_level) == ("output", "Q", 0)
    (removal,) = only(specs, "SET_B", "removal_rising", RISE)
    assert (removal.rule, removal.output_level, removal.partner) == ("quiet", 1, recovery.name)


def test_latch_trials(kit_facts):
    specs = specs_of(kit_facts, "sg13g2_dlhq_1")
    for quantity, level in ((RISE, 1), (FALL, 0)):
        (setup,) = only(specs, "D", "setup_falling", quantity)
        assert (setup.rule, setup.related, setup.clock_level, setup.output_level) == ("latch", "GATE", 0, level)
        (hold,) = only(specs, "D", "hold_falling", quantity)
        assert (hold.rule, hold.start["D"], hold.output_level, hold.partner) == ("quiet", 1 - level, 1 - level,
                                                                                 setup.name)


def test_clock_gate_trials(kit_facts):
    specs = specs_of(kit_facts, "sg13g2_slgcp_1")
    rules = {(timing_type, quantity): only(specs, "GATE", timing_type, quantity)[0].rule
             for timing_type in ("setup_rising", "hold_rising") for quantity in (RISE, FALL)}
    assert rules == {("setup_rising", RISE): "output", ("setup_rising", FALL): "quiet",
                     ("hold_rising", RISE): "quiet", ("hold_rising", FALL): "output"}
    (high,) = only(specs, "CLK", PULSE, RISE)
    assert (high.output, high.trigger, high.window) == ("GCLK", "first", "release")


def test_clock_gate_high_pulse_is_judged_up_to_its_release(kit_facts, monkeypatch):
    seen = {}

    def verdict(recording, **given):
        seen.update(given)
        return Verdict(True, Path("judged"), "recorded")

    monkeypatch.setattr(constraint_runs, "output_edge_verdict", verdict)
    searches = object.__new__(CellConstraints)
    (gate,) = only(specs_of(kit_facts, "sg13g2_slgcp_1"), "CLK", PULSE, RISE)
    line = timeline(gate, VDD, 200 * PS, 50 * PS, 50 * PS, FAST_RAMP, 1 * NS)
    searches._judge(gate, None, line, 100 * PS)
    assert seen["window_end_s"] == line.related_s

    flop = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "CLK", PULSE, RISE)[0]
    line = timeline(flop, VDD, 200 * PS, 50 * PS, 50 * PS, FAST_RAMP, 1 * NS)
    searches._judge(flop, None, line, 100 * PS)
    assert seen["window_end_s"] == pytest.approx(line.last_ramp_end_s + 300 * PS, abs=1e-18)


# the stimulus

def test_an_edge_that_keeps_the_level_fails():
    stimulus = Stimulus(VDD, {"D": 0})
    with pytest.raises(ConstraintError, match="does not change its level"):
        stimulus.edge("D", 1 * NS, 0, 100 * PS)


def test_an_edge_inside_the_last_ramp_fails():
    stimulus = Stimulus(VDD, {"D": 0})
    stimulus.edge("D", 1 * NS, 1, 100 * PS)
    with pytest.raises(ConstraintError, match="starts before its last one ends"):
        stimulus.edge("D", 1.05 * NS, 0, 100 * PS)


def test_an_edge_at_the_last_ramp_end_repeats_no_point():
    stimulus = Stimulus(VDD, {"D": 0})
    stimulus.edge("D", 1 * NS, 1, 100 * PS)
    end = stimulus.points["D"][-1][0]
    stimulus.edge("D", end, 0, 100 * PS)
    assert stimulus.points["D"] == [(0.0, 0.0), (1 * NS, 0.0), (end, VDD), (end + 100 * PS, 0.0)]


def test_sources_read_back_give_the_edges():
    stimulus = Stimulus(VDD, {"D": 0, "CLK": 1})
    stimulus.edge("D", 1 * NS, 1, 30 * PS)
    stimulus.edge("D", 2.5 * NS, 0, 400 * PS)
    lines = dict(line.split(" ", 1) for line in stimulus.sources().splitlines())
    assert lines["vclk"] == f"clk 0 pwl(0.000000000000e+00 {VDD:g})"
    numbers = [float(word) for word in re.fullmatch(r"d 0 pwl\((.*)\)", lines["vd"]).group(1).split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0.0, 1 * NS, 1.03 * NS, 2.5 * NS, 2.9 * NS], rel=1e-12, abs=1e-21)
    assert levels == [0.0, 0.0, VDD, VDD, 0.0]


# the trial timeline

@pytest.mark.parametrize("x", [300 * PS, -300 * PS], ids=["pin_first", "clock_first"])
def test_offset_is_between_the_50_percent_points(kit_facts, x):
    (spec,) = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "D", "setup_rising", RISE)
    pin_ramp, clock_ramp = 400 * PS, 50 * PS
    line = timeline(spec, VDD, x, pin_ramp, clock_ramp, FAST_RAMP, 1 * NS)
    points = line.stimulus.points
    (d_half,), (clock_half,) = half_times(points["D"]), half_times(points["CLK"])
    assert clock_half - d_half == pytest.approx(x, abs=1e-18)
    assert (line.pin_s, line.related_s) == pytest.approx((d_half, clock_half), abs=1e-18)
    assert ramps(points["D"])[-1][1] == pytest.approx(pin_ramp, abs=1e-18)
    assert ramps(points["CLK"])[-1][1] == pytest.approx(clock_ramp, abs=1e-18)

    # the prelude releases RESET_B, then one gap and the quiet time (LEAD_S) before the first trial ramp
    (reset_start, reset_ramp), = ramps(points["RESET_B"])
    assert line.after_s == pytest.approx(reset_start + reset_ramp + PRELUDE_GAP_S, abs=1e-18)
    first = min(ramps(points["D"])[-1][0], ramps(points["CLK"])[-1][0])
    assert first == pytest.approx(line.after_s + LEAD_S, abs=1e-18)


@pytest.mark.parametrize("width_ramps", [2.0, 1.0], ids=["twice_the_ramp", "at_the_ramp"])
def test_pulse_width_is_between_the_50_percent_points(kit_facts, width_ramps):
    spec = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "CLK", PULSE, RISE)[0]
    ramp = pulse_floor(SLEWS[1] * NS)
    line = timeline(spec, VDD, width_ramps * ramp, ramp, ramp, FAST_RAMP, 1 * NS)
    first, last = half_times(line.stimulus.points["CLK"])
    assert last - first == pytest.approx(width_ramps * ramp, abs=1e-18)


def test_pulse_at_its_full_ramp_prints_increasing_times(kit_facts):
    spec = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "CLK", PULSE, RISE)[0]
    for slew in SLEWS:
        ramp = pulse_floor(slew * NS)
        line = timeline(spec, VDD, ramp, ramp, ramp, FAST_RAMP, 1 * NS)
        text = line.stimulus.sources().splitlines()[1]
        times = [float(word) for word in re.search(r"pwl\((.*)\)", text).group(1).split()[0::2]]
        assert all(b > a for a, b in zip(times, times[1:])), f"{slew} ns: {text}"


def test_a_trial_past_the_longest_fails(kit_facts):
    (spec,) = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "D", "setup_rising", RISE)
    with pytest.raises(ConstraintError, match="past the"):
        timeline(spec, VDD, LONGEST_TRIAL_S, 50 * PS, 50 * PS, FAST_RAMP, 1 * NS)


# run folders

COLUMNS = ("time", "v(d)", "v(q)")
GOOD = "time v(d) v(q)\n0 0 0\n1e-10 0.6 0\n2e-10 1.2 1.2\n"


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    (GOOD[:-3], "truncated"),
    (GOOD.replace("v(q)", "v(clk)"), "does not begin"),
    (GOOD.replace("0.6", "0.6x"), "line 3"),
    (GOOD.replace("1e-10 0.6 0", "1e-10 0.6"), "line 3"),
    ("time v(d) v(q)\n0 0 0\n", "holds 1 time points"),
], ids=["missing", "truncated", "header", "garbled", "width", "one_row"])
def test_a_bad_wave_file_fails_naming_its_folder(tmp_path, text, message):
    folder = tmp_path / "x+1000fs"
    folder.mkdir()
    if text is not None:
        (folder / WAVE_FILE).write_text(text)
    with pytest.raises(ConstraintError, match=message) as raised:
        read_columns(folder / WAVE_FILE, COLUMNS)
    assert str(folder) in str(raised.value)


def test_a_good_wave_file_reads(tmp_path):
    (tmp_path / WAVE_FILE).write_text(GOOD)
    data = read_columns(tmp_path / WAVE_FILE, COLUMNS)
    assert data.tolist() == [[0, 0, 0], [1e-10, 0.6, 0], [2e-10, 1.2, 1.2]]


def test_verdict_records(tmp_path):
    path = tmp_path / VERDICT_FILE
    assert _read_record(path, "abc") is None
    path.write_text("{\"hash\": \"abc\", ")
    assert _read_record(path, "abc") is None

    result = {"passed": True, "reason": "held", "measured": {"delay_s": np.float64(1.5e-10)}}
    _write_record(path, "abc", result, 0.25)
    assert _read_record(path, "abd") is None
    kept = _read_record(path, "abc")
    assert (kept["result"], kept["cpu_s"]) == ({"passed": True, "reason": "held", "measured": {"delay_s": 1.5e-10}},
                                               0.25)


# the table search with a made-up trial

def bare_searches(cell: str = "sg13g2_sdfbbp_1", index=SLEWS[:3]) -> CellConstraints:
    searches = object.__new__(CellConstraints)
    searches.cell = SimpleNamespace(name=cell)
    searches.index_1 = searches.index_2 = tuple(index)
    searches._local = threading.local()
    searches.share, searches.rounds = 0.25, 3
    return searches


def boundary_trial(monkeypatch, passes) -> list:
    """CellConstraints.trial replaced by passes(spec, slews, x); every call is kept."""
    calls = []

    def trial(self, spec, slews, x):
        calls.append((spec.name, slews, x))
        return Verdict(passes(spec, x), Path(f"{spec.name}/{x / PS:+.3f}ps"), "made up")

    monkeypatch.setattr(CellConstraints, "trial", trial)
    return calls


@pytest.mark.parametrize("reverse", [False, True], ids=["d0scd1_first", "d1scd0_first"])
def test_the_more_demanding_side_is_written(kit_facts, monkeypatch, reverse):
    specs = only(specs_of(kit_facts, "sg13g2_sdfbbp_1"), "SCE", "setup_rising", RISE)
    setup = {"d0scd1": 100 * PS, "d1scd0": 150 * PS}
    calls = boundary_trial(monkeypatch, lambda spec, x: x >= setup[spec.side])

    found = bare_searches().search_table(specs[::-1] if reverse else specs)
    table, points = found.table, found.points
    assert np.all(table.values * NS >= 150 * PS) and np.all(table.values * NS <= 151 * PS)
    for point in points:
        assert point["written_side"] == "d1scd0"
        made = sum(1 for _, slews, _ in calls if list(slews) == point["slews_ns"])
        assert table.runs[tuple(point["point"])] == made == sum(entry["runs"] for entry in point["searches"])
        by_side = {entry["side"]: entry["written_ns"] * NS for entry in point["searches"]}
        assert 100 * PS <= by_side["d0scd1"] <= 101 * PS


def test_hold_is_written_as_the_negated_offset(kit_facts, monkeypatch):
    specs = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "D", "hold_rising", RISE)
    # the clock may come up to 40 ps after D
    boundary_trial(monkeypatch, lambda spec, x: x <= -40 * PS)
    table = bare_searches("sg13g2_dfrbpq_1").search_table(specs).table
    assert np.all(table.values * NS >= 40 * PS) and np.all(table.values * NS <= 41 * PS)


def test_pulse_width_is_written_and_never_tried_below_its_floor(kit_facts, monkeypatch):
    specs = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "CLK", PULSE, RISE)
    calls = boundary_trial(monkeypatch, lambda spec, x: x >= 100 * PS)
    searches = bare_searches("sg13g2_dfrbpq_1", SLEWS)
    # the kink where the floor meets 100 ps takes more halvings of its interval than the default
    searches.rounds = 6
    found = searches.search_table(specs)
    table, low_end = found.table, found.low_end

    for _, (slew,), width in calls:
        assert width >= pulse_floor(slew * NS)
    at_kit = [table.index_1.index(slew) for slew in SLEWS]
    assert 100 * PS <= table.values[at_kit[0]] * NS <= 101 * PS and not low_end[at_kit[0]]
    # the slower pulses cannot be shorter than their own ramps, which already pass
    floors = [pulse_floor(slew * NS) for slew in SLEWS[1:]]
    assert table.values[at_kit[1:]] * NS == pytest.approx(floors, rel=1e-12) and np.all(low_end[at_kit[1:]])
    # the kink at 60 ps of slew gained index points around it, and none beyond the first interval
    added = sorted(set(table.index_1) - set(SLEWS))
    assert added and all(SLEWS[0] < slew < SLEWS[1] for slew in added)


def bent_setup(spec, x, slews):
    """A made-up setup boundary that bends along the constrained pin's slew, flat along the clock's."""
    return x >= (20 + 200 * np.sqrt(slews[0] / SLEWS[-1])) * PS


def test_a_bent_table_gains_points_until_interpolation_holds(kit_facts, monkeypatch):
    specs = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "D", "setup_rising", RISE)
    calls = []

    def trial(self, spec, slews, x):
        calls.append(slews)
        return Verdict(bent_setup(spec, x, slews), Path("made-up"), "made up")

    monkeypatch.setattr(CellConstraints, "trial", trial)
    searches = bare_searches("sg13g2_dfrbpq_1", SLEWS)
    found = searches.search_table(specs)
    table = found.table

    # points joined index_1 only, the axis along which the boundary bends
    assert table.index_2 == SLEWS and len(table.index_1) > len(SLEWS) and set(SLEWS) <= set(table.index_1)
    assert found.refinement[0]["missed"] and not found.refinement[-1]["missed"]
    # every point that the last round checked is within 5 percent or 2 ps of its direct search
    for slews in found.refinement[-1]["checked"]:
        written = characterize_lookup(table, slews)
        direct = 20 + 200 * np.sqrt(slews[0] / SLEWS[-1])
        assert abs(written * 1e3 - direct) <= max(0.05 * direct, 2) + 1
    # the checks that did not become grid points are priced apart from the table's points
    assert found.check_runs + int(table.runs.sum()) == len(calls)


def characterize_lookup(table, slews) -> float:
    from ipora.cells.table import Table
    return Table(table.index_1, table.index_2, table.values).lookup(*slews)


def test_a_table_that_still_misses_after_the_last_round_fails(kit_facts, monkeypatch):
    specs = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "D", "setup_rising", RISE)
    boundary_trial(monkeypatch, lambda spec, x: False)
    monkeypatch.setattr(CellConstraints, "trial",
                        lambda self, spec, slews, x: Verdict(bent_setup(spec, x, slews), Path("made-up"), "made up"))
    searches = bare_searches("sg13g2_dfrbpq_1", SLEWS)
    searches.rounds = 0
    with pytest.raises(ConstraintError, match="D setup_rising rise_constraint: interpolation still misses a direct "
                                              "search after 0 rounds"):
        searches.search_table(specs)


def test_a_relaxed_delay_at_an_added_slew_is_measured_once(monkeypatch):
    searches = object.__new__(CellConstraints)
    searches.relaxed, searches.relaxed_runs = {}, 0
    searches._relaxed_lock, searches._relaxed_locks = threading.Lock(), {}
    searches.index_1 = searches.index_2 = SLEWS
    made = []
    monkeypatch.setattr(searches, "_measure_relaxed", lambda spec, key: made.append(key) or 300 * PS)
    spec = SimpleNamespace(name="D_setup_rising_rise_constraint", partner=None, pulse=False, rule="output")
    for _ in range(3):
        assert searches.relaxed_for(spec, (1.0, 0.7)) == 300 * PS
    assert made == [("D_setup_rising_rise_constraint", SLEWS[0], 0.7)]


# the run budget

@pytest.mark.parametrize("done, fails", [(10, True), (9, False)], ids=["one_past", "at_budget"])
def test_the_budget_is_booked_before_a_run(done, fails):
    searches = object.__new__(CellConstraints)
    searches.cell = SimpleNamespace(name="sg13g2_dlhq_1")
    searches.bench = SimpleNamespace(corner=SimpleNamespace(name="ss_1p08V_125C"))
    searches.budget_runs, searches.ledger, searches.ledger_lock = 10, {"constraint_runs": done}, threading.Lock()
    if fails:
        with pytest.raises(ConstraintError, match="sg13g2_dlhq_1 at ss_1p08V_125C.*past the budget of 10"):
            searches._book(1)
        assert searches.ledger["constraint_runs"] == 10
    else:
        searches._book(1)
        assert searches.ledger["constraint_runs"] == 10


# ngspice on the kit netlist

@pytest.mark.ngspice
def test_relaxed_run_and_trials_of_setup(make_bench):
    bench = make_bench("sg13g2_dfrbpq_1", "tt_1p20V_25C")
    searches = CellConstraints(bench, SLEWS, SLEWS, 10, {}, threading.Lock())
    (spec,) = only(searches.specs, "D", "setup_rising", RISE)
    slews = (SLEWS[0], SLEWS[0])
    key = searches._relaxed_key(spec, slews)
    assert key == (spec.name, *slews)

    # relaxed clock-to-Q, and the folder left with its verdict only
    searches.relaxed[key] = searches._measure_relaxed(spec, key)
    assert 100 * PS < searches.relaxed[key] < 250 * PS
    folder = bench.run_root / bench.corner.name / bench.cell.name / searches._folder(spec, slews, "relaxed")
    assert (folder / VERDICT_FILE).exists() and not (folder / WAVE_FILE).exists()

    # far on either side, then the passing trial again from its record
    assert searches.trial(spec, slews, 1 * NS).passed
    failed = searches.trial(spec, slews, -1 * NS)
    assert not failed.passed, str(failed)
    made = searches.counts.cpu_s
    assert made > 0
    again = searches.trial(spec, slews, 1 * NS)
    assert again.passed
    assert (searches.counts.runs, searches.counts.reused) == (4, 1)
    # the reused run costs nothing now and keeps the CPU time it took when made
    assert searches.counts.cpu_s == made
    first = json.loads((again.folder / VERDICT_FILE).read_text())["cpu_s"]
    assert first > 0 and searches.counts.made_cpu_s == pytest.approx(made + first)
    assert searches.ledger["constraint_runs"] == 4


# narrowing to some groups

def test_groups_narrow_the_tables_and_keep_a_partners_relaxed_runs(make_bench):
    bench = make_bench("sg13g2_dfrbpq_1", "tt_1p20V_25C")
    searches = CellConstraints(bench, SLEWS, SLEWS, 10, {}, threading.Lock(), ("setup", "hold"))
    assert {key[2] for key in searches.specs} == {"setup_rising", "hold_rising"}
    removal = CellConstraints(bench, SLEWS, SLEWS, 10, {}, threading.Lock(), ("removal",))
    assert {key[2] for key in removal.specs} == {"removal_rising"}
    (spec,) = next(iter(removal.specs.values()))
    assert removal._partner(spec).timing_type == "recovery_rising"


def test_an_unknown_group_fails(make_bench):
    with pytest.raises(ConstraintError, match="no constraint group"):
        CellConstraints(make_bench("sg13g2_dfrbpq_1", "tt_1p20V_25C"), SLEWS, SLEWS, 10, {}, threading.Lock(),
                        ("skew",))


# a relaxed delay too long for its first record

@pytest.mark.parametrize("delay_ps, tags", [(900, ["relaxed"]), (1100, ["relaxed", "relaxed_6300ps"])])
def test_a_long_relaxed_delay_is_measured_again_in_a_window_that_holds_it(monkeypatch, delay_ps, tags):
    searches = object.__new__(CellConstraints)
    searches.relaxed_runs = 0
    searches._relaxed_lock = threading.Lock()
    searches.cell = SimpleNamespace(name="sg13g2_dfrbp_2")
    calls = []

    def run(spec, slews, x, tag, window_s):
        calls.append(tag)
        return delay_ps * PS

    monkeypatch.setattr(searches, "_relaxed_run", run)
    monkeypatch.setattr(searches, "_relaxed_x", lambda spec, slews: 0.0)
    assert searches._measure_relaxed(SimpleNamespace(name="RESET_B_min_pulse_width"), ("key", 2.5074)) == delay_ps * PS
    assert calls == tags


def test_a_check_far_off_its_lookup_is_searched_again_with_the_wide_step(kit_facts, monkeypatch):
    specs = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "D", "setup_rising", RISE)
    calls = boundary_trial(monkeypatch, lambda spec, x: x >= 400 * PS)
    searches = bare_searches("sg13g2_dfrbpq_1", SLEWS)
    found = searches.search_between(specs, (0.3, 0.3), {specs[0].name: 0.0})
    # 8 ps doubled four times reaches 128 ps; the wide step's reach 1 ns
    assert 400 * PS <= found["written_s"] <= 401 * PS
    assert max(x for _, _, x in calls) >= 400 * PS


def test_a_pulse_check_reaches_its_floor(kit_facts, monkeypatch):
    specs = only(specs_of(kit_facts, "sg13g2_dfrbpq_1"), "CLK", PULSE, RISE)
    boundary_trial(monkeypatch, lambda spec, x: x >= 50 * PS)
    searches = bare_searches("sg13g2_dfrbpq_1", SLEWS)
    floor = pulse_floor(0.1845 * NS)
    found = searches.search_between(specs, (0.1845,), {spec.name: floor + 140 * PS for spec in specs})
    assert found["written_s"] == pytest.approx(floor) and found["at_low_end"]
    assert found["runs"] <= 6 * len(specs)
