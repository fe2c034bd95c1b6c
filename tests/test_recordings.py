# V(in) between the driver's recordings, and the recordings that the points need
from pathlib import Path

import numpy as np
import pytest

from ipora.benches import recordings, scoring
from ipora.drivers import driver

SLEWS = (0.02, 0.1, 0.3)
LOADS = (0.001, 0.02, 0.2)
VDD = 1.2
WIDTH = 40e-12


def half(slew, load):
    """The made-up V(in)'s 50 percent time, different at every recording and bilinear in both axes."""
    return 1e-12 * (5.0 + 200.0 * slew + 100.0 * load + 300.0 * slew * load)


def shape(tau, clipped=False):
    """A falling V(in) (the rise edge of the output) through VDD/2 at tau = 0; unclipped it is a
    straight line, which sampling and interpolation keep exactly."""
    line = VDD * (0.5 - tau / WIDTH)
    return np.clip(line, 0.0, VDD) if clipped else line


def made_up_recordings(clipped=False):
    recs = {}
    for a, slew in enumerate(SLEWS):
        for b, load in enumerate(LOADS):
            # each recording has its own span and its own uneven time points
            t = np.sort(np.concatenate([np.linspace(-100e-12 - 10e-12 * a, 200e-12 + 30e-12 * b, 301 + 5 * a + b),
                                        [7.3e-12 * (a + 1) * (b + 1)]]))
            recs[("rise", slew, load)] = driver.Recording(
                edge="rise", slew_ns=slew, load_pf=load, vdd=VDD, t=t, v_clock=np.zeros_like(t),
                v_in=shape(t - half(slew, load), clipped), v_out=np.zeros_like(t), delay_ns=float("nan"),
                transition_ns=float("nan"), folder=Path("made_up"))
    return recs


def test_made_up_corners_all_differ():
    values = {half(slew, load) for slew in SLEWS for load in LOADS}
    assert len(values) == len(SLEWS) * len(LOADS)


@pytest.mark.parametrize("slew, load", [
    (0.05, 0.0105),   # off the grid in both axes, first interval
    (0.25, 0.155),    # last interval of both axes
    (0.2, 0.02),      # off the grid in slew only
    (0.1, 0.11),      # and in load only
])
def test_vin_between_recordings_lies_at_the_interpolated_half_time(slew, load):
    axis, volts = recordings.interpolate_vin(made_up_recordings(), "rise", slew, load)
    assert np.all(np.diff(axis) > 0)
    # the same shape at every recording, so the result is that shape at the bilinear 50 percent time
    # inside every recording's own span; outside it each holds its end value
    inside = (axis - half(slew, load) > -80e-12) & (axis - half(slew, load) < 150e-12)
    assert inside.sum() > 100
    assert np.allclose(volts[inside], shape(axis[inside] - half(slew, load)), rtol=0, atol=1e-9)
    assert driver.crossing(axis, volts, VDD / 2, False) == pytest.approx(half(slew, load), abs=1e-15)


def test_vin_on_a_recording_is_that_recording():
    recs = made_up_recordings()
    axis, volts = recordings.interpolate_vin(recs, "rise", 0.1, 0.02)
    assert np.allclose(axis, recs[("rise", 0.1, 0.02)].t, rtol=0, atol=1e-24)
    assert np.allclose(volts, recs[("rise", 0.1, 0.02)].v_in, rtol=0, atol=1e-12)


def test_pointwise_blend_would_leave_a_shelf():
    # two edges 40 ps apart averaged on one time axis pass VDD/2 with a flat step; the aligned
    # blend keeps the shape's own slope there
    axis, volts = recordings.interpolate_vin(made_up_recordings(clipped=True), "rise", 0.2, 0.001)
    slope = np.gradient(volts, axis)[np.argmin(abs(volts - VDD / 2))]
    assert slope == pytest.approx(-VDD / WIDTH, rel=1e-3)


@pytest.mark.parametrize("slew, load, message", [
    (0.0186, 0.01, "slew"), (0.31, 0.01, "slew"), (0.05, 0.0005, "load"), (0.05, 0.25, "load"),
])
def test_vin_outside_the_recordings_fails(slew, load, message):
    with pytest.raises(scoring.DriverBenchError, match=f"{message} .* is outside the recorded"):
        recordings.interpolate_vin(made_up_recordings(), "rise", slew, load)


def test_vin_with_a_recording_missing_fails():
    recs = made_up_recordings()
    del recs[("rise", 0.1, 0.2)]
    with pytest.raises(scoring.DriverBenchError, match="no recording at 0.1 ns and 0.2 pF"):
        recordings.interpolate_vin(recs, "rise", 0.05, 0.01)


# the recordings that V(in) needs

def test_recordings_that_v_in_needs():
    index = (0.0186, 0.0966, 0.174, 0.3294)
    slews, loads = recordings.needed_recordings(index, [(0.0576, 0.149), (0.0576, 0.563)])
    assert slews == (0.0186, 0.0966)
    assert loads == (0.001, 0.0234, 0.18, 1.5)
    with pytest.raises(scoring.DriverBenchError, match="load \\(pF\\) 1.6 is outside"):
        recordings.needed_recordings(index, [(0.0576, 1.6)])
