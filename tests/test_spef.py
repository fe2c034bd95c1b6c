# The SPEF reader and writer, and what the net commands say of a file's nets
import re

import pytest

from conftest import ROOT
from ipora import cli
from ipora.nets.rc import SpefError, TOTAL_CAP_TOLERANCE
from ipora.nets.spef import pick_net, read_spef, spef_text

CASES = ROOT / "tests" / "cases"
TWO_NETS = ROOT / "tests" / "fixtures" / "spef" / "two_nets_mapped.spef"
GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
LIB = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
DRIVER = ["--cell", "sg13g2_dfrbpq_1", "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576"]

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


def test_lumped_net_without_resistors_is_refused(tmp_path):
    # OpenSTA takes such a net's capacitance as its total, pins included; ours are written with 0 ohm
    text = HEADER + "\n*D_NET n 20\n*CONN\n*I d:Q O\n*I s0:D I\n*CAP\n1 d:Q 20\n*END\n"
    fails_at(tmp_path, text, line_of(text, "*I s0:D"), "no resistive path")


# the OpenROAD form: name map, ports, coupling, several nets

def test_name_map_names_nets_instances_and_internal_nodes():
    first, second = read_spef(TWO_NETS)
    assert first.name == "a" and first.nodes == ["in", "a:1", "u.buf:A"] and first.sinks == {"u.buf:A": 2}
    assert second.name == "b" and second.driver == "u.buf:X" and second.nodes == ["u.buf:X", "b:1", "u2:A", "out"]


def test_cells_come_from_the_d_attribute():
    second = read_spef(TWO_NETS, net="b")[0]
    assert second.cells == {"u.buf:X": "sg13g2_buf_1", "u2:A": "sg13g2_inv_1"}


def test_coupling_capacitor_is_counted_on_both_nets():
    first, second = read_spef(TWO_NETS)
    assert first.coupling_count == 1 and first.coupling_ff == pytest.approx(3.0)
    assert second.coupling_count == 2 and second.coupling_ff == pytest.approx(3.0)   # one of 0 fF counts too


def test_grounded_and_coupling_cap_lines_add_up_at_their_node():
    first = read_spef(TWO_NETS, net="a")[0]
    assert first.c_ff == pytest.approx([1.0, 2.0 + 3.0, 0.0]) and first.total_cap_ff == pytest.approx(6.0)


@pytest.mark.parametrize("line", ["2 *1:1", "2 *1:1 *2:1 *4:A 0.002"])
def test_cap_line_of_other_field_count_fails(tmp_path, line):
    text = TWO_NETS.read_text().replace("2 *1:1 0.002", line)
    fails_at(tmp_path, text, line_of(text, line), "3 fields")


@pytest.mark.parametrize("pair", ["*4:A *5:A", "*1:1 in"])
def test_coupling_capacitor_needs_exactly_one_node_on_its_net(tmp_path, pair):
    text = TWO_NETS.read_text().replace("3 *1:1 *2:1 0.003\n*RES\n1 in", f"3 {pair} 0.003\n*RES\n1 in")
    fails_at(tmp_path, text, line_of(text, f"3 {pair}"), "coupling capacitor 3")


def test_index_not_in_the_name_map_fails(tmp_path):
    text = TWO_NETS.read_text().replace("*I *4:A I", "*I *9:A I")
    fails_at(tmp_path, text, line_of(text, "*I *9:A"), r"\*9 of \*9:A is not in the \*NAME_MAP")


def test_escapes_are_removed_alike_in_the_map_and_in_the_file(tmp_path):
    text = TWO_NETS.read_text().replace("*I *3:A I", r"*I u\.buf:A I").replace("2 *1:1 *3:A 20", r"2 *1:1 u\.buf:A 20")
    assert read_spef(write(tmp_path, text), net="a")[0].nodes == ["in", "a:1", "u.buf:A"]


def test_port_connection_must_name_a_declared_port(tmp_path):
    text = TWO_NETS.read_text().replace("*P out O", "*P outx O").replace("*2:1 out 9", "*2:1 outx 9")
    fails_at(tmp_path, text, line_of(text, "*P outx"), "not a port")


def line_with(text, fragment):
    return next(n for n, line in enumerate(text.splitlines(), 1) if fragment in line)


@pytest.mark.parametrize("old, new", [("*S 0.01 0.02", "*S 0.01 0.02 0.03"), ("*C 0 0 *L", "*C 0 *L"),
                                      ("*N *1:1 *C 0.5 1", "*N *1:1 0.5 1")])
def test_connection_attribute_of_wrong_field_count_fails(tmp_path, old, new):
    text = TWO_NETS.read_text().replace(old, new)
    fails_at(tmp_path, text, line_with(text, new), "takes")


@pytest.mark.parametrize("old, new", [("*D_NET *2 0.009", "*D_NET *2 0.0O9"), ("*C 1.5 2", "*C 1.5 2x"),
                                      ("*2:1 0.003", "*2:1 0.00-3")])
def test_garbled_number_fails(tmp_path, old, new):
    text = TWO_NETS.read_text().replace(old, new, 1)
    fails_at(tmp_path, text, line_with(text, new), "is not a number")


def test_unknown_section_fails(tmp_path):
    text = TWO_NETS.read_text().replace("*PORTS", "*PORTZ")
    fails_at(tmp_path, text, line_of(text, "*PORTZ"), r"unknown keyword \*PORTZ")


def test_duplicate_net_fails(tmp_path):
    text = TWO_NETS.read_text().replace("*D_NET *2 0.009", "*D_NET *1 0.009")
    fails_at(tmp_path, text, line_of(text, "*D_NET *1 0.009"), "net a is given twice")


def test_missing_end_before_the_next_net_fails(tmp_path):
    text = TWO_NETS.read_text().replace("*END\n\n*D_NET *2", "\n*D_NET *2")
    fails_at(tmp_path, text, line_of(text, "*D_NET *2"), r"net a of line \d+ has no \*END")


def test_one_net_is_built_while_another_is_no_tree(tmp_path):
    text = TWO_NETS.read_text().replace("3 *2:1 out 9", "3 *2:1 out 9\n4 *3:X out 1")
    path = write(tmp_path, text)
    assert read_spef(path, net="a")[0].nodes == ["in", "a:1", "u.buf:A"]
    with pytest.raises(SpefError, match=re.escape(f"{path}:{line_of(text, '4 *3:X out')}:") + ".*loop"):
        read_spef(path, net="b")


def test_syntax_error_in_another_net_still_fails(tmp_path):
    text = TWO_NETS.read_text().replace("2 *2:1 *4:A 7", "2 *2:1 *4:A")
    path = write(tmp_path, text)
    where = re.escape(f"{path}:{line_of(text, '2 *2:1 *4:A')}:")
    with pytest.raises(SpefError, match=where + ".*cannot read resistor"):
        read_spef(path, net="a")


def test_several_nets_without_a_name_fail_with_their_names():
    with pytest.raises(SpefError, match=r"holds 2 nets \(a, b\); give --net NAME"):
        pick_net(TWO_NETS)


def test_pick_net_takes_the_only_net_without_a_name():
    assert pick_net(CASES / "branching_tree_01.spef").name == "branching_tree_01"


def test_missing_net_name_fails_with_names_present():
    with pytest.raises(SpefError, match=r"no net c in the file; it has a, b$"):
        pick_net(TWO_NETS, "c")


def test_missing_net_name_in_a_large_file_lists_five():
    with pytest.raises(SpefError, match=r"it has _001_, _002_, _003_, _004_, _005_ and 425 more$"):
        read_spef(GCD, net="nokit_net")


def test_writer_keeps_cells_ports_and_escaped_names(tmp_path):
    trees = read_spef(TWO_NETS)
    text = spef_text(trees, "t", "test")
    assert r"*I u\.buf:X O *D sg13g2_buf_1" in text and "*P in I" in text and "*P out O" in text
    again = read_spef(write(tmp_path, text))
    assert [(t.nodes, t.sinks, t.cells) for t in again] == [(t.nodes, t.sinks, t.cells) for t in trees]


# coordinates

def test_coordinates_come_from_n_lines_and_connection_attributes():
    first, second = read_spef(TWO_NETS)
    assert first.coordinates == {"in": (0.0, 0.0), "u.buf:A": (1.5, 2.0), "a:1": (0.5, 1.0)}
    assert second.coordinates == {}


def test_coordinates_given_twice_fail_with_the_second_line(tmp_path):
    text = TWO_NETS.read_text().replace("*N *1:1 *C 0.5 1", "*N *1:1 *C 0.5 1\n*N *1:1 *C 0.5 2")
    fails_at(tmp_path, text, line_of(text, "*N *1:1 *C 0.5 2"), "coordinates of a:1 are given twice")


def test_gcd_nets_have_no_coordinates():
    assert not any(tree.coordinates for tree in read_spef(GCD))


# the routed gcd of the OpenROAD flow

def test_every_gcd_net_builds_as_a_tree():
    trees = read_spef(GCD)
    assert len(trees) == 430 and len({t.name for t in trees}) == 430


def test_gcd_units_are_ns_and_pf():
    # *D_NET *6 0.00530862 (PF), its capacitors add up to 5.3086236 fF
    assert pick_net(GCD, "_005_").total_cap_ff == pytest.approx(5.30862, rel=1e-5)


def test_gcd_net_029_driver_sinks_and_cells():
    tree = pick_net(GCD, "_029_")
    assert tree.driver == "dpath.b_reg.out[10]$_DFFE_PP_:Q" and tree.cells[tree.driver] == "sg13g2_dfrbpq_1"
    assert {pin: tree.cells[pin] for pin in tree.sinks} == {
        "_237_:A0": "sg13g2_mux2_1", "_176_:A": "sg13g2_nor4_1", "_165_/_160_:B": "sg13g2_xor2_1",
        "_193_:A1": "sg13g2_mux2_1"}


def gcd_capacitors_ff(index: str) -> float:
    """The sum of the *CAP values of one net of the gcd file, read here line by line, in fF."""
    lines = GCD.read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"*D_NET {index} ")))
    section, total = "", 0.0
    for line in lines[start + 1:]:
        if line.startswith("*END"):
            return total * 1000
        if line.startswith("*"):
            section = line.split()[0]
        elif section == "*CAP":
            total += float(line.split()[-1])
    raise AssertionError(f"net {index} has no *END")


def test_gcd_net_029_total_is_the_sum_of_its_capacitors():
    assert pick_net(GCD, "_029_").total_cap_ff == pytest.approx(gcd_capacitors_ff("*30"), rel=1e-9)


def test_gcd_net_029_total_is_the_stated_total_within_the_readers_tolerance():
    # *D_NET *30 0.00958294 (PF); OpenROAD prints the total and each capacitor to six
    # significant digits, so their sum is 5.8e-7 away from it
    assert pick_net(GCD, "_029_").total_cap_ff == pytest.approx(9.58294, rel=TOTAL_CAP_TOLERANCE)


# the net commands on the routed gcd, without a net name or with a wrong one

@pytest.mark.parametrize("command", [["moments"], ["ceff", *DRIVER, "--lib", str(LIB)], ["dcalc", *DRIVER]])
def test_several_nets_without_a_name_fail_and_list_some(command, capsys):
    assert cli.main([command[0], str(GCD), *command[1:]]) != 0
    err = capsys.readouterr().err
    assert "holds 430 nets" in err and "give --net NAME" in err and "and 425 more" in err


def test_a_name_that_is_not_in_the_file_fails(capsys):
    assert cli.main(["moments", str(GCD), "--net", "nonet"]) != 0
    assert "no net nonet in the file" in capsys.readouterr().err
