# The driver-model bench: worst point, V(in) between recordings, nets as SPICE, bench generation
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import reference_files
from ipora import pending
from ipora.benches import (bench_points, ceff_check, driver_bench, playback_check, recordings, reference_decks, scoring,
                           signoff_rows, wire_check)
from ipora.cells import characterize
from ipora.cells.characterize import CharacterizeError, load_settings
from ipora.corners import parse
from ipora.drivers import driver
from ipora.nets import rc, spef
from test_settings import variant

ROOT = Path(__file__).resolve().parents[1]
CI = ROOT / "config" / "ci.toml"
TOML = ROOT / "signoff" / "ipora.toml"


# the worst point

@pytest.mark.parametrize("entries", [
    [("near", 0.4), ("far", 1.3), ("pin", 0.9)],
    [("pin", 0.9), ("far", 1.3), ("near", 0.4)],
])
def test_worst_point_in_both_orders(entries):
    assert scoring.worst(entries) == ("far", 1.3)


def test_worst_point_tie_goes_to_the_first():
    assert scoring.worst([("a", 2.0), ("b", 2.0)]) == ("a", 2.0)
    assert scoring.worst([("b", 2.0), ("a", 2.0)]) == ("b", 2.0)


@pytest.mark.parametrize("entries, message", [([], "no point"), ([("a", 1.0), ("b", float("nan"))], "b has no finite")])
def test_worst_point_of_nothing_or_nan_fails(entries, message):
    with pytest.raises(scoring.DriverBenchError, match=message):
        scoring.worst(entries)


def test_allowed_error_is_5_percent_or_2_ps():
    slow = scoring.compare(300e-12, 309e-12)
    assert slow["allowed_ps"] == pytest.approx(15.0)
    assert slow["ratio"] == pytest.approx(0.6)
    assert slow["error_pct"] == pytest.approx(3.0)
    fast = scoring.compare(20e-12, 19e-12)
    assert fast["allowed_ps"] == pytest.approx(2.0)
    assert fast["error_ps"] == pytest.approx(-1.0)
    assert fast["ratio"] == pytest.approx(0.5)


def test_figures_take_the_worst_magnitude():
    rows = [{"quantity": "delay", **scoring.compare(300e-12, 290e-12)},
            {"quantity": "delay", **scoring.compare(30e-12, 33e-12)},
            {"quantity": "slew", **scoring.compare(100e-12, 101e-12)}]
    fit = driver.CapacitanceFit(2.5e-15, 0.8e-15, 0.012, 100)
    found = playback_check.figures(rows, {("rise", 0.0186): -4.0, ("fall", 0.0186): 3.0}, fit)
    assert found["delay_ratio"] == pytest.approx(1.5)
    assert found["delay_error_ps"] == pytest.approx(10.0)
    assert found["delay_error_pct"] == pytest.approx(10.0)
    assert found["slew_ratio"] == pytest.approx(0.2)
    assert found["vin_shift_ps"] == pytest.approx(4.0)
    assert (found["c_out_ff"], found["c_miller_ff"], found["fit_residual_pct"]) == pytest.approx((2.5, 0.8, 1.2))
    assert list(found) == list(playback_check.FIGURES)


# V(in) between recordings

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


# nets as SPICE

def test_zero_ohm_resistors_merge_their_nodes():
    tree = spef.read_spef(ROOT / "tests" / "cases" / "lumped_00.spef")[0]
    text, sinks = bench_points.net_lines(tree, "q", 1.5)
    assert set(sinks.values()) == {"q"}
    assert not [line for line in text.splitlines() if line.startswith("r")]
    caps = [line.split() for line in text.splitlines()]
    assert sum(float(words[3]) for words in caps) == pytest.approx((tree.total_cap_ff + 2 * 1.5) * 1e-15)


def test_tree_with_a_zero_ohm_branch():
    tree = rc.RCTree("n", "drv:Q", ["drv:Q", "n:1", "n:2", "s0:D", "s1:D"], [-1, 0, 1, 2, 1],
                     [0.0, 100.0, 0.0, 50.0, 0.0], [1.0, 2.0, 3.0, 4.0, 5.0], {"s0:D": 3, "s1:D": 4})
    text, sinks = bench_points.net_lines(tree, "out", 2.0)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines()}
    assert sinks == {"s0:D": "w3", "s1:D": "w1"}
    assert lines["rw1"] == ["out", "w1", "100.0"]
    assert lines["rw3"] == ["w1", "w3", "50.0"]
    assert "rw2" not in lines and "rw4" not in lines
    # n:1, n:2 and s1:D are one node
    assert float(lines["cw1"][2]) == pytest.approx(10e-15)
    assert float(lines["cwsink1"][2]) == pytest.approx(2e-15) and lines["cwsink1"][0] == "w3"


def test_wire_tc1_goes_on_its_resistors_with_t0_at_300_k():
    tree = rc.RCTree("n", "drv:Q", ["drv:Q", "n:1", "s0:D", "s1:D"], [-1, 0, 1, 1],
                     [0.0, 100.0, 50.0, 0.0], [1.0, 2.0, 3.0, 4.0], {"s0:D": 2, "s1:D": 3})
    text, _ = bench_points.net_lines(tree, "out", 2.0, tc1={1: 3.4e-3, 2: 3.5e-3})
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines()}
    assert lines[".model"] == ["rwirew", "r(tnom=26.850000000000023)"]
    assert lines["rw1"] == ["out", "w1", "100.0", "rwirew", "tc1=0.0034"]
    assert lines["rw2"] == ["w1", "w2", "50.0", "rwirew", "tc1=0.0035"]
    plain, _ = bench_points.net_lines(tree, "out", 2.0)
    assert ".model" not in plain and "tc1" not in plain
    with pytest.raises(scoring.DriverBenchError, match=r"nodes \[3\], which have no resistor"):
        bench_points.net_lines(tree, "out", 2.0, tc1={1: 3.4e-3, 3: 3.4e-3})


def test_reference_tc1_is_the_specification_table():
    from ipora import kit
    read = kit.read_metal_tc1(kit.kit_paths().process_spec)
    assert {layer: value.ppm_per_k for layer, value in read.items()} == bench_points.REFERENCE_TC1_PPM


WIRE_ROWS = [{"net": "a", "ratio": 0.2, "error_pct": 1.0, "error_ps": 0.5, "reference_ps": 80.0},
             {"net": "b", "ratio": 0.7, "error_pct": -2.5, "error_ps": -1.4, "reference_ps": 56.0},
             {"net": "b", "ratio": 0.4, "error_pct": 3.0, "error_ps": 0.6, "reference_ps": 20.0}]
WIRE_SHIFTS = [{"shift_ps": 3.0}, {"shift_ps": -4.5}, {"shift_ps": 4.0}]


@pytest.mark.parametrize("order", [1, -1])
def test_wire_t_figures_take_the_worst_in_both_orders(order):
    found = wire_check.wire_t_figures({"rows": WIRE_ROWS[::order], "shifts": WIRE_SHIFTS[::order],
                                         "held": {"gcd_net72": ["held"]}})
    # the 3 percent row has a 20 ps reference, below the 40 ps from which percent is judged
    assert found == {"solver_wire_t_delay_ratio": 0.7, "solver_wire_t_delay_error_pct": 2.5,
                     "solver_wire_t_delay_error_ps": 1.4, "wire_t_delay_shift_ps": -4.5,
                     "wire_t_nets": 2, "wire_t_nets_held": 1}


def test_wire_t_figures_of_nothing_fail():
    with pytest.raises(scoring.DriverBenchError, match="nothing to judge"):
        wire_check.wire_t_figures({"rows": [], "shifts": [], "held": {"gcd_net72": ["held"]}})
    with pytest.raises(scoring.DriverBenchError, match="reaches 40 ps"):
        wire_check.wire_t_figures({"rows": WIRE_ROWS[2:], "shifts": WIRE_SHIFTS, "held": {}})


def test_wire_t_nets_of_the_sample():
    cases = ROOT / "tests" / "cases"
    # of the 20 sample nets at tt, the two lumped nets have no resistor
    assert bench_points.wire_t_net_count(cases, bench_points.sample_nets(cases, "tt_1p20V_25C")) == 18
    assert bench_points.wire_t_net_count(cases, ["lumped_01", "resistive_line_01"]) == 1


def test_netlist_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("* cells\n.subckt other A Y VDD VSS\n.ends\n.subckt sg13g2_dfrbpq_1 CLK D\n+ Q RESET_B VDD VSS\n"
                    "XN1 a b c d sg13_lv_nmos\n.ends\n")
    assert reference_decks.netlist_ports(path, "sg13g2_dfrbpq_1") == ["CLK", "D", "Q", "RESET_B", "VDD", "VSS"]
    with pytest.raises(scoring.DriverBenchError, match="no .subckt sg13g2_dlhq_1"):
        reference_decks.netlist_ports(path, "sg13g2_dlhq_1")


def test_sink_capacitance_from_the_committed_liberty():
    value = bench_points.sink_capacitance_ff(ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib")
    assert value == pytest.approx(1.72043, rel=1e-5)


def test_development_nets_take_v_in_at_their_total_capacitance():
    points = bench_points.net_points(ROOT / "tests" / "cases", ["single_rc_00", "lumped_00"], 0.0576, 1.5)
    assert [p.name for p in points] == ["single_rc_00", "lumped_00"]
    assert points[0].vin_load_pf == pytest.approx((99.4751 + 1.5) * 1e-3)
    assert points[1].vin_load_pf == pytest.approx((42.7429 + 3.0) * 1e-3)
    with pytest.raises(scoring.DriverBenchError, match="for use sample"):
        bench_points.net_points(ROOT / "tests" / "cases", ["lumped_01"], 0.0576, 1.5)


# the benches of signoff/ipora.toml

# each kept model's cell has two arcs; the kit's delay index has seven slews; 20 sample nets at tt
# sg13g2_dfrbpq_1 Q also runs four routed gcd nets and six charge decks of each of nine receiver pins;
# 18 of the sample nets have wires, each with a reference at the corner's temperature
BUDGETS = {"sg13g2_dfrbpq_1/Q": 220, "sg13g2_dfrbp_2/Q": 170, "sg13g2_dfrbp_2/Q_N": 170}
OTHERS = {"sg13g2_dfrbpq_1/Q": 0, "sg13g2_dfrbp_2/Q": 1, "sg13g2_dfrbp_2/Q_N": 1}
SHARES = {"ceff_over_ctotal": 1, "ceff_over_ctotal_resistive": 0.999}


def generated(settings, rows, text):
    return signoff_rows.with_benches(text, signoff_rows.benches_text(settings, rows, BUDGETS, OTHERS))


def test_run_budget_counts_what_the_points_need():
    # 1 current table, 2 pilots, 7 slews by 4 loads, 7 points with a reference and two playbacks,
    # 20 nets each into the tree, into its pi and into a ladder per edge
    assert driver_bench.runs_budget(2, 7, 20) == 1 + 2 + 28 + 21 + 80 == 132
    assert driver_bench.runs_budget(3, 7, 20) == 133
    # and with another output, the Ceff reference of each net with that output loaded
    assert driver_bench.runs_budget(2, 7, 20, 1) == 132 + 20
    assert driver_bench.runs_budget(2, 7, 20, 2) == 132 + 20
    assert driver_bench.FAULT_RUNS_BUDGET == 14
    # four routed nets as four more sample nets, and nine receiver pins at the settings' slew and five more
    assert driver_bench.runs_budget(2, 7, 20, 0, 4, 9) == 132 + 16 + 54 == 202
    # and a reference of each net with its wires at the corner's temperature
    assert driver_bench.runs_budget(2, 7, 20, 0, 4, 9, 18) == 220
    for bad in ((0, 7, 20), (2, 7, 0), (2, 7.0, 20), (True, 7, 20), (2, 7, 20, -1), (2, 7, 20, True),
                (2, 7, 20, 0, -1), (2, 7, 20, 0, 4, 1.5), (2, 7, 20, 0, 4, 9, -1)):
        with pytest.raises(scoring.DriverBenchError, match="run budget"):
            driver_bench.runs_budget(*bad)


def test_fault_bench_budget_row_matches_its_count():
    rows = specs_by_bench(TOML.read_text())["solver_fault_dfrbpq_1_q"]
    assert rows["solver_fault_dfrbpq_1_q_runs"]["max"] == driver_bench.FAULT_RUNS_BUDGET


def test_model_without_a_budget_fails():
    settings = load_settings(CI)
    with pytest.raises(scoring.DriverBenchError, match="has no run budget"):
        signoff_rows.benches_text(settings, [], {})


def test_committed_configuration_holds_the_generated_benches():
    settings = load_settings(CI)
    rows = pending.read(ROOT / "signoff" / "pending")
    assert generated(settings, rows, TOML.read_text()) == TOML.read_text()


def specs_by_bench(text):
    data = tomllib.loads(text)
    found = {}
    for spec in data["spec"]:
        found.setdefault(spec["figure"].split(".")[0], {})[spec["name"]] = spec
    return {bench["name"]: found.get(bench["name"], {}) for bench in data["bench"]}


GATING_SUFFIXES = ("delay", "slew", "solver_delay", "solver_net_delay", "solver_slew", "solver_wire_t_delay")
GATING_FIGURES = {"delay_ratio", "slew_ratio", "solver_delay_ratio", "solver_net_delay_ratio", "solver_slew_ratio",
                  "solver_wire_t_delay_ratio"}
CEFF_FIGURES = {"ceff_delay_ratio", "ladder_delay_ratio"}


def expected_gating(bench, listed):
    """The rows of a kept bench that gate: the fixed ones, and each Ceff or ladder ratio not listed as a miss."""
    ceff = {f"{bench}_{figure}": 1 for figure in CEFF_FIGURES
            if not pending.covers(listed, f"plan:part:miss-{bench}_{figure}")}
    budget = {"driver_dfrbpq_1_q": 220, "driver_dfrbp_2_q": 170, "driver_dfrbp_2_q_n": 170}[bench]
    return ({f"{bench}_{suffix}": 1 for suffix in GATING_SUFFIXES} | {f"{bench}_runs": budget}
            | {f"{bench}_{figure}": bound for figure, bound in SHARES.items()} | ceff)


def test_committed_benches_gate_every_kept_model():
    # the corner-ratio benches are held by tests/test_corner_ratios.py
    specs = {name: rows for name, rows in specs_by_bench(TOML.read_text()).items() if not name.startswith("ratios_")}
    listed = pending.read(ROOT / "signoff" / "pending")
    assert set(specs) == {"driver_dfrbpq_1_q", "driver_dfrbp_2_q", "driver_dfrbp_2_q_n", "solver_fault_dfrbpq_1_q"}
    del specs["solver_fault_dfrbpq_1_q"]
    for bench, rows in specs.items():
        gating = {name: row["max"] for name, row in rows.items() if not row.get("stretch")}
        assert gating == expected_gating(bench, listed)
        figures = {rows[name]["figure"].split(".")[1] for name in gating}
        assert GATING_FIGURES | {"runs"} | set(SHARES) <= figures <= GATING_FIGURES | {"runs"} | set(SHARES) | CEFF_FIGURES
        stretched = {row["figure"].split(".")[1] for row in rows.values() if row.get("stretch")}
        offsets = set(ceff_check.OFFSET_FIGURES) if bench.startswith("driver_dfrbp_2") else set()
        assert stretched == set(driver_bench.BENCH_FIGURES) - figures | offsets
        assert {"pi_delay_ratio", "pi_slew_ratio"} <= stretched


def test_a_listed_miss_turns_only_its_row_to_stretch(tmp_path):
    settings = load_settings(CI)
    listed = tmp_path / "pending"
    listed.write_text("plan:part:miss-driver_dfrbp_2_q_ladder_delay_ratio  6.0 percent on resistive_line_04 fall\n")
    rows = pending.read(listed)
    text = generated(settings, rows, TOML.read_text())
    specs = specs_by_bench(text)
    missed = specs["driver_dfrbp_2_q"]["driver_dfrbp_2_q_ladder_delay_ratio"]
    assert missed["stretch"] is True and "max" not in missed
    assert "# listed as a miss in signoff/pending (plan:part:miss-driver_dfrbp_2_q_ladder_delay_ratio)" in text
    for bench in ("driver_dfrbpq_1_q", "driver_dfrbp_2_q", "driver_dfrbp_2_q_n"):
        gating = {name: row["max"] for name, row in specs[bench].items() if not row.get("stretch")}
        assert gating == expected_gating(bench, rows)
    assert "driver_dfrbp_2_q_ladder_delay_ratio" not in expected_gating("driver_dfrbp_2_q", rows)
    assert "driver_dfrbp_2_q_n_ladder_delay_ratio" in expected_gating("driver_dfrbp_2_q_n", rows)


@pytest.mark.parametrize("key", ["plan:part:driver-model-sg13g2_dfrbp_2-Q_N", "plan:part:driver-sg13g2_dfrbp_2-Q_N"])
def test_left_out_model_keeps_only_stretch_rows(tmp_path, key):
    settings = load_settings(variant(tmp_path, "driver_models_left_out = []",
                                     'driver_models_left_out = ["sg13g2_dfrbp_2/Q_N"]'))
    listed = tmp_path / "pending"
    listed.write_text(f"{key}  delay ratio 1.3 at ss_1p08V_125C\n")
    rows = pending.read(listed)
    specs = specs_by_bench(generated(settings, rows, TOML.read_text()))

    left = specs["driver_dfrbp_2_q_n"]
    assert len(left) == len(driver_bench.BENCH_FIGURES) + len(ceff_check.OFFSET_FIGURES)
    assert all(row.get("stretch") is True and "max" not in row for row in left.values())
    for kept in ("driver_dfrbpq_1_q", "driver_dfrbp_2_q"):
        gating = {name: row["max"] for name, row in specs[kept].items() if not row.get("stretch")}
        assert gating == expected_gating(kept, rows)


def test_left_out_model_needs_its_pending_row(tmp_path):
    settings = load_settings(variant(tmp_path, "driver_models_left_out = []",
                                     'driver_models_left_out = ["sg13g2_dfrbp_2/Q_N"]'))
    listed = tmp_path / "pending"
    listed.write_text("plan:part:driver-model-sg13g2_dfrbp_2-Q  another output\n")
    with pytest.raises(scoring.DriverBenchError, match="plan:part:driver-model-sg13g2_dfrbp_2-Q_N"):
        signoff_rows.benches_text(settings, pending.read(listed), BUDGETS)


def test_benches_go_between_the_marks():
    block = signoff_rows.BEGIN_MARK + "\nnew\n" + signoff_rows.END_MARK + "\n"
    text = "a = 1\n\n" + signoff_rows.BEGIN_MARK + "\nold\n" + signoff_rows.END_MARK + "\n\n[[fault]]\n"
    assert signoff_rows.with_benches(text, block) == "a = 1\n\n" + block + "\n[[fault]]\n"
    assert signoff_rows.with_benches("a = 1\n", block) == "a = 1\n\n" + block
    for broken in (text + signoff_rows.END_MARK + "\n", "a = 1\n" + signoff_rows.BEGIN_MARK + "\n"):
        with pytest.raises(scoring.DriverBenchError, match="must each stand once"):
            signoff_rows.with_benches(broken, block)


def test_bench_names():
    assert signoff_rows.bench_name("sg13g2_dfrbpq_1/Q") == "driver_dfrbpq_1_q"
    assert signoff_rows.bench_name("sg13g2_dfrbp_2/Q_N") == "driver_dfrbp_2_q_n"


# settings of the driver models

def test_committed_driver_models():
    settings = load_settings(CI)
    assert settings.driver_models == ("sg13g2_dfrbpq_1/Q", "sg13g2_dfrbp_2/Q", "sg13g2_dfrbp_2/Q_N")
    assert settings.driver_models_left_out == ()


@pytest.mark.parametrize("old, new, message", [
    ('"sg13g2_dfrbp_2/Q_N"]', '"nokit_dff/Q"]', "driver_models entry 'nokit_dff/Q' is not CELL/PIN"),
    ('"sg13g2_dfrbp_2/Q_N"]', '"sg13g2_dfrbp_2"]', "driver_models entry 'sg13g2_dfrbp_2' is not CELL/PIN"),
    ('"sg13g2_dfrbp_2/Q_N"]', '"sg13g2_dfrbp_2/Q N"]', "is not CELL/PIN"),
    ('"sg13g2_dfrbp_2/Q_N"]', '"sg13g2_dfrbp_2/Q"]', "driver_models lists sg13g2_dfrbp_2/Q twice"),
    ('"sg13g2_dfrbp_2/Q_N"]', '3]', "driver_models holds 3, of the wrong type"),
    ("driver_models_left_out = []", 'driver_models_left_out = ["sg13g2_dlhq_1/Q"]', "is not in driver_models"),
    ("driver_models_left_out = []", 'driver_models_left_out = ["sg13g2_dfrbp_2/Q", "sg13g2_dfrbp_2/Q"]',
     "driver_models_left_out lists sg13g2_dfrbp_2/Q twice"),
    ("driver_models_left_out = []", 'driver_models_left_out = "sg13g2_dfrbp_2/Q"',
     "key driver_models_left_out has the wrong type"),
    ("driver_models_left_out = []\n", "", "key driver_models_left_out is missing"),
])
def test_driver_model_settings_are_checked(tmp_path, old, new, message):
    with pytest.raises(CharacterizeError, match=message):
        load_settings(variant(tmp_path, old, new))


def test_left_out_model_of_the_list_loads(tmp_path):
    settings = load_settings(variant(tmp_path, "driver_models_left_out = []",
                                     'driver_models_left_out = ["sg13g2_dfrbp_2/Q"]'))
    assert settings.driver_models_left_out == ("sg13g2_dfrbp_2/Q",)


# the reference and the playback against each other, at one point

@pytest.mark.ngspice
def test_reference_and_playback_agree_at_one_lumped_point(make_bench, kit_facts, tmp_path):
    bench = make_bench()
    header, netlist = reference_files(kit_facts["paths"], bench, tmp_path)
    model = recordings.build_model(bench, "Q", slews=(0.0186, 0.0966), loads=(0.001, 0.0234))
    point = bench_points.Point("lumped", 0.0576, 0.012)
    rows, runs = playback_check.check_points(bench, model, [point], header, netlist, 1.7)
    assert runs == 3
    assert {(row["edge"], row["node"], row["quantity"]) for row in rows} == {
        (edge, "pin", quantity) for edge in ("rise", "fall") for quantity in ("delay", "slew")}
    for row in rows:
        assert row["ratio"] <= 1, row

    # both decks time clock-to-Q from the same clock edge
    delays = {row["edge"]: row["reference_ps"] for row in rows if row["quantity"] == "delay"}
    assert all(50 < value < 400 for value in delays.values()), delays
    reference = (tmp_path / "runs" / "tt_1p20V_25C" / "sg13g2_dfrbpq_1" / "driver_reference_Q" / "lumped" / "deck.sp")
    deck = reference.read_text()
    assert f".include {header}" in deck and f".include {netlist}" in deck
    assert "cornerMOSlv" not in deck and "cell.sp" not in deck
    assert "cwload q 0 1.2e-14" in deck


def test_reference_runs_of_one_net_keep_their_own_folders(make_bench, kit_facts, tmp_path):
    bench = make_bench(cell="sg13g2_dfrbp_2")
    header, netlist = reference_files(kit_facts["paths"], bench, tmp_path)
    ports = reference_decks.checked_ports(bench, netlist)
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dfrbp_2", "Q")
    tree = spef.read_spef(Path(__file__).parent / "cases" / "lumped_01.spef")[0]
    point = bench_points.Point("lumped_01", 0.0576, 0.012, tree)
    alone = reference_decks.reference_job(bench, stage, point, header, netlist, ports, 1.7)
    loaded = reference_decks.reference_job(bench, stage, point, header, netlist, ports, 1.7, point, "_other_loaded")
    assert alone.job.folder != loaded.job.folder
    assert loaded.job.folder.name == "lumped_01_other_loaded"
    assert "cload_q_n" in alone.job.deck and "cload_q_n" not in loaded.job.deck


# the wire-temperature reference in ngspice

def test_ngspice_applies_tc1_from_300_k(tmp_path):
    import subprocess
    tree = rc.RCTree("n", "drv:Q", ["drv:Q", "s0:D"], [-1, 0], [0.0, 100.0], [0.0, 0.0], {"s0:D": 1})
    lines, sinks = bench_points.net_lines(tree, "q", 0.0, tc1={1: 3.4e-3})
    deck = tmp_path / "tc1.sp"
    deck.write_text(f"tc1 at 125 C\nvq q 0 1\n{lines}\nvs {sinks['s0:D']} 0 0\n.temp 125\n"
                    f".control\nop\nprint -1/i(vq)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = [line for line in done.stdout.splitlines() if line.strip().startswith("-1/i(vq)")]
    assert len(printed) == 1, done.stdout
    # 100 ohm times 1 + 3400e-6 * (398.15 - 300), where ngspice's own TNOM of 27 C would give 133.320
    assert float(printed[0].split("=")[1]) == pytest.approx(133.371, abs=1e-3)
