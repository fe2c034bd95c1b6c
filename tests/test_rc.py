# The SPEF reader and writer
import re

import pytest

from conftest import ROOT
from ipora.rc import RCTree, SpefError, read_spef, spef_text

CASES = ROOT / "tests" / "cases"

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "t"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""

NET = """
*D_NET n 10
*CONN
*I d:Q O
*I s0:D I
*I s1:D I
*CAP
1 s0:D 6
2 s1:D 4
*RES
1 d:Q s0:D 15
2 s0:D s1:D 10
*END
"""


def write(tmp_path, text):
    path = tmp_path / "net.spef"
    path.write_text(text)
    return path


def test_reads_the_worked_example(tmp_path):
    tree = read_spef(write(tmp_path, HEADER + NET))[0]
    assert tree.driver == "d:Q" and tree.nodes == ["d:Q", "s0:D", "s1:D"]
    assert tree.parent == [-1, 0, 1] and tree.r_ohm == [0.0, 15.0, 10.0] and tree.c_ff == [0.0, 6.0, 4.0]
    assert tree.sinks == {"s0:D": 1, "s1:D": 2}


def test_other_units_are_scaled(tmp_path):
    text = (HEADER + NET).replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    text = text.replace("*D_NET n 10", "*D_NET n 0.01").replace("s0:D 6", "s0:D 0.006").replace("s1:D 4", "s1:D 0.004")
    text = text.replace("s0:D 15", "s0:D 0.015").replace("s1:D 10", "s1:D 0.01")
    tree = read_spef(write(tmp_path, text))[0]
    assert tree.c_ff == pytest.approx([0.0, 6.0, 4.0]) and tree.r_ohm == pytest.approx([0.0, 15.0, 10.0])


def test_write_then_read_gives_the_same_tree(tmp_path):
    tree = read_spef(CASES / "branching_tree_01.spef")[0]
    again = read_spef(write(tmp_path, spef_text([tree], "t", "test")))[0]
    assert again.nodes == tree.nodes and again.parent == tree.parent and again.sinks == tree.sinks
    assert again.r_ohm == pytest.approx(tree.r_ohm, rel=1e-6) and again.c_ff == pytest.approx(tree.c_ff, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpefError, match="missing"):
        read_spef(tmp_path / "none.spef")


def fails_at(tmp_path, text, line, words):
    path = write(tmp_path, text)
    with pytest.raises(SpefError, match=re.escape(f"{path}:{line}:") + ".*" + words):
        read_spef(path)


def line_of(text, start):
    return next(n for n, line in enumerate(text.splitlines(), 1) if line.startswith(start))


def test_garbled_resistor_fails_with_its_line(tmp_path):
    text = HEADER + NET.replace("2 s0:D s1:D 10", "2 s0:D s1:D")
    fails_at(tmp_path, text, line_of(text, "2 s0:D s1:D"), "cannot read resistor")


def test_value_that_is_not_a_number_fails(tmp_path):
    text = HEADER + NET.replace("1 s0:D 6", "1 s0:D 6x")
    fails_at(tmp_path, text, line_of(text, "1 s0:D 6x"), "not a number")


@pytest.mark.parametrize("unit", ["*C_UNIT 1 AF", "*R_UNIT 1 MOHM", "*T_UNIT 1 US"])
def test_unsupported_unit_fails(tmp_path, unit):
    text = (HEADER + NET).replace(unit.split()[0] + " 1 " + {"*C_UNIT": "FF", "*R_UNIT": "OHM", "*T_UNIT": "PS"}[unit.split()[0]], unit)
    fails_at(tmp_path, text, line_of(text, unit), "not supported")


def test_loop_fails_with_its_line(tmp_path):
    text = HEADER + NET.replace("*END", "3 d:Q s1:D 5\n*END")
    fails_at(tmp_path, text, line_of(text, "3 d:Q s1:D"), "loop")


def test_floating_node_fails(tmp_path):
    text = HEADER + NET.replace("2 s0:D s1:D 10\n", "").replace("*D_NET n 10", "*D_NET n 10")
    fails_at(tmp_path, text, line_of(text, "*I s1:D"), "no resistive path")


def test_net_without_driver_fails(tmp_path):
    text = HEADER + NET.replace("*I d:Q O", "*I d:Q I")
    fails_at(tmp_path, text, line_of(text, "*D_NET"), "no driver")


def test_second_driver_fails(tmp_path):
    text = HEADER + NET.replace("*I s1:D I", "*I s1:D O")
    fails_at(tmp_path, text, line_of(text, "*I s1:D"), "second driver")


def test_coupling_capacitance_is_refused(tmp_path):
    text = HEADER + NET.replace("2 s1:D 4", "2 s1:D other:1 4")
    fails_at(tmp_path, text, line_of(text, "2 s1:D other"), "coupling")


def test_name_map_is_refused(tmp_path):
    text = HEADER + "*NAME_MAP\n*1 n\n" + NET
    fails_at(tmp_path, text, line_of(text, "*NAME_MAP"), "not supported")


def test_total_that_disagrees_with_the_capacitors_fails(tmp_path):
    text = HEADER + NET.replace("*D_NET n 10", "*D_NET n 12")
    fails_at(tmp_path, text, line_of(text, "*D_NET"), "add up to 10")


def test_net_without_end_fails(tmp_path):
    text = HEADER + NET.replace("*END\n", "")
    fails_at(tmp_path, text, line_of(text, "*D_NET"), "no \\*END")


def test_unknown_node_fails(tmp_path):
    text = HEADER + NET.replace("2 s0:D s1:D 10", "2 s0:D x:D 10")
    fails_at(tmp_path, text, line_of(text, "2 s0:D x:D"), "neither a connected pin")


def test_net_before_units_fails(tmp_path):
    text = HEADER.replace("*R_UNIT 1 OHM\n", "") + NET
    fails_at(tmp_path, text, line_of(text, "*D_NET"), "R_UNIT")


def test_negative_values_fail(tmp_path):
    text = HEADER + NET.replace("2 s0:D s1:D 10", "2 s0:D s1:D -10")
    fails_at(tmp_path, text, line_of(text, "2 s0:D s1:D"), "negative")


def test_tree_checks_its_own_shape():
    with pytest.raises(SpefError, match="before its parent"):
        RCTree("n", "d:Q", ["d:Q", "a:1", "s:D"], [-1, 2, 0], [0, 1, 1], [0, 1, 1], {"s:D": 2})
    with pytest.raises(SpefError, match="no sink"):
        RCTree("n", "d:Q", ["d:Q", "s:D"], [-1, 0], [0, 1], [0, 1], {})


def test_lumped_net_without_resistors_is_refused(tmp_path):
    # OpenSTA takes such a net's capacitance as its total, pins included; ours are written with 0 ohm
    text = HEADER + "\n*D_NET n 20\n*CONN\n*I d:Q O\n*I s0:D I\n*CAP\n1 d:Q 20\n*END\n"
    fails_at(tmp_path, text, line_of(text, "*I s0:D"), "no resistive path")
