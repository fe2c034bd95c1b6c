"""Effective capacitance of a net on its three-moment pi model.

The RC tree is reduced to the O'Brien-Savarino pi (C1 at the driver, R to the far C2) from the
first three moments of its driving-point admittance. The driver is a ramp behind a resistance, both
fitted to the Liberty delay, transition and delay slope at the current Ceff, and Ceff is the charge
the pi holds when its near end reaches VDD/2 over the charge of a lumped capacitor at VDD/2,
iterated until it settles. Values are in fF, ohm and fs (ohm * fF = fs); the Liberty lookups take
fF and return seconds.
"""

from __future__ import annotations

import math
from collections.abc import Callable, Iterable, Mapping
from dataclasses import dataclass

from scipy.optimize import brentq

from .rc import RCTree
from .table import Table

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


def admittance_moments(tree: RCTree, extra_ff: Mapping[str, float] | None = None) -> tuple[float, float, float]:
    """y1, y2 and y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ... seen from the driver, with extra
    capacitance on sink pins."""
    caps = list(tree.c_ff)
    for pin, value in (extra_ff or {}).items():
        if pin not in tree.sinks:
            raise CeffError(f"net {tree.name} has no sink {pin}")
        caps[tree.sinks[pin]] += _finite(value, f"net {tree.name}: pin capacitance of {pin}")
    for k in range(len(tree.nodes)):
        _finite(caps[k], f"net {tree.name}: capacitance at node {tree.nodes[k]}")
        _finite(tree.r_ohm[k], f"net {tree.name}: resistance to node {tree.nodes[k]}")

    # leaves to the driver
    y1, y2, y3 = list(caps), [0.0] * len(caps), [0.0] * len(caps)
    for k in range(len(caps) - 1, 0, -1):
        r, parent = tree.r_ohm[k], tree.parent[k]
        # Y / (1 + R Y) of the subtree behind its resistor
        y1[parent] += y1[k]
        y2[parent] += y2[k] - r * y1[k] ** 2
        y3[parent] += y3[k] - 2 * r * y1[k] * y2[k] + r * r * y1[k] ** 3
    return y1[0], y2[0], y3[0]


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


class _PiResponse:
    """Near (driver pin) and far voltages of the pi under a unit ramp through rd.

    The ramp response is t + B + K1 e^(s1 t) + K2 e^(s2 t), where s1 and s2 are the poles of
    1 / (rd R C1 C2 s^2 + (R C2 + rd Ctotal) s + 1) and the near node has the zero of 1 + R C2 s.
    """

    def __init__(self, pi: PiModel, rd_ohm: float):
        self.pi, self.rd = pi, rd_ohm
        c1, r, c2 = pi.c1_ff, pi.r_ohm, pi.c2_ff
        self.kind = "lumped" if pi.tau_fs == 0 else ("ramp" if rd_ohm == 0 else ("no_c1" if c1 == 0 else "pi"))
        if self.kind != "pi":
            return
        a = rd_ohm * r * c1 * c2
        b = r * c2 + rd_ohm * pi.total_ff
        root = math.sqrt(b * b - 4 * a)
        q = -(b + root) / 2
        poles = (q / a, 1 / q)
        self.poles = poles
        self.terms = {}
        for name, zero in (("near", r * c2), ("far", 0.0)):
            residues = []
            for k, s in enumerate(poles):
                other = poles[1 - k]
                residues.append((1 + zero * s) / (s * s * a * (s - other)))
            self.terms[name] = (zero - b, residues)

    def _pi(self, name: str, t: float) -> float:
        offset, residues = self.terms[name]
        return t + offset + sum(k * math.exp(s * t) for k, s in zip(residues, self.poles))

    def near(self, t: float) -> float:
        if t <= 0:
            return 0.0
        if self.kind == "lumped":
            return _unit_ramp_rc(t, self.rd * self.pi.total_ff)
        if self.kind == "ramp":
            return t
        if self.kind == "no_c1":
            r = self.pi.r_ohm
            return (r * t + self.rd * self.far(t)) / (r + self.rd)
        return self._pi("near", t)

    def far(self, t: float) -> float:
        if t <= 0:
            return 0.0
        if self.kind == "lumped":
            return self.near(t)
        if self.kind in ("ramp", "no_c1"):
            return _unit_ramp_rc(t, (self.rd + self.pi.r_ohm) * self.pi.c2_ff)
        return self._pi("far", t)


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


def driven_pi(tree: RCTree, extra_ff: Mapping[str, float], delay_lookups: Iterable[Lookup]) -> PiModel:
    """The net's pi, lumped or not by the output resistance of the driver whose delay tables are given."""
    total_ff = tree.total_cap_ff + sum(extra_ff.values())
    return pi_model(tree, extra_ff, driver_ohm=output_resistance(delay_lookups, total_ff, tree.name))


@dataclass(frozen=True)
class CeffResult:
    ceff_ff: float
    iterations: int
    delay_s: float
    slew_s: float
    rd_ohm: float = 0.0


def effective_capacitance(pi: PiModel, delay_lookup: Lookup, slew_lookup: Lookup, vdd: float, net: str,
                          slew_low: float = SLEW_LOW, slew_high: float = SLEW_HIGH) -> CeffResult:
    """Ceff of the pi under the driver whose delay and transition the lookups give at a load in fF.

    At each Ceff the driver is a ramp behind a resistance rd, the slope of the delay table there,
    fitted so that it takes a lumped Ceff across slew_low and across half the swing where the table
    says (slew_low is placed the transition's share before the 50 percent point). That source then
    drives the pi, and the new Ceff is the charge the pi holds when its near end reaches half the
    swing, over the charge of a lumped capacitor at that voltage. The loop stops once Ceff moves by
    less than CEFF_TOLERANCE of its previous value, and the delay and slew are looked up at the new Ceff.
    """
    _finite(vdd, f"net {net}: VDD", strict=True)
    if not 0 < slew_low < 0.5 < slew_high < 1:
        raise CeffError(f"slew thresholds {slew_low} and {slew_high} must satisfy 0 < low < 0.5 < high < 1")

    def looked_up(load_ff):
        delay_s = _finite(delay_lookup(load_ff), f"net {net}: driver delay at {load_ff:g} fF", least=None)
        slew_s = _finite(slew_lookup(load_ff), f"net {net}: driver transition at {load_ff:g} fF", strict=True)
        return delay_s, slew_s

    total = pi.total_ff
    ceff = total
    for iteration in range(1, CEFF_ITERATIONS + 1):
        delay_s, slew_s = looked_up(ceff)
        rd = 0.0

        # charge up to the pi's 50 percent point over that of a lumped C
        if pi.tau_fs == 0:
            found = total
        else:
            what = f"net {net} at {ceff:g} fF"
            rd = table_slope_ohm(delay_lookup, ceff, what)
            t50 = delay_s * 1e15
            t_low = t50 - slew_s * 1e15 * (0.5 - slew_low) / (slew_high - slew_low)
            source = fit_thevenin(t50, t_low, ceff, rd, slew_low, what)
            response = _PiResponse(pi, rd)
            near = lambda t: source.saturated(response.near, t)
            span = source.dt_fs + 5 * (rd + pi.r_ohm) * total
            half = _crossing(near, 0.5, source.t0_fs, span, f"net {net}: the pi's near end")
            found = (0.5 * pi.c1_ff + pi.c2_ff * source.saturated(response.far, half)) / 0.5

        if not pi.c1_ff * (1 - ROUNDING) <= found <= total * (1 + ROUNDING):
            raise CeffError(f"net {net}: Ceff {found:g} fF lies outside C1 = {pi.c1_ff:g} fF to Ctotal = {total:g} fF")
        moved = abs(found - ceff)
        settled = moved < CEFF_TOLERANCE * ceff
        ceff = found
        if settled:
            delay_s, slew_s = looked_up(ceff)
            return CeffResult(ceff, iteration, delay_s, slew_s, rd)

    raise CeffError(f"net {net}: Ceff has not settled after {CEFF_ITERATIONS} iterations "
                    f"(last {ceff:g} fF, moved {moved:g} fF)")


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
