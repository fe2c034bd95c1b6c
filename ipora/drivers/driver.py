"""The driver model of one output: the inverter that drives it, its DC current table and its input waveform.

The stage is cut out of the kit netlist with its two device lines unchanged, under the
kit's own node names. ngspice sweeps it alone with a nested .dc on V(out) and V(in), and
the current it drives into the output becomes a Table over V(out) by V(in). A transient of
the whole cell on its clock arc records V(in) and V(out) of each output edge, from which the
stage's own and Miller capacitances are fitted against the table.
"""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from ipora import kit
from ipora.cells import arcs, characterize
from ipora.cells.table import Table, TableError
from ipora.corners import Corner
from ipora.run import spice

MARGIN_V = 0.2
POINTS = 49
DATA_FILE = "iout.txt"
DC_OPTIONS = "reltol=1e-4"
_COLUMNS = ("v-sweep", "v(out)", "v(in)", "iout")
_VOLTAGE_TOLERANCE = 1e-6


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    """The inverter that drives one output, as its kit device lines under the kit's node names."""

    cell: str
    pin: str
    input: str
    supply: str
    ground: str
    lines: tuple[str, ...]

    @property
    def name(self) -> str:
        return f"ipora_stage_{self.cell}_{self.pin}"

    @property
    def ports(self) -> tuple[str, str, str, str]:
        return (self.pin, self.input, self.supply, self.ground)

    @property
    def subckt(self) -> str:
        return "\n".join((f".subckt {self.name} {' '.join(self.ports)}", *self.lines, ".ends")) + "\n"


def cut_stage(spice_path, cell: str, pin: str) -> Stage:
    try:
        ports, devices = kit.read_subckt(spice_path, cell)
    except kit.KitError as error:
        raise DriverError(f"cell {cell}: {error}") from None
    if pin not in ports:
        raise DriverError(f"cell {cell} has no pin {pin}")
    try:
        input_node = kit.output_stage_input(devices, pin)
    except kit.KitError as error:
        raise DriverError(f"cell {cell}: {error}") from None

    # output_stage_input has checked that exactly one nmos and one pmos have their drain here
    stage = [device for device in devices if device.drain == pin]
    pull_up = next(device for device in stage if "pmos" in device.model.lower())
    pull_down = next(device for device in stage if "nmos" in device.model.lower())
    extra = {device.bulk for device in stage} - {pull_up.source, pull_down.source}
    if extra:
        raise DriverError(f"cell {cell} output {pin}: the stage has its bulk on {', '.join(sorted(extra))}, "
                          f"not on its supply nodes")

    try:
        block = spice.subckt_text(spice_path, cell).splitlines()
    except spice.SpiceError as error:
        raise DriverError(f"cell {cell}: {error}") from None
    lines = []
    for device in stage:
        starts = [k for k, line in enumerate(block) if line.split()[:1] == [device.name]]
        if len(starts) != 1:
            raise DriverError(f"{spice_path}: cell {cell} has {len(starts)} lines for device {device.name}")
        end = starts[0] + 1
        while end < len(block) and block[end].startswith("+"):
            end += 1
        lines.extend(block[starts[0]:end])
    return Stage(cell, pin, input_node, pull_up.source, pull_down.source, tuple(lines))


def sweep(vdd: float) -> np.ndarray:
    """The swept voltages of both nodes, from -0.2 V to VDD + 0.2 V."""
    return np.linspace(-MARGIN_V, vdd + MARGIN_V, POINTS)


def dc_table(stage: Stage, corner: Corner, run_root, paths: kit.KitPaths) -> Table:
    """Sweep the stage at one corner; the table gives the current into the output in amperes."""
    low, high = -MARGIN_V, corner.vdd + MARGIN_V
    deck = spice.render(
        "driver_dc.sp",
        title=f"{stage.cell} {stage.pin} output stage at {corner.name}",
        section=corner.section,
        temp=corner.temp,
        options=DC_OPTIONS,
        vdd=corner.vdd,
        stage=stage.name,
        # with nine digits the step can round up, and ngspice then stops one point short
        low=f"{low:.15g}",
        high=f"{high:.15g}",
        step=f"{(high - low) / (POINTS - 1):.15g}",
        data=DATA_FILE,
    )
    folder = Path(run_root) / corner.name / stage.cell / f"driver_dc_{stage.pin}"
    job = spice.Job(folder, deck, (), files={"stage.sp": stage.subckt})
    spice.run(job, spice.spiceinit_text(paths.spiceinit), paths.root.parent)
    return read_current_table(folder, corner.vdd)


def read_wrdata(folder, name: str, columns: tuple[str, ...]) -> np.ndarray:
    """The rows of a file that wrdata left in a run folder, under its header of column names; a
    missing or cut-short file, a row of the wrong width and a value that is not a finite number fail."""
    folder = Path(folder)
    try:
        text = (folder / name).read_text()
    except FileNotFoundError:
        raise DriverError(f"{folder}: ngspice wrote no {name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DriverError(f"{folder}: cannot read {name} ({error})") from None
    if not text.endswith("\n"):
        raise DriverError(f"{folder}: {name} is truncated, its last line is not ended")

    lines = text.splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise DriverError(f"{folder}: {name} does not begin with the columns {' '.join(columns)}")
    data = np.empty((len(lines) - 1, len(columns)))
    for k, line in enumerate(lines[1:]):
        words = line.split()
        if len(words) != len(columns):
            raise DriverError(f"{folder}: {name} line {k + 2} has {len(words)} fields, "
                              f"expected {len(columns)}: {line.strip()!r}")
        try:
            data[k] = [float(word) for word in words]
        except ValueError:
            raise DriverError(f"{folder}: {name} line {k + 2} holds a value that is not a number: "
                              f"{line.strip()!r}") from None
        if not np.all(np.isfinite(data[k])):
            raise DriverError(f"{folder}: {name} line {k + 2} holds a value that is not a number: "
                              f"{line.strip()!r}")
    return data


def read_current_table(folder, vdd: float) -> Table:
    """The table that wrdata left in a run folder: index_1 V(out), index_2 V(in), both in volts."""
    data = read_wrdata(folder, DATA_FILE, _COLUMNS)
    if len(data) != POINTS * POINTS:
        raise DriverError(f"{folder}: {DATA_FILE} holds {len(data)} points, expected {POINTS} by {POINTS}")

    # V(out) runs fastest
    volts = sweep(vdd)
    values = np.empty((POINTS, POINTS))
    for k, (scale, out, into, current) in enumerate(data):
        i, j = k % POINTS, k // POINTS
        if (abs(scale - volts[i]) > _VOLTAGE_TOLERANCE or abs(out - volts[i]) > _VOLTAGE_TOLERANCE
                or abs(into - volts[j]) > _VOLTAGE_TOLERANCE):
            raise DriverError(f"{folder}: {DATA_FILE} line {k + 2} is at V(out) = {out:g} V, V(in) = {into:g} V, "
                              f"expected {volts[i]:g} V and {volts[j]:g} V of the sweep for VDD = {vdd:g} V")
        values[i, j] = current
    return Table(tuple(volts), tuple(volts), values)


# recording of the input waveform

RECORD_FILE = "wave.txt"
# the cell's instance in the transient decks
INSTANCE = "xdut"
# the cut of an edge begins this long before its clock ramp
RECORD_LEAD_S = 20e-12
# ngspice may end a hair before its stop time, so the run goes on past the end measure
RECORD_TAIL_S = 0.02e-9
SETTLED_FRACTION = characterize.SETTLED_FRACTION


@dataclass(frozen=True, eq=False)
class Recording:
    """One output edge of the cell's clock arc, against time from the 50 percent point of the clock.

    Times are in seconds and voltages in volts, and edge is the direction of the output. The
    delay and transition are the arc's own measures of the run.
    """

    edge: str
    slew_ns: float
    load_pf: float
    vdd: float
    t: np.ndarray
    v_clock: np.ndarray
    v_in: np.ndarray
    v_out: np.ndarray
    delay_ns: float
    transition_ns: float
    folder: Path


@dataclass
class _Pending:
    """A recording run that is ready to go: its job, its measured edges and where each edge's window ends."""

    stage: Stage
    slew_ns: float
    load_pf: float
    job: spice.Job
    edges: list
    ends: list[float]
    columns: tuple[str, ...]
    drive: Drive


def clock_arc(cell) -> arcs.Arc:
    """The arc on the cell's clock, whose one run moves every output up and down."""
    arc = arcs.cell_arcs(cell)[0]
    if arc.edges_per_run != 2:
        raise DriverError(f"{cell.name}: arc {arc.name} measures {arc.edges_per_run} edges in a run, not 2")
    return arc


@dataclass(frozen=True)
class Drive:
    """The arc whose run records a stage's input, and the side state of that run."""

    arc: arcs.Arc
    state: tuple[tuple[str, int], ...]

    @property
    def levels(self) -> dict[str, int]:
        return dict(self.state)

    @property
    def sequence(self):
        return self.arc.sequence(self.levels)


def driving_arc(cell, related: str | None = None, state: Mapping[str, int] | None = None) -> Drive:
    """The arc on the related pin (the cell's first arc when none is named) and its side state.

    A latch drives its output through its enable arc and its data arc alike, so each is named.
    A clock gate is recorded with its first enable (GATE) high and the others low, so that the
    latch inside it holds the gate open from before the clock edge. Any other arc takes its
    first side state. A state that is given is taken as it is.
    """
    found = arcs.cell_arcs(cell)
    if related is None:
        arc = found[0]
    else:
        named = [arc for arc in found if arc.related == related]
        if len(named) != 1:
            raise DriverError(f"{cell.name} has no arc on {related}; its arcs are "
                              f"{', '.join(arc.name for arc in found)}")
        arc = named[0]
    if arc.edges_per_run != 2:
        raise DriverError(f"{cell.name}: arc {arc.name} measures {arc.edges_per_run} edges in a run, not 2")

    if state is None:
        if cell.function.kind == "clock_gate":
            _, enables, _, _ = arcs.gate_pins(cell)
            wanted = {pin: int(k == 0) for k, pin in enumerate(enables)}
            if wanted not in arc.states:
                raise DriverError(f"{cell.name}: arc {arc.name} has no side state {arc.label(wanted)}")
            state = wanted
        else:
            state = arc.states[0]
    return Drive(arc, tuple(state.items()))


def record_columns(stage: Stage, clock: str) -> tuple[str, ...]:
    """The columns of the recording file: time, the clock pin, the stage input inside the cell and the output."""
    return ("time", f"v({clock.lower()})", f"v({INSTANCE}.{stage.input.lower()})", f"v({stage.pin.lower()})")


def load_lines(cell: characterize.CellView, pin: str, load_pf: float, others_pf: float) -> str:
    """Capacitors on every output of the cell: load_pf on pin and others_pf on the rest."""
    if pin not in cell.outputs:
        raise DriverError(f"{cell.name} has no output {pin}")
    return "\n".join(f"cload_{out.lower()} {out.lower()} 0 {(load_pf if out == pin else others_pf) * 1e-12:.6e}"
                     for out in cell.outputs)


def _record_job(bench: characterize.Bench, stage: Stage, slew_ns: float, load_pf: float,
                others_pf: float | None = None, drive: Drive | None = None) -> _Pending:
    if stage.cell != bench.cell.name:
        raise DriverError(f"the stage of {stage.cell} {stage.pin} is not on the bench of {bench.cell.name}")
    drive = drive or driving_arc(bench.cell)
    arc = drive.arc
    waves, timed, stop = bench.timeline(drive.sequence, slew_ns, load_pf)

    # each measured edge's window ends where the next input edge, or the run, begins
    starts = [t for _, t in timed] + [stop]
    edges, ends = [], []
    for k, (step, t) in enumerate(timed):
        if step.measured:
            edges.append(characterize.Edge(f"e{len(edges) + 1}", step.pin, step.level == 1, t, step.measured))
            ends.append(starts[k + 1])
    for edge in edges:
        if stage.pin not in [measured.out for measured in edge.outputs]:
            raise DriverError(f"{bench.cell.name}: arc {arc.name} does not move {stage.pin} on edge {edge.name}")

    # with autostop the run would end on the last arc measure, before the output has settled
    pin = stage.pin.lower()
    measures = {f"{pin}_end": f".meas tran {pin}_end find v({pin}) at={stop:.6e}"}
    columns = record_columns(stage, arc.related)
    extra = {"data": RECORD_FILE, "probes": " ".join(columns[1:]), "end": f"{stop:.6e}"}
    folder = f"driver_record_{stage.pin}{record_tag(bench.cell, drive)}/{characterize.point_tag(slew_ns, load_pf)}"
    loads = None if others_pf is None else load_lines(bench.cell, stage.pin, load_pf, others_pf)
    job = bench.job(folder, waves, edges, load_pf, stop + RECORD_TAIL_S, template="driver_record.sp",
                    extra=extra, measures=measures, load_lines=loads)
    return _Pending(stage, slew_ns, load_pf, job, edges, ends, columns, drive)


def record_tag(cell, drive: Drive) -> str:
    """What a recording's folder adds to its pin's name: nothing on the cell's first arc in its
    first state, else the arc's pin and the state."""
    first = arcs.cell_arcs(cell)[0]
    if drive.arc.name == first.name and drive.levels == first.states[0]:
        return ""
    return f"_{drive.arc.related.lower()}_{drive.arc.tag(drive.levels)}"


def _data_folder(job: spice.Job) -> Path:
    # the finer deck runs only when the first one failed, and its folder is wiped with the first's
    if job.finer is not None and (job.finer.folder / "run.log").exists():
        return job.finer.folder
    return job.folder


def _finish(bench: characterize.Bench, pending: _Pending, values: dict) -> tuple[Recording, ...]:
    folder = _data_folder(pending.job)
    data = read_recording(folder, pending.columns)
    found = []
    for edge, end in zip(pending.edges, pending.ends):
        measured = next(m for m in edge.outputs if m.out == pending.stage.pin)
        delay, transition = characterize.edge_results(edge, values, bench.vdd, folder)[measured]
        found.append(_cut(data, edge, end, measured.rise, bench.vdd, folder,
                          slew_ns=pending.slew_ns, load_pf=pending.load_pf, delay_ns=delay,
                          transition_ns=transition))
    if len({recording.edge for recording in found}) != len(found):
        raise DriverError(f"{folder}: {pending.stage.pin} moves the same way on more than one clock edge")
    return tuple(found)


def crossing(time: np.ndarray, volts: np.ndarray, level: float, rising: bool) -> float | None:
    """The first time the waveform passes level in the given direction, linearly interpolated."""
    beyond = volts >= level if rising else volts <= level
    hits = np.nonzero(~beyond[:-1] & beyond[1:])[0]
    if not hits.size:
        return None
    k = hits[0]
    return float(time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k]))


def _cut(data: np.ndarray, edge, end: float, rises: bool, vdd: float, folder: Path, **figures) -> Recording:
    """One edge out of the run: from shortly before the clock ramp until V(out) and V(in) have settled."""
    time, clock, into, out = data.T
    sense = "rise" if rises else "fall"
    first = int(np.searchsorted(time, edge.t - RECORD_LEAD_S, side="right")) - 1
    last = int(np.searchsorted(time, end, side="right")) - 1
    if first < 0 or last <= first:
        raise DriverError(f"{folder}: {RECORD_FILE} does not cover the clock edge at {edge.t:.6e} s")

    zero = crossing(time[first:last + 1], clock[first:last + 1], 0.5 * vdd, edge.rise)
    if zero is None:
        raise DriverError(f"{folder}: the clock does not pass VDD/2 on the edge at {edge.t:.6e} s")

    # V(in) moves the other way, from the rail where V(out) ends
    out_rail = vdd if rises else 0.0
    in_rail = vdd - out_rail
    if abs(into[first] - out_rail) > SETTLED_FRACTION * vdd:
        raise DriverError(f"{folder}: V(in) is at {into[first]:.4g} V, not at {out_rail:g} V, before the clock "
                          f"edge at {edge.t:.6e} s")

    # A stage input on a latch node, such as net5 under Q_N of sg13g2_dfrbp_2, can still be
    # 0.3 V short of its rail when V(out) has settled, so the cut waits for both.
    window = slice(first, last + 1)
    away = np.nonzero((np.abs(out[window] - out_rail) > SETTLED_FRACTION * vdd)
                      | (np.abs(into[window] - in_rail) > SETTLED_FRACTION * vdd))[0]
    if not away.size or first + away[-1] >= last:
        raise DriverError(f"{folder}: V(out) and V(in) have not settled within {SETTLED_FRACTION:.0%} of "
                          f"{out_rail:g} V and {in_rail:g} V before {end:.6e} s on the {sense} edge")
    cut = slice(first, first + away[-1] + 2)
    return Recording(edge=sense, vdd=vdd, t=time[cut] - zero, v_clock=clock[cut], v_in=into[cut],
                     v_out=out[cut], folder=folder, **figures)


def read_recording(folder, columns: tuple[str, ...]) -> np.ndarray:
    """The columns that wrdata left in a run folder, one row per time point of the run."""
    data = read_wrdata(folder, RECORD_FILE, columns)
    if len(data) < 2:
        raise DriverError(f"{folder}: {RECORD_FILE} holds {len(data)} time points")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise DriverError(f"{folder}: {RECORD_FILE} line {k + 3} does not move on in time from "
                          f"{data[k, 0]:.6e} s")
    return data


def record(bench: characterize.Bench, stage: Stage, slew_ns: float, load_pf: float,
           others_pf: float | None = None, drive: Drive | None = None) -> tuple[Recording, ...]:
    """The stage's two output edges on the clock arc at one slew and lumped load, in the order of the run.

    With others_pf, only the stage's own output carries the load and the cell's other outputs
    carry others_pf; without it, every output carries the load.
    """
    pending = _record_job(bench, stage, slew_ns, load_pf, others_pf, drive)
    values = _run(bench, [pending])[0]
    return _finish(bench, pending, values)


def _run(bench: characterize.Bench, batch: list[_Pending]) -> list[dict]:
    """The batch's measures; a run whose output edge gave no measure fails with its cell and arc."""
    try:
        return bench.run([pending.job for pending in batch], len(batch[0].edges))
    except spice.SpiceError as error:
        drive = batch[0].drive
        raise DriverError(f"{bench.cell.name}: a recording run of arc {drive.arc.name} with "
                          f"{drive.arc.label(drive.levels)} failed, as one whose arc moves no {batch[0].stage.pin} "
                          f"edge does ({error})") from None


def recordings(bench: characterize.Bench, stage: Stage, slews: Iterable[float], loads: Iterable[float],
               others_pf: float | None = None, drive: Drive | None = None) -> dict[tuple[str, float, float], Recording]:
    """Recordings at every slew and load, run as one batch and keyed by (edge, slew, load)."""
    loads = list(loads)
    batch = [_record_job(bench, stage, slew, load, others_pf, drive) for slew in slews for load in loads]
    if not batch:
        return {}
    results = _run(bench, batch)
    found = {}
    for pending, values in zip(batch, results):
        for recording in _finish(bench, pending, values):
            found[(recording.edge, pending.slew_ns, pending.load_pf)] = recording
    return found


def vin_shift_ps(recs: dict[tuple[str, float, float], Recording]) -> dict[tuple[str, float], float]:
    """Per edge and slew, how far the 50 percent point of V(in) moves from the smallest to the largest load."""
    groups: dict[tuple[str, float], dict[float, Recording]] = {}
    for (edge, slew, load), recording in recs.items():
        groups.setdefault((edge, slew), {})[load] = recording
    shifts = {}
    for key, by_load in sorted(groups.items()):
        if len(by_load) < 2:
            raise DriverError(f"the {key[0]} edge at {key[1]} ns has a recording at one load only")
        times = []
        for load in (min(by_load), max(by_load)):
            recording = by_load[load]
            found = crossing(recording.t, recording.v_in, 0.5 * recording.vdd, recording.edge == "fall")
            if found is None:
                raise DriverError(f"{recording.folder}: V(in) does not pass VDD/2 on the {recording.edge} edge")
            times.append(found)
        shifts[key] = (times[1] - times[0]) * 1e12
    return shifts


# the stage's own and Miller capacitances

# samples where V(in) or V(out) moves faster than this share of its fastest rate enter the fit
FIT_RATE_SHARE = 0.02
# Both capacitances are held at zero or more. Where the free least-squares fit gives one of them
# below zero, the held fit stands only if its residual is at most this much larger (as a share of
# the RMS table current); otherwise the data ask for a negative capacitance and the fit fails.
FIT_BOUND_RESIDUAL = 0.005


@dataclass(frozen=True)
class CapacitanceFit:
    """C_out from the output to ground and C_m from the input to the output, in farads.

    The residual is the RMS of the fit's residual current over the RMS of the table current,
    both over the samples fitted.
    """

    c_out: float
    c_miller: float
    residual: float
    samples: int
    held_at_zero: tuple[str, ...] = ()
    # how much holding a capacitance at zero raised the residual
    residual_rise: float = 0.0


def fit_capacitances(table: Table, recording: Recording | Iterable[Recording],
                     load_pf: float | None = None) -> CapacitanceFit:
    """C_out and C_m by least squares on KCL at the output node over the samples of the edge.

    KCL reads I_table(V(out), V(in)) + C_m d(V(in) - V(out))/dt = (C_out + C_load) dV(out)/dt.
    Several recordings are fitted jointly. The load is that of each recording unless given.
    """
    group = (recording,) if isinstance(recording, Recording) else tuple(recording)
    if not group:
        raise DriverError("no recording to fit")
    where = ", ".join(sorted({str(rec.folder) for rec in group}))
    rates, targets, currents, weights = [], [], [], []
    for rec in group:
        load = (rec.load_pf if load_pf is None else load_pf) * 1e-12
        rate_in = np.gradient(rec.v_in, rec.t)
        rate_out = np.gradient(rec.v_out, rec.t)
        keep = ((np.abs(rate_out) >= FIT_RATE_SHARE * np.abs(rate_out).max())
                | (np.abs(rate_in) >= FIT_RATE_SHARE * np.abs(rate_in).max()))
        try:
            current = np.array([table.lookup(out, into) for out, into in zip(rec.v_out[keep], rec.v_in[keep])])
        except TableError as error:
            raise DriverError(f"{rec.folder}: the {rec.edge} edge leaves the current table: {error}") from None

        # each sample stands for its share of the time, so the fit does not follow the step control
        rates.append(np.column_stack([rate_out[keep], rate_out[keep] - rate_in[keep]]))
        targets.append(current - load * rate_out[keep])
        currents.append(current)
        weights.append(np.gradient(rec.t)[keep])
    rate, target = np.vstack(rates), np.concatenate(targets)
    current, weight = np.concatenate(currents), np.concatenate(weights)
    if len(target) < 3:
        raise DriverError(f"{where}: only {len(target)} samples of the edge to fit")

    root = np.sqrt(weight)
    matrix, right = rate * root[:, None] * 1e-15, target * root
    scale = math.sqrt(np.sum(weight * current**2))

    def residual_of(x_ff):
        return float(np.linalg.norm(matrix @ x_ff - right)) / scale

    free, *_ = np.linalg.lstsq(matrix, right, rcond=None)
    held = ()
    solution = free
    if np.any(free < 0):
        solution = optimize.lsq_linear(matrix, right, bounds=(0.0, np.inf), method="bvls").x
        held = tuple(name for name, value in zip(("C_out", "C_m"), solution) if value <= 0)
        if residual_of(solution) - residual_of(free) > FIT_BOUND_RESIDUAL:
            raise DriverError(f"{where}: the free fit gives C_out = {free[0]:.4g} fF and C_m = {free[1]:.4g} fF, "
                              f"and holding both at zero or more raises the residual from "
                              f"{residual_of(free) * 100:.2f} to {residual_of(solution) * 100:.2f} percent, past "
                              f"{FIT_BOUND_RESIDUAL * 100:g} points; the capacitances must not be negative")
    c_out, c_miller = (float(value) * 1e-15 for value in solution)
    if c_out + c_miller <= 0:
        raise DriverError(f"{where}: the fit gives C_out = {c_out * 1e15:.4g} fF and C_m = {c_miller * 1e15:.4g} fF, "
                          f"no capacitance at all")
    return CapacitanceFit(c_out, c_miller, residual_of(solution), len(target), held,
                          residual_of(solution) - residual_of(free))
