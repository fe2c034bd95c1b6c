# The Liberty writer and our own reader of what it writes
import os
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from ipora.cells import arcs, characterize, liberty, mapping
from ipora.cells.constraints import ConstraintTable
from ipora.cells.table import Table
from ipora.corners import parse

LOADS = (0.001, 0.0234, 0.3, 0.6, 1.0, 1.5)
SLEWS = (0.0186, 0.0966, 2.5074)
OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"

# half a 0.01 ns step off the grid of the entries, so that none of them is zero
BASE = -0.325
# made-up constraint slews; index_2 differs from index_1 so that swapped axes show
INDEX_1 = (0.02, 0.4, 1.2, 2.4)
INDEX_2 = (0.03, 0.6, 1.5, 2.7)
BOTH, RISE, FALL = ("rise_constraint", "fall_constraint"), ("rise_constraint",), ("fall_constraint",)
# the groups and edges of the kit's own cells, so that OpenSTA finds the same arcs in both libraries
CONSTRAINED = {
    "sg13g2_dfrbpq_1": [("D", "CLK", "setup_rising", BOTH), ("D", "CLK", "hold_rising", BOTH),
                        ("RESET_B", "CLK", "removal_rising", RISE), ("RESET_B", "CLK", "recovery_rising", RISE),
                        ("RESET_B", "RESET_B", "min_pulse_width", FALL), ("CLK", "CLK", "min_pulse_width", BOTH)],
    "sg13g2_dlhq_1": [("D", "GATE", "setup_falling", BOTH), ("D", "GATE", "hold_falling", BOTH),
                      ("GATE", "GATE", "min_pulse_width", RISE)],
    "sg13g2_slgcp_1": [("GATE", "CLK", "setup_rising", BOTH), ("GATE", "CLK", "hold_rising", BOTH),
                       ("SCE", "CLK", "setup_rising", BOTH), ("SCE", "CLK", "hold_rising", BOTH),
                       ("CLK", "CLK", "min_pulse_width", BOTH)],
}


def constraint_table(pin, related, timing_type, quantity, offset=0.0, index_1=INDEX_1, index_2=INDEX_2):
    """Made-up values of 0.1 ns per index_1 step and 0.01 ns per index_2 step, so no two entries are equal."""
    if timing_type == "min_pulse_width":
        index_2 = None
        values = offset + 0.1 * np.arange(len(index_1))
    else:
        values = offset + np.add.outer(0.1 * np.arange(len(index_1)), 0.01 * np.arange(len(index_2)))
    ones = np.ones(values.shape)
    return ConstraintTable(pin, related, timing_type, quantity, tuple(index_1), index_2, values, ones, ones * 1e-3,
                           ones)


def fake_constraints(cell):
    """Tables offset by 0.5 ns per group of CONSTRAINED and 0.25 ns for a fall table, from BASE."""
    tables = {}
    for n, (pin, related, timing_type, quantities) in enumerate(CONSTRAINED[cell]):
        for quantity in quantities:
            offset = BASE + 0.5 * n + 0.25 * (quantity == "fall_constraint")
            table = constraint_table(pin, related, timing_type, quantity, offset=offset)
            tables[table.key] = table
    return tables


def fake_result(kit_facts, cell, corner_name, constrained=False):
    facts = kit_facts
    view = characterize.cell_view(facts["paths"], facts["cdl"], facts["sizes"], cell)
    corner = parse(corner_name)
    tables, senses = {}, {}
    base = np.add.outer(np.array(SLEWS), np.array(LOADS))
    for n, arc in enumerate(arcs.cell_arcs(view)):
        for step in arc.sequence(arc.states[0]).steps:
            for measured in step.measured:
                for key in characterize.table_keys(measured):
                    tables[key] = Table(SLEWS, LOADS, base + n + 0.25 * key[3].endswith("transition"))
                senses[(measured.out, measured.related, measured.timing_type)] = measured.sense
    caps = {pin: {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019}
            for pin in view.inputs}
    constraints = fake_constraints(cell) if constrained else {}
    return characterize.CellResult(view, corner, tables, caps, {}, senses, constraints)


@pytest.fixture
def written(kit_facts, tmp_path):
    def write(corner_name="ss_1p08V_125C", cells=("sg13g2_dfrbp_2",)):
        results = [fake_result(kit_facts, cell, corner_name) for cell in cells]
        path = tmp_path / f"{corner_name}.lib"
        liberty.write_library(path, parse(corner_name), kit_facts["header"], results, "pytest")
        return path

    return write


def test_slow_header_states_its_own_corner(written):
    library = liberty.read_library(written("ss_1p08V_125C"))
    assert float(library.attributes["nom_voltage"]) == 1.08
    assert float(library.attributes["nom_temperature"]) == 125
    assert library.attributes["default_operating_conditions"] == "ss_1p08V_125C"
    conditions = library.one("operating_conditions", "ss_1p08V_125C")
    assert float(conditions.attributes["voltage"]) == 1.08
    assert float(conditions.attributes["temperature"]) == 125


def test_header_takes_units_and_thresholds_from_the_kit(written):
    library = liberty.read_library(written("tt_1p20V_25C"))
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["voltage_unit"] == "1V"
    assert library.attributes["current_unit"] == "1uA"
    assert library.attributes["leakage_power_unit"] == "1pW"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert float(library.attributes["input_threshold_pct_rise"]) == 50
    assert float(library.attributes["slew_lower_threshold_pct_fall"]) == 20
    assert float(library.attributes["slew_upper_threshold_pct_rise"]) == 80


def test_flip_flop_groups_read_back(written):
    cell = liberty.read_library(written()).one("cell", "sg13g2_dfrbp_2")
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attributes == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert cell.one("pin", "Q_N").attributes["function"] == "IQN"
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert float(cell.attributes["area"]) == pytest.approx(54.432)


def test_reset_arcs_name_the_output_edge(written):
    cell = liberty.read_library(written()).one("cell", "sg13g2_dfrbp_2")
    arcs = {}
    for pin in ("Q", "Q_N"):
        for timing in cell.one("pin", pin).find("timing"):
            if timing.attributes["related_pin"] == "RESET_B":
                arcs[pin] = timing
    assert arcs["Q"].attributes["timing_type"] == "clear"
    assert arcs["Q"].attributes["timing_sense"] == "positive_unate"
    assert [g.kind for g in arcs["Q"].groups] == ["cell_fall", "fall_transition"]
    assert arcs["Q_N"].attributes["timing_type"] == "preset"
    assert arcs["Q_N"].attributes["timing_sense"] == "negative_unate"
    assert [g.kind for g in arcs["Q_N"].groups] == ["cell_rise", "rise_transition"]


def test_limits_cover_the_whole_index(written):
    cell = liberty.read_library(written()).one("cell", "sg13g2_dfrbp_2")
    assert float(cell.one("pin", "Q").attributes["max_capacitance"]) == 1.5
    assert float(cell.one("pin", "D").attributes["max_transition"]) == 2.5074


def test_tables_read_back_unchanged(kit_facts, written):
    path = written()
    result = fake_result(kit_facts, "sg13g2_dfrbp_2", "ss_1p08V_125C")
    tables = liberty.read_tables(path)["sg13g2_dfrbp_2"]
    assert set(tables) == set(result.tables)
    for key, table in result.tables.items():
        assert tables[key].index_2 == table.index_2
        np.testing.assert_allclose(tables[key].values, table.values, rtol=1e-6)


def test_missing_capacitance_fails(kit_facts, tmp_path):
    result = fake_result(kit_facts, "sg13g2_dfrbpq_1", "tt_1p20V_25C")
    del result.capacitance["D"]
    with pytest.raises(liberty.LibertyError, match="D has no measured capacitance"):
        liberty.write_library(tmp_path / "x.lib", parse("tt_1p20V_25C"), kit_facts["header"], [result], "pytest")


def test_result_from_another_corner_fails(kit_facts, tmp_path):
    result = fake_result(kit_facts, "sg13g2_dfrbpq_1", "tt_1p20V_25C")
    with pytest.raises(liberty.LibertyError, match="not ss_1p08V_125C"):
        liberty.write_library(tmp_path / "x.lib", parse("ss_1p08V_125C"), kit_facts["header"], [result], "pytest")


def test_reader_missing_and_garbled(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read_library(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  time_unit : \"1ns\"\n  cell (a) { }\n}\n")
    with pytest.raises(liberty.LibertyError, match=r"garbled.lib:3"):
        liberty.read_library(garbled)
    short = tmp_path / "short.lib"
    short.write_text("library (x) {\n  cell (a) {\n")
    with pytest.raises(liberty.LibertyError, match="ends inside"):
        liberty.read_library(short)


def test_opensta_reports_the_reset_edges():
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = ROOT / "sta" / "reset_edges.tcl"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120,
                          env={"PATH": __import__("os").environ["PATH"],
                               "IPORA_LIB": str(ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib")})
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "RESET_B -> Q Reg Set/Clr" in lines
    assert lines[lines.index("RESET_B -> Q Reg Set/Clr") + 1].split()[:3] == ["v", "->", "v"]
    assert "RESET_B -> Q_N Reg Set/Clr" in lines
    assert lines[lines.index("RESET_B -> Q_N Reg Set/Clr") + 1].split()[:3] == ["v", "->", "^"]


@pytest.mark.parametrize("corner", ["ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C"])
def test_committed_sample_reaches_1p5_pf(corner):
    cells = liberty.read_tables(ROOT / "liberty" / f"ipora_sg13g2_{corner}.lib")
    assert set(cells) == {"sg13g2_dfrbpq_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_slgcp_1"}
    for tables in cells.values():
        for table in tables.values():
            assert table.index_2[0] == 0.001 and table.index_2[-1] == 1.5
            assert {0.6, 1.0}.issubset(table.index_2)
            assert table.index_1[0] == 0.0186 and table.index_1[-1] == 2.5074


@pytest.mark.parametrize("old, new, what", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "capacitive_load_unit"),
])
def test_tables_in_other_units_fail(tmp_path, old, new, what):
    text = (ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib").read_text()
    assert old in text
    path = tmp_path / "units.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(liberty.LibertyError, match=what):
        liberty.read_tables(path)


def test_cell_tables_of_a_cell_the_library_lacks_fail():
    path = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
    assert sorted(liberty.cell_tables(path, "sg13g2_dfrbpq_1")) == sorted(liberty.read_tables(path)["sg13g2_dfrbpq_1"])
    with pytest.raises(liberty.LibertyError, match="holds no cell sg13g2_inv_1"):
        liberty.cell_tables(path, "sg13g2_inv_1")


def test_our_library_states_its_corner():
    assert liberty.library_corner(OURS).name == "tt_1p20V_25C"


@pytest.mark.parametrize("old, new", [("nom_voltage : 1.2;", "nom_voltage : 1.08;"),
                                      ("    temperature : 25;", "    temperature : 125;"),
                                      ("nom_temperature : 25;", "")])
def test_a_header_that_does_not_state_the_corner_fails(tmp_path, old, new):
    text = OURS.read_text()
    assert old in text
    path = tmp_path / "ours.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(liberty.LibertyError, match="tt_1p20V_25C"):
        liberty.library_corner(path)


# Liberty groups of the new cells

@pytest.fixture
def new_cells(kit_facts, tmp_path):
    cells = ("sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1")
    results = [fake_result(kit_facts, cell, "ff_1p32V_m40C") for cell in cells]
    path = tmp_path / "ff.lib"
    liberty.write_library(path, results[0].corner, kit_facts["header"], results, "pytest")
    return liberty.read_library(path)


def test_scan_flop_group_reads_back(new_cells):
    cell = new_cells.one("cell", "sg13g2_sdfbbp_1")
    assert cell.one("ff").attributes == {
        "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)", "clear": "!RESET_B", "preset": "!SET_B",
        "clear_preset_var1": "H", "clear_preset_var2": "L",
    }
    for pin in ("CLK", "D", "SCD", "SCE", "SET_B", "RESET_B"):
        assert cell.one("pin", pin).attributes["direction"] == "input"
    types = {(t.attributes["related_pin"], t.attributes["timing_type"])
             for t in cell.one("pin", "Q_N").find("timing")}
    assert types == {("CLK", "rising_edge"), ("RESET_B", "preset"), ("SET_B", "clear")}


def test_latch_group_reads_back(new_cells):
    cell = new_cells.one("cell", "sg13g2_dlhq_1")
    latch = cell.one("latch")
    assert latch.args == ["IQ", "IQN"]
    assert latch.attributes == {"enable": "GATE", "data_in": "D"}
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    timings = {t.attributes["related_pin"]: t.attributes for t in cell.one("pin", "Q").find("timing")}
    assert timings["GATE"]["timing_type"] == "rising_edge"
    assert (timings["D"]["timing_type"], timings["D"]["timing_sense"]) == ("combinational", "positive_unate")


def test_clock_gate_group_reads_back(new_cells):
    cell = new_cells.one("cell", "sg13g2_slgcp_1")
    assert cell.attributes["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    assert cell.find("latch") == []
    statetable = cell.one("statetable")
    assert statetable.args == ["CLK GATE SCE", "int_GATE"]
    rows = [row.strip() for row in statetable.attributes["table"].replace("\\\n", "").split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    assert cell.one("pin", "int_GATE").attributes == {"direction": "internal", "internal_node": "int_GATE"}
    assert cell.one("pin", "CLK").attributes["clock_gate_clock_pin"] == "true"
    assert cell.one("pin", "GATE").attributes["clock_gate_enable_pin"] == "true"
    assert cell.one("pin", "SCE").attributes["clock_gate_test_pin"] == "true"
    out = cell.one("pin", "GCLK")
    assert out.attributes["clock_gate_out_pin"] == "true"
    assert out.attributes["state_function"] == "CLK * int_GATE"
    assert "function" not in out.attributes
    (timing,) = out.find("timing")
    assert timing.attributes["related_pin"] == "CLK"
    assert timing.attributes["timing_sense"] == "positive_unate"


def test_clock_gate_statetable_text(kit_facts):
    view = characterize.cell_view(kit_facts["paths"], kit_facts["cdl"], kit_facts["sizes"], "sg13g2_slgcp_1")
    assert liberty.state_lines(view.function) == [
        '    statetable ("CLK GATE SCE", "int_GATE") {',
        '      table : "L L L : - : L,\\',
        '               L L H : - : H,\\',
        '               L H L : - : H,\\',
        '               L H H : - : H,\\',
        '               H - - : - : N";',
        '    }',
        '    pin (int_GATE) {',
        '      direction : internal;',
        '      internal_node : "int_GATE";',
        '    }',
    ]
    assert liberty.gate_function(view.function, "GCLK") == "CLK * int_GATE"


def test_statetable_follows_the_function(kit_facts):
    view = characterize.cell_view(kit_facts["paths"], kit_facts["cdl"], kit_facts["sizes"], "sg13g2_slgcp_1")
    # open while CLK is high, passing GATE only while SCE is low
    other = replace(view.function, enable="CLK", data_in="GATE&!SCE", outputs={"GCLK": "!CLK|!IQN"})
    lines = liberty.statetable_lines(other)
    assert lines[0] == '    statetable ("CLK GATE SCE", "int_GATE") {'
    rows = [line.strip().removeprefix('table : "').rstrip(',\\";') for line in lines[1:-1]]
    assert rows == ["L - - : - : N", "H L L : - : L", "H L H : - : L", "H H L : - : H", "H H H : - : L"]
    assert liberty.gate_function(other, "GCLK") == "!CLK + !!int_GATE"


# constraint groups

@pytest.fixture
def constrained(kit_facts, tmp_path):
    def write(cells=("sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"), edit=None):
        results = [fake_result(kit_facts, cell, "tt_1p20V_25C", constrained=True) for cell in cells]
        if edit is not None:
            edit(results)
        path = tmp_path / "constrained.lib"
        liberty.write_library(path, parse("tt_1p20V_25C"), kit_facts["header"], results, "pytest")
        return path, results

    return write


def test_constraint_groups_read_back(constrained):
    path, results = constrained()
    read = liberty.read_constraints(path)
    for result in results:
        assert set(read[result.cell.name]) == set(result.constraints)
        for key, table in result.constraints.items():
            index_1, index_2, values = read[result.cell.name][key]
            assert (index_1, index_2) == (INDEX_1, None if key[2] == "min_pulse_width" else INDEX_2)
            np.testing.assert_allclose(values, table.values, rtol=1e-6)

    # values[i][j] at index_1[i], index_2[j]
    index_1, index_2, values = read["sg13g2_dfrbpq_1"][("D", "CLK", "setup_rising", "rise_constraint")]
    assert (index_1[1], index_2[3]) == (0.4, 2.7)
    assert values[1][3] == pytest.approx(BASE + 0.1 * 1 + 0.01 * 3)
    assert values[3][1] == pytest.approx(BASE + 0.1 * 3 + 0.01 * 1)

    pin = liberty.read_library(path).one("cell", "sg13g2_dfrbpq_1").one("pin", "D")
    timings = pin.find("timing")
    assert [(t.attributes["related_pin"], t.attributes["timing_type"]) for t in timings] == [
        ("CLK", "hold_rising"), ("CLK", "setup_rising")]
    assert [(g.kind, g.args) for g in timings[1].groups] == [("rise_constraint", ["CONSTRAINT_4x4"]),
                                                             ("fall_constraint", ["CONSTRAINT_4x4"])]


def test_delay_tables_read_back_beside_constraints(constrained):
    path, results = constrained()
    read = liberty.read_tables(path)
    for result in results:
        assert set(read[result.cell.name]) == set(result.tables)


def test_reset_pin_holds_recovery_removal_and_its_pulse_width(constrained):
    path, _ = constrained(("sg13g2_dfrbpq_1",))
    pin = liberty.read_library(path).one("cell", "sg13g2_dfrbpq_1").one("pin", "RESET_B")
    assert [(t.attributes["related_pin"], t.attributes["timing_type"], [g.kind for g in t.groups])
            for t in pin.find("timing")] == [
        ("CLK", "recovery_rising", ["rise_constraint"]), ("CLK", "removal_rising", ["rise_constraint"]),
        ("RESET_B", "min_pulse_width", ["fall_constraint"])]


def test_pulse_width_is_one_row(constrained):
    path, results = constrained(("sg13g2_slgcp_1",))
    (timing,) = liberty.read_library(path).one("cell", "sg13g2_slgcp_1").one("pin", "CLK").find("timing")
    assert timing.attributes == {"related_pin": "CLK", "timing_type": "min_pulse_width"}
    for group in timing.groups:
        assert group.args == ["mpw_CONSTRAINT_4x4"]
        assert set(group.complex) == {"index_1", "values"}
        assert len(group.complex["values"][0]) == 1
    index_1, index_2, values = liberty.read_constraints(path)["sg13g2_slgcp_1"][
        ("CLK", "CLK", "min_pulse_width", "fall_constraint")]
    assert (index_1, index_2) == (INDEX_1, None)
    np.testing.assert_allclose(values, [BASE + 0.5 * 4 + 0.25 + 0.1 * k for k in range(4)])


def test_templates_only_with_constraints(constrained, written):
    path, _ = constrained()
    library = liberty.read_library(path)
    pair = library.one("lu_table_template", "CONSTRAINT_4x4")
    assert pair.attributes == {"variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition"}
    assert pair.complex == {"index_1": [["0.02, 0.4, 1.2, 2.4"]], "index_2": [["0.03, 0.6, 1.5, 2.7"]]}
    pulse = library.one("lu_table_template", "mpw_CONSTRAINT_4x4")
    assert pulse.attributes == {"variable_1": "constrained_pin_transition"}
    assert pulse.complex == {"index_1": [["0.02, 0.4, 1.2, 2.4"]]}

    plain = written("tt_1p20V_25C", ("sg13g2_dfrbpq_1",))
    assert [g.args for g in liberty.read_library(plain).find("lu_table_template")] == [["ipora_delay"]]
    assert liberty.read_constraints(plain) == {"sg13g2_dfrbpq_1": {}}


def test_header_without_constraints_is_unchanged(constrained, written):
    path, _ = constrained(("sg13g2_dfrbpq_1",))
    with_constraints = path.read_text().split("  cell (")[0]
    plain = written("tt_1p20V_25C", ("sg13g2_dfrbpq_1",)).read_text().split("  cell (")[0]
    assert with_constraints.startswith(plain)
    assert with_constraints[len(plain):].count("lu_table_template") == 2


# the kit's CONSTRAINT_4x4 slews and the midpoints that a refinement adds, in ns
KIT_INDEX = (0.0186, 0.5164, 1.2633, 2.507)
REFINED_1 = (0.0186, 0.2675, 0.5164, 1.2633, 2.507)
REFINED_2 = (0.0186, 0.5164, 1.2633, 1.8852, 2.507)


def two_tables(kit_facts, index_1, index_2):
    """A setup table of sg13g2_dfrbpq_1 on the kit's index and one of sg13g2_dlhq_1 on the given one."""
    flop = fake_result(kit_facts, "sg13g2_dfrbpq_1", "tt_1p20V_25C")
    latch = fake_result(kit_facts, "sg13g2_dlhq_1", "tt_1p20V_25C")
    plain = constraint_table("D", "CLK", "setup_rising", "rise_constraint", BASE, KIT_INDEX, KIT_INDEX)
    refined = constraint_table("D", "GATE", "setup_falling", "rise_constraint", BASE + 1.0, index_1, index_2)
    return replace(flop, constraints={plain.key: plain}), replace(latch, constraints={refined.key: refined})


def test_the_template_holds_the_common_index_and_each_table_its_own(kit_facts, tmp_path):
    flop, latch = two_tables(kit_facts, REFINED_1, REFINED_2)
    path = tmp_path / "refined.lib"
    liberty.write_library(path, parse("tt_1p20V_25C"), kit_facts["header"], [flop, latch], "pytest")

    library = liberty.read_library(path)
    kit_index = [["0.0186, 0.5164, 1.2633, 2.507"]]
    assert library.one("lu_table_template", "CONSTRAINT_4x4").complex == {"index_1": kit_index, "index_2": kit_index}
    refined = library.one("cell", "sg13g2_dlhq_1").one("pin", "D").one("timing").one("rise_constraint")
    assert refined.complex["index_1"] == [["0.0186, 0.2675, 0.5164, 1.2633, 2.507"]]
    assert refined.complex["index_2"] == [["0.0186, 0.5164, 1.2633, 1.8852, 2.507"]]

    read = liberty.read_constraints(path)
    for result in (flop, latch):
        [(key, table)] = result.constraints.items()
        index_1, index_2, values = read[result.cell.name][key]
        assert (index_1, index_2) == (table.index_1, table.index_2)
        assert values.shape == table.values.shape
        np.testing.assert_allclose(values, table.values, rtol=1e-6)


def test_the_template_does_not_depend_on_the_order_of_the_tables(kit_facts):
    flop, latch = two_tables(kit_facts, REFINED_1, REFINED_2)
    templates = liberty.constraint_templates([flop, latch])
    assert templates == {"CONSTRAINT_4x4": (KIT_INDEX, KIT_INDEX)}
    assert liberty.constraint_templates([latch, flop]) == templates


def test_the_pulse_width_template_takes_the_pulse_width_tables_alone(kit_facts):
    flop = fake_result(kit_facts, "sg13g2_dfrbpq_1", "tt_1p20V_25C")
    setup = constraint_table("D", "CLK", "setup_rising", "rise_constraint", 0.0, REFINED_1, KIT_INDEX)
    pulses = [constraint_table("CLK", "CLK", "min_pulse_width", quantity, 0.5, index)
              for quantity, index in (("rise_constraint", REFINED_2), ("fall_constraint", KIT_INDEX))]
    flop = replace(flop, constraints={table.key: table for table in [setup, *pulses]})
    assert liberty.constraint_templates([flop]) == {"CONSTRAINT_4x4": (REFINED_1, KIT_INDEX),
                                                    "mpw_CONSTRAINT_4x4": (KIT_INDEX,)}


@pytest.mark.parametrize("axis, index_1, index_2", [
    ("index_1", (0.0186, 0.2675, 0.3), KIT_INDEX),
    ("index_2", KIT_INDEX, (0.3, 1.8852, 2.507)),
])
def test_tables_with_one_common_index_value_fail(kit_facts, axis, index_1, index_2):
    flop, latch = two_tables(kit_facts, index_1, index_2)
    theirs = list(index_1 if axis == "index_1" else index_2)
    where = (f"sg13g2_dlhq_1 pin D setup_falling rise_constraint has {axis} {theirs}, but sg13g2_dfrbpq_1 pin D "
             f"setup_rising rise_constraint has {list(KIT_INDEX)}; the CONSTRAINT_4x4 tables have fewer than two "
             f"{axis} values in common")
    with pytest.raises(liberty.LibertyError, match=re.escape(where)):
        liberty.constraint_templates([flop, latch])


def test_a_constraint_on_a_pin_that_is_not_an_input_fails(constrained):
    def edit(results):
        table = constraint_table("Q", "CLK", "setup_rising", "rise_constraint")
        results[0].constraints[table.key] = table

    with pytest.raises(liberty.LibertyError, match="sg13g2_dfrbpq_1: pin Q setup_rising .* not an input"):
        constrained(edit=edit)


def test_a_pulse_width_related_to_another_pin_fails(constrained):
    def edit(results):
        table = constraint_table("RESET_B", "CLK", "min_pulse_width", "rise_constraint")
        results[0].constraints[table.key] = table

    with pytest.raises(liberty.LibertyError, match="related to its own pin"):
        constrained(edit=edit)


@pytest.mark.parametrize("pin, timing_type, quantity, old, new, what", [
    ("D", "setup_rising", "fall_constraint", '"-0.075, -0.065', '"-0.075, -0.0x65',
     r"constrained.lib:\d+: fall_constraint holds a value that is not a number"),
    ("D", "setup_rising", "fall_constraint", '"-0.075, -0.065, ', '"-0.075, ',
     "fall_constraint has 15 values for 4 by 4 index points"),
    ("CLK", "min_pulse_width", "rise_constraint", ', 2.4");', '");', "has 4 values for 3 index points"),
    ("D", "hold_rising", "rise_constraint", '  index_2 ("0.03, 0.6, 1.5, 2.7");\n', "",
     r"constrained.lib:\d+: rise_constraint has no index_2"),
    ("D", "hold_rising", "rise_constraint", '"0.02, 0.4, 1.2, 2.4"', '"0.02, 0.4, 1.2 2.4"',
     r"constrained.lib:\d+: rise_constraint holds a value that is not a number"),
])
def test_reader_fails_on_a_garbled_constraint(constrained, pin, timing_type, quantity, old, new, what):
    path, _ = constrained(("sg13g2_dfrbpq_1",))
    text = path.read_text()
    start = text.index(f"{quantity} (", text.index(f"timing_type : {timing_type};", text.index(f"    pin ({pin}) {{")))
    end = text.index("}", start)
    assert old in text[start:end]
    path.write_text(text[:start] + text[start:end].replace(old, new, 1) + text[end:])
    with pytest.raises(liberty.LibertyError, match=what):
        liberty.read_constraints(path)


# tools on a written clock gate

def test_opensta_reads_our_cells_beside_the_kit(constrained, kit_facts, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    path, _ = constrained()
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {kit_facts['paths'].typical_lib}\nread_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, env={"PATH": os.environ["PATH"]})
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    # 1110 is a port, such as a latch's IQ, that one library has and the other lacks
    assert "Warning 1110" not in output, output
    assert "Warning" not in output, output


def test_written_library_maps(constrained, tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    path, _ = constrained()
    counts = mapping.map_library(path, tmp_path / "yosys")
    assert counts == {"sg13g2_dfrbpq_1": 6, "sg13g2_dlhq_1": 1, "sg13g2_slgcp_1": 1}
