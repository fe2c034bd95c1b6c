"""The driver model of a bench, and V(in) interpolated between its recordings."""

from __future__ import annotations

from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass

import numpy as np

from ipora.benches.reference_decks import OTHER_OUTPUTS_PF
from ipora.benches.scoring import DriverBenchError, bracket
from ipora.cells import characterize
from ipora.cells.table import Table
from ipora.drivers import driver, playback

RECORD_LOADS_PF = (0.001, 0.0234, 0.18, 1.5)

# time points of different recordings closer than this are one point of the common axis
TIME_RESOLUTION_S = 1e-16

VIN_LOAD_RULE = "V(in) of a net is taken at the net's total capacitance, wire plus sink pins"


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


@dataclass
class Model:
    stage: driver.Stage
    table: Table
    recordings: dict
    fit: driver.CapacitanceFit
    shifts_ps: dict
    drive: driver.Drive


def build_model(bench: characterize.Bench, pin: str, slews: Sequence[float] | None = None,
                loads: Sequence[float] = RECORD_LOADS_PF, related: str | None = None) -> Model:
    """Table, recordings on the arc of the related pin (the cell's first arc when None) in one batch
    with the other outputs at 1 fF, and the joint fit of the two edges at the fastest slew and least load."""
    slews = tuple(bench.header.delay_index_1 if slews is None else slews)
    stage = driver.cut_stage(bench.paths.spice, bench.cell.name, pin)
    drive = driver.driving_arc(bench.cell, related)
    table = driver.dc_table(stage, bench.corner, bench.run_root, bench.paths)
    recs = driver.recordings(bench, stage, slews, loads, others_pf=OTHER_OUTPUTS_PF, drive=drive)
    fastest, least = min(slews), min(loads)
    fit = driver.fit_capacitances(table, [recs[(edge, fastest, least)] for edge in playback.EDGES])
    return Model(stage, table, recs, fit, driver.vin_shift_ps(recs), drive)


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
