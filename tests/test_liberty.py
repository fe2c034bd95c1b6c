# The Liberty writer and our own reader of what it writes
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from ipora.cells import arcs, characterize, liberty
from ipora.cells.table import Table
from ipora.corners import parse

LOADS = (0.001, 0.0234, 0.3, 0.6, 1.0, 1.5)
SLEWS = (0.0186, 0.0966, 2.5074)
OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"


def fake_result(kit_facts, cell, corner_name):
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
    return characterize.CellResult(view, corner, tables, caps, {}, senses)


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
    assert cell.one("latch").attributes == {"enable": "!CLK", "data_in": "GATE|SCE"}
    assert cell.one("pin", "CLK").attributes["clock_gate_clock_pin"] == "true"
    assert cell.one("pin", "GATE").attributes["clock_gate_enable_pin"] == "true"
    assert cell.one("pin", "SCE").attributes["clock_gate_test_pin"] == "true"
    out = cell.one("pin", "GCLK")
    assert out.attributes["clock_gate_out_pin"] == "true"
    assert out.attributes["function"] == "CLK&IQ"
    (timing,) = out.find("timing")
    assert timing.attributes["related_pin"] == "CLK"
    assert timing.attributes["timing_sense"] == "positive_unate"
