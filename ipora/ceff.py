"""Effective capacitance of a net on its three-moment pi model.

The RC tree is reduced to the O'Brien-Savarino pi (C1 at the driver, R to the far C2) from the
first three moments of its driving-point admittance. The driver is then a saturated ramp with the
Liberty delay and transition at the current Ceff, and Ceff is the charge the pi draws up to the
ramp's 50 percent point over the charge of a lumped capacitor at VDD/2, iterated until it settles.
Values are in fF, ohm and fs (ohm * fF = fs); the Liberty lookups take fF and return seconds.
"""

from __future__ import annotations

import math
from collections.abc import Callable, Mapping
from dataclasses import dataclass

from .rc import RCTree
from .table import Table

# A net is lumped when -y2 / y1^2, its effective resistance, is below LUMPED_SHARE of
# LUMPED_SCALE_OHM (10 milliohm). No driver notices such a wire, and the pi formulas would
# divide moments that can underflow to zero.
LUMPED_SHARE = 1e-6
LUMPED_SCALE_OHM = 1e4
# C1 of a single RC comes out a few ulp either side of zero, and Ceff a few ulp outside its bounds
ROUNDING = 1e-12

CEFF_TOLERANCE = 1e-3
CEFF_ITERATIONS = 20
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# below this x the far branch's share is summed as a series, since x + expm1(-x) cancels
SERIES_BELOW = 1e-3


class CeffError(ValueError):
    pass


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


def pi_model(tree: RCTree, extra_ff: Mapping[str, float] | None = None) -> PiModel:
    """The O'Brien-Savarino pi of the tree: C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3."""
    y1, y2, y3 = admittance_moments(tree, extra_ff)
    if y1 <= 0:
        raise CeffError(f"net {tree.name} has no capacitance, so it has no pi model")
    if -y2 <= LUMPED_SHARE * LUMPED_SCALE_OHM * y1 ** 2:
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


# ramp into the pi

def _far_share(x: float) -> float:
    """v(C2) / v(driver) at time t of a ramp from 0, with x = t / (R C2): (x + expm1(-x)) / x."""
    if x < SERIES_BELOW:
        return x / 2 - x ** 2 / 6 + x ** 3 / 24 - x ** 4 / 120
    return (x + math.expm1(-x)) / x


def ramp_charge_fc(pi: PiModel, ramp_fs: float, vdd: float, t_fs: float) -> float:
    """Charge in fC that the pi draws by time t from a ramp rising from 0 to VDD in ramp_fs.

    C2 follows v' = (V(t) - v) / (R C2) with V = VDD t / T, so v = VDD / T (t - R C2 (1 - e^(-t / R C2))).
    """
    _finite(ramp_fs, "ramp time", strict=True)
    _finite(vdd, "VDD", strict=True)
    _finite(t_fs, "time")
    if t_fs > ramp_fs:
        raise CeffError(f"time {t_fs} fs lies past the end of the ramp at {ramp_fs} fs")
    driver_v = vdd * t_fs / ramp_fs
    far = driver_v if pi.tau_fs == 0 else driver_v * _far_share(t_fs / pi.tau_fs)
    return pi.c1_ff * driver_v + pi.c2_ff * far


@dataclass(frozen=True)
class CeffResult:
    ceff_ff: float
    iterations: int
    delay_s: float
    slew_s: float


Lookup = Callable[[float], float]


def effective_capacitance(pi: PiModel, delay_lookup: Lookup, slew_lookup: Lookup, vdd: float, net: str,
                          slew_low: float = SLEW_LOW, slew_high: float = SLEW_HIGH) -> CeffResult:
    """Ceff of the pi under the driver whose delay and transition the lookups give at a load in fF.

    The transition is the time from slew_low to slew_high of VDD, so the ramp's full time is the
    transition over (slew_high - slew_low). The loop stops once Ceff moves by less than
    CEFF_TOLERANCE of its previous value, and the delay and slew are then looked up at the new Ceff.
    """
    _finite(vdd, f"net {net}: VDD", strict=True)
    if not 0 < slew_low < slew_high < 1:
        raise CeffError(f"slew thresholds {slew_low} and {slew_high} must satisfy 0 < low < high < 1")

    def looked_up(load_ff):
        delay_s = _finite(delay_lookup(load_ff), f"net {net}: driver delay at {load_ff:g} fF", least=None)
        slew_s = _finite(slew_lookup(load_ff), f"net {net}: driver transition at {load_ff:g} fF", strict=True)
        return delay_s, slew_s

    total = pi.total_ff
    ceff = total
    for iteration in range(1, CEFF_ITERATIONS + 1):
        _, slew_s = looked_up(ceff)

        # charge up to the ramp's 50 percent point over that of a lumped C
        if pi.tau_fs == 0:
            found = total
        else:
            ramp_fs = slew_s / (slew_high - slew_low) * 1e15
            found = ramp_charge_fc(pi, ramp_fs, vdd, 0.5 * ramp_fs) / (0.5 * vdd)

        if not pi.c1_ff * (1 - ROUNDING) <= found <= total * (1 + ROUNDING):
            raise CeffError(f"net {net}: Ceff {found:g} fF lies outside C1 = {pi.c1_ff:g} fF to Ctotal = {total:g} fF")
        moved = abs(found - ceff)
        settled = moved < CEFF_TOLERANCE * ceff
        ceff = found
        if settled:
            delay_s, slew_s = looked_up(ceff)
            return CeffResult(ceff, iteration, delay_s, slew_s)

    raise CeffError(f"net {net}: Ceff has not settled after {CEFF_ITERATIONS} iterations "
                    f"(last {ceff:g} fF, moved {moved:g} fF)")


def table_lookups(tables: Mapping[tuple, Table], keys: tuple[tuple, tuple], slew_ns: float) -> tuple[Lookup, Lookup]:
    """The delay and transition tables of one arc at one input slew, as lookups from fF to seconds."""
    if len(keys) != 2:
        raise CeffError(f"expected a delay and a transition key, got {len(keys)} keys")
    missing = [key for key in keys if key not in tables]
    if missing:
        raise CeffError(f"the Liberty has no table {'/'.join(missing[0])}")
    _finite(slew_ns, "input slew (ns)", strict=True)
    delay_table, transition_table = tables[keys[0]], tables[keys[1]]

    def delay(load_ff: float) -> float:
        return delay_table.lookup(slew_ns, load_ff * 1e-3) * 1e-9

    def transition(load_ff: float) -> float:
        return transition_table.lookup(slew_ns, load_ff * 1e-3) * 1e-9

    return delay, transition
