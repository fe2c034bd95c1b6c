# The played-back model against its ngspice reference: the bench's figures and one lumped point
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
