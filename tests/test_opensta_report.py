# OpenSTA beside our engines: the errors of each engine and their histogram
import pytest

from ipora.reports import bench_reports, opensta_report
from test_engine_reports import bench


def test_histogram_bins_in_both_directions_and_the_open_ends():
    bins = dict(opensta_report.histogram([-12.0, -0.5, 0.0, 0.99, 1.0, 9.99, 10.0, 25.0]))
    assert bins["< -10"] == 1 and bins["-1 to +0"] == 1 and bins["+0 to +1"] == 2
    assert bins["+1 to +2"] == 1 and bins["+9 to +10"] == 1 and bins[">= +10"] == 2
    assert sum(bins.values()) == 8


def test_histogram_of_nothing_fails():
    with pytest.raises(bench_reports.ReportError, match="no error to bin"):
        opensta_report.histogram([])


def test_a_report_without_opensta_rows_fails():
    report = bench()
    report["net_study"]["opensta_rows"] = []
    with pytest.raises(bench_reports.ReportError, match="no OpenSTA rows"):
        opensta_report.engine_errors(report)


def test_engines_are_kept_apart_and_signed():
    found = opensta_report.engine_errors(bench())
    assert found[("our solver", "sink_slew")] == [1.5]
    assert found[("moment engine", "sink_delay")] == [-4.0]
    assert found[("our Ceff", "driver_delay")] == [-1.0, -2.0, -2.0, -2.0]
    assert found[("OpenSTA dmp_ceff_elmore", "driver_delay")] == [2.5]
