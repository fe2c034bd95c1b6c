# Characterization: settings, the slowest state, stimulus, refinement, step control, screening and ngspice runs

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ipora.cells import arcs, characterize
from ipora.cells.characterize import (ArcRun, Bench, CharacterizeError, Waves, choose_max_step, equivalent_states,
                                      figure_moves, load_settings, measure_grid, point_tag, refine, same_delay, slowest,
                                      slowest_and_fastest, slowest_rows, state_change_checks, time_constant_per_pf)
from ipora.cells.table import ARC_PCT, SharedCheck, Table, within_bound
from ipora.corners import CornerError, parse
from ipora.run import spice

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
                   cell_corners=ci.cell_corners, driver_models=ci.driver_models,
                   driver_models_left_out=ci.driver_models_left_out, constraint_cells=ci.constraint_cells,
                   constraint_corners=ci.constraint_corners, constraint_budget_runs=ci.constraint_budget_runs,
                   constraint_groups=ci.constraint_groups) == ci
    # CI measures the constraints of one cell at tt, the sweep every cell's at its six corners
    assert (ci.constraint_cells, ci.constraint_corners) == (("sg13g2_dfrbpq_1",), ("tt_1p20V_25C",))
    assert (sweep.constraint_cells, sweep.constraint_corners) == (sweep.cells, sweep.corners)
    # CI narrowed to setup and hold for its time budget
    assert ci.constraint_groups == ("setup", "hold")
    # every output of the five cells, those of the CI sample among them
    assert set(sweep.driver_models) == set(ci.driver_models) | {"sg13g2_sdfbbp_1/Q", "sg13g2_sdfbbp_1/Q_N",
                                                                "sg13g2_dlhq_1/Q/D", "sg13g2_slgcp_1/GCLK"}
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
    corners = '"ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C"'
    path = variant(tmp_path, corners, corners.replace("tt_1p20V_25C", name))
    with pytest.raises(CornerError, match=name):
        load_settings(path)


# settings of the driver models

def test_committed_driver_models():
    settings = load_settings(CI)
    assert settings.driver_models == ("sg13g2_dfrbpq_1/Q", "sg13g2_dfrbp_2/Q", "sg13g2_dfrbp_2/Q_N",
                                      "sg13g2_dlhq_1/Q/GATE")
    assert settings.driver_models_left_out == ()


@pytest.mark.parametrize("old, new, message", [
    ('"sg13g2_dlhq_1/Q/GATE"]', '"nokit_dff/Q"]', "driver_models entry 'nokit_dff/Q' is not CELL/PIN"),
    ('"sg13g2_dlhq_1/Q/GATE"]', '"sg13g2_dfrbp_2"]', "driver_models entry 'sg13g2_dfrbp_2' is not CELL/PIN"),
    ('"sg13g2_dlhq_1/Q/GATE"]', '"sg13g2_dfrbp_2/Q N"]', "is not CELL/PIN"),
    ('"sg13g2_dlhq_1/Q/GATE"]', '"sg13g2_dfrbp_2/Q"]', "driver_models lists sg13g2_dfrbp_2/Q twice"),
    ('"sg13g2_dlhq_1/Q/GATE"]', '3]', "driver_models holds 3, of the wrong type"),
    ("driver_models_left_out = []", 'driver_models_left_out = ["sg13g2_dlhq_1/Q"]', "is not in driver_models"),
    ('"sg13g2_dlhq_1/Q/GATE"]', '"sg13g2_dlhq_1/Q/GATE", "sg13g2_dlhq_1/Q"]', "beside models of its arcs"),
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


@pytest.mark.parametrize("model, parts", [
    ("sg13g2_dfrbp_2/Q_N", ("sg13g2_dfrbp_2", "Q_N", None)),
    ("sg13g2_slgcp_1/GCLK", ("sg13g2_slgcp_1", "GCLK", None)),
    ("sg13g2_dlhq_1/Q/GATE", ("sg13g2_dlhq_1", "Q", "GATE")),
    ("sg13g2_dlhq_1/Q/D", ("sg13g2_dlhq_1", "Q", "D")),
])
def test_model_parts(model, parts):
    assert characterize.model_parts(model) == parts


@pytest.mark.parametrize("model", ["sg13g2_dlhq_1", "sg13g2_dlhq_1/Q/GATE/D", "sg13g2_dlhq_1//GATE", "/Q",
                                   "sg13g2_dlhq_1/Q/", ""])
def test_model_of_another_form_fails(model):
    with pytest.raises(CharacterizeError, match=re.escape(f"driver model {model!r} is not CELL/PIN or CELL/PIN/RELATED")):
        characterize.model_parts(model)


def test_model_on_a_named_arc_loads(tmp_path):
    settings = load_settings(variant(tmp_path, '"sg13g2_dlhq_1/Q/GATE"]', '"sg13g2_dlhq_1/Q/GATE", "sg13g2_slgcp_1/GCLK/CLK"]'))
    assert settings.driver_models[-1] == "sg13g2_slgcp_1/GCLK/CLK"
    assert characterize.model_parts(settings.driver_models[-1]) == ("sg13g2_slgcp_1", "GCLK", "CLK")


@pytest.mark.parametrize("entry", ["sg13g2_slgcp_1/GCLK/CLK/GATE", "sg13g2_slgcp_1/GCLK/", "sg13g2_slgcp_1//CLK",
                                   "sg13g2_slgcp_1/GCLK/C K"])
def test_model_of_four_parts_or_an_empty_part_fails(tmp_path, entry):
    path = variant(tmp_path, '"sg13g2_dlhq_1/Q/GATE"]', f'"sg13g2_dlhq_1/Q/GATE", "{entry}"]')
    with pytest.raises(CharacterizeError, match=re.escape(f"driver_models entry {entry!r} is not CELL/PIN or CELL/PIN/")):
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
    # the sections differ from the kit corners' settings only in their corners and budget, and
    # measure no constraint
    sweep = load_settings(CI.parent / "sweep.toml")
    # the sections run no driver bench, so no model is left out of one
    assert settings.driver_models_left_out == ()
    assert settings.constraint_cells == settings.constraint_corners == ()
    assert replace(settings, corners=sweep.corners, budget_edges=sweep.budget_edges,
                   driver_models_left_out=sweep.driver_models_left_out, constraint_cells=sweep.constraint_cells,
                   constraint_corners=sweep.constraint_corners,
                   constraint_budget_runs=sweep.constraint_budget_runs,
                   constraint_groups=sweep.constraint_groups) == sweep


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


# screening of clear and preset side states

def view(kit_facts, cell):
    return characterize.cell_view(kit_facts["paths"], kit_facts["cdl"], kit_facts["sizes"], cell)


def fake_rows(arc, delays):
    """One row per (corner, state), as measure_states returns them, from per-state delays."""
    def rows(points, states):
        out = []
        for n, _ in enumerate(points):
            for state in states:
                value = delays[arc.tag(state)][n]
                out.append({("Q", arc.related, "t", "cell_fall"): value,
                            ("Q", arc.related, "t", "fall_transition"): 0.01})
        return out
    return rows


@pytest.mark.parametrize("control", ["RESET_B", "SET_B"])
@pytest.mark.parametrize("reverse", [False, True])
def test_screening_keeps_the_slowest_states(kit_facts, control, reverse):
    arc = arcs.flop_async_arc(view(kit_facts, "sg13g2_sdfbbp_1"), control)
    if reverse:
        arc.states = arc.states[::-1]
    tags = [arc.tag(s) for s in arc.states]
    delays = {tag: [0.200, 0.300] for tag in tags}
    slow_first, slow_second = "clk0d1scd0sce0", "clk1d0scd1sce1"
    delays[slow_first] = [0.210, 0.300]
    delays[slow_second] = [0.200, 0.320]
    run = ArcRun(None, arc)
    run.measure_states = fake_rows(arc, delays)
    report = run.screen([(0.0186, 0.001), (2.5074, 1.5)])
    assert sorted(arc.tag(s) for s in run.chosen) == sorted([slow_first, slow_second])
    assert len(report["equivalent"]) == 1 and len(report["equivalent"][0]) == 14


def test_equal_states_keep_the_first_listed(kit_facts):
    arc = arcs.flop_async_arc(view(kit_facts, "sg13g2_sdfbbp_1"), "RESET_B")
    delays = {arc.tag(s): [0.2, 0.3] for s in arc.states}
    run = ArcRun(None, arc)
    run.measure_states = fake_rows(arc, delays)
    run.screen([(0.0186, 0.001), (2.5074, 1.5)])
    assert run.chosen == arc.states[:1]


@pytest.mark.parametrize("a, b, same", [
    (0.2000, 0.20004, True),          # 0.04 ps apart, under 0.05 ps
    (0.2000, 0.20006, False),         # 0.06 ps apart
    (3.0000, 3.0006, True),           # 0.02 percent
    (3.0000, 3.0007, False),          # just past 0.02 percent
])
def test_screening_resolution(a, b, same):
    assert same_delay(a, b) is same
    assert same_delay(b, a) is same


def test_equivalent_states_group_in_order():
    key = ("Q", "CLK", "t", "cell_rise")
    rows = [[{key: v}] for v in (0.3, 0.2, 0.30001, 0.2)]
    assert equivalent_states(rows) == [[0, 2], [1, 3]]
    assert equivalent_states(rows[::-1]) == [[0, 2], [1, 3]]


# settling window from the pilot, and the step control of the decks

def test_time_constant_of_a_single_pole():
    # 20 to 80 percent of a single RC pole lasts RC ln 4; 2 kohm and 1.5 pF give 3 ns
    transition = 3.0 * math.log(4)
    header = type("H", (), {"thresholds": {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80}})
    assert time_constant_per_pf(transition, 1.5, header) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(characterize.CharacterizeError):
        time_constant_per_pf(0.0, 1.5, header)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_and_fastest_transition(order):
    values = {"Q/rise_transition": 3.0, "Q_N/fall_transition": 2.0, "Q/fall_transition": 2.5}
    picked = slowest_and_fastest(dict(list(values.items())[::order]))
    assert picked == ("Q/rise_transition", "Q_N/fall_transition")
    with pytest.raises(characterize.CharacterizeError):
        slowest_and_fastest({})


def test_step_is_fixed_and_settle_follows_the_time_constants(make_bench):
    bench = make_bench()
    settings = bench.settings
    assert bench.step_ps == settings.max_step_ps
    assert bench.settle_ns_per_pf == settings.pilot_settle_ns_per_pf
    bench.slow_tau_ns_per_pf, bench.fast_tau_ns_per_pf = 2.0, 1.0
    assert bench.step_ps == settings.max_step_ps
    assert bench.settle_ns_per_pf == pytest.approx(settings.settle_time_constants * 2.0)
    assert bench.settle(0.0186, 1.0) == pytest.approx(0.0186e-9 / 0.6 + 1e-9 + 14e-9)
    bench.max_step_ps = 5.0
    assert bench.step_ps == 5.0


# the print step never exceeds the largest step, in the first deck or in the finer one
@pytest.mark.parametrize("step_scale, reltol_scale, reltol, tran, finer_tran", [
    (1.0, 1.0, "0.0001", ("1p", "20p"), ("1p", "18p")),
    (0.5, 0.1, "1e-05", ("1p", "10p"), ("1p", "9p")),
    (0.025, 1.0, "0.0001", ("0.5p", "0.5p"), ("0.45p", "0.45p")),
])
def test_deck_takes_the_step_control(make_bench, step_scale, reltol_scale, reltol, tran, finer_tran):
    bench = make_bench(step_scale=step_scale, reltol_scale=reltol_scale)
    arc = arcs.cell_arcs(bench.cell)[0]
    job, _ = bench.sequence_job(arc.sequence(arc.states[0]), 0.0186, 0.001, "deck")
    assert f".option method=trap reltol={reltol} chgtol=1e-17 trtol=1 autostop" in job.deck.splitlines()
    for deck, (print_step, max_step) in ((job.deck, tran), (job.finer.deck, finer_tran)):
        (line,) = [line for line in deck.splitlines() if line.startswith(".tran ")]
        words = line.split()
        assert (words[1], words[3], words[4]) == (print_step, "0", max_step)


def test_extra_settling_follows_every_measured_edge(make_bench):
    bench = make_bench()
    arc = arcs.cell_arcs(bench.cell)[0]
    seq = arc.sequence(arc.states[0])
    _, plain, stop = bench.timeline(seq, 0.0576, 0.1)
    _, later, stop_later = bench.timeline(seq, 0.0576, 0.1, 3e-9)
    measured_before = 0
    for (step, t), (_, t_later) in zip(plain, later):
        assert t_later == pytest.approx(t + 3e-9 * measured_before)
        measured_before += bool(step.measured)
    assert measured_before >= 2
    assert stop_later == pytest.approx(stop + 3e-9 * measured_before)
    for bad in (-1e-12, float("nan")):
        with pytest.raises(characterize.CharacterizeError, match="extra settling time"):
            bench.timeline(seq, 0.0576, 0.1, bad)


# measurements that run ngspice on the kit netlists

def arc_named(bench, name):
    return next(arc for arc in arcs.cell_arcs(bench.cell) if arc.name == name)


@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"])
def test_step_check_at_the_fast_corner(make_bench, cell):
    # at ff the first try may fail and tighten reltol; the last try must pass every arc
    bench = make_bench(cell, "ff_1p32V_m40C")
    characterize.size_settle(bench)
    found = characterize.choose_max_step(bench)
    last = found["tries"][-1]
    for check in last["arcs"].values():
        assert check["passed"], check
        assert check["points"] == [(0.0186, 0.001), (2.5074, 1.5)]
    assert found["max_step_ps"] == bench.step_ps and found["reltol"] <= bench.settings.reltol


def test_capacitance_step_check_at_the_fast_corner(make_bench):
    bench = make_bench(corner="ff_1p32V_m40C")
    values, check = characterize.checked_capacitance(bench, "CLK")
    assert check["passed"], check
    assert 0.5e-3 < values["capacitance"] < 10e-3


@pytest.mark.parametrize("cell, pin", [
    ("sg13g2_dfrbpq_1", "CLK"), ("sg13g2_dfrbpq_1", "D"), ("sg13g2_dfrbpq_1", "RESET_B"),
    ("sg13g2_sdfbbp_1", "SET_B"), ("sg13g2_sdfbbp_1", "SCE"), ("sg13g2_dlhq_1", "GATE"),
    ("sg13g2_slgcp_1", "CLK"), ("sg13g2_slgcp_1", "GATE"),
])
def test_capacitance_against_another_edge_rate(make_bench, cell, pin):
    bench = make_bench(cell)
    usual = characterize.capacitance(bench, pin)
    slow = characterize.capacitance(bench, pin, slew_ns=0.6408)
    assert usual["capacitance"] == pytest.approx(slow["capacitance"], rel=0.15)
    assert 0.5e-3 < usual["capacitance"] < 10e-3


def test_capacitance_sees_a_known_capacitor(make_bench):
    bench = make_bench()
    plain = characterize.capacitance(bench, "D")
    bench.cell.subckt = bench.cell.subckt.replace(".ends", "cextra D VSS 2f\n.ends", 1)
    loaded = characterize.capacitance(bench, "D")
    for key in ("rise_capacitance", "fall_capacitance"):
        assert loaded[key] - plain[key] == pytest.approx(2e-3, rel=0.01)


def test_clock_edges_rise_then_fall(make_bench):
    bench = make_bench("sg13g2_dfrbp_2")
    row = characterize.ArcRun(bench, arc_named(bench, "CLK-rising_edge")).measure([(0.0966, 0.0234)])[0]
    assert set(row) == {
        ("Q", "CLK", "rising_edge", "cell_rise"), ("Q", "CLK", "rising_edge", "rise_transition"),
        ("Q", "CLK", "rising_edge", "cell_fall"), ("Q", "CLK", "rising_edge", "fall_transition"),
        ("Q_N", "CLK", "rising_edge", "cell_rise"), ("Q_N", "CLK", "rising_edge", "rise_transition"),
        ("Q_N", "CLK", "rising_edge", "cell_fall"), ("Q_N", "CLK", "rising_edge", "fall_transition"),
    }
    assert all(0.005 < value < 1.0 for value in row.values())


def test_reset_clears_q_and_presets_q_n(make_bench):
    bench = make_bench("sg13g2_dfrbp_2")
    arc = arc_named(bench, "RESET_B-clear")
    row = characterize.ArcRun(bench, arc).measure_states([(0.0966, 0.0234)], [{"CLK": 0, "D": 0}])[0]
    assert set(row) == {
        ("Q", "RESET_B", "clear", "cell_fall"), ("Q", "RESET_B", "clear", "fall_transition"),
        ("Q_N", "RESET_B", "preset", "cell_rise"), ("Q_N", "RESET_B", "preset", "rise_transition"),
    }


def test_unsettled_output_fails(make_bench):
    bench = make_bench()
    bench.slow_tau_ns_per_pf, bench.fast_tau_ns_per_pf = 0.0, 1.0
    with pytest.raises(spice.SpiceError, match="not settled|failed"):
        characterize.ArcRun(bench, arc_named(bench, "CLK-rising_edge")).measure([(2.5074, 1.5)])


def test_ngspice_error_names_the_run_folder(make_bench):
    bench = make_bench()
    arc = arc_named(bench, "CLK-rising_edge")
    job, _ = bench.sequence_job(arc.sequence(arc.states[0]), 0.0186, 0.001, "broken")
    job.deck = job.deck.replace("sg13g2_dfrbpq_1\n", "nokit_cell\n")
    with pytest.raises(spice.SpiceError, match=str(job.folder)):
        bench.run([job], 2)


def test_budget_is_counted_in_edges(make_bench):
    bench = make_bench()
    budget = bench.settings.budget_edges
    bench.ledger["edges"] = budget - 2
    arc = arc_named(bench, "CLK-rising_edge")
    job, _ = bench.sequence_job(arc.sequence(arc.states[0]), 0.0186, 0.001, "budget")
    with pytest.raises(characterize.CharacterizeError, match=f"reach {budget + 1} edges, past the budget"):
        bench.run([job], 3)
    bench.run([job], 2)
    assert bench.ledger["edges"] == budget


def test_scan_flop_side_states_agree_once_the_data_has_settled(make_bench):
    # At 0.3 ns of set-up gap the scan-data state pushed Q_N rise out by 85 ps here
    bench = make_bench("sg13g2_sdfbbp_1", "ss_1p08V_125C")
    run = characterize.ArcRun(bench, arc_named(bench, "CLK-rising_edge"))
    rows = run.measure_states([(0.0186, 0.039)], run.arc.states)
    key = ("Q_N", "CLK", "rising_edge", "cell_rise")
    delays = [row[key] for row in rows]
    assert len(delays) == 4
    assert max(delays) - min(delays) <= 0.002 * min(delays), [f"{d * 1e3:.1f} ps" for d in delays]


# the constraint keys

CONSTRAINT_LINES = ('constraint_cells = ["sg13g2_dfrbpq_1"]\nconstraint_corners = ["tt_1p20V_25C"]\n'
                    'constraint_budget_runs = 6000')


@pytest.mark.parametrize("lines, words", [
    ('constraint_cells = ["sg13g2_sdfbbp_1"]\nconstraint_corners = ["tt_1p20V_25C"]\nconstraint_budget_runs = 1',
     "not one of the sample's"),
    ('constraint_cells = ["sg13g2_dfrbpq_1"]\nconstraint_corners = ["tt_1p50V_25C"]\nconstraint_budget_runs = 1',
     "not one of the sample's"),
    ('constraint_cells = ["sg13g2_dfrbpq_1", "sg13g2_dfrbpq_1"]\nconstraint_corners = ["tt_1p20V_25C"]\n'
     'constraint_budget_runs = 1', "twice"),
    ('constraint_cells = ["sg13g2_dfrbpq_1"]\nconstraint_corners = []\nconstraint_budget_runs = 1', "both"),
    ('constraint_cells = ["sg13g2_dfrbpq_1"]\nconstraint_corners = ["tt_1p20V_25C"]\nconstraint_budget_runs = 0',
     "at least 1"),
    ('constraint_cells = []\nconstraint_corners = []\nconstraint_budget_runs = -1', "negative"),
    ('constraint_cells = ["sg13g2_dfrbpq_1"]\nconstraint_corners = ["tt_1p20V_25C"]\nconstraint_budget_runs = 1.5',
     "wrong type")])
def test_bad_constraint_keys_fail(tmp_path, lines, words):
    with pytest.raises(CharacterizeError, match=words):
        load_settings(variant(tmp_path, CONSTRAINT_LINES, lines))


def test_a_cell_corner_may_measure_constraints(tmp_path):
    path = variant(tmp_path, CONSTRAINT_LINES, 'constraint_cells = ["sg13g2_dfrbpq_1"]\n'
                   'constraint_corners = ["tt_0p90V_m40C"]\nconstraint_budget_runs = 1')
    settings = load_settings(path)
    assert settings.measures_constraints("sg13g2_dfrbpq_1", "tt_0p90V_m40C")
    assert not settings.measures_constraints("sg13g2_dfrbpq_1", "tt_1p20V_25C")
    assert not settings.measures_constraints("sg13g2_dfrbp_2", "tt_0p90V_m40C")


def test_settings_without_constraint_keys_measure_none(tmp_path):
    settings = load_settings(variant(tmp_path, CONSTRAINT_LINES, ""))
    assert (settings.constraint_cells, settings.constraint_corners, settings.constraint_budget_runs) == ((), (), 0)


@pytest.mark.parametrize("groups, words", [('["setup", "skew"]', "not one of"), ("[]", "at least one"),
                                           ('["setup", "setup"]', "each group once")])
def test_bad_constraint_groups_fail(tmp_path, groups, words):
    with pytest.raises(CharacterizeError, match=words):
        load_settings(variant(tmp_path, 'constraint_groups = ["setup", "hold"]', f"constraint_groups = {groups}"))


def test_constraint_groups_default_to_every_group():
    assert load_settings(CI.parent / "sweep.toml").constraint_groups == (
        "setup", "hold", "recovery", "removal", "min_pulse_width")
