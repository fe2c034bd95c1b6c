# Ceff, the pi model and the ladder in the driver bench: their trees and figures
from pathlib import Path

import pytest

from ipora.benches import ceff_check, scoring
from ipora.nets import spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_pi_of_the_pi_net_is_the_pi_itself():
    from ipora.nets import ceff
    tree = spef.read_spef(CASES / "resistive_line_01.spef")[0]
    pi = ceff.pi_model(tree, {pin: 1.7 for pin in tree.sinks}, driver_ohm=2000.0)
    again = ceff.pi_model(ceff_check.pi_tree(pi, tree.name), driver_ohm=2000.0)
    for ours, theirs in ((again.c1_ff, pi.c1_ff), (again.r_ohm, pi.r_ohm), (again.c2_ff, pi.c2_ff)):
        assert ours == pytest.approx(theirs, rel=1e-9)


def ceff_row(quantity, ratio, ceff_ff, resistive, reference_ps=100.0, sections=1):
    return {"quantity": quantity, "ratio": ratio, "error_ps": ratio * 5.0, "error_pct": ratio * 5.0,
            "reference_ps": reference_ps, "ceff_ff": ceff_ff, "ctotal_ff": 100.0, "resistive": resistive,
            "sections": sections}


@pytest.mark.parametrize("reverse", [False, True])
def test_ceff_figures_take_the_worst_in_either_order(reverse):
    rows = []
    for quantity in ceff_check.CEFF_QUANTITIES:
        rows += [ceff_row(quantity, 0.3, 90.0, True, sections=3), ceff_row(quantity, 0.8, 99.0, False, sections=0)]
    found = ceff_check.ceff_figures(rows[::-1] if reverse else rows)
    assert found["ceff_delay_ratio"] == 0.8 and found["pi_slew_error_ps"] == 4.0
    assert found["ladder_delay_ratio"] == 0.8 and found["ladder_sections_most"] == 3
    assert found["ceff_over_ctotal"] == pytest.approx(0.99)
    assert found["ceff_over_ctotal_resistive"] == pytest.approx(0.90)
    assert list(found) == list(ceff_check.CEFF_FIGURES)


def test_fault_bench_ceff_figures_have_no_ladder():
    rows = [ceff_row(quantity, 0.3, 90.0, True) for quantity in ceff_check.FAULT_CEFF_QUANTITIES]
    found = ceff_check.ceff_figures(rows, ceff_check.FAULT_CEFF_QUANTITIES)
    assert list(found) == list(ceff_check.FAULT_CEFF_FIGURES)
    assert not any("ladder" in name for name in found)


def test_ceff_figures_without_a_resistive_net_or_a_quantity_fail():
    rows = [ceff_row(quantity, 0.3, 90.0, False) for quantity in ceff_check.CEFF_QUANTITIES]
    with pytest.raises(scoring.DriverBenchError, match="no resistive net"):
        ceff_check.ceff_figures(rows)
    with pytest.raises(scoring.DriverBenchError, match="no pi_slew row"):
        ceff_check.ceff_figures([row for row in rows if row["quantity"] != "pi_slew"])
    with pytest.raises(scoring.DriverBenchError, match="no ladder_delay row"):
        ceff_check.ceff_figures([row for row in rows if row["quantity"] != "ladder_delay"])


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_offset_figures_are_table_minus_cell(order):
    offsets = {"rise": {"table_s": 312.3e-12, "cell_s": 326.4e-12}, "fall": {"table_s": 300.0e-12, "cell_s": 290.0e-12}}
    found = ceff_check.offset_figures("lumped_01", {edge: offsets[edge] for edge in order})
    assert found["other_output_offset_rise_ps"] == pytest.approx(-14.1)
    assert found["other_output_offset_rise_pct"] == pytest.approx(-14.1 / 326.4 * 100)
    assert found["other_output_offset_fall_ps"] == pytest.approx(10.0)
    assert list(found) == list(ceff_check.OFFSET_FIGURES)


def test_offset_figures_refuse_a_missing_edge_or_a_zero_delay():
    with pytest.raises(scoring.DriverBenchError, match="not both"):
        ceff_check.offset_figures("lumped_01", {"rise": {"table_s": 1e-10, "cell_s": 1e-10}})
    with pytest.raises(scoring.DriverBenchError, match="no offset has a percent"):
        ceff_check.offset_figures("lumped_01", {edge: {"table_s": 1e-10, "cell_s": 0.0} for edge in ("rise", "fall")})


def test_section_figures_name_each_net_and_edge():
    rows = [ceff_row("ceff_delay", 0.1, 50.0, True, sections=2) | {"net": "line", "edge": "fall"},
            ceff_row("pi_delay", 0.1, 50.0, True, sections=2) | {"net": "line", "edge": "fall"},
            ceff_row("ceff_delay", 0.1, 50.0, False, sections=0) | {"net": "lumped_01", "edge": "rise"}]
    assert ceff_check.section_figures(rows) == {"ladder_sections_line_fall": 2, "ladder_sections_lumped_01_rise": 0}


def test_ladder_tree_is_the_ladder_again():
    from ipora.nets import ceff
    ladder = ceff.Ladder((94.6, 421.9, 843.1), (925.3, 1965.4), (1.0,))
    tree = ceff_check.ladder_tree(ladder, "line")
    assert tree.c_ff == [94.6, 421.9, 843.1] and tree.r_ohm == [0.0, 925.3, 1965.4] and tree.parent == [-1, 0, 1]
    assert list(tree.sinks.values()) == [2]
    lumped = ceff_check.ladder_tree(ceff.Ladder((40.0,), (), (40.0,)), "lumped")
    assert lumped.total_cap_ff == 40.0 and lumped.total_res_ohm == 0.0
