# The played-back model against its ngspice reference: the bench's figures and one lumped point
import re
from pathlib import Path

import pytest

from conftest import reference_files
from ipora.benches import bench_points, playback_check, recordings, scoring
from ipora.drivers import driver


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


# each new output on lumped_01, read from the two ngspice logs

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)
REFERENCE_T50 = re.compile(r"^\.meas tran (e\d+)_t50_0 when v\(\w+\)=\S+ td=\S+ (rise|fall)=1\s*$", re.MULTILINE)


def log_measures(log_path):
    found = MEASURE_LINE.findall(log_path.read_text(errors="replace"))
    names = [name.lower() for name, _ in found]
    assert len(names) == len(set(names)), f"{log_path}: a measure is printed twice"
    return {name: float(value) for name, (_, value) in zip(names, found)}


def only_folder(root, stem, pin):
    """The one run folder of the pin's bench step, on its first arc or on a tagged one (never Q_N for Q)."""
    found = sorted({*root.glob(f"{stem}_{pin}/lumped_01"), *root.glob(f"{stem}_{pin}_[a-z]*/lumped_01")})
    assert len(found) == 1, (stem, pin, found)
    return found[0]


def reference_delays_ps(folder):
    """Driver pin 50 percent delay per output edge from the reference run's deck and log, in ps."""
    # the finer deck runs only after the first one stopped, and then holds the measures
    run = folder / "finer_step" if (folder / "finer_step" / "run.log").exists() else folder
    values = log_measures(run / "run.log")
    return {edge: (values[f"{label}_t50_0"] - values[f"{label}_clock"]) * 1e12
            for label, edge in REFERENCE_T50.findall((run / "deck.sp").read_text())}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, pin, related", [
    ("sg13g2_dlhq_1", "Q", "GATE"),
    ("sg13g2_dlhq_1", "Q", "D"),
    ("sg13g2_slgcp_1", "GCLK", None),
    ("sg13g2_sdfbbp_1", "Q", None),
    ("sg13g2_sdfbbp_1", "Q_N", None),
])
def test_new_output_played_back_against_the_cell(make_bench, kit_facts, tmp_path, cell, pin, related):
    bench = make_bench(cell)
    header, netlist = reference_files(kit_facts["paths"], bench, tmp_path)
    sink_cap_ff = bench_points.sink_capacitance_ff(LIBERTY)
    [point] = bench_points.net_points(ROOT / "tests" / "cases", ["lumped_01"], bench_points.NET_SLEW_NS, sink_cap_ff,
                                     use="sample")
    slews, loads = recordings.needed_recordings(bench.header.delay_index_1, [(point.slew_ns, point.vin_load_pf)])
    model = recordings.build_model(bench, pin, slews, loads, related=related)
    rows, _ = playback_check.check_points(bench, model, [point], header, netlist, sink_cap_ff)

    cell_root = bench.run_root / bench.corner.name / cell
    reference = reference_delays_ps(only_folder(cell_root, "driver_reference", pin))
    played_root = only_folder(cell_root, "driver_playback", pin)
    played = {}
    for edge in ("rise", "fall"):
        # the playback deck's time zero is where its V(in) begins, axis[0] from the input's 50 percent point
        axis, _ = recordings.interpolate_vin(model.recordings, edge, point.slew_ns, point.vin_load_pf)
        played[edge] = (log_measures(played_root / edge / "run.log")["t50_pin"] + axis[0]) * 1e12

    assert sorted(reference) == ["fall", "rise"]
    tolerance = {edge: max(0.05 * abs(reference[edge]), 2.0) for edge in reference}
    for edge in reference:
        assert abs(played[edge] - reference[edge]) <= tolerance[edge], (edge, played, reference)

    # a playback of the other edge would miss
    assert abs(reference["rise"] - reference["fall"]) > max(tolerance.values()), reference
    assert abs(played["rise"] - reference["fall"]) > tolerance["fall"], (played, reference)
    assert abs(played["fall"] - reference["rise"]) > tolerance["rise"], (played, reference)

    # the bench's own rows agree with the logs
    pin_rows = {row["edge"]: row for row in rows if (row["node"], row["quantity"]) == ("pin", "delay")}
    for edge in ("rise", "fall"):
        assert pin_rows[edge]["reference_ps"] == pytest.approx(reference[edge], abs=1e-3)
        assert pin_rows[edge]["playback_ps"] == pytest.approx(played[edge], abs=1e-3)
