import json

import pytest

from ipora import cli
from ipora.reports.bench_reports import ReportError
from ipora.reports import worst_sink


def report(delays, engine_delays=None):
    """A bench report of one net whose rising sinks have the given reference and solver delays."""
    rows = []
    for sink, value in delays.items():
        solver = (engine_delays or delays)[sink]
        rows.append({"net": "n1", "edge": "rise", "sink": sink, "quantity": "delay",
                     "reference_ps": value, "solver_ps": solver})
    return {"cell": "sg13g2_dfrbpq_1", "pin": "Q", "corner": "tt_1p20V_25C", "path": "r.json",
            "net_study": {"rows": rows, "moment_rows": []}}


@pytest.mark.parametrize("order", [("a:D", "b:D"), ("b:D", "a:D")])
def test_slowest_and_fastest_in_both_orders(order):
    values = {"a:D": 210.0, "b:D": 205.5}
    found = worst_sink.rows([report({sink: values[sink] for sink in order})])
    reference = next(row for row in found if row["engine"] == "ngspice")
    assert (reference["slowest"], reference["slowest_ps"]) == ("a:D", 210.0)
    assert (reference["fastest"], reference["fastest_ps"]) == ("b:D", 205.5)


def test_a_tie_is_reported_as_a_tie():
    found = worst_sink.rows([report({"a:D": 210.001, "b:D": 209.999, "c:D": 200.0})])
    reference = next(row for row in found if row["engine"] == "ngspice")
    assert reference["slowest"] == "a:D = b:D"
    assert reference["fastest"] == "c:D"


def test_each_engine_has_its_own_worst_sink():
    found = worst_sink.rows([report({"a:D": 210.0, "b:D": 205.0}, {"a:D": 200.0, "b:D": 204.0})])
    solver = next(row for row in found if row["engine"] == "solver")
    assert solver["slowest"] == "b:D" and solver["fastest"] == "a:D"


def test_opensta_rows_join_as_engines():
    bench = report({"a:D": 210.0, "b:D": 205.0})
    bench["net_study"]["opensta_rows"] = [
        {"net": "n1", "edge": "rise", "sink": sink, "quantity": "sink_delay", "calculator": "arnoldi",
         "opensta_ps": value} for sink, value in (("a:D", 199.0), ("b:D", 201.0))]
    found = worst_sink.rows([bench])
    assert [row["engine"] for row in found] == ["ngspice", "opensta arnoldi", "solver"]
    assert found[1]["slowest"] == "b:D"


def test_an_engine_missing_a_sink_fails():
    bench = report({"a:D": 210.0, "b:D": 205.0})
    bench["net_study"]["moment_rows"] = [{"net": "n1", "edge": "rise", "sink": "a:D", "quantity": "delay",
                                          "moment_ps": 1.0}]
    with pytest.raises(ReportError, match="moment gives sinks"):
        worst_sink.rows([bench])


def test_a_report_without_net_study_fails():
    with pytest.raises(ReportError, match="no net study"):
        worst_sink.sink_delays({"path": "r.json"})


def test_text_and_csv_carry_every_row():
    found = worst_sink.rows([report({"a:D": 210.0, "b:D": 205.0})])
    text = worst_sink.text(found, "a named run")
    assert "a named run" in text and text.count("\n") == 2 + len(found)
    assert worst_sink.csv_text(found).splitlines()[1].startswith("sg13g2_dfrbpq_1,Q,tt_1p20V_25C,n1,rise,ngspice,a:D,210.00")


def test_the_command_fails_on_a_garbled_report(tmp_path, capsys):
    path = tmp_path / "bench.json"
    path.write_text("{not json")
    assert cli.main(["report", "worst-sink", str(path), "--run", "r", "--out", str(tmp_path)]) != 0
    assert "garbled" in capsys.readouterr().err
    assert not (tmp_path / "worst-sink.txt").exists()


def test_the_command_writes_both_files(tmp_path):
    path = tmp_path / "bench.json"
    bench = report({"a:D": 210.0, "b:D": 205.0})
    bench |= {"rows": [], "figures": {}, "model": {}, "runs": 1, "cpu_s": 1.0}
    path.write_text(json.dumps(bench))
    assert cli.main(["report", "worst-sink", str(path), "--run", "r", "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "worst-sink.txt").is_file() and (tmp_path / "out" / "worst-sink.csv").is_file()
