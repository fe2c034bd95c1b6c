# Our constraint tables against the kit's: differences, worst and median, cost per point, bad inputs
import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ipora import kit
from ipora.cells.constraint_plan import PlanError
from ipora.cells.liberty import LibertyError
from ipora.corners import parse
from ipora.reports import constraint_report
from ipora.reports.constraint_report import ConstraintReportError, median, worst

CELL = "sg13g2_dlhq_1"
CORNER = "tt_1p20V_25C"
INDEX = (0.0186, 0.51636, 1.263, 2.5074)
# a refinement's midpoints added to the index, the second row and the fourth column
REFINED_1 = (0.0186, 0.26748, 0.51636, 1.263, 2.5074)
REFINED_2 = (0.0186, 0.51636, 1.263, 1.8852, 2.5074)
SETUP_RISE = ("D", "setup_falling", "rise_constraint")
SETUP_FALL = ("D", "setup_falling", "fall_constraint")
HOLD_RISE = ("D", "hold_falling", "rise_constraint")
HOLD_FALL = ("D", "hold_falling", "fall_constraint")
GATE_HIGH = ("GATE", "min_pulse_width", "rise_constraint")
GATE_LOW = ("GATE", "min_pulse_width", "fall_constraint")


def plane(base, step_1, step_2):
    """A 4 by 4 table in ns whose corners all differ and whose transpose differs off the diagonal."""
    return [[base + step_1 * i + step_2 * j for j in range(4)] for i in range(4)]


KIT = {SETUP_RISE: plane(0.100, 0.020, -0.003), SETUP_FALL: plane(0.150, 0.025, -0.004),
       HOLD_RISE: plane(-0.050, 0.010, 0.002), HOLD_FALL: plane(-0.040, 0.012, 0.003),
       GATE_HIGH: [0.0926, 0.8521, 2.085, 4.1382]}

# ours minus the kit's, in ps: sorted, the middle two are 1 and 2, and the worst is -9
OFFSETS_PS = [[3, -1, 2, 5], [0, 4, -7, 1], [8, 3, -2, 6], [1, 0, -9, 3]]
PULSE_OFFSETS_PS = [2, -3, 1, 4]


def shifted(values, offsets_ps, scale=1.0):
    return (np.array(values) + scale * np.array(offsets_ps) * 1e-3).tolist()


OURS = {SETUP_RISE: shifted(KIT[SETUP_RISE], OFFSETS_PS), SETUP_FALL: shifted(KIT[SETUP_FALL], OFFSETS_PS, -1),
        HOLD_RISE: shifted(KIT[HOLD_RISE], OFFSETS_PS, 0.4), HOLD_FALL: shifted(KIT[HOLD_FALL], OFFSETS_PS, 2),
        GATE_HIGH: shifted(KIT[GATE_HIGH], PULSE_OFFSETS_PS), GATE_LOW: [0.0911, 0.8437, 2.071, 4.1205]}


def index_text(values) -> str:
    return '"' + ", ".join(f"{x:g}" for x in values) + '"'


def library_text(header: list[str], tables: dict, indexes: dict | None = None) -> str:
    """A library holding the constraint tables of CELL, all related to GATE, on the kit's templates;
    a table of indexes writes its own index_1 and index_2, every other one INDEX."""
    indexes = indexes or {}
    index = index_text(INDEX)
    lines = header + ['  time_unit : "1ns";',
                      "  lu_table_template (CONSTRAINT_4x4) {", "    variable_1 : constrained_pin_transition;",
                      "    variable_2 : related_pin_transition;", f"    index_1 ({index});", f"    index_2 ({index});",
                      "  }",
                      "  lu_table_template (mpw_CONSTRAINT_4x4) {", "    variable_1 : constrained_pin_transition;",
                      f"    index_1 ({index});", "  }",
                      f"  cell ({CELL}) {{"]
    for pin in dict.fromkeys(key[0] for key in tables):
        lines.append(f"    pin ({pin}) {{")
        for timing_type in dict.fromkeys(key[1] for key in tables if key[0] == pin):
            pulse = timing_type == "min_pulse_width"
            template = "mpw_CONSTRAINT_4x4" if pulse else "CONSTRAINT_4x4"
            lines += ["      timing () {", '        related_pin : "GATE";', f"        timing_type : {timing_type};"]
            for key, values in tables.items():
                if key[:2] != (pin, timing_type):
                    continue
                rows = [values] if pulse else values
                index_1, index_2 = indexes.get(key, (INDEX, None if pulse else INDEX))
                lines += [f"        {key[2]} ({template}) {{", f"          index_1 ({index_text(index_1)});"]
                if not pulse:
                    lines.append(f"          index_2 ({index_text(index_2)});")
                lines.append("          values ( \\")
                lines += [f'            "{", ".join(f"{x:.6f}" for x in row)}"{"," if n < len(rows) - 1 else ""} \\'
                          for n, row in enumerate(rows)]
                lines += ["          );", "        }"]
            lines.append("      }")
        lines.append("    }")
    return "\n".join(lines + ["  }", "}"]) + "\n"


def our_header(corner: str) -> list[str]:
    found = parse(corner)
    return [f"library (ipora_sg13g2_{corner}) {{", f"  nom_temperature : {found.temp:g};",
            f"  nom_voltage : {found.vdd:g};", f"  operating_conditions ({corner}) {{",
            f"    temperature : {found.temp:g};", f"    voltage : {found.vdd:g};", "  }"]


def cost_entry(key, values, runs=None, index_1=INDEX, index_2=INDEX):
    shape = np.array(values).shape
    runs = np.full(shape, 10) if runs is None else np.array(runs)
    return {"pin": key[0], "related": "GATE", "timing_type": key[1], "quantity": key[2],
            "index_1": list(index_1), "index_2": None if len(shape) == 1 else list(index_2), "values_ns": values,
            "runs": runs.tolist(), "resolution_ps": np.full(shape, 1.0).tolist(),
            "cpu_s": (1.2 * runs).tolist(), "at_low_end": np.full(shape, False).tolist()}


# 13 runs at two points: 152 runs over 16 points
SETUP_RISE_RUNS = [[13, 9, 9, 9], [9, 9, 9, 9], [9, 9, 13, 9], [9, 9, 9, 9]]


def write_case(folder, ours=None, kit_tables=None, corners=(CORNER,), report=None, our_indexes=None, runs=None):
    """Our libraries, the kit's and our reports under the folder; the kit's one file serves every corner.
    our_indexes gives a table of ours its own index_1 and index_2, runs a table its runs per point."""
    ours = OURS if ours is None else ours
    our_indexes = our_indexes or {}
    runs = {SETUP_RISE: SETUP_RISE_RUNS} if runs is None else runs
    kit_path = folder / "kit" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    kit_path.parent.mkdir(parents=True)
    kit_path.write_text(library_text(["library (sg13g2_stdcell_typ_1p20V_25C) {"], KIT if kit_tables is None
                                     else kit_tables))
    for corner in corners:
        lib = folder / "lib" / corner / f"ipora_sg13g2_{corner}.lib"
        lib.parent.mkdir(parents=True)
        lib.write_text(library_text(our_header(corner), ours, our_indexes))
        entries = [cost_entry(key, values, runs.get(key), *our_indexes.get(key, (INDEX, INDEX)))
                   for key, values in ours.items()]
        body = {"cell": CELL, "corner": corner, "constraints": {"tables": entries, "counts": {
            "runs": sum(int(np.sum(entry["runs"])) for entry in entries), "cpu_s": 1.0, "relaxed_runs": 0}}}
        path = folder / "reports" / corner / f"{CELL}.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(body if report is None else report))
    return SimpleNamespace(libs=[str(folder / "lib" / "*" / "*.lib")], reports=folder / "reports",
                           kit=lambda corner: kit_path, kit_path=kit_path)


def compared(case):
    [result] = constraint_report.compare(case.libs, case.reports, case.kit)
    return result, {(table.ours.pin, table.ours.timing_type, table.ours.quantity): table for table in result.tables}


def lines_of(case):
    return constraint_report.report_lines(case.libs, case.reports, case.kit)


def edit_entry(case, key, **fields):
    """Sets fields in the report entry of one of our tables."""
    path = case.reports / CORNER / f"{CELL}.json"
    report = json.loads(path.read_text())
    [entry] = [entry for entry in report["constraints"]["tables"]
               if (entry["pin"], entry["timing_type"], entry["quantity"]) == key]
    entry.update(fields)
    path.write_text(json.dumps(report))


def refined(values):
    """A 5 by 5 table on REFINED_1 and REFINED_2 with the given 4 by 4 values at the kit's points and
    0.7 ns and more, 1 ps a point, in the added row and column."""
    table = np.array([[0.7 + 0.001 * (5 * i + j) for j in range(5)] for i in range(5)])
    table[np.ix_([0, 2, 3, 4], [0, 1, 2, 4])] = values
    return table.tolist()


# differences, worst and median

def test_the_difference_is_ours_minus_the_kits_in_both_signs(tmp_path):
    _, tables = compared(write_case(tmp_path))
    diffs = tables[SETUP_RISE].diffs_ps
    assert diffs[0, 0] == pytest.approx(3.0)
    assert diffs[0, 1] == pytest.approx(-1.0)
    assert tables[SETUP_FALL].diffs_ps[0, 0] == pytest.approx(-3.0)
    assert tables[SETUP_FALL].diffs_ps[0, 1] == pytest.approx(1.0)


@pytest.mark.parametrize("values, expected", [([-7.0, 6.0], -7.0), ([7.0, -6.0], 7.0), ([5.0, -5.0], 5.0)],
                         ids=["negative", "positive", "tie"])
def test_worst_picks_the_largest_magnitude_in_both_orders(values, expected):
    assert worst(values) == expected
    assert worst(values[::-1]) == expected


def test_the_median_of_an_even_count_is_the_mean_of_the_middle_two():
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5
    assert median(np.array(OFFSETS_PS, dtype=float).ravel()) == 1.5


def test_index_1_is_compared_with_index_1(tmp_path):
    _, tables = compared(write_case(tmp_path / "straight"))
    assert tables[SETUP_RISE].diffs_ps[0, 3] == pytest.approx(5.0)
    assert tables[SETUP_RISE].diffs_ps[3, 0] == pytest.approx(1.0)

    transposed = {**OURS, SETUP_RISE: np.array(OURS[SETUP_RISE]).T.tolist()}
    _, tables = compared(write_case(tmp_path / "transposed", ours=transposed))
    # D at 18.6 ps against GATE at 2.507 ns: our 161 ps of the transposed point against the kit's 91 ps
    assert tables[SETUP_RISE].diffs_ps[0, 3] == pytest.approx((0.160 + 0.001 - 0.091) * 1e3)
    assert tables[SETUP_RISE].diffs_ps[0, 3] != pytest.approx(5.0)


def test_a_refined_table_is_compared_at_the_kits_points_alone(tmp_path):
    ours = {**OURS, SETUP_RISE: refined(OURS[SETUP_RISE])}
    case = write_case(tmp_path / "refined", ours=ours, our_indexes={SETUP_RISE: (REFINED_1, REFINED_2)}, runs={})
    result, tables = compared(case)
    table = tables[SETUP_RISE]
    assert table.ours.values.shape == (5, 5) and table.cost.points == 25
    at_kit = np.array(ours[SETUP_RISE])[np.ix_([0, 2, 3, 4], [0, 1, 2, 4])]
    np.testing.assert_allclose(table.diffs_ps, (at_kit - np.array(KIT[SETUP_RISE])) * 1e3, rtol=0, atol=1e-9)
    assert table.diffs_ps == pytest.approx(np.array(OFFSETS_PS, dtype=float))

    # the median and the worst are those of the plain table, the cost that of 25 points at 10 runs
    lines = lines_of(case)
    assert (f"| {CELL} | {CORNER} | D | GATE | setup_falling | rise_constraint | 25 | +1.5 | -9.0 | 10.00 | 12.00 |"
            in lines)
    plain, _ = compared(write_case(tmp_path / "plain"))
    assert constraint_report.corner_line(result) == constraint_report.corner_line(plain)


def test_a_pulse_width_table_has_one_index(tmp_path):
    _, tables = compared(write_case(tmp_path))
    pulse = tables[GATE_HIGH]
    assert pulse.group == "min_pulse_width" and pulse.ours.index_2 is None
    assert pulse.diffs_ps.shape == (4,)
    assert pulse.diffs_ps == pytest.approx(PULSE_OFFSETS_PS)
    row = [line for line in lines_of(write_case(tmp_path / "lines"))
           if "| GATE | GATE | min_pulse_width | rise_constraint |" in line]
    assert row == [f"| {CELL} | {CORNER} | GATE | GATE | min_pulse_width | rise_constraint | 4 | +1.5 | +4.0 | 10.00 "
                   f"| 12.00 |"]


# the printed report

def test_a_tables_line_matches_the_hand_computed_one(tmp_path):
    lines = lines_of(write_case(tmp_path))
    # offsets sorted: the 8th and 9th of 16 are 1 and 2 ps; -9 ps is the largest; 152 runs at 1.2 s
    assert (f"| {CELL} | {CORNER} | D | GATE | setup_falling | rise_constraint | 16 | +1.5 | -9.0 | 9.50 | 11.40 |"
            in lines)


def test_a_groups_line_pools_its_tables(tmp_path):
    lines = lines_of(write_case(tmp_path))
    # the rise and fall offsets are each other's negatives, so the median is 0 and the worst a tie at 9 ps;
    # 152 and 160 runs over 32 points
    assert f"| {CELL} | setup | {CORNER} | 32 | +0.0 | +9.0 | 9.75 | 11.70 |" in lines
    assert f"| {CELL} | hold | {CORNER} | 32 | +1.2 | -18.0 | 10.00 | 12.00 |" in lines
    assert f"| {CELL} | min_pulse_width | {CORNER} | 4 | +1.5 | +4.0 | 10.00 | 12.00 |" in lines


def test_the_header_names_the_command_the_libraries_and_the_reports(tmp_path):
    case = write_case(tmp_path)
    lines = lines_of(case)
    assert lines[0] == "# Constraint tables against the kit's"
    assert lines[2] == (f"Generated by `python -m ipora.reports.constraint_report`; do not edit. It read the libraries "
                        f"`{tmp_path}/lib/{CORNER}/ipora_sg13g2_{CORNER}.lib` and the 1 characterisation reports under "
                        f"`{case.reports}`.")


def test_a_kit_value_near_zero_is_left_out_of_the_relative_median_and_counted(tmp_path):
    kit_tables = {**KIT, GATE_HIGH: [0.0, 0.0005, 0.001, 2.0]}
    # left out at 0 and 0.5 ps, 1 percent at 1 ps and 2 ns
    ours = {GATE_HIGH: [0.001, 0.0015, 0.00101, 2.02]}
    lines = lines_of(write_case(tmp_path, ours=ours, kit_tables=kit_tables))
    assert (f"- {CORNER}: median relative error 1.00 percent over 2 points, with 2 points left out for a kit value "
            f"within 1 ps of zero") in lines


def test_a_table_the_kit_lacks_is_listed_and_one_we_lack_is_named(tmp_path):
    ours = {key: values for key, values in OURS.items() if key != HOLD_FALL}
    lines = lines_of(write_case(tmp_path, ours=ours))
    assert (f"| {CELL} | {CORNER} | GATE | GATE | min_pulse_width | fall_constraint | 4 | not in the kit "
            f"| not in the kit | 10.00 | 12.00 |") in lines
    assert f"- {CELL} D hold_falling fall_constraint at {CORNER}" in lines
    assert f"| {CELL} | hold | {CORNER} | 16 | +0.6 | -3.6 | 10.00 | 12.00 |" in lines


def test_each_corner_has_its_lines(tmp_path):
    lines = lines_of(write_case(tmp_path, corners=(CORNER, "ss_1p08V_125C")))
    assert [line.split(":")[0] for line in lines if line.startswith("- ")] == ["- ss_1p08V_125C", f"- {CORNER}"]
    assert sum(f"| {CELL} | setup |" in line for line in lines) == 2


def test_main_writes_markdown_and_csv(tmp_path, monkeypatch):
    case = write_case(tmp_path)
    monkeypatch.setattr(kit, "kit_paths", lambda: SimpleNamespace(liberty=case.kit))
    out, table = tmp_path / "out" / "constraints.md", tmp_path / "out" / "constraints.csv"
    assert constraint_report.main(["--libs", *case.libs, "--reports", str(case.reports), "--out", str(out),
                                   "--csv", str(table)]) == 0
    assert out.read_text().splitlines() == lines_of(case)
    rows = table.read_text().splitlines()
    assert rows[1] == ("corner,cell,group,pin,related,timing_type,quantity,points,median_diff_ps,worst_diff_ps,"
                       "runs_per_point,core_s_per_point,kit")
    assert rows[2] == (f"{CORNER},{CELL},setup,D,GATE,setup_falling,rise_constraint,16,1.500,-9.000,9.500,11.400,"
                       f"{case.kit_path}")
    assert rows[-1] == f"{CORNER},{CELL},min_pulse_width,GATE,GATE,min_pulse_width,fall_constraint,4,,,10.000,12.000,not in the kit"


def test_main_names_the_run_under_the_banner(tmp_path, monkeypatch):
    case = write_case(tmp_path)
    monkeypatch.setattr(kit, "kit_paths", lambda: SimpleNamespace(liberty=case.kit))
    out = tmp_path / "constraints.md"
    assert constraint_report.main(["--libs", *case.libs, "--reports", str(case.reports), "--out", str(out),
                                   "--run", "make sweep on commit 0000000"]) == 0
    lines = out.read_text().splitlines()
    assert lines[3:5] == ["The libraries and reports come from make sweep on commit 0000000.", ""]
    assert lines[:3] + lines[5:] == lines_of(case)


# bad inputs

def test_a_missing_report_fails_naming_it(tmp_path):
    case = write_case(tmp_path)
    path = case.reports / CORNER / f"{CELL}.json"
    path.unlink()
    with pytest.raises(ConstraintReportError, match=f"no characterisation report at {path}"):
        lines_of(case)


def test_a_report_without_constraints_fails_naming_it(tmp_path):
    case = write_case(tmp_path, report={"cell": CELL, "corner": CORNER, "counts": {"runs": 237, "cpu_s": 297.0}})
    with pytest.raises(ConstraintReportError, match=f"{case.reports / CORNER / CELL}.json: the report has no "
                                                    f"constraints part"):
        lines_of(case)


def test_a_report_without_one_of_our_tables_fails(tmp_path):
    case = write_case(tmp_path)
    path = case.reports / CORNER / f"{CELL}.json"
    report = json.loads(path.read_text())
    report["constraints"]["tables"] = [entry for entry in report["constraints"]["tables"]
                                       if entry["timing_type"] != "hold_falling"]
    path.write_text(json.dumps(report))
    with pytest.raises(ConstraintReportError, match="no constraint entry for sg13g2_dlhq_1 D hold_falling "
                                                    "rise_constraint"):
        lines_of(case)


def test_a_point_at_no_cpu_time_fails(tmp_path):
    case = write_case(tmp_path)
    path = case.reports / CORNER / f"{CELL}.json"
    report = json.loads(path.read_text())
    report["constraints"]["tables"][0]["cpu_s"][2][1] = 0.0
    path.write_text(json.dumps(report))
    with pytest.raises(ConstraintReportError, match="D setup_falling rise_constraint books no CPU time"):
        lines_of(case)


def test_the_checks_of_a_refinement_are_added_to_the_cost(tmp_path):
    case = write_case(tmp_path)
    edit_entry(case, SETUP_RISE, check_runs=24, check_cpu_s=30.5)
    _, tables = compared(case)
    # 152 runs at 1.2 s on the 16 points, and 24 check runs in 30.5 s
    cost = tables[SETUP_RISE].cost
    assert (cost.points, cost.runs) == (16, 176)
    assert cost.cpu_s == pytest.approx(212.9)
    assert tables[SETUP_FALL].cost == constraint_report.Cost(16, 160, pytest.approx(192.0))
    assert (f"| {CELL} | {CORNER} | D | GATE | setup_falling | rise_constraint | 16 | +1.5 | -9.0 | 11.00 | 13.31 |"
            in lines_of(case))


@pytest.mark.parametrize("field, value", [("check_runs", "x"), ("check_runs", -1), ("check_runs", 2.5),
                                          ("check_runs", None), ("check_cpu_s", -0.5), ("check_cpu_s", "1.0")])
def test_a_garbled_check_cost_fails(tmp_path, field, value):
    case = write_case(tmp_path)
    edit_entry(case, SETUP_RISE, **{field: value})
    with pytest.raises(ConstraintReportError, match=re.escape(f"D setup_falling rise_constraint books {field} "
                                                              f"{value!r}, not a")):
        lines_of(case)


def test_a_garbled_library_fails_with_its_line(tmp_path):
    case = write_case(tmp_path)
    lib = tmp_path / "lib" / CORNER / f"ipora_sg13g2_{CORNER}.lib"
    lib.write_text(lib.read_text().replace('"1ns";', '"1ns"', 1))
    with pytest.raises(LibertyError, match=f"{lib}:\\d+: expected"):
        lines_of(case)


def test_a_library_not_ours_fails(tmp_path):
    case = write_case(tmp_path)
    with pytest.raises(LibertyError, match="is not one of ours"):
        constraint_report.report_lines([str(case.kit_path)], case.reports, case.kit)


def test_a_kit_table_missing_for_one_of_ours_fails(tmp_path):
    kit_tables = {key: values for key, values in KIT.items() if key[1] != "hold_falling"}
    case = write_case(tmp_path, kit_tables=kit_tables)
    with pytest.raises(PlanError, match=f"{CELL} pin D has 0 hold_falling groups, not one"):
        lines_of(case)


@pytest.mark.parametrize("index_1, index_2, axis, missing", [
    (INDEX, (0.0186, 0.51636, 1.263, 2.6), "index_2", 2.5074),
    ((0.0186, 0.26748, 1.263, 1.8852), INDEX, "index_1", 0.51636),
], ids=["moved", "refined"])
def test_a_table_that_lacks_one_of_the_kits_index_values_fails(tmp_path, index_1, index_2, axis, missing):
    case = write_case(tmp_path, our_indexes={SETUP_RISE: (index_1, index_2)})
    lib = tmp_path / "lib" / CORNER / f"ipora_sg13g2_{CORNER}.lib"
    with pytest.raises(ConstraintReportError, match=rf"{lib}:\d+: {CELL} D setup_falling rise_constraint: {axis} "
                                                    rf".* ns lacks the kit's value {missing} ns"):
        lines_of(case)


def test_main_reports_an_error_and_fails(tmp_path, monkeypatch, capsys):
    case = write_case(tmp_path)
    monkeypatch.setattr(kit, "kit_paths", lambda: SimpleNamespace(liberty=case.kit))
    (case.reports / CORNER / f"{CELL}.json").unlink()
    assert constraint_report.main(["--libs", *case.libs, "--reports", str(case.reports)]) == 1
    assert "no characterisation report at" in capsys.readouterr().err
