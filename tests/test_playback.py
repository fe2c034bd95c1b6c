# Driver model playback through the XSPICE table2D source
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from ipora import kit
from ipora.cells.table import Table
from ipora.drivers import playback
from ipora.run import spice

VDD = 1.2
V_OUT = (-0.2, 0.15, 0.5, 0.95, 1.4)
V_IN = (-0.2, 0.3, 0.9, 1.4)
OFF_GRID = [
    (0.3, 0.3), (0.5, 0.62), (0.33, 0.55),
    (1.21, 1.13), (1.21, -0.07), (-0.08, 1.25), (1.4, 1.02), (0.71, 1.4),
]

G = 1e-3
C_LOAD = 20e-15
START = 50e-12
RAMP = 40e-12
STOP = 400e-12
MAX_STEP = 0.1e-12
GRID = np.linspace(-0.2, VDD + 0.2, 49)
CROSSING_PS = 0.02


def hand_table():
    values = [[1e-3 * (0.3 + 0.7 * i - 0.45 * j + 0.13 * i * j + 0.05 * i * i - 0.02 * j ** 3)
               for j in range(len(V_IN))] for i in range(len(V_OUT))]
    return Table(V_OUT, V_IN, np.array(values))


def run_deck(folder, deck, names, files=None):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (folder / "deck.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"ngspice exited with {done.returncode} in {folder}"
    return spice.parse_measures((folder / "run.log").read_text(), names, folder)


# table2D file and instance

def round_trip_deck(points):
    # i(vout_k) is the current that leaves node out_k into its source, which is the
    # current the driver pushes into out_k
    lines = ["* table2D round trip", "vsweep sweep 0 0"]
    for k, (v_out, v_in) in enumerate(points):
        lines += [f"vout{k} out{k} 0 {v_out!r}", f"vin{k} in{k} 0 {v_in!r}",
                  playback.driver_instance(f"adriver{k}", f"out{k}", f"in{k}")]
    lines += [playback.driver_model(), ".dc vsweep 0 1 1"]
    lines += [f".meas dc current{k} find i(vout{k}) at=0" for k in range(len(points))]
    return "\n".join(lines + [".end"]) + "\n"


def test_four_corners_differ():
    table = hand_table()
    corners = {table.values[0, 0], table.values[0, -1], table.values[-1, 0], table.values[-1, -1]}
    assert len(corners) == 4
    assert not np.allclose(table.values[:4, :4], table.values[:4, :4].T)


@pytest.mark.ngspice
def test_table2d_gives_the_table_and_its_bilinear_value(tmp_path):
    table = hand_table()
    on_grid = [(x, y) for x in V_OUT for y in V_IN]
    points = on_grid + OFF_GRID
    values = run_deck(tmp_path, round_trip_deck(points), [f"current{k}" for k in range(len(points))],
                      {playback.TABLE_FILE: playback.table2d_text(table)})

    for k, (v_out, v_in) in enumerate(on_grid):
        i, j = V_OUT.index(v_out), V_IN.index(v_in)
        assert values[f"current{k}"] == pytest.approx(table.values[i, j], rel=1e-6), (v_out, v_in)
    for k, (v_out, v_in) in enumerate(OFF_GRID, len(on_grid)):
        assert values[f"current{k}"] == pytest.approx(table.lookup(v_out, v_in), rel=1e-6), (v_out, v_in)


def test_table2d_text_layout():
    lines = [line for line in playback.table2d_text(hand_table()).splitlines() if not line.startswith("*")]
    assert lines[:2] == ["5", "4"]
    assert [float(x) for x in lines[2].split()] == list(V_OUT)
    assert [float(y) for y in lines[3].split()] == list(V_IN)
    assert [float(value) for value in lines[4 + 3].split()] == list(hand_table().values[:, 3])
    assert len(lines) == 4 + len(V_IN)


# ideal inverter playback

def ideal_inverter():
    # a conductance G pulling out toward VDD - V(in); the current is linear in both
    # voltages, so bilinear interpolation holds it exactly
    return Table(GRID, GRID, G * ((VDD - GRID[None, :]) - GRID[:, None]))


def input_ramp(edge):
    low_to_high = [0.0, 0.0, VDD, VDD]
    return [0.0, START, START + RAMP, STOP], low_to_high if edge == "fall" else low_to_high[::-1]


def closed_form_ps(share, c_out, c_miller):
    """Time in ps from the start of the input ramp at which the falling output of the ideal
    inverter reaches share of VDD.

    With r = VDD / ramp, the output node obeys Ct V' = G (VDD - r s - V) + c_miller r during
    the ramp, Ct being the load, c_out and c_miller together, and decays with tau = Ct / G
    after it. Times are in ps because brentq's default tolerance is 2e-12 absolute.
    """
    tau = (C_LOAD + c_out + c_miller) / G * 1e12
    kick = c_miller / G * 1e12
    ramp = RAMP * 1e12

    def level(s):
        if s <= ramp:
            return 1 - s / ramp + (tau + kick) / ramp * (1 - math.exp(-s / tau))
        return level(ramp) * math.exp(-(s - ramp) / tau)

    return brentq(lambda s: level(s) - share, 0.0, 40 * (ramp + tau), xtol=1e-9, rtol=1e-12)


def expected_ps(edge, c_out, c_miller):
    # a rising output is VDD minus the falling one, so it crosses share where that crosses 1 - share
    shares = {"t10": 0.1, "t50": 0.5, "t90": 0.9}
    return {name: START * 1e12 + closed_form_ps(share if edge == "fall" else 1 - share, c_out, c_miller)
            for name, share in shares.items()}


def play(folder, edge, c_out=0.0, c_miller=0.0, load=f"cload out 0 {C_LOAD!r}", sinks=None, **extra):
    times, volts = input_ramp(edge)
    return playback.run_playback(folder, table=ideal_inverter(), times=times, volts=volts, c_out=c_out,
                                 c_miller=c_miller, load=load, sinks=sinks or {}, vdd=VDD, edge=edge,
                                 start=START, stop=STOP, max_step=MAX_STEP, **extra)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, c_out, c_miller", [
    ("fall", 0.0, 0.0), ("rise", 0.0, 0.0), ("fall", 5e-15, 3e-15), ("rise", 5e-15, 3e-15),
])
def test_ideal_inverter_against_its_rc_response(tmp_path, edge, c_out, c_miller):
    result = play(tmp_path, edge, c_out, c_miller)
    expected = expected_ps(edge, c_out, c_miller)
    measured = {name: getattr(result.pin, name) * 1e12 for name in expected}
    for name in expected:
        assert measured[name] == pytest.approx(expected[name], abs=CROSSING_PS), (name, measured, expected)

    input_half_ps = (START + RAMP / 2) * 1e12
    delay_ps = expected["t50"] - input_half_ps
    slew_ps = abs(expected["t90"] - expected["t10"])
    assert result.pin.t50 * 1e12 - input_half_ps == pytest.approx(delay_ps, rel=2e-3)
    assert result.pin.slew * 1e12 == pytest.approx(slew_ps, rel=2e-3)


@pytest.mark.ngspice
def test_runs_the_same_beside_the_kit_spiceinit(tmp_path):
    paths = kit.kit_paths()
    plain = play(tmp_path / "plain", "fall")
    beside = play(tmp_path / "kit", "fall", spiceinit=spice.spiceinit_text(paths.spiceinit),
                  pdk_root=paths.root.parent)
    assert (tmp_path / "kit" / ".spiceinit").is_file()
    assert not (tmp_path / "plain" / ".spiceinit").exists()
    assert beside == plain


@pytest.mark.ngspice
def test_sinks_against_a_thevenin_driver(tmp_path):
    # the far sink is listed first so that a mix-up of names and nodes shows
    load = "\n".join(["r1 out mid 500", "c1 mid 0 10f", "r2 mid far 1k", "c2 far 0 10f",
                      "r3 mid near 100", "c3 near 0 2f"])
    sinks = {"far:D": "far", "near:D": "near"}
    result = play(tmp_path / "table", "fall", 2e-15, 1e-15, load=load, sinks=sinks)

    times, volts = input_ramp("fall")
    deck = playback.playback_deck(title="thevenin reference", times=times, volts=volts, c_out=2e-15,
                                  c_miller=1e-15, load=load, sinks=sinks, vdd=VDD, edge="fall",
                                  start=START, stop=STOP, max_step=MAX_STEP)
    thevenin = f"bthevenin drive 0 v={VDD!r}-v(in)\nrthevenin drive out {1 / G!r}"
    assert playback.driver_instance() in deck
    deck = deck.replace(playback.driver_instance(), thevenin).replace(playback.driver_model() + "\n", "")
    (tmp_path / "thevenin").mkdir()
    reference = run_deck(tmp_path / "thevenin", deck, playback.measure_names(sinks))

    assert result.sinks["far:D"].t50 > result.sinks["near:D"].t50 > result.pin.t50
    for probe, edge in [("pin", result.pin), ("sink1", result.sinks["far:D"]), ("sink2", result.sinks["near:D"])]:
        for name in ("t10", "t50", "t90"):
            assert getattr(edge, name) * 1e12 == pytest.approx(reference[f"{name}_{probe}"] * 1e12, abs=CROSSING_PS)


# failures

@pytest.mark.ngspice
def test_missing_crossing_names_the_folder(tmp_path):
    times, volts = input_ramp("fall")
    with pytest.raises(spice.SpiceError, match=re.escape(str(tmp_path))):
        playback.run_playback(tmp_path, table=ideal_inverter(), times=times, volts=volts, c_out=0.0,
                              c_miller=0.0, load=f"cload out 0 {C_LOAD!r}", sinks={}, vdd=VDD, edge="fall",
                              start=START, stop=START + 5e-12, max_step=MAX_STEP)


@pytest.mark.ngspice
def test_output_off_the_grid_fails(tmp_path):
    # this stage pulls toward -0.4 V, below the table, where table2D holds its edge value
    overdriven = Table(GRID, GRID, G * ((VDD - 4 / 3 * GRID[None, :]) - GRID[:, None]))
    times, volts = input_ramp("fall")
    with pytest.raises(spice.SpiceError, match=re.escape(str(tmp_path)) + ".*V\\(out\\) spans"):
        playback.run_playback(tmp_path, table=overdriven, times=times, volts=volts, c_out=0.0, c_miller=0.0,
                              load=f"cload out 0 {C_LOAD!r}", sinks={}, vdd=VDD, edge="fall", start=START,
                              stop=STOP, max_step=MAX_STEP)


@pytest.mark.ngspice
def test_missing_table_file_fails(tmp_path, monkeypatch):
    model = playback.driver_model
    monkeypatch.setattr(playback, "driver_model", lambda table_file: model("absent.tab"))
    with pytest.raises(spice.SpiceError, match=re.escape(str(tmp_path)) + ".*cannot open file absent.tab"):
        play(tmp_path, "fall")


@pytest.mark.ngspice
def test_garbled_table_file_fails(tmp_path, monkeypatch):
    text = playback.table2d_text

    def short_row(table):
        lines = text(table).splitlines()
        lines[-3] = lines[-3].rsplit(" ", 1)[0]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(playback, "table2d_text", short_row)
    with pytest.raises(spice.SpiceError, match=re.escape(str(tmp_path)) + ".*Not enough numbers"):
        play(tmp_path, "fall")


def test_input_off_the_grid_is_refused(tmp_path):
    with pytest.raises(playback.PlaybackError, match="V\\(in\\) spans"):
        playback.run_playback(tmp_path, table=ideal_inverter(), times=[0.0, START, STOP], volts=[0.0, 0.0, 1.5],
                              c_out=0.0, c_miller=0.0, load="cload out 0 1f", sinks={}, vdd=VDD, edge="fall",
                              start=START, stop=STOP, max_step=MAX_STEP)
    assert not (tmp_path / "deck.sp").exists()


@pytest.mark.parametrize("times, volts", [
    ([0.0, 1e-11, 1e-11], [0.0, 0.6, 1.2]),
    ([0.0, 2e-11, 1e-11], [0.0, 0.6, 1.2]),
    ([0.0, float("nan"), 2e-11], [0.0, 0.6, 1.2]),
    ([0.0, 1e-11, 2e-11], [0.0, float("nan"), 1.2]),
    ([0.0, 1e-11, 2e-11], [0.0, float("inf"), 1.2]),
    ([0.0], [0.0]),
    ([0.0, 1e-11], [0.0, 0.6, 1.2]),
])
def test_pwl_refuses_bad_waveforms(times, volts):
    with pytest.raises(playback.PlaybackError):
        playback.pwl_text(times, volts)


def test_pwl_keeps_every_point():
    text = playback.pwl_text([0.0, 1.25e-11, 3.5e-11], [0.0, 0.61, 1.2])
    pairs = [line[1:].split() for line in text.splitlines()[1:-1]]
    assert [(float(t), float(v)) for t, v in pairs] == [(0.0, 0.0), (1.25e-11, 0.61), (3.5e-11, 1.2)]
    assert text.startswith("pwl(") and text.endswith(")")
