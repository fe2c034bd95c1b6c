# The dry run of the constraint search on the kit's tables: the reader, the count and the price
import json
import math

import numpy as np
import pytest

from ipora import cli, kit
from ipora.cells import constraint_plan
from ipora.cells.constraint_plan import (PULSE, RISE, KitTable, PlanError, Price, core_minutes, dry_run_table,
                                         measuring_order, read_kit_constraints, report_price, wall_minutes)
from ipora.cells.liberty import LibertyError

NS = 1e-9
PS = 1e-12
CORNER = "tt_1p20V_25C"
CELL = "sg13g2_dfrbpq_1"
INDEX = tuple(x * NS for x in (0.0186, 0.51636, 1.263, 2.5074))


@pytest.fixture(scope="module")
def kit_liberty():
    return kit.kit_paths().liberty(CORNER)


@pytest.fixture(scope="module")
def kit_tables(kit_liberty):
    return read_kit_constraints(kit_liberty, CELL)


def edited_copy(kit_liberty, tmp_path, old, new, within=f"cell ({CELL})", after=None):
    """A copy of the kit's Liberty with new in place of the first old past the text within and,
    if given, past the text after that."""
    text = kit_liberty.read_text()
    start = text.index(within)
    if after is not None:
        start = text.index(after, start)
    at = text.index(old, start)
    path = tmp_path / kit_liberty.name
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


# the reader on the kit's file

def test_the_planned_tables_of_the_flip_flop(kit_tables):
    names = [table.name for table in kit_tables.tables]
    assert names == ["D setup_rising rise_constraint", "D setup_rising fall_constraint",
                     "D hold_rising rise_constraint", "D hold_rising fall_constraint",
                     "RESET_B recovery_rising rise_constraint", "RESET_B removal_rising rise_constraint",
                     "CLK min_pulse_width rise_constraint", "CLK min_pulse_width fall_constraint",
                     "RESET_B min_pulse_width fall_constraint"]
    assert sum(table.points for table in kit_tables.tables) == 108
    assert kit_tables.unplanned == ()


def test_index_1_is_the_constrained_pins_slew(kit_tables):
    setup = kit_tables.tables[0]
    assert setup.related == "CLK"
    assert setup.index_1 == pytest.approx(INDEX) and setup.index_2 == pytest.approx(INDEX)
    # D at 2.507 ns against CLK at 18.6 ps, and the other way round
    assert setup.values[3, 0] == pytest.approx(517.258 * PS)
    assert setup.values[0, 3] == pytest.approx(-36.949 * PS)


def test_a_pulse_width_has_one_slew(kit_tables):
    clock_high = kit_tables.tables[6]
    assert clock_high.pulse and clock_high.edge == "CLK high"
    assert clock_high.index_2 is None and clock_high.values.shape == (4,)
    assert clock_high.values[0] == pytest.approx(92.6208 * PS)


def test_groups_outside_the_plan_are_named(kit_liberty):
    scan = read_kit_constraints(kit_liberty, "sg13g2_sdfbbp_1")
    assert scan.unplanned == ("SET_B non_seq_hold_rising rise_constraint", "SET_B non_seq_setup_rising rise_constraint")
    assert sum(table.points for table in scan.tables) == 272


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        read_kit_constraints(tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib", CELL)


def test_a_missing_group_fails_naming_cell_and_pin(kit_liberty, tmp_path):
    copy = edited_copy(kit_liberty, tmp_path, "timing_type : removal_rising;", "timing_type : removal_falling;")
    with pytest.raises(PlanError, match=f"{CELL} pin RESET_B has 0 removal_rising groups, not one"):
        read_kit_constraints(copy, CELL)


def test_a_missing_table_fails_naming_cell_and_pin(kit_liberty, tmp_path):
    copy = edited_copy(kit_liberty, tmp_path, "fall_constraint (mpw_CONSTRAINT_4x4)", "fall_power (mpw_CONSTRAINT_4x4)",
                       after="min_pulse_width")
    with pytest.raises(PlanError, match=f"{CELL} pin CLK min_pulse_width has 0 fall_constraint tables"):
        read_kit_constraints(copy, CELL)


@pytest.mark.parametrize("old, new, words", [
    ("0.517258", "0.51x258", "not a list of numbers"),
    ('"0.517258, 0.412948, 0.36006, 0.30696"', '"0.517258, 0.412948, 0.36006"', "15 values for an index of 4 by 4"),
    ('"0.517258, 0.412948, 0.36006, 0.30696"', '"0.517258, 0.412948, nan, 0.30696"', "not finite"),
], ids=["word", "short_row", "nan"])
def test_a_garbled_table_fails_naming_cell_and_pin(kit_liberty, tmp_path, old, new, words):
    copy = edited_copy(kit_liberty, tmp_path, old, new)
    with pytest.raises(PlanError) as caught:
        read_kit_constraints(copy, CELL)
    assert f"{CELL} pin D setup_rising rise_constraint" in str(caught.value)
    assert words in str(caught.value)


def test_a_garbled_index_fails(kit_liberty, tmp_path):
    copy = edited_copy(kit_liberty, tmp_path, 'index_1 ("0.0186, 0.51636, 1.263, 2.5074")',
                       'index_1 ("0.0186, 1.263, 0.51636, 2.5074")', after="timing_type : hold_rising;")
    with pytest.raises(PlanError, match="pin D hold_rising rise_constraint: index_1 .* strictly increasing"):
        read_kit_constraints(copy, CELL)


@pytest.mark.parametrize("template", ["CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"])
def test_a_template_with_the_wrong_variable_1_fails(kit_liberty, tmp_path, template):
    copy = edited_copy(kit_liberty, tmp_path, "variable_1 : constrained_pin_transition;",
                       "variable_1 : related_pin_transition;", within=f"lu_table_template ({template})")
    with pytest.raises(PlanError, match=f"template {template} has variable_1 related_pin_transition, not "
                                        "constrained_pin_transition"):
        read_kit_constraints(copy, CELL)


def test_a_cell_without_a_plan_or_absent_fails(kit_liberty, tmp_path):
    with pytest.raises(PlanError, match="sg13g2_dfrbp_1: no constraint plan"):
        read_kit_constraints(kit_liberty, "sg13g2_dfrbp_1")
    copy = edited_copy(kit_liberty, tmp_path, f"cell ({CELL})", "cell (sg13g2_dfrbpq_9)")
    with pytest.raises(PlanError, match=f"holds 0 cells named {CELL}"):
        read_kit_constraints(copy, CELL)


# the order of the points

def test_a_table_is_measured_from_its_slowest_corner():
    order = measuring_order((4, 4))
    assert order[:5] == [(3, 3), (3, 2), (3, 1), (3, 0), (2, 3)]
    assert order[-1] == (0, 0) and len(set(order)) == 16


def test_a_table_measured_from_its_fastest_corner():
    order = measuring_order((4, 4), "fastest-first")
    assert order[:5] == [(0, 0), (0, 1), (0, 2), (0, 3), (1, 0)]
    assert order[-1] == (3, 3)


@pytest.mark.parametrize("order", constraint_plan.ORDERS)
def test_a_pulse_table_runs_from_its_fastest_slew_in_either_order(order):
    assert measuring_order((4,), order) == [(0,), (1,), (2,), (3,)]


def test_an_unknown_order_fails():
    with pytest.raises(PlanError, match="diagonal"):
        measuring_order((4, 4), "diagonal")


# the dry run on made-up tables

# a setup table in ps whose corners all differ
SETUP_PS = [[100, 40, 0, -40],
            [270, 185, 140, 100],
            [395, 300, 250, 200],
            [520, 400, 350, 300]]


def made_up(values_ps, timing_type="setup_rising", quantity=RISE, pin="D"):
    values = np.array(values_ps, dtype=float) * PS
    index_2 = None if values.ndim == 1 else INDEX
    return KitTable("sg13g2_made_up", pin, "CLK", timing_type, quantity, INDEX, index_2, values, 1)


def by_point(result):
    return {point.point: point for point in result.points}


def test_the_made_up_corners_all_differ():
    assert len({SETUP_PS[0][0], SETUP_PS[0][3], SETUP_PS[3][0], SETUP_PS[3][3]}) == 4


def test_counts_from_the_slowest_corner():
    result = dry_run_table(made_up(SETUP_PS), "slowest-first")
    points = by_point(result)
    # (3,3) from the guess of 0 ps: 0, 64, 128 and 256 fail, 512 passes, then 256 ps halved 8 times
    assert points[(3, 3)].runs == 1 + 4 + 8
    # (3,2) from the single neighbour at 300 ps: 300 fails, 364 passes, 64 ps halved 6 times
    assert points[(3, 2)].runs == 1 + 1 + 6
    # (3,1) extrapolated to about 380 ps along index_2: 380 fails, 412 passes, 32 ps halved 5 times
    assert points[(3, 1)].runs == 1 + 1 + 5
    assert result.runs == 143
    assert all(point.outcome == "within" for point in result.points)


def test_counts_from_the_fastest_corner():
    result = dry_run_table(made_up(SETUP_PS), "fastest-first")
    points = by_point(result)
    # (0,0) from 0 ps: 0 and 64 fail, 128 passes, 64 ps halved 6 times
    assert points[(0, 0)].runs == 1 + 2 + 6
    # (0,1) from the single neighbour at 100 ps, which passes: 36 fails, 64 ps halved 6 times
    assert points[(0, 1)].runs == 1 + 1 + 6
    # (0,2) extrapolated to about -50 ps: -50 and -18 fail, +14 passes, 32 ps halved 5 times
    assert points[(0, 2)].runs == 1 + 2 + 5
    assert result.runs == 156
    assert all(point.outcome == "within" for point in result.points)


@pytest.mark.parametrize("order", constraint_plan.ORDERS)
def test_every_written_value_lies_within_1_ps_on_the_passing_side(order):
    for timing_type in ("setup_rising", "hold_rising", "removal_rising"):
        table = made_up(SETUP_PS, timing_type)
        for point in dry_run_table(table, order).points:
            assert point.kit_s <= point.written_s <= point.kit_s + 1.000001 * PS


def test_a_hold_offset_is_searched_on_its_negated_value():
    hold = made_up(SETUP_PS, "hold_rising")
    points = by_point(dry_run_table(hold, "slowest-first"))
    # the trial offsets are -300 ps and beyond: 0 and -64 to -256 fail, -512 passes
    assert points[(3, 3)].runs == 13
    assert points[(3, 3)].written_s == pytest.approx(300 * PS, abs=1.000001 * PS)


def test_a_value_reached_by_the_fourth_doubling_is_found():
    values = [row[:] for row in SETUP_PS]
    values[3][3] = 1024
    points = by_point(dry_run_table(made_up(values)))
    # 0 to 512 fail, 1024 passes: 512 ps halved 9 times
    assert points[(3, 3)].runs == 1 + 5 + 9
    assert points[(3, 3)].outcome == "within"


def test_a_value_just_past_four_doublings_fails_and_is_reported():
    values = [row[:] for row in SETUP_PS]
    values[3][3] = 1025
    result = dry_run_table(made_up(values))
    failed = by_point(result)[(3, 3)]
    assert failed.outcome == "failed" and failed.written_s is None
    # the seed and four doublings, all failing, and no fifth
    assert failed.runs == 6
    assert "no sign change from 0 ps to 1024 ps after 4 doublings" in failed.note
    assert result.count("failed") == 1
    # the points after it are still searched, seeded without it
    assert result.count("within") == 15


def test_a_pulse_width_with_its_floor():
    widths = made_up([92.6, 900, 2000, 4500], PULSE, RISE, "CLK")
    points = by_point(dry_run_table(widths))
    # from its floor of 31 ps: 31 fails, 95 passes, 64 ps halved 6 times
    assert points[(0,)].runs == 8
    # the seed of about 93 ps is raised to the floor of 860.6 ps, which fails; 924.6 passes
    assert points[(1,)].runs == 8 and points[(1,)].outcome == "within"
    # the floor of 2105 ps passes where the kit has 2000 ps
    assert points[(2,)].outcome == "floor"
    assert points[(2,)].written_s == pytest.approx(1.263 * NS / 0.6)
    assert points[(3,)].outcome == "within"


# the kit's tables in the dry run

def test_the_ci_sample_on_the_kits_tables(kit_liberty):
    result = constraint_plan.dry_run_cell(kit_liberty, CELL, CORNER)
    assert result.points == 108 and result.failed == 0
    assert result.runs == 879
    outcomes = [point.outcome for table in result.tables for point in table.points]
    # CLK high, CLK low and RESET_B low pass at their full ramp at the three slower slews
    assert outcomes.count("floor") == 9
    assert outcomes.count("within") == 99


# pricing

def report_file(tmp_path, cell=CELL, corner=CORNER, runs=237, cpu_s=297.0, pilot_cpu_s=50.0):
    path = tmp_path / "reports" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "counts": {"runs": runs, "edges": 353, "cpu_s": cpu_s},
                                "pilot_and_step_check_counts": {"runs": 26, "edges": 39, "cpu_s": pilot_cpu_s}}))
    return path


def test_the_price_of_a_run_from_a_report(tmp_path):
    price = report_price(report_file(tmp_path), CELL, CORNER)
    assert price.core_s_per_run == pytest.approx(297 / 237)
    assert "297 core-seconds over 237 runs in" in price.source


@pytest.mark.parametrize("change, words", [
    ({"cell": "sg13g2_dlhq_1"}, "reports sg13g2_dlhq_1 at tt_1p20V_25C, not sg13g2_dfrbpq_1"),
    ({"pilot_cpu_s": 0.0}, "the 26 runs of its pilot_and_step_check_counts took no CPU time"),
    ({"cpu_s": 0.0}, "the 237 runs of its counts took no CPU time"),
    ({"runs": 0}, "hold no number of runs"),
], ids=["other_cell", "reused_pilot", "reused_runs", "no_runs"])
def test_a_report_that_measures_no_cost_of_this_cell_fails(tmp_path, change, words):
    with pytest.raises(PlanError, match=words):
        report_price(report_file(tmp_path, **change), CELL, CORNER)


def test_a_missing_report_or_a_run_summary_fails(tmp_path):
    with pytest.raises(PlanError, match="no characterisation report at .*give --cost-s-per-run or --report"):
        report_price(tmp_path / "none.json", CELL, CORNER)
    summary = tmp_path / "reports" / "summary.json"
    summary.parent.mkdir()
    summary.write_text(json.dumps({"cells": [], "total": {}}))
    with pytest.raises(PlanError, match=f"run summary; give the cell's own report, .*{CORNER}/{CELL}.json"):
        report_price(summary, CELL, CORNER)


@pytest.mark.parametrize("value", [0.0, -1.25, math.nan, math.inf])
def test_a_given_price_must_be_positive(value):
    with pytest.raises(PlanError):
        constraint_plan.given_price(value)


def test_core_and_wall_minutes():
    minutes = core_minutes(879, Price(1.25, "given"))
    assert minutes == pytest.approx(879 * 1.25 / 60)
    assert wall_minutes(minutes, 0.86) == pytest.approx(minutes / 1.72)


# the command

def test_the_command_prints_the_count_and_the_price(capsys):
    assert cli.main(["constraints", "dry-run", "--cell", CELL, "--corner", CORNER, "--cost-s-per-run", "1.25"]) == 0
    out = capsys.readouterr().out
    assert f"{CELL} at {CORNER}: 108 points, 879 runs, 8.14 a point, 0 failed" in out
    assert "18.3 core-minutes, 10.6 wall minutes on 2 cores at 86 percent core use" in out
    assert "at floor: CLK min_pulse_width rise_constraint at 516.4 ps: written 860.6 ps, the kit 852.1 ps" in out


def test_the_command_without_a_price_fails(tmp_path, capsys):
    assert cli.main(["constraints", "dry-run", "--cell", CELL, "--corner", CORNER, "--build", str(tmp_path)]) == 1
    assert f"no characterisation report at {tmp_path}/reports/{CORNER}/{CELL}.json" in capsys.readouterr().err


def test_the_command_reads_the_price_from_the_build_folder(tmp_path, capsys):
    report_file(tmp_path)
    assert cli.main(["constraints", "dry-run", "--cell", CELL, "--corner", CORNER, "--build", str(tmp_path)]) == 0
    assert "priced at 1.25 core-seconds a run (297 core-seconds over 237 runs in" in capsys.readouterr().out


def test_the_command_fails_on_a_failed_search(monkeypatch, capsys):
    monkeypatch.setattr(constraint_plan, "WIDE_STEP_S", 4 * PS)
    assert cli.main(["constraints", "dry-run", "--cell", CELL, "--corner", CORNER, "--cost-s-per-run", "1"]) == 1
    assert "failed: D setup_rising rise_constraint at 2507.4 by 2507.4 ps after 6 runs" in capsys.readouterr().out
