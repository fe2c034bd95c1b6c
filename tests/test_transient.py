# Transient solver: closed forms, expm, step halving, merged nodes, the table driver and the measures
import math

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from conftest import ROOT, patched_module
from ipora.cells.table import Table, TableError
from ipora.nets import rc, transient
from ipora.nets.rc import RCTree

VDD = 1.2
PATCH = ROOT / "tests" / "faults" / "sinks_swapped.patch"


def chain(r_ohm, c_ff, sink="load:D"):
    """A line from the driver through each resistor to a capacitor, with the sink at its end."""
    count = len(r_ohm) + 1
    nodes = ["drv:Q"] + [f"w:{k}" for k in range(1, count - 1)] + [sink]
    return RCTree("w", "drv:Q", nodes, list(range(-1, count - 1)), [0.0, *r_ohm], list(c_ff), {sink: count - 1})


def branching():
    """Driver, a trunk node and two branches of unequal length, one sink on each."""
    nodes = ["drv:Q", "b:1", "a:D", "b:3", "c:D"]
    return RCTree("b", "drv:Q", nodes, [-1, 0, 1, 1, 3], [0.0, 200.0, 300.0, 150.0, 400.0],
                  [20.0, 50.0, 80.0, 40.0, 60.0], {"a:D": 2, "c:D": 4})


def linear_table(conductance):
    """I = G (VDD - V(in) - V(out)) on the 49 by 49 grid of the driver sweep."""
    grid = np.linspace(-0.2, VDD + 0.2, 49)
    return Table(tuple(grid), tuple(grid), conductance * (VDD - grid[None, :] - grid[:, None]))


# linear networks against their exact solutions

def ramp_error(step):
    r, c, t0, rise = 1000.0, 20e-15, 10e-12, 40e-12
    net = transient.network(chain([r], [0.0, c / 1e-15]))
    source = transient.SourceDriver([0.0, t0, t0 + rise], [0.0, 0.0, VDD])
    found = transient.simulate(net, source, step, 200e-12)

    # ramp response of one pole, less the same delayed by the rise time
    tau, slope = r * c, VDD / rise

    def ramp(t):
        t = np.maximum(t, 0.0)
        return slope * (t - tau * (1 - np.exp(-t / tau)))

    exact = ramp(found.t - t0) - ramp(found.t - t0 - rise)
    return np.max(np.abs(found.sinks["load:D"] - exact))


def test_single_rc_ramp_against_closed_form_falls_fourfold():
    coarse, fine = ramp_error(1e-12), ramp_error(0.5e-12)
    assert coarse < 2e-3 * VDD
    assert 3 < coarse / fine < 5, f"errors {coarse:.3e} V and {fine:.3e} V"


def step_error(step):
    tree, source_ohm = branching(), 500.0
    net = transient.network(tree)
    source = transient.SourceDriver([0.0, 1e-9], [VDD, VDD], source_ohm)
    found = transient.simulate(net, source, step, 100e-12, initial=0.0)

    # the whole network with the source resistor, from 0 V to a step of VDD at t = 0
    g = net.g.toarray()
    g[0, 0] += 1 / source_ohm
    rate = -np.linalg.solve(net.c.toarray(), g)
    nodes = [0] + [net.unknown[k] for k in tree.sinks.values()]
    exact = np.array([VDD * (1 - expm(rate * t).sum(axis=1)[nodes]) for t in found.t])
    solved = np.column_stack([found.pin, *found.sinks.values()])
    return np.max(np.abs(solved - exact))


def test_tree_step_against_expm_falls_fourfold():
    coarse, fine = step_error(0.2e-12), step_error(0.1e-12)
    assert coarse < 5e-3 * VDD
    assert 3 < coarse / fine < 5, f"errors {coarse:.3e} V and {fine:.3e} V"


def test_factorisations_are_kept_per_step():
    net = transient.network(branching())
    source = transient.SourceDriver([0.0, 10e-12, 30e-12], [0.0, 0.0, VDD], 100.0)
    first = transient.simulate(net, source, 0.5e-12, 50e-12)
    assert len(net.factors) == 2
    again = transient.simulate(net, source, 0.5e-12, 50e-12)
    assert len(net.factors) == 2
    np.testing.assert_array_equal(first.sinks["c:D"], again.sinks["c:D"])


# merged nodes

def test_zero_ohm_lumped_net_is_one_capacitor():
    nodes = ["drv:Q", "a:D", "b:D"]
    lumped = RCTree("l", "drv:Q", nodes, [-1, 0, 0], [0.0, 0.0, 0.0], [1.0, 3.0, 4.0], {"a:D": 1, "b:D": 2})
    net = transient.network(lumped, {"a:D": 2.0, "b:D": 1.0})
    assert net.size == 1 and list(net.unknown) == [0, 0, 0]
    assert net.c[0, 0] == pytest.approx(11e-15, rel=1e-12)
    assert not net.g.toarray().any()

    source_ohm = 1000.0
    found = transient.simulate(net, transient.SourceDriver([0.0, 1e-9], [VDD, VDD], source_ohm), 0.1e-12, 50e-12,
                               initial=0.0)
    exact = VDD * (1 - np.exp(-found.t / (source_ohm * 11e-15)))
    for wave in (found.pin, *found.sinks.values()):
        np.testing.assert_allclose(wave, exact, atol=2e-4)


def test_zero_ohm_inside_a_line_joins_two_nodes():
    joined = transient.network(chain([100.0, 0.0, 100.0], [1.0, 2.0, 3.0, 4.0]))
    plain = transient.network(chain([100.0, 100.0], [1.0, 5.0, 4.0]))
    assert list(joined.unknown) == [0, 1, 1, 2]
    np.testing.assert_array_equal(joined.g.toarray(), plain.g.toarray())
    np.testing.assert_array_equal(joined.c.toarray(), plain.c.toarray())


# the table driver

def lumped_load(c_ff):
    return RCTree("q", "drv:Q", ["drv:Q", "load:D"], [-1, 0], [0.0, 0.0], [0.0, c_ff], {"load:D": 1})


def driver_exact(t, rising_input, conductance, c_total, c_miller, t0, rise):
    """V(out) of dV/dt Ct = G (VDD - V(in) - V) + C_m dV(in)/dt for a ramp of V(in) from t0 over rise."""
    tau, slope, kick = c_total / conductance, VDD / rise, c_miller / c_total
    lag = tau * slope * (1 + kick)

    def falling(time):
        into = min(max(time - t0, 0.0), rise)
        during = VDD + lag - slope * into - lag * math.exp(-into / tau)
        return during * math.exp(-max(time - t0 - rise, 0.0) / tau)

    return falling(t) if rising_input else VDD - falling(t)


@pytest.mark.parametrize("rising_input", [True, False])
def test_table_driver_delay_and_slew_against_closed_form(rising_input):
    conductance, c_out, c_miller, load_ff = 1e-3, 2e-15, 0.5e-15, 10.0
    t0, rise, step = 10e-12, 30e-12, 0.1e-12
    ramp = [0.0, VDD] if rising_input else [VDD, 0.0]
    stage = transient.TableDriver(linear_table(conductance), [0.0, t0, t0 + rise], [ramp[0], *ramp],
                                  c_out, c_miller)
    found = transient.simulate(transient.network(lumped_load(load_ff)), stage, step, 150e-12)
    np.testing.assert_array_equal(found.pin, found.sinks["load:D"])
    assert found.pin[0] == pytest.approx(VDD - ramp[0], abs=1e-12)

    # the output moves against the input
    rising = not rising_input
    reference = t0 + rise / 2
    solved_delay = transient.delay(found.t, found.pin, VDD, rising, reference)
    solved_slew = transient.slew(found.t, found.pin, VDD, rising)

    def exact(t):
        return driver_exact(t, rising_input, conductance, c_out + c_miller + load_ff * 1e-15, c_miller, t0, rise)

    def exact_time(fraction):
        return brentq(lambda t: exact(t) - fraction * VDD, t0, 150e-12, xtol=1e-18)

    assert solved_delay == pytest.approx(exact_time(0.5) - reference, abs=0.002e-12)
    assert solved_slew == pytest.approx(abs(exact_time(0.9) - exact_time(0.1)), abs=0.002e-12)
    assert np.max(np.abs(found.pin - [exact(t) for t in found.t])) < 1e-4


def test_newton_that_cannot_converge_fails_with_its_time():
    t0, step = 10e-12, 0.5e-12
    stage = transient.TableDriver(linear_table(1e-3), [0.0, t0, t0 + 30e-12], [0.0, 0.0, VDD], 2e-15, 1e-15,
                                  iterations=1, tolerance=1e-12)
    with pytest.raises(transient.TransientError, match=f"not converged at t = {t0 + step:.6e} s"):
        transient.simulate(transient.network(lumped_load(10.0)), stage, step, 100e-12)


def test_input_outside_the_table_fails():
    stage = transient.TableDriver(linear_table(1e-3), [0.0, 10e-12, 40e-12], [0.0, 0.0, VDD + 0.5], 2e-15, 0.5e-15)
    with pytest.raises(TableError, match="index_2 query"):
        transient.simulate(transient.network(lumped_load(10.0)), stage, 0.5e-12, 100e-12)


# broken nets

def test_floating_node_fails_with_its_name():
    tree = branching()
    tree.parent[3] = -1
    with pytest.raises(transient.TransientError, match="node b:3 of net b has no resistive path"):
        transient.network(tree)


def test_net_without_driver_node_fails():
    tree = branching()
    tree.driver = "other:Q"
    with pytest.raises(transient.TransientError, match="net b has no driver node"):
        transient.network(tree)


# measures

def test_crossing_takes_the_first_after_the_start_in_either_order():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    steep_first = [0.0, 1.0, 1.0, 0.0, 0.0, 0.5]
    steep_last = [0.0, 0.25, 0.0, 0.0, 1.0, 1.0]
    assert transient.crossing(t, steep_first, 0.2, True) == pytest.approx(0.2)
    assert transient.crossing(t, steep_first, 0.2, True, after=0.5) == pytest.approx(4.4)
    assert transient.crossing(t, steep_first, 0.2, False) == pytest.approx(2.8)
    assert transient.crossing(t, steep_last, 0.2, True) == pytest.approx(0.8)
    assert transient.crossing(t, steep_last, 0.2, True, after=1.0) == pytest.approx(3.2)
    assert transient.crossing(t, steep_last, 0.2, False) == pytest.approx(1.2)


def test_slew_and_delay_of_a_ramp():
    t = np.array([0.0, 1.0, 11.0, 12.0])
    rising, falling = np.array([0.0, 0.0, VDD, VDD]), np.array([VDD, VDD, 0.0, 0.0])
    assert transient.slew(t, rising, VDD, True) == pytest.approx(8.0)
    assert transient.slew(t, falling, VDD, False, low=0.2, high=0.8) == pytest.approx(6.0)
    assert transient.delay(t, falling, VDD, False, reference=2.0) == pytest.approx(4.0)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(transient.TransientError, match="does not rise through 0.6 V"):
        transient.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.59], 0.6, True)
    with pytest.raises(transient.TransientError, match="does not fall"):
        transient.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, False, after=1.6)


# named breakpoints of V(in)

def dense_drive(breakpoints, step=0.5e-12):
    """A smooth V(in) sampled every 0.1 ps, as a recording is, into a lumped load."""
    times = np.linspace(0.0, 150e-12, 1501)
    volts = VDD * (1 - 0.5 * (1 + np.tanh((times - 50e-12) / 8e-12)))
    stage = transient.TableDriver(linear_table(1e-3), times, volts, 2e-15, 0.5e-15, breakpoints=breakpoints)
    return transient.simulate(transient.network(lumped_load(10.0)), stage, step, 150e-12)


def test_named_breakpoints_keep_the_trapezoidal_rule_on_a_dense_input():
    fine = dense_drive([0.0], 0.05e-12)
    exact = np.interp(np.linspace(0.0, 150e-12, 301), fine.t, fine.pin)
    named = np.max(np.abs(dense_drive([0.0, 150e-12]).pin - exact))
    every = np.max(np.abs(dense_drive(None).pin - exact))
    # with every sample point a backward-Euler step, the error is of first order
    assert named < every / 10, f"errors {named:.3e} V and {every:.3e} V"


def test_breakpoints_must_be_finite():
    with pytest.raises(transient.TransientError, match="breakpoints of V\\(in\\) must be a list of finite times"):
        transient.TableDriver(linear_table(1e-3), [0.0, 1e-12], [0.0, VDD], 1e-15, 1e-15, breakpoints=[0.0, math.nan])


# a receiver's capacitance that changes when its node passes half the swing

def switched_crossing(rising: bool, step: float) -> float:
    """The sink's 80 percent time (20 percent when falling) behind a 1 kohm step source into 10 fF
    that becomes 30 fF at 0.6 V."""
    tree = chain([1000.0], [0.0, 0.0])
    start = 0.0 if rising else 1.2
    end = 1.2 - start
    drive = transient.SourceDriver(np.array([0.0, 1e-15, 1e-9]), np.array([start, end, end]))
    net = transient.network(tree, {"load:D": 10.0}, {"load:D": [(0.6, 30.0)]}, rising)
    found = transient.simulate(net, drive, step, 0.3e-9)
    return transient.crossing(found.t, found.sinks["load:D"], 0.96 if rising else 0.24, rising)


@pytest.mark.parametrize("rising", [True, False])
def test_switched_capacitance_against_hand_calculation(rising):
    # 10 ps ln 2 to half the swing at 10 fF, then 30 ps ln(0.6 / 0.24) to the 80 percent point at 30 fF
    expected = 10e-12 * math.log(2) + 30e-12 * math.log(2.5)
    assert switched_crossing(rising, 0.05e-12) == pytest.approx(expected, rel=2e-3)


def test_switch_to_the_same_capacitance_changes_nothing():
    tree = chain([1000.0], [0.0, 5.0])
    drive = transient.SourceDriver(np.array([0.0, 20e-12, 1e-9]), np.array([0.0, 1.2, 1.2]))
    plain = transient.simulate(transient.network(tree, {"load:D": 10.0}), drive, 0.5e-12, 0.2e-9)
    same = transient.simulate(transient.network(tree, {"load:D": 10.0}, {"load:D": [(0.6, 10.0)]}), drive,
                              0.5e-12, 0.2e-9)
    assert np.max(np.abs(plain.sinks["load:D"] - same.sinks["load:D"])) < 1e-3


def test_a_switch_on_a_node_that_is_no_sink_fails():
    with pytest.raises(transient.TransientError, match="no sink"):
        transient.network(chain([1000.0], [0.0, 5.0]), {"load:D": 1.0}, {"other:D": [(0.6, 2.0)]})


@pytest.mark.parametrize("rising, volts", [(True, [0.6, 0.3]), (False, [0.3, 0.6])])
def test_switches_out_of_the_order_of_travel_fail(rising, volts):
    with pytest.raises(transient.TransientError, match="does not follow"):
        transient.network(chain([1000.0], [0.0, 5.0]), {"load:D": 1.0}, {"load:D": [(v, 2.0) for v in volts]}, rising)


@pytest.mark.parametrize("rising", [True, False])
def test_three_bands_against_hand_calculation(rising):
    # 10 fF to 0.3 V from the start, 20 fF to 0.6 V, 40 fF after: each band is an RC charge toward the step
    tree = chain([1000.0], [0.0, 0.0])
    start, end = (0.0, 1.2) if rising else (1.2, 0.0)
    drive = transient.SourceDriver(np.array([0.0, 1e-15, 1e-9]), np.array([start, end, end]))
    first, second = (0.3, 0.6) if rising else (0.9, 0.6)
    net = transient.network(tree, {"load:D": 10.0}, {"load:D": [(first, 20.0), (second, 40.0)]}, rising)
    found = transient.simulate(net, drive, 0.05e-12, 0.3e-9)
    measured = transient.crossing(found.t, found.sinks["load:D"], 0.96 if rising else 0.24, rising)
    expected = 10e-12 * math.log(1.2 / 0.9) + 20e-12 * math.log(0.9 / 0.6) + 40e-12 * math.log(0.6 / 0.24)
    assert measured == pytest.approx(expected, rel=2e-3)


# the deliberate bug of the fault bench, which swaps the sinks

def test_fault_patch_applies_to_a_copy_and_reverses_the_sinks(tmp_path, monkeypatch):
    patched = patched_module(PATCH, "nets/transient", tmp_path, monkeypatch)
    tree = rc.RCTree("b", "drv:Q", ["drv:Q", "b:1", "a:D", "c:D"], [-1, 0, 1, 1], [0.0, 100.0, 50.0, 900.0],
                     [5.0, 10.0, 20.0, 30.0], {"a:D": 2, "c:D": 3})
    source = [[0.0, 10e-12, 40e-12], [0.0, 0.0, 1.2]]
    clean = transient.simulate(transient.network(tree), transient.SourceDriver(*source, 200.0), 0.5e-12, 200e-12)
    bad = patched.simulate(patched.network(tree), patched.SourceDriver(*source, 200.0), 0.5e-12, 200e-12)
    np.testing.assert_array_equal(bad.sinks["a:D"], clean.sinks["c:D"])
    np.testing.assert_array_equal(bad.sinks["c:D"], clean.sinks["a:D"])
