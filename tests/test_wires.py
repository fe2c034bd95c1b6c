# Wire resistance at a corner's temperature, with the TC1 of the process specification
import re

import pytest

from conftest import ROOT
from ipora import cli, kit
from ipora.cells import liberty
from ipora.nets import rc, spef, wires
from ipora.opensta import dcalc

CASES = ROOT / "tests" / "cases"
MANIFEST = CASES / "nets.csv"
TWO_NETS = ROOT / "tests" / "fixtures" / "spef" / "two_nets_mapped.spef"
GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
SLOW = ROOT / "liberty" / "ipora_sg13g2_ss_1p08V_125C.lib"
CORNER = "ss_1p08V_125C"
CELL = "sg13g2_dfrbpq_1"
SLEW_NS = 0.0576
# TC1 in ppm/K and the page of the specification it stands on
SPEC_TC1 = {"Metal1": (3400, 14), "Metal2": (3500, 14), "Metal3": (3500, 15), "Metal4": (3500, 15),
            "Metal5": (3500, 15), "TopMetal1": (3700, 15), "TopMetal2": (3800, 15)}

ROUTING = {"Metal1": kit.RoutingLayer("Metal1", "HORIZONTAL", 0.16, 0.135, 1),
           "Metal2": kit.RoutingLayer("Metal2", "VERTICAL", 0.20, 0.103, 2),
           "Metal3": kit.RoutingLayer("Metal3", "HORIZONTAL", 0.20, 0.103, 3),
           "Metal5": kit.RoutingLayer("Metal5", "HORIZONTAL", 0.20, 0.103, 4)}
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal5": 3500e-6}

LEF = """LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.16 ;
  RESISTANCE RPERSQ 0.135 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.103 ;
END Metal2
"""

# a horizontal Metal1 run of 10 um, then a bend
PLACED = """*SPEF "IEEE 1481-1998"
*DESIGN "placed"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET w 3
*CONN
*I d:Q O *C 0 0
*I s:D I *C 12 5
*N w:1 *C 10 0
*CAP
1 w:1 2
2 s:D 1
*RES
1 d:Q w:1 8.4375
2 w:1 s:D 20
*END
"""


@pytest.fixture(scope="module")
def spec_text():
    return kit.process_spec_text(kit.kit_paths().process_spec)


@pytest.fixture(scope="module")
def spec_tc1(spec_text):
    return {layer: value.per_k for layer, value in kit.parse_metal_tc1(spec_text, "specification").items()}


@pytest.fixture(scope="module")
def section(spec_text):
    """Section 2.13 alone, through the heading of 2.14 that ends it."""
    start = re.search(r"^\s*" + re.escape(kit.METAL_TC1_SECTION) + r"\s*$", spec_text, re.M).start()
    end = re.compile(r"^\s*2\.14 .*$", re.M).search(spec_text, start).end()
    return spec_text[start:end] + "\n"


def segment(r_ohm, start=(0.0, 0.0), end=(10.0, 0.0)) -> rc.RCTree:
    places = {node: place for node, place in (("d:Q", start), ("s:D", end)) if place is not None}
    return rc.RCTree("w", "d:Q", ["d:Q", "s:D"], [-1, 0], [0.0, r_ohm], [0.0, 1.0], {"s:D": 1}, coordinates=places)


# TC1 of the process specification

def test_the_specification_gives_seven_metals_with_their_pages():
    found = kit.read_metal_tc1(kit.kit_paths().process_spec)
    assert {layer: (value.ppm_per_k, value.page) for layer, value in found.items()} == SPEC_TC1
    assert found["TopMetal2"].name == "TC1RSTM2" and found["Metal1"].per_k == pytest.approx(3400e-6)


def test_the_section_alone_reads_alike(section):
    found = kit.parse_metal_tc1(section, "section")
    assert {layer: value.ppm_per_k for layer, value in found.items()} == {k: v for k, (v, _) in SPEC_TC1.items()}


def garbled(section, name, old, new):
    lines = section.split("\n")
    number = next(k for k, line in enumerate(lines) if name in line)
    assert old in lines[number]
    lines[number] = lines[number].replace(old, new)
    return "\n".join(lines), number + 1


@pytest.mark.parametrize("name, old, new", [("TC1RSMET3", "3500", "abcd"), ("TC1RSTM1", "ppm/K", "     ")])
def test_a_garbled_value_fails_with_its_line(section, name, old, new):
    text, line = garbled(section, name, old, new)
    with pytest.raises(kit.KitError, match=re.escape(f"section:{line}: cannot read the value of {name}")):
        kit.parse_metal_tc1(text, "section")


def test_a_removed_layer_fails_naming_it(section):
    text = "\n".join(line for line in section.split("\n") if "TC1RSTM2" not in line)
    with pytest.raises(kit.KitError, match="section 2.13 gives no TC1 for TopMetal2$"):
        kit.parse_metal_tc1(text, "section")


@pytest.mark.parametrize("twice", [True, False])
def test_a_second_heading_or_none_fails(section, twice):
    heading = kit.METAL_TC1_SECTION
    text = section + section if twice else section.replace(heading, "2.13 Resistances")
    with pytest.raises(kit.KitError, match=f"found {2 if twice else 0} times, not once"):
        kit.parse_metal_tc1(text, "section")


def test_metal1_at_125_c_by_hand(spec_tc1):
    tree = segment(100.0)
    layers = wires.from_manifest(tree, "Metal1", spec_tc1)
    hot = wires.at_temperature(tree, layers, 125.0)
    # 1 + 3400e-6 * (398.15 - 300) = 1.33371
    assert hot.r_ohm[1] / tree.r_ohm[1] == pytest.approx(1 + spec_tc1["Metal1"] * (398.15 - 300), rel=1e-9)
    assert hot.r_ohm[1] / tree.r_ohm[1] == pytest.approx(1.33371, rel=1e-9)


# layers from coordinates

@pytest.mark.parametrize("off, known", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_a_layer_matches_within_five_percent_of_r_per_length(off, known):
    # R/length set so that Metal1's 0.84375 ohm/um lies the fraction off away from it
    tree = segment(10 * 0.84375 / (1 + off))
    found = wires.from_coordinates(tree, ROUTING, TC1, "test")
    if known:
        assert found.layer == {1: "Metal1"} and found.tc1_per_k == {1: 3400e-6} and not found.unknown
    else:
        assert not found.tc1_per_k and "no routing layer of that direction" in found.unknown[1]


def test_a_straight_run_of_the_other_direction_is_unknown():
    found = wires.from_coordinates(segment(8.4375, end=(0.0, 10.0)), ROUTING, TC1, "test")
    assert "is VERTICAL" in found.unknown[1] and "Metal1 matches it but runs HORIZONTAL" in found.unknown[1]


@pytest.mark.parametrize("end, reason", [((10.0, 1.0), "bends"), ((0.0, 0.0), "zero length"),
                                         (None, "no coordinates for s:D")])
def test_a_bend_a_point_or_a_missing_place_is_unknown(end, reason):
    found = wires.from_coordinates(segment(8.4375, end=end), ROUTING, TC1, "test")
    assert not found.tc1_per_k and reason in found.unknown[1]


def test_two_layers_with_one_tc1_give_it():
    found = wires.from_coordinates(segment(5.15), ROUTING, TC1, "test")
    assert found.layer == {1: "one of Metal3, Metal5"} and found.tc1_per_k == {1: 3500e-6}


@pytest.mark.parametrize("order", [("Metal3", "Metal5"), ("Metal5", "Metal3")])
def test_two_layers_with_different_tc1_are_unknown(order):
    routing = {name: ROUTING[name] for name in order}
    found = wires.from_coordinates(segment(5.15), routing, {**TC1, "Metal5": 3700e-6}, "test")
    assert not found.tc1_per_k and "whose TC1 differ" in found.unknown[1]


def test_a_layer_without_tc1_is_unknown():
    found = wires.from_coordinates(segment(8.4375), ROUTING, {"Metal2": 3500e-6}, "test")
    assert "no TC1 is known for Metal1" in found.unknown[1]


def test_a_resistor_of_unknown_layer_is_held_at_nominal():
    tree = rc.RCTree("w", "d:Q", ["d:Q", "w:1", "s:D"], [-1, 0, 1], [0.0, 8.4375, 20.0], [0.0, 2.0, 1.0], {"s:D": 2},
                     coordinates={"d:Q": (0.0, 0.0), "w:1": (10.0, 0.0), "s:D": (12.0, 5.0)})
    found = wires.from_coordinates(tree, ROUTING, TC1, "test")
    hot = wires.at_temperature(tree, found, 125.0)
    assert hot.r_ohm[1] == pytest.approx(8.4375 * 1.33371, rel=1e-9) and hot.r_ohm[2] == 20.0
    assert hot.coordinates == tree.coordinates
    (line,) = wires.held_lines(found, tree)
    assert line.startswith("w: resistor w:1 to s:D, 20 ohm, held at nominal: (10, 0) to (12, 5) bends")


# layers from the manifest

def test_one_layer_gives_every_resistor_its_tc1(spec_tc1):
    tree = spef.pick_net(CASES / "single_rc_00.spef")
    found = wires.from_manifest(tree, "Metal4", spec_tc1)
    assert found.layer == {1: "Metal4"} and found.tc1_per_k == {1: pytest.approx(3500e-6)} and not found.unknown


def test_several_layers_of_one_tc1_give_it(spec_tc1):
    tree = spef.pick_net(CASES / "branching_tree_08.spef")
    found = wires.from_manifest(tree, "Metal3+Metal4", spec_tc1)
    assert list(set(found.tc1_per_k.values())) == [pytest.approx(3500e-6)] and not found.unknown
    assert set(found.layer.values()) == {"one of Metal3, Metal4"}


@pytest.mark.parametrize("field", ["Metal1+Metal3", "Metal3+Metal1"])
def test_several_layers_of_different_tc1_leave_every_resistor_unknown(spec_tc1, field):
    tree = spef.pick_net(CASES / "branching_tree_08.spef")
    found = wires.from_manifest(tree, field, spec_tc1)
    assert not found.tc1_per_k and len(found.unknown) == len(wires.resistors(tree))
    assert "whose TC1 differ" in found.unknown[1]


def test_an_unknown_layer_name_fails(spec_tc1):
    with pytest.raises(wires.WireError, match="layer 'Metal9' of tests/cases/nets.csv has no TC1"):
        wires.from_manifest(spef.pick_net(CASES / "single_rc_00.spef"), "Metal9", spec_tc1)


def test_none_on_a_net_with_resistors_leaves_them_unknown(spec_tc1):
    found = wires.from_manifest(spef.pick_net(CASES / "single_rc_00.spef"), "none", spec_tc1)
    assert not found.tc1_per_k and found.unknown == {1: "tests/cases/nets.csv gives the net no layer"}


# ipora spef

def spef_command(capsys, *arguments):
    code = cli.main(["spef", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_spef_of_a_generated_net_scales_by_its_layer(capsys, tmp_path):
    source = CASES / "resistive_line_01.spef"
    code, out, _ = spef_command(capsys, source, "--corner", CORNER, "--out", tmp_path, "--manifest", MANIFEST)
    assert code == 0
    written = tmp_path / f"resistive_line_01_{CORNER}.spef"
    ratio = spef.pick_net(written).total_res_ohm / spef.pick_net(source).total_res_ohm
    # Metal1, 1 + 3400e-6 * 98.15, to the six digits of the written values
    assert f"{ratio:.6g}" == f"{1 + 3400e-6 * 98.15:.6g}" == "1.33371"
    assert "ratio 1.33371; 0 of 20 resistors held at nominal" in out
    comment = next(line for line in written.read_text().splitlines() if line.startswith("// written by ipora spef"))
    assert "at 125 C" in comment and "T0 300 K" in comment and "section 2.13" in comment


def test_spef_from_coordinates_holds_the_bend_at_nominal(capsys, tmp_path):
    spef_path = tmp_path / "placed.spef"
    spef_path.write_text(PLACED)
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF)
    code, out, _ = spef_command(capsys, spef_path, "--corner", CORNER, "--out", tmp_path / "out", "--lef", lef)
    assert code == 0
    hot = spef.pick_net(tmp_path / "out" / f"placed_{CORNER}.spef")
    assert hot.r_ohm == [0.0, pytest.approx(8.4375 * 1.33371, rel=1e-5), 20.0]
    assert "1 of 2 resistors held at nominal" in out
    assert "  w: resistor w:1 to s:D, 20 ohm, held at nominal: (10, 0) to (12, 5) bends" in out


def test_spef_of_several_nets_without_a_name_writes_them_all(capsys, tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF)
    code, out, _ = spef_command(capsys, TWO_NETS, "--corner", CORNER, "--out", tmp_path, "--lef", lef)
    assert code == 0
    assert [tree.name for tree in spef.read_spef(tmp_path / f"two_nets_mapped_{CORNER}.spef")] == ["a", "b"]
    assert "2 of 2 resistors held at nominal" in out and "3 of 3 resistors held at nominal" in out


def test_spef_without_its_lef_fails(capsys, tmp_path, monkeypatch):
    absent = tmp_path / "absent.lef"
    code, _, err = spef_command(capsys, TWO_NETS, "--corner", CORNER, "--out", tmp_path, "--lef", absent)
    assert code == 1 and f"{absent}: file not found" in err
    monkeypatch.delenv("FLOW_HOME", raising=False)
    code, _, err = spef_command(capsys, TWO_NETS, "--corner", CORNER, "--out", tmp_path)
    assert code == 1 and "FLOW_HOME is not set" in err


def test_spef_without_a_readable_tc1_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "process_spec_text", lambda path: "no section of resistances here\n")
    code, _, err = spef_command(capsys, CASES / "single_rc_00.spef", "--corner", CORNER, "--out", tmp_path,
                                "--manifest", MANIFEST)
    assert code == 1 and "found 0 times, not once" in err
    assert not list(tmp_path.iterdir())


def test_spef_beside_the_manifest_without_a_row_fails(capsys, tmp_path):
    (tmp_path / "nets.csv").write_text(MANIFEST.read_text())
    (tmp_path / "other.spef").write_text((CASES / "single_rc_00.spef").read_text())
    code, _, err = spef_command(capsys, tmp_path / "other.spef", "--corner", CORNER, "--out", tmp_path / "out",
                                "--manifest", tmp_path / "nets.csv")
    assert code == 1 and "has 0 rows for other.spef, not one" in err


def test_spef_of_one_gcd_net_holds_every_resistor_at_nominal(capsys, tmp_path):
    assert cli.main(["spef", str(GCD), "--net", "net72", "--corner", "ss_1p08V_125C", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("net net72: 412.107 ohm at 300 K, 412.107 ohm at 125 C, ratio 1; "
                               "12 of 12 resistors held at nominal")
    held = [line for line in lines if line.startswith("  net72: resistor ")]
    assert len(held) == 12 and all("held at nominal: no coordinates for " in line for line in held)
    written = spef.read_spef(tmp_path / "gcd_ss_1p08V_125C.spef")
    assert [tree.name for tree in written] == ["net72"]
    assert written[0].r_ohm == spef.pick_net(GCD, "net72").r_ohm


# the written SPEF in OpenSTA

def opensta_wire_delays(spef_path, folder) -> dict[str, float]:
    """dmp_ceff_elmore's wire delay to the one sink of a net of tests/cases, per edge, with OpenSTA
    reading the file itself under the net's own names."""
    folder.mkdir(parents=True)
    tree = spef.pick_net(spef_path)
    cells = {cell.args[0]: {pin.args[0]: pin.attributes.get("direction", "") for pin in cell.find("pin")}
             for cell in liberty.read_library(SLOW).find("cell") if cell.args[0] == CELL}
    receivers = {sink: dcalc.Receiver(CELL, "D") for sink in tree.sinks}
    (folder / "dcalc.v").write_text(dcalc.verilog_text([tree], CELL, {"Q": tree.name}, cells, receivers))
    (folder / "liberty.list").write_text(f"{SLOW}\n")
    instance = tree.driver.partition(dcalc.DELIMITER)[0]
    env = {"IPORA_LIBERTY_LIST": str(folder / "liberty.list"), "IPORA_VERILOG": str(folder / "dcalc.v"),
           "IPORA_TOP": dcalc.TOP, "IPORA_SPEF": str(spef_path), "IPORA_NET": tree.name, "IPORA_DRIVER": instance,
           "IPORA_DRIVER_PIN": "Q", "IPORA_CLOCK_PIN": "CLK", "IPORA_CLOCK_PORT": f"{instance}_CLK",
           "IPORA_CLOCK_SLEW_NS": f"{SLEW_NS}", "IPORA_CALCULATOR": "dmp_ceff_elmore",
           "IPORA_ENABLE_PORT": "none"}
    output, returncode = dcalc.run_script(env, folder)
    result = dcalc.parse_output(output, tree, returncode=returncode)
    (sink,) = tree.sinks
    return {edge: result.sinks[sink][edge]["wire_delay_ps"] for edge in dcalc.EDGES}


def test_opensta_reads_the_written_spef_with_its_resistance_at_125_c(capsys, tmp_path):
    source = CASES / "single_rc_00.spef"
    assert spef_command(capsys, source, "--corner", CORNER, "--out", tmp_path, "--manifest", MANIFEST)[0] == 0
    nominal = opensta_wire_delays(source, tmp_path / "nominal")
    hot = opensta_wire_delays(tmp_path / f"single_rc_00_{CORNER}.spef", tmp_path / "hot")

    # Metal4: 1 + 3500e-6 * 98.15 = 1.343525. dmp_ceff_elmore gives the time from the driver's
    # waveform to the load's rather than R*C itself, and that waveform moves with the wire: on this
    # net the ratio came 0.16 (rise) and 0.22 (fall) percent under the resistance ratio, where a
    # TC1 100 ppm/K away moves it by 0.73 percent.
    for edge in dcalc.EDGES:
        assert hot[edge] / nominal[edge] == pytest.approx(1 + 3500e-6 * 98.15, rel=0.003), edge


# the deliberate bug of the wire scaling

def test_wire_tc1_sign_patch_makes_a_hot_wire_less_resistive(tmp_path, monkeypatch):
    from conftest import patched_module
    bad = patched_module(ROOT / "tests" / "faults" / "wire_tc1_sign.patch", "nets/wires", tmp_path, monkeypatch)
    tree = spef.pick_net(ROOT / "tests" / "cases" / "resistive_line_01.spef")
    layers = wires.from_manifest(tree, "Metal1", {"Metal1": 3400e-6})
    hot = bad.at_temperature(tree, layers, 125.0)
    assert hot.total_res_ohm / tree.total_res_ohm == pytest.approx(1 - 3400e-6 * 98.15, rel=1e-12)
    assert wires.at_temperature(tree, layers, 125.0).total_res_ohm / tree.total_res_ohm == pytest.approx(
        1 + 3400e-6 * 98.15, rel=1e-12)


def test_wire_tc1_reader_sign_patch_reads_negative_coefficients(tmp_path, monkeypatch):
    from conftest import patched_module
    bad = patched_module(ROOT / "tests" / "faults" / "wire_tc1_reader_sign.patch", "kit", tmp_path, monkeypatch)
    read = bad.read_metal_tc1(kit.kit_paths().process_spec)
    assert {layer: value.ppm_per_k for layer, value in read.items()} == {
        layer: -ppm for layer, (ppm, _) in SPEC_TC1.items()}


@pytest.mark.parametrize("name", ["wire_tc1_sign", "wire_tc1_reader_sign"])
def test_wire_faults_name_the_gating_row_of_the_fault_bench(name):
    import tomllib
    data = tomllib.loads((ROOT / "signoff" / "ipora.toml").read_text())
    specs = {entry["name"]: entry for entry in data["spec"]}
    fault = next(entry for entry in data["fault"] if entry["name"] == name)
    row = "solver_fault_dfrbpq_1_q_wire_t_delay"
    assert fault["patch"] == f"tests/faults/{name}.patch" and fault["fails"] == f"spec:{row}"
    assert specs[row]["figure"] == "solver_fault_dfrbpq_1_q.solver_wire_t_delay_ratio" and specs[row]["max"] == 1
    assert not specs[row].get("stretch")
