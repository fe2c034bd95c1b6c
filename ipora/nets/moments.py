"""Elmore delay, second moment and the step-response slew estimate of each sink of an RC tree.

The first moment of a node is the sum, over the resistors on its path from the driver, of the
resistance times the capacitance downstream of it. The second moment weights each downstream
capacitance by that node's own first moment. Both come out of one pass from the leaves up and
one from the driver down. Values are in ohm times fF, which is femtoseconds.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ipora.nets.rc import RCTree

# 2 m2 - m1^2 of an RC tree is the variance of its impulse response and so never negative;
# anything more negative than this share of m1^2 is an error, not rounding
VARIANCE_ROUNDING = 1e-9


class MomentError(ValueError):
    pass


@dataclass(frozen=True)
class SinkMoments:
    pin: str
    node: str
    m1_fs: float
    m2_fs2: float

    @property
    def sigma_fs(self) -> float:
        variance = 2 * self.m2_fs2 - self.m1_fs ** 2
        if variance < -VARIANCE_ROUNDING * self.m1_fs ** 2:
            raise MomentError(f"sink {self.pin}: 2 m2 - m1^2 = {variance:g} fs^2 is negative")
        return math.sqrt(max(variance, 0.0))

    def step_slew_fs(self, low: float = 0.1, high: float = 0.9) -> float:
        """Time between the low and high fractions of a single pole with this spread of the response."""
        return slew_factor(low, high) * self.sigma_fs


def slew_factor(low: float, high: float) -> float:
    """ln((1 - low) / (1 - high)): ln(9) for 10 to 90 percent, ln(4) for 20 to 80."""
    if not 0 < low < high < 1:
        raise MomentError(f"slew thresholds {low} and {high} must satisfy 0 < low < high < 1")
    return math.log((1 - low) / (1 - high))


def node_moments(tree: RCTree, extra_ff: dict[str, float] | None = None) -> tuple[np.ndarray, np.ndarray]:
    """First and second moments of every node, with extra capacitance on sink pins."""
    caps = np.array(tree.c_ff, dtype=float)
    for pin, value in (extra_ff or {}).items():
        if pin not in tree.sinks:
            raise MomentError(f"net {tree.name} has no sink {pin}")
        if not math.isfinite(value) or value < 0:
            raise MomentError(f"sink {pin}: pin capacitance {value} is not a finite value >= 0")
        caps[tree.sinks[pin]] += value
    count = len(tree.nodes)
    r = np.array(tree.r_ohm, dtype=float)

    # capacitance downstream of each node
    downstream = caps.copy()
    for k in range(count - 1, 0, -1):
        downstream[tree.parent[k]] += downstream[k]
    m1 = np.zeros(count)
    for k in range(1, count):
        m1[k] = m1[tree.parent[k]] + r[k] * downstream[k]

    # the same with each capacitance weighted by its node's first moment
    weighted = caps * m1
    for k in range(count - 1, 0, -1):
        weighted[tree.parent[k]] += weighted[k]
    m2 = np.zeros(count)
    for k in range(1, count):
        m2[k] = m2[tree.parent[k]] + r[k] * weighted[k]
    return m1, m2


def sink_moments(tree: RCTree, extra_ff: dict[str, float] | None = None) -> dict[str, SinkMoments]:
    m1, m2 = node_moments(tree, extra_ff)
    return {pin: SinkMoments(pin, tree.nodes[node], float(m1[node]), float(m2[node]))
            for pin, node in tree.sinks.items()}


def near_and_far(delays: dict[str, float]) -> tuple[str, str]:
    """The sinks with the least and the greatest delay; ties go to the sink listed first."""
    if not delays:
        raise MomentError("no sink delays to choose from")
    for pin, value in delays.items():
        if not math.isfinite(value):
            raise MomentError(f"sink {pin} has no finite delay: {value}")
    near = far = None
    for pin, value in delays.items():
        if near is None or value < delays[near]:
            near = pin
        if far is None or value > delays[far]:
            far = pin
    return near, far


def table(tree: RCTree, extra_ff: dict[str, float] | None = None) -> list[str]:
    """Lines of a table per sink: Elmore delay, second moment and 10 to 90 percent step slew."""
    found = sink_moments(tree, extra_ff)
    near, far = near_and_far({pin: m.m1_fs for pin, m in found.items()})
    lines = [f"net {tree.name}: driver {tree.driver}, {len(tree.nodes)} nodes, "
             f"{tree.total_res_ohm:.6g} ohm, {tree.total_cap_ff:.6g} fF of wire",
             f"{'sink':<24} {'elmore_ps':>12} {'m2_ps2':>14} {'slew_10_90_ps':>14}  mark"]
    for pin, m in found.items():
        mark = " ".join(word for word, chosen in (("near", pin == near), ("far", pin == far)) if chosen)
        lines.append(f"{pin:<24} {m.m1_fs * 1e-3:>12.6g} {m.m2_fs2 * 1e-6:>14.6g} "
                     f"{m.step_slew_fs() * 1e-3:>14.6g}  {mark}".rstrip())
    return lines
