"""Transient response of an RC net driven by the output stage's current table or by an ideal source.

The tree is written in modified nodal analysis, with 0 ohm resistors merged, and integrated at
a fixed step by the trapezoidal rule, with a backward-Euler step over the first step and over
every corner of the input waveform. Each rule's matrix is factored, or on a small net inverted,
once per step size. The driver output is the one nonlinear node, solved at each time point by a
scalar Newton iteration of the current table against the Thevenin equivalent of the network behind it.
"""

from __future__ import annotations

import math
from bisect import bisect_right
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field

import numpy as np
from scipy import sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from ipora.cells.table import Table
from ipora.nets.rc import RCTree

FF = 1e-15
# nets up to this many unknowns step by a dense product instead of a sparse solve
DENSE_UNKNOWNS = 100
NEWTON_ITERATIONS = 30
NEWTON_TOLERANCE_V = 1e-9
# a corner closer than this share of a step to a time point lies on it
_GRID_ROUNDING = 1e-6


class TransientError(ValueError):
    pass


# the network

@dataclass(eq=False)
class Network:
    """G in siemens and C in farads over the unknowns, where unknown[k] is the unknown of tree
    node k and the driver's is 0. Factorisations are kept per step, rule and driver capacitance."""

    tree: RCTree
    unknown: np.ndarray
    g: sparse.csc_matrix
    c: sparse.csc_matrix
    factors: dict = field(default_factory=dict, repr=False)
    # sink capacitances that change once their node passes a voltage: (unknown, change in F, volts, rising)
    switches: tuple = ()

    @property
    def size(self) -> int:
        return self.g.shape[0]


def network(tree: RCTree, pin_ff: Mapping[str, float] | None = None,
            switching: Mapping[str, Sequence[tuple[float, float]]] | None = None, rising: bool = True) -> Network:
    """The MNA matrices of a tree with pin capacitance (fF) on its sinks; nodes joined by 0 ohm share
    an unknown. switching gives a sink its capacitance (fF) from each voltage (V) that its node
    passes, rising or falling, in the order passed, as a receiver's input capacitance changes along
    its swing; pin_ff holds the capacitance before the first of them."""
    count = len(tree.nodes)
    if not count or tree.nodes[0] != tree.driver or tree.parent[0] != -1:
        raise TransientError(f"net {tree.name} has no driver node: node 0 must be its driver {tree.driver}")
    parent = np.asarray(tree.parent, dtype=int)
    r = np.asarray(tree.r_ohm, dtype=float)
    caps = np.asarray(tree.c_ff, dtype=float) * FF
    for pin, value in (pin_ff or {}).items():
        if pin not in tree.sinks:
            raise TransientError(f"net {tree.name} has no sink {pin}")
        if not math.isfinite(value) or value < 0:
            raise TransientError(f"sink {pin}: pin capacitance {value} fF is not a finite value >= 0")
        caps[tree.sinks[pin]] += value * FF

    # every node reaches the driver through resistors
    child, up = np.arange(1, count), parent[1:]
    joined = (up >= 0) & (up < count) & np.isfinite(r[1:])

    def components(edges):
        graph = sparse.coo_matrix((np.ones(edges.sum()), (child[edges], up[edges])), shape=(count, count))
        return connected_components(graph, directed=False)[1]

    reach = components(joined)
    floating = np.nonzero(reach != reach[0])[0]
    if floating.size:
        raise TransientError(f"node {tree.nodes[floating[0]]} of net {tree.name} has no resistive path to "
                             f"the driver {tree.driver}")

    # one unknown per group joined by 0 ohm, numbered in node order
    _, first, group = np.unique(components(joined & (r[1:] == 0)), return_index=True, return_inverse=True)
    unknown = np.argsort(np.argsort(first))[group]
    size = int(unknown.max()) + 1

    wire = joined & (r[1:] > 0)
    a, b = unknown[child[wire]], unknown[up[wire]]
    g = 1.0 / r[1:][wire]
    conductance = sparse.coo_matrix((np.concatenate([g, g, -g, -g]),
                                     (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                                    shape=(size, size)).tocsc()
    capacitance = sparse.diags(np.bincount(unknown, weights=caps, minlength=size)).tocsc()
    if not capacitance.sum() > 0:
        raise TransientError(f"net {tree.name} has no capacitance")
    switches = []
    for pin, steps in (switching or {}).items():
        if pin not in tree.sinks:
            raise TransientError(f"net {tree.name} has no sink {pin}")
        before, last_v = (pin_ff or {}).get(pin, 0.0), None
        node_ff = capacitance[int(unknown[tree.sinks[pin]]), int(unknown[tree.sinks[pin]])] / FF - before
        for volts, value in steps:
            if not (math.isfinite(value) and math.isfinite(volts)):
                raise TransientError(f"sink {pin}: capacitance {value} fF from {volts} V is not finite")
            if not node_ff + value > 0:
                raise TransientError(f"sink {pin}: capacitance {value} fF from {volts} V leaves its node "
                                     f"{node_ff + value:.4g} fF, not above zero")
            if last_v is not None and (volts <= last_v if rising else volts >= last_v):
                raise TransientError(f"sink {pin}: {volts} V does not follow {last_v} V on a "
                                     f"{'rising' if rising else 'falling'} edge")
            switches.append((int(unknown[tree.sinks[pin]]), (value - before) * FF, float(volts), bool(rising)))
            before, last_v = value, volts
    return Network(tree, unknown, conductance, capacitance, switches=tuple(switches))


# drivers

def _waveform(times: Sequence[float], volts: Sequence[float], what: str) -> tuple[np.ndarray, np.ndarray]:
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or volts.shape != times.shape or len(times) < 2:
        raise TransientError(f"the {what} waveform needs two arrays of the same length, at least 2, "
                             f"has {times.shape} and {volts.shape}")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise TransientError(f"the {what} waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        k = int(np.argmax(np.diff(times) <= 0))
        raise TransientError(f"the {what} waveform times must increase strictly: {times[k + 1]!r} s "
                             f"follows {times[k]!r} s")
    return times, volts


@dataclass(frozen=True, eq=False)
class SourceDriver:
    """An ideal voltage source, PWL in seconds and volts, on the driver node through r_ohm (0 for directly)."""

    times: np.ndarray
    volts: np.ndarray
    r_ohm: float = 0.0

    def __post_init__(self):
        times, volts = _waveform(self.times, self.volts, "source")
        object.__setattr__(self, "times", times)
        object.__setattr__(self, "volts", volts)
        if not math.isfinite(self.r_ohm) or self.r_ohm < 0:
            raise TransientError(f"source resistance {self.r_ohm} ohm is not a finite value >= 0")

    @property
    def load(self) -> float:
        return 0.0

    @property
    def miller(self) -> float:
        return 0.0

    @property
    def corners(self) -> np.ndarray:
        return self.times

    def rest(self, level: float) -> float:
        return level

    def solve(self, thevenin_v: float, thevenin_ohm: float, level: float, time: float, guess: float):
        if self.r_ohm == 0:
            return level, (level - thevenin_v) / thevenin_ohm
        out = (self.r_ohm * thevenin_v + thevenin_ohm * level) / (self.r_ohm + thevenin_ohm)
        return out, (level - out) / self.r_ohm


@dataclass(frozen=True, eq=False)
class TableDriver:
    """The output stage: its current table into the output (A) over V(out) by V(in), V(in) as PWL
    in seconds and volts, C_out to ground and C_m to V(in) in farads.

    Every PWL point of V(in) is a corner unless breakpoints names the corners (s). A densely
    sampled waveform should name its few real corners, since each corner costs a backward-Euler step.
    """

    current: Table
    times: np.ndarray
    volts: np.ndarray
    c_out: float
    c_miller: float
    iterations: int = NEWTON_ITERATIONS
    tolerance: float = NEWTON_TOLERANCE_V
    breakpoints: Sequence[float] | None = None
    _rows: list = field(default=None, init=False, repr=False)

    def __post_init__(self):
        times, volts = _waveform(self.times, self.volts, "V(in)")
        object.__setattr__(self, "times", times)
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "_rows", np.asarray(self.current.values, dtype=float).tolist())
        if self.breakpoints is not None:
            corners = np.asarray(self.breakpoints, dtype=float)
            if corners.ndim != 1 or not np.all(np.isfinite(corners)):
                raise TransientError("the breakpoints of V(in) must be a list of finite times")
            object.__setattr__(self, "breakpoints", np.sort(corners))
        for name, value in (("C_out", self.c_out), ("C_m", self.c_miller)):
            if not math.isfinite(value) or value < 0:
                raise TransientError(f"{name} = {value} F is not a finite value >= 0")
        if self.iterations < 1 or not self.tolerance > 0:
            raise TransientError(f"Newton needs at least one iteration and a positive tolerance, "
                                 f"has {self.iterations} and {self.tolerance}")

    @property
    def load(self) -> float:
        return self.c_out + self.c_miller

    @property
    def miller(self) -> float:
        return self.c_miller

    @property
    def corners(self) -> np.ndarray:
        return self.times if self.breakpoints is None else self.breakpoints

    def rest(self, level: float) -> float:
        """V(out) where the stage drives no current at V(in) = level; bilinear is linear along V(out) in a cell."""
        grid = self.current.index_1
        drive = np.array([self.current.lookup(x, level) for x in grid])
        turns = np.nonzero((drive[:-1] > 0) & (drive[1:] <= 0))[0]
        if len(turns) != 1:
            raise TransientError(f"the driver current changes sign {len(turns)} times along V(out) at "
                                 f"V(in) = {level:g} V, so it has no single rest voltage")
        k = turns[0]
        return grid[k] + drive[k] * (grid[k + 1] - grid[k]) / (drive[k] - drive[k + 1])

    def slope(self, out: float, level: float) -> float:
        """dI/dV(out) of the bilinear cell that Table.lookup uses."""
        one, two, values = self.current.index_1, self.current.index_2, self.current.values
        i = min(max(bisect_right(one, out) - 1, 0), len(one) - 2)
        j = min(max(bisect_right(two, level) - 1, 0), len(two) - 2)
        w = (level - two[j]) / (two[j + 1] - two[j])
        return ((values[i + 1, j] - values[i, j]) * (1 - w)
                + (values[i + 1, j + 1] - values[i, j + 1]) * w) / (one[i + 1] - one[i])

    def current_and_slope(self, out: float, level: float) -> tuple[float, float]:
        """I and dI/dV(out) in the bilinear cell that Table.lookup uses, without its checks inside the index."""
        one, two = self.current.index_1, self.current.index_2
        if not (one[0] <= out <= one[-1] and two[0] <= level <= two[-1]):
            # Table.lookup fails outside its index with its own message
            return self.current.lookup(out, level), self.slope(out, level)
        i = min(bisect_right(one, out) - 1, len(one) - 2)
        j = min(bisect_right(two, level) - 1, len(two) - 2)
        w = (level - two[j]) / (two[j + 1] - two[j])
        low, high = self._rows[i], self._rows[i + 1]
        lower = low[j] + (low[j + 1] - low[j]) * w
        upper = high[j] + (high[j + 1] - high[j]) * w
        slope = (upper - lower) / (one[i + 1] - one[i])
        return lower + slope * (out - one[i]), slope

    def solve(self, thevenin_v: float, thevenin_ohm: float, level: float, time: float, guess: float):
        out = guess
        for _ in range(self.iterations):
            drive, slope = self.current_and_slope(out, level)
            change = (thevenin_v + thevenin_ohm * drive - out) / (1.0 - thevenin_ohm * slope)
            out += change
            if abs(change) <= self.tolerance:
                return out, drive + slope * change
        raise TransientError(f"Newton on the driver output has not converged at t = {time:.6e} s within "
                             f"{self.iterations} iterations (last change {change:.3g} V, tolerance "
                             f"{self.tolerance:g} V)")


# integration

@dataclass(frozen=True, eq=False)
class Response:
    """Voltages in volts against time in seconds at the driver pin and at each sink."""

    t: np.ndarray
    pin: np.ndarray
    sinks: dict[str, np.ndarray]


def _factors(net: Network, step: float, euler: bool, load: float, switched: frozenset = frozenset()):
    """The step from the last node voltages with no driver current, and the response to a unit
    current into the driver node; switched holds the switches of net.switches that have acted."""
    key = (step, euler, load, switched)
    if key not in net.factors:
        scale = (1.0 if euler else 2.0) / step
        capacitance = net.c + sparse.csc_matrix(([load], ([0], [0])), shape=net.c.shape)
        for k in sorted(switched):
            where, change, _, _ = net.switches[k]
            capacitance = capacitance + sparse.csc_matrix(([change], ([where], [where])), shape=net.c.shape)
        matrix = (scale * capacitance + net.g).tocsc()
        history = scale * capacitance if euler else scale * capacitance - net.g
        if net.size <= DENSE_UNKNOWNS:
            # one dense product a step costs less than a sparse solve on a net this small
            inverse = np.linalg.inv(matrix.toarray())
            net.factors[key] = ((inverse @ history.toarray()).__matmul__, inverse[:, 0].copy())
        else:
            # the matrix is symmetric positive definite and a tree, so a minimum degree order on
            # its own pattern and no pivoting leave no fill
            lu = splu(matrix, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0, options={"SymmetricMode": True})
            history = history.tocsr()
            unit = np.zeros(net.size)
            unit[0] = 1.0

            def advance(v):
                return lu.solve(history @ v)

            net.factors[key] = (advance, lu.solve(unit))
    return net.factors[key]


def simulate(net: Network, driver: SourceDriver | TableDriver, step: float, stop: float, start: float = 0.0,
             initial: float | None = None) -> Response:
    """The response from start to stop (rounded up to a whole step) at a fixed step, all in seconds.

    The net starts at rest at the driver's DC point, or at initial volts on every node.
    """
    if not (math.isfinite(step) and step > 0 and math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise TransientError(f"step {step!r} s from {start!r} s to {stop!r} s is not a positive step over a "
                             f"positive span")
    count = math.ceil((stop - start) / step - _GRID_ROUNDING)
    t = start + step * np.arange(count + 1)
    level = np.interp(t, driver.times, driver.volts)

    # backward Euler over the first step and over each step that holds a corner
    euler = np.zeros(count, dtype=bool)
    euler[0] = True
    corners = driver.corners[(driver.corners >= start) & (driver.corners < t[-1])]
    euler[np.minimum(np.floor((corners - start) / step + _GRID_ROUNDING).astype(int), count - 1)] = True

    out = driver.rest(level[0]) if initial is None else float(initial)
    v = np.full(net.size, out)
    columns = net.unknown[[0, *net.tree.sinks.values()]]
    found = np.empty((count + 1, len(columns)))
    found[0] = v[columns]
    current = 0.0
    switched, waiting = frozenset(), list(range(len(net.switches)))
    kick = driver.miller * np.diff(level)
    after_switch = False
    for n, rule in enumerate(euler.tolist()):
        # a backward-Euler step follows a change of capacitance, as it follows a corner
        rule = rule or after_switch
        advance, thevenin = _factors(net, step, rule, driver.load, switched)
        x = advance(v)
        x += thevenin * ((kick[n] if rule else 2.0 * kick[n] + current * step) / step)
        out, current = driver.solve(x[0], thevenin[0], level[n + 1], t[n + 1], out)
        v = x + current * thevenin
        found[n + 1] = v[columns]
        passed = [k for k in waiting if (v[net.switches[k][0]] >= net.switches[k][2]) == net.switches[k][3]]
        after_switch = bool(passed)
        if passed:
            switched = switched | frozenset(passed)
            waiting = [k for k in waiting if k not in passed]
    return Response(t, found[:, 0], {pin: found[:, k] for k, pin in enumerate(net.tree.sinks, 1)})


# measures

def crossing(t: Sequence[float], v: Sequence[float], level: float, rising: bool, after: float = -math.inf) -> float:
    """The first time at or after `after` that v passes level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    short = v < level if rising else v > level
    k = np.nonzero(short[:-1] & ~short[1:])[0]
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    later = times[times >= after]
    if not later.size:
        raise TransientError(f"the waveform does not {'rise' if rising else 'fall'} through {level:g} V "
                             f"after {after:.6e} s")
    return float(later[0])


def slew(t: Sequence[float], v: Sequence[float], vdd: float, rising: bool, after: float = -math.inf,
         low: float = 0.1, high: float = 0.9) -> float:
    """The time from the low to the high fraction of VDD on a rising edge, high to low on a falling one;
    low = 0.2 and high = 0.8 give the 20 to 80 percent slew."""
    if not 0 < low < high < 1:
        raise TransientError(f"slew thresholds {low} and {high} must satisfy 0 < low < high < 1")
    first, second = (low, high) if rising else (high, low)
    begin = crossing(t, v, first * vdd, rising, after)
    return crossing(t, v, second * vdd, rising, begin) - begin


def delay(t: Sequence[float], v: Sequence[float], vdd: float, rising: bool, reference: float,
          after: float = -math.inf) -> float:
    """The first 50 percent crossing at or after `after`, less the reference time."""
    return crossing(t, v, 0.5 * vdd, rising, after) - reference
