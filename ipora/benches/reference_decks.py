"""The transistor-level reference decks of a driver bench and their threshold crossings."""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipora.benches.bench_points import Point
from ipora.benches.scoring import DriverBenchError, NAME_UNSAFE
from ipora.cells import characterize
from ipora.drivers import driver, playback
from ipora.nets import receivers, transient
from ipora.run import spice

OTHER_OUTPUTS_PF = 0.001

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
                  tag: str = "", drive: driver.Drive | None = None) -> Reference:
    """The cell on the arc that its model was recorded on (the cell's first arc when drive is None)
    at the point's slew, into the point's load, with the other outputs at 1 fF or, where other is
    given, each driving its own copy of that net with its sink pins."""
    drive = drive or driver.driving_arc(bench.cell)
    arc = drive.arc
    settle_s = max(point.settle_s, 0.0 if other is None else other.settle_s)
    waves, timed, stop = bench.timeline(drive.sequence, point.slew_ns, point.vin_load_pf, settle_s)
    root = stage.pin.lower()
    load, sinks = point.load(root, sink_cap_ff, "w")
    others = []
    for out in bench.cell.outputs:
        if out == stage.pin:
            continue
        if other is None:
            others.append(f"cload_{out.lower()} {out.lower()} 0 {OTHER_OUTPUTS_PF * 1e-12:.6e}")
        else:
            others.append(other.load(out.lower(), sink_cap_ff, f"o{NAME_UNSAFE.sub('', out.lower())}")[0])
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
    arc_tag = driver.record_tag(bench.cell, drive)
    job = bench.job(f"driver_reference_{stage.pin}{arc_tag}/{point.name}{tag}", waves, [], point.vin_load_pf, stop,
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


def checked_ports(bench: characterize.Bench, netlist: Path) -> list[str]:
    """The ports of the cell in the netlist, which must be those of the kit's CDL."""
    ports = netlist_ports(netlist, bench.cell.name)
    cdl_ports = [pin for pin, _ in bench.cell.ports]
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in cdl_ports):
        raise DriverBenchError(f"{netlist}: .subckt {bench.cell.name} has ports {' '.join(ports)}, "
                               f"the kit's CDL {' '.join(cdl_ports)}")
    return ports


def solved_crossings(t: np.ndarray, v: np.ndarray, vdd: float, rising: bool) -> Crossings:
    return Crossings(**{level: transient.crossing(t, v, share * vdd, rising) for level, share in REFERENCE_LEVELS.items()})
