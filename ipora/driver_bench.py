"""The bench of one driven output: its driver model, our transient solver and the moment engine,
each against ngspice on the cell itself.

At one corner we build the model of the output (its stage's current table, V(in) recorded on the
clock arc at every slew of the delay index and four loads, and C_out and C_m fitted at the fastest
slew and least load). The reference is ngspice on the cell from SIGNOFF_NETLIST with the models of
SIGNOFF_HEADER, on test points that no recording used. The model is played back in ngspice on
lumped loads and development nets, and the solver and the moment engine run on the sample nets,
all held to 5 percent or 2 ps. A small fault bench runs the solver on two sample nets only.
"""

from __future__ import annotations

import json
import math
import re
import resource
import time
from bisect import bisect_right
from collections.abc import Callable, Iterable, Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import (ceff, characterize, dcalc, driver, kit, liberty, moments, pending, playback, rc, receivers, spice,
               transient, wires)
from .cases import RESISTIVE_ELMORE_FS, far_elmore_fs, read_manifest
from .table import ARC_PCT, ARC_PS, Table

RECORD_LOADS_PF = (0.001, 0.0234, 0.18, 1.5)
OTHER_OUTPUTS_PF = 0.001
# (slew ns, load pF), off both indexes of the recordings
LUMPED_POINTS = ((0.0576, 0.040), (0.25, 0.15), (0.98, 0.7))
NETS = ("lumped_00", "single_rc_00", "branching_tree_00", "resistive_line_00")
NET_SLEW_NS = 0.0576
SINK_CELL, SINK_PIN = "sg13g2_dfrbpq_1", "D"

PLAYBACK_STEP_S = 1e-12
PLAYBACK_TAIL_S = 1e-9
# a net settles within this many times its total R by total C after the driver
NET_SETTLE_RC = 5.0
# TC1 of each metal in ppm/K, copied from section 2.13 of the process specification. The
# wire-temperature reference writes these on its resistors and lets ngspice apply them, so that
# it uses neither our reader nor our scaling.
REFERENCE_TC1_PPM = {"Metal1": 3400, "Metal2": 3500, "Metal3": 3500, "Metal4": 3500, "Metal5": 3500,
                     "TopMetal1": 3700, "TopMetal2": 3800}
# ngspice takes a resistor's TC1 from TNOM, 27 C unless its model sets it; our T0 is 300 K
REFERENCE_TNOM_C = wires.T0_K - wires.KELVIN
WIRE_MODEL = "rwire"
# time points of different recordings closer than this are one point of the common axis
TIME_RESOLUTION_S = 1e-16

FIGURES = ("delay_ratio", "slew_ratio", "delay_error_pct", "delay_error_ps", "slew_error_pct", "slew_error_ps",
           "vin_shift_ps", "c_out_ff", "c_miller_ff", "fit_residual_pct")
VIN_LOAD_RULE = "V(in) of a net is taken at the net's total capacitance, wire plus sink pins"
ZERO_OHM_RULE = "a 0 ohm resistor merges its two nodes into one in both decks"


class DriverBenchError(RuntimeError):
    pass


# the worst point

def worst(entries: Iterable[tuple[object, float]]) -> tuple[object, float]:
    """The key with the largest value; ties go to the entry given first."""
    best = None
    for key, value in entries:
        if not math.isfinite(value):
            raise DriverBenchError(f"{key} has no finite value: {value}")
        if best is None or value > best[1]:
            best = (key, value)
    if best is None:
        raise DriverBenchError("no point to choose the worst from")
    return best


def compare(reference_s: float, model_s: float, model: str = "playback") -> dict:
    """Error of the model against the reference and the error allowed there, in ps."""
    error = (model_s - reference_s) * 1e12
    reference = reference_s * 1e12
    allowed = max(ARC_PCT / 100.0 * abs(reference), ARC_PS)
    return {"reference_ps": reference, f"{model}_ps": model_s * 1e12, "error_ps": error,
            "error_pct": error / abs(reference) * 100 if reference else math.inf,
            "allowed_ps": allowed, "ratio": abs(error) / allowed}


def figures(rows: list[dict], shifts_ps: Mapping, fit: driver.CapacitanceFit) -> dict[str, float]:
    """The printed figures: per quantity the worst ratio, percent and ps error over every row."""
    found = {}
    for quantity in ("delay", "slew"):
        chosen = [row for row in rows if row["quantity"] == quantity]
        found[f"{quantity}_ratio"] = worst((k, row["ratio"]) for k, row in enumerate(chosen))[1]
        found[f"{quantity}_error_pct"] = worst((k, abs(row["error_pct"])) for k, row in enumerate(chosen))[1]
        found[f"{quantity}_error_ps"] = worst((k, abs(row["error_ps"])) for k, row in enumerate(chosen))[1]
    found["vin_shift_ps"] = worst((key, abs(value)) for key, value in shifts_ps.items())[1]
    found["c_out_ff"] = fit.c_out * 1e15
    found["c_miller_ff"] = fit.c_miller * 1e15
    found["fit_residual_pct"] = fit.residual * 100
    return {name: found[name] for name in FIGURES}


# V(in) between recordings

def bracket(grid: Sequence[float], x: float, what: str) -> tuple[int, float]:
    """k and u with x = (1 - u) grid[k] + u grid[k + 1]; a value outside the grid fails."""
    if len(grid) < 2:
        raise DriverBenchError(f"the {what} has {len(grid)} recorded values, at least 2 are needed")
    if not grid[0] <= x <= grid[-1]:
        raise DriverBenchError(f"{what} {x:g} is outside the recorded {grid[0]:g} to {grid[-1]:g}")
    k = min(bisect_right(grid, x) - 1, len(grid) - 2)
    return k, (x - grid[k]) / (grid[k + 1] - grid[k])


def common_axis(times: Iterable[np.ndarray]) -> np.ndarray:
    """Every time point of the waveforms, with points closer than the resolution taken once."""
    merged = np.unique(np.concatenate(list(times)))
    keep = [0]
    for k in range(1, len(merged)):
        if merged[k] - merged[keep[-1]] > TIME_RESOLUTION_S:
            keep.append(k)
    return merged[keep]


def weighted_recordings(recs: Mapping[tuple[str, float, float], driver.Recording], edge: str, slew_ns: float,
                        load_pf: float) -> list[tuple[driver.Recording, float]]:
    """The nearest recordings of one output edge with their bilinear weights in slew and load."""
    slews = sorted({s for e, s, _ in recs if e == edge})
    loads = sorted({l for e, _, l in recs if e == edge})
    missing = [(s, l) for s in slews for l in loads if (edge, s, l) not in recs]
    if missing:
        raise DriverBenchError(f"the {edge} edge has no recording at {missing[0][0]:g} ns and {missing[0][1]:g} pF")
    i, u = bracket(slews, slew_ns, "slew (ns)")
    j, w = bracket(loads, load_pf, "load (pF)")
    return [(recs[(edge, slews[i + a], loads[j + b])], weight)
            for a, b, weight in ((0, 0, (1 - u) * (1 - w)), (0, 1, (1 - u) * w), (1, 0, u * (1 - w)), (1, 1, u * w))
            if weight > 0]


def interpolate_vin(recs: Mapping[tuple[str, float, float], driver.Recording], edge: str, slew_ns: float,
                    load_pf: float) -> tuple[np.ndarray, np.ndarray]:
    """V(in) of one output edge, bilinear in slew and load between the nearest recordings.

    Times run from the clock's 50 percent point. A recording holds its first and last value
    outside its own span, where it had settled.
    """
    weighted = weighted_recordings(recs, edge, slew_ns, load_pf)
    # the shapes are averaged about their own 50 percent points and placed at the weighted 50
    # percent time, since averaging two edges some ps apart on one time axis leaves a shelf at
    # VDD/2 that made the playback late by about 6 ps at 57.6 ps of slew
    halves = [half_time(rec) for rec, _ in weighted]
    axis = common_axis(rec.t - half for (rec, _), half in zip(weighted, halves))
    volts = sum(weight * np.interp(axis, rec.t - half, rec.v_in) for (rec, weight), half in zip(weighted, halves))
    return axis + sum(weight * half for (_, weight), half in zip(weighted, halves)), volts


def half_time(rec: driver.Recording) -> float:
    """When V(in) of a recording passes VDD/2; it moves against the output."""
    found = driver.crossing(rec.t, rec.v_in, 0.5 * rec.vdd, rec.edge == "fall")
    if found is None:
        raise DriverBenchError(f"{rec.folder}: V(in) of the {rec.edge} edge never passes VDD/2")
    return found


# loads

@dataclass(frozen=True)
class Point:
    """A test point: the clock slew, and a lumped load or a net; V(in) is taken at vin_load_pf."""

    name: str
    slew_ns: float
    vin_load_pf: float
    tree: rc.RCTree | None = None
    # a routed net's own pin capacitance per sink, in fF, the cell on each sink pin, and per sink and
    # output edge the capacitance over each tenth of the receiver's input swing in its order of
    # travel, at each of several input slews (ns)
    pin_caps: Mapping[str, float] | None = None
    receivers: Mapping[str, receivers.Receiver] | None = None
    bands: Mapping[str, Mapping[str, Sequence[tuple[float, Sequence[float]]]]] | None = None
    # TC1 (1/K) of each wire resistor by its node index, which ngspice applies at the deck's
    # temperature, and the largest resistance factor that it gives there, for the settling time
    wire_tc1: Mapping[int, float] | None = None
    wire_factor: float = 1.0

    def pins(self, sink_cap_ff: float) -> dict[str, float]:
        """The capacitance that our engines put on each sink, in fF."""
        if self.pin_caps is not None:
            return dict(self.pin_caps)
        return {pin: sink_cap_ff for pin in self.tree.sinks}

    def load(self, root: str, sink_cap_ff: float, prefix: str,
             transistors: bool = True) -> tuple[str, dict[str, str]]:
        """SPICE lines of the load and the node of each sink; with transistors, a routed net's
        sinks are its receivers' netlists, and otherwise their capacitances."""
        if self.tree is None:
            return f"c{prefix}load {root} 0 {self.vin_load_pf * 1e-12!r}", {}
        if transistors and self.receivers is not None:
            return net_lines(self.tree, root, 0.0, prefix, self.receivers, self.wire_tc1)
        return net_lines(self.tree, root, self.pins(sink_cap_ff), prefix, tc1=self.wire_tc1)

    @property
    def settle_s(self) -> float:
        """Time after the driver for the far end of the load to settle."""
        if self.tree is None:
            return 0.0
        return NET_SETTLE_RC * self.tree.total_res_ohm * max(1.0, self.wire_factor) * self.vin_load_pf * 1e-12


def net_lines(tree: rc.RCTree, root: str, sink_cap_ff: float | Mapping[str, float], prefix: str = "w",
              cells: Mapping[str, receivers.Receiver] | None = None,
              tc1: Mapping[int, float] | None = None) -> tuple[str, dict[str, str]]:
    """The tree as SPICE resistors and capacitors with its driver on node root, one capacitor of
    sink_cap_ff (one value, or one per sink) or, where cells are given, an instance of the
    receiver at each sink, and the node of each sink. Where tc1 gives a resistor's TC1, it is
    written on the resistor with its nominal value, for ngspice to apply at the deck's temperature.

    A resistor of 0 ohm merges its two nodes, since ngspice would quietly raise it to 1e-12 ohm.
    """
    group = list(range(len(tree.nodes)))
    for k in range(1, len(tree.nodes)):
        if tree.r_ohm[k] == 0:
            group[k] = group[tree.parent[k]]

    def node(k):
        return root if group[k] == 0 else f"{prefix}{group[k]}"

    lines = []
    if tc1:
        outside = sorted(k for k in tc1 if not 0 < k < len(tree.nodes) or tree.r_ohm[k] == 0)
        if outside:
            raise DriverBenchError(f"net {tree.name}: TC1 given for nodes {outside}, which have no resistor")
        lines.append(f".model {WIRE_MODEL}{prefix} r(tnom={REFERENCE_TNOM_C!r})")
    for k in range(1, len(tree.nodes)):
        if tree.r_ohm[k] > 0:
            line = f"r{prefix}{k} {node(tree.parent[k])} {node(k)} {tree.r_ohm[k]!r}"
            if tc1 and k in tc1:
                line += f" {WIRE_MODEL}{prefix} tc1={tc1[k]!r}"
            lines.append(line)
    wire = {}
    for k, c in enumerate(tree.c_ff):
        wire[group[k]] = wire.get(group[k], 0.0) + c
    lines += [f"c{prefix}{g} {node(g)} 0 {c * 1e-15!r}" for g, c in wire.items() if c > 0]
    sinks = {}
    for n, (pin, k) in enumerate(tree.sinks.items(), 1):
        if cells is not None:
            if pin not in cells:
                raise DriverBenchError(f"net {tree.name}: sink {pin} has no receiver")
            lines.append(receivers.instance_lines(cells[pin], node(k), f"{prefix}rcv{n}"))
        else:
            value = sink_cap_ff[pin] if isinstance(sink_cap_ff, Mapping) else sink_cap_ff
            if value > 0:
                lines.append(f"c{prefix}sink{n} {node(k)} 0 {value * 1e-15!r}")
        sinks[pin] = node(k)
    return "\n".join(lines), sinks


def net_points(cases_dir: Path, names: Iterable[str], slew_ns: float, sink_cap_ff: float,
               use: str = "development") -> list[Point]:
    """Nets of tests/cases of one use, each with its V(in) load at its total capacitance."""
    rows = {row["name"]: row for row in read_manifest(Path(cases_dir) / "nets.csv")}
    points = []
    for name in names:
        if name not in rows:
            raise DriverBenchError(f"net {name} is not in {cases_dir}/nets.csv")
        if rows[name]["use"] != use:
            raise DriverBenchError(f"net {name} is for use {rows[name]['use']}, not {use}")
        trees = rc.read_spef(Path(cases_dir) / rows[name]["file"])
        if len(trees) != 1:
            raise DriverBenchError(f"{rows[name]['file']} holds {len(trees)} nets, not one")
        tree = trees[0]
        total_pf = (tree.total_cap_ff + len(tree.sinks) * sink_cap_ff) * 1e-3
        points.append(Point(name, slew_ns, total_pf, tree))
    return points


# the routed nets of the gcd fixture, driven by this cell's output
ROUTED_DRIVER = ("sg13g2_dfrbpq_1", "Q")
ROUTED_PREFIX = "gcd_"


def routed_name(net: str) -> str:
    return ROUTED_PREFIX + _NAME.sub("_", net.lower()).strip("_")


def routed_points(bench: characterize.Bench, spef: Path, pin: str, slew_ns: float) -> tuple[list[Point], dict]:
    """The routed sample of a SPEF file for the bench's cell and pin, each net with its receivers
    and their capacitances from our charge deck at the bench's corner, and what the report keeps
    of them."""
    chosen = receivers.routed_sample(rc.read_spef(spef), bench.cell.name, pin)
    found, subckts = receivers.kit_receivers(chosen, bench.paths.liberty(bench.corner.name), bench.paths)
    caps = receivers.capacitances(bench, [item for net in found.values() for item in net.values()], subckts,
                                  kit.read_cdl(bench.paths.cdl))
    points, about = [], {}
    for tree in chosen:
        bands = {sink: {edge: [(slew, [value * 1e3 for value in values])
                               for slew, values in caps[item.key]["by_slew"][edge]] for edge in playback.EDGES}
                 for sink, item in found[tree.name].items()}
        pins = {sink: 0.5e3 * (caps[item.key]["rise_capacitance_1"] + caps[item.key]["fall_capacitance_1"])
                for sink, item in found[tree.name].items()}
        name = routed_name(tree.name)
        points.append(Point(name, slew_ns, (tree.total_cap_ff + math.fsum(pins.values())) * 1e-3, tree,
                            pins, found[tree.name], bands))
        about[name] = {"net": tree.name, "file": str(spef), "wire_ff": tree.total_cap_ff, "bands_ff": bands,
                       "coupling_count": tree.coupling_count, "coupling_ff": tree.coupling_ff,
                       "far_elmore_fs": far_elmore_fs(tree), "resistive": far_elmore_fs(tree) >= RESISTIVE_ELMORE_FS,
                       "sinks": {sink: {"receiver": item.key, "output": item.output, "levels": dict(item.levels),
                                        "capacitance_ff": pins[sink]}
                                 for sink, item in found[tree.name].items()}}
    return points, {"rule": receivers.ROUTED_RULE, "nets": about,
                    "receiver_capacitance_ff": {key: {name: value * 1e3 for name, value in found_caps.items()
                                                      if isinstance(value, float)}
                                                for key, found_caps in caps.items()}}


def lumped_points(pairs: Iterable[tuple[float, float]]) -> list[Point]:
    return [Point(f"lumped_s{slew * 1e3:g}ps_l{load * 1e3:g}fF", slew, load) for slew, load in pairs]


def sink_capacitance_ff(lib_path: Path) -> float:
    """The D pin capacitance of the sink cell in a written Liberty, in fF."""
    library = liberty.read_library(lib_path)
    unit = library.complex.get("capacitive_load_unit")
    scale = {"pf": 1e3, "ff": 1.0}
    if not unit or len(unit[0]) != 2 or unit[0][1].lower() not in scale:
        raise DriverBenchError(f"{lib_path}: capacitive_load_unit {unit} is not in pf or ff")
    try:
        pin = library.one("cell", SINK_CELL).one("pin", SINK_PIN)
        value = float(pin.attributes["capacitance"]) * float(unit[0][0]) * scale[unit[0][1].lower()]
    except liberty.LibertyError as error:
        raise DriverBenchError(f"{lib_path}: {error}") from None
    except (KeyError, ValueError):
        raise DriverBenchError(f"{lib_path}: pin {SINK_PIN} of {SINK_CELL} has no capacitance") from None
    if not value > 0:
        raise DriverBenchError(f"{lib_path}: pin {SINK_PIN} of {SINK_CELL} has capacitance {value}")
    return value


# the model

@dataclass
class Model:
    stage: driver.Stage
    table: Table
    recordings: dict
    fit: driver.CapacitanceFit
    shifts_ps: dict


def build_model(bench: characterize.Bench, pin: str, slews: Sequence[float] | None = None,
                loads: Sequence[float] = RECORD_LOADS_PF) -> Model:
    """Table, recordings in one batch with the other outputs at 1 fF, and the joint fit of the
    two edges at the fastest slew and least load."""
    slews = tuple(bench.header.delay_index_1 if slews is None else slews)
    stage = driver.cut_stage(bench.paths.spice, bench.cell.name, pin)
    table = driver.dc_table(stage, bench.corner, bench.run_root, bench.paths)
    recs = driver.recordings(bench, stage, slews, loads, others_pf=OTHER_OUTPUTS_PF)
    fastest, least = min(slews), min(loads)
    fit = driver.fit_capacitances(table, [recs[(edge, fastest, least)] for edge in playback.EDGES])
    return Model(stage, table, recs, fit, driver.vin_shift_ps(recs))


# the reference: the transistor-level cell

REFERENCE_LEVELS = {"t10": 0.1, "t20": 0.2, "t50": 0.5, "t80": 0.8, "t90": 0.9}


@dataclass(frozen=True)
class Crossings:
    """Times in seconds from the clock's 50 percent point at which a node passes 10, 20, 50, 80
    and 90 percent of VDD."""

    t10: float
    t20: float
    t50: float
    t80: float
    t90: float

    @property
    def slew(self) -> float:
        return abs(self.t90 - self.t10)

    @property
    def slew_20_80(self) -> float:
        return abs(self.t80 - self.t20)


@dataclass
class Reference:
    """A reference run, its (tag, output edge) pairs, its probes and each edge's Liberty table keys."""

    job: spice.Job
    edges: list[tuple[str, str]]
    probes: dict[str, str]
    tables: dict[str, tuple[tuple, tuple]]


def netlist_ports(path: Path, cell: str) -> list[str]:
    """The ports of the cell's .subckt line in a netlist, continuation lines included."""
    try:
        return list(spice.subckt_ports(spice.subckt_text(path, cell), cell))
    except (spice.SpiceError, OSError, UnicodeDecodeError) as error:
        raise DriverBenchError(f"{path} holds no .subckt {cell} that can be read ({error})") from None


def reference_job(bench: characterize.Bench, stage: driver.Stage, point: Point, header: Path, netlist: Path,
                  ports: Sequence[str], sink_cap_ff: float, other: Point | None = None,
                  tag: str = "") -> Reference:
    """The cell on its clock arc at the point's slew, into the point's load, with the other outputs
    at 1 fF or, where other is given, each driving its own copy of that net with its sink pins."""
    arc = driver.clock_arc(bench.cell)
    settle_s = max(point.settle_s, 0.0 if other is None else other.settle_s)
    waves, timed, stop = bench.timeline(arc.sequence(arc.states[0]), point.slew_ns, point.vin_load_pf, settle_s)
    root = stage.pin.lower()
    load, sinks = point.load(root, sink_cap_ff, "w")
    others = []
    for out in bench.cell.outputs:
        if out == stage.pin:
            continue
        if other is None:
            others.append(f"cload_{out.lower()} {out.lower()} 0 {OTHER_OUTPUTS_PF * 1e-12:.6e}")
        else:
            others.append(other.load(out.lower(), sink_cap_ff, f"o{_NAME.sub('', out.lower())}")[0])
    probes = {"pin": root} | sinks

    half = 0.5 * bench.vdd
    measures, edges, tables = {}, [], {}
    for step, t in timed:
        if not step.measured:
            continue
        label = f"e{len(edges) + 1}"
        measured = [m for m in step.measured if m.out == stage.pin]
        if len(measured) != 1:
            raise DriverBenchError(f"{bench.cell.name}: arc {arc.name} does not move {stage.pin} on edge {label}")
        edge = "rise" if measured[0].rise else "fall"
        tables[edge] = characterize.table_keys(measured[0])
        clock_edge = "rise" if step.level == 1 else "fall"
        measures[f"{label}_clock"] = (f".meas tran {label}_clock when v({step.pin.lower()})={half:.9g} "
                                      f"td={t:.6e} {clock_edge}=1")
        for k, node in enumerate(probes.values()):
            measures[f"{label}_start{k}"] = f".meas tran {label}_start{k} find v({node}) at={t:.6e}"
            for level, share in REFERENCE_LEVELS.items():
                name = f"{label}_{level}_{k}"
                measures[name] = f".meas tran {name} when v({node})={share * bench.vdd:.9g} td={t:.6e} {edge}=1"
        edges.append((label, edge))
    if sorted(edge for _, edge in edges) != sorted(playback.EDGES):
        raise DriverBenchError(f"{bench.cell.name}: arc {arc.name} moves {stage.pin} {[e for _, e in edges]}, "
                               f"not once each way")

    for path in (header, netlist):
        if any(c.isspace() for c in str(path)):
            raise DriverBenchError(f"ngspice cannot .include {path}, its path holds a space")
    extra = {"header": str(header), "netlist": str(netlist), "ports": " ".join(port.lower() for port in ports)}
    files = receiver_files(bench, [point] + ([] if other is None else [other]))
    includes = [f".include {name}" for name in files]
    job = bench.job(f"driver_reference_{stage.pin}/{point.name}{tag}", waves, [], point.vin_load_pf, stop,
                    template="driver_reference.sp", extra=extra, measures=measures,
                    load_lines="\n".join(includes + others + [load]))
    for run in (job, job.finer):
        if run is not None:
            run.files.update(files)
    return Reference(job, edges, probes, tables)


RECEIVERS_FILE = "receivers.sp"


def receiver_files(bench: characterize.Bench, points: Sequence[Point]) -> dict[str, str]:
    """The kit's netlists of the receiver cells of the points, as one file beside the deck; the
    driver's own cell comes from the sign-off netlist and is not repeated."""
    cells = sorted({found.cell for point in points if point.receivers for found in point.receivers.values()}
                   - {bench.cell.name})
    if not cells:
        return {}
    return {RECEIVERS_FILE: "".join(spice.subckt_text(bench.paths.spice, cell) for cell in cells)}


def reference_edges(reference: Reference, values: dict, vdd: float) -> dict[str, dict[str, Crossings]]:
    """Per output edge and probe, the crossing times from the clock's 50 percent point."""
    found = {}
    for tag, edge in reference.edges:
        clock = values[f"{tag}_clock"]
        rail = 0.0 if edge == "rise" else vdd
        found[edge] = {}
        for k, probe in enumerate(reference.probes):
            start = values[f"{tag}_start{k}"]
            if abs(start - rail) > characterize.SETTLED_FRACTION * vdd:
                raise spice.SpiceError(f"{reference.job.folder}: {probe} is at {start:.4g} V, not settled at "
                                       f"{rail:g} V when the {edge} edge starts")
            found[edge][probe] = Crossings(**{level: values[f"{tag}_{level}_{k}"] - clock
                                              for level in REFERENCE_LEVELS})
    return found


# the playback

def play(folder: Path, model: Model, point: Point, edge: str, vdd: float,
         sink_cap_ff: float) -> dict[str, playback.Edge]:
    """The model into the point's load, with times from the clock's 50 percent point."""
    axis, volts = interpolate_vin(model.recordings, edge, point.slew_ns, point.vin_load_pf)
    # a PWL source starts at time zero
    shift = -axis[0]
    times = axis + shift
    load, sinks = point.load(playback.OUT, sink_cap_ff, "w", transistors=False)
    # At DC only the table source holds the output, and without a starting point the operating
    # point of a rising edge met a singular matrix there; the nodeset starts the output at its rail.
    start_rail = 0.0 if edge == "rise" else vdd
    load += f"\n.nodeset v({playback.OUT})={start_rail:.9g}"
    stop = times[-1] + PLAYBACK_TAIL_S + point.settle_s
    result = playback.run_playback(folder, table=model.table, times=times, volts=volts, c_out=model.fit.c_out,
                                   c_miller=model.fit.c_miller, load=load, sinks=sinks, vdd=vdd, edge=edge,
                                   start=0.0, stop=stop, max_step=PLAYBACK_STEP_S,
                                   title=f"{model.stage.name} playback {point.name} {edge}")
    edges = {"pin": result.pin} | result.sinks
    return {probe: playback.Edge(e.t10 - shift, e.t50 - shift, e.t90 - shift) for probe, e in edges.items()}


def _cpu_s() -> float:
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def checked_ports(bench: characterize.Bench, netlist: Path) -> list[str]:
    """The ports of the cell in the netlist, which must be those of the kit's CDL."""
    ports = netlist_ports(netlist, bench.cell.name)
    cdl_ports = [pin for pin, _ in bench.cell.ports]
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in cdl_ports):
        raise DriverBenchError(f"{netlist}: .subckt {bench.cell.name} has ports {' '.join(ports)}, "
                               f"the kit's CDL {' '.join(cdl_ports)}")
    return ports


def check_points(bench: characterize.Bench, model: Model, points: Sequence[Point], header: Path, netlist: Path,
                 sink_cap_ff: float) -> tuple[list[dict], int]:
    """Reference and playback at every point and edge, compared at every node; returns the rows and the runs."""
    ports = checked_ports(bench, netlist)
    references = [reference_job(bench, model.stage, point, header, netlist, ports, sink_cap_ff) for point in points]
    results = bench.run([reference.job for reference in references], 2)
    measured = [reference_edges(reference, values, bench.vdd) for reference, values in zip(references, results)]

    root = bench.run_root / bench.corner.name / bench.cell.name / f"driver_playback_{model.stage.pin}"
    tasks = [(n, edge) for n in range(len(points)) for edge in playback.EDGES]
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = [pool.submit(play, root / points[n].name / edge, model, points[n], edge, bench.vdd, sink_cap_ff)
                   for n, edge in tasks]
        played = [future.result() for future in futures]

    rows = []
    for (n, edge), model_edges in zip(tasks, played):
        point = points[n]
        for probe, ref in measured[n][edge].items():
            for quantity, ref_s, model_s in (("delay", ref.t50, model_edges[probe].t50),
                                             ("slew", ref.slew, model_edges[probe].slew)):
                rows.append({"point": point.name, "slew_ns": point.slew_ns, "vin_load_pf": point.vin_load_pf,
                             "edge": edge, "node": probe, "quantity": quantity} | compare(ref_s, model_s))
    return rows, len(references) + len(tasks)


# the net study: the solver and the moment engine against the same references

SOLVER_STEP_S = 0.5e-12
# the far sink settles within this many of its Elmore delays after the driver pin into the lumped total
SOLVER_SETTLE_ELMORE = 5.0
SOLVER_TAIL_S = 0.1e-9
FULL_SAMPLE_CORNER = "tt_1p20V_25C"
SUBSET_SIZE = 8
SUBSET_RULE = (f"every sample net at {FULL_SAMPLE_CORNER}; at the other corners the first sample net of each "
               f"family in manifest order, then the sample nets with the most sinks, ties in manifest order, "
               f"{SUBSET_SIZE} nets in all")
FAULT_NETS = ("resistive_line_01", "branching_tree_02")
VIN_CORNER_RULE = ("V(in) is a node inside the cell and smooth where it was recorded, so its only breakpoints "
                   "are where the recordings begin and end")
# below this reference the 2 ps part of the bound governs, and a percent error says little
PERCENT_FROM_PS = ARC_PS / (ARC_PCT / 100.0)

SOLVER_QUANTITIES = ("delay", "net_delay", "slew")
SOLVER_FIGURES = (tuple(f"solver_{quantity}_ratio" for quantity in SOLVER_QUANTITIES)
                  + tuple(f"solver_{quantity}_error_{unit}" for quantity in SOLVER_QUANTITIES for unit in ("pct", "ps")))
MOMENT_FIGURES = ("moment_delay_error_pct_worst", "moment_delay_error_pct_median", "moment_slew_error_pct_worst",
                  "moment_slew_error_pct_median")
CEFF_QUANTITIES = ("ceff_delay", "ceff_slew", "ladder_delay", "pi_delay", "pi_slew")
CEFF_RATIO_QUANTITIES = ("ceff_delay", "ladder_delay", "pi_delay", "pi_slew")
FAULT_CEFF_QUANTITIES = ("ceff_delay", "ceff_slew", "pi_delay", "pi_slew")


def ceff_figure_names(quantities: Sequence[str]) -> tuple[str, ...]:
    return (tuple(f"{quantity}_ratio" for quantity in CEFF_RATIO_QUANTITIES if quantity in quantities)
            + tuple(f"{quantity}_error_{unit}" for quantity in quantities for unit in ("pct", "ps"))
            + ("ceff_over_ctotal", "ceff_over_ctotal_resistive"))


CEFF_FIGURES = ceff_figure_names(CEFF_QUANTITIES) + ("ladder_sections_most",)
FAULT_CEFF_FIGURES = ceff_figure_names(FAULT_CEFF_QUANTITIES)
# the other output's effect: our table at Ctotal minus the cell with the other output at 1 fF, on this net
OFFSET_NET = "lumped_01"
OFFSET_FIGURES = tuple(f"other_output_offset_{edge}_{unit}" for edge in ("rise", "fall") for unit in ("ps", "pct"))
OPENSTA_QUANTITIES = ("driver_delay", "sink_delay", "sink_slew")
OPENSTA_FIGURES = (tuple(f"opensta_{calculator}_{quantity}_error_pct_{kind}" for calculator in dcalc.CALCULATORS
                         for quantity in OPENSTA_QUANTITIES for kind in ("worst", "median"))
                   + tuple(f"opensta_{calculator}_sinks_without_figure" for calculator in dcalc.CALCULATORS))
WIRE_T_FIGURES = ("solver_wire_t_delay_ratio", "solver_wire_t_delay_error_pct", "solver_wire_t_delay_error_ps",
                  "wire_t_delay_shift_ps", "wire_t_nets", "wire_t_nets_held")
BENCH_FIGURES = (FIGURES + SOLVER_FIGURES + MOMENT_FIGURES + CEFF_FIGURES + OPENSTA_FIGURES + WIRE_T_FIGURES
                 + ("runs",))
FAULT_FIGURES = SOLVER_FIGURES + FAULT_CEFF_FIGURES + WIRE_T_FIGURES + ("runs",)
# the fault bench's net for the wire temperature, a Metal1 line
FAULT_WIRE_T_NETS = ("resistive_line_01",)
# the fault bench's ngspice runs: the current table, one pilot per arc of sg13g2_dfrbpq_1 (2),
# V(in) at 2 slews by 3 loads, per fault net a reference into the tree and one into its pi, and
# a reference with the wires at the corner's temperature
FAULT_RUNS_BUDGET = 1 + 2 + 2 * 3 + 2 * len(FAULT_NETS) + len(FAULT_WIRE_T_NETS)


def runs_budget(arcs_in_cell: int, slews: int, sample_nets_most: int, other_outputs: int = 0,
                routed_nets: int = 0, receiver_pins: int = 0, wire_t_nets: int = 0) -> int:
    """The ngspice runs that a driver bench needs at the corner with the most sample nets: the
    current table, one settling pilot per arc, V(in) at every slew and recorded load, a reference
    and a playback of each edge at every check point, and per sample net a reference into the net,
    one into its pi model and one into the ladder of each edge. A cell with other outputs also runs
    the net with a copy of it on the other outputs, as the Ceff reference. Routed nets join the
    sample nets, with the charge runs of each distinct receiver pin: one at the settings' slew and
    one at each slew of its bands. Each net of the wire temperature row adds its reference."""
    for name, value in (("arcs", arcs_in_cell), ("slews", slews), ("sample nets", sample_nets_most)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DriverBenchError(f"a run budget needs a whole number of {name} of at least 1, not {value!r}")
    for name, value in (("other outputs", other_outputs), ("routed nets", routed_nets),
                        ("receiver pins", receiver_pins), ("wire temperature nets", wire_t_nets)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DriverBenchError(f"a run budget needs a whole number of {name}, not {value!r}")
    points = len(LUMPED_POINTS) + len(NETS)
    per_net = 2 + len(playback.EDGES) + (1 if other_outputs else 0)
    return (1 + arcs_in_cell + slews * len(RECORD_LOADS_PF) + points * (1 + len(playback.EDGES))
            + per_net * (sample_nets_most + routed_nets) + receiver_pins * (1 + len(receivers.BAND_SLEWS_NS))
            + wire_t_nets)


def sample_subset(rows: Sequence[Mapping], size: int = SUBSET_SIZE) -> list[str]:
    """The first net of each family in the order given, then the nets with the most sinks, ties in
    the order given; the names come back in the order given."""
    firsts = {}
    for row in rows:
        firsts.setdefault(row["family"], row["name"])
    chosen = set(firsts.values())
    if len(chosen) > size:
        raise DriverBenchError(f"{len(chosen)} families do not fit in a subset of {size} nets")
    rest = sorted((row for row in rows if row["name"] not in chosen), key=lambda row: -int(row["sinks"]))
    chosen |= {row["name"] for row in rest[:size - len(chosen)]}
    return [row["name"] for row in rows if row["name"] in chosen]


def sample_nets(cases_dir: Path, corner_name: str) -> list[str]:
    """The sample nets that the bench runs at a corner."""
    rows = [row for row in read_manifest(Path(cases_dir) / "nets.csv") if row["use"] == "sample"]
    if not rows:
        raise DriverBenchError(f"{cases_dir}/nets.csv holds no sample net")
    if corner_name == FULL_SAMPLE_CORNER:
        return [row["name"] for row in rows]
    return sample_subset(rows)


def wire_t_net_count(cases_dir: Path, names: Iterable[str]) -> int:
    """The generated nets among names that the wire temperature row takes: those with a resistor,
    every resistor of known layer."""
    rows = {row["name"]: row for row in read_manifest(Path(cases_dir) / "nets.csv")}
    tc1 = {layer: ppm * 1e-6 for layer, ppm in REFERENCE_TC1_PPM.items()}
    count = 0
    for name in names:
        tree = rc.pick_net(Path(cases_dir) / rows[name]["file"])
        layers = wires.from_manifest(tree, rows[name]["layer"], tc1)
        count += bool(wires.resistors(tree)) and not layers.unknown
    return count


def manifest_layers(cases_dir: Path) -> dict[str, str]:
    """Per net of the manifest, its layer column."""
    return {row["name"]: row["layer"] for row in read_manifest(Path(cases_dir) / "nets.csv")}


def resistive_nets(cases_dir: Path) -> dict[str, bool]:
    """Per net of the manifest, whether it is marked resistive."""
    return {row["name"]: row["resistive"] == "yes" for row in read_manifest(Path(cases_dir) / "nets.csv")}


def needed_recordings(slew_index: Sequence[float], points: Iterable[tuple[float, float]]) -> tuple[tuple, tuple]:
    """The slews of the delay index and the loads of RECORD_LOADS_PF between which V(in) is
    interpolated at each (slew ns, load pF), with the least of each for the capacitance fit."""
    def needed(grid, values, what):
        grid = sorted(grid)
        chosen = {grid[0]}
        for x in values:
            k, _ = bracket(grid, x, what)
            chosen |= {grid[k], grid[k + 1]}
        return tuple(sorted(chosen))

    points = list(points)
    return (needed(slew_index, [slew for slew, _ in points], "slew (ns)"),
            needed(RECORD_LOADS_PF, [load for _, load in points], "load (pF)"))


def solved_crossings(t: np.ndarray, v: np.ndarray, vdd: float, rising: bool) -> Crossings:
    return Crossings(**{level: transient.crossing(t, v, share * vdd, rising) for level, share in REFERENCE_LEVELS.items()})


def sink_pins(tree: rc.RCTree, sink_cap_ff: float | Mapping[str, float]) -> dict[str, float]:
    """The capacitance on each sink in fF: one value for every sink, or one per sink naming each."""
    if isinstance(sink_cap_ff, Mapping):
        if set(sink_cap_ff) != set(tree.sinks):
            raise DriverBenchError(f"net {tree.name}: pin capacitances are given for {sorted(sink_cap_ff)}, "
                                   f"the sinks are {sorted(tree.sinks)}")
        return dict(sink_cap_ff)
    return {pin: sink_cap_ff for pin in tree.sinks}


# a routed net's solution starts from the receivers' bands at this slew and is taken again at the
# sinks' own slews until none moves by more than this share, at most this many times
BAND_START_SLEW_NS = 0.1
BAND_SLEW_SETTLED = 0.005
BAND_ITERATIONS = 6


def band_steps(values: Sequence[float], vdd: float, rising: bool) -> list[tuple[float, float]]:
    """The voltage at which each band after the first begins, in the order of travel, with its value."""
    count = len(values)
    if count < 2:
        raise DriverBenchError(f"{count} bands of a receiver's swing, at least 2 are needed")
    return [((k / count if rising else 1 - k / count) * vdd, value) for k, value in enumerate(values) if k]


def solve_net(model: Model, tree: rc.RCTree, slew_ns: float, sink_cap_ff: float | Mapping[str, float], vdd: float,
              step: float = SOLVER_STEP_S,
              bands: Mapping[str, Mapping[str, Sequence[tuple[float, Sequence[float]]]]] | None = None
              ) -> dict[str, dict[str, Crossings]]:
    """Per output edge, the crossings at the driver pin ("pin") and at each sink from our solver,
    with V(in) interpolated at the net's total capacitance and times from the clock's 50 percent point.

    With bands, each sink's capacitance on an edge steps through its values, one for each equal
    band of the swing in the order that the sink passes them. The values are taken at the sink's
    own 20 to 80 percent slew, which the solution gives, so the edge is solved again, from
    BAND_START_SLEW_NS on, until no sink's slew moves by more than BAND_SLEW_SETTLED of itself."""
    pins = sink_pins(tree, sink_cap_ff)
    load_pf = (tree.total_cap_ff + math.fsum(pins.values())) * 1e-3
    elmore_s = max(m.m1_fs for m in moments.sink_moments(tree, pins).values()) * 1e-15
    if bands is not None and set(bands) != set(tree.sinks):
        raise DriverBenchError(f"net {tree.name}: bands are given for {sorted(bands)}, the sinks are "
                               f"{sorted(tree.sinks)}")
    found = {}
    plain = transient.network(tree, pins) if bands is None else None
    for edge in playback.EDGES:
        if bands is None:
            found[edge] = solve_edge(model, plain, tree, edge, slew_ns, load_pf, elmore_s, vdd, step)
            continue
        sink_slews = {sink: BAND_START_SLEW_NS for sink in tree.sinks}
        for _ in range(BAND_ITERATIONS):
            values = {sink: receivers.bands_at(bands[sink][edge], sink_slews[sink]) for sink in tree.sinks}
            net = transient.network(tree, {sink: value[0] for sink, value in values.items()},
                                    {sink: band_steps(value, vdd, edge == "rise") for sink, value in values.items()},
                                    edge == "rise")
            found[edge] = solve_edge(model, net, tree, edge, slew_ns, load_pf, elmore_s, vdd, step)
            moved = {sink: found[edge][sink].slew_20_80 * 1e9 for sink in tree.sinks}
            settled = all(abs(moved[sink] - sink_slews[sink]) <= BAND_SLEW_SETTLED * sink_slews[sink]
                          for sink in tree.sinks)
            sink_slews = moved
            if settled:
                break
        else:
            raise DriverBenchError(f"net {tree.name}, {edge} edge: the sinks' slews still move after "
                                   f"{BAND_ITERATIONS} solutions with the receivers' bands")
    return found


def solve_edge(model: Model, net: transient.Network, tree: rc.RCTree, edge: str, slew_ns: float, load_pf: float,
               elmore_s: float, vdd: float, step: float) -> dict[str, Crossings]:
    """The crossings of one output edge at the driver pin and at each sink."""
    axis, volts = interpolate_vin(model.recordings, edge, slew_ns, load_pf)
    stage = transient.TableDriver(model.table, axis, volts, model.fit.c_out, model.fit.c_miller,
                                  breakpoints=(axis[0], axis[-1]))
    # each recording ends where V(out) into its own lumped load has settled, so their weighted
    # end is where the driver pin settles into a lumped load of the net's total capacitance
    settled = sum(weight * rec.t[-1] for rec, weight in weighted_recordings(model.recordings, edge, slew_ns, load_pf))
    stop = settled + SOLVER_SETTLE_ELMORE * elmore_s + SOLVER_TAIL_S
    response = transient.simulate(net, stage, step, stop, start=axis[0])
    waves = {"pin": response.pin} | response.sinks
    try:
        return {probe: solved_crossings(response.t, wave, vdd, edge == "rise") for probe, wave in waves.items()}
    except transient.TransientError as error:
        raise DriverBenchError(f"net {tree.name}, {edge} edge: {error}") from None


def sink_marks(net_delays: Mapping[str, Mapping[str, float]]) -> dict[str, str]:
    """Per sink, the edges on which it is the slowest and the fastest sink by net delay; ties go to
    the sink listed first."""
    marks = {}
    for edge, delays in net_delays.items():
        fastest, slowest = moments.near_and_far(delays)
        marks.setdefault(slowest, []).append(f"slowest {edge}")
        marks.setdefault(fastest, []).append(f"fastest {edge}")
    return {sink: ", ".join(words) for sink, words in marks.items()}


def solution_lines(solved: Mapping[str, Mapping[str, Crossings]]) -> list[str]:
    """One row per sink: total delay, net delay, 10 to 90 and 20 to 80 percent slew of each edge, in ps."""
    sinks = [probe for probe in solved[playback.EDGES[0]] if probe != "pin"]
    net_delays = {edge: {sink: solved[edge][sink].t50 - solved[edge]["pin"].t50 for sink in sinks}
                  for edge in playback.EDGES}
    marks = sink_marks(net_delays)
    width = max(len("sink"), *(len(sink) for sink in sinks))
    columns = [f"{edge}_{name}" for edge in playback.EDGES
               for name in ("delay_ps", "net_ps", "slew_10_90_ps", "slew_20_80_ps")]
    lines = [" ".join([f"{'sink':<{width}}", *(f"{column:>18}" for column in columns), " mark"])]
    for sink in sinks:
        values = []
        for edge in playback.EDGES:
            found = solved[edge][sink]
            values += [found.t50, net_delays[edge][sink], found.slew, found.slew_20_80]
        lines.append(" ".join([f"{sink:<{width}}", *(f"{value * 1e12:>18.2f}" for value in values),
                               f" {marks.get(sink, '')}"]).rstrip())
    return lines


def solver_rows(net: str, reference: Mapping[str, Mapping[str, Crossings]],
                solved: Mapping[str, Mapping[str, Crossings]]) -> list[dict]:
    """Per edge and sink: total delay, net delay from the driver pin, 10 to 90 and 20 to 80 percent slew."""
    rows = []
    for edge in playback.EDGES:
        if set(reference[edge]) != set(solved[edge]):
            raise DriverBenchError(f"net {net}, {edge} edge: the reference probes {sorted(reference[edge])} "
                                   f"and the solver's {sorted(solved[edge])} differ")
        ref_pin, our_pin = reference[edge]["pin"], solved[edge]["pin"]
        for sink, ref in reference[edge].items():
            if sink == "pin":
                continue
            our = solved[edge][sink]
            for quantity, ref_s, our_s in (("delay", ref.t50, our.t50),
                                           ("net_delay", ref.t50 - ref_pin.t50, our.t50 - our_pin.t50),
                                           ("slew", ref.slew, our.slew),
                                           ("slew_20_80", ref.slew_20_80, our.slew_20_80)):
                rows.append({"net": net, "edge": edge, "sink": sink, "quantity": quantity}
                            | compare(ref_s, our_s, "solver"))
    return rows


def solver_figures(rows: list[dict]) -> dict[str, float]:
    """Per quantity the worst ratio and ps error over every row, and the worst percent error over
    the rows whose reference is long enough for the 5 percent part of the bound to govern."""
    found = {}
    for quantity in SOLVER_QUANTITIES:
        chosen = [row for row in rows if row["quantity"] == quantity]
        found[f"solver_{quantity}_ratio"] = worst((k, row["ratio"]) for k, row in enumerate(chosen))[1]
        found[f"solver_{quantity}_error_ps"] = worst((k, abs(row["error_ps"])) for k, row in enumerate(chosen))[1]
        long_enough = [row for row in chosen if abs(row["reference_ps"]) >= PERCENT_FROM_PS]
        if not long_enough:
            raise DriverBenchError(f"no {quantity} reference reaches {PERCENT_FROM_PS:g} ps, so its percent error "
                                   f"has no point")
        found[f"solver_{quantity}_error_pct"] = worst((k, abs(row["error_pct"]))
                                                      for k, row in enumerate(long_enough))[1]
    return {name: found[name] for name in SOLVER_FIGURES}


def moment_rows(point: Point, reference: Mapping[str, Mapping[str, Crossings]], tables: Mapping[tuple, Table],
                keys: Mapping[str, tuple[tuple, tuple]], sink_cap_ff: float) -> list[dict]:
    """Per edge and sink: the Liberty delay at the net's total capacitance plus the Elmore delay, and
    the root sum of squares of the Liberty transition and the 20 to 80 percent step slew."""
    pins = point.pins(sink_cap_ff)
    found = moments.sink_moments(point.tree, pins)
    rows = []
    for edge in playback.EDGES:
        delay_key, transition_key = keys[edge]
        missing = [key for key in keys[edge] if key not in tables]
        if missing:
            raise DriverBenchError(f"the Liberty has no table {'/'.join(missing[0])}")
        cell_s = tables[delay_key].lookup(point.slew_ns, point.vin_load_pf) * 1e-9
        transition_s = tables[transition_key].lookup(point.slew_ns, point.vin_load_pf) * 1e-9
        for sink, m in found.items():
            ref = reference[edge][sink]
            delay_s = cell_s + m.m1_fs * 1e-15
            slew_s = math.hypot(transition_s, m.step_slew_fs(0.2, 0.8) * 1e-15)
            for quantity, ref_s, our_s in (("delay", ref.t50, delay_s), ("slew_20_80", ref.slew_20_80, slew_s)):
                rows.append({"net": point.name, "edge": edge, "sink": sink, "quantity": quantity}
                            | compare(ref_s, our_s, "moment"))
    return rows


def moment_figures(rows: list[dict]) -> dict[str, float]:
    """Worst and median magnitude of the percent error of delay and 20 to 80 percent slew."""
    found = {}
    for quantity, name in (("delay", "delay"), ("slew_20_80", "slew")):
        errors = [abs(row["error_pct"]) for row in rows if row["quantity"] == quantity]
        if not errors:
            raise DriverBenchError(f"the moment engine has no {quantity} row")
        found[f"moment_{name}_error_pct_worst"] = worst(enumerate(errors))[1]
        found[f"moment_{name}_error_pct_median"] = float(np.median(errors))
    return {name: found[name] for name in MOMENT_FIGURES}


# Ceff and the pi model against the same references

def ladder_tree(ladder: ceff.Ladder, name: str, kind: str = "ladder") -> rc.RCTree:
    """A ladder as a net: C1 at the driver pin, then R1 to C2 and so on, with its far node as the
    sink; a lumped ladder has a far node of 0 ohm and 0 fF."""
    count = max(ladder.sections, 1)
    nodes = [f"{name}_{kind}:drv"] + [f"{name}_{kind}:{k}" for k in range(1, count + 1)]
    r_ohm = [0.0, *ladder.r_ohm] if ladder.sections else [0.0, 0.0]
    c_ff = list(ladder.c_ff) if ladder.sections else [ladder.c_ff[0], 0.0]
    return rc.RCTree(f"{name}_{kind}", nodes[0], nodes, list(range(-1, count)), r_ohm, c_ff, {nodes[-1]: count},
                     [f"{ladder.sections}-section ladder of {name}"])


def pi_tree(pi: ceff.PiModel, name: str) -> rc.RCTree:
    """The pi as a net: C1 at the driver pin, R to C2 at one far node."""
    return ladder_tree(pi.ladder, name, "pi")


@dataclass(frozen=True)
class NetCeff:
    """One net's pi, the driver resistance that decides whether it is lumped, and per edge the Ceff
    on the ladder that the order rule ended on."""

    point: Point
    pi: ceff.PiModel
    driver_ohm: float
    edges: dict[str, ceff.LadderCeff]


def net_ceff(point: Point, tables: Mapping[tuple, Table], keys: Mapping[str, tuple[tuple, tuple]],
             sink_cap_ff: float, vdd: float) -> NetCeff:
    pins = point.pins(sink_cap_ff)
    lookups = {edge: ceff.table_lookups(tables, keys[edge], point.slew_ns) for edge in playback.EDGES}
    driver_ohm = ceff.driver_resistance(point.tree, pins, [delay for delay, _ in lookups.values()])
    pi = ceff.pi_model(point.tree, pins, driver_ohm=driver_ohm)
    edges = {edge: ceff.ladder_ceff(point.tree, pins, *lookups[edge], vdd, driver_ohm, point.name)
             for edge in playback.EDGES}
    return NetCeff(point, pi, driver_ohm, edges)


def ceff_rows(found: NetCeff, reference: Mapping[str, Mapping[str, Crossings]],
              loads: Mapping[str, Mapping[str, Mapping[str, Crossings]]], resistive: bool) -> list[dict]:
    """Per edge at the driver pin: delay and 20 to 80 percent transition from our Liberty at Ceff,
    the delay of the cell into the ladder that the loop ended on, and the delay and 10 to 90
    percent slew of the cell into the pi, each against the cell into the full net. loads holds the
    measured runs of the pi ("pi") and of each ladder ("ladder2" and up) by edge; a ladder of one
    section is the pi, and a lumped net's ladder is its lumped capacitance, which the pi run holds.
    Without the ladder's run there is no ladder row."""
    rows = []
    for edge in playback.EDGES:
        chosen = found.edges[edge]
        ref = reference[edge]["pin"]
        pi_ref = loads["pi"][edge]["pin"]
        ladder = loads.get("pi" if chosen.sections <= 1 else f"ladder{chosen.sections}")
        base = {"net": found.point.name, "edge": edge, "sink": "pin", "ceff_ff": chosen.result.ceff_ff,
                "ctotal_ff": found.pi.total_ff, "iterations": chosen.result.iterations, "resistive": resistive,
                "sections": chosen.sections, "stopped": chosen.stopped,
                "pin_t50_ps": [t * 1e12 for t in chosen.pin_t50_s], "ladder_c_ff": list(chosen.ladder.c_ff),
                "ladder_r_ohm": list(chosen.ladder.r_ohm), "rd_ohm": chosen.result.rd_ohm}
        compared = [("ceff_delay", ref.t50, chosen.result.delay_s), ("ceff_slew", ref.slew_20_80, chosen.result.slew_s)]
        if ladder is not None:
            compared.append(("ladder_delay", ref.t50, ladder[edge]["pin"].t50))
        compared += [("pi_delay", ref.t50, pi_ref.t50), ("pi_slew", ref.slew, pi_ref.slew)]
        for quantity, ref_s, our_s in compared:
            rows.append(base | {"quantity": quantity} | compare(ref_s, our_s, "model"))
    return rows


def ceff_figures(rows: list[dict], quantities: Sequence[str] = CEFF_QUANTITIES) -> dict[str, float]:
    """Worst ratio, ps and percent error per quantity, the largest Ceff over Ctotal over every net
    and over the resistive nets, and with the ladder the most sections that any net and edge used."""
    found = {}
    for quantity in quantities:
        chosen = [row for row in rows if row["quantity"] == quantity]
        if not chosen:
            raise DriverBenchError(f"the Ceff study has no {quantity} row")
        found[f"{quantity}_ratio"] = worst((k, row["ratio"]) for k, row in enumerate(chosen))[1]
        found[f"{quantity}_error_ps"] = worst((k, abs(row["error_ps"])) for k, row in enumerate(chosen))[1]
        long_enough = [row for row in chosen if abs(row["reference_ps"]) >= PERCENT_FROM_PS]
        if not long_enough:
            raise DriverBenchError(f"no {quantity} reference reaches {PERCENT_FROM_PS:g} ps, so its percent error "
                                   f"has no point")
        found[f"{quantity}_error_pct"] = worst((k, abs(row["error_pct"])) for k, row in enumerate(long_enough))[1]
    shares = [row for row in rows if row["quantity"] == "ceff_delay"]
    found["ceff_over_ctotal"] = worst((k, row["ceff_ff"] / row["ctotal_ff"]) for k, row in enumerate(shares))[1]
    resistive = [row for row in shares if row["resistive"]]
    if not resistive:
        raise DriverBenchError("the Ceff study holds no resistive net")
    found["ceff_over_ctotal_resistive"] = worst((k, row["ceff_ff"] / row["ctotal_ff"])
                                                for k, row in enumerate(resistive))[1]
    names = ceff_figure_names(quantities)
    if "ladder_delay" in quantities:
        found["ladder_sections_most"] = worst((k, row["sections"]) for k, row in enumerate(shares))[1]
        names += ("ladder_sections_most",)
    return {name: found[name] for name in names}


def section_figures(rows: Sequence[Mapping]) -> dict[str, int]:
    """The sections of the ladder that each net and edge ended on, 0 for a lumped net."""
    return {f"ladder_sections_{row['net']}_{row['edge']}": row["sections"]
            for row in rows if row["quantity"] == "ceff_delay"}


def offset_figures(net: str, offsets: Mapping[str, Mapping[str, float]]) -> dict[str, float]:
    """Per edge, our table at Ctotal minus the cell with the other output at 1 fF, in ps and percent."""
    if set(offsets) != set(playback.EDGES):
        raise DriverBenchError(f"net {net}: the other output's offset has edges {sorted(offsets)}, not both")
    found = {}
    for edge in ("rise", "fall"):
        table_s, cell_s = offsets[edge]["table_s"], offsets[edge]["cell_s"]
        if not cell_s > 0:
            raise DriverBenchError(f"net {net}: the {edge} delay of the cell is {cell_s}, so no offset has a percent")
        found[f"other_output_offset_{edge}_ps"] = (table_s - cell_s) * 1e12
        found[f"other_output_offset_{edge}_pct"] = (table_s - cell_s) / cell_s * 100
    return found


def ceff_study(bench: characterize.Bench, model: Model, points: Sequence[Point], references: Sequence[dict],
               header: Path, netlist: Path, ports: Sequence[str], sink_cap_ff: float, tables: Mapping[tuple, Table],
               keys: Mapping[str, tuple[tuple, tuple]], resistive: Mapping[str, bool],
               ladders: bool = True) -> tuple[list[dict], dict, int, list[dict]]:
    """The reference runs of the Ceff study and its rows, the other output's offset, the runs, and
    per net the reference that the rows were taken against.

    Per net the cell drives its pi and, with ladders, each ladder of two sections or more that an
    edge ended on. A cell with other outputs gives each of them a copy of the net, sink pins
    included, in these runs and in one more run into the full net that is then the reference,
    because our tables were characterised with every output at the same load. A single-output
    cell's reference is the solver's run into the net.
    """
    others = [out for out in bench.cell.outputs if out != model.stage.pin]
    found = [net_ceff(point, tables, keys, sink_cap_ff, bench.vdd) for point in points]
    jobs, where = [], {}
    for n, net in enumerate(found):
        point = net.point
        other = point if others else None
        loads = {"pi": pi_tree(net.pi, point.name)}
        if ladders:
            for chosen in net.edges.values():
                if chosen.sections > 1:
                    kind = f"ladder{chosen.sections}"
                    loads[kind] = ladder_tree(chosen.ladder, point.name, kind)
        for kind, tree in loads.items():
            where[(n, kind)] = len(jobs)
            jobs.append(reference_job(bench, model.stage, Point(tree.name, point.slew_ns, point.vin_load_pf, tree),
                                      header, netlist, ports, 0.0, other))
        if others:
            where[(n, "net")] = len(jobs)
            jobs.append(reference_job(bench, model.stage, point, header, netlist, ports, sink_cap_ff, other,
                                      "_other_loaded"))
    results = bench.run([job.job for job in jobs], 2)
    measured = [reference_edges(job, values, bench.vdd) for job, values in zip(jobs, results)]

    rows, offsets, used = [], {}, []
    for n, net in enumerate(found):
        name = net.point.name
        if name not in resistive:
            raise DriverBenchError(f"net {name} is not in the manifest")
        loads = {kind: measured[k] for (m, kind), k in where.items() if m == n and kind != "net"}
        reference = measured[where[(n, "net")]] if others else references[n]
        used.append(reference)
        rows += ceff_rows(net, reference, loads, resistive[name])
        if others and name == OFFSET_NET:
            offsets = {edge: {"table_s": net.edges[edge].result.delay_s, "cell_s": references[n][edge]["pin"].t50}
                       for edge in playback.EDGES}
    if others:
        if not offsets:
            raise DriverBenchError(f"the sample holds no {OFFSET_NET}, on which the other output's offset is taken")
        if any(net.edges[edge].sections for net in found if net.point.name == OFFSET_NET for edge in playback.EDGES):
            raise DriverBenchError(f"{OFFSET_NET} is not lumped, so its Ceff is not its Ctotal")
    return rows, offsets, len(jobs), used


# OpenSTA's delay calculators against the same references



def opensta_receivers(point: Point) -> dict[str, dcalc.Receiver]:
    """The cell on each sink as OpenSTA links it: a routed net's receivers, or our sink cell's D pin."""
    if point.receivers is not None:
        return {sink: dcalc.Receiver(found.cell, found.pin) for sink, found in point.receivers.items()}
    return {sink: dcalc.Receiver(SINK_CELL, SINK_PIN) for sink in point.tree.sinks}


def opensta_rows(net: str, calculator: str, reference: Mapping[str, Mapping[str, Crossings]],
                 result: dcalc.DcalcResult) -> list[dict]:
    """Per edge, the driver's delay, and every sink's delay from the clock and 20 to 80 percent slew,
    each against the reference."""
    rows = []
    for edge in playback.EDGES:
        base = {"net": net, "edge": edge, "calculator": calculator}
        rows.append(base | {"sink": "pin", "quantity": "driver_delay"}
                    | compare(reference[edge]["pin"].t50, result.driver[edge]["delay_ps"] * 1e-12, "opensta"))
        for sink, ref in reference[edge].items():
            if sink == "pin":
                continue
            if sink not in result.sinks:
                raise DriverBenchError(f"net {net}: OpenSTA's {calculator} gives no figure for sink {sink}")
            got = result.sinks[sink][edge]
            if got["arrival_ps"] is None:
                continue
            rows.append(base | {"sink": sink, "quantity": "sink_delay"}
                        | compare(ref.t50, got["arrival_ps"] * 1e-12, "opensta"))
            rows.append(base | {"sink": sink, "quantity": "sink_slew"}
                        | compare(ref.slew_20_80, got["slew_ps"] * 1e-12, "opensta"))
    return rows


def opensta_study(bench: characterize.Bench, pin: str, points: Sequence[Point], references: Sequence[Mapping],
                  lib_path: Path, sink_cap_ff: float) -> tuple[list[dict], dict]:
    """Every calculator on every net, against the reference of the Ceff rows; a cell's other outputs
    drive a copy of the net there, and so they do in OpenSTA. A routed net's receivers are linked
    from a copy of the kit's Liberty of the corner that holds the receiver cells alone, read before
    ours, so that the driver binds to our library and no cell is in both."""
    others = [out for out in bench.cell.outputs if out != pin]
    ours = liberty.read_library(lib_path).args[0]
    root = bench.run_root / bench.corner.name / bench.cell.name / f"opensta_{pin}"
    cells = sorted({found.cell for point in points if point.receivers for found in point.receivers.values()})
    kit_lib = None
    if cells:
        kit_lib = receivers.library_subset(bench.paths.liberty(bench.corner.name), cells,
                                           root / "kit_receivers.lib")
    tasks = []
    for n, point in enumerate(points):
        libraries = [lib_path] if point.receivers is None else [kit_lib, lib_path]
        for calculator in dcalc.CALCULATORS:
            tasks.append((n, calculator, libraries))

    def run(task):
        n, calculator, libraries = task
        point = points[n]
        return dcalc.run_dcalc(point.tree, bench.cell.name, pin, opensta_receivers(point), libraries, point.slew_ns,
                               calculator, root / point.name / calculator, {out: point.tree for out in others},
                               expect_library=ours)

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        results = list(pool.map(run, tasks))
    rows, about = [], {}
    for (n, calculator, libraries), result in zip(tasks, results):
        point = points[n]
        rows += opensta_rows(point.name, calculator, references[n], result)
        missing = [f"{sink} {edge}" for sink, edges in result.sinks.items() for edge, got in edges.items()
                   if got["arrival_ps"] is None]
        entry = about.setdefault(point.name, {"libraries": [str(path) for path in libraries],
                                              "our_pin_cap_ff": point.pins(sink_cap_ff), "calculators": {}})
        entry["calculators"][calculator] = {"pin_cap_ff": result.pin_cap_ff, "net_cap_ff": result.net_cap_ff,
                                            "driver_library": result.driver_library, "notes": result.notes,
                                            "driver": result.driver, "sinks_without_figure": missing}
    return rows, about


def opensta_figures(rows: Sequence[Mapping], about: Mapping) -> dict[str, float]:
    """Per calculator and quantity, the worst and the median magnitude of the percent error, and
    per calculator the sink edges that it gave no finite figure for."""
    found = {f"opensta_{calculator}_sinks_without_figure": 0 for calculator in dcalc.CALCULATORS}
    for net in about.values():
        for calculator, entry in net["calculators"].items():
            found[f"opensta_{calculator}_sinks_without_figure"] += len(entry["sinks_without_figure"])
    for calculator in dcalc.CALCULATORS:
        for quantity in OPENSTA_QUANTITIES:
            errors = [abs(row["error_pct"]) for row in rows
                      if row["calculator"] == calculator and row["quantity"] == quantity]
            if not errors:
                raise DriverBenchError(f"OpenSTA's {calculator} has no {quantity} row")
            found[f"opensta_{calculator}_{quantity}_error_pct_worst"] = worst(enumerate(errors))[1]
            found[f"opensta_{calculator}_{quantity}_error_pct_median"] = float(np.median(errors))
    return {name: found[name] for name in OPENSTA_FIGURES}


def net_study(bench: characterize.Bench, model: Model, points: Sequence[Point], header: Path, netlist: Path,
              sink_cap_ff: float, tables: Mapping[tuple, Table] | None = None,
              resistive: Mapping[str, bool] | None = None, ladders: bool = True,
              lib_path: Path | None = None, layer_fields: Mapping[str, str] | None = None,
              wire_t_nets: Sequence[str] | None = None) -> dict:
    """One reference run per net for both edges, the solver on each edge, with the cell's Liberty
    tables the moment engine and Ceff, with the Liberty's file OpenSTA's delay calculators, and
    with layer_fields the wire temperature on the nets of wire_t_nets (all when None); the rows
    and the CPU seconds of each."""
    ports = checked_ports(bench, netlist)
    references = [reference_job(bench, model.stage, point, header, netlist, ports, sink_cap_ff) for point in points]
    cpu_before = bench.counts["cpu_s"]
    results = bench.run([reference.job for reference in references], 2)
    reference_cpu_s = bench.counts["cpu_s"] - cpu_before

    rows, moments_found, solver_cpu_s, all_measured = [], [], {}, []
    for point, reference, values in zip(points, references, results):
        measured = reference_edges(reference, values, bench.vdd)
        all_measured.append(measured)
        started = time.process_time()
        solved = solve_net(model, point.tree, point.slew_ns, point.pins(sink_cap_ff), bench.vdd, bands=point.bands)
        solver_cpu_s[point.name] = time.process_time() - started
        rows += solver_rows(point.name, measured, solved)
        if tables is not None:
            moments_found += moment_rows(point, measured, tables, reference.tables, sink_cap_ff)
    found_ceff, offsets, ceff_runs, opensta_found, opensta_about = [], {}, 0, [], {}
    if tables is not None and resistive is not None:
        found_ceff, offsets, ceff_runs, used = ceff_study(bench, model, points, all_measured, header, netlist, ports,
                                                          sink_cap_ff, tables, references[0].tables, resistive,
                                                          ladders)
        if lib_path is not None:
            opensta_found, opensta_about = opensta_study(bench, model.stage.pin, points, used, lib_path, sink_cap_ff)
    wire_t = None
    if layer_fields is not None:
        taken = [(point, measured) for point, measured in zip(points, all_measured)
                 if wire_t_nets is None or point.name in wire_t_nets]
        if wire_t_nets is not None and len(taken) != len(wire_t_nets):
            raise DriverBenchError(f"wire temperature nets {list(wire_t_nets)} are not all among the bench's nets")
        wire_t = wire_t_study(bench, model, [point for point, _ in taken], [measured for _, measured in taken],
                              header, netlist, ports, sink_cap_ff, layer_fields)
    return {"nets": [point.name for point in points], "rows": rows, "moment_rows": moments_found, "wire_t": wire_t,
            "ceff_rows": found_ceff, "other_output_offsets": offsets, "ceff_reference_runs": ceff_runs,
            "opensta_rows": opensta_found, "opensta": opensta_about,
            "reference_runs": len(references), "reference_cpu_s": reference_cpu_s,
            "reference_cpu_s_per_net": reference_cpu_s / len(points), "solver_cpu_s": solver_cpu_s,
            "solver_cpu_s_per_net": sum(solver_cpu_s.values()) / len(points)}


# wire resistance at the corner's temperature

def wire_layers(point: Point, layer_fields: Mapping[str, str], tc1_per_k: Mapping[str, float],
                routing: Callable[[], Mapping] | None = None) -> wires.ResistorLayers:
    """The layer of each resistor of a point's net: from the manifest for the generated nets, and
    for a routed net from the SPEF's coordinates with the flow's LEF."""
    if point.name in layer_fields:
        return wires.from_manifest(point.tree, layer_fields[point.name], tc1_per_k)
    if routing is None:
        raise DriverBenchError(f"net {point.name} is not in the manifest and no LEF is given for its layers")
    return wires.from_coordinates(point.tree, routing(), tc1_per_k, f"the SPEF of {point.tree.name}")


def wire_t_study(bench: characterize.Bench, model: Model, points: Sequence[Point], nominal: Sequence[Mapping],
                 header: Path, netlist: Path, ports: Sequence[str], sink_cap_ff: float,
                 layer_fields: Mapping[str, str]) -> dict:
    """Each net with wire resistance at the corner's temperature: our solver on the net scaled by
    our reader's TC1, against ngspice with the nominal resistors and the TC1 of REFERENCE_TC1_PPM
    at the deck's temperature. A net with a resistor of unknown layer is held at nominal by our
    scaling, so it is listed and left out of the rows."""
    ours_tc1 = {layer: value.per_k for layer, value in kit.read_metal_tc1(bench.paths.process_spec).items()}
    reference_tc1 = {layer: ppm * 1e-6 for layer, ppm in REFERENCE_TC1_PPM.items()}
    temp = bench.corner.temp
    routing_found: list[Mapping] = []

    def routing():
        if not routing_found:
            routing_found.append(kit.read_lef_routing(kit.flow_tech_lef()))
        return routing_found[0]

    chosen, held, jobs = [], {}, []
    for point, measured in zip(points, nominal):
        if point.tree is None or not wires.resistors(point.tree):
            continue
        if point.name not in layer_fields and not point.tree.coordinates:
            held[point.name] = [f"{point.tree.name}: every resistor held at nominal: the SPEF gives no coordinates"]
            continue
        ours = wire_layers(point, layer_fields, ours_tc1, routing)
        if ours.unknown:
            held[point.name] = wires.held_lines(ours, point.tree)
            continue
        theirs = wire_layers(point, layer_fields, reference_tc1, routing)
        if theirs.unknown or set(theirs.tc1_per_k) != set(ours.tc1_per_k):
            raise DriverBenchError(f"net {point.name}: the reference and our scaling know different resistors")
        factor = max(wires.resistance_factor(tc1, temp) for tc1 in theirs.tc1_per_k.values())
        played = replace(point, wire_tc1=dict(theirs.tc1_per_k), wire_factor=factor)
        jobs.append(reference_job(bench, model.stage, played, header, netlist, ports, sink_cap_ff, tag="_wire_t"))
        chosen.append((point, ours, measured))
    results = bench.run([reference.job for reference in jobs], 2) if jobs else []

    rows, shifts = [], []
    for (point, ours, nominal_measured), reference, values in zip(chosen, jobs, results):
        measured = reference_edges(reference, values, bench.vdd)
        scaled = wires.at_temperature(point.tree, ours, temp)
        solved = solve_net(model, scaled, point.slew_ns, point.pins(sink_cap_ff), bench.vdd, bands=point.bands)
        rows += [row for row in solver_rows(point.name, measured, solved) if row["quantity"] == "delay"]
        for edge in playback.EDGES:
            for sink, crossing in measured[edge].items():
                if sink != "pin":
                    shifts.append({"net": point.name, "edge": edge, "sink": sink,
                                   "shift_ps": (crossing.t50 - nominal_measured[edge][sink].t50) * 1e12,
                                   "resistance_factor": scaled.total_res_ohm / point.tree.total_res_ohm})
    return {"rows": rows, "shifts": shifts, "held": held, "runs": len(jobs), "temp_c": temp,
            "reference_tc1_ppm": dict(REFERENCE_TC1_PPM), "our_tc1_ppm": {k: v * 1e6 for k, v in ours_tc1.items()}}


def wire_t_figures(study: Mapping) -> dict[str, float]:
    """The worst ratio and errors of the sink delay with the wires at temperature, the signed
    largest shift of the reference sink delay from the nominal wires, and the nets counted."""
    rows = study["rows"]
    if not rows:
        raise DriverBenchError("no net of the sample has wire resistance of known layer, so the wire "
                               "temperature has nothing to judge")
    long_enough = [row for row in rows if abs(row["reference_ps"]) >= PERCENT_FROM_PS]
    if not long_enough:
        raise DriverBenchError(f"no sink delay with the wires at temperature reaches {PERCENT_FROM_PS:g} ps")
    largest = max(study["shifts"], key=lambda row: (abs(row["shift_ps"]), row["shift_ps"]))
    return {"solver_wire_t_delay_ratio": worst((k, row["ratio"]) for k, row in enumerate(rows))[1],
            "solver_wire_t_delay_error_pct": worst((k, abs(row["error_pct"])) for k, row in enumerate(long_enough))[1],
            "solver_wire_t_delay_error_ps": worst((k, abs(row["error_ps"])) for k, row in enumerate(rows))[1],
            "wire_t_delay_shift_ps": largest["shift_ps"],
            "wire_t_nets": len({row["net"] for row in rows}), "wire_t_nets_held": len(study["held"])}


def run_bench(bench: characterize.Bench, pin: str, header: Path, netlist: Path, lib_path: Path,
              cases_dir: Path, routed_spef: Path | None = None) -> dict:
    """The whole bench for one output at the bench's corner: the report with its figures. The
    routed nets of routed_spef join the sample where the bench drives them."""
    cpu_started, wall_started = _cpu_s(), time.time()
    sink_cap_ff = sink_capacitance_ff(lib_path)
    points = lumped_points(LUMPED_POINTS) + net_points(cases_dir, NETS, NET_SLEW_NS, sink_cap_ff)
    sample = net_points(cases_dir, sample_nets(cases_dir, bench.corner.name), NET_SLEW_NS, sink_cap_ff, "sample")
    resistive = resistive_nets(cases_dir)
    routed = {}
    if routed_spef is not None and (bench.cell.name, pin) == ROUTED_DRIVER:
        routed_sample, routed = routed_points(bench, routed_spef, pin, NET_SLEW_NS)
        sample += routed_sample
        resistive |= {name: about["resistive"] for name, about in routed["nets"].items()}
    tables = liberty.cell_tables(lib_path, bench.cell.name)

    settle = characterize.size_settle(bench)
    model = build_model(bench, pin)
    rows, checks = check_points(bench, model, points, header, netlist, sink_cap_ff)
    study = net_study(bench, model, sample, header, netlist, sink_cap_ff, tables, resistive, lib_path=lib_path,
                      layer_fields=manifest_layers(cases_dir))
    found = (figures(rows, model.shifts_ps, model.fit) | solver_figures(study["rows"])
             | moment_figures(study["moment_rows"]) | ceff_figures(study["ceff_rows"])
             | opensta_figures(study["opensta_rows"], study["opensta"]) | wire_t_figures(study["wire_t"]))
    if study["other_output_offsets"]:
        found |= offset_figures(OFFSET_NET, study["other_output_offsets"])
    found |= section_figures(study["ceff_rows"])

    runs = bench.counts["runs"] + 1 + len(points) * len(playback.EDGES)
    found["runs"] = runs
    return {
        "cell": bench.cell.name, "pin": pin, "corner": bench.corner.name,
        "header": str(header), "netlist": str(netlist), "liberty": str(lib_path),
        "sink_pin": f"{SINK_CELL}/{SINK_PIN}", "sink_pin_capacitance_ff": sink_cap_ff,
        "vin_load": VIN_LOAD_RULE, "zero_ohm": ZERO_OHM_RULE, "other_outputs_pf": OTHER_OUTPUTS_PF,
        "recorded_slews_ns": list(bench.header.delay_index_1), "recorded_loads_pf": list(RECORD_LOADS_PF),
        "step_control": {"options": bench.options, "max_step_ps": bench.step_ps}, "settle": settle,
        "model": {"stage_input": model.stage.input, "c_out_ff": model.fit.c_out * 1e15,
                  "c_miller_ff": model.fit.c_miller * 1e15, "fit_residual": model.fit.residual,
                  "fit_samples": model.fit.samples, "fit_held_at_zero": list(model.fit.held_at_zero),
                  "fit_residual_rise": model.fit.residual_rise,
                  "vin_shift_ps": {f"{edge} {slew * 1e3:g}ps": shift
                                   for (edge, slew), shift in model.shifts_ps.items()}},
        "points": [{"name": p.name, "slew_ns": p.slew_ns, "vin_load_pf": p.vin_load_pf,
                    "net": None if p.tree is None else p.tree.name} for p in points],
        "rows": rows, "net_study": study_report(study, sample), "routed": routed, "figures": found,
        "runs": runs, "transient_runs": bench.counts["runs"], "playback_and_reference_runs": checks,
        "cpu_s": _cpu_s() - cpu_started, "wall_s": time.time() - wall_started,
    }


def study_report(study: dict, points: Sequence[Point]) -> dict:
    return {"subset_rule": SUBSET_RULE, "vin_breakpoints": VIN_CORNER_RULE, "solver_step_ps": SOLVER_STEP_S * 1e12,
            "slew_ns": NET_SLEW_NS, "vin_load_pf": {point.name: point.vin_load_pf for point in points}} | study


def run_fault_bench(bench: characterize.Bench, pin: str, header: Path, netlist: Path, lib_path: Path,
                    cases_dir: Path) -> dict:
    """The solver alone on the fault nets, with V(in) recorded only where they need it."""
    cpu_started, wall_started = _cpu_s(), time.time()
    sink_cap_ff = sink_capacitance_ff(lib_path)
    points = net_points(cases_dir, FAULT_NETS, NET_SLEW_NS, sink_cap_ff, "sample")
    settle = characterize.size_settle(bench)
    slews, loads = needed_recordings(bench.header.delay_index_1, [(p.slew_ns, p.vin_load_pf) for p in points])
    model = build_model(bench, pin, slews, loads)
    tables = liberty.cell_tables(lib_path, bench.cell.name)
    study = net_study(bench, model, points, header, netlist, sink_cap_ff, tables, resistive_nets(cases_dir),
                      ladders=False, layer_fields=manifest_layers(cases_dir), wire_t_nets=FAULT_WIRE_T_NETS)
    return {
        "cell": bench.cell.name, "pin": pin, "corner": bench.corner.name, "nets": "fault",
        "header": str(header), "netlist": str(netlist), "liberty": str(lib_path),
        "sink_pin": f"{SINK_CELL}/{SINK_PIN}", "sink_pin_capacitance_ff": sink_cap_ff,
        "recorded_slews_ns": list(slews), "recorded_loads_pf": list(loads), "settle": settle,
        "model": {"stage_input": model.stage.input, "c_out_ff": model.fit.c_out * 1e15,
                  "c_miller_ff": model.fit.c_miller * 1e15, "fit_residual": model.fit.residual},
        "net_study": study_report(study, points),
        "figures": (solver_figures(study["rows"]) | ceff_figures(study["ceff_rows"], FAULT_CEFF_QUANTITIES)
                    | wire_t_figures(study["wire_t"]) | {"runs": bench.counts["runs"] + 1}),
        "runs": bench.counts["runs"] + 1, "cpu_s": _cpu_s() - cpu_started, "wall_s": time.time() - wall_started,
    }


def write_report(report: dict, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path


def figure_lines(found: Mapping[str, float], names: Sequence[str] = BENCH_FIGURES) -> list[str]:
    """The named figures, then every other figure of the report in its own order."""
    return [f"{name} = {found[name]:.6g}" for name in (*names, *(name for name in found if name not in names))]


# the benches of signoff/ipora.toml

BEGIN_MARK = "# driver benches, generated by ipora benches"
END_MARK = "# end of driver benches"
COMMAND = "build/venv/bin/python -m ipora.cli bench driver --cell {cell} --pin {pin}"
GATING = (("delay", "delay_ratio", "worst delay error of the played-back model over its 5 percent or 2 ps bound"),
          ("slew", "slew_ratio", "worst 10 to 90 percent slew error over its 5 percent or 2 ps bound"),
          ("solver_delay", "solver_delay_ratio",
           "worst sink delay error of our solver on the sample nets over its 5 percent or 2 ps bound"),
          ("solver_net_delay", "solver_net_delay_ratio",
           "worst net delay error of our solver, driver pin to sink, over 5 percent of the net delay or 2 ps"),
          ("solver_slew", "solver_slew_ratio",
           "worst 10 to 90 percent sink slew error of our solver over its 5 percent or 2 ps bound"),
          ("solver_wire_t_delay", "solver_wire_t_delay_ratio",
           "worst sink delay error of our solver with the wires scaled to the corner's temperature, against ngspice "
           "applying TC1 to the nominal wires, over its 5 percent or 2 ps bound"))
# The Ceff and reduced-load ratios gate at max = 1, except a row that signoff/pending lists as a
# miss under MISS_KEY, which is printed as a stretch row until it passes. The pi alone is printed.
MISS_KEY = "plan:part:miss-{row}"
CEFF_RATIOS = (("ceff_delay_ratio", "worst driver delay error of our Liberty at Ceff against the cell into the net, "
                                    "over 5 percent or 2 ps"),
               ("ladder_delay_ratio", "worst driver delay error of the cell into the ladder that the Ceff loop ended "
                                      "on against the cell into the net, over 5 percent or 2 ps"))
PI_RATIOS = (("pi_delay_ratio", "worst driver delay error of the cell into the three-moment pi against the cell into "
                                "the net, over 5 percent or 2 ps"),
             ("pi_slew_ratio", "worst 10 to 90 percent driver slew error of the cell into the three-moment pi, over 5 "
                               "percent or 2 ps"))
# Ceff over Ctotal: at most 1 on every net, below 1 on each resistive net
SHARE_ROWS = (("ceff_over_ctotal", 1, "largest Ceff over Ctotal over the sample nets"),
              ("ceff_over_ctotal_resistive", 0.999, "largest Ceff over Ctotal over the resistive sample nets"))
STRETCH = (("delay_error_pct", "%", "worst delay error against ngspice"),
           ("delay_error_ps", "ps", "worst delay error against ngspice"),
           ("slew_error_pct", "%", "worst slew error against ngspice"),
           ("slew_error_ps", "ps", "worst slew error against ngspice"),
           ("vin_shift_ps", "ps", "largest shift of V(in) from the least to the greatest recorded load"),
           ("c_out_ff", "fF", "fitted output capacitance of the stage"),
           ("c_miller_ff", "fF", "fitted Miller capacitance of the stage"),
           ("fit_residual_pct", "%", "RMS residual current of the capacitance fit"),
           ("solver_delay_error_pct", "%", "worst sink delay error of our solver, over references of 40 ps or more"),
           ("solver_delay_error_ps", "ps", "worst sink delay error of our solver"),
           ("solver_net_delay_error_pct", "%", "worst net delay error of our solver, over net delays of 40 ps or more"),
           ("solver_net_delay_error_ps", "ps", "worst net delay error of our solver"),
           ("solver_slew_error_pct", "%", "worst 10 to 90 percent sink slew error of our solver, over references "
                                         "of 40 ps or more"),
           ("solver_slew_error_ps", "ps", "worst 10 to 90 percent sink slew error of our solver"),
           ("moment_delay_error_pct_worst", "%", "worst sink delay error of the moment engine, Liberty delay at "
                                                 "the total capacitance plus Elmore"),
           ("moment_delay_error_pct_median", "%", "median sink delay error of the moment engine"),
           ("moment_slew_error_pct_worst", "%", "worst 20 to 80 percent sink slew error of the moment engine"),
           ("moment_slew_error_pct_median", "%", "median 20 to 80 percent sink slew error of the moment engine"),
           ("ceff_delay_error_pct", "%", "worst driver delay error at Ceff, over references of 40 ps or more"),
           ("ceff_delay_error_ps", "ps", "worst driver delay error at Ceff"),
           ("ceff_slew_error_pct", "%", "worst 20 to 80 percent driver transition error at Ceff, over references "
                                        "of 40 ps or more"),
           ("ceff_slew_error_ps", "ps", "worst 20 to 80 percent driver transition error at Ceff"),
           ("ladder_delay_error_pct", "%", "worst driver delay error into the ladder that the Ceff loop ended on, "
                                           "over references of 40 ps or more"),
           ("ladder_delay_error_ps", "ps", "worst driver delay error into the ladder that the Ceff loop ended on"),
           ("ladder_sections_most", "sections", "most ladder sections that the Ceff loop ended on, over the nets "
                                                "and edges"),
           ("pi_delay_error_pct", "%", "worst driver delay error into the pi, over references of 40 ps or more"),
           ("pi_delay_error_ps", "ps", "worst driver delay error into the pi"),
           ("pi_slew_error_pct", "%", "worst 10 to 90 percent driver slew error into the pi, over references of "
                                      "40 ps or more"),
           ("pi_slew_error_ps", "ps", "worst 10 to 90 percent driver slew error into the pi"),
           ("solver_wire_t_delay_error_pct", "%", "worst sink delay error of our solver with the wires at the "
                                                  "corner's temperature, over references of 40 ps or more"),
           ("solver_wire_t_delay_error_ps", "ps", "worst sink delay error of our solver with the wires at the "
                                                  "corner's temperature"),
           ("wire_t_delay_shift_ps", "ps", "largest change of the ngspice sink delay from the nominal wires to the "
                                           "wires at the corner's temperature, with its sign"),
           ("wire_t_nets", "nets", "sample nets in the wire temperature row"),
           ("wire_t_nets_held", "nets", "sample nets held at nominal wire resistance, since a resistor's layer is "
                                        "not known, and left out of the wire temperature row"))
_NAME = re.compile(r"[^a-z0-9]+")


def opensta_about(figure: str) -> str:
    """What a printed OpenSTA figure holds, from its name."""
    calculator = next(name for name in dcalc.CALCULATORS if figure.startswith(f"opensta_{name}_"))
    if figure.endswith("_sinks_without_figure"):
        return f"sink edges to which OpenSTA's {calculator} gave no finite arrival or slew"
    quantity = next(name for name in OPENSTA_QUANTITIES if f"_{name}_" in figure)
    what = {"driver_delay": "driver delay", "sink_delay": "clock to sink delay",
            "sink_slew": "20 to 80 percent sink slew"}[quantity]
    kind = "worst" if figure.endswith("_worst") else "median"
    return f"{kind} {what} error of OpenSTA's {calculator} against ngspice, over every net and edge"


def bench_name(model: str) -> str:
    cell, _, pin = model.partition("/")
    return "driver_" + _NAME.sub("_", f"{cell.removeprefix('sg13g2_')}_{pin}".lower()).strip("_")


def pending_keys(model: str) -> tuple[str, str]:
    cell, _, pin = model.partition("/")
    return f"plan:part:driver-model-{cell}-{pin}", f"plan:part:driver-{cell}-{pin}"


def _string(text: str) -> str:
    return json.dumps(text)


def _spec_row(name: str, figure: str, body: Sequence[str], about: str) -> list[str]:
    """One [[spec]] row: its name, figure, bound or stretch lines, and what it holds."""
    return ["", "[[spec]]", f"name = {_string(name)}", f"figure = {_string(figure)}", *body,
            f"about = {_string(about)}"]


def benches_text(settings: characterize.Settings, rows: list[pending.Row], budgets: Mapping[str, int],
                 others: Mapping[str, int] | None = None) -> str:
    """The marked block of benches and spec rows, one bench per driver model, each with its run
    budget; others gives per model the count of the cell's other outputs."""
    others = others or {}
    lines = [BEGIN_MARK]
    for model in settings.driver_models:
        cell, _, pin = model.partition("/")
        name = bench_name(model)
        left_out = model in settings.driver_models_left_out
        if left_out and not any(pending.covers(rows, key) for key in pending_keys(model)):
            raise DriverBenchError(f"driver model {model} is left out but the pending list has no row "
                                   f"{pending_keys(model)[0]}")
        if model not in budgets:
            raise DriverBenchError(f"driver model {model} has no run budget")
        lines += ["", "[[bench]]", f"name = {_string(name)}", f"cell = {_string(cell)}",
                  f"command = {_string(COMMAND.format(cell=cell, pin=pin))}"]
        if left_out:
            lines.append(f"# {model} is left out: its ratios are printed and gate nothing")
        bounded = [(suffix, figure, 1, about) for suffix, figure, about in GATING]
        bounded += [(figure, figure, bound, about) for figure, bound, about in SHARE_ROWS]
        bounded.append(("runs", "runs", int(budgets[model]), "ngspice runs of the bench, at most what its points need"))
        for suffix, figure, bound, about in bounded:
            body = ["stretch = true"] if left_out else [f"max = {bound}"]
            lines += _spec_row(f"{name}_{suffix}", f"{name}.{figure}", body, f"{model}: {about}")
        for figure, about in CEFF_RATIOS:
            row = f"{name}_{figure}"
            missed = pending.covers(rows, MISS_KEY.format(row=row))
            body = []
            if missed and not left_out:
                body.append(f"# listed as a miss in signoff/pending ({MISS_KEY.format(row=row)})")
            body += ["stretch = true", 'unit = "ratio"'] if missed or left_out else ["max = 1"]
            lines += _spec_row(row, f"{name}.{figure}", body, f"{model}: {about}")
        stretched = [(figure, "ratio", about) for figure, about in PI_RATIOS] + list(STRETCH)
        if others.get(model):
            stretched += [(figure, "ps" if figure.endswith("_ps") else "%",
                           f"our table at Ctotal minus the cell with the other output at 1 fF, on {OFFSET_NET}, "
                           f"{'rising' if '_rise_' in figure else 'falling'} output")
                          for figure in OFFSET_FIGURES]
        stretched += [(figure, "sinks" if figure.endswith("_without_figure") else "%", opensta_about(figure))
                      for figure in OPENSTA_FIGURES]
        for figure, unit, about in stretched:
            lines += _spec_row(f"{name}_{figure}", f"{name}.{figure}", ["stretch = true", f"unit = {_string(unit)}"],
                               f"{model}: {about}")
    lines.append(END_MARK)
    return "\n".join(lines) + "\n"


def with_benches(text: str, block: str) -> str:
    """The configuration with its marked block replaced, or with the block added at its end."""
    lines = text.splitlines(keepends=True)
    begins = [k for k, line in enumerate(lines) if line.rstrip("\n") == BEGIN_MARK]
    ends = [k for k, line in enumerate(lines) if line.rstrip("\n") == END_MARK]
    if not begins and not ends:
        separator = "" if not text or text.endswith("\n\n") else ("\n" if text.endswith("\n") else "\n\n")
        return text + separator + block
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DriverBenchError(f"the marks {BEGIN_MARK!r} and {END_MARK!r} must each stand once, in that order")
    return "".join(lines[:begins[0]]) + block + "".join(lines[ends[0] + 1:])
