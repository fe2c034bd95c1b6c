"""Setup, hold, recovery, removal and minimum pulse width of one cell at one corner, in ngspice.

Every table is searched point by point with the bisection of ipora.cells.constraints. A trial
brings the cell to a known state with fast edges, then drives the constrained pin's edge at an
offset from its clock's edge (or a pulse of a given width), records the pins and the judged
output, and is judged by its group's pass rule against a relaxed run's delay. Each trial has its
own run folder, whose verdict a later run of the same deck reuses, so a stopped run resumes.
"""

from __future__ import annotations

import json
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ipora.cells import arcs, logic
from ipora.cells.constraint_plan import (PAIR_STEP_S, PLANNED, PULSE, RISE, START_OFFSET_S, WIDE_STEP_S, has_pair,
                                         measuring_order)
from ipora.cells.constraints import (HOLD_DELAYS, LARGER_OFFSET_PASSES, ConstraintError, ConstraintTable, Label,
                                     NoSignChange, Recording, Verdict, edge_delay, latch_setup_verdict, liberty_value,
                                     no_output_edge_verdict, output_edge_verdict, pulse_floor, search_offset,
                                     search_pulse_width, seed_from_neighbours)
from ipora.cells.table import ARC_PCT, ARC_PS, CHECK_SHARE, Table, line_checks, predicted_checks, within_bound
from ipora.run import spice

NS = 1.0e-9
PS = 1.0e-12
# gap after each edge that sets up the trial's state, and quiet time before the trial's first ramp
PRELUDE_GAP_S = 1.0e-9
LEAD_S = 0.1e-9
TAIL_S = 0.2e-9
# no trial of the grid's slews and offsets needs more; a longer one is a fault in its making
LONGEST_TRIAL_S = 200e-9
# a relaxed run puts the constrained edge this far clear of its clock's ramp, or widens the pulse
# by this much, and records this long after its last edge
RELAXED_CLEAR_S = 2.0e-9
RELAXED_WINDOW_S = 3.0e-9
# the first step of a search between grid points, seeded by interpolation
CHECK_STEP_S = 8 * PS
REFINEMENT_ROUNDS = 3
WAVE_FILE = "trial.txt"
VERDICT_FILE = "verdict.json"


# the trials of each kind of cell

@dataclass(frozen=True)
class TrialSpec:
    """How one table's trials are run and judged.

    An offset table drives pin to pin_level and related to clock_level, offset being the
    related edge's 50 percent time less the pin's; a pulse table drives pin to pin_level and back.
    rule is output (the judged output switches to output_level), quiet (it holds output_level)
    or latch (the latch's setup, timed from the D edge). The output rule times its output from
    trigger: the related edge, or the pulse's first or last edge. A quiet table is held to the
    relaxed delay of its partner's table."""

    pin: str
    related: str
    timing_type: str
    quantity: str
    rule: str
    output: str
    output_level: int
    start: dict
    prelude: tuple
    pin_level: int
    clock_level: int = 1
    trigger: str = "related"
    window: str = "after"
    partner: str | None = None
    side: str = ""

    @property
    def pulse(self) -> bool:
        return self.timing_type == PULSE

    @property
    def group(self) -> str:
        return PULSE if self.pulse else self.timing_type.split("_")[0]

    @property
    def larger_passes(self) -> bool:
        return True if self.pulse else LARGER_OFFSET_PASSES[self.group]

    @property
    def table(self) -> tuple[str, str, str, str]:
        return (self.pin, self.related, self.timing_type, self.quantity)

    @property
    def name(self) -> str:
        return "_".join(self.table[:1] + self.table[2:]) + (f"_{self.side}" if self.side else "")

    @property
    def edge(self) -> str:
        if self.pulse:
            return f"{self.pin} {'high' if self.pin_level else 'low'}"
        return f"{self.pin} {'rise' if self.pin_level else 'fall'}"


def _side_tag(levels: dict) -> str:
    return "".join(f"{pin.lower()}{level}" for pin, level in levels.items())


def _fewest_ones(p: arcs.FlopPins, value: int) -> dict:
    """The data levels with the fewest pins high whose next state is value."""
    found = [a for a in logic.assignments(p.data) if logic.evaluate(p.next_state, a) == value]
    if not found:
        raise ConstraintError(f"no data levels give a next state of {value} in {p.next_state!r}")
    return min(found, key=lambda a: sum(a.values()))


def _data_sides(p: arcs.FlopPins, pin: str, level: int) -> list[dict]:
    """The levels of the other data pins under which pin decides the next state, with every pin that
    then does not matter held low."""
    others = [name for name in p.data if name != pin]
    sides = []
    for side in logic.assignments(others):
        with_new, with_old = side | {pin: level}, side | {pin: 1 - level}
        if logic.evaluate(p.next_state, with_new) == logic.evaluate(p.next_state, with_old):
            continue
        matters = set()
        for name in others:
            for levels in (with_new, with_old):
                if logic.evaluate(p.next_state, levels | {name: 1 - levels[name]}) != logic.evaluate(p.next_state,
                                                                                                     levels):
                    matters.add(name)
        if all(side[name] == 0 for name in others if name not in matters):
            sides.append(side)
    if not sides:
        raise ConstraintError(f"{pin} never decides the next state {p.next_state!r}")
    return sides


def _levels_changing(start: dict, target: dict) -> list[tuple[str, int]]:
    return [(pin, level) for pin, level in target.items() if start[pin] != level]


def flop_specs(cell, pin: str, timing_type: str, quantity: str) -> list[TrialSpec]:
    p = arcs.flop_pins(cell)
    q = p.true_outputs[0]
    clock, clear, preset = p.clock, p.clear, p.preset
    base = {clear: 0, clock: 0} | ({preset: 1} if preset else {})
    level = 1 if quantity == RISE else 0
    group = PULSE if timing_type == PULSE else timing_type.split("_")[0]

    if pin in p.data and group in ("setup", "hold"):
        specs = []
        sides = _data_sides(p, pin, level)
        for side in sides:
            new_q = logic.evaluate(p.next_state, side | {pin: level})
            old_q = 1 - new_q
            tag = _side_tag(side) if len(sides) > 1 else ""
            if group == "setup":
                start = base | side | {pin: 1 - level}
                prelude = [(clear, 1)] + ([(clock, 1), (clock, 0)] if old_q else [])
                specs.append(TrialSpec(pin, clock, timing_type, quantity, "output", q, new_q, start, tuple(prelude),
                                       level, side=tag))
            else:
                start = base | side | {pin: level}
                prelude = [(clear, 1)] + ([(clock, 1), (clock, 0)] if new_q else []) + [(pin, 1 - level)]
                specs.append(TrialSpec(pin, clock, timing_type, quantity, "output", q, old_q, start, tuple(prelude),
                                       level, side=tag))
        return specs

    if pin in (clear, preset) and group in ("recovery", "removal"):
        held = 0 if pin == clear else 1
        start = base | _fewest_ones(p, 1 - held)
        prelude = [] if pin == clear else [(clear, 1), (preset, 0)]
        if group == "recovery":
            return [TrialSpec(pin, clock, timing_type, quantity, "output", q, 1 - held, start, tuple(prelude), 1)]
        partner = TrialSpec(pin, clock, f"recovery_{timing_type.split('_', 1)[1]}", quantity, "output", q, 1 - held,
                            start, tuple(prelude), 1)
        return [TrialSpec(pin, clock, timing_type, quantity, "quiet", q, held, start, tuple(prelude), 1,
                          partner=partner.name)]

    # A pulse is tried with the output moving either way, and a clear or preset pulse with the
    # clock low and high: with CLK high the slave is open onto a master that a short pulse may
    # leave uncleared, and signoff found that state the more demanding.
    if group == PULSE and pin == clock:
        specs = []
        for new_q in (1, 0):
            start = base | _fewest_ones(p, 1 - new_q)
            loaded = [(clock, 1), (clock, 0)] if new_q == 0 else []
            if level:
                prelude = [(clear, 1)] + loaded + _levels_changing(start, _fewest_ones(p, new_q))
                specs.append(TrialSpec(pin, pin, timing_type, quantity, "output", q, new_q, start, tuple(prelude), 1,
                                       trigger="first", side=f"q{new_q}"))
            else:
                prelude = [(clear, 1)] + loaded + [(clock, 1)] + _levels_changing(start, _fewest_ones(p, new_q))
                specs.append(TrialSpec(pin, pin, timing_type, quantity, "output", q, new_q, start, tuple(prelude), 0,
                                       trigger="last", side=f"q{new_q}"))
        return specs

    if group == PULSE and pin in (clear, preset) and not level:
        forced = 0 if pin == clear else 1
        start = base | _fewest_ones(p, 1 - forced)
        loaded = [(clock, 1)] if pin == clear else []
        specs = []
        for clock_level in (0, 1):
            prelude = [(clear, 1)] + loaded + ([(clock, 0)] if pin == clear and not clock_level else [])
            if pin == preset and clock_level:
                prelude.append((clock, 1))
            specs.append(TrialSpec(pin, pin, timing_type, quantity, "output", q, forced, start, tuple(prelude), 0,
                                   trigger="first", side=f"clk{clock_level}"))
        return specs

    raise ConstraintError(f"{cell.name}: no trial for {pin} {timing_type} {quantity}")


def latch_specs(cell, pin: str, timing_type: str, quantity: str) -> list[TrialSpec]:
    enable, data, true_outputs, _ = arcs.latch_pins(cell)
    q = true_outputs[0]
    level = 1 if quantity == RISE else 0
    if pin == data and timing_type == "setup_falling":
        return [TrialSpec(pin, enable, timing_type, quantity, "latch", q, level, {enable: 1, data: 1 - level}, (),
                          level, clock_level=0)]
    if pin == data and timing_type == "hold_falling":
        partner = latch_specs(cell, pin, "setup_falling", quantity)[0]
        return [TrialSpec(pin, enable, timing_type, quantity, "quiet", q, 1 - level, {enable: 1, data: 1 - level}, (),
                          level, clock_level=0, partner=partner.name)]
    if pin == enable and timing_type == PULSE and level:
        return [TrialSpec(pin, pin, timing_type, quantity, "output", q, new_q, {enable: 1, data: 1 - new_q},
                          ((enable, 0), (data, new_q)), 1, trigger="first", side=f"q{new_q}") for new_q in (1, 0)]
    raise ConstraintError(f"{cell.name}: no trial for {pin} {timing_type} {quantity}")


def gate_specs(cell, pin: str, timing_type: str, quantity: str) -> list[TrialSpec]:
    clock, enables, _, out = arcs.gate_pins(cell)
    level = 1 if quantity == RISE else 0
    if pin in enables and timing_type in ("setup_rising", "hold_rising"):
        start = {clock: 0} | {name: 0 for name in enables} | {pin: 1 - level}
        setup_rise = TrialSpec(pin, clock, "setup_rising", RISE, "output", out, 1, {clock: 0} | {n: 0 for n in enables},
                               (), 1)
        # GCLK pulses only if the level that the clock edge latches enables it: the new level
        # for setup, the old one for hold
        captured = level if timing_type == "setup_rising" else 1 - level
        if captured:
            return [TrialSpec(pin, clock, timing_type, quantity, "output", out, 1, start, (), level)]
        return [TrialSpec(pin, clock, timing_type, quantity, "quiet", out, 0, start, (), level,
                          partner=setup_rise.name)]
    if pin == clock and timing_type == PULSE:
        enable = [name for name in enables if name not in ("SCE",)][0]
        if level:
            start = {clock: 0} | {name: 0 for name in enables} | {enable: 1}
            return [TrialSpec(pin, pin, timing_type, quantity, "output", out, 1, start, (), 1, trigger="first",
                              window="release")]
        start = {clock: 0} | {name: 0 for name in enables}
        return [TrialSpec(pin, pin, timing_type, quantity, "output", out, 1, start, ((clock, 1), (enable, 1)), 0,
                          trigger="last")]
    raise ConstraintError(f"{cell.name}: no trial for {pin} {timing_type} {quantity}")


def cell_specs(cell) -> dict[tuple[str, str, str, str], list[TrialSpec]]:
    """The trials of every planned table of a cell, by (pin, related_pin, timing_type, quantity)."""
    if cell.name not in PLANNED:
        raise ConstraintError(f"{cell.name}: no constraint plan; the planned cells are {', '.join(PLANNED)}")
    build = {"ff": flop_specs, "latch": latch_specs, "clock_gate": gate_specs}.get(cell.function.kind)
    if build is None:
        raise ConstraintError(f"{cell.name}: no constraint trials for kind {cell.function.kind!r}")
    found = {}
    for pin, timing_type, quantities in PLANNED[cell.name]:
        for quantity in quantities:
            specs = build(cell, pin, timing_type, quantity)
            found[specs[0].table] = specs
    return found


# the stimulus

class Stimulus:
    """Piecewise-linear levels of the input pins, edges placed by their ramps' start times."""

    def __init__(self, vdd: float, start: dict):
        self.vdd = vdd
        self.points = {pin: [(0.0, level * vdd)] for pin, level in start.items()}

    def edge(self, pin: str, t: float, level: int, ramp: float):
        last_t, last_v = self.points[pin][-1]
        if t < last_t - 1e-18:
            raise ConstraintError(f"edge on {pin} at {t:.6g} s starts before its last one ends at {last_t:.6g} s")
        if last_v == level * self.vdd:
            raise ConstraintError(f"edge on {pin} at {t:.6g} s does not change its level")
        if t > last_t + 1e-18:
            self.points[pin].append((t, last_v))
        self.points[pin].append((t + ramp, level * self.vdd))

    def sources(self) -> str:
        return "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(f'{t:.12e} {v:.6g}' for t, v in points)})"
                         for pin, points in self.points.items())


@dataclass(frozen=True)
class Timeline:
    stimulus: Stimulus
    # the trial's first edge may start after this; the verdicts look for crossings after it
    after_s: float
    # 50 percent times of the constrained pin's edge and the related one (a pulse's two edges)
    pin_s: float
    related_s: float
    # the end of the last ramp, and the stop time
    last_ramp_end_s: float
    stop_s: float


def timeline(spec: TrialSpec, vdd: float, x: float, pin_ramp: float, related_ramp: float, fast_ramp: float,
             window_s: float) -> Timeline:
    """The trial at offset or width x, with the pins' full ramps, recorded window_s past its last ramp."""
    stimulus = Stimulus(vdd, spec.start)
    t = PRELUDE_GAP_S
    for pin, level in spec.prelude:
        stimulus.edge(pin, t, level, fast_ramp)
        t += fast_ramp + PRELUDE_GAP_S
    begin = t

    if spec.pulse:
        edges = [(spec.pin, spec.pin_level, 0.0, pin_ramp), (spec.pin, 1 - spec.pin_level, x, pin_ramp)]
    else:
        edges = [(spec.pin, spec.pin_level, 0.0, pin_ramp), (spec.related, spec.clock_level, x, related_ramp)]
    shift = begin + LEAD_S - min(t50 - ramp / 2 for _, _, t50, ramp in edges)
    for pin, level, t50, ramp in sorted(edges, key=lambda edge: edge[2] - edge[3] / 2):
        stimulus.edge(pin, shift + t50 - ramp / 2, level, ramp)
    last = max(shift + t50 + ramp / 2 for _, _, t50, ramp in edges)
    if not last + window_s + TAIL_S <= LONGEST_TRIAL_S:
        raise ConstraintError(f"{spec.name}: a trial at {x:.6g} s would run to {last + window_s + TAIL_S:.6g} s, past "
                              f"the {LONGEST_TRIAL_S:.6g} s that any trial of the grid needs")
    return Timeline(stimulus, begin, shift + edges[0][2], shift + edges[1][2], last, last + window_s + TAIL_S)


# runs

@dataclass
class Ledger:
    runs: int = 0
    reused: int = 0
    # CPU seconds of the runs made now, and of every run as it was made, reused ones included
    cpu_s: float = 0.0
    made_cpu_s: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock)


@dataclass(frozen=True)
class Outcome:
    verdict: Verdict
    cpu_s: float


# refinement

def check_step(spec: TrialSpec, seed_s: float, slews: tuple) -> float:
    """The first step of a search between grid points. A pulse seeded above its floor takes a step
    whose four doublings reach the floor, because interpolation across the slew where a table meets
    its floor can lie far above it."""
    if spec.pulse:
        return max(CHECK_STEP_S, (seed_s - pulse_floor(slews[0] * NS)) / 16)
    return CHECK_STEP_S


@dataclass
class TableGrid:
    """The measured points of one table, keyed by their slews in ns, on an index that refinement
    widens, and the direct searches made between them."""

    index_1: list[float]
    index_2: list[float] | None
    points: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)

    @property
    def shape(self) -> tuple[int, ...]:
        return (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))

    def slews(self, point: tuple[int, ...]) -> tuple:
        if self.index_2 is None:
            return (self.index_1[point[0]],)
        return (self.index_1[point[0]], self.index_2[point[1]])

    def axes_s(self) -> dict:
        return dict(index_1=np.array(self.index_1) * NS,
                    index_2=None if self.index_2 is None else np.array(self.index_2) * NS)

    def _array(self, value) -> np.ndarray:
        found = np.full(self.shape, np.nan)
        for point in np.ndindex(*self.shape):
            entry = self.points.get(self.slews(point))
            if entry is not None:
                found[point] = value(entry)
        return found

    def raw_array(self, name: str) -> np.ndarray:
        """One side's searched offsets or widths in s, NaN where not yet measured."""
        return self._array(lambda entry: entry["raw"][name])

    def _lookup(self, values: np.ndarray, slews: tuple) -> float:
        if self.index_2 is None:
            (slew,) = slews
            if not self.index_1[0] <= slew <= self.index_1[-1]:
                raise ConstraintError(f"{slew} ns lies outside the index {self.index_1}; tables are never "
                                      f"extrapolated")
            return float(np.interp(slew, self.index_1, values))
        return Table(tuple(self.index_1), tuple(self.index_2), values).lookup(*slews)

    def raw_lookup(self, name: str, slews: tuple) -> float:
        return self._lookup(self.raw_array(name), slews)

    def written(self) -> np.ndarray:
        return self._array(lambda entry: entry["written_s"])

    def written_lookup(self, slews: tuple) -> float:
        return self._lookup(self.written(), slews)

    def checks_due(self, share: float) -> list[dict]:
        """The points between the grid's where the bend of the written values predicts an
        interpolation error above share of the 5 percent or 2 ps bound, with the index values
        that a miss there adds."""
        values = self.written() / NS
        if self.index_2 is None:
            return [{"slews": (middle,), "new_1": middle, "new_2": None}
                    for middle in line_checks(tuple(self.index_1), values, share)]
        return [{"slews": check.point, "new_1": check.new_slew, "new_2": check.new_load}
                for check in predicted_checks(Table(tuple(self.index_1), tuple(self.index_2), values), share)]

    def widen(self, new_1: set, new_2: set):
        """Adds index values; a direct search already made at a new grid point becomes that point."""
        self.index_1 = sorted(set(self.index_1) | set(new_1))
        if self.index_2 is not None:
            self.index_2 = sorted(set(self.index_2) | set(new_2))
        elif new_2:
            raise ConstraintError(f"a pulse width has one index, but refinement adds index_2 values {sorted(new_2)}")
        for point in np.ndindex(*self.shape):
            slews = self.slews(point)
            if slews not in self.points and slews in self.checks:
                self.points[slews] = self.checks.pop(slews)

    def result(self, first: TrialSpec, log: list) -> "TableSearch":
        shape = self.shape
        missing = [self.slews(point) for point in np.ndindex(*shape) if self.slews(point) not in self.points]
        if missing:
            raise ConstraintError(f"{first.name}: grid points {missing} were never measured")
        arrays = {name: self._array(lambda entry, name=name: entry[name])
                  for name in ("written_s", "runs", "resolution_s", "cpu_s")}
        low_end = self._array(lambda entry: entry["at_low_end"]).astype(bool)
        table = ConstraintTable(first.pin, first.related, first.timing_type, first.quantity, tuple(self.index_1),
                                None if self.index_2 is None else tuple(self.index_2), arrays["written_s"] / NS,
                                arrays["runs"], arrays["resolution_s"] / NS, arrays["cpu_s"])
        points = []
        for point in np.ndindex(*shape):
            entry = self.points[self.slews(point)]
            points.append({"point": list(point), "slews_ns": list(self.slews(point)), "written_side": entry["side"],
                           "searches": entry["searches"]})
        return TableSearch(table, points, low_end, log, int(sum(entry["runs"] for entry in self.checks.values())),
                           float(sum(entry["cpu_s"] for entry in self.checks.values())))


@dataclass(frozen=True)
class TableSearch:
    table: ConstraintTable
    points: list
    low_end: np.ndarray
    refinement: list
    # the direct searches between grid points that did not become grid points
    check_runs: int
    check_cpu_s: float


class CellConstraints:
    """The constraint searches of one cell on a characterisation bench."""

    def __init__(self, bench, index_1, index_2, budget_runs: int, ledger: dict, ledger_lock: threading.Lock,
                 groups: tuple[str, ...] | None = None, share: float = CHECK_SHARE,
                 rounds: int = REFINEMENT_ROUNDS):
        self.bench = bench
        self.cell = bench.cell
        self.index_1 = tuple(float(x) for x in index_1)
        self.index_2 = tuple(float(x) for x in index_2)
        self.budget_runs = budget_runs
        self.ledger, self.ledger_lock = ledger, ledger_lock
        self.counts = Ledger()
        self.specs = self.all_specs = cell_specs(self.cell)
        if groups is not None:
            unknown = sorted(set(groups) - {specs[0].group for specs in self.specs.values()} - {
                "setup", "hold", "recovery", "removal", PULSE})
            if unknown:
                raise ConstraintError(f"{self.cell.name}: no constraint group {', '.join(unknown)}")
            self.specs = {key: specs for key, specs in self.specs.items() if specs[0].group in groups}
        self.load_pf = bench.header.delay_index_2[0]
        self.spiceinit = spice.spiceinit_text(bench.paths.spiceinit)
        self.share, self.rounds = share, rounds
        self.relaxed: dict[tuple, float] = {}
        self.relaxed_runs = 0
        # a relaxed delay at a slew that refinement adds is measured once, by the first search to need it
        self._relaxed_locks: dict[tuple, threading.Lock] = {}
        self._relaxed_lock = threading.Lock()
        # the CPU seconds of the runs made on each search's thread
        self._local = threading.local()

    # one run

    def _folder(self, spec: TrialSpec, slews: tuple, tag: str) -> str:
        point = "_".join(f"{slew * 1e3:.2f}ps" for slew in slews)
        return f"constraints/{spec.name}/{point}/{tag}"

    def _job(self, spec: TrialSpec, slews: tuple, x: float, tag: str, window_s: float) -> tuple[spice.Job, Timeline]:
        bench = self.bench
        pin_ramp = bench.ramp(slews[0])
        related_ramp = pin_ramp if spec.pulse else bench.ramp(slews[1])
        fast = bench.ramp(bench.header.delay_index_1[0])
        line = timeline(spec, bench.vdd, x, pin_ramp, related_ramp, fast, window_s)
        probes = list(dict.fromkeys([spec.pin, spec.related, spec.output]))
        # with autostop the run ends on its last measure, so the measure sits where the record must reach
        end = line.stop_s - TAIL_S / 2
        extra = {"data": WAVE_FILE, "probes": " ".join(f"v({pin.lower()})" for pin in probes), "end": f"{end:.6e}"}
        out = spec.output.lower()
        measures = {f"{out}_end": f".meas tran {out}_end find v({out}) at={end:.6e}"}
        job = bench.job(self._folder(spec, slews, tag), line.stimulus, [], self.load_pf, line.stop_s,
                        template="constraint_trial.sp", extra=extra, measures=measures)
        return job, line

    def _book(self, count: int):
        with self.ledger_lock:
            done = self.ledger.get("constraint_runs", 0) + count
            if done > self.budget_runs:
                raise ConstraintError(f"{self.cell.name} at {self.bench.corner.name}: the constraint runs would reach "
                                      f"{done}, past the budget of {self.budget_runs} in the settings")
            self.ledger["constraint_runs"] = done

    def _recording(self, job: spice.Job, spec: TrialSpec) -> Recording:
        folder = job.folder
        if job.finer is not None and (job.finer.folder / "run.log").exists():
            folder = job.finer.folder
        probes = list(dict.fromkeys([spec.pin, spec.related, spec.output]))
        columns = ("time", *(f"v({pin.lower()})" for pin in probes))
        data = read_columns(folder / WAVE_FILE, columns)
        waves = {pin: data[:, k + 1] for k, pin in enumerate(probes)}
        return Recording(folder, data[:, 0], waves, self.bench.vdd)

    def _run(self, job: spice.Job, spec: TrialSpec, judge) -> tuple[dict, float]:
        """judge(recording) gives a dict to keep; a folder whose record matches the deck is reused."""
        key = spice.content_hash(job, self.spiceinit)
        kept = _read_record(job.folder / VERDICT_FILE, key)
        self._book(1)
        if kept is not None:
            # a reused run costs nothing now, but its point keeps the CPU time that it took when made
            made = float(kept.get("cpu_s", 0.0))
            with self.counts.lock:
                self.counts.runs += 1
                self.counts.reused += 1
                self.counts.made_cpu_s += made
            self._local.cpu_s = getattr(self._local, "cpu_s", 0.0) + made
            return kept["result"], made
        (job.folder / spice.DONE).unlink(missing_ok=True)
        used = {}
        spice.run_all([job], self.spiceinit, self.bench.paths.root.parent, used)
        recording = self._recording(job, spec)
        result = judge(recording)
        cpu = used.get("s", 0.0)
        _write_record(job.folder / VERDICT_FILE, key, result, cpu)
        recording.folder.joinpath(WAVE_FILE).unlink(missing_ok=True)
        with self.counts.lock:
            self.counts.runs += 1
            self.counts.cpu_s += cpu
            self.counts.made_cpu_s += cpu
        self._local.cpu_s = getattr(self._local, "cpu_s", 0.0) + cpu
        return result, cpu

    # relaxed delays

    def _relaxed_key(self, spec: TrialSpec, slews: tuple) -> tuple:
        if spec.pulse:
            return (spec.name, slews[0])
        if spec.rule == "latch":
            return (spec.name, slews[0], self.index_2[0])
        return (spec.name, self.index_1[0], slews[1])

    def _relaxed_x(self, spec: TrialSpec, slews: tuple) -> float:
        bench = self.bench
        if spec.pulse:
            return pulse_floor(slews[0] * NS) + RELAXED_CLEAR_S
        clear = bench.ramp(slews[0]) / 2 + bench.ramp(slews[1]) / 2 + RELAXED_CLEAR_S
        return clear if spec.larger_passes else -clear

    def _measure_relaxed(self, spec: TrialSpec, key: tuple) -> float:
        """The relaxed delay, from a run that records RELAXED_WINDOW_S past its last edge; where
        three such delays reach past that, as a slow clear at ss does, once more with a window
        that holds them."""
        slews = key[1:]
        x = self._relaxed_x(spec, slews)
        delay = self._relaxed_run(spec, slews, x, "relaxed", RELAXED_WINDOW_S)
        # autostop ends the record half a tail past the window
        if HOLD_DELAYS * delay > RELAXED_WINDOW_S + TAIL_S / 2:
            window = HOLD_DELAYS * delay + RELAXED_WINDOW_S
            delay = self._relaxed_run(spec, slews, x, f"relaxed_{window / PS:.0f}ps", window)
            if HOLD_DELAYS * delay > window + TAIL_S / 2:
                raise ConstraintError(f"{self.cell.name} {spec.name}: the relaxed delay {delay / PS:.4g} ps still "
                                      f"does not fit a window of {window / PS:.0f} ps")
        with self._relaxed_lock:
            self.relaxed_runs += 1
        return delay

    def _relaxed_run(self, spec: TrialSpec, slews: tuple, x: float, tag: str, window_s: float) -> float:
        job, line = self._job(spec, slews, x, tag, window_s)

        def judge(recording):
            if spec.rule == "latch":
                delay = edge_delay(recording, start=spec.pin, start_rises=bool(spec.pin_level), end=spec.output,
                                   end_rises=bool(spec.output_level), after_s=line.after_s)
            else:
                pin, rises, after = self._trigger(spec, line)
                delay = edge_delay(recording, start=pin, start_rises=rises, end=spec.output,
                                   end_rises=bool(spec.output_level), after_s=after)
            if not delay > 0:
                raise ConstraintError(f"{recording.folder}: the relaxed delay {delay / PS:.4g} ps is not positive")
            if HOLD_DELAYS * delay > window_s + TAIL_S / 2:
                # judged once a run with a long enough window exists
                return {"delay_s": delay, "window_short": True}
            verdict = self._judge(spec, recording, line, delay)
            if not verdict.passed:
                raise ConstraintError(f"{recording.folder}: the relaxed run of {self.cell.name} {spec.name} fails its "
                                      f"own rule: {verdict.reason}")
            return {"delay_s": delay}

        result, _ = self._run(job, spec, judge)
        return float(result["delay_s"])

    def relaxed_for(self, spec: TrialSpec, slews: tuple) -> float:
        source = spec if spec.partner is None else self._partner(spec)
        key = self._relaxed_key(source, slews)
        if key in self.relaxed:
            return self.relaxed[key]
        with self._relaxed_lock:
            lock = self._relaxed_locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.relaxed:
                self.relaxed[key] = self._measure_relaxed(source, key)
        return self.relaxed[key]

    def _partner(self, spec: TrialSpec) -> TrialSpec:
        if spec.partner is None:
            return spec
        for specs in self.all_specs.values():
            for candidate in specs:
                if candidate.name == spec.partner:
                    return candidate
        raise ConstraintError(f"{self.cell.name}: {spec.name} is held to the relaxed delay of {spec.partner}, which "
                              f"has no trials")

    # the trial

    def _trigger(self, spec: TrialSpec, line: Timeline) -> tuple[str, bool, float]:
        """The pin and sense whose edge times the output, and the time after which it is looked for."""
        if spec.trigger == "related":
            return spec.related, bool(spec.clock_level), line.after_s
        if spec.trigger == "first":
            return spec.pin, bool(spec.pin_level), line.after_s
        return spec.pin, not spec.pin_level, line.pin_s

    def _judge(self, spec: TrialSpec, recording: Recording, line: Timeline, relaxed_s: float) -> Verdict:
        if spec.rule == "output":
            pin, rises, after = self._trigger(spec, line)
            if spec.window == "release":
                end = line.related_s
            else:
                end = line.last_ramp_end_s + HOLD_DELAYS * relaxed_s
            return output_edge_verdict(recording, clock=pin, output=spec.output, output_rises=bool(spec.output_level),
                                       relaxed_tcq_s=relaxed_s, after_s=after, window_end_s=end, clock_rises=rises)
        if spec.rule == "quiet":
            return no_output_edge_verdict(recording, pin=spec.pin, pin_rises=bool(spec.pin_level), clock=spec.related,
                                          q=spec.output, q_level=spec.output_level, relaxed_tcq_s=relaxed_s,
                                          after_s=line.after_s, clock_rises=bool(spec.clock_level))
        if spec.rule == "latch":
            return latch_setup_verdict(recording, d=spec.pin, d_rises=bool(spec.pin_level), gate=spec.related,
                                       q=spec.output, q_rises=bool(spec.output_level), relaxed_dq_s=relaxed_s,
                                       after_s=line.after_s, gate_rises=bool(spec.clock_level))
        raise ConstraintError(f"{spec.name}: no pass rule {spec.rule!r}")

    def trial(self, spec: TrialSpec, slews: tuple, x: float) -> Verdict:
        relaxed = self.relaxed_for(spec, slews)
        window = HOLD_DELAYS * relaxed
        job, line = self._job(spec, slews, x, f"x{round(x / 1e-15):+d}fs", window)

        def judge(recording):
            verdict = self._judge(spec, recording, line, relaxed)
            return {"passed": verdict.passed, "reason": verdict.reason, "measured": dict(verdict.measured)}

        result, _ = self._run(job, spec, judge)
        return Verdict(bool(result["passed"]), job.folder, str(result["reason"]), result.get("measured", {}))

    # the searches

    def _slews(self, spec: TrialSpec, point: tuple) -> tuple:
        if spec.pulse:
            return (self.index_1[point[0]],)
        return (self.index_1[point[0]], self.index_2[point[1]])

    def search_point(self, specs: list[TrialSpec], slews: tuple, seeds: dict, steps: dict) -> dict:
        """One point of a table, searched under each side state from its seed and step; the most
        demanding value is the one written."""
        best, entries, runs, cpu, raw = None, [], 0, 0.0, {}
        slews_s = tuple(slew * NS for slew in slews)
        for spec in specs:
            label = Label(self.cell.name, spec.timing_type, spec.edge + (f" with {spec.side}" if spec.side else ""),
                          slews_s)
            before = getattr(self._local, "cpu_s", 0.0)

            def trial(x, spec=spec):
                return self.trial(spec, slews, x)

            if spec.pulse:
                result = search_pulse_width(trial, seed_s=seeds[spec.name], step_s=steps[spec.name],
                                            slew_s=slews_s[0], label=label)
                written = result.value_s
            else:
                result = search_offset(trial, seed_s=seeds[spec.name], step_s=steps[spec.name],
                                       larger_passes=spec.larger_passes, label=label)
                written = liberty_value(spec.group, result.value_s)
            raw[spec.name] = result.value_s
            runs += result.runs
            cpu += getattr(self._local, "cpu_s", 0.0) - before
            entry = {"side": spec.side, "written_ns": written / NS, "runs": result.runs,
                     "resolution_ps": result.resolution_s / PS, "doublings": result.doublings,
                     "steps": result.steps, "at_low_end": result.at_low_end}
            entries.append(entry)
            if best is None or written > best[0]:
                best = (written, result, entry)
        return {"raw": raw, "written_s": best[0], "resolution_s": best[1].resolution_s,
                "at_low_end": best[1].at_low_end, "runs": runs, "cpu_s": cpu, "side": best[2]["side"],
                "searches": entries}

    def search_between(self, specs: list[TrialSpec], slews: tuple, seeds: dict) -> dict:
        """A point between grid points, seeded by interpolation. Where the first step's doublings
        find no sign change the search starts again from the same seed with the grid's wide step,
        whose doublings reach 1 ns, so that a lookup far off the cell is measured and not lost."""
        steps = {spec.name: check_step(spec, seeds[spec.name], slews) for spec in specs}
        try:
            return self.search_point(specs, slews, seeds, steps)
        except NoSignChange:
            wide = {name: max(step, WIDE_STEP_S) for name, step in steps.items()}
            return self.search_point(specs, slews, seeds, wide)

    def _measure_grid(self, specs: list[TrialSpec], grid: "TableGrid"):
        """Every point of the grid not yet measured, in measuring order, each seeded from its
        measured neighbours."""
        for point in measuring_order(grid.shape):
            slews = grid.slews(point)
            if slews in grid.points:
                continue
            seeds, steps = {}, {}
            for spec in specs:
                found = grid.raw_array(spec.name)
                start = pulse_floor(slews[0] * NS) if spec.pulse else START_OFFSET_S
                seeds[spec.name] = seed_from_neighbours(found, point, start=start, **grid.axes_s())
                steps[spec.name] = PAIR_STEP_S if has_pair(found, point) else WIDE_STEP_S
            grid.points[slews] = self.search_point(specs, slews, seeds, steps)

    def _check(self, specs: list[TrialSpec], grid: "TableGrid", slews: tuple) -> dict:
        """A direct search at a point between the grid's, seeded by interpolation in each side's
        own measured table."""
        if slews in grid.checks:
            return grid.checks[slews]
        seeds = {spec.name: grid.raw_lookup(spec.name, slews) for spec in specs}
        found = self.search_between(specs, slews, seeds)
        grid.checks[slews] = found
        return found

    def search_table(self, specs: list[TrialSpec]) -> "TableSearch":
        """One table: every point of the kit's grid, then rounds of direct searches where the bend
        of the written values predicts a miss of interpolation; a miss adds its midpoint to the
        index and the new row or column is measured. A table that still misses after the last
        round fails."""
        first = specs[0]
        grid = TableGrid(list(self.index_1), None if first.pulse else list(self.index_2))
        self._measure_grid(specs, grid)
        log = []
        for round_number in range(1, self.rounds + 2):
            checks = grid.checks_due(self.share)
            wanted = [check["slews"] for check in checks]
            with ThreadPoolExecutor(max_workers=max(1, min(len(wanted), spice.workers()))) as pool:
                direct = dict(zip(wanted, pool.map(lambda slews: self._check(specs, grid, slews), wanted)))
            missed, new_1, new_2 = [], set(), set()
            for check in checks:
                slews = check["slews"]
                table_s = grid.written_lookup(slews)
                direct_s = direct[slews]["written_s"]
                if not within_bound(table_s / NS, direct_s / NS):
                    missed.append({"slews_ns": list(slews), "table_ns": table_s / NS, "direct_ns": direct_s / NS,
                                   "error_ps": (table_s - direct_s) / PS,
                                   "allowed_ps": max(ARC_PCT / 100 * abs(direct_s), ARC_PS * PS) / PS})
                    if check["new_1"] is not None:
                        new_1.add(check["new_1"])
                    if check["new_2"] is not None:
                        new_2.add(check["new_2"])
            log.append({"round": round_number, "checked": [list(slews) for slews in wanted], "missed": missed,
                        "runs": int(sum(direct[slews]["runs"] for slews in wanted)),
                        "added_index_1": sorted(new_1), "added_index_2": sorted(new_2)})
            if not missed:
                break
            if round_number == self.rounds + 1:
                worst = max(missed, key=lambda miss: abs(miss["error_ps"]) / miss["allowed_ps"])
                raise ConstraintError(
                    f"{self.cell.name} {first.pin} {first.timing_type} {first.quantity}: "
                    f"interpolation still misses a direct search after {self.rounds} rounds of refinement, "
                    f"{worst['error_ps']:+.1f} ps against {worst['allowed_ps']:.1f} ps allowed at "
                    f"{' by '.join(f'{slew:.4g} ns' for slew in worst['slews_ns'])}")
            grid.widen(new_1, new_2)
            self._measure_grid(specs, grid)
        return grid.result(first, log)

    def measure(self) -> tuple[dict, dict]:
        """Every table of the cell: the relaxed runs first, side by side, then one search per table
        in a thread of its own, each trial taking a slot of the one pool of runs."""
        # a quiet table's relaxed runs are its partner's, measured even where the partner's own
        # table is left out
        wanted = {}
        for specs in self.specs.values():
            for spec in specs:
                source = self._partner(spec)
                shape = (len(self.index_1),) if spec.pulse else (len(self.index_1), len(self.index_2))
                for point in np.ndindex(*shape):
                    key = self._relaxed_key(source, self._slews(spec, point))
                    wanted.setdefault(key, source)

        keys = list(wanted)
        with ThreadPoolExecutor(max_workers=max(1, min(len(keys), spice.workers()))) as pool:
            for key, delay in zip(keys, pool.map(lambda key: self._measure_relaxed(wanted[key], key), keys)):
                self.relaxed[key] = delay

        tables = list(self.specs.values())
        with ThreadPoolExecutor(max_workers=len(tables)) as pool:
            found = list(pool.map(self.search_table, tables))

        written, report_tables = {}, []
        for search, specs in zip(found, tables):
            table = search.table
            written[table.key] = table
            report_tables.append({
                "pin": table.pin, "related": table.related, "timing_type": table.timing_type,
                "quantity": table.quantity, "index_1": list(table.index_1),
                "index_2": None if table.index_2 is None else list(table.index_2),
                "values_ns": table.values.tolist(), "runs": table.runs.astype(int).tolist(),
                "resolution_ps": (table.resolution_ns * 1e3).tolist(), "cpu_s": table.cpu_s.tolist(),
                "at_low_end": search.low_end.tolist(), "sides": [spec.side for spec in specs],
                "points": search.points, "refinement": search.refinement, "check_runs": search.check_runs,
                "check_cpu_s": search.check_cpu_s})
        report = {"load_pf": self.load_pf,
                  "relaxed_ps": {"/".join(str(part) for part in key): delay / PS for key, delay in self.relaxed.items()},
                  "tables": report_tables,
                  "counts": {"runs": self.counts.runs, "reused": self.counts.reused, "cpu_s": self.counts.cpu_s,
                             "made_cpu_s": self.counts.made_cpu_s, "relaxed_runs": self.relaxed_runs}}
        return written, report


# run folders

def read_columns(path: Path, columns: tuple[str, ...]) -> np.ndarray:
    """The rows of a wrdata file under its header of column names; a missing or cut-short file, a
    row of the wrong width and a value that is not a finite number fail."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ConstraintError(f"{path.parent}: ngspice wrote no {path.name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ConstraintError(f"{path.parent}: cannot read {path.name} ({error})") from None
    if not text.endswith("\n"):
        raise ConstraintError(f"{path.parent}: {path.name} is truncated, its last line is not ended")
    lines = text.splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise ConstraintError(f"{path.parent}: {path.name} does not begin with the columns {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise ConstraintError(f"{path.parent}: {path.name} line {number} is not {len(columns)} numbers: "
                                  f"{line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ConstraintError(f"{path.parent}: {path.name} holds {len(rows)} time points")
    return np.array(rows)


def _read_record(path: Path, key: str) -> dict | None:
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not key or not isinstance(found, dict) or found.get("hash") != key or not isinstance(found.get("result"), dict):
        return None
    return found


def _write_record(path: Path, key: str, result: dict, cpu_s: float):
    if not key:
        return
    scratch = path.with_name(path.name + ".partial")
    scratch.write_text(json.dumps({"hash": key, "result": result, "cpu_s": cpu_s}, indent=1, default=float) + "\n")
    scratch.replace(path)
