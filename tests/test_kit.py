"""Kit readers, on tiny files of our own and on the installed kit."""

import re

import pytest

from ipora.kit import (DRIVERS, Device, KitError, cell_area, check_drivers, flow_tech_lef, kit_paths,
                       output_stage_input, read_cdl, read_lef_routing, read_lef_sizes, read_liberty_header, read_subckt,
                       read_verilog_function)


def raises_naming(path, line=None):
    where = f"{path}:{line}:" if line is not None else f"{path}"
    return pytest.raises(KitError, match=re.escape(where))


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def kit():
    return kit_paths()


# paths

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        kit_paths("nokit")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_paths()


def test_corner_without_shipped_liberty_raises(kit):
    with pytest.raises(KitError, match="ss_0p90V_m40C"):
        kit.liberty("ss_0p90V_m40C")


# CDL

CDL = """\
.SUBCKT cell_a Q D VDD VSS
{pininfo}
.ENDS
"""


def test_cdl_reads_tiny_file(tmp_path):
    path = write(tmp_path, "a.cdl", CDL.format(pininfo="*.PININFO D:I Q:O VDD:B VSS:B"))
    assert read_cdl(path) == {"cell_a": [("Q", "O"), ("D", "I"), ("VDD", "B"), ("VSS", "B")]}


@pytest.mark.parametrize("pininfo, line", [
    ("* no pin directions", 1),
    ("*.PININFO D:I Q:O VDD:B VSS:B X:I", 2),
    ("*.PININFO D:I Q:O VDD:B", 1),
    ("*.PININFO D:Z Q:O VDD:B VSS:B", 2),
    ("*.PININFO D-I Q:O VDD:B VSS:B", 2),
])
def test_cdl_garbled(tmp_path, pininfo, line):
    path = write(tmp_path, "a.cdl", CDL.format(pininfo=pininfo))
    with raises_naming(path, line):
        read_cdl(path)


def test_cdl_missing_file(tmp_path):
    with raises_naming(tmp_path / "none.cdl"):
        read_cdl(tmp_path / "none.cdl")


def test_check_drivers_keeps_order():
    cdl = {name: [] for name in DRIVERS if name != "sg13g2_dlhq_1"}
    present, missing = check_drivers(cdl)
    assert present == [name for name in DRIVERS if name != "sg13g2_dlhq_1"]
    assert missing == ["sg13g2_dlhq_1"]


# Liberty header

LIBERTY = """\
/* tiny header */
library (tiny) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (cell_a) {
"""


def test_liberty_reads_tiny_header(tmp_path):
    header = read_liberty_header(write(tmp_path, "a.lib", LIBERTY))
    assert header.delay_index_1 == (0.1, 0.2)
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.2;", "nom_voltage : one;", "a.lib:13: nom_voltage"),
    ("  nom_voltage : 1.2;\n", "", "no nom_voltage"),
    ("(TIMING_DELAY_7x7ds1)", "(OTHER)", "TIMING_DELAY_7x7ds1"),
    ("library (tiny) {", "", "no library group"),
    ("time_unit : \"1ns\";", "time_unit = 1ns", "a.lib:7:"),
])
def test_liberty_garbled(tmp_path, old, new, message):
    path = write(tmp_path, "a.lib", LIBERTY.replace(old, new))
    with pytest.raises(KitError, match=re.escape(message)) as raised:
        read_liberty_header(path)
    assert str(path) in str(raised.value)


def test_liberty_missing_file(tmp_path):
    with raises_naming(tmp_path / "none.lib"):
        read_liberty_header(tmp_path / "none.lib")


# LEF

def test_lef_garbled_size(tmp_path):
    path = write(tmp_path, "a.lef", "MACRO cell_a\n  SIZE 1.0 BY ;\nEND cell_a\n")
    with raises_naming(path, 2):
        read_lef_sizes(path)


def test_lef_missing_file_and_cell(tmp_path):
    with raises_naming(tmp_path / "none.lef"):
        read_lef_sizes(tmp_path / "none.lef")
    with pytest.raises(KitError, match="cell_b"):
        cell_area({"cell_a": (1.0, 2.0)}, "cell_b")


# routing layers of a technology LEF

TECH_LEF = """VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Cont
  TYPE CUT ;
  RESISTANCE 22.0 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  RESISTANCE RPERSQ 0.135 ; # sheet resistance
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.103 ;
END Metal2

VIA Via1_XX DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
END Via1_XX

END LIBRARY
"""


def test_lef_routing_reads_tiny_file(tmp_path):
    layers = read_lef_routing(write(tmp_path, "tech.lef", TECH_LEF))
    assert list(layers) == ["Metal1", "Metal2"]
    first = layers["Metal1"]
    assert (first.direction, first.width_um, first.rpersq_ohm, first.line) == ("HORIZONTAL", 0.16, 0.135, 15)
    assert first.ohm_per_um == pytest.approx(0.84375)
    assert layers["Metal2"].direction == "VERTICAL"


@pytest.mark.parametrize("old, new, line, message", [
    ("  WIDTH 0.20 ;", "  WIDTH 0.2O ;", 30, "WIDTH of layer Metal2 is not a number"),
    ("  WIDTH 0.20 ;", "  WIDTH 0.20 0.3 ;", 30, "not 'WIDTH value ;'"),
    ("  WIDTH 0.20 ;", "  WIDTH 0 ;", 30, "must be positive"),
    ("  RESISTANCE RPERSQ 0.103 ;", "  RESISTANCE 0.103 ;", 31, "not 'RESISTANCE RPERSQ value ;'"),
    ("  DIRECTION VERTICAL ;", "  DIRECTION DIAG45 ;", 29, "DIRECTION of layer Metal2 is 'DIAG45'"),
    ("  DIRECTION VERTICAL ;", "  DIRECTION VERTICAL ;\n  DIRECTION VERTICAL ;", 30, "given twice"),
    ("  DIRECTION VERTICAL ;\n", "", 27, "routing layer Metal2 has no DIRECTION"),
    ("  RESISTANCE RPERSQ 0.103 ;\n", "", 27, "routing layer Metal2 has no RESISTANCE"),
    ("  TYPE ROUTING ;\n  DIRECTION VERTICAL", "  DIRECTION VERTICAL", 27, "layer Metal2 has no TYPE"),
    ("  WIDTH 0.20 ;", "  WIDTH 0.20", 30, "WIDTH of layer Metal2 is not 'WIDTH value ;'"),
    ("  RESISTANCE RPERSQ 0.103 ;", "  RESISTANCE RPERSQ 0.103", 32, "has no ';' before this END"),
    ("END Metal2", "END Metal3", 32, "END Metal3 inside LAYER Metal2"),
])
def test_lef_routing_garbled(tmp_path, old, new, line, message):
    assert TECH_LEF.count(old) == 1
    path = write(tmp_path, "tech.lef", TECH_LEF.replace(old, new))
    with pytest.raises(KitError, match=re.escape(f"{path}:{line}:") + ".*" + re.escape(message)):
        read_lef_routing(path)


def test_lef_routing_without_end_or_routing_layer_fails(tmp_path):
    path = write(tmp_path, "tech.lef", TECH_LEF.replace("END Metal2\n", ""))
    with pytest.raises(KitError, match=re.escape(f"{path}:37: END Via1_XX inside LAYER Metal2")):
        read_lef_routing(path)
    path = write(tmp_path, "open.lef", "LAYER Metal1\n  TYPE ROUTING ;\n")
    with pytest.raises(KitError, match=re.escape(f"{path}:1: LAYER Metal1 has no END")):
        read_lef_routing(path)
    path = write(tmp_path, "cut.lef", "LAYER Cont\n  TYPE CUT ;\nEND Cont\n")
    with pytest.raises(KitError, match="no LAYER of TYPE ROUTING"):
        read_lef_routing(path)


def test_lef_routing_missing_file(tmp_path):
    with raises_naming(tmp_path / "none.lef"):
        read_lef_routing(tmp_path / "none.lef")


def test_flow_tech_lef_needs_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(KitError, match="FLOW_HOME is not set"):
        flow_tech_lef()


def test_flow_tech_lef_routing_layers():
    layers = read_lef_routing(flow_tech_lef())
    assert list(layers) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert [layers[name].direction for name in ("Metal1", "Metal2", "TopMetal2")] == ["HORIZONTAL", "VERTICAL",
                                                                                       "HORIZONTAL"]
    assert (layers["Metal1"].width_um, layers["Metal1"].rpersq_ohm) == (0.16, 0.135)
    assert (layers["TopMetal1"].width_um, layers["TopMetal1"].rpersq_ohm) == (1.64, 0.021)


# SPICE netlist and output stage

def test_subckt_garbled_device(tmp_path):
    path = write(tmp_path, "a.spice", ".subckt cell_a Q D VDD VSS\n"
                 "XN0 Q D VSS VSS nmos w=1u\nXP0 Q D VDD pmos w=1u\n.ends\n")
    with raises_naming(path, 3):
        read_subckt(path, "cell_a")
    with raises_naming(path):
        read_subckt(path, "cell_b")


def test_subckt_missing_file(tmp_path):
    with raises_naming(tmp_path / "none.spice"):
        read_subckt(tmp_path / "none.spice", "cell_a")


def mos(name, drain, gate, source, model):
    return Device(name, drain, gate, source, "VSS" if "nmos" in model else "VDD", model, {})


@pytest.mark.parametrize("devices", [
    [mos("XN0", "Y", "A", "VSS", "sg13_lv_nmos"), mos("XN1", "Y", "B", "VSS", "sg13_lv_nmos")],
    [mos("XN0", "Y", "CK", "A", "sg13_lv_nmos"), mos("XP0", "Y", "CKB", "A", "sg13_lv_pmos")],
])
def test_output_stage_must_be_one_inverter(devices):
    with pytest.raises(KitError, match="output Y .*XN0"):
        output_stage_input(devices, "Y")


# Verilog

UDP = """\
primitive ihp_dff (q, v, clk, d, xcr);
  output q;
  reg q;
  input v, clk, d, xcr;
  table
    ? (01) 0 ? : ? : 0;
    ? (01) 1 ? : ? : 1;
  endtable
endprimitive
"""

VERILOG = """\
module cell_a (Q, CLK, D);
  output Q;
  input CLK, D;
  reg notifier;
  wire delayed_CLK, delayed_D, iq, xcr;
  buf (xcr, 0);
  ihp_dff (iq, notifier, delayed_CLK, delayed_D, xcr);
  buf (Q, iq);
endmodule
"""


def test_verilog_reads_tiny_module(tmp_path):
    function = read_verilog_function(write(tmp_path, "a.v", VERILOG), write(tmp_path, "u.v", UDP), "cell_a")
    assert (function.kind, function.clocked_on, function.next_state) == ("ff", "CLK", "D")


@pytest.mark.parametrize("old, new, line", [
    ("buf (Q, iq);", "frob (Q, iq);", 8),
    ("buf (Q, iq);", "assign Q = iq;", 8),
    ("buf (Q, iq);", "buf (Q, stray);", None),
])
def test_verilog_garbled(tmp_path, old, new, line):
    path = write(tmp_path, "a.v", VERILOG.replace(old, new))
    with raises_naming(path, line):
        read_verilog_function(path, write(tmp_path, "u.v", UDP), "cell_a")


def test_verilog_missing_files(tmp_path):
    with raises_naming(tmp_path / "none.v"):
        read_verilog_function(tmp_path / "none.v", write(tmp_path, "u.v", UDP), "cell_a")
    with raises_naming(tmp_path / "none_udp.v"):
        read_verilog_function(write(tmp_path, "a.v", VERILOG), tmp_path / "none_udp.v", "cell_a")


# installed kit

def test_kit_drivers_and_pins(kit):
    cdl = read_cdl(kit.cdl)
    assert check_drivers(cdl) == (list(DRIVERS), [])
    assert cdl["sg13g2_dfrbpq_1"] == [
        ("Q", "O"), ("CLK", "I"), ("D", "I"), ("RESET_B", "I"), ("VDD", "B"), ("VSS", "B")]


def test_kit_liberty_headers(kit):
    typical = read_liberty_header(kit.liberty("tt_1p20V_25C"))
    assert (typical.time_unit, typical.voltage_unit, typical.current_unit, typical.leakage_power_unit) == (
        "1ns", "1V", "1uA", "1pW")
    assert typical.capacitive_load_unit == (1, "pf")
    assert {typical.thresholds[f"{kind}_threshold_pct_{edge}"]
            for kind in ("input", "output") for edge in ("rise", "fall")} == {50}
    assert {typical.thresholds[f"slew_lower_threshold_pct_{edge}"] for edge in ("rise", "fall")} == {20}
    assert {typical.thresholds[f"slew_upper_threshold_pct_{edge}"] for edge in ("rise", "fall")} == {80}
    assert (typical.nom_voltage, typical.nom_temperature) == (1.2, 25)
    assert len(typical.delay_index_1) == len(typical.delay_index_2) == 7
    assert typical.delay_index_1[::6] == (0.0186, 2.5074)
    assert typical.delay_index_2[::6] == (0.001, 0.3)

    slow = read_liberty_header(kit.liberty("ss_1p08V_125C"))
    assert (slow.nom_voltage, slow.nom_temperature) == (1.08, 125)


def test_kit_lef_area(kit):
    assert cell_area(read_lef_sizes(kit.lef), "sg13g2_dfrbpq_1") == pytest.approx(12.96 * 3.78)


@pytest.mark.parametrize("cell, stages", [
    ("sg13g2_dfrbp_2", {"Q": "net1", "Q_N": "net5"}),
    ("sg13g2_dfrbpq_1", {"Q": "net1"}),
    ("sg13g2_sdfbbp_1", {"Q": "pre_qb", "Q_N": "pre_q"}),
    ("sg13g2_dlhq_1", {"Q": "qint_b"}),
    ("sg13g2_slgcp_1", {"GCLK": "net5"}),
])
def test_kit_output_stage_inputs(kit, cell, stages):
    _, devices = read_subckt(kit.spice, cell)
    assert {output: output_stage_input(devices, output) for output in stages} == stages


def test_kit_flip_flop_functions(kit):
    dfrbpq = read_verilog_function(kit.verilog, kit.udp, "sg13g2_dfrbpq_1")
    assert (dfrbpq.kind, dfrbpq.clocked_on, dfrbpq.next_state, dfrbpq.clear) == ("ff", "CLK", "D", "!RESET_B")
    assert dfrbpq.outputs == {"Q": "IQ"}

    dfrbp = read_verilog_function(kit.verilog, kit.udp, "sg13g2_dfrbp_2")
    assert dfrbp.outputs == {"Q": "IQ", "Q_N": "IQN"}

    scan = read_verilog_function(kit.verilog, kit.udp, "sg13g2_sdfbbp_1")
    assert (scan.clear, scan.preset) == ("!RESET_B", "!SET_B")
    assert (scan.clear_preset_var1, scan.clear_preset_var2) == ("H", "L")
    assert scan.next_state == "(D&!SCE)|(SCD&SCE)"
    assert scan.inputs == ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")


def test_kit_latch_and_clock_gate_functions(kit):
    latch = read_verilog_function(kit.verilog, kit.udp, "sg13g2_dlhq_1")
    assert (latch.kind, latch.enable, latch.data_in, latch.clocked_on) == ("latch", "GATE", "D", None)

    gate = read_verilog_function(kit.verilog, kit.udp, "sg13g2_slgcp_1")
    assert (gate.kind, gate.enable, gate.data_in) == ("clock_gate", "!CLK", "GATE|SCE")
    assert gate.outputs == {"GCLK": "CLK&IQ"}
