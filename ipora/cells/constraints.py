"""Pass rules, bisection and seeds for setup, hold, recovery, removal and minimum pulse width.

A trial is one recorded waveform judged by the rule of its group: a flip-flop trial with an output
edge by its clock-to-output push-out and the new state held, a trial without one by Q held at its
rail, the latch's setup by its D-to-Q and the level held after GATE falls. A search brackets the
boundary from a seed, doubling its step a bounded number of times, and bisects the bracket to 1 ps
under a cap of 14 steps; the value written is the passing end, and every shortfall is an error.
"""

from __future__ import annotations

import math
from collections.abc import Callable, Mapping
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import numpy as np

DELAY_FRACTION = 0.5
PUSH_OUT = 0.10
RAIL_FRACTION = 0.10
HOLD_DELAYS = 3
RESOLUTION_S = 1.0e-12
MAX_STEPS = 14
MAX_DOUBLINGS = 4
# the kit's 20 to 80 percent slew spans 0.6 of the full ramp
SLEW_SPAN = 0.6
# Brackets halved in seconds carry float rounding of a few parts in 1e16, so a bracket of
# exactly 2**14 ps must count as resolved after 14 steps; the same slack keeps a level met
# exactly at an interpolated time inside the rail band.
_SLACK = 1.0e-9

# An offset is the constrained pin's lead on the clock, t_clock - t_pin at the 50 percent points,
# so setup and recovery pass at larger offsets and hold and removal at smaller ones.
LARGER_OFFSET_PASSES = {"setup": True, "recovery": True, "hold": False, "removal": False}


class ConstraintError(RuntimeError):
    pass


class NoSignChange(ConstraintError):
    """A search whose trials all gave one verdict from its seed to its last doubling."""


def liberty_value(group: str, offset_s: float) -> float:
    """The offset as Liberty writes the group's value: the lead for setup and recovery, the lag
    of the constrained pin after the clock for hold and removal."""
    if group not in LARGER_OFFSET_PASSES:
        raise ConstraintError(f"no offset convention for group {group!r}; the groups are "
                              f"{', '.join(LARGER_OFFSET_PASSES)}")
    return offset_s if LARGER_OFFSET_PASSES[group] else -offset_s


# measured tables

CONSTRAINT_GROUPS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling",
                     "hold_falling", "min_pulse_width")
QUANTITIES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True, eq=False)
class ConstraintTable:
    """One measured constraint table as Liberty writes it, in ns: index_1 the constrained pin's
    slew, index_2 the related pin's, none for a pulse width over the pin's own slew. Beside each
    value stand its search's runs, its last bracket and its runs' CPU time."""

    pin: str
    related: str
    timing_type: str
    quantity: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    values: np.ndarray
    runs: np.ndarray
    resolution_ns: np.ndarray
    cpu_s: np.ndarray

    def __post_init__(self):
        if self.timing_type not in CONSTRAINT_GROUPS:
            raise ConstraintError(f"{self.pin}: timing_type {self.timing_type!r} is not one of "
                                  f"{', '.join(CONSTRAINT_GROUPS)}")
        if self.quantity not in QUANTITIES:
            raise ConstraintError(f"{self.pin} {self.timing_type}: {self.quantity!r} is not one of "
                                  f"{', '.join(QUANTITIES)}")
        pulse = self.timing_type == "min_pulse_width"
        if pulse != (self.index_2 is None):
            raise ConstraintError(f"{self.pin} {self.timing_type}: a pulse width has one index, every other "
                                  f"constraint two")
        axes = (self.index_1,) if pulse else (self.index_1, self.index_2)
        for axis in axes:
            if not axis or not all(math.isfinite(x) and x > 0 for x in axis) or any(
                    b <= a for a, b in zip(axis, axis[1:])):
                raise ConstraintError(f"{self.pin} {self.timing_type}: index {list(axis)} is not a positive, "
                                      f"strictly increasing slew index")
        shape = tuple(len(axis) for axis in axes)
        for name in ("values", "runs", "resolution_ns", "cpu_s"):
            array = np.asarray(getattr(self, name), dtype=float)
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise ConstraintError(f"{self.pin} {self.timing_type} {self.quantity}: {name} must be {shape} "
                                      f"finite numbers")
            object.__setattr__(self, name, array)

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.pin, self.related, self.timing_type, self.quantity)


# recordings and verdicts

@dataclass(frozen=True)
class Recording:
    """Node voltages of one run against its time points, as read from its folder."""

    folder: Path
    time: np.ndarray
    waves: Mapping[str, np.ndarray]
    vdd: float


@dataclass(frozen=True)
class Verdict:
    passed: bool
    folder: Path
    reason: str
    measured: Mapping[str, float] = field(default_factory=dict)

    def __bool__(self):
        # Truth-testing raises, so that `if verdict:` cannot pass every trial.
        raise TypeError("read a verdict through its passed field")

    def __str__(self) -> str:
        return f"{self.folder}: {'pass' if self.passed else 'fail'}: {self.reason}"


def _fail(recording: Recording, reason: str, measured=None) -> Verdict:
    return Verdict(False, recording.folder, reason, dict(measured or {}))


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.6g} ps"


def _sense(rises: bool) -> str:
    return "rise" if rises else "fall"


def _garbled(recording: Recording, pins, relaxed_s: float, relaxed_name: str, after_s: float) -> str | None:
    """Why a recording or a value given with it cannot be judged, or None."""
    try:
        time = np.asarray(recording.time, dtype=float)
    except (TypeError, ValueError):
        return "the recording's times are not numbers"
    if time.ndim != 1 or time.size < 2:
        return f"the recording holds {time.size} time points"
    if not np.all(np.isfinite(time)):
        return "the recording's times are not all finite"
    steps = np.diff(time)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0)) + 1
        return f"the recording's times do not increase at point {k} ({time[k]:.6g} s)"
    if not (isinstance(recording.vdd, Real) and math.isfinite(recording.vdd) and recording.vdd > 0):
        return f"VDD {recording.vdd!r} V is not a positive number"
    for pin in pins:
        if pin not in recording.waves:
            return f"no recorded wave for {pin}"
        try:
            wave = np.asarray(recording.waves[pin], dtype=float)
        except (TypeError, ValueError):
            return f"{pin} holds values that are not numbers"
        if wave.shape != time.shape:
            return f"{pin} holds {wave.size} points against {time.size} time points"
        if not np.all(np.isfinite(wave)):
            return f"{pin} holds values that are not finite"
    if not (isinstance(relaxed_s, Real) and math.isfinite(relaxed_s) and relaxed_s > 0):
        return f"the {relaxed_name} {relaxed_s!r} s is not a positive number"
    if not (isinstance(after_s, Real) and math.isfinite(after_s) and time[0] <= after_s < time[-1]):
        return f"the trial's start at {after_s!r} s lies outside the recording, {time[0]:.6g} s to {time[-1]:.6g} s"
    return None


def _beyond(recording: Recording, end_s: float) -> str | None:
    last = float(recording.time[-1])
    if not math.isfinite(end_s) or end_s > last:
        return f"the window ends at {end_s:.6g} s, past the recording's end at {last:.6g} s"
    return None


# waveform reading

def _span(time, voltage, start: float, end: float):
    """The samples inside (start, end) with the interpolated values at both ends."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, voltage)], voltage[inside], [np.interp(end, time, voltage)]))
    return t, v


def _crossing(time, voltage, level: float, rises: bool, start: float, end: float) -> float | None:
    """First time in [start, end] at which the wave passes level in the given sense."""
    if end <= start:
        return None
    t, v = _span(time, voltage, start, end)
    if rises:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not hits.size:
        return None
    k = int(hits[0])
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def _leaves(time, voltage, rail: float, margin: float, start: float, end: float) -> tuple[float, float] | None:
    """(time, voltage) of the first point in [start, end] further than margin from the rail."""
    t, v = _span(time, voltage, start, end)
    outside = np.nonzero(np.abs(v - rail) > margin * (1 + _SLACK))[0]
    if not outside.size:
        return None
    k = int(outside[0])
    return float(t[k]), float(v[k])


def _new_state(recording: Recording, pin: str, rises: bool, edge_s: float, end_s: float) -> str | None:
    """Why the pin, past its 50 percent point at edge_s, does not reach and hold its new rail to end_s."""
    time, vdd = np.asarray(recording.time, dtype=float), float(recording.vdd)
    wave = np.asarray(recording.waves[pin], dtype=float)
    margin = RAIL_FRACTION * vdd
    rail = vdd if rises else 0.0

    back = _crossing(time, wave, DELAY_FRACTION * vdd, not rises, edge_s, end_s)
    if back is not None:
        return f"{pin} turns back through 50 percent at {back:.6g} s"

    reached = _crossing(time, wave, rail - margin if rises else rail + margin, rises, edge_s, end_s)
    if reached is None:
        return f"{pin} does not come within 10 percent of {rail:g} V by the window's end at {end_s:.6g} s"

    left = _leaves(time, wave, rail, margin, reached, end_s)
    if left is not None:
        return f"{pin} leaves its new state at {left[0]:.6g} s, at {left[1]:.4g} V against the {rail:g} V rail"
    return None


def edge_delay(recording: Recording, *, start: str, start_rises: bool, end: str, end_rises: bool,
               after_s: float) -> float:
    """The time from start's first 50 percent crossing after after_s to end's first one after it,
    as a relaxed run gives it; a wave that does not cross fails naming the run folder."""
    problem = _garbled(recording, (start, end), 1.0, "delay", after_s)
    if problem is not None:
        raise ConstraintError(f"{recording.folder}: {problem}")
    time, vdd = np.asarray(recording.time, dtype=float), float(recording.vdd)
    half, last = DELAY_FRACTION * vdd, float(time[-1])
    t_start = _crossing(time, np.asarray(recording.waves[start], dtype=float), half, start_rises, after_s, last)
    if t_start is None:
        raise ConstraintError(f"{recording.folder}: {start} does not {_sense(start_rises)} through 50 percent "
                              f"after {after_s:.6g} s")
    t_end = _crossing(time, np.asarray(recording.waves[end], dtype=float), half, end_rises, t_start, last)
    if t_end is None:
        raise ConstraintError(f"{recording.folder}: {end} does not {_sense(end_rises)} after {start} at "
                              f"{t_start:.6g} s")
    return t_end - t_start


# pass rules

def output_edge_verdict(recording: Recording, *, clock: str, output: str, output_rises: bool,
                        relaxed_tcq_s: float, after_s: float, window_end_s: float,
                        clock_rises: bool = True) -> Verdict:
    """A trial whose output must switch (setup, hold where Q switches, recovery). It passes if the
    first clock edge after after_s moves the output through 50 percent within the push-out of the
    relaxed clock-to-output delay, and the output then reaches and holds within 10 percent of its
    new rail to window_end_s without turning back."""
    problem = _garbled(recording, (clock, output), relaxed_tcq_s, "relaxed clock-to-output delay", after_s)
    if problem is None:
        problem = _beyond(recording, window_end_s)
    if problem is not None:
        return _fail(recording, problem)

    time, vdd = np.asarray(recording.time, dtype=float), float(recording.vdd)
    half = DELAY_FRACTION * vdd
    t_clock = _crossing(time, np.asarray(recording.waves[clock], dtype=float), half, clock_rises, after_s, window_end_s)
    if t_clock is None:
        return _fail(recording, f"{clock} does not {_sense(clock_rises)} through 50 percent "
                                f"between {after_s:.6g} s and {window_end_s:.6g} s")
    t_output = _crossing(time, np.asarray(recording.waves[output], dtype=float), half, output_rises,
                         t_clock, window_end_s)
    if t_output is None:
        return _fail(recording, f"{output} does not {_sense(output_rises)} after {clock} at {t_clock:.6g} s "
                                f"by the window's end at {window_end_s:.6g} s")

    delay = t_output - t_clock
    limit = (1 + PUSH_OUT) * relaxed_tcq_s
    measured = {"delay_s": delay, "limit_s": limit, "relaxed_s": relaxed_tcq_s}
    if delay > limit:
        return _fail(recording, f"{clock} to {output} is {_ps(delay)}, past the push-out limit {_ps(limit)} "
                                f"of the relaxed {_ps(relaxed_tcq_s)}", measured)

    problem = _new_state(recording, output, output_rises, t_output, window_end_s)
    if problem is not None:
        return _fail(recording, problem, measured)
    return Verdict(True, recording.folder, f"{clock} to {output} is {_ps(delay)} within {_ps(limit)}, and "
                                           f"{output} holds its new state to {window_end_s:.6g} s", measured)


def no_output_edge_verdict(recording: Recording, *, pin: str, pin_rises: bool, clock: str, q: str, q_level: int,
                           relaxed_tcq_s: float, after_s: float, clock_rises: bool = True) -> Verdict:
    """A trial in which Q must not switch (removal, hold where Q keeps its state). It passes if Q
    stays within 10 percent of its rail from the earlier of the pin's and the clock's first edges
    after after_s through three relaxed clock-to-Q delays after the later one."""
    if q_level not in (0, 1):
        raise ConstraintError(f"q_level must be 0 or 1, not {q_level!r}")
    problem = _garbled(recording, (pin, clock, q), relaxed_tcq_s, "relaxed clock-to-Q delay", after_s)
    if problem is not None:
        return _fail(recording, problem)

    time, vdd = np.asarray(recording.time, dtype=float), float(recording.vdd)
    half = DELAY_FRACTION * vdd
    last = float(time[-1])
    edges = {}
    for name, rises in ((pin, pin_rises), (clock, clock_rises)):
        edges[name] = _crossing(time, np.asarray(recording.waves[name], dtype=float), half, rises, after_s, last)
        if edges[name] is None:
            return _fail(recording, f"{name} does not {_sense(rises)} through 50 percent after {after_s:.6g} s")

    earlier, later = sorted(edges.values())
    end = later + HOLD_DELAYS * relaxed_tcq_s
    measured = {"window_start_s": earlier, "window_end_s": end, "relaxed_s": relaxed_tcq_s}
    problem = _beyond(recording, end)
    if problem is not None:
        return _fail(recording, problem, measured)

    rail = q_level * vdd
    left = _leaves(time, np.asarray(recording.waves[q], dtype=float), rail, RAIL_FRACTION * vdd, earlier, end)
    if left is not None:
        return _fail(recording, f"{q} reaches {left[1]:.4g} V at {left[0]:.6g} s, more than 10 percent from "
                                f"its {rail:g} V rail inside the window {earlier:.6g} s to {end:.6g} s", measured)
    return Verdict(True, recording.folder, f"{q} stays within 10 percent of {rail:g} V from {earlier:.6g} s "
                                           f"to {end:.6g} s", measured)


def latch_setup_verdict(recording: Recording, *, d: str, d_rises: bool, gate: str, q: str, q_rises: bool,
                        relaxed_dq_s: float, after_s: float, gate_rises: bool = False) -> Verdict:
    """The latch's setup trial, timed from the D edge because Q follows D while GATE is open. It
    passes if D-to-Q stays within 10 percent of its relaxed value, either way, and Q reaches and
    holds its new level to three relaxed D-to-Q delays after GATE closes."""
    problem = _garbled(recording, (d, gate, q), relaxed_dq_s, "relaxed D-to-Q delay", after_s)
    if problem is not None:
        return _fail(recording, problem)

    time, vdd = np.asarray(recording.time, dtype=float), float(recording.vdd)
    half = DELAY_FRACTION * vdd
    last = float(time[-1])
    t_d = _crossing(time, np.asarray(recording.waves[d], dtype=float), half, d_rises, after_s, last)
    if t_d is None:
        return _fail(recording, f"{d} does not {_sense(d_rises)} through 50 percent after {after_s:.6g} s")
    t_gate = _crossing(time, np.asarray(recording.waves[gate], dtype=float), half, gate_rises, after_s, last)
    if t_gate is None:
        return _fail(recording, f"{gate} does not {_sense(gate_rises)} through 50 percent after {after_s:.6g} s")

    end = t_gate + HOLD_DELAYS * relaxed_dq_s
    problem = _beyond(recording, end)
    if problem is not None:
        return _fail(recording, problem)
    t_q = _crossing(time, np.asarray(recording.waves[q], dtype=float), half, q_rises, t_d, end)
    if t_q is None:
        return _fail(recording, f"{q} does not follow {d} by the window's end at {end:.6g} s")

    delay = t_q - t_d
    measured = {"delay_s": delay, "relaxed_s": relaxed_dq_s, "window_end_s": end}
    if abs(delay - relaxed_dq_s) > PUSH_OUT * relaxed_dq_s * (1 + _SLACK):
        return _fail(recording, f"{d} to {q} is {_ps(delay)}, more than 10 percent from the relaxed "
                                f"{_ps(relaxed_dq_s)}", measured)

    problem = _new_state(recording, q, q_rises, t_q, end)
    if problem is not None:
        return _fail(recording, problem, measured)
    return Verdict(True, recording.folder, f"{d} to {q} is {_ps(delay)} against the relaxed {_ps(relaxed_dq_s)}, "
                                           f"and {q} holds to {end:.6g} s after {gate} closes", measured)


# the search

@dataclass(frozen=True)
class Label:
    """What a search measures, for its errors: the grid point is its slews in seconds, index_1 first."""

    cell: str
    group: str
    edge: str
    point: tuple[float, ...]

    def __str__(self) -> str:
        slews = " by ".join(_ps(slew) for slew in self.point)
        return f"{self.cell} {self.group} {self.edge} at {slews}"


@dataclass(frozen=True)
class SearchResult:
    # the passing end of the last bracket, and that bracket's width
    value_s: float
    resolution_s: float
    # (offset or width, verdict) of every run, in the order they were made
    trials: tuple[tuple[float, Verdict], ...]
    doublings: int
    steps: int
    # the pulse passed at its own full ramp, below which no full-swing pulse exists
    at_low_end: bool = False

    @property
    def runs(self) -> int:
        return len(self.trials)


def _resolved(width: float) -> bool:
    return width <= RESOLUTION_S * (1 + _SLACK)


def steps_needed(width_s: float) -> int:
    """Bisection steps that bring a bracket of width_s to 1 ps, counted up to one past the cap."""
    steps = 0
    while not _resolved(width_s) and steps <= MAX_STEPS:
        width_s /= 2
        steps += 1
    return steps


def _search(trial: Callable[[float], Verdict], seed: float, step: float, larger_passes: bool, label: Label,
            low_end: float | None) -> SearchResult:
    for name, value in (("seed", seed), ("step", step)):
        if not isinstance(value, Real) or not math.isfinite(value):
            raise ConstraintError(f"{label}: {name} {value!r} is not a finite number")
    if step <= 0:
        raise ConstraintError(f"{label}: step {_ps(step)} must be positive")
    if low_end is not None:
        seed = max(seed, low_end)

    trials: list[tuple[float, Verdict]] = []

    def run(x: float) -> bool:
        verdict = trial(x)
        if not isinstance(verdict, Verdict):
            raise ConstraintError(f"{label}: the trial at {_ps(x)} gave {verdict!r}, not a verdict")
        trials.append((x, verdict))
        return verdict.passed

    # bracket from the seed
    seed_passes = run(seed)
    # a passing seed looks for a failure on its far side, a failing one for a pass
    toward = -1 if seed_passes == larger_passes else 1
    near = seed
    distance = step
    bracket = None
    doublings = 0
    for doublings in range(MAX_DOUBLINGS + 1):
        probe = seed + toward * distance
        if low_end is not None and probe <= low_end:
            probe = low_end
        if probe == near:
            break
        if run(probe) != seed_passes:
            bracket = (near, probe)
            break
        near = probe
        distance *= 2

    if bracket is None:
        if low_end is not None and near == low_end and seed_passes:
            return SearchResult(low_end, 0.0, tuple(trials), doublings, 0, at_low_end=True)
        verdict = "passed" if seed_passes else "failed"
        raise NoSignChange(f"{label}: no sign change from {_ps(seed)} to {_ps(near)} after {doublings} "
                              f"doublings; all {len(trials)} trials {verdict}, the last in {trials[-1][1].folder}")

    # bisection to 1 ps
    passing, failing = bracket if seed_passes else bracket[::-1]
    needed = steps_needed(abs(failing - passing))
    if needed > MAX_STEPS:
        raise ConstraintError(f"{label}: the bracket {_ps(passing)} to {_ps(failing)} needs more than {MAX_STEPS} "
                              f"steps to reach {_ps(RESOLUTION_S)}; nothing is written for it")
    for _ in range(needed):
        middle = 0.5 * (passing + failing)
        if run(middle):
            passing = middle
        else:
            failing = middle
    if not _resolved(abs(failing - passing)):
        raise ConstraintError(f"{label}: the bracket {_ps(passing)} to {_ps(failing)} is still open after "
                              f"{needed} steps")
    return SearchResult(passing, abs(failing - passing), tuple(trials), doublings, needed)


def search_offset(trial: Callable[[float], Verdict], *, seed_s: float, step_s: float, larger_passes: bool,
                  label: Label) -> SearchResult:
    """Bisection on the offset of a constrained pin's edge against its clock. larger_passes says
    which side of the boundary passes (LARGER_OFFSET_PASSES holds it per group). The seed and a
    point step_s away toward the boundary open the search; the step doubles up to four times until
    the verdict changes, and the bracket is then halved to 1 ps in at most 14 steps. An error raised
    by the trial ends the search."""
    return _search(trial, seed_s, step_s, larger_passes, label, None)


def pulse_floor(slew_s: float) -> float:
    """The shortest full-swing pulse at a 20 to 80 percent slew: its own full ramp."""
    if not (math.isfinite(slew_s) and slew_s > 0):
        raise ConstraintError(f"slew {slew_s!r} s is not a positive number")
    return slew_s / SLEW_SPAN


def search_pulse_width(trial: Callable[[float], Verdict], *, seed_s: float, step_s: float, slew_s: float,
                       label: Label) -> SearchResult:
    """The same search on a pulse's width at 50 percent, which passes when wider. No width below
    the pulse's full ramp is run; a pulse that passes there is written at it, with at_low_end set."""
    return _search(trial, seed_s, step_s, True, label, pulse_floor(slew_s))


# seeds

def seed_from_neighbours(grid_values, point, *, start: float, index_1, index_2=None) -> float:
    """A seed for one grid point from the measured values around it, NaN where not yet measured.

    The measured points on the point's own row and column are candidates. On each line the two
    nearest in slew give a straight line through them; of the two lines the one with the smaller
    product of distances wins, that of index_1 on a tie. A point with a single neighbour takes
    its value, one with none the start. A one-dimensional grid takes index_1 only."""
    values = np.asarray(grid_values, dtype=float)
    axes = [np.asarray(index_1, dtype=float)] + ([] if index_2 is None else [np.asarray(index_2, dtype=float)])
    point = tuple(int(k) for k in np.atleast_1d(point))
    if values.shape != tuple(len(axis) for axis in axes):
        raise ConstraintError(f"grid values have shape {values.shape}, the index gives "
                              f"{tuple(len(axis) for axis in axes)}")
    for axis in axes:
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise ConstraintError(f"index {list(axis)} must be finite and strictly increasing")
    if np.any(np.isinf(values)):
        raise ConstraintError("grid values must be measured values or NaN, not infinite")
    if len(point) != values.ndim or any(not 0 <= k < n for k, n in zip(point, values.shape)):
        raise ConstraintError(f"point {point} lies off the {values.shape} grid")
    if not math.isfinite(start):
        raise ConstraintError(f"starting guess {start!r} is not finite")
    if np.isfinite(values[point]):
        return float(values[point])

    # the nearest measured neighbours on each line through the point
    lines = []
    for axis_number, axis in enumerate(axes):
        target = axis[point[axis_number]]
        found = []
        for k in range(len(axis)):
            at = list(point)
            at[axis_number] = k
            if k != point[axis_number] and np.isfinite(values[tuple(at)]):
                found.append((abs(axis[k] - target), axis[k], float(values[tuple(at)])))
        found.sort(key=lambda entry: entry[0])
        lines.append((target, found[:2]))

    pairs = [(near[0][0] * near[1][0], target, near) for target, near in lines if len(near) == 2]
    if pairs:
        _, target, ((_, x1, v1), (_, x2, v2)) = min(pairs, key=lambda entry: entry[0])
        return v1 + (v2 - v1) * (target - x1) / (x2 - x1)

    singles = [near[0] for _, near in lines if near]
    if singles:
        return min(singles, key=lambda entry: entry[0])[2]
    return float(start)
