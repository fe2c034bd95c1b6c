# The driver and solver reports of the driver benches, and a listed miss that now passes
import json

import pytest

from ipora import pending
from ipora.reports import bench_reports, engine_reports


def bench(cell="sg13g2_dfrbpq_1", pin="Q", corner="tt_1p20V_25C", ratios=(0.2, 0.7), reference_cpu=2.0,
          solver_cpu=0.5):
    rows = []
    for edge in ("rise", "fall"):
        for quantity in ("delay", "slew"):
            for k, ratio in enumerate(ratios):
                rows.append({"point": f"p{k}", "node": "pin", "edge": edge, "quantity": quantity,
                             "ratio": ratio, "error_ps": ratio * 2.0})
    figures = {"fit_residual_pct": 1.5, "vin_shift_ps": 3.0, "solver_delay_ratio": 0.4, "solver_delay_error_ps": 1.1,
               "solver_net_delay_ratio": 0.3, "solver_net_delay_error_ps": 0.5, "solver_slew_ratio": 0.6,
               "solver_slew_error_ps": 2.2, "moment_delay_error_pct_worst": 9.0, "moment_delay_error_pct_median": 3.0,
               "moment_slew_error_pct_worst": 20.0, "moment_slew_error_pct_median": 7.0, "ceff_delay_ratio": 3.5,
               "ceff_delay_error_pct": 17.5, "ladder_delay_ratio": 0.3, "ladder_sections_most": 3,
               "pi_delay_ratio": 0.25, "pi_slew_ratio": 0.5, "ceff_over_ctotal": 0.97,
               "ceff_over_ctotal_resistive": 0.41}
    return {"cell": cell, "pin": pin, "corner": corner, "rows": rows, "figures": figures,
            "model": {"stage_input": "net1", "c_out_ff": 0.4, "c_miller_ff": 1.2},
            "net_study": {"nets": ["a", "b"], "reference_cpu_s_per_net": reference_cpu,
                          "solver_cpu_s_per_net": solver_cpu, "ceff_rows": ceff_rows(),
                          "rows": [{"quantity": quantity, "error_pct": 1.5} for quantity in ("delay", "slew_20_80")],
                          "moment_rows": [{"quantity": quantity, "error_pct": -4.0}
                                          for quantity in ("delay", "slew_20_80")],
                          "opensta_rows": [{"calculator": "dmp_ceff_elmore", "quantity": quantity, "error_pct": 2.5}
                                           for quantity in ("driver_delay", "sink_delay", "sink_slew")],
                          "opensta": {}},
            "runs": 100, "cpu_s": 50.0}


def ceff_rows(shares=(0.6, 0.3, 0.45)):
    """Ceff delay rows of a lumped net and of two resistive nets, and a pi row that must be passed over."""
    rows = [{"net": "lumped_01", "edge": "rise", "quantity": "ceff_delay", "resistive": False, "ceff_ff": 10.0,
             "ctotal_ff": 100.0, "error_pct": -1.0}]
    rows += [{"net": f"line_{k}", "edge": "fall", "quantity": "ceff_delay", "resistive": True,
              "ceff_ff": share * 200.0, "ctotal_ff": 200.0, "error_pct": -2.0} for k, share in enumerate(shares)]
    rows.append({"net": "line_9", "edge": "rise", "quantity": "pi_delay", "resistive": True, "ceff_ff": 1.0,
                 "ctotal_ff": 200.0})
    return rows


@pytest.mark.parametrize("shares", [(0.6, 0.3, 0.45), (0.45, 0.6, 0.3)])
def test_least_share_in_either_order(shares):
    found = engine_reports.least_share(ceff_rows(shares))
    assert found["ceff_ff"] / found["ctotal_ff"] == pytest.approx(0.3) and found["net"] == f"line_{shares.index(0.3)}"


def test_least_share_without_a_resistive_row_fails():
    with pytest.raises(bench_reports.ReportError, match="no Ceff row of a resistive net"):
        engine_reports.least_share([row for row in ceff_rows() if not row["resistive"]])


def write(tmp_path, name, value):
    path = tmp_path / name
    path.write_text(json.dumps(value))
    return path


SCALING = {"cell": "sg13g2_dfrbpq_1", "pin": "Q", "corner": "tt_1p20V_25C", "slew_ns": 0.0576, "repeat": 3,
           "solver_step_ps": 0.5, "rows": [{"nodes": 10, "sinks": 1, "cpu_s": 0.02}, {"nodes": 1000, "sinks": 100,
                                                                                        "cpu_s": 0.5}]}


@pytest.mark.parametrize("ratios", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_row_in_either_order(ratios):
    rows = bench(ratios=ratios)["rows"]
    found = engine_reports.worst_row(rows, edge="fall", quantity="slew")
    assert found["ratio"] == 0.7 and found["point"] == f"p{ratios.index(0.7)}"


def test_worst_row_without_a_match_fails():
    with pytest.raises(bench_reports.ReportError, match="no row"):
        engine_reports.worst_row(bench()["rows"], edge="up")


def test_reports_hold_the_figures_and_the_speed_ratio(tmp_path):
    paths = [write(tmp_path, "a.json", bench(corner="ss_1p08V_125C")), write(tmp_path, "b.json", bench())]
    written = engine_reports.write(paths, write(tmp_path, "s.json", SCALING), "run A", "run B", tmp_path)
    driver_md, solver_md, opensta_md = (path.read_text() for path in written[:3])
    assert [path.name for path in written[3:]] == ["opensta_driver_delay.png", "opensta_sink_delay.png",
                                                   "opensta_sink_slew.png"]
    assert "| sg13g2_dfrbpq_1 | Q | tt_1p20V_25C | OpenSTA dmp_ceff_elmore | clock to sink delay | 1 | 2.50 | 2.50 |" in opensta_md
    # tt before ss, whatever the order given
    assert driver_md.index("tt_1p20V_25C") < driver_md.index("ss_1p08V_125C")
    assert "| sg13g2_dfrbpq_1 | Q | tt_1p20V_25C | rise | 0.70 | +1.40 | p1 pin |" in driver_md
    # 2.0 s of ngspice per net against 0.5 s of solver: 4 times
    assert "| 2.00 | 0.500 | 4.0 |" in solver_md
    assert "| 1000 | 100 | 0.500 | 0.500 |" in solver_md
    assert "| 3.50 | 17.5 | 0.30 | 3 | 0.25 | 0.50 | 0.970 | 0.410 | 0.300 (line_1 fall) |" in solver_md
    assert "run A" in driver_md and "run B" in solver_md
    assert "other output's effect" not in solver_md


def test_other_output_offset_table(tmp_path):
    two = bench(cell="sg13g2_dfrbp_2")
    two["figures"] |= {"other_output_offset_rise_ps": -12.8, "other_output_offset_rise_pct": -3.9,
                       "other_output_offset_fall_ps": -6.7, "other_output_offset_fall_pct": -2.5}
    paths = [write(tmp_path, "a.json", bench()), write(tmp_path, "b.json", two)]
    solver_md = engine_reports.write(paths, write(tmp_path, "s.json", SCALING), "run A", "run B", tmp_path)[1].read_text()
    assert "| sg13g2_dfrbp_2 | Q | tt_1p20V_25C | -12.8 | -3.9 | -6.7 | -2.5 |" in solver_md
    assert "| sg13g2_dfrbpq_1 | Q | tt_1p20V_25C | -" not in solver_md


def test_missing_garbled_or_doubled_report_fails(tmp_path):
    scaling = write(tmp_path, "s.json", SCALING)
    with pytest.raises(bench_reports.ReportError, match="missing"):
        engine_reports.write([tmp_path / "none.json"], scaling, "r", "r", tmp_path)
    garbled = tmp_path / "g.json"
    garbled.write_text("{not json")
    with pytest.raises(bench_reports.ReportError, match="garbled"):
        engine_reports.write([garbled], scaling, "r", "r", tmp_path)
    one = write(tmp_path, "a.json", bench())
    with pytest.raises(bench_reports.ReportError, match="both report"):
        engine_reports.write([one, write(tmp_path, "b.json", bench())], scaling, "r", "r", tmp_path)
    lacking = bench()
    del lacking["net_study"]
    with pytest.raises(bench_reports.ReportError, match="net_study"):
        engine_reports.write([write(tmp_path, "c.json", lacking)], scaling, "r", "r", tmp_path)
    with pytest.raises(bench_reports.ReportError, match="name the run"):
        engine_reports.write([one], scaling, " ", "r", tmp_path)


def test_zero_solver_time_fails(tmp_path):
    path = write(tmp_path, "a.json", bench(solver_cpu=0.0))
    with pytest.raises(bench_reports.ReportError, match="positive"):
        engine_reports.write([path], write(tmp_path, "s.json", SCALING), "r", "r", tmp_path)


# a listed miss that now passes

def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path)


def corners(ratio_at_tt):
    found = []
    for corner in engine_reports.CORNERS:
        report = bench(corner=corner)
        report["figures"]["ladder_delay_ratio"] = ratio_at_tt if corner == "tt_1p20V_25C" else 0.5
        found.append(report)
    return found


@pytest.mark.parametrize("ratio, stale", [(1.0, True), (1.001, False)])
def test_a_listed_miss_that_passes_everywhere_is_stale(tmp_path, ratio, stale):
    rows = listed(tmp_path, "plan:part:miss-driver_dfrbpq_1_q_ladder_delay_ratio  5.3 percent at tt\n")
    found = engine_reports.stale_misses(corners(ratio), rows)
    assert found == (["driver_dfrbpq_1_q_ladder_delay_ratio"] if stale else [])
    # a row of another output or figure is left alone
    other = listed(tmp_path, "plan:part:miss-driver_dfrbp_2_q_ladder_delay_ratio  listed for another output\n")
    assert engine_reports.stale_misses(corners(ratio), other) == []


def test_a_listed_miss_without_every_corner_cannot_be_judged(tmp_path):
    rows = listed(tmp_path, "plan:part:miss-driver_dfrbpq_1_q_ladder_delay_ratio  5.3 percent at tt\n")
    with pytest.raises(bench_reports.ReportError, match="no report at ss_1p08V_125C"):
        engine_reports.stale_misses(corners(0.5)[:2], rows)


def test_write_refuses_a_stale_miss(tmp_path):
    rows = listed(tmp_path, "plan:part:miss-driver_dfrbpq_1_q_ladder_delay_ratio  5.3 percent at tt\n")
    paths = [write(tmp_path, f"{k}.json", report) for k, report in enumerate(corners(0.9))]
    with pytest.raises(bench_reports.ReportError, match="remove their rows and run ipora benches"):
        engine_reports.write(paths, write(tmp_path, "s.json", SCALING), "run A", "run B", tmp_path, rows)
    assert engine_reports.write(paths, write(tmp_path, "s.json", SCALING), "run A", "run B", tmp_path, [])
