"""Effective capacitance of a net on a reduced model of its driving-point admittance.

The RC tree is reduced to an RC ladder (C1 at the driver, then R1, C2, R2, ...) whose n sections
realise the [n/n] Pade approximant of Y(s)/s as a continued fraction at infinity, so that it
matches the first 2n + 1 admittance moments. The one-section ladder is the O'Brien-Savarino pi. The
driver is a ramp behind a resistance, both fitted to the Liberty delay, transition and delay slope
at the current Ceff, and Ceff is the charge the ladder holds when its near end reaches VDD/2 over
the charge of a lumped capacitor at VDD/2, iterated until it settles. Sections are added while the
near end's 50 percent time still moves. Values are in fF, ohm and fs (ohm * fF = fs); the Liberty
lookups take fF and return seconds.
"""

from __future__ import annotations

import math
from collections.abc import Callable, Iterable, Mapping, Sequence
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ipora.cells.table import Table
from ipora.nets.rc import RCTree

# A net is lumped when -y2 / y1^2, its effective resistance, is below LUMPED_SHARE of the
# driver's output resistance. No driver notices such a wire, and the pi formulas would divide
# moments that can underflow to zero.
LUMPED_SHARE = 1e-6
# C1 of a single RC comes out a few ulp either side of zero, and Ceff a few ulp outside its bounds
ROUNDING = 1e-12

CEFF_TOLERANCE = 1e-3
CEFF_ITERATIONS = 20
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# the delay slope that stands for the driver resistance, as a share of the load either side
SLOPE_STEP = 0.01
# below this x the far branch's share is summed as a series, since x + expm1(-x) cancels
SERIES_BELOW = 1e-3

# the ladder grows while the near end's 50 percent time moves by more than LADDER_MOVE of it
LADDER_MOVE = 5e-3
LADDER_MOST_SECTIONS = 4
# a Hankel pivot below this share of its diagonal entry means that the net has no more poles
HANKEL_FLOOR = 1e-10


class CeffError(ValueError):
    pass


Lookup = Callable[[float], float]


def _finite(value: float, what: str, least: float | None = 0.0, strict: bool = False) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise CeffError(f"{what} is {value}, not a finite number")
    if least is not None and (value < least or (strict and value == least)):
        raise CeffError(f"{what} is {value}, not {'>' if strict else '>='} {least:g}")
    return value


@dataclass(frozen=True)
class PiModel:
    """C1 at the driver, R to C2 at the far end, and the admittance moments they match."""

    c1_ff: float
    r_ohm: float
    c2_ff: float
    y1: float
    y2: float
    y3: float

    def __post_init__(self):
        for name in ("c1_ff", "r_ohm", "c2_ff", "y3"):
            _finite(getattr(self, name), f"pi model {name}")
        _finite(self.y1, "pi model y1", strict=True)
        _finite(self.y2, "pi model y2", least=None)
        if self.y2 > 0:
            raise CeffError(f"pi model y2 {self.y2} of an RC load must not be positive")
        if abs(self.c1_ff + self.c2_ff - self.y1) > ROUNDING * self.y1:
            raise CeffError(f"pi model C1 + C2 = {self.c1_ff + self.c2_ff} fF differs from y1 = {self.y1} fF")

    @property
    def total_ff(self) -> float:
        return self.y1

    @property
    def tau_fs(self) -> float:
        return self.r_ohm * self.c2_ff

    @property
    def ladder(self) -> Ladder:
        if self.tau_fs == 0:
            return Ladder((self.y1,), (), (self.y1, self.y2, self.y3))
        return Ladder((self.c1_ff, self.c2_ff), (self.r_ohm,), (self.y1, self.y2, self.y3))


@dataclass(frozen=True)
class Ladder:
    """C1 at the driver, then R1 to C2, R2 to C3 and so on, and the admittance moments y1, y2, ...
    that it was made to match; no resistor means a lumped load."""

    c_ff: tuple[float, ...]
    r_ohm: tuple[float, ...]
    y: tuple[float, ...]

    def __post_init__(self):
        if len(self.c_ff) != len(self.r_ohm) + 1:
            raise CeffError(f"a ladder of {len(self.r_ohm)} resistors needs {len(self.r_ohm) + 1} capacitors, "
                            f"not {len(self.c_ff)}")
        for k, value in enumerate(self.c_ff):
            _finite(value, f"ladder C{k + 1}", strict=k > 0)
        for k, value in enumerate(self.r_ohm):
            _finite(value, f"ladder R{k + 1}", strict=True)
        if not self.total_ff > 0:
            raise CeffError("a ladder without capacitance is no load")

    @property
    def sections(self) -> int:
        return len(self.r_ohm)

    @property
    def total_ff(self) -> float:
        return math.fsum(self.c_ff)

    @property
    def c1_ff(self) -> float:
        return self.c_ff[0]


def _loaded_caps(tree: RCTree, extra_ff: Mapping[str, float] | None) -> list[float]:
    caps = list(tree.c_ff)
    for pin, value in (extra_ff or {}).items():
        if pin not in tree.sinks:
            raise CeffError(f"net {tree.name} has no sink {pin}")
        caps[tree.sinks[pin]] += _finite(value, f"net {tree.name}: pin capacitance of {pin}")
    for k in range(len(tree.nodes)):
        _finite(caps[k], f"net {tree.name}: capacitance at node {tree.nodes[k]}")
        _finite(tree.r_ohm[k], f"net {tree.name}: resistance to node {tree.nodes[k]}")
    return caps


def admittance_series(tree: RCTree, extra_ff: Mapping[str, float] | None = None, count: int = 3) -> list[float]:
    """y1 to y_count of Y(s) = y1 s + y2 s^2 + ... seen from the driver, with extra capacitance on sink pins.

    y(k+1) = (-1)^k sum C_i m_k(i), where m_k(i) of a node is traced along its path from the driver
    as the sum of R times the downstream capacitance weighted by m_(k-1), so that every term of a
    moment has one sign and nothing cancels.
    """
    caps = np.array(_loaded_caps(tree, extra_ff), dtype=float)
    r = np.array(tree.r_ohm, dtype=float)
    series = [math.fsum(caps)]
    node = np.ones(len(caps))
    for k in range(1, count):
        weighted = caps * node
        for j in range(len(caps) - 1, 0, -1):
            weighted[tree.parent[j]] += weighted[j]
        traced = np.zeros(len(caps))
        for j in range(1, len(caps)):
            traced[j] = traced[tree.parent[j]] + r[j] * weighted[j]
        node = traced
        series.append((-1) ** k * math.fsum(caps * node))
    return series


def admittance_moments(tree: RCTree, extra_ff: Mapping[str, float] | None = None) -> tuple[float, float, float]:
    """y1, y2 and y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ... seen from the driver, with extra
    capacitance on sink pins."""
    y1, y2, y3 = admittance_series(tree, extra_ff, 3)
    return y1, y2, y3


def net_order(tree: RCTree, extra_ff: Mapping[str, float] | None = None) -> int:
    """The poles of the net: its capacitive nodes behind a resistor, with 0 ohm edges merged."""
    caps = _loaded_caps(tree, extra_ff)
    group = list(range(len(caps)))
    for k in range(1, len(caps)):
        if tree.r_ohm[k] == 0:
            group[k] = group[tree.parent[k]]
    held = {}
    for k, c in enumerate(caps):
        held[group[k]] = held.get(group[k], 0.0) + c
    return sum(1 for g, c in held.items() if g != 0 and c > 0)


def pi_model(tree: RCTree, extra_ff: Mapping[str, float] | None = None, *, driver_ohm: float) -> PiModel:
    """The O'Brien-Savarino pi of the tree: C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3.

    The net is lumped (C1 = Ctotal, R = C2 = 0) where |y2| is below LUMPED_SHARE of y1 times the
    driver's output time constant, driver_ohm * y1.
    """
    _finite(driver_ohm, f"net {tree.name}: driver output resistance", strict=True)
    y1, y2, y3 = admittance_moments(tree, extra_ff)
    if y1 <= 0:
        raise CeffError(f"net {tree.name} has no capacitance, so it has no pi model")
    if -y2 <= LUMPED_SHARE * y1 * (driver_ohm * y1):
        return PiModel(y1, 0.0, 0.0, y1, y2, y3)

    if y3 <= 0:
        raise CeffError(f"net {tree.name}: y3 = {y3:g} with y2 = {y2:g}, so the pi model cannot be formed")
    c2 = y2 ** 2 / y3
    r = -(y3 ** 2) / y2 ** 3
    c1 = y1 - c2
    if c1 < 0:
        if c1 < -ROUNDING * y1:
            raise CeffError(f"net {tree.name}: the pi model has C1 = {c1:g} fF, which an RC tree cannot give")
        c1, c2 = 0.0, y1
    return PiModel(c1, r, c2, y1, y2, y3)


# the ladder: the [n/n] Pade approximant of Y(s) / s as a continued fraction at infinity

def hankel_pivots(scaled: Sequence[float], size: int) -> list[float]:
    """The pivots of Gaussian elimination on [m(i + j + 1)], i, j < size, each over its diagonal
    entry. The moments of an RC net make this matrix positive definite up to the net's own order."""
    matrix = np.array([[scaled[i + j + 1] for j in range(size)] for i in range(size)], dtype=float)
    diagonal = np.diag(matrix).copy()
    pivots = []
    for k in range(size):
        pivot = matrix[k, k]
        pivots.append(pivot / diagonal[k])
        if pivot == 0:
            break
        below = matrix[k + 1:, k] / pivot
        matrix[k + 1:, k:] -= np.outer(below, matrix[k, k:])
    return pivots


def pade_ladder(y: Sequence[float], sections: int, net: str) -> Ladder:
    """The ladder of the given sections from y1 to y(2 sections + 1).

    The moments are scaled by y1 and the net's own time constant -y2 / y1, so that those of order
    nine stay near one, and every element is computed afresh from the [n/n] Pade approximant.
    """
    count = 2 * sections + 1
    if sections < 1 or len(y) < count:
        raise CeffError(f"net {net}: a ladder of {sections} sections needs {count} moments, not {len(y)}")
    y = [_finite(value, f"net {net}: admittance moment y{k + 1}", least=None) for k, value in enumerate(y[:count])]
    if not y[0] > 0 or not y[1] < 0:
        raise CeffError(f"net {net}: y1 = {y[0]:g} and y2 = {y[1]:g} are not those of an RC load")
    tau = -y[1] / y[0]
    a = [y[k] / (y[0] * tau ** k) for k in range(count)]

    # denominator 1 + q1 x + ... + qn x^n and numerator of the approximant
    n = sections
    system = np.array([[a[k - i] for i in range(1, n + 1)] for k in range(n + 1, 2 * n + 1)], dtype=float)
    try:
        q = np.concatenate(([1.0], np.linalg.solve(system, [-a[k] for k in range(n + 1, 2 * n + 1)])))
    except np.linalg.LinAlgError:
        raise CeffError(f"net {net}: the {n}-section Pade step is singular") from None
    p = np.array([math.fsum(q[i] * a[k - i] for i in range(min(k, n) + 1)) for k in range(n + 1)])

    # C = lead(P) / lead(Q), then R = lead(Q) / lead(P - C Q), one degree lower each time
    caps, res = [], []
    numerator, denominator = p, q
    for degree in range(n, 0, -1):
        c = numerator[degree] / denominator[degree]
        rest = (numerator - c * denominator)[:degree]
        r = denominator[degree] / rest[degree - 1]
        denominator = (denominator[:degree] - r * np.concatenate(([0.0], rest[:degree - 1])))
        numerator = rest
        caps.append(c)
        res.append(r)
    caps.append(numerator[0] / denominator[0])

    c_ff = [float(c * y[0]) for c in caps]
    r_ohm = [float(r * tau / y[0]) for r in res]
    if -ROUNDING * y[0] <= c_ff[0] < 0:
        c_ff[0] = 0.0
    for kind, values, strict in (("C", c_ff[:1], False), ("C", c_ff[1:], True), ("R", r_ohm, True)):
        for k, value in enumerate(values):
            index = k + 1 if kind == "R" or not strict else k + 2
            if not math.isfinite(value) or value < 0 or (strict and value == 0):
                unit = "fF" if kind == "C" else "ohm"
                raise CeffError(f"net {net}: the {n}-section ladder has {kind}{index} = {value:g} {unit}, which "
                                f"an RC net cannot give")
    return Ladder(tuple(c_ff), tuple(r_ohm), tuple(y))


def ladder_orders(tree: RCTree, extra_ff: Mapping[str, float] | None = None,
                  most: int = LADDER_MOST_SECTIONS) -> tuple[list[float], int, str, bool]:
    """The moments for a ladder of up to most sections, the most sections allowed, what limits them,
    and whether that limit is the net's own (its order, or a Hankel pivot at the floor), in which
    case the ladder of that many sections is exact."""
    y = admittance_series(tree, extra_ff, 2 * most + 1)
    order = net_order(tree, extra_ff)
    allowed, limit, exact = most, f"the limit of {most} sections", False
    if order <= allowed:
        allowed, limit, exact = order, f"the net's own order ({order})", True
    if y[0] > 0 and y[1] < 0:
        tau = -y[1] / y[0]
        scaled = [(-1) ** k * y[k] / (y[0] * tau ** k) for k in range(len(y))]
        for k, pivot in enumerate(hankel_pivots(scaled, allowed)):
            if not abs(pivot) >= HANKEL_FLOOR:
                allowed, limit, exact = k, f"a Hankel pivot of {pivot:.3g} at {k + 1} sections", True
                break
    return y, allowed, limit, exact


# the driver: a ramp through a resistance

def _unit_ramp_rc(t_fs: float, tau_fs: float) -> float:
    """Response at time t of an RC of time constant tau to a unit ramp from time 0: t - tau (1 - e^(-t / tau))."""
    if t_fs <= 0:
        return 0.0
    if tau_fs == 0:
        return t_fs
    return t_fs * _far_share(t_fs / tau_fs)


def _far_share(x: float) -> float:
    """v(C2) / v(driver) at time t of a ramp from 0, with x = t / (R C2): (x + expm1(-x)) / x."""
    if x < SERIES_BELOW:
        return x / 2 - x ** 2 / 6 + x ** 3 / 24 - x ** 4 / 120
    return (x + math.expm1(-x)) / x


@dataclass(frozen=True)
class Thevenin:
    """A ramp from 0 to 1 starting at t0 and lasting dt, behind rd; times in fs."""

    t0_fs: float
    dt_fs: float
    rd_ohm: float

    def saturated(self, unit_response: Callable[[float], float], t_fs: float) -> float:
        """A load's response to this source from its response to a unit ramp."""
        t = t_fs - self.t0_fs
        return (unit_response(t) - unit_response(t - self.dt_fs)) / self.dt_fs


class _Modes:
    """Node voltages of a ladder whose first capacitor is driven by a unit ramp through rs, from
    its modes: v(t) = t - w + sum K e^(-lambda t), with w = G^-1 C 1."""

    def __init__(self, c_ff: Sequence[float], r_ohm: Sequence[float], rs_ohm: float):
        c = np.array(c_ff, dtype=float)
        conductance = np.zeros((len(c), len(c)))
        conductance[0, 0] = 1 / rs_ohm
        for k, r in enumerate(r_ohm):
            g = 1 / r
            conductance[k:k + 2, k:k + 2] += [[g, -g], [-g, g]]
        self.w = np.linalg.solve(conductance, c)
        root = np.sqrt(c)
        self.rates, vectors = np.linalg.eigh(conductance / np.outer(root, root))
        self.k = vectors / root[:, None] * (vectors.T @ (root * self.w))[None, :]
        self.c = c

    def volts(self, t: float) -> np.ndarray:
        return t - self.w + self.k @ np.exp(-self.rates * t)


class LadderResponse:
    """Near (driver pin) and far voltages and the charge of a ladder under a unit ramp through rd."""

    def __init__(self, ladder: Ladder | PiModel, rd_ohm: float):
        self.ladder = ladder.ladder if isinstance(ladder, PiModel) else ladder
        self.rd = _finite(rd_ohm, "driver resistance")
        c, r = self.ladder.c_ff, self.ladder.r_ohm
        # A capacitor that nothing separates from the source follows it, and a missing C1 puts R1
        # in series with rd; the modes are taken of what is left.
        self.front = c[0] > 0 and rd_ohm > 0
        if self.front:
            self.modes, self.rest = _Modes(c, r, rd_ohm), c
        elif len(c) > 1:
            self.modes, self.rest = _Modes(c[1:], r[1:], rd_ohm + r[0]), c[1:]
        else:
            self.modes = None

    def nodes(self, t: float) -> np.ndarray:
        c = self.ladder.c_ff
        if t <= 0:
            return np.zeros(len(c))
        if self.front:
            return self.modes.volts(t)
        behind = self.modes.volts(t) if self.modes is not None else np.zeros(0)
        if c[0] > 0 or not self.ladder.r_ohm:
            near = t
        else:
            r1 = self.ladder.r_ohm[0]
            near = (r1 * t + self.rd * behind[0]) / (r1 + self.rd)
        return np.concatenate(([near], behind))

    def near(self, t: float) -> float:
        return float(self.nodes(t)[0])

    def far(self, t: float) -> float:
        return float(self.nodes(t)[-1])

    def charge(self, t: float) -> float:
        return math.fsum(np.array(self.ladder.c_ff) * self.nodes(t))


def _crossing(wave: Callable[[float], float], level: float, start_fs: float, span_fs: float, what: str) -> float:
    """First time after start at which a rising wave from 0 to 1 reaches level."""
    end = start_fs + span_fs
    for _ in range(60):
        if wave(end) >= level:
            return brentq(lambda t: wave(t) - level, start_fs, end, xtol=1e-9 * (end - start_fs), rtol=1e-13)
        end = start_fs + 2 * (end - start_fs)
    raise CeffError(f"{what} never reaches {level:g} of the swing")


def fit_thevenin(t50_fs: float, t_low_fs: float, load_ff: float, rd_ohm: float, slew_low: float,
                 what: str) -> Thevenin:
    """The ramp behind rd that takes a lumped load across slew_low at t_low and across half the swing at t50."""
    gap = t50_fs - t_low_fs
    if not gap > 0:
        raise CeffError(f"{what}: the table puts {slew_low:g} of the swing at or after its 50 percent point")
    tau = rd_ohm * load_ff

    def crossings(dt):
        source = Thevenin(0.0, dt, rd_ohm)
        wave = lambda t: source.saturated(lambda x: _unit_ramp_rc(x, tau), t)
        return (_crossing(wave, slew_low, 0.0, dt + 5 * tau, what), _crossing(wave, 0.5, 0.0, dt + 5 * tau, what))

    def short(dt):
        low, half = crossings(dt)
        return half - low - gap

    # a step behind rd already takes tau ln(2 (1 - low)) from slew_low to half the swing
    least = 1e-6 * gap
    if short(least) >= 0:
        raise CeffError(f"{what}: a driver resistance of {rd_ohm:.6g} ohm into {load_ff:.6g} fF is slower from "
                        f"{slew_low:g} to 0.5 of the swing than the table's {gap:.6g} fs")
    most = gap / (0.5 - slew_low)
    while short(most) < 0:
        most *= 2
    dt = brentq(short, least, most, xtol=1e-10 * gap, rtol=1e-13)
    return Thevenin(t50_fs - crossings(dt)[1], dt, rd_ohm)


def table_slope_ohm(delay_lookup: Lookup, load_ff: float, what: str) -> float:
    """The driver resistance, d(delay)/dC of the table at the load, by a central difference of
    SLOPE_STEP of the load kept inside the table's loads."""
    low, high = load_ff * (1 - SLOPE_STEP), load_ff * (1 + SLOPE_STEP)
    least, most = getattr(delay_lookup, "least_ff", None), getattr(delay_lookup, "most_ff", None)
    if least is not None:
        low = max(low, least)
    if most is not None:
        high = min(high, most)
    if not high > low:
        raise CeffError(f"{what}: no room in the table around {load_ff:g} fF for its delay slope")
    slope = (delay_lookup(high) - delay_lookup(low)) / ((high - low) * 1e-15)
    return _finite(slope, f"{what}: delay slope at {load_ff:g} fF")


def output_resistance(delay_lookups: Iterable[Lookup], load_ff: float, net: str) -> float:
    """The driver's output resistance for the lumped test: the least delay slope of its edges at the load."""
    slopes = [table_slope_ohm(lookup, load_ff, f"net {net}") for lookup in delay_lookups]
    if not slopes:
        raise CeffError(f"net {net}: no delay table to take the driver's output resistance from")
    least = min(slopes)
    if not least > 0:
        raise CeffError(f"net {net}: the delay table is flat at {load_ff:g} fF, so it gives no output resistance")
    return least


def driver_resistance(tree: RCTree, extra_ff: Mapping[str, float], delay_lookups: Iterable[Lookup]) -> float:
    """The output resistance, at the net's total capacitance, of the driver whose delay tables are given."""
    total_ff = tree.total_cap_ff + sum(extra_ff.values())
    return output_resistance(delay_lookups, total_ff, tree.name)


def driven_pi(tree: RCTree, extra_ff: Mapping[str, float], delay_lookups: Iterable[Lookup]) -> PiModel:
    """The net's pi, lumped or not by the output resistance of the driver whose delay tables are given."""
    return pi_model(tree, extra_ff, driver_ohm=driver_resistance(tree, extra_ff, delay_lookups))


@dataclass(frozen=True)
class CeffResult:
    ceff_ff: float
    iterations: int
    delay_s: float
    slew_s: float
    rd_ohm: float = 0.0
    # the load's near end crosses half the swing here under the settled driver, from the clock
    pin_t50_s: float = 0.0
    sections: int = 1


def effective_capacitance(load: PiModel | Ladder, delay_lookup: Lookup, slew_lookup: Lookup, vdd: float, net: str,
                          slew_low: float = SLEW_LOW, slew_high: float = SLEW_HIGH) -> CeffResult:
    """Ceff of a pi or a ladder under the driver whose delay and transition the lookups give at a load in fF.

    At each Ceff the driver is a ramp behind a resistance rd, the slope of the delay table there,
    fitted so that it takes a lumped Ceff across slew_low and across half the swing where the table
    says (slew_low is placed the transition's share before the 50 percent point). That source then
    drives the load, and the new Ceff is the charge the load holds when its near end reaches half
    the swing, over the charge of a lumped capacitor at that voltage. The loop stops once Ceff moves
    by less than CEFF_TOLERANCE of its previous value, and the delay and slew are looked up at the
    new Ceff.
    """
    _finite(vdd, f"net {net}: VDD", strict=True)
    if not 0 < slew_low < 0.5 < slew_high < 1:
        raise CeffError(f"slew thresholds {slew_low} and {slew_high} must satisfy 0 < low < 0.5 < high < 1")
    ladder = load.ladder if isinstance(load, PiModel) else load

    def looked_up(load_ff):
        delay_s = _finite(delay_lookup(load_ff), f"net {net}: driver delay at {load_ff:g} fF", least=None)
        slew_s = _finite(slew_lookup(load_ff), f"net {net}: driver transition at {load_ff:g} fF", strict=True)
        return delay_s, slew_s

    total = ladder.total_ff
    ceff = total
    for iteration in range(1, CEFF_ITERATIONS + 1):
        delay_s, slew_s = looked_up(ceff)
        rd, half = 0.0, delay_s * 1e15

        # charge up to the load's 50 percent point over that of a lumped C
        if ladder.sections == 0:
            found = total
        else:
            what = f"net {net} at {ceff:g} fF"
            rd = table_slope_ohm(delay_lookup, ceff, what)
            t50 = delay_s * 1e15
            t_low = t50 - slew_s * 1e15 * (0.5 - slew_low) / (slew_high - slew_low)
            source = fit_thevenin(t50, t_low, ceff, rd, slew_low, what)
            response = LadderResponse(ladder, rd)
            near = lambda t: source.saturated(response.near, t)
            span = source.dt_fs + 5 * (rd + sum(ladder.r_ohm)) * total
            half = _crossing(near, 0.5, source.t0_fs, span, f"net {net}: the load's near end")
            found = source.saturated(response.charge, half) / 0.5

        if not ladder.c1_ff * (1 - ROUNDING) <= found <= total * (1 + ROUNDING):
            raise CeffError(f"net {net}: Ceff {found:g} fF lies outside C1 = {ladder.c1_ff:g} fF to "
                            f"Ctotal = {total:g} fF")
        moved = abs(found - ceff)
        settled = moved < CEFF_TOLERANCE * ceff
        ceff = found
        if settled:
            delay_s, slew_s = looked_up(ceff)
            return CeffResult(ceff, iteration, delay_s, slew_s, rd, half * 1e-15, ladder.sections)

    raise CeffError(f"net {net}: Ceff has not settled after {CEFF_ITERATIONS} iterations "
                    f"(last {ceff:g} fF, moved {moved:g} fF)")


@dataclass(frozen=True)
class LadderCeff:
    """Ceff on the ladder that the order rule ended on, the pin's 50 percent time of each order
    tried, and why growth stopped."""

    result: CeffResult
    ladder: Ladder
    pin_t50_s: tuple[float, ...]
    stopped: str

    @property
    def sections(self) -> int:
        return self.ladder.sections


def ladder_ceff(tree: RCTree, extra_ff: Mapping[str, float], delay_lookup: Lookup, slew_lookup: Lookup,
                vdd: float, driver_ohm: float, net: str | None = None,
                most: int = LADDER_MOST_SECTIONS) -> LadderCeff:
    """Ceff on a ladder grown one section at a time from the pi, while the near end's 50 percent
    time under the settled driver moves by more than LADDER_MOVE from the order before.

    Growth stops at the net's own order and where a Hankel pivot reaches its floor, since the
    ladder before that step is already exact. A ladder still moving at most sections fails.
    """
    net = tree.name if net is None else net
    pi = pi_model(tree, extra_ff, driver_ohm=driver_ohm)
    if pi.tau_fs == 0:
        ladder = pi.ladder
        found = effective_capacitance(ladder, delay_lookup, slew_lookup, vdd, net)
        return LadderCeff(found, ladder, (found.pin_t50_s,), "a lumped net")

    y, allowed, limit, exact = ladder_orders(tree, extra_ff, most)
    if allowed < 1:
        raise CeffError(f"net {net}: {limit} leaves no section for a ladder")
    times, ladder, found = [], None, None
    for sections in range(1, allowed + 1):
        ladder = pade_ladder(y, sections, net)
        found = effective_capacitance(ladder, delay_lookup, slew_lookup, vdd, net)
        times.append(found.pin_t50_s)
        if sections > 1 and abs(times[-1] - times[-2]) <= LADDER_MOVE * abs(times[-2]):
            return LadderCeff(found, ladder, tuple(times), f"moved {_moved(times):.3g} percent from "
                                                           f"{sections - 1} sections")
    if exact or allowed == 1:
        return LadderCeff(found, ladder, tuple(times), limit)
    raise CeffError(f"net {net}: the pin's 50 percent time still moves {_moved(times):.3g} percent from "
                    f"{allowed - 1} to {allowed} sections")


def _moved(times: Sequence[float]) -> float:
    return abs(times[-1] - times[-2]) / abs(times[-2]) * 100


class TableLookup:
    """One Liberty table at one input slew, as a lookup from fF to seconds that knows its load range."""

    def __init__(self, table: Table, slew_ns: float):
        self.table, self.slew_ns = table, slew_ns
        self.least_ff, self.most_ff = table.index_2[0] * 1e3, table.index_2[-1] * 1e3

    def __call__(self, load_ff: float) -> float:
        return self.table.lookup(self.slew_ns, load_ff * 1e-3) * 1e-9


def table_lookups(tables: Mapping[tuple, Table], keys: tuple[tuple, tuple], slew_ns: float) -> tuple[Lookup, Lookup]:
    """The delay and transition tables of one arc at one input slew, as lookups from fF to seconds."""
    if len(keys) != 2:
        raise CeffError(f"expected a delay and a transition key, got {len(keys)} keys")
    missing = [key for key in keys if key not in tables]
    if missing:
        raise CeffError(f"the Liberty has no table {'/'.join(missing[0])}")
    _finite(slew_ns, "input slew (ns)", strict=True)
    return TableLookup(tables[keys[0]], slew_ns), TableLookup(tables[keys[1]], slew_ns)
