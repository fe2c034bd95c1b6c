"""The arcs of each kind of cell, written as pin sequences per side state.

An arc is a set of side states. For each state it gives a sequence: the input levels at time
zero and the pin edges that follow, some of which are measured. A measured edge names the
outputs it moves, their direction and the Liberty timing group they belong to. The bench turns a
sequence into a deck, so a new kind of cell needs only its sequences here.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from ipora.cells import logic


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Measured:
    """One output edge caused by a measured input edge."""

    out: str
    rise: bool
    related: str
    timing_type: str
    sense: str


@dataclass(frozen=True)
class Step:
    """An input edge. A set-up edge that moves an output waits for it to settle; a charge edge
    is one whose input charge is measured."""

    pin: str
    level: int
    measured: tuple[Measured, ...] = ()
    settle: bool = False
    charge: bool = False


@dataclass
class Sequence:
    start: dict[str, int]
    steps: list[Step] = field(default_factory=list)

    def set(self, levels: dict[str, int], settle: bool = False):
        """Set-up edges that bring the pins to the given levels, in the order given."""
        current = self.levels()
        for pin, level in levels.items():
            if current[pin] != level:
                self.steps.append(Step(pin, level, settle=settle))
                current[pin] = level
        return self

    def levels(self) -> dict[str, int]:
        levels = dict(self.start)
        for step in self.steps:
            levels[step.pin] = step.level
        return levels

    def measure(self, pin: str, level: int, outputs: tuple[Measured, ...]):
        if self.levels()[pin] == level:
            raise ArcError(f"measured edge on {pin} does not change its level")
        self.steps.append(Step(pin, level, outputs))
        return self

    def charge(self, pin: str):
        """Two charge edges: the pin leaves its level and comes back."""
        level = self.levels()[pin]
        self.steps += [Step(pin, 1 - level, charge=True), Step(pin, level, charge=True)]
        return self


@dataclass
class Arc:
    """Side states and the sequence that measures each."""

    name: str
    related: str
    states: list[dict[str, int]]
    sequence: object
    edges_per_run: int

    def label(self, state: dict[str, int]) -> str:
        return " ".join(f"{pin}={level}" for pin, level in state.items()) or "no side state"

    def tag(self, state: dict[str, int]) -> str:
        return "".join(f"{pin.lower()}{level}" for pin, level in state.items()) or "only"


def _active_low(expression: str | None, inputs) -> str | None:
    if expression is None:
        return None
    if not (expression.startswith("!") and expression[1:] in inputs):
        raise ArcError(f"asynchronous control {expression!r} is not an active-low input pin")
    return expression[1:]


# flip-flops

@dataclass
class FlopPins:
    clock: str
    data: list[str]
    clear: str | None
    preset: str | None
    true_outputs: list[str]
    inverted_outputs: list[str]
    next_state: str


def flop_pins(cell) -> FlopPins:
    function = cell.function
    if function.kind != "ff":
        raise ArcError(f"{cell.name} is not a flip-flop")
    inputs = cell.inputs
    clock = function.clocked_on
    if clock not in inputs:
        raise ArcError(f"{cell.name}: clocked_on {clock!r} is not an input pin")
    clear = _active_low(function.clear, inputs)
    preset = _active_low(function.preset, inputs)
    data = [pin for pin in inputs if pin not in (clock, clear, preset)]
    unknown = [pin for pin in logic.pins(function.next_state) if pin not in data]
    if unknown:
        raise ArcError(f"{cell.name}: next_state uses {unknown}, which are not data inputs")
    true_outputs = [p for p, f in function.outputs.items() if f == function.state[0]]
    inverted = [p for p, f in function.outputs.items() if f == function.state[1]]
    if sorted(true_outputs + inverted) != sorted(cell.outputs):
        raise ArcError(f"{cell.name}: outputs {function.outputs} are not the state or its inverse")
    if clear is None:
        raise ArcError(f"{cell.name}: a flip-flop without a clear cannot be started in a known state")
    return FlopPins(clock, data, clear, preset, true_outputs, inverted, function.next_state)


def _flop_edges(p: FlopPins, q_rises: bool, related: str, timing_type: str, sense: str) -> tuple[Measured, ...]:
    found = [Measured(out, q_rises, related, timing_type, sense) for out in p.true_outputs]
    return tuple(found + [Measured(out, not q_rises, related, timing_type, sense) for out in p.inverted_outputs])


def _async_type(q_rises_at_out: bool) -> str:
    return "preset" if q_rises_at_out else "clear"


def _flop_start(p: FlopPins, data: dict[str, int]) -> Sequence:
    """Cleared, clock low, the other control released, the data at the given levels."""
    start = {p.clear: 0, p.clock: 0} | ({p.preset: 1} if p.preset else {}) | data
    return Sequence(start)


def _next(p: FlopPins, levels: dict[str, int]) -> int:
    return logic.evaluate(p.next_state, levels)


def flop_clock_arc(cell) -> Arc:
    """CLK rising: Q rises with one data assignment, then falls with another, in one run."""
    p = flop_pins(cell)
    ones = [a for a in logic.assignments(p.data) if _next(p, a) == 1]
    zeros = [a for a in logic.assignments(p.data) if _next(p, a) == 0]
    if not ones or not zeros or len(ones) != len(zeros):
        raise ArcError(f"{cell.name}: next_state {p.next_state!r} does not split the data inputs evenly")
    states = [{f"{pin}r": one[pin] for pin in p.data} | {f"{pin}f": zero[pin] for pin in p.data}
              for one, zero in zip(ones, zeros)]

    def sequence(state):
        one = {pin: state[f"{pin}r"] for pin in p.data}
        zero = {pin: state[f"{pin}f"] for pin in p.data}
        seq = _flop_start(p, one).set({p.clear: 1})
        seq.measure(p.clock, 1, _flop_edges(p, True, p.clock, "rising_edge", "non_unate"))
        seq.set({p.clock: 0}).set(zero)
        seq.measure(p.clock, 1, _flop_edges(p, False, p.clock, "rising_edge", "non_unate"))
        return seq

    return Arc(f"{p.clock}-rising_edge", p.clock, states, sequence, 2)


def flop_async_arc(cell, control: str) -> Arc:
    """An active-low clear or preset falling, in every state of the clock and the data."""
    p = flop_pins(cell)
    if control not in (p.clear, p.preset):
        raise ArcError(f"{cell.name}: {control} is not an asynchronous control")
    q_rises = control == p.preset
    other = p.preset if control == p.clear else p.clear
    side = [p.clock] + p.data
    states = list(logic.assignments(side))
    one = next(a for a in logic.assignments(p.data) if _next(p, a) == 1)
    zero = next(a for a in logic.assignments(p.data) if _next(p, a) == 0)

    def sequence(state):
        if q_rises:
            seq = _flop_start(p, zero).set({p.clear: 1})
            if state[p.clock]:
                seq.set({p.clock: 1})
        else:
            seq = _flop_start(p, one).set({p.clear: 1}).set({p.clock: 1}, settle=True)
            if not state[p.clock]:
                seq.set({p.clock: 0})
        seq.set({pin: state[pin] for pin in p.data})
        if other is not None and seq.levels()[other] != 1:
            raise ArcError(f"{cell.name}: {other} is not released before {control} falls")
        edges = tuple(
            [Measured(out, q_rises, control, _async_type(q_rises), "negative_unate" if q_rises else "positive_unate")
             for out in p.true_outputs]
            + [Measured(out, not q_rises, control, _async_type(not q_rises),
                        "positive_unate" if q_rises else "negative_unate") for out in p.inverted_outputs]
        )
        return seq.measure(control, 0, edges)

    return Arc(f"{control}-{_async_type(q_rises)}", control, states, sequence, 1)


# latches

def latch_pins(cell) -> tuple[str, str, list[str], list[str]]:
    function = cell.function
    if function.kind != "latch":
        raise ArcError(f"{cell.name} is not a latch")
    enable, data = function.enable, function.data_in
    if enable not in cell.inputs or data not in cell.inputs:
        raise ArcError(f"{cell.name}: enable {enable!r} and data_in {data!r} must be input pins")
    true_outputs = [p for p, f in function.outputs.items() if f == function.state[0]]
    inverted = [p for p, f in function.outputs.items() if f == function.state[1]]
    return enable, data, true_outputs, inverted


def _latch_edges(true_outputs, inverted, q_rises, related, timing_type, sense):
    return tuple([Measured(o, q_rises, related, timing_type, sense) for o in true_outputs]
                 + [Measured(o, not q_rises, related, timing_type, sense) for o in inverted])


def latch_enable_arc(cell) -> Arc:
    """The enable opening onto new data: Q rises, then falls."""
    enable, data, true_outputs, inverted = latch_pins(cell)

    def sequence(state):
        seq = Sequence({enable: 1, data: 0}).set({enable: 0}).set({data: 1})
        seq.measure(enable, 1, _latch_edges(true_outputs, inverted, True, enable, "rising_edge", "non_unate"))
        seq.set({enable: 0}).set({data: 0})
        seq.measure(enable, 1, _latch_edges(true_outputs, inverted, False, enable, "rising_edge", "non_unate"))
        return seq

    return Arc(f"{enable}-rising_edge", enable, [{}], sequence, 2)


def latch_data_arc(cell) -> Arc:
    """Data through the open latch: Q follows a rising and a falling data edge."""
    enable, data, true_outputs, inverted = latch_pins(cell)

    def sequence(state):
        seq = Sequence({enable: 1, data: 0})
        seq.measure(data, 1, _latch_edges(true_outputs, inverted, True, data, "combinational", "positive_unate"))
        seq.measure(data, 0, _latch_edges(true_outputs, inverted, False, data, "combinational", "positive_unate"))
        return seq

    return Arc(f"{data}-combinational", data, [{}], sequence, 2)


# clock gates

def gate_pins(cell) -> tuple[str, list[str], str, str]:
    """(clock, enable inputs, enable expression, output) of a clock gate with a low-transparent latch."""
    function = cell.function
    if function.kind != "clock_gate":
        raise ArcError(f"{cell.name} is not a clock gate")
    clock = function.enable[1:] if function.enable and function.enable.startswith("!") else None
    if clock not in cell.inputs:
        raise ArcError(f"{cell.name}: latch enable {function.enable!r} is not an inverted input pin")
    enables = [pin for pin in logic.pins(function.data_in) if pin in cell.inputs]
    outputs = list(function.outputs)
    if len(outputs) != 1:
        raise ArcError(f"{cell.name}: a clock gate has one output, not {outputs}")
    return clock, enables, function.data_in, outputs[0]


def gate_clock_arc(cell) -> Arc:
    """CLK through the enabled gate, in every enabled state."""
    clock, enables, enable_expression, out = gate_pins(cell)
    states = [a for a in logic.assignments(enables) if logic.evaluate(enable_expression, a)]

    def sequence(state):
        seq = Sequence({clock: 0} | state)
        seq.measure(clock, 1, (Measured(out, True, clock, "combinational", "positive_unate"),))
        seq.measure(clock, 0, (Measured(out, False, clock, "combinational", "positive_unate"),))
        return seq

    return Arc(f"{clock}-combinational", clock, states, sequence, 2)


def cell_arcs(cell) -> list[Arc]:
    kind = cell.function.kind
    if kind == "ff":
        p = flop_pins(cell)
        return [flop_clock_arc(cell)] + [flop_async_arc(cell, pin) for pin in (p.clear, p.preset) if pin]
    if kind == "latch":
        return [latch_enable_arc(cell), latch_data_arc(cell)]
    if kind == "clock_gate":
        return [gate_clock_arc(cell)]
    raise ArcError(f"{cell.name}: no arcs for kind {kind!r}")


# capacitance: each input toggles while the outputs stay still

def capacitance_sequence(cell, pin: str) -> tuple[Sequence, dict[str, int]]:
    """A sequence ending in two edges of the pin, and the output levels that must hold through them."""
    kind = cell.function.kind
    if kind == "ff":
        p = flop_pins(cell)
        zero = next(a for a in logic.assignments(p.data) if _next(p, a) == 0)
        one = next(a for a in logic.assignments(p.data) if _next(p, a) == 1)
        if pin == p.preset:
            seq = _flop_start(p, one).set({p.clear: 1}).set({p.clock: 1}, settle=True)
            quiet = {o: 1 for o in p.true_outputs} | {o: 0 for o in p.inverted_outputs}
        else:
            seq = _flop_start(p, zero)
            if pin != p.clear:
                seq.set({p.clear: 1})
            quiet = {o: 0 for o in p.true_outputs} | {o: 1 for o in p.inverted_outputs}
    elif kind == "latch":
        enable, data, true_outputs, inverted = latch_pins(cell)
        seq = Sequence({enable: 1, data: 0}).set({enable: 0}, settle=True)
        quiet = {o: 0 for o in true_outputs} | {o: 1 for o in inverted}
    elif kind == "clock_gate":
        clock, enables, _, out = gate_pins(cell)
        seq = Sequence({clock: 0} | {e: 0 for e in enables})
        if pin != clock:
            seq.set({clock: 1})
        quiet = {out: 0}
    else:
        raise ArcError(f"{cell.name}: no capacitance sequence for kind {kind!r}")
    return seq.charge(pin), quiet
