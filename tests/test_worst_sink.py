import json
from pathlib import Path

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
    assert "a named run" in text and text.count("\n") == 3 + len(found)
    assert "# benches not run: none" in text
    assert worst_sink.csv_text(found).splitlines()[1].startswith(
        "sg13g2_dfrbpq_1,Q,,tt_1p20V_25C,n1,rise,ngspice,a:D,210.00")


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


# benches not run

TT, SS = "tt_1p20V_25C", "ss_1p08V_125C"
CI = Path(__file__).resolve().parents[1] / "config" / "ci.toml"


def arc_report(cell, pin, related, corner):
    """A bench report of one output at one corner, on the arc of the related pin (none named when None)."""
    bench = report({"a:D": 210.0, "b:D": 205.0}) | {"cell": cell, "pin": pin, "corner": corner}
    if related is not None:
        bench["related"] = related
    return bench


def test_a_configured_model_without_a_report_is_named():
    reports = [arc_report("sg13g2_dfrbpq_1", "Q", None, TT)]
    models = [("sg13g2_dfrbpq_1", "Q", None), ("sg13g2_dlhq_1", "Q", "GATE")]
    missing = worst_sink.not_run(reports, models, [TT, SS])
    assert [(row["cell"], row["pin"], row["arc"], row["corner"]) for row in missing] == [
        ("sg13g2_dfrbpq_1", "Q", "", SS), ("sg13g2_dlhq_1", "Q", "GATE", TT), ("sg13g2_dlhq_1", "Q", "GATE", SS)]
    assert {row["engine"] for row in missing} == {worst_sink.NOT_RUN}

    text = worst_sink.text(worst_sink.rows(reports), "r", missing)
    assert ("# benches not run: sg13g2_dfrbpq_1 Q at ss_1p08V_125C, sg13g2_dlhq_1 Q on GATE at tt_1p20V_25C, "
            "sg13g2_dlhq_1 Q on GATE at ss_1p08V_125C\n") in text
    assert text.count("not run") == 1 + len(missing)


def test_both_orders_of_the_reports_give_the_same_rows():
    reports = [arc_report("sg13g2_dlhq_1", "Q", "GATE", TT), arc_report("sg13g2_dlhq_1", "Q", "D", SS),
               arc_report("sg13g2_slgcp_1", "GCLK", None, TT)]
    models = [("sg13g2_dlhq_1", "Q", "GATE"), ("sg13g2_dlhq_1", "Q", "D"), ("sg13g2_slgcp_1", "GCLK", None)]
    forward = worst_sink.not_run(reports, models, [TT, SS])
    assert forward == worst_sink.not_run(reports[::-1], models, [TT, SS])
    assert [(row["arc"] or row["cell"], row["corner"]) for row in forward] == [
        ("GATE", SS), ("D", TT), ("sg13g2_slgcp_1", SS)]

    def key(row):
        return tuple(str(row[column]) for column in worst_sink.COLUMNS)

    assert sorted(map(key, worst_sink.rows(reports))) == sorted(map(key, worst_sink.rows(reports[::-1])))
    assert {row["arc"] for row in worst_sink.rows(reports)} == {"GATE", "D", ""}


@pytest.mark.parametrize("related", [None, "GATE", "D"])
def test_a_two_part_model_takes_a_report_of_any_arc(related):
    reports = [arc_report("sg13g2_dlhq_1", "Q", related, TT)]
    assert worst_sink.not_run(reports, [("sg13g2_dlhq_1", "Q", None)], [TT]) == []


def test_a_three_part_model_takes_only_its_own_arc():
    models = [("sg13g2_dlhq_1", "Q", "GATE")]
    assert worst_sink.not_run([arc_report("sg13g2_dlhq_1", "Q", "GATE", TT)], models, [TT]) == []
    missing = worst_sink.not_run([arc_report("sg13g2_dlhq_1", "Q", "D", TT)], models, [TT])
    assert [(row["cell"], row["pin"], row["arc"], row["corner"]) for row in missing] == [
        ("sg13g2_dlhq_1", "Q", "GATE", TT)]
    # another cell's or another pin's report on the same arc pin does not stand in for it
    for cell, pin in (("sg13g2_dlhq_1", "Q_N"), ("sg13g2_slgcp_1", "Q")):
        assert len(worst_sink.not_run([arc_report(cell, pin, "GATE", TT)], models, [TT])) == 1


def test_the_header_says_none_when_every_bench_ran():
    reports = [arc_report("sg13g2_dlhq_1", "Q", related, corner) for related in ("GATE", "D") for corner in (TT, SS)]
    models = [("sg13g2_dlhq_1", "Q", "GATE"), ("sg13g2_dlhq_1", "Q", "D")]
    missing = worst_sink.not_run(reports, models, [TT, SS])
    assert missing == []
    found = worst_sink.rows(reports)
    text = worst_sink.text(found, "r", missing)
    assert text.splitlines()[1] == "# benches not run: none"
    assert text.splitlines()[2].split() == list(worst_sink.COLUMNS)
    assert worst_sink.csv_text(found, missing).splitlines()[0] == ",".join(worst_sink.COLUMNS)


def test_the_command_names_the_benches_of_the_configuration_not_run(tmp_path):
    path = tmp_path / "bench.json"
    bench = arc_report("sg13g2_dlhq_1", "Q", "D", TT)
    bench |= {"rows": [], "figures": {}, "model": {}, "runs": 1, "cpu_s": 1.0}
    path.write_text(json.dumps(bench))
    assert cli.main(["report", "worst-sink", str(path), "--run", "r", "--out", str(tmp_path / "out"),
                     "--config", str(CI.parent / "sweep.toml"), "--corners", TT]) == 0
    header = (tmp_path / "out" / "worst-sink.txt").read_text().splitlines()[1]
    assert header == ("# benches not run: sg13g2_dfrbpq_1 Q at tt_1p20V_25C, sg13g2_dfrbp_2 Q at tt_1p20V_25C, "
                      "sg13g2_dfrbp_2 Q_N at tt_1p20V_25C, sg13g2_sdfbbp_1 Q at tt_1p20V_25C, "
                      "sg13g2_sdfbbp_1 Q_N at tt_1p20V_25C, sg13g2_dlhq_1 Q on GATE at tt_1p20V_25C, "
                      "sg13g2_slgcp_1 GCLK at tt_1p20V_25C")


def test_a_latch_report_without_its_related_pin_counts_by_its_arc():
    report = {"cell": "sg13g2_dlhq_1", "pin": "Q", "corner": TT, "related": "", "arc": "GATE-rising_edge"}
    assert worst_sink.not_run([report], [("sg13g2_dlhq_1", "Q", "GATE")], [TT]) == []
    assert [row["arc"] for row in worst_sink.not_run([report], [("sg13g2_dlhq_1", "Q", "D")], [TT])] == ["D"]
