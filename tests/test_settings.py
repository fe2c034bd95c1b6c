"""Settings, the slowest pick, stimulus waves and table refinement, without ngspice."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from ipora.characterize import (
    CharacterizeError, Waves, load_settings, measure_grid, refine, slowest, slowest_rows,
)
from ipora.corners import CornerError
from ipora.table import within_bound

CI = Path(__file__).resolve().parents[1] / "config" / "ci.toml"


def variant(tmp_path, old, new):
    text = CI.read_text()
    assert old in text
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# settings

def test_committed_settings_load():
    settings = load_settings(CI)
    assert settings.corners == ("ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C")
    assert settings.extra_loads_pf == (0.6, 1.0, 1.5)
    assert (settings.print_step_ps, settings.print_step_per_time_constant, settings.print_step_max_ps) == (0.6, 0.08, 4)
    assert (settings.pilot_settle_ns_per_pf, settings.settle_time_constants) == (60, 7)
    assert (settings.midpoints_per_table, settings.refinement_rounds) == (4, 3)


def test_sweep_holds_the_ci_sample_and_the_scan_flop():
    ci, sweep = load_settings(CI), load_settings(CI.parent / "sweep.toml")
    assert set(sweep.cells) == set(ci.cells) | {"sg13g2_sdfbbp_1"}
    assert sweep.corners == ci.corners
    assert replace(sweep, cells=ci.cells, budget_edges=ci.budget_edges, left_out=ci.left_out) == ci
    assert sweep.left_out == ("sg13g2_sdfbbp_1/ss_1p08V_125C",)


@pytest.mark.parametrize("entry", ["sg13g2_sdfbbp_1/ss_1p08V_125C", "sg13g2_dlhq_1/ss_1p32V_125C", "sg13g2_dlhq_1"])
def test_left_out_must_name_a_cell_and_corner_of_the_sample(tmp_path, entry):
    path = variant(tmp_path, "left_out = []", f'left_out = ["{entry}"]')
    with pytest.raises(CharacterizeError, match="left_out entry"):
        load_settings(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(CharacterizeError, match="missing"):
        load_settings(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new", [
    ("print_step_ps = 0.6", "print_step_ps = "),
    ('"ss_1p08V_125C"]', '"ss_1p08V_125C"'),
    ("refinement_rounds = 3", "refinement_rounds = 3\nrefinement_rounds = 4"),
])
def test_syntax_error_raises(tmp_path, old, new):
    with pytest.raises(CharacterizeError, match="variant.toml"):
        load_settings(variant(tmp_path, old, new))


def test_unknown_key_raises(tmp_path):
    path = variant(tmp_path, "print_step_ps = 0.6", "print_step_ps = 0.6\nprint_stop_ps = 5")
    with pytest.raises(CharacterizeError, match="unknown keys print_stop_ps"):
        load_settings(path)


def test_missing_key_raises(tmp_path):
    path = variant(tmp_path, "settle_time_constants = 7", "")
    with pytest.raises(CharacterizeError, match="settle_time_constants is missing"):
        load_settings(path)


@pytest.mark.parametrize("old, new", [
    ("midpoints_per_table = 4", 'midpoints_per_table = "4"'),
    ("midpoints_per_table = 4", "midpoints_per_table = 4.0"),
    ("refinement_rounds = 3", "refinement_rounds = true"),
    ("print_step_ps = 0.6", "print_step_ps = false"),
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
    ("print_step_ps = 0.6", "print_step_ps = 0"),
    ("print_step_per_time_constant = 0.08", "print_step_per_time_constant = -0.08"),
    ("print_step_max_ps = 4", "print_step_max_ps = 0.5"),
    ("pilot_settle_ns_per_pf = 60", "pilot_settle_ns_per_pf = 0"),
    ("settle_time_constants = 7", "settle_time_constants = -7"),
    ("midpoints_per_table = 4", "midpoints_per_table = -1"),
    ("refinement_rounds = 3", "refinement_rounds = -1"),
])
def test_negative_count_raises(tmp_path, old, new):
    with pytest.raises(CharacterizeError, match="variant.toml"):
        load_settings(variant(tmp_path, old, new))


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
    def __init__(self, function):
        self.function = function
        self.calls = 0

    def measure(self, points):
        self.calls += 1
        return [{KEY: self.function(s, l)} for s, l in points]


def bent(s, l):
    return 0.1 + 0.5 * math.sqrt(s) + 2 * l


def flat(s, l):
    return 0.1 + 0.3 * s + 2 * l + 0.5 * s * l


def test_refined_table_meets_bound():
    arc = FakeArc(bent)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    log = refine(arc, grid, count=4, rounds=3)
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
    log = refine(arc, grid, count=4, rounds=3)
    assert [(entry["round"], entry["missed"]) for entry in log] == [(1, [])]
    assert (grid.index_1, grid.index_2) == ([0.02, 0.5, 2.0], list(LOADS))
    assert arc.calls == 2


def test_no_rounds_reports_misses():
    arc = FakeArc(bent)
    grid = measure_grid(arc, (0.02, 0.5, 2.0), LOADS)
    log = refine(arc, grid, count=4, rounds=0)
    assert len(log) == 1 and log[0]["final"]
    assert grid.index_1 == [0.02, 0.5, 2.0]

    missed = log[0]["missed"]
    assert missed
    for miss in missed:
        assert miss["table"] == "Q/CLK/rising_edge/cell_rise"
        assert miss["ngspice_ns"] == bent(miss["slew_ns"], miss["load_pf"])
        assert not within_bound(miss["table_ns"], miss["ngspice_ns"])
