# Constraint pass rules on made-up waveforms, the bounded bisection and the grid seeds
import math
from pathlib import Path

import numpy as np
import pytest

from ipora.cells.constraints import (
    MAX_STEPS, RESOLUTION_S, ConstraintError, Label, Recording, Verdict, latch_setup_verdict, liberty_value,
    no_output_edge_verdict, output_edge_verdict, pulse_floor, search_offset, search_pulse_width,
    seed_from_neighbours, steps_needed,
)

VDD = 1.2
TIME = np.linspace(0.0, 4e-9, 4001)
FOLDER = Path("build/runs/sg13g2_dfrbpq_1/tt_1p20V_25C/setup_rising_D_rise_3_0_offset_517ps")
NS = 1e-9
PS = 1e-12


def wave(points, start: float):
    """A wave at start (a fraction of VDD) before the first point, linear between (time, fraction) points."""
    times = [0.0] + [t for t, _ in points]
    levels = [start] + [level for _, level in points]
    return np.interp(TIME, times, levels) * VDD


def edge(t50: float, rises: bool, ramp: float):
    low, high = (0.0, 1.0) if rises else (1.0, 0.0)
    return [(t50 - ramp / 2, low), (t50 + ramp / 2, high)]


def recording(**waves) -> Recording:
    return Recording(FOLDER, TIME, waves, VDD)


# flip-flop trial with an output edge: CLK at 1 ns, relaxed clock-to-Q 200 ps

RELAXED_TCQ = 200 * PS


def capture(tcq: float, rises: bool = True, extra=()):
    clock = wave(edge(1 * NS, True, 20 * PS), 0.0)
    old = 0.0 if rises else 1.0
    output = wave(edge(1 * NS + tcq, rises, 40 * PS) + list(extra), old)
    return recording(CLK=clock, Q=output)


def judge_capture(rec, rises=True):
    return output_edge_verdict(rec, clock="CLK", output="Q", output_rises=rises, relaxed_tcq_s=RELAXED_TCQ,
                               after_s=0.5 * NS, window_end_s=2 * NS)


@pytest.mark.parametrize("rises", [True, False], ids=["q_rise", "q_fall"])
@pytest.mark.parametrize("push_out, passed", [(0.09, True), (0.11, False), (-0.2, True)],
                         ids=["9_percent", "11_percent", "faster"])
def test_clock_to_q_push_out_limit(rises, push_out, passed):
    verdict = judge_capture(capture((1 + push_out) * RELAXED_TCQ, rises), rises)
    assert verdict.passed is passed, str(verdict)
    assert verdict.folder == FOLDER
    assert verdict.measured["delay_s"] == pytest.approx((1 + push_out) * RELAXED_TCQ, abs=0.01 * PS)
    if not passed:
        assert "push-out" in verdict.reason


@pytest.mark.parametrize("rises", [True, False], ids=["q_rise", "q_fall"])
@pytest.mark.parametrize("depth, passed", [(0.09, True), (0.11, False)], ids=["9_percent", "11_percent"])
def test_captured_state_must_stay_within_10_percent_of_its_rail(rises, depth, passed):
    level = 1 - depth if rises else depth
    rail = 1.0 if rises else 0.0
    dip = [(1.45 * NS, rail), (1.5 * NS, level), (1.55 * NS, rail)]
    verdict = judge_capture(capture(RELAXED_TCQ, rises, dip), rises)
    assert verdict.passed is passed, str(verdict)
    if not passed:
        assert "leaves its new state" in verdict.reason


def test_an_output_that_turns_back_before_reaching_its_rail_fails():
    # up to 70 percent, back down to 30, then up: a near-metastable capture
    clock = wave(edge(1 * NS, True, 20 * PS), 0.0)
    output = wave([(1.18 * NS, 0.0), (1.22 * NS, 0.7), (1.3 * NS, 0.3), (1.6 * NS, 1.0)], 0.0)
    verdict = judge_capture(recording(CLK=clock, Q=output))
    assert not verdict.passed
    assert "turns back through 50 percent" in verdict.reason


def test_an_output_that_never_moves_fails():
    clock = wave(edge(1 * NS, True, 20 * PS), 0.0)
    verdict = judge_capture(recording(CLK=clock, Q=wave([], 0.0)))
    assert not verdict.passed
    assert "Q does not rise" in verdict.reason


def test_an_output_short_of_its_rail_at_the_window_end_fails():
    clock = wave(edge(1 * NS, True, 20 * PS), 0.0)
    output = wave([(1.19 * NS, 0.0), (1.21 * NS, 0.6), (1.9 * NS, 0.85)], 0.0)
    verdict = judge_capture(recording(CLK=clock, Q=output))
    assert not verdict.passed
    assert "does not come within 10 percent" in verdict.reason


def test_the_clock_edge_is_the_first_after_the_trial_start():
    # a set-up clock edge at 0.3 ns before the trial's start is not timed
    clock = wave(edge(0.3 * NS, True, 20 * PS) + edge(0.4 * NS, False, 20 * PS) + edge(1 * NS, True, 20 * PS), 0.0)
    output = wave(edge(1 * NS + RELAXED_TCQ, True, 40 * PS), 0.0)
    verdict = judge_capture(recording(CLK=clock, Q=output))
    assert verdict.passed, str(verdict)
    assert verdict.measured["delay_s"] == pytest.approx(RELAXED_TCQ, abs=0.01 * PS)


# trial without an output edge: CLK at 1 ns, RESET_B released at 1.05 ns, window to 1.65 ns

def removal(q_level: int, bump=(), clock_first=True):
    clock_at, reset_at = (1.0 * NS, 1.05 * NS) if clock_first else (1.05 * NS, 1.0 * NS)
    return recording(CLK=wave(edge(clock_at, True, 20 * PS), 0.0), RESET_B=wave(edge(reset_at, True, 20 * PS), 0.0),
                     Q=wave(list(bump), float(q_level)))


def judge_removal(rec, q_level=0):
    return no_output_edge_verdict(rec, pin="RESET_B", pin_rises=True, clock="CLK", q="Q", q_level=q_level,
                                  relaxed_tcq_s=RELAXED_TCQ, after_s=0.5 * NS)


def bump(at: float, q_level: int, depth: float, width: float = 60 * PS):
    rail = float(q_level)
    peak = depth if q_level == 0 else 1 - depth
    return [(at - width / 2, rail), (at, peak), (at + width / 2, rail)]


@pytest.mark.parametrize("q_level", [0, 1], ids=["q_low", "q_high"])
def test_a_runt_inside_the_window_fails(q_level):
    verdict = judge_removal(removal(q_level, bump(1.3 * NS, q_level, 0.4)), q_level)
    assert not verdict.passed
    assert verdict.folder == FOLDER and str(FOLDER) in str(verdict)
    assert "more than 10 percent" in verdict.reason


@pytest.mark.parametrize("q_level", [0, 1], ids=["q_low", "q_high"])
@pytest.mark.parametrize("depth, passed", [(0.09, True), (0.11, False)], ids=["9_percent", "11_percent"])
def test_q_within_10_percent_of_its_rail(q_level, depth, passed):
    verdict = judge_removal(removal(q_level, bump(1.3 * NS, q_level, depth)), q_level)
    assert verdict.passed is passed, str(verdict)


@pytest.mark.parametrize("at, passed", [(1.62 * NS, False), (1.69 * NS, True)], ids=["inside", "after"])
def test_the_window_is_three_relaxed_delays_after_the_later_edge(at, passed):
    # window ends at 1.05 ns + 600 ps; the bump's rise starts 30 ps before its peak
    verdict = judge_removal(removal(0, bump(at, 0, 0.4)))
    assert verdict.passed is passed, str(verdict)
    assert verdict.measured["window_end_s"] == pytest.approx(1.65 * NS, abs=0.01 * PS)


def test_the_window_follows_the_later_edge_whichever_it_is():
    verdict = judge_removal(removal(0, bump(1.62 * NS, 0, 0.4), clock_first=False))
    assert not verdict.passed
    assert verdict.measured["window_start_s"] == pytest.approx(1.0 * NS, abs=0.01 * PS)


def test_q_level_outside_0_and_1_is_an_error():
    with pytest.raises(ConstraintError):
        judge_removal(removal(0), q_level=2)


# latch setup: D at 1 ns, relaxed D-to-Q 150 ps, GATE falls at 1.3 ns, window to 1.75 ns

RELAXED_DQ = 150 * PS


def latch(dq: float = RELAXED_DQ, after_q=()):
    return recording(D=wave(edge(1 * NS, True, 20 * PS), 0.0), GATE=wave(edge(1.3 * NS, False, 20 * PS), 1.0),
                     Q=wave(edge(1 * NS + dq, True, 40 * PS) + list(after_q), 0.0))


def judge_latch(rec):
    return latch_setup_verdict(rec, d="D", d_rises=True, gate="GATE", q="Q", q_rises=True, relaxed_dq_s=RELAXED_DQ,
                               after_s=0.5 * NS)


def test_q_that_follows_d_and_holds_passes():
    verdict = judge_latch(latch())
    assert verdict.passed, str(verdict)
    assert verdict.measured["window_end_s"] == pytest.approx(1.75 * NS, abs=0.01 * PS)


def test_q_that_follows_d_but_falls_back_after_gate_falls_fails():
    verdict = judge_latch(latch(after_q=[(1.45 * NS, 1.0), (1.5 * NS, 0.0)]))
    assert not verdict.passed
    assert verdict.measured["delay_s"] == pytest.approx(RELAXED_DQ, abs=0.01 * PS)
    assert "turns back" in verdict.reason


@pytest.mark.parametrize("change, passed", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)],
                         ids=["9_late", "11_late", "9_early", "11_early"])
def test_d_to_q_within_10_percent_of_relaxed(change, passed):
    verdict = judge_latch(latch((1 + change) * RELAXED_DQ))
    assert verdict.passed is passed, str(verdict)


def test_q_that_does_not_follow_d_fails():
    rec = recording(D=wave(edge(1 * NS, True, 20 * PS), 0.0), GATE=wave(edge(1.3 * NS, False, 20 * PS), 1.0),
                    Q=wave([], 0.0))
    verdict = judge_latch(rec)
    assert not verdict.passed
    assert "does not follow D" in verdict.reason


# missing and garbled measurements, on each rule's passing trial

RULES = {
    "output_edge": (lambda: capture(RELAXED_TCQ), judge_capture),
    "no_output_edge": (lambda: removal(0), judge_removal),
    "latch_setup": (latch, judge_latch),
}


def emptied(rec):
    return Recording(rec.folder, np.array([]), {pin: np.array([]) for pin in rec.waves}, rec.vdd)


def with_nan(rec):
    q = rec.waves["Q"].copy()
    q[1500] = math.nan
    return Recording(rec.folder, rec.time, {**rec.waves, "Q": q}, rec.vdd)


def not_increasing(rec):
    time = rec.time.copy()
    time[1200] = time[1199]
    return Recording(rec.folder, time, rec.waves, rec.vdd)


def cut_short(rec):
    keep = rec.time <= 1.6 * NS
    return Recording(rec.folder, rec.time[keep], {pin: v[keep] for pin, v in rec.waves.items()}, rec.vdd)


def without_q(rec):
    return Recording(rec.folder, rec.time, {pin: v for pin, v in rec.waves.items() if pin != "Q"}, rec.vdd)


def short_q(rec):
    return Recording(rec.folder, rec.time, {**rec.waves, "Q": rec.waves["Q"][:-1]}, rec.vdd)


def nan_vdd(rec):
    return Recording(rec.folder, rec.time, rec.waves, math.nan)


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("garble, words", [
    (emptied, "0 time points"), (with_nan, "not finite"), (not_increasing, "do not increase"),
    (cut_short, "past the recording's end"), (without_q, "no recorded wave for Q"),
    (short_q, "4000 points against 4001"), (nan_vdd, "VDD nan"),
], ids=["empty", "nan", "not_increasing", "window_beyond", "missing_q", "short_q", "nan_vdd"])
def test_a_garbled_measurement_fails_naming_its_folder(rule, garble, words):
    make, judge = RULES[rule]
    assert judge(make()).passed
    verdict = judge(garble(make()))
    assert verdict.passed is False
    assert verdict.folder == FOLDER
    assert str(verdict).startswith(f"{FOLDER}: fail: ")
    assert words in verdict.reason


def test_a_garbled_relaxed_delay_fails():
    verdict = output_edge_verdict(capture(RELAXED_TCQ), clock="CLK", output="Q", output_rises=True,
                                  relaxed_tcq_s=math.nan, after_s=0.5 * NS, window_end_s=2 * NS)
    assert not verdict.passed
    assert "relaxed clock-to-output delay nan" in verdict.reason


def test_a_verdict_cannot_be_truth_tested():
    with pytest.raises(TypeError):
        bool(judge_capture(capture(RELAXED_TCQ)))


# bisection on the offset

LABEL = Label("sg13g2_dfrbpq_1", "setup_rising", "D rise", (2.5074 * NS, 18.6 * PS))


def step_trial(boundary: float, larger_passes: bool = True):
    """A trial that passes on one side of boundary, the boundary itself included, and keeps its runs."""
    made = []

    def trial(x: float) -> Verdict:
        made.append(x)
        passed = x >= boundary if larger_passes else x <= boundary
        return Verdict(passed, Path(f"build/runs/trial_{len(made)}"), "made up")

    trial.made = made
    return trial


def check_written(result, trial, boundary, larger_passes=True):
    assert result.resolution_s <= RESOLUTION_S * (1 + 1e-9)
    assert result.steps <= MAX_STEPS
    assert result.runs == len(trial.made) == len(result.trials)
    if larger_passes:
        assert boundary <= result.value_s <= boundary + RESOLUTION_S * (1 + 1e-9)
    else:
        assert boundary - RESOLUTION_S * (1 + 1e-9) <= result.value_s <= boundary
    assert dict(result.trials)[result.value_s].passed


def test_a_known_step_is_found_within_1_ps():
    boundary = 517.3 * PS
    trial = step_trial(boundary)
    result = search_offset(trial, seed_s=400 * PS, step_s=64 * PS, larger_passes=True, label=LABEL)
    check_written(result, trial, boundary)
    # seed, one step, one doubling, then 64 ps halved six times
    assert (result.doublings, result.steps, result.runs) == (1, 6, 9)


@pytest.mark.parametrize("larger_passes", [True, False], ids=["pass_above", "pass_below"])
@pytest.mark.parametrize("seed_side", [-1, 1], ids=["seed_below", "seed_above"])
def test_the_written_value_is_the_passing_end(larger_passes, seed_side):
    boundary = -37.25 * PS
    trial = step_trial(boundary, larger_passes)
    result = search_offset(trial, seed_s=boundary + seed_side * 45 * PS, step_s=30 * PS,
                           larger_passes=larger_passes, label=LABEL)
    check_written(result, trial, boundary, larger_passes)


@pytest.mark.parametrize("larger_passes", [True, False], ids=["pass_above", "pass_below"])
def test_a_seed_that_does_not_bracket_is_doubled_four_times(larger_passes):
    # probes 10, 20, 40, 80 and 160 ps away from the seed
    sign = 1 if larger_passes else -1
    trial = step_trial(sign * 160 * PS, larger_passes)
    result = search_offset(trial, seed_s=0.0, step_s=10 * PS, larger_passes=larger_passes, label=LABEL)
    assert result.doublings == 4
    assert [round(x / PS, 6) for x in trial.made[:6]] == [sign * d for d in (0, 10, 20, 40, 80, 160)]
    check_written(result, trial, sign * 160 * PS, larger_passes)


def test_a_seed_still_unbracketed_after_four_doublings_fails_with_its_label():
    trial = step_trial(160.5 * PS)
    with pytest.raises(ConstraintError) as caught:
        search_offset(trial, seed_s=0.0, step_s=10 * PS, larger_passes=True, label=LABEL)
    message = str(caught.value)
    assert message.startswith("sg13g2_dfrbpq_1 setup_rising D rise at 2507.4 ps by 18.6 ps: no sign change")
    assert "after 4 doublings" in message
    # no fifth doubling was run
    assert len(trial.made) == 6 and max(trial.made) == pytest.approx(160 * PS)


def test_a_seed_on_the_passing_side_doubles_toward_the_failures():
    trial = step_trial(-130 * PS)
    result = search_offset(trial, seed_s=0.0, step_s=10 * PS, larger_passes=True, label=LABEL)
    assert result.doublings == 4
    check_written(result, trial, -130 * PS)


def test_a_bracket_of_2_to_the_14_ps_is_resolved_in_14_steps():
    trial = step_trial(5 * NS)
    result = search_offset(trial, seed_s=0.0, step_s=2 ** 14 * PS, larger_passes=True, label=LABEL)
    assert result.steps == 14
    check_written(result, trial, 5 * NS)


def test_a_step_15_levels_deep_fails_and_writes_nothing():
    trial = step_trial(5 * NS)
    with pytest.raises(ConstraintError) as caught:
        search_offset(trial, seed_s=0.0, step_s=2 ** 14 * PS * 1.001, larger_passes=True, label=LABEL)
    assert str(caught.value).startswith(str(LABEL))
    assert f"more than {MAX_STEPS} steps" in str(caught.value)
    # the bracket was too wide before any bisection step ran
    assert len(trial.made) == 2


def test_a_bracket_doubled_past_the_cap_fails():
    # probes 2.1, 4.2, 8.4, 16.8 and 33.6 ns: the bracket is 16.8 ns wide
    trial = step_trial(20 * NS)
    with pytest.raises(ConstraintError, match="more than 14 steps"):
        search_offset(trial, seed_s=0.0, step_s=2.1 * NS, larger_passes=True, label=LABEL)


@pytest.mark.parametrize("width, steps", [(2 ** 14 * PS, 14), (2 ** 14 * PS * 1.001, 15), (1 * PS, 0),
                                          (1.001 * PS, 1), (64 * PS, 6)])
def test_steps_needed(width, steps):
    assert steps_needed(width) == steps


@pytest.mark.parametrize("seed, step", [(math.nan, 10 * PS), (0.0, 0.0), (0.0, -1 * PS), (0.0, math.inf)])
def test_a_bad_seed_or_step_is_an_error(seed, step):
    with pytest.raises(ConstraintError, match=str(LABEL)):
        search_offset(step_trial(0.0), seed_s=seed, step_s=step, larger_passes=True, label=LABEL)


def test_a_trial_that_gives_no_verdict_is_an_error():
    with pytest.raises(ConstraintError, match="not a verdict"):
        search_offset(lambda x: x > 0, seed_s=0.0, step_s=10 * PS, larger_passes=True, label=LABEL)


def test_liberty_values_of_the_offset():
    assert liberty_value("setup", 517 * PS) == 517 * PS
    assert liberty_value("removal", 100.3 * PS) == -100.3 * PS
    with pytest.raises(ConstraintError):
        liberty_value("min_pulse_width", 1 * PS)


# minimum pulse width

PULSE_LABEL = Label("sg13g2_dfrbpq_1", "min_pulse_width", "CLK high", (516.36 * PS,))


def test_the_pulse_floor_is_its_full_ramp():
    assert pulse_floor(18.6 * PS) == pytest.approx(31 * PS)
    with pytest.raises(ConstraintError):
        pulse_floor(0.0)


def test_a_pulse_width_is_bisected_above_its_floor():
    trial = step_trial(1.0 * NS)
    result = search_pulse_width(trial, seed_s=0.9 * NS, step_s=50 * PS, slew_s=516.36 * PS, label=PULSE_LABEL)
    check_written(result, trial, 1.0 * NS)
    assert not result.at_low_end


def test_a_pulse_that_passes_at_its_floor_is_written_there():
    floor = pulse_floor(516.36 * PS)
    trial = step_trial(0.5 * NS)
    result = search_pulse_width(trial, seed_s=1.0 * NS, step_s=50 * PS, slew_s=516.36 * PS, label=PULSE_LABEL)
    assert result.at_low_end
    assert result.value_s == floor and result.resolution_s == 0.0
    assert min(trial.made) == floor
    # 1.0, 0.95 and 0.9 ns, then the floor of 860.6 ps in place of 0.8 ns
    assert result.runs == 4


def test_a_seed_below_the_floor_starts_at_the_floor():
    floor = pulse_floor(516.36 * PS)
    trial = step_trial(floor + 40.5 * PS)
    result = search_pulse_width(trial, seed_s=0.1 * NS, step_s=25 * PS, slew_s=516.36 * PS, label=PULSE_LABEL)
    assert trial.made[0] == floor
    assert min(trial.made) >= floor
    check_written(result, trial, floor + 40.5 * PS)


# seeds from measured neighbours, on the kit's CONSTRAINT_4x4 index in ns

INDEX = (0.0186, 0.51636, 1.263, 2.5074)


def setup(x1: float, x2: float) -> float:
    # bends along both axes and differs at every corner
    return 0.05 + 0.2 * x1 - 0.1 * x2 + 0.03 * x1 ** 2 - 0.02 * x2 ** 2 + 0.01 * x1 * x2


FULL = np.array([[setup(x1, x2) for x2 in INDEX] for x1 in INDEX])


def measured(*points):
    grid = np.full((4, 4), np.nan)
    for point in points:
        grid[point] = FULL[point]
    return grid


def line(x1, v1, x2, v2, x):
    return v1 + (v2 - v1) * (x - x1) / (x2 - x1)


def seed(grid, point, start=-1.0):
    return seed_from_neighbours(grid, point, start=start, index_1=INDEX, index_2=INDEX)


def test_the_grid_corners_all_differ():
    corners = {FULL[0, 0], FULL[0, 3], FULL[3, 0], FULL[3, 3]}
    assert len(corners) == 4


def test_extrapolation_along_index_1_at_the_last_interval():
    grid = measured((0, 1), (1, 1), (2, 1))
    expected = line(INDEX[1], FULL[1, 1], INDEX[2], FULL[2, 1], INDEX[3])
    assert seed(grid, (3, 1)) == pytest.approx(expected)
    assert expected != pytest.approx(line(INDEX[0], FULL[0, 1], INDEX[1], FULL[1, 1], INDEX[3]))


def test_extrapolation_along_index_2_at_the_last_interval():
    grid = measured((2, 0), (2, 1), (2, 2))
    expected = line(INDEX[1], FULL[2, 1], INDEX[2], FULL[2, 2], INDEX[3])
    assert seed(grid, (2, 3)) == pytest.approx(expected)
    # the same measured values read as a column would give another seed
    assert seed(grid.T, (3, 2)) == pytest.approx(expected)
    assert seed(grid.T, (3, 2)) != pytest.approx(seed(measured((0, 2), (1, 2), (2, 2)), (3, 2)))


def test_extrapolation_below_the_first_measured_point():
    grid = measured((1, 3), (2, 3), (3, 3))
    expected = line(INDEX[1], FULL[1, 3], INDEX[2], FULL[2, 3], INDEX[0])
    assert seed(grid, (0, 3)) == pytest.approx(expected)


def test_neighbours_on_both_sides_interpolate():
    grid = measured((0, 2), (2, 2), (3, 2))
    expected = line(INDEX[0], FULL[0, 2], INDEX[2], FULL[2, 2], INDEX[1])
    assert seed(grid, (1, 2)) == pytest.approx(expected)


def test_the_nearer_pair_of_the_two_lines_wins():
    # the column's pair lies 1.24 and 2.49 ns away, the row's 1.24 and 1.99 ns
    grid = measured((0, 3), (2, 3), (3, 1), (3, 2))
    expected = line(INDEX[1], FULL[3, 1], INDEX[2], FULL[3, 2], INDEX[3])
    assert seed(grid, (3, 3)) == pytest.approx(expected)


def test_the_lines_are_ranked_by_the_product_of_distances():
    # the column's pair lies 1.24 and 1.24 ns away, the row's 0.75 and 1.99 ns: the row's product
    # is the smaller, its sum the larger
    grid = measured((0, 1), (3, 1), (2, 2), (2, 3))
    expected = line(INDEX[2], FULL[2, 2], INDEX[3], FULL[2, 3], INDEX[1])
    assert seed(grid, (2, 1)) == pytest.approx(expected)
    assert expected != pytest.approx(line(INDEX[0], FULL[0, 1], INDEX[3], FULL[3, 1], INDEX[2]))


def test_a_tie_between_the_lines_goes_to_index_1():
    grid = measured((1, 3), (2, 3), (3, 1), (3, 2))
    expected = line(INDEX[1], FULL[1, 3], INDEX[2], FULL[2, 3], INDEX[3])
    assert seed(grid, (3, 3)) == pytest.approx(expected)


def test_one_neighbour_gives_its_value():
    assert seed(measured((3, 0)), (3, 3)) == FULL[3, 0]
    # of two single neighbours the nearer in slew
    assert seed(measured((1, 3), (3, 0)), (3, 3)) == FULL[1, 3]


def test_no_neighbour_on_the_lines_gives_the_start():
    assert seed(measured((0, 0)), (3, 3), start=0.517) == 0.517
    assert seed(np.full((4, 4), np.nan), (0, 0), start=0.1) == 0.1


def test_a_measured_point_gives_its_own_value():
    assert seed(FULL, (3, 0)) == FULL[3, 0]


def test_a_one_dimensional_grid():
    values = [0.111847, 0.852051, np.nan, np.nan]
    expected = line(INDEX[0], 0.111847, INDEX[1], 0.852051, INDEX[2])
    assert seed_from_neighbours(values, 2, start=0.0, index_1=INDEX) == pytest.approx(expected)


@pytest.mark.parametrize("grid, point, start", [
    (np.full((4, 3), np.nan), (0, 0), 0.0),
    (np.full((4, 4), np.nan), (4, 0), 0.0),
    (np.full((4, 4), np.nan), (0,), 0.0),
    (measured((0, 0)) + np.where(np.eye(4) > 0, np.inf, 0.0), (1, 0), 0.0),
    (np.full((4, 4), np.nan), (0, 0), math.nan),
], ids=["shape", "off_grid", "short_point", "infinite", "start_nan"])
def test_bad_seed_inputs_are_errors(grid, point, start):
    with pytest.raises(ConstraintError):
        seed_from_neighbours(grid, point, start=start, index_1=INDEX, index_2=INDEX)
