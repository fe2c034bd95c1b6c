"""Grids, arcs, side states and measurement into tables.

A cell's arcs are measured by transient decks of the whole transistor netlist, one ngspice
run per grid point and side state. Side states are screened at the four corners of the grid
and the whole grid is measured in each state that was slowest somewhere; the written value is
the slowest. Each table is then checked by direct runs wherever its second differences, or a
change of the slowest side state, predict that bilinear interpolation may miss the bound, for a
fixed number of rounds, and every value written is a measured one.
"""

from __future__ import annotations

import json
import math
import re
import threading
import tomllib
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path

import numpy as np

from ipora import kit
from ipora.cells import arcs, constraint_runs
from ipora.cells.table import SharedCheck, Table, shared_checks, within_bound
from ipora.corners import Corner, parse
from ipora.run import spice

SETTINGS_KEYS = {
    "cells": list,
    "corners": list,
    "left_out": list,
    "extra_loads_pf": list,
    "integration_method": str,
    "reltol": (int, float),
    "chgtol": (int, float),
    "trtol": (int, float),
    "print_step_ps": (int, float),
    "max_step_ps": (int, float),
    "step_tightenings": int,
    "refinement_share": (int, float),
    "refinement_rounds": int,
    "capacitance_slew_ns": (int, float),
    "pilot_settle_ns_per_pf": (int, float),
    "settle_time_constants": (int, float),
    "budget_edges": int,
    "driver_models": list,
    "driver_models_left_out": list,
    "cell_corners": dict,
    "constraint_cells": list,
    "constraint_corners": list,
    "constraint_budget_runs": int,
    "constraint_groups": list,
}
# the groups of a constraint table's timing_type, all measured unless constraint_groups narrows them
CONSTRAINT_GROUP_NAMES = ("setup", "hold", "recovery", "removal", "min_pulse_width")
# keys that a settings file may leave out, with their values then
OPTIONAL_SETTINGS = {"cell_corners": {}, "constraint_cells": [], "constraint_corners": [], "constraint_budget_runs": 0,
                     "constraint_groups": list(CONSTRAINT_GROUP_NAMES)}


INTEGRATION_METHODS = ("trap", "gear")
_PIN = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
# Gap after an edge that only sets up a state. At 0.3 ns the data of sg13g2_sdfbbp_1 at
# ss_1p08V_125C arrived close to its setup time and pushed clock-to-Q out by up to 85 ps at the
# fastest clock slew; at 1 ns every side state gave the settled delay within 0.1 ps.
SETUP_GAP_S = 1.0e-9
CHARGE_WINDOW_S = 1.0e-9
CHARGE_TAIL_S = 0.02e-9
FINER_STEP = 0.9
# an output must be this close to its rail, as a fraction of VDD, when a measured edge starts
SETTLED_FRACTION = 0.01
# the kit's template of setup, hold, recovery and removal, whose index the pulse widths share
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    cells: tuple[str, ...]
    corners: tuple[str, ...]
    left_out: tuple[str, ...]
    extra_loads_pf: tuple[float, ...]
    integration_method: str
    reltol: float
    chgtol: float
    trtol: float
    print_step_ps: float
    max_step_ps: float
    step_tightenings: int
    refinement_share: float
    refinement_rounds: int
    capacitance_slew_ns: float
    pilot_settle_ns_per_pf: float
    settle_time_constants: float
    budget_edges: int
    driver_models: tuple[str, ...]
    driver_models_left_out: tuple[str, ...]
    # corners that only some cells run at, beside every cell's corners
    cell_corners: tuple[tuple[str, str], ...] = ()
    # the constraints are measured for every one of these cells at every one of these corners
    constraint_cells: tuple[str, ...] = ()
    constraint_corners: tuple[str, ...] = ()
    constraint_budget_runs: int = 0
    constraint_groups: tuple[str, ...] = CONSTRAINT_GROUP_NAMES

    def measures_constraints(self, cell: str, corner: str) -> bool:
        return cell in self.constraint_cells and corner in self.constraint_corners

    def tasks(self) -> list[tuple[str, str]]:
        """(corner, cell) of every cell at every corner, then those of cell_corners, in order."""
        found = [(corner, cell) for corner in self.corners for cell in self.cells]
        return found + [(corner, cell) for cell, corner in self.cell_corners]


def model_parts(model: str) -> tuple[str, str, str | None]:
    """The cell, the output and the related pin of the recorded arc of a driver model named
    CELL/PIN, or CELL/PIN/RELATED for a cell that drives its output through more than one arc."""
    parts = model.split("/")
    if len(parts) not in (2, 3) or not all(parts):
        raise CharacterizeError(f"driver model {model!r} is not CELL/PIN or CELL/PIN/RELATED")
    return parts[0], parts[1], parts[2] if len(parts) == 3 else None


def load_settings(path: Path) -> Settings:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CharacterizeError(f"settings file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterizeError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(SETTINGS_KEYS))
    if unknown:
        raise CharacterizeError(f"{path}: unknown keys {', '.join(unknown)}")
    data = {key: value for key, value in OPTIONAL_SETTINGS.items()} | data
    for key, kind in SETTINGS_KEYS.items():
        if key not in data:
            raise CharacterizeError(f"{path}: key {key} is missing")
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise CharacterizeError(f"{path}: key {key} has the wrong type")
    for key, kind in (("cells", str), ("corners", str), ("extra_loads_pf", (int, float)), ("driver_models", str),
                      ("driver_models_left_out", str)):
        for entry in data[key]:
            if not isinstance(entry, kind) or isinstance(entry, bool):
                raise CharacterizeError(f"{path}: key {key} holds {entry!r}, of the wrong type")
    for name in data["corners"]:
        parse(name)
    cell_corners = []
    for cell, corners in data["cell_corners"].items():
        if cell not in data["cells"] or not isinstance(corners, list):
            raise CharacterizeError(f"{path}: cell_corners entry {cell!r} is not a cell of the sample with a list")
        for name in corners:
            if not isinstance(name, str):
                raise CharacterizeError(f"{path}: cell_corners of {cell} holds {name!r}, not a corner name")
            parse(name)
            if name in data["corners"] or (cell, name) in cell_corners:
                raise CharacterizeError(f"{path}: cell_corners gives {cell} at {name} twice")
            cell_corners.append((cell, name))
    for entry in data["left_out"]:
        cell, _, corner = entry.partition("/") if isinstance(entry, str) else ("", "", "")
        if cell not in data["cells"] or corner not in data["corners"]:
            raise CharacterizeError(f"{path}: left_out entry {entry!r} is not CELL/CORNER of the sample")

    for key in ("driver_models", "driver_models_left_out"):
        doubles = sorted({entry for entry in data[key] if data[key].count(entry) > 1})
        if doubles:
            raise CharacterizeError(f"{path}: {key} lists {', '.join(doubles)} twice")
    for entry in data["driver_models"]:
        parts = entry.split("/")
        if (len(parts) not in (2, 3) or parts[0] not in data["cells"]
                or not all(_PIN.match(part) for part in parts[1:])):
            raise CharacterizeError(f"{path}: driver_models entry {entry!r} is not CELL/PIN or CELL/PIN/RELATED "
                                    f"of the sample")
    outputs = {"/".join(entry.split("/")[:2]) for entry in data["driver_models"] if entry.count("/") == 2}
    for entry in data["driver_models"]:
        if entry in outputs:
            raise CharacterizeError(f"{path}: driver_models lists {entry} beside models of its arcs "
                                    f"({entry}/RELATED), which would bench one arc twice")
    for entry in data["driver_models_left_out"]:
        if entry not in data["driver_models"]:
            raise CharacterizeError(f"{path}: driver_models_left_out entry {entry!r} is not in driver_models")

    if data["integration_method"] not in INTEGRATION_METHODS:
        raise CharacterizeError(f"{path}: integration_method {data['integration_method']!r} is not one of "
                                f"{', '.join(INTEGRATION_METHODS)}")
    for key in ("reltol", "chgtol", "trtol", "print_step_ps", "max_step_ps"):
        if not math.isfinite(data[key]) or data[key] <= 0:
            raise CharacterizeError(f"{path}: {key} must be a positive number, not {data[key]}")
    if data["reltol"] >= 1:
        raise CharacterizeError(f"{path}: reltol {data['reltol']} must be below 1")
    if data["max_step_ps"] < data["print_step_ps"]:
        raise CharacterizeError(f"{path}: max_step_ps must be at least print_step_ps")
    if data["step_tightenings"] < 0:
        raise CharacterizeError(f"{path}: step_tightenings must not be negative")
    if not 0 < data["refinement_share"] <= 1:
        raise CharacterizeError(f"{path}: refinement_share must lie in (0, 1], not {data['refinement_share']}")
    if data["refinement_rounds"] < 0:
        raise CharacterizeError(f"{path}: refinement_rounds must not be negative")
    for key in ("pilot_settle_ns_per_pf", "settle_time_constants"):
        if data[key] <= 0:
            raise CharacterizeError(f"{path}: {key} must be positive")
    if data["budget_edges"] < 1:
        raise CharacterizeError(f"{path}: budget_edges must be at least 1")
    task_corners = set(data["corners"]) | {corner for _, corner in cell_corners}
    for key, known in (("constraint_cells", set(data["cells"])), ("constraint_corners", task_corners)):
        for entry in data[key]:
            if entry not in known:
                raise CharacterizeError(f"{path}: {key} entry {entry!r} is not one of the sample's")
        if len(set(data[key])) != len(data[key]):
            raise CharacterizeError(f"{path}: {key} lists an entry twice")
    if bool(data["constraint_cells"]) != bool(data["constraint_corners"]):
        raise CharacterizeError(f"{path}: constraint_cells and constraint_corners must both be given or both empty")
    if data["constraint_cells"] and data["constraint_budget_runs"] < 1:
        raise CharacterizeError(f"{path}: constraint_budget_runs must be at least 1 when constraints are measured")
    for entry in data["constraint_groups"]:
        if entry not in CONSTRAINT_GROUP_NAMES:
            raise CharacterizeError(f"{path}: constraint_groups entry {entry!r} is not one of "
                                    f"{', '.join(CONSTRAINT_GROUP_NAMES)}")
    if not data["constraint_groups"] or len(set(data["constraint_groups"])) != len(data["constraint_groups"]):
        raise CharacterizeError(f"{path}: constraint_groups must list each group once, and at least one")
    if data["constraint_budget_runs"] < 0:
        raise CharacterizeError(f"{path}: constraint_budget_runs must not be negative")
    return Settings(
        cells=tuple(data["cells"]),
        corners=tuple(data["corners"]),
        left_out=tuple(data["left_out"]),
        extra_loads_pf=tuple(float(x) for x in data["extra_loads_pf"]),
        integration_method=data["integration_method"],
        reltol=float(data["reltol"]),
        chgtol=float(data["chgtol"]),
        trtol=float(data["trtol"]),
        print_step_ps=float(data["print_step_ps"]),
        max_step_ps=float(data["max_step_ps"]),
        step_tightenings=data["step_tightenings"],
        refinement_share=float(data["refinement_share"]),
        refinement_rounds=data["refinement_rounds"],
        capacitance_slew_ns=float(data["capacitance_slew_ns"]),
        pilot_settle_ns_per_pf=float(data["pilot_settle_ns_per_pf"]),
        settle_time_constants=float(data["settle_time_constants"]),
        budget_edges=data["budget_edges"],
        driver_models=tuple(data["driver_models"]),
        driver_models_left_out=tuple(data["driver_models_left_out"]),
        cell_corners=tuple(cell_corners),
        constraint_cells=tuple(data["constraint_cells"]),
        constraint_corners=tuple(data["constraint_corners"]),
        constraint_budget_runs=data["constraint_budget_runs"],
        constraint_groups=tuple(data["constraint_groups"]),
    )


# side states and the slowest pick

def slowest(delays: dict) -> object:
    """The side state with the largest delay; ties go to the state listed first."""
    if not delays:
        raise CharacterizeError("no side state to choose from")
    for state, value in delays.items():
        if not np.isfinite(value):
            raise CharacterizeError(f"side state {state} has no finite delay: {value}")
    best = None
    for state, value in delays.items():
        if best is None or value > delays[best]:
            best = state
    return best


# stimulus

class Waves:
    """Piecewise-linear levels of the input pins, edge by edge."""

    def __init__(self, vdd: float):
        self.vdd = vdd
        self.points: dict[str, list[tuple[float, float]]] = {}

    def start(self, pin: str, level: int):
        self.points[pin] = [(0.0, level * self.vdd)]

    def level(self, pin: str) -> float:
        return self.points[pin][-1][1]

    def edge(self, pin: str, t: float, level: int, ramp: float):
        last_t, last_v = self.points[pin][-1]
        if t <= last_t:
            raise CharacterizeError(f"edge on {pin} at {t} s does not follow the last one at {last_t} s")
        if last_v == level * self.vdd:
            raise CharacterizeError(f"edge on {pin} at {t} s does not change its level")
        self.points[pin] += [(t, last_v), (t + ramp, level * self.vdd)]

    def sources(self) -> str:
        lines = []
        for pin, points in self.points.items():
            pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl})")
        return "\n".join(lines)


@dataclass
class Edge:
    """A measured input edge at time t and the output edges it causes."""

    name: str
    pin: str
    rise: bool
    t: float
    outputs: tuple


def edge_measures(edge: Edge, vdd: float, thresholds: dict) -> list[str]:
    def level(key):
        return thresholds[key] / 100.0 * vdd

    lines = []
    sense = "rise" if edge.rise else "fall"
    trig_v = level("input_threshold_pct_rise" if edge.rise else "input_threshold_pct_fall")
    for measured in edge.outputs:
        node = measured.out.lower()
        tag = f"{edge.name}_{node}"
        out_sense = "rise" if measured.rise else "fall"
        half = level(f"output_threshold_pct_{out_sense}")
        low, high = level(f"slew_lower_threshold_pct_{out_sense}"), level(f"slew_upper_threshold_pct_{out_sense}")
        first, second = (low, high) if measured.rise else (high, low)
        lines += [
            f".meas tran {tag}_start find v({node}) at={edge.t:.6e}",
            f".meas tran {tag}_delay trig v({edge.pin.lower()}) val={trig_v:.6g} td={edge.t:.6e} {sense}=1"
            f" targ v({node}) val={half:.6g} td={edge.t:.6e} {out_sense}=1",
            f".meas tran {tag}_slew trig v({node}) val={first:.6g} td={edge.t:.6e} {out_sense}=1"
            f" targ v({node}) val={second:.6g} td={edge.t:.6e} {out_sense}=1",
        ]
    return lines


def edge_results(edge: Edge, values: dict, vdd: float, folder) -> dict:
    """(delay, slew) in ns per measured output; each output must sit at its old rail when the edge starts."""
    found = {}
    for measured in edge.outputs:
        tag = f"{edge.name}_{measured.out.lower()}"
        start = values[f"{tag}_start"]
        rail = 0.0 if measured.rise else vdd
        if abs(start - rail) > SETTLED_FRACTION * vdd:
            raise spice.SpiceError(
                f"{folder}: {measured.out} is at {start:.4g} V, not settled at {rail:g} V when {edge.name} starts"
            )
        found[measured] = (values[f"{tag}_delay"] * 1e9, values[f"{tag}_slew"] * 1e9)
    return found


def edge_measure_names(edge: Edge) -> list[str]:
    names = []
    for measured in edge.outputs:
        tag = f"{edge.name}_{measured.out.lower()}"
        names += [f"{tag}_start", f"{tag}_delay", f"{tag}_slew"]
    return names


# the cell and its bench

@dataclass
class CellView:
    """What the kit says about one cell."""

    name: str
    ports: list[tuple[str, str]]
    function: kit.CellFunction
    area: float
    subckt: str
    stage_inputs: dict[str, str]

    @property
    def outputs(self) -> list[str]:
        return [pin for pin, direction in self.ports if direction == "O"]

    @property
    def inputs(self) -> list[str]:
        return [pin for pin, direction in self.ports if direction == "I"]

    def nodes(self) -> str:
        return " ".join(pin.lower() for pin, _ in self.ports)


def cell_view(paths: kit.KitPaths, cdl: dict, sizes: dict, name: str) -> CellView:
    ports = cdl[name]
    _, devices = kit.read_subckt(paths.spice, name)
    function = kit.read_verilog_function(paths.verilog, paths.udp, name)
    outputs = [pin for pin, direction in ports if direction == "O"]
    return CellView(
        name=name,
        ports=ports,
        function=function,
        area=kit.cell_area(sizes, name),
        subckt=spice.subckt_text(paths.spice, name),
        stage_inputs={out: kit.output_stage_input(devices, out) for out in outputs},
    )


@dataclass
class Bench:
    """Renders and runs the decks of one cell at one corner."""

    cell: CellView
    corner: Corner
    header: kit.LibertyHeader
    settings: Settings
    paths: kit.KitPaths
    run_root: Path
    step_scale: float = 1.0
    reltol_scale: float = 1.0
    # the largest time step chosen by the step check for this cell and corner
    max_step_ps: float | None = None
    # output time constants per pF from the pilot: the slowest sizes the settling windows
    slow_tau_ns_per_pf: float | None = None
    fast_tau_ns_per_pf: float | None = None
    counts: dict = field(default_factory=lambda: new_ledger())
    ledger: dict = field(default_factory=lambda: new_ledger())

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def ramp(self, slew_ns: float) -> float:
        """Full-swing ramp time in seconds for a 20 to 80 percent slew."""
        low = self.header.thresholds["slew_lower_threshold_pct_rise"]
        high = self.header.thresholds["slew_upper_threshold_pct_rise"]
        return slew_ns * 1e-9 / ((high - low) / 100.0)

    @property
    def step_ps(self) -> float:
        """The largest time step; ngspice's truncation-error control sets the steps below it."""
        chosen = self.settings.max_step_ps if self.max_step_ps is None else self.max_step_ps
        return self.step_scale * chosen

    @property
    def options(self) -> str:
        s = self.settings
        return (f"method={s.integration_method} reltol={s.reltol * self.reltol_scale:.6g} chgtol={s.chgtol:.6g} "
                f"trtol={s.trtol:.6g} autostop")

    @property
    def settle_ns_per_pf(self) -> float:
        if self.slow_tau_ns_per_pf is None:
            return self.settings.pilot_settle_ns_per_pf
        return self.settings.settle_time_constants * self.slow_tau_ns_per_pf

    def settle(self, slew_ns: float, load_pf: float) -> float:
        """Window after an edge that moves an output: the ramp, 1 ns, and the load's share."""
        return self.ramp(slew_ns) + 1.0e-9 + self.settle_ns_per_pf * 1e-9 * load_pf

    def job(self, folder: str, waves: Waves, edges: list[Edge], load_pf: float, stop: float,
            template: str = "arc.sp", extra: dict | None = None, measures: dict | None = None,
            template_measures: tuple[str, ...] = (), load_lines: str | None = None) -> spice.Job:
        if load_lines is None:
            load_lines = "\n".join(f"cload_{out.lower()} {out.lower()} 0 {load_pf * 1e-12:.6e}"
                                    for out in self.cell.outputs)
        lines = list((measures or {}).values())
        names = list(template_measures) + list(measures or {})
        for edge in edges:
            lines += edge_measures(edge, self.vdd, self.header.thresholds)
            names += edge_measure_names(edge)
        def deck(step_ps):
            return spice.render(
                template,
                title=f"{self.cell.name} {folder} at {self.corner.name}",
                section=self.corner.section,
                temp=self.corner.temp,
                options=self.options,
                vdd=self.vdd,
                sources=waves.sources(),
                nodes=self.cell.nodes(),
                cell=self.cell.name,
                loads=load_lines,
                step=f"{min(self.settings.print_step_ps, step_ps):.6g}p",
                max_step=f"{step_ps:.6g}p",
                stop=f"{stop:.6e}",
                measures="\n".join(lines),
                **(extra or {}),
            )

        # ngspice can stop on a time step too small where a ramp ends; the run is then made once
        # more with a slightly smaller largest step, which is at least as accurate
        path = self.run_root / self.corner.name / self.cell.name / folder
        files = {"cell.sp": self.cell.subckt}
        finer = spice.Job(path / "finer_step", deck(FINER_STEP * self.step_ps), tuple(names), files=files)
        return spice.Job(path, deck(self.step_ps), tuple(names), files=files, finer=finer)

    def timeline(self, seq: arcs.Sequence, slew_ns: float, load_pf: float,
                 extra_settle_s: float = 0.0) -> tuple[Waves, list, float]:
        """Waves for a sequence; returns the waves, (step, start time) pairs and the stop time.

        extra_settle_s is added after every measured edge, for a load whose far end settles later
        than a lumped load of the same capacitance would."""
        if not math.isfinite(extra_settle_s) or extra_settle_s < 0:
            raise CharacterizeError(f"extra settling time {extra_settle_s!r} s must be finite and not negative")
        fastest = self.header.delay_index_1[0]
        fast = self.ramp(fastest)
        waves = Waves(self.vdd)
        for pin, level in seq.start.items():
            waves.start(pin, level)
        missing = [pin for pin in self.cell.inputs if pin not in seq.start]
        if missing:
            raise CharacterizeError(f"{self.cell.name}: sequence gives no level for {', '.join(missing)}")
        t, timed = SETUP_GAP_S, []
        for step in seq.steps:
            timed.append((step, t))
            if step.measured:
                waves.edge(step.pin, t, step.level, self.ramp(slew_ns))
                t += self.settle(slew_ns, load_pf) + extra_settle_s
            elif step.charge:
                waves.edge(step.pin, t, step.level, self.ramp(slew_ns))
                t += self.ramp(slew_ns) + CHARGE_WINDOW_S
            else:
                waves.edge(step.pin, t, step.level, fast)
                t += self.settle(fastest, load_pf) if step.settle else SETUP_GAP_S
        return waves, timed, t

    def sequence_job(self, seq: arcs.Sequence, slew_ns: float, load_pf: float, folder: str):
        waves, timed, stop = self.timeline(seq, slew_ns, load_pf)
        edges = [Edge(f"e{n}", step.pin, step.level == 1, t, step.measured)
                 for n, (step, t) in enumerate([x for x in timed if x[0].measured], 1)]
        return self.job(folder, waves, edges, load_pf, stop), edges

    def run(self, jobs: list[spice.Job], edges_per_job: int) -> list[dict]:
        with _LEDGER_LOCK:
            edges = self.ledger["edges"] + len(jobs) * edges_per_job
            if edges > self.settings.budget_edges:
                raise CharacterizeError(
                    f"{self.cell.name} at {self.corner.name}: the run would reach {edges} edges, past the budget "
                    f"of {self.settings.budget_edges} in the settings"
                )
            # the edges are booked before the runs, since other cells draw on the same budget meanwhile
            self.ledger["edges"] += len(jobs) * edges_per_job
        spiceinit = spice.spiceinit_text(self.paths.spiceinit)
        # the runs' own CPU time: cells characterised side by side share the process's children
        used = {}
        results = spice.run_all(jobs, spiceinit, self.paths.root.parent, used)
        cpu = used.get("s", 0.0)
        with _LEDGER_LOCK:
            self.counts["edges"] += len(jobs) * edges_per_job
            for counts in (self.counts, self.ledger):
                counts["runs"] += len(jobs)
                counts["cpu_s"] += cpu
        return results


_LEDGER_LOCK = threading.Lock()


def new_ledger() -> dict:
    return {"runs": 0, "edges": 0, "cpu_s": 0.0}


# arcs over side states

class ArcRun:
    """Measures one arc on a bench: screening of its side states, then tables over them."""

    def __init__(self, bench: Bench, arc: arcs.Arc):
        self.bench, self.arc = bench, arc
        self.name = arc.name
        self.chosen = list(arc.states)
        # per measured point, the number in chosen of the slowest state of each delay table
        self.slowest_state: dict[tuple[float, float], dict] = {}

    def measure_states(self, points, states) -> list[dict]:
        """One dict of tables per (point, state), in that order."""
        decks = [self.bench.sequence_job(self.arc.sequence(st), s, l,
                                         f"{self.arc.name}/{self.arc.tag(st)}/{point_tag(s, l)}")
                 for (s, l), st in product(points, states)]
        results = self.bench.run([job for job, _ in decks], self.arc.edges_per_run)
        rows = []
        for (job, edges), values in zip(decks, results):
            row = {}
            for edge in edges:
                for measured, (delay, slew) in edge_results(edge, values, self.bench.vdd, job.folder).items():
                    delay_key, slew_key = table_keys(measured)
                    if delay_key in row:
                        raise CharacterizeError(f"{job.folder}: {delay_key} is measured twice in one run")
                    row[delay_key], row[slew_key] = delay, slew
            rows.append(row)
        return rows

    def screen(self, corners) -> dict:
        """Delays of every state at the grid corners; keeps the states slowest anywhere.

        States whose delays agree within the screening resolution at every corner are one
        state electrically, and the first of them stands for the rest.
        """
        if len(self.arc.states) == 1:
            return {}
        states = self.arc.states
        rows = self.measure_states(corners, states)
        per_state = [[rows[n * len(states) + k] for n in range(len(corners))] for k in range(len(states))]
        groups = equivalent_states(per_state)
        report, chosen = {"equivalent": [[self.arc.label(states[k]) for k in g] for g in groups if len(g) > 1]}, set()
        leaders = [g[0] for g in groups]
        for n, point in enumerate(corners):
            for key in rows[0]:
                if not key[3].startswith("cell_"):
                    continue
                delays = {k: per_state[k][n][key] for k in leaders}
                worst = slowest(delays)
                chosen.add(worst)
                report[f"{'/'.join(key)} at {point_tag(*point)}"] = {
                    self.arc.label(states[k]): round(per_state[k][n][key] * 1e3, 3) for k in range(len(states))
                } | {"slowest": self.arc.label(states[worst])}
        self.chosen = [st for k, st in enumerate(states) if k in chosen]
        return report

    def measure(self, points) -> list[dict]:
        rows = self.measure_states(points, self.chosen)
        count = len(self.chosen)
        found = []
        for n, point in enumerate(points):
            states = rows[n * count : (n + 1) * count]
            found.append(slowest_rows(states))
            self.slowest_state[point] = {key: slowest({k: row[key] for k, row in enumerate(states)})
                                         for key in states[0] if key[3].startswith("cell_")}
        return found


# delays closer than this are one value: well inside the step check's 0.2 percent
SCREEN_RESOLUTION_PCT = 0.02
SCREEN_RESOLUTION_NS = 0.05e-3


def same_delay(a: float, b: float) -> bool:
    return abs(a - b) <= max(SCREEN_RESOLUTION_NS, SCREEN_RESOLUTION_PCT / 100 * max(abs(a), abs(b)))


def equivalent_states(per_state: list[list[dict]]) -> list[list[int]]:
    """Groups of state numbers whose delays agree at every screened point; each group in order."""
    groups: list[list[int]] = []
    for k, rows in enumerate(per_state):
        for group in groups:
            lead = per_state[group[0]]
            if all(same_delay(lead[n][key], rows[n][key]) for n in range(len(rows)) for key in rows[n]
                   if key[3].startswith("cell_")):
                group.append(k)
                break
        else:
            groups.append([k])
    return groups


def table_keys(measured: arcs.Measured) -> tuple[tuple, tuple]:
    edge = "rise" if measured.rise else "fall"
    base = (measured.out, measured.related, measured.timing_type)
    return base + (f"cell_{edge}",), base + (f"{edge}_transition",)


def slowest_rows(rows: list[dict]) -> dict:
    """Per table, the largest value over the side states.

    Delay and transition are each the worst of their own, so the written transition does not
    jump where two states trade places as the slowest.
    """
    keys = rows[0].keys()
    for row in rows[1:]:
        if row.keys() != keys:
            raise CharacterizeError("side-state rows measured different tables")
    return {key: rows[slowest({n: row[key] for n, row in enumerate(rows)})][key] for key in keys}


def point_tag(slew: float, load: float) -> str:
    return f"s{slew * 1e3:.2f}ps_l{load * 1e3:.2f}fF"


# grids and refinement

@dataclass
class Grid:
    """The measured tables of one arc on a shared index."""

    index_1: list[float]
    index_2: list[float]
    values: dict[tuple[float, float], dict]

    def tables(self) -> dict[tuple, Table]:
        keys = next(iter(self.values.values())).keys()
        return {
            key: Table(tuple(self.index_1), tuple(self.index_2),
                       np.array([[self.values[(s, l)][key] for l in self.index_2] for s in self.index_1]))
            for key in keys
        }


def measure_grid(arc, index_1, index_2) -> Grid:
    points = [(s, l) for s in index_1 for l in index_2]
    rows = arc.measure(points)
    return Grid(list(index_1), list(index_2), dict(zip(points, rows)))


def state_change_checks(grid: Grid, slowest_state: dict) -> list[SharedCheck]:
    """Centres of the grid cells whose corners differ in the slowest side state of some delay table.

    Where two states trade places inside a cell the written maximum has a kink there, which the
    second differences of the grid can miss.
    """
    found = []
    for i in range(len(grid.index_1) - 1):
        for j in range(len(grid.index_2) - 1):
            corners = [(grid.index_1[a], grid.index_2[b]) for a in (i, i + 1) for b in (j, j + 1)]
            if any(point not in slowest_state for point in corners):
                continue
            keys = [key for key in slowest_state[corners[0]] if all(key in slowest_state[p] for p in corners)]
            changed = frozenset(key for key in keys if len({slowest_state[p][key] for p in corners}) > 1)
            if changed:
                middle = (0.5 * (grid.index_1[i] + grid.index_1[i + 1]), 0.5 * (grid.index_2[j] + grid.index_2[j + 1]))
                found.append(SharedCheck(middle, middle[0], middle[1], changed, float("inf")))
    return found


def refinement_checks(arc, grid: Grid, share: float) -> list[SharedCheck]:
    """The bend rule's points over all tables of the arc, and the centres where the slowest state changes."""
    checks = {check.point: check for check in shared_checks(grid.tables(), share)}
    for check in state_change_checks(grid, getattr(arc, "slowest_state", {})):
        if check.point in checks:
            old = checks[check.point]
            check = SharedCheck(check.point, check.new_slew, check.new_load, old.tables | check.tables, check.ratio)
            # a state change adds both axes for every table
        checks[check.point] = check
    return sorted(checks.values(), key=lambda c: (-c.ratio, c.point))


def judge_checks(tables: dict, checks: list[SharedCheck], direct: dict) -> tuple[list[dict], set, set]:
    """Misses of bilinear interpolation against direct runs, and the index values they add."""
    new_1, new_2, misses = set(), set(), []
    for check in checks:
        for key, table in tables.items():
            interpolated = table.lookup(*check.point)
            measured = direct[check.point][key]
            if not within_bound(interpolated, measured):
                misses.append({"table": "/".join(key), "slew_ns": check.point[0], "load_pf": check.point[1],
                               "table_ns": interpolated, "ngspice_ns": measured})
                new_slew, new_load = check.adds(key)
                if new_slew is not None:
                    new_1.add(new_slew)
                if new_load is not None:
                    new_2.add(new_load)
    return misses, new_1, new_2


def refine(arc, grid: Grid, share: float, rounds: int) -> list[dict]:
    """Check the points that the bend rule selects, add the index points that miss, and measure
    their rows; returns the log with the check runs of each round."""
    log = []
    for round_number in range(1, rounds + 2):
        tables = grid.tables()
        checks = refinement_checks(arc, grid, share)
        points = sorted(check.point for check in checks)
        direct = dict(zip(points, arc.measure(points))) if points else {}
        misses, new_1, new_2 = judge_checks(tables, checks, direct)
        entry = {"round": round_number, "checked": len(points), "missed": misses,
                 "points": [[check.point[0], check.point[1], round(check.ratio, 3) if math.isfinite(check.ratio) else "state change"]
                            for check in checks]}
        if round_number == rounds + 1:
            entry["final"] = True
        log.append(entry)
        if not misses or round_number == rounds + 1:
            return log
        old_points = set(grid.values)
        grid.index_1 = sorted(set(grid.index_1) | new_1)
        grid.index_2 = sorted(set(grid.index_2) | new_2)
        wanted = [(s, l) for s in grid.index_1 for l in grid.index_2 if (s, l) not in old_points]
        reuse = {p: direct[p] for p in wanted if p in direct}
        fresh = [p for p in wanted if p not in reuse]
        grid.values.update(reuse)
        grid.values.update(zip(fresh, arc.measure(fresh)))
    return log


# pin capacitance

def capacitance(bench: Bench, pin: str, slew_ns: float | None = None) -> dict[str, float]:
    """Charge over swing of one input pin on a rising and a falling edge, in pF.

    The other inputs hold the cell still, so the charge is that of the pin alone; the outputs
    are checked to hold their levels to the end.
    """
    slew_ns = bench.settings.capacitance_slew_ns if slew_ns is None else slew_ns
    seq, quiet = arcs.capacitance_sequence(bench.cell, pin)
    load = bench.header.delay_index_2[0]
    waves, timed, stop = bench.timeline(seq, slew_ns, load)
    (first, t1), (second, t2) = timed[-2:]
    if not (first.charge and second.charge and first.pin == second.pin == pin):
        raise CharacterizeError(f"{bench.cell.name}: the capacitance sequence of {pin} does not end on its edges")
    windows = {first.level: (t1 - 0.05e-9, t2 - 0.01e-9), second.level: (t2 - 0.01e-9, stop)}
    extra = {"pin": pin.lower(),
             "rise_from": f"{windows[1][0]:.6e}", "rise_to": f"{windows[1][1]:.6e}",
             "fall_from": f"{windows[0][0]:.6e}", "fall_to": f"{windows[0][1]:.6e}"}
    measures = {f"{out.lower()}_end": f".meas tran {out.lower()}_end find v({out.lower()}) at={stop:.6e}"
                for out in quiet}
    # ngspice may end a hair before the stop time, so the run goes on past the last sample
    job = bench.job(f"cap/{pin}_s{slew_ns * 1e3:.2f}ps", waves, [], load, stop + CHARGE_TAIL_S,
                    template="pin_cap.sp", extra=extra, measures=measures,
                    template_measures=("charge_rise", "charge_fall"))
    values = bench.run([job], 2)[0]
    for out, level in quiet.items():
        if abs(values[f"{out.lower()}_end"] - level * bench.vdd) > SETTLED_FRACTION * bench.vdd:
            raise CharacterizeError(f"{job.folder}: {out} moved while {pin} was measured")
    rise = -values["charge_rise"] / bench.vdd * 1e12
    fall = values["charge_fall"] / bench.vdd * 1e12
    if rise <= 0 or fall <= 0:
        raise CharacterizeError(f"{job.folder}: charge over swing of {pin} is not positive ({rise}, {fall} pF)")
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": 0.5 * (rise + fall)}


def checked_capacitance(bench: Bench, pin: str) -> tuple[dict[str, float], dict]:
    """The pin's capacitance, and how far it moves with half the largest step and with reltol tightened.

    Where a variant moves it past the limit, reltol (for tightening) or the largest step (for
    halving) of the capacitance runs is tightened as for the arcs, within step_tightenings tries.
    """
    step_scale, reltol_scale, tries = bench.step_scale, bench.reltol_scale, []
    point = [(bench.settings.capacitance_slew_ns, bench.header.delay_index_2[0])]
    for attempt in range(bench.settings.step_tightenings + 1):
        values = {}
        for name, (step_factor, reltol_factor) in {"base": (1.0, 1.0), **STEP_VARIANTS}.items():
            trial = replace(bench, run_root=bench.run_root / "capacitance_check" / f"try{attempt}" / name,
                            step_scale=step_factor * step_scale, reltol_scale=reltol_factor * reltol_scale)
            values[name] = capacitance(trial, pin)
        found = {name: figure_moves(point, [{(pin, key): values["base"][key] for key in values["base"]}],
                                    [{(pin, key): values[name][key] for key in values[name]}])
                 for name in STEP_VARIANTS}
        variant = max(found, key=lambda name: found[name]["worst_move_pct"])
        tries.append({"max_step_ps": bench.step_ps / bench.step_scale * step_scale,
                      "reltol": bench.settings.reltol * reltol_scale, "variant": variant,
                      "worst_move_pct": found[variant]["worst_move_pct"], **found})
        passed = all(f["passed"] for f in found.values())
        if passed:
            break
        if not found["half_step"]["passed"]:
            step_scale /= 2
        if not found["reltol_tenth"]["passed"]:
            reltol_scale /= math.sqrt(10)
    return values["base"], {"passed": passed, "variant": variant, "worst_move_pct": found[variant]["worst_move_pct"],
                            "tries": tries}


# settling window from the cell's drive

def time_constant_per_pf(transition_ns: float, load_pf: float, header) -> float:
    """Output time constant per pF, in ns, of a single-pole edge with the given slew at the load."""
    low = header.thresholds["slew_lower_threshold_pct_rise"] / 100.0
    high = header.thresholds["slew_upper_threshold_pct_rise"] / 100.0
    if transition_ns <= 0 or load_pf <= 0:
        raise CharacterizeError(f"no time constant from a transition of {transition_ns} ns at {load_pf} pF")
    return transition_ns / math.log((1 - low) / (1 - high)) / load_pf


def size_settle(bench: Bench) -> dict:
    """Sets the bench's output time constant from one pilot run per arc at the largest load.

    The pilot runs with the generous window of the settings. The slowest output transition it
    measures sizes the settling windows of every other run; the fastest is reported.
    """
    header, settings = bench.header, bench.settings
    load = max(set(header.delay_index_2) | set(settings.extra_loads_pf))
    pilot = replace(bench, slow_tau_ns_per_pf=None, fast_tau_ns_per_pf=None, run_root=bench.run_root / "pilot")
    transitions = {}
    for arc in arcs.cell_arcs(bench.cell):
        run = ArcRun(pilot, arc)
        run.chosen = arc.states[:1]
        row = run.measure([(header.delay_index_1[0], load)])[0]
        for key, value in row.items():
            if not key[3].startswith("cell_"):
                transitions["/".join(key)] = value
    slow, fast = slowest_and_fastest(transitions)
    bench.slow_tau_ns_per_pf = time_constant_per_pf(transitions[slow], load, header)
    bench.fast_tau_ns_per_pf = time_constant_per_pf(transitions[fast], load, header)
    return {"load_pf": load, "slowest_transition": slow, "slowest_transition_ns": transitions[slow],
            "fastest_transition": fast, "fastest_transition_ns": transitions[fast],
            "slow_tau_ns_per_pf": bench.slow_tau_ns_per_pf, "fast_tau_ns_per_pf": bench.fast_tau_ns_per_pf,
            "settle_ns_per_pf": bench.settle_ns_per_pf}


def slowest_and_fastest(transitions: dict) -> tuple:
    """Keys of the largest and the smallest transition; ties go to the key first in sort order."""
    if not transitions:
        raise CharacterizeError("the pilot measured no transition")
    keys = sorted(transitions)
    return max(keys, key=lambda k: transitions[k]), min(keys, key=lambda k: transitions[k])


# largest step by halving, and reltol tightened

STEP_MOVE_PCT = 0.2
STEP_VARIANTS = {"half_step": (0.5, 1.0), "reltol_tenth": (1.0, 0.1)}


def step_check_points(bench: Bench) -> list[tuple[float, float]]:
    """The fastest and the slowest grid point: least slew and load, and greatest of both."""
    loads = sorted(set(bench.header.delay_index_2) | set(bench.settings.extra_loads_pf))
    slews = bench.header.delay_index_1
    return [(slews[0], loads[0]), (slews[-1], loads[-1])]


def figure_moves(points, base: list[dict], other: list[dict], limit_pct: float = STEP_MOVE_PCT) -> dict:
    """How far each figure of a variant run moved from the base run, in percent.

    Every figure of the base must be in the variant and the other way round, so a figure that one
    run lost fails the check instead of dropping out of it.
    """
    if len(points) != len(base) or len(points) != len(other):
        raise CharacterizeError(f"the step check has {len(points)} points but {len(base)} and {len(other)} rows")
    moves, worst, worst_key = {}, 0.0, None
    for point, full, variant in zip(points, base, other):
        if full.keys() != variant.keys():
            lost = sorted("/".join(key) for key in full.keys() ^ variant.keys())
            raise CharacterizeError(f"the step check at {point_tag(*point)} lacks {', '.join(lost)} in one run")
        for key in full:
            if not full[key] or not math.isfinite(full[key]) or not math.isfinite(variant[key]):
                raise CharacterizeError(f"the step check at {point_tag(*point)} has no usable {'/'.join(key)}")
            move = abs(variant[key] - full[key]) / abs(full[key]) * 100
            name = f"{'/'.join(key)} at {point_tag(*point)}"
            moves[name] = move
            if worst_key is None or move > worst:
                worst, worst_key = move, name
    return {"worst_move_pct": worst, "worst_figure": worst_key, "limit_pct": limit_pct,
            "passed": worst <= limit_pct, "moves_pct": moves}


def step_check(arc: arcs.Arc, bench: Bench) -> dict:
    """Every figure of the arc's first state at the fastest and slowest grid points, against the
    same runs with half the largest step and with reltol tightened ten times."""
    points = step_check_points(bench)
    rows = {}
    for name, (step_scale, reltol_scale) in {"base": (1.0, 1.0), **STEP_VARIANTS}.items():
        trial = replace(bench, run_root=bench.run_root / f"step_check_{bench.step_ps:g}ps_reltol"
                        f"{bench.settings.reltol * bench.reltol_scale:.3g}" / name,
                        step_scale=step_scale * bench.step_scale, reltol_scale=reltol_scale * bench.reltol_scale)
        run = ArcRun(trial, arc)
        run.chosen = arc.states[:1]
        rows[name] = run.measure(points)
    found = {name: figure_moves(points, rows["base"], rows[name]) for name in STEP_VARIANTS}
    return {"points": points, "max_step_ps": bench.step_ps, "passed": all(f["passed"] for f in found.values()),
            **found}


def choose_max_step(bench: Bench) -> dict:
    """Sets the largest step and reltol of the bench so that every arc passes the step check.

    Each failed try halves the largest step where halving it moved a figure, and divides reltol
    by the square root of ten where tightening it did, for at most step_tightenings tries.
    """
    tries = []
    bench.max_step_ps, bench.reltol_scale = bench.settings.max_step_ps, 1.0
    for attempt in range(bench.settings.step_tightenings + 1):
        checks = {arc.name: step_check(arc, bench) for arc in arcs.cell_arcs(bench.cell)}
        tries.append({"max_step_ps": bench.step_ps, "reltol": bench.settings.reltol * bench.reltol_scale,
                      "arcs": checks})
        if all(check["passed"] for check in checks.values()):
            return {"max_step_ps": bench.step_ps, "reltol": bench.settings.reltol * bench.reltol_scale,
                    "tries": tries}
        if attempt == bench.settings.step_tightenings:
            break
        if any(not check["half_step"]["passed"] for check in checks.values()):
            bench.max_step_ps /= 2
        if any(not check["reltol_tenth"]["passed"] for check in checks.values()):
            bench.reltol_scale /= math.sqrt(10)
    worst = max(((arc, name, check[name]) for arc, check in tries[-1]["arcs"].items() for name in STEP_VARIANTS),
                key=lambda found: found[2]["worst_move_pct"])
    raise CharacterizeError(
        f"{bench.cell.name} at {bench.corner.name}: at a largest step of {bench.step_ps:g} ps and reltol "
        f"{tries[-1]['reltol']:.3g}, {worst[1]} moves {worst[2]['worst_figure']} of {worst[0]} by "
        f"{worst[2]['worst_move_pct']:.3f} percent, past {STEP_MOVE_PCT}, after "
        f"{bench.settings.step_tightenings} tightenings")


# one cell at one corner

@dataclass
class CellResult:
    cell: CellView
    corner: Corner
    tables: dict[tuple, Table]
    capacitance: dict[str, dict[str, float]]
    report: dict
    senses: dict[tuple, str]
    # measured constraint tables by (pin, related_pin, timing_type, quantity)
    constraints: dict = field(default_factory=dict)


def characterize_cell(cell: CellView, corner: Corner, header, settings: Settings, paths, run_root: Path,
                      ledger: dict) -> CellResult:
    bench = Bench(cell, corner, header, settings, paths, run_root, ledger=ledger)
    settle = size_settle(bench)
    steps = choose_max_step(bench)
    checks = dict(bench.counts)
    index_1 = list(header.delay_index_1)
    index_2 = sorted(set(header.delay_index_2) | set(settings.extra_loads_pf))
    grid_corners = [(s, l) for s in (index_1[0], index_1[-1]) for l in (index_2[0], index_2[-1])]
    report = {"cell": cell.name, "corner": corner.name,
              "step_control": {"options": bench.options, "print_step_ps": settings.print_step_ps,
                               "max_step_ps": bench.step_ps},
              "output_stage_inputs": cell.stage_inputs, "settle": settle, "step_check": steps,
              "pilot_and_step_check_counts": checks, "arcs": {}}
    tables, senses = {}, {}
    for arc in arcs.cell_arcs(cell):
        run = ArcRun(bench, arc)
        screening = run.screen(grid_corners)
        grid = measure_grid(run, index_1, index_2)
        log = refine(run, grid, settings.refinement_share, settings.refinement_rounds)
        report["arcs"][arc.name] = {"screening": screening, "states": [arc.label(st) for st in run.chosen],
                                    "refinement": log, "index_1": grid.index_1, "index_2": grid.index_2}
        tables.update(grid.tables())
        for step in arc.sequence(arc.states[0]).steps:
            for measured in step.measured:
                senses[(measured.out, measured.related, measured.timing_type)] = measured.sense

    caps, report["capacitance_step_check"] = {}, {}
    for pin in cell.inputs:
        caps[pin], report["capacitance_step_check"][pin] = checked_capacitance(bench, pin)
    failed = {pin: check for pin, check in report["capacitance_step_check"].items() if not check["passed"]}
    if failed:
        pin, check = next(iter(failed.items()))
        raise CharacterizeError(f"{cell.name} at {corner.name}: the capacitance of {pin} moves by "
                                f"{check['worst_move_pct']:.3f} percent with {check['variant']}, past {STEP_MOVE_PCT}")
    report["counts"] = dict(bench.counts)

    constraints = {}
    if settings.measures_constraints(cell.name, corner.name):
        index = kit.read_liberty_header(paths.typical_lib, CONSTRAINT_TEMPLATE, kit.CONSTRAINT_VARIABLES)
        searches = constraint_runs.CellConstraints(bench, index.delay_index_1, index.delay_index_2,
                                                   settings.constraint_budget_runs, ledger, _LEDGER_LOCK,
                                                   settings.constraint_groups, settings.refinement_share,
                                                   settings.refinement_rounds)
        constraints, report["constraints"] = searches.measure()
    return CellResult(cell, corner, tables, caps, report, senses, constraints)


def write_report(result: CellResult, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result.report, indent=1, default=str) + "\n")
