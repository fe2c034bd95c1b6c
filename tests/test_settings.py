"""Settings, the slowest pick, stimulus waves and table refinement, without ngspice."""

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ipora.cells import arcs, characterize
from ipora.cells.characterize import (Bench, CharacterizeError, Waves, choose_max_step, figure_moves, load_settings,
                                      measure_grid, point_tag, refine, slowest, slowest_rows, state_change_checks)
from ipora.cells.table import ARC_PCT, SharedCheck, Table, within_bound
from ipora.corners import CornerError, parse

CI = Path(__file__).resolve().parents[1] / "config" / "ci.toml"


def variant(tmp_path, old, new):
    text = CI.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# settings

def test_committed_settings_load():
    settings = load_settings(CI)
    assert settings.corners == ("ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C")
    assert settings.extra_loads_pf == (0.6, 1.0, 1.5)
    assert (settings.integration_method, settings.reltol, settings.chgtol, settings.trtol) == ("trap", 1e-4, 1e-17, 1)
    assert (settings.print_step_ps, settings.max_step_ps, settings.step_tightenings) == (1, 20, 2)
    assert (settings.pilot_settle_ns_per_pf, settings.settle_time_constants) == (60, 7)
    assert (settings.refinement_share, settings.refinement_rounds) == (0.25, 3)


def test_sweep_holds_the_ci_sample():
    ci, sweep = load_settings(CI), load_settings(CI.parent / "sweep.toml")
    assert set(sweep.cells) == set(ci.cells) | {"sg13g2_sdfbbp_1"}
    # the kit corners, then the other three supplies at which the kit ships tables
    assert sweep.corners == ci.corners + ("ff_1p65V_m40C", "tt_1p50V_25C", "ss_1p35V_125C")
    assert replace(sweep, cells=ci.cells, corners=ci.corners, budget_edges=ci.budget_edges, left_out=ci.left_out,
                   cell_corners=ci.cell_corners) == ci
    assert ci.cell_corners == (("sg13g2_dfrbpq_1", "tt_0p90V_m40C"),)
    assert sweep.left_out == ()


@pytest.mark.parametrize("entry", ["sg13g2_sdfbbp_1/ss_1p08V_125C", "sg13g2_dlhq_1/ss_1p32V_125C", "sg13g2_dlhq_1"])
def test_left_out_must_name_a_cell_and_corner_of_the_sample(tmp_path, entry):
    line = next(line for line in CI.read_text().splitlines() if line.startswith("left_out = "))
    path = variant(tmp_path, "\n" + line, f'\nleft_out = ["{entry}"]')
    with pytest.raises(CharacterizeError, match="left_out entry"):
        load_settings(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(CharacterizeError, match="missing"):
        load_settings(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new", [
    ("print_step_ps = 1", "print_step_ps = "),
    ('"ss_1p08V_125C"]', '"ss_1p08V_125C"'),
    ("refinement_rounds = 3", "refinement_rounds = 3\nrefinement_rounds = 4"),
])
def test_syntax_error_raises(tmp_path, old, new):
    with pytest.raises(CharacterizeError, match="variant.toml"):
        load_settings(variant(tmp_path, old, new))


def test_unknown_key_raises(tmp_path):
    path = variant(tmp_path, "print_step_ps = 1", "print_step_ps = 1\nprint_stop_ps = 5")
    with pytest.raises(CharacterizeError, match="unknown keys print_stop_ps"):
        load_settings(path)


def test_unknown_tolerance_raises(tmp_path):
    path = variant(tmp_path, "chgtol = 1e-17", "chgtol = 1e-17\nabstol = 1e-12")
    with pytest.raises(CharacterizeError, match="unknown keys abstol"):
        load_settings(path)


def test_missing_key_raises(tmp_path):
    path = variant(tmp_path, "settle_time_constants = 7", "")
    with pytest.raises(CharacterizeError, match="settle_time_constants is missing"):
        load_settings(path)


@pytest.mark.parametrize("old, new", [
    ("step_tightenings = 2", 'step_tightenings = "2"'),
    ("step_tightenings = 2", "step_tightenings = 2.0"),
    ("refinement_rounds = 3", "refinement_rounds = true"),
    ("print_step_ps = 1", "print_step_ps = false"),
    ('integration_method = "trap"', "integration_method = 1"),
    ('corners = ["ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C"]', 'corners = "tt_1p20V_25C"'),
])
def test_wrong_type_raises(tmp_path, old, new):
    with pytest.raises(CharacterizeError, match="wrong type"):
        load_settings(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ('corners = ["ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C"]', "corners = [25]"),
    ("extra_loads_pf = [0.6, 1.0, 1.5]", "extra_loads_pf = [0.6, true, 1.5]"),
    ('cells = ["sg13g2_dfrbpq_1",', 'cells = [2,'),
])
def test_wrong_entry_type_raises(tmp_path, old, new):
    with pytest.raises(CharacterizeError, match="variant.toml"):
        load_settings(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("print_step_ps = 1", "print_step_ps = 0"),
    ("max_step_ps = 20", "max_step_ps = -20"),
    ("max_step_ps = 20", "max_step_ps = 0.5"),
    ("pilot_settle_ns_per_pf = 60", "pilot_settle_ns_per_pf = 0"),
    ("settle_time_constants = 7", "settle_time_constants = -7"),
    ("step_tightenings = 2", "step_tightenings = -1"),
    ("refinement_rounds = 3", "refinement_rounds = -1"),
])
def test_negative_count_raises(tmp_path, old, new):
    with pytest.raises(CharacterizeError, match="variant.toml"):
        load_settings(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("reltol = 1e-4", "reltol = -3e-5"),
    ("reltol = 1e-4", "reltol = 1"),
    ("reltol = 1e-4", "reltol = nan"),
    ("chgtol = 1e-17", "chgtol = -1e-17"),
    ("trtol = 1", "trtol = -1"),
    ('integration_method = "trap"', 'integration_method = "euler"'),
    ("refinement_share = 0.25", "refinement_share = 0"),
    ("refinement_share = 0.25", "refinement_share = 1.5"),
])
def test_bad_step_control_names_its_key(tmp_path, old, new):
    key = old.split(" = ")[0]
    with pytest.raises(CharacterizeError, match=f"variant.toml: {key} "):
        load_settings(variant(tmp_path, old, new))


def test_largest_step_may_equal_the_print_step(tmp_path):
    assert load_settings(variant(tmp_path, "max_step_ps = 20", "max_step_ps = 1")).max_step_ps == 1


@pytest.mark.parametrize("name", ["tt_1p2V_25C", "nokit_1p20V_25C"])
def test_bad_corner_raises(tmp_path, name):
    path = variant(tmp_path, '"tt_1p20V_25C"', f'"{name}"')
    with pytest.raises(CornerError, match=name):
        load_settings(path)


# slowest pick

@pytest.mark.parametrize("delays, state", [
    ({"c0d0": 0.21, "c1d1": 0.25}, "c1d1"),
    ({"c1d1": 0.25, "c0d0": 0.21}, "c1d1"),
    ({"c0d0": 0.25, "c0d1": 0.25, "c1d0": 0.2}, "c0d0"),
    ({"c1d0": 0.2, "c0d1": 0.25, "c0d0": 0.25}, "c0d1"),
])
def test_slowest_state(delays, state):
    assert slowest(delays) == state


@pytest.mark.parametrize("delays", [{}, {"c0d0": 0.2, "c1d1": math.nan}, {"c0d0": math.inf}])
def test_slowest_without_finite_delays_raises(delays):
    with pytest.raises(CharacterizeError):
        slowest(delays)


Q, QN = ("Q", "RESET_B", "clear"), ("Q_N", "RESET_B", "preset")
STATE_ROWS = [
    {Q + ("cell_fall",): 0.30, Q + ("fall_transition",): 0.10,
     QN + ("cell_rise",): 0.20, QN + ("rise_transition",): 0.50},
    {Q + ("cell_fall",): 0.25, Q + ("fall_transition",): 0.40,
     QN + ("cell_rise",): 0.35, QN + ("rise_transition",): 0.02},
]


def test_each_table_takes_own_worst():
    assert slowest_rows(STATE_ROWS) == {
        Q + ("cell_fall",): 0.30, Q + ("fall_transition",): 0.40,
        QN + ("cell_rise",): 0.35, QN + ("rise_transition",): 0.50,
    }


def test_state_rows_with_other_tables_raise():
    rows = [STATE_ROWS[0], {key: value for key, value in STATE_ROWS[1].items() if key[0] == "Q"}]
    with pytest.raises(CharacterizeError, match="different tables"):
        slowest_rows(rows)


# stimulus

def test_edge_keeping_level_raises():
    waves = Waves(1.2)
    waves.start("CLK", 0)
    with pytest.raises(CharacterizeError, match="level"):
        waves.edge("CLK", 1e-9, 0, 20e-12)


@pytest.mark.parametrize("t", [1.0e-9, 0.5e-9, 1.01e-9])
def test_edge_out_of_order_raises(t):
    waves = Waves(1.2)
    waves.start("CLK", 0)
    waves.edge("CLK", 1.0e-9, 1, 20e-12)
    with pytest.raises(CharacterizeError, match="follow"):
        waves.edge("CLK", t, 0, 20e-12)


def test_sources():
    waves = Waves(1.2)
    waves.start("RESET_B", 0)
    waves.start("CLK", 1)
    waves.edge("RESET_B", 0.1e-9, 1, 25e-12)
    waves.edge("CLK", 1e-9, 0, 50e-12)
    waves.edge("CLK", 2e-9, 1, 50e-12)
    assert waves.sources().splitlines() == [
        "vreset_b reset_b 0 pwl(0.000000e+00 0 1.000000e-10 0 1.250000e-10 1.2)",
        "vclk clk 0 pwl(0.000000e+00 1.2 1.000000e-09 1.2 1.050000e-09 0"
        " 2.000000e-09 0 2.050000e-09 1.2)",
    ]
    assert waves.level("CLK") == 1.2


# refinement

KEY = ("Q", "CLK", "rising_edge", "cell_rise")
LOADS = (0.005, 0.05, 0.3)


class FakeArc:
    def __init__(self, function, state=None):
        self.function = function
        self.state = state
        self.calls = 0
        self.slowest_state = {}

    def measure(self, points):
        self.calls += 1
        if self.state is not None:
            for point in points:
                self.slowest_state[point] = {KEY: self.state(*point)}
        return [{KEY: self.function(s, l)} for s, l in points]


def bent(s, l):
    return 0.1 + 0.5 * math.sqrt(s) + 2 * l


def flat(s, l):
    return 0.1 + 0.3 * s + 2 * l + 0.5 * s * l


def test_refined_table_meets_bound():
    arc = FakeArc(bent)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    log = refine(arc, grid, 0.25, rounds=3)
    assert log[0]["missed"] and not log[-1]["missed"]
    assert len(grid.index_1) > 3

    table = grid.tables()[KEY]
    middles_1 = [(a + b) / 2 for a, b in zip(grid.index_1, grid.index_1[1:])]
    middles_2 = [(a + b) / 2 for a, b in zip(grid.index_2, grid.index_2[1:])]
    points = ([(s, l) for s in middles_1 for l in grid.index_2]
              + [(s, l) for s in grid.index_1 for l in middles_2]
              + [(s, l) for s in middles_1 for l in middles_2])
    for s, l in points:
        assert within_bound(table.lookup(s, l), bent(s, l)), (s, l)


def test_bilinear_function_needs_one_round():
    arc = FakeArc(flat)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    log = refine(arc, grid, 0.25, rounds=3)
    assert [(entry["round"], entry["missed"]) for entry in log] == [(1, [])]
    assert (grid.index_1, grid.index_2) == ([0.02, 0.5, 2.0], list(LOADS))
    assert arc.calls == 1


def test_no_rounds_reports_misses():
    arc = FakeArc(bent)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    log = refine(arc, grid, 0.25, rounds=0)
    assert len(log) == 1 and log[0]["final"]
    assert grid.index_1 == [0.02, 0.5, 2.0]

    missed = log[0]["missed"]
    assert missed
    for miss in missed:
        assert miss["table"] == "Q/CLK/rising_edge/cell_rise"
        assert miss["ngspice_ns"] == bent(miss["slew_ns"], miss["load_pf"])
        assert not within_bound(miss["table_ns"], miss["ngspice_ns"])


def off_by(base, index_1, index_2, point, factor):
    """base, except at point, where it lies factor times the allowed error above the table of base."""
    table = Table(index_1, index_2, np.array([[base(s, l) for l in index_2] for s in index_1]))
    target = table.lookup(*point) / (1 - factor * ARC_PCT / 100)
    assert target * ARC_PCT / 100 > 2e-3
    return lambda s, l: target if (s, l) == point else base(s, l)


def curved(s, l):
    return flat(s, l) + 0.03 * s * s


def late_state(s, l):
    return int(s > 1.0 and l > 0.1)


# The curved table selects the slew midpoint (1.25, 0.05) by its bend and stays within the bound
# there; the flat one selects only the centre of the cell where the slowest state changes.
@pytest.mark.parametrize("base, state, point", [
    (curved, None, (1.25, 0.05)),
    (flat, late_state, (1.25, 0.175)),
])
@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_check_just_past_the_bound_joins_the_index(base, state, point, factor):
    index_1 = (0.02, 0.5, 2.0)
    arc = FakeArc(off_by(base, index_1, LOADS, point, factor), state)
    grid = measure_grid(arc, index_1, LOADS)
    corners = [grid.values[(s, l)][KEY] for s in (0.5, 2.0) for l in (0.05, 0.3)]
    assert len(set(corners)) == 4

    log = refine(arc, grid, 0.25, rounds=1)
    assert list(point) in [entry[:2] for entry in log[0]["points"]]
    missed = [(miss["slew_ns"], miss["load_pf"]) for miss in log[0]["missed"]]
    if factor > 1:
        assert missed == [point]
        assert point[0] in grid.index_1 and point[1] in grid.index_2
    else:
        assert missed == [] and len(log) == 1
        assert (grid.index_1, grid.index_2) == (list(index_1), list(LOADS))


def test_state_change_checks_the_cell_centre():
    arc = FakeArc(flat, late_state)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    assert state_change_checks(grid, arc.slowest_state) == [
        SharedCheck((1.25, 0.175), 1.25, 0.175, frozenset({KEY}), math.inf)]


@pytest.mark.parametrize("state", [0, 1])
def test_same_state_everywhere_checks_nothing(state):
    arc = FakeArc(flat, lambda s, l: state)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    assert state_change_checks(grid, arc.slowest_state) == []


# step check

DELAY, TRANSITION = KEY, KEY[:3] + ("rise_transition",)
FAST, SLOW = (0.0186, 0.001), (2.5074, 1.5)


def figure(key, point):
    return f"{'/'.join(key)} at {point_tag(*point)}"


@pytest.mark.parametrize("key", [DELAY, TRANSITION])
@pytest.mark.parametrize("move_pct, passed", [(0.199, True), (0.201, False), (-0.201, False)])
def test_step_move_limit(key, move_pct, passed):
    found = figure_moves([FAST], [{key: 0.25}], [{key: 0.25 * (1 + move_pct / 100)}])
    assert found["passed"] is passed
    assert found["worst_move_pct"] == pytest.approx(abs(move_pct))
    assert found["worst_figure"] == figure(key, FAST)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_move_in_either_order(order):
    base = [{DELAY: 0.02, TRANSITION: 0.01}, {DELAY: 0.9, TRANSITION: 1.6}]
    other = [{DELAY: 0.02 * 1.001, TRANSITION: 0.01 * 1.0005}, {DELAY: 0.9 * 1.0015, TRANSITION: 1.6 * 0.997}]
    points = [FAST, SLOW][::order]
    base, other = ([{key: row[key] for key in list(row)[::order]} for row in rows[::order]] for rows in (base, other))
    found = figure_moves(points, base, other)
    assert found["worst_figure"] == figure(TRANSITION, SLOW)
    assert found["worst_move_pct"] == pytest.approx(0.3)
    assert not found["passed"] and len(found["moves_pct"]) == 4


@pytest.mark.parametrize("lost_from", ["variant", "base"])
def test_figure_lost_by_one_run_fails(lost_from):
    full, short = {DELAY: 0.2, TRANSITION: 0.1}, {DELAY: 0.2}
    base, other = (full, short) if lost_from == "variant" else (short, full)
    with pytest.raises(CharacterizeError, match="lacks Q/CLK/rising_edge/rise_transition in one run"):
        figure_moves([FAST], [base], [other])


def test_rows_and_points_must_agree():
    row = {DELAY: 0.2}
    with pytest.raises(CharacterizeError, match="2 points but 1 and 2 rows"):
        figure_moves([FAST, SLOW], [row], [row, row])


# largest step and reltol from step checks, without ngspice

ARC_NAMES = ("CLK-rising_edge", "RESET_B-clear")
MOVED = figure(TRANSITION, FAST)


@pytest.fixture
def step_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(arcs, "cell_arcs", lambda cell: [SimpleNamespace(name=name) for name in ARC_NAMES])
    cell = SimpleNamespace(name="sg13g2_dfrbpq_1")
    return Bench(cell, parse("ff_1p32V_m40C"), None, load_settings(CI), None, tmp_path)


def fake_step_checks(monkeypatch, half_step_passes, reltol_passes) -> list:
    """Step checks whose variants pass as the two functions of the bench say; returns the tries."""
    tried = []

    def check(arc, bench):
        tried.append((arc.name, bench.step_ps, bench.reltol_scale))
        found = {name: {"passed": passes(bench), "worst_move_pct": 0.1 if passes(bench) else 0.3,
                        "worst_figure": MOVED}
                 for name, passes in (("half_step", half_step_passes), ("reltol_tenth", reltol_passes))}
        return {"passed": all(f["passed"] for f in found.values()), **found}

    monkeypatch.setattr(characterize, "step_check", check)
    return tried


def test_failed_halving_halves_the_step(step_bench, monkeypatch):
    tried = fake_step_checks(monkeypatch, lambda bench: bench.step_ps <= 10, lambda bench: True)
    found = choose_max_step(step_bench)
    assert (step_bench.step_ps, step_bench.reltol_scale) == (10, 1)
    assert (found["max_step_ps"], found["reltol"]) == (10, 1e-4)
    assert [step for _, step, _ in tried] == [20, 20, 10, 10]


def test_failed_tightening_divides_reltol(step_bench, monkeypatch):
    tried = fake_step_checks(monkeypatch, lambda bench: True, lambda bench: bench.reltol_scale < 1)
    found = choose_max_step(step_bench)
    assert step_bench.step_ps == 20
    assert step_bench.reltol_scale == pytest.approx(1 / math.sqrt(10))
    assert found["reltol"] == pytest.approx(1e-4 / math.sqrt(10))
    assert f"reltol={found['reltol']:.6g} " in step_bench.options
    assert len(tried) == 4


def test_step_check_failing_after_the_tightenings_raises(step_bench, monkeypatch):
    tried = fake_step_checks(monkeypatch, lambda bench: False, lambda bench: True)
    with pytest.raises(CharacterizeError, match=re.escape(f"half_step moves {MOVED} of CLK-rising_edge by 0.300")):
        choose_max_step(step_bench)
    assert [step for _, step, _ in tried] == [20, 20, 10, 10, 5, 5]
    assert {scale for _, _, scale in tried} == {1}


# corners that only some cells run at

def with_cell_corners(tmp_path, table):
    line = next(line for line in CI.read_text().splitlines() if line.startswith("cell_corners = "))
    return variant(tmp_path, line, f"cell_corners = {table}")


def test_cell_corners_join_the_tasks_after_every_cell_at_every_corner(tmp_path):
    settings = load_settings(with_cell_corners(tmp_path, '{sg13g2_dfrbpq_1 = ["tt_0p90V_m40C"]}'))
    tasks = settings.tasks()
    assert tasks[-1] == ("tt_0p90V_m40C", "sg13g2_dfrbpq_1")
    assert len(tasks) == len(settings.corners) * len(settings.cells) + 1


@pytest.mark.parametrize("section, kit_corner", [("tt", ("1p20", "25")), ("ss", ("1p08", "125")), ("ff", None)])
def test_each_section_holds_its_corners_beside_the_kit_corner(section, kit_corner):
    settings = load_settings(CI.parent / f"sweep_{section}.toml")
    assert sorted(settings.corners) == sorted(f"{section}_{v}V_{t}C" for v in ("1p20", "1p08", "0p90")
                                              for t in ("m40", "25", "125") if (v, t) != kit_corner)
    # the sections differ from the kit corners' settings only in their corners and budget
    sweep = load_settings(CI.parent / "sweep.toml")
    assert replace(settings, corners=sweep.corners, budget_edges=sweep.budget_edges) == sweep


@pytest.mark.parametrize("table, words", [('{sg13g2_sdfbbp_1 = ["tt_0p90V_m40C"]}', "not a cell of the sample"),
                                          ('{sg13g2_dfrbpq_1 = ["tt_1p20V_25C"]}', "twice"),
                                          ('{sg13g2_dfrbpq_1 = ["tt_0p90V_m40C", "tt_0p90V_m40C"]}', "twice"),
                                          ('{sg13g2_dfrbpq_1 = "tt_0p90V_m40C"}', "with a list"),
                                          ('{sg13g2_dfrbpq_1 = [1]}', "not a corner name")])
def test_bad_cell_corners_fail(tmp_path, table, words):
    with pytest.raises(CharacterizeError, match=words):
        load_settings(with_cell_corners(tmp_path, table))


def test_a_garbled_cell_corner_fails(tmp_path):
    with pytest.raises(CornerError):
        load_settings(with_cell_corners(tmp_path, '{sg13g2_dfrbpq_1 = ["tt_0p9V_m40C"]}'))
