"""Playback of a driver model in ngspice.

The output stage becomes an XSPICE table2D current source that reads V(out) and V(in) and
drives the DC table's current into the output node. V(in) is the recorded waveform as a PWL
source, and the stage's own capacitance and its Miller capacitance to V(in) sit beside it.
The deck drives the given load and measures the 50 percent time and the 10 to 90 percent
slew at the driver pin and at every named sink.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipora.cells.table import Table
from ipora.run import spice

OUT = "out"
IN = "in"
MODEL = "driver_table"
TABLE_FILE = "driver.tab"
DECK_FILE = "deck.sp"
LOG_FILE = "run.log"
DEFAULT_OPTIONS = "reltol=1e-4"
EDGES = ("rise", "fall")
LEVELS = {"t10": 0.1, "t50": 0.5, "t90": 0.9}

_MODEL_MESSAGE = re.compile(r"^\s*Instance:\s*(\S+)\s+Message:\s*(.*)$", re.MULTILINE)


class PlaybackError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """Times in seconds at which one node crosses 10, 50 and 90 percent of VDD."""

    t10: float
    t50: float
    t90: float

    @property
    def slew(self) -> float:
        return abs(self.t90 - self.t10)


@dataclass(frozen=True)
class Playback:
    """The measured edge at the driver pin and at each sink, and the range V(out) swept."""

    pin: Edge
    sinks: dict[str, Edge]
    out_low: float
    out_high: float


def _number(value: float) -> str:
    # repr is the shortest text that reads back as the same double
    return repr(float(value))


def table2d_text(table: Table) -> str:
    """The data file of a table2D model with x = V(out) (index_1) and y = V(in) (index_2).

    The code model reads the first four non-comment lines as the x count, the y count, the x
    values and the y values, then exactly one line per y value holding the currents at every
    x. A comment line after the last data line makes it report missing data, so the file
    ends on the last row.
    """
    lines = [
        "* driver output stage, current into the output node (A)",
        "* x count, V(out)",
        str(len(table.index_1)),
        "* y count, V(in)",
        str(len(table.index_2)),
        "* x values, V(out) (V)",
        " ".join(_number(x) for x in table.index_1),
        "* y values, V(in) (V)",
        " ".join(_number(y) for y in table.index_2),
        "* one line per V(in), one column per V(out)",
    ]
    lines += [" ".join(_number(value) for value in table.values[:, j]) for j in range(len(table.index_2))]
    return "\n".join(lines) + "\n"


def driver_instance(name: str = "adriver", out: str = OUT, input_node: str = IN, model: str = MODEL) -> str:
    """The table2D instance: x reads V(out), y reads V(in), and the output current flows
    from ground through the source into out."""
    return f"{name} %vd({out} 0) %vd({input_node} 0) %id(0 {out}) {model}"


def driver_model(table_file: str = TABLE_FILE, model: str = MODEL) -> str:
    # order sets only the ENO stencil of the derivatives; the value is always bilinear and
    # orders below 2 are raised to 2 with a warning
    return f'.model {model} table2d (offset=0 gain=1 order=2 file="{table_file}")'


def _waveform(times: Sequence[float], volts: Sequence[float]) -> tuple[np.ndarray, np.ndarray]:
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or volts.shape != times.shape:
        raise PlaybackError(f"times and volts must be two lists of the same length, have {times.shape} and {volts.shape}")
    if len(times) < 2:
        raise PlaybackError(f"a PWL waveform needs at least two points, has {len(times)}")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise PlaybackError("PWL times and volts must all be finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise PlaybackError(f"PWL times must increase strictly: point {k + 1} at {times[k + 1]!r} s "
                            f"follows {times[k]!r} s")
    return times, volts


def pwl_text(times: Sequence[float], volts: Sequence[float]) -> str:
    """The value of a PWL voltage source, one time and voltage (s, V) per continuation line."""
    times, volts = _waveform(times, volts)
    pairs = "".join(f"+ {_number(t)} {_number(v)}\n" for t, v in zip(times, volts))
    return f"pwl(\n{pairs}+ )"


def _probes(sinks: Mapping[str, str]) -> list[tuple[str, str]]:
    return [("pin", OUT)] + [(f"sink{k}", node) for k, node in enumerate(sinks.values(), 1)]


def measure_names(sinks: Mapping[str, str]) -> tuple[str, ...]:
    names = ["out_low", "out_high"]
    for probe, _ in _probes(sinks):
        names += [f"{level}_{probe}" for level in LEVELS]
    return tuple(names)


def _measure_lines(sinks: Mapping[str, str], vdd: float, edge: str, start: float) -> str:
    lines = []
    for probe, node in _probes(sinks):
        for level, share in LEVELS.items():
            lines.append(f".meas tran {level}_{probe} when v({node})={share * vdd:.9g} "
                         f"td={start:.9g} {edge}=1")
    return "\n".join(lines)


def _check_scalars(vdd, edge, start, stop, max_step, c_out, c_miller):
    if edge not in EDGES:
        raise PlaybackError(f"edge must be one of {EDGES}, not {edge!r}")
    for name, value in (("vdd", vdd), ("stop", stop), ("max_step", max_step)):
        if not math.isfinite(value) or value <= 0:
            raise PlaybackError(f"{name} must be finite and positive: {value!r}")
    for name, value in (("start", start), ("c_out", c_out), ("c_miller", c_miller)):
        if not math.isfinite(value) or value < 0:
            raise PlaybackError(f"{name} must be finite and not negative: {value!r}")
    if start >= stop:
        raise PlaybackError(f"the measurement start {start!r} s must come before the stop time {stop!r} s")


def playback_deck(*, title: str, times: Sequence[float], volts: Sequence[float], c_out: float,
                  c_miller: float, load: str, sinks: Mapping[str, str], vdd: float, edge: str,
                  start: float, stop: float, max_step: float, options: str = DEFAULT_OPTIONS,
                  table_file: str = TABLE_FILE) -> str:
    """The playback deck. load holds SPICE lines hung on node out, and sinks maps each sink's
    name to its node in those lines. Times are in seconds, capacitances in farads, and edge
    is the direction of the output edge."""
    _check_scalars(vdd, edge, start, stop, max_step, c_out, c_miller)
    if "\n" in title:
        raise PlaybackError("the title must be one line")
    for name, node in sinks.items():
        if not node or any(c.isspace() for c in node) or node in (IN, "0"):
            raise PlaybackError(f"sink {name} has no usable node name: {node!r}")
    return spice.render(
        "driver_playback.sp",
        title=title,
        options=options,
        input_wave=pwl_text(times, volts),
        driver_instance=driver_instance(),
        driver_model=driver_model(table_file),
        c_out=float(c_out),
        c_miller=float(c_miller),
        load=load.strip("\n"),
        step=float(max_step),
        stop=float(stop),
        max_step=float(max_step),
        measures=_measure_lines(sinks, vdd, edge, start),
    )


def _environment(pdk_root: Path | None) -> dict[str, str]:
    if pdk_root is not None:
        return spice.environment(pdk_root)
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_playback(folder, *, table: Table, times: Sequence[float], volts: Sequence[float],
                 c_out: float, c_miller: float, load: str, sinks: Mapping[str, str], vdd: float,
                 edge: str, start: float, stop: float, max_step: float,
                 options: str = DEFAULT_OPTIONS, title: str = "driver model playback",
                 spiceinit: str | None = None, pdk_root: Path | None = None) -> Playback:
    """Write the table and the deck into folder, run ngspice there and return the edges.

    spiceinit, when given, is written beside the deck (the kit's needs pdk_root for its
    OSDI lines). Any ngspice error, failed or missing measure, or a V(in) or V(out) outside
    the table raises an error naming the folder.
    """
    folder = Path(folder)
    _, wave = _waveform(times, volts)
    low, high = table.index_2[0], table.index_2[-1]
    if wave.min() < low or wave.max() > high:
        raise PlaybackError(f"{folder}: V(in) spans [{wave.min():.6g}, {wave.max():.6g}] V, "
                            f"outside the table's [{low:.6g}, {high:.6g}] V")
    deck = playback_deck(title=title, times=times, volts=volts, c_out=c_out, c_miller=c_miller,
                         load=load, sinks=sinks, vdd=vdd, edge=edge, start=start, stop=stop,
                         max_step=max_step, options=options)

    # run folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TABLE_FILE).write_text(table2d_text(table))
    (folder / DECK_FILE).write_text(deck)
    init = folder / ".spiceinit"
    if spiceinit is None:
        init.unlink(missing_ok=True)
    else:
        init.write_text(spiceinit)
    log_path = folder / LOG_FILE
    log_path.unlink(missing_ok=True)

    if shutil.which("ngspice") is None:
        raise spice.SpiceError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", "-o", LOG_FILE, DECK_FILE], cwd=folder,
                              env=_environment(pdk_root), stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=spice.HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise spice.SpiceError(f"{folder}: ngspice hung past {spice.HANG_GUARD_S} s and was stopped") from None
    if not log_path.exists():
        raise spice.SpiceError(f"{folder}: ngspice wrote no log (exit {done.returncode})")
    log = log_path.read_text(errors="replace") + done.stdout.decode(errors="replace")

    # table2D reports a file it cannot read only as a message, and may then drive no current
    message = _MODEL_MESSAGE.search(log)
    if message:
        raise spice.SpiceError(f"{folder}: {message.group(1)}: {message.group(2).strip()}")
    if done.returncode != 0:
        raise spice.SpiceError(f"{folder}: ngspice exited with {done.returncode}")
    values = spice.parse_measures(log, measure_names(sinks), folder)

    # the code model holds its edge value beyond the grid, so V(out) must stay on it
    low, high = table.index_1[0], table.index_1[-1]
    if values["out_low"] < low or values["out_high"] > high:
        raise spice.SpiceError(f"{folder}: V(out) spans [{values['out_low']:.6g}, {values['out_high']:.6g}] V, "
                               f"outside the table's [{low:.6g}, {high:.6g}] V")

    edges = {probe: Edge(*(values[f"{level}_{probe}"] for level in LEVELS)) for probe, _ in _probes(sinks)}
    return Playback(
        pin=edges["pin"],
        sinks={name: edges[f"sink{k}"] for k, name in enumerate(sinks, 1)},
        out_low=values["out_low"],
        out_high=values["out_high"],
    )
