"""The moment engine against the cell into the net."""

from __future__ import annotations

import math
from collections.abc import Mapping

import numpy as np

from ipora.benches.bench_points import Point
from ipora.benches.reference_decks import Crossings
from ipora.benches.scoring import DriverBenchError, compare, worst
from ipora.cells.table import Table
from ipora.drivers import playback
from ipora.nets import moments

MOMENT_FIGURES = ("moment_delay_error_pct_worst", "moment_delay_error_pct_median", "moment_slew_error_pct_worst",
                  "moment_slew_error_pct_median")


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
