# OpenSTA's delay calculators on our nets: the parser, the failing rules, and one point against ngspice
import shutil
import subprocess

import pytest

from conftest import ROOT
from ipora import kit
from ipora.nets import rc, spef
from ipora.nets.receivers import library_subset
from ipora.opensta import dcalc
from ipora.run import spice

FIXTURE = ROOT / "tests" / "fixtures" / "dcalc" / "single_rc_00_dmp_ceff_elmore.log"
OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
SLOW = ROOT / "liberty" / "ipora_sg13g2_ss_1p08V_125C.lib"
CELL = "sg13g2_dfrbpq_1"
SLEW_NS = 0.0576
VDD = 1.2
SINK = "single_rc_00_s0:D"
# a factor of 2 on a wire delay lies far outside this
WIRE_TOLERANCE = 0.15


def single_rc() -> rc.RCTree:
    return spef.read_spef(ROOT / "tests" / "cases" / "single_rc_00.spef")[0]


def receivers(tree: rc.RCTree) -> dict[str, dcalc.Receiver]:
    return {pin: dcalc.Receiver(CELL, "D") for pin in tree.sinks}


def run(folder, calculator="dmp_ceff_elmore", libraries=(OURS,), **options) -> dcalc.DcalcResult:
    tree = single_rc()
    return dcalc.run_dcalc(tree, CELL, "Q", receivers(tree), list(libraries), SLEW_NS, calculator, folder, **options)


def fixture_text() -> str:
    return FIXTURE.read_text()


# the parser on committed output

def test_parser_reads_the_committed_output():
    result = dcalc.parse_output(fixture_text(), single_rc())
    assert result.calculator == "dmp_ceff_elmore"
    assert result.driver_library == "ipora_sg13g2_tt_1p20V_25C"
    assert result.driver["rise"]["delay_ps"] == 437.569458
    assert result.driver["fall"]["slew_ps"] == 326.651276
    assert result.driver["rise"]["report_delay_ps"] == 443.052
    assert result.sinks[SINK]["rise"]["wire_delay_ps"] == 22.000885
    assert result.pin_cap_ff[SINK] == {"min": 1.720419948, "max": 1.720430007, "rise": 1.72043}
    assert result.net_cap_ff["total"] == (101.195511, 101.195526)
    assert result.notes == []


def test_garbled_line_fails():
    text = fixture_text().replace("Table value = 0.443052", "Table valeu = 0.443052")
    with pytest.raises(dcalc.DcalcError, match="Table valeu"):
        dcalc.parse_output(text, single_rc())


@pytest.mark.parametrize("line", ["Warning 1640: single_rc_00 has no driver.", "Error: cannot read file x.lib."])
def test_warning_or_error_line_fails(line):
    lines = fixture_text().splitlines()
    lines.insert(lines.index("dcalc end"), line)
    with pytest.raises(dcalc.DcalcError, match=line.split(":")[0]):
        dcalc.parse_output("\n".join(lines), single_rc())


def test_crash_fails():
    with pytest.raises(dcalc.DcalcError, match="signal 11"):
        dcalc.parse_output(fixture_text(), single_rc(), returncode=-11)


def test_non_zero_exit_fails():
    with pytest.raises(dcalc.DcalcError, match="exited with 1"):
        dcalc.parse_output(fixture_text(), single_rc(), returncode=1)


def test_hang_guard_fails(tmp_path, monkeypatch):
    def hang(command, timeout, **options):
        raise subprocess.TimeoutExpired(command, timeout)

    monkeypatch.setattr(dcalc.shutil, "which", lambda name: "/bin/sta")
    monkeypatch.setattr(dcalc.subprocess, "run", hang)
    with pytest.raises(dcalc.DcalcError, match="hung past 5 s"):
        dcalc.run_script({}, tmp_path, timeout_s=5)


def sink_at_driver_arrival(text: str, calculator: str) -> str:
    """The fixture with the sink given the driver pin's arrival, as dmp_ceff_two_pole does in OpenSTA 3.1.0."""
    text = text.replace("dcalc calculator dmp_ceff_elmore", f"dcalc calculator {calculator}")
    text = text.replace("single_rc_00_s0/D rise arrival 459.570343", "single_rc_00_s0/D rise arrival 437.569458")
    return text.replace("single_rc_00_s0/D fall arrival 399.445190", "single_rc_00_s0/D fall arrival 377.515045")


def test_two_pole_zero_wire_delay_is_kept_with_a_note():
    result = dcalc.parse_output(sink_at_driver_arrival(fixture_text(), "dmp_ceff_two_pole"), single_rc())
    assert result.sinks[SINK]["rise"]["wire_delay_ps"] == 0.0
    assert "Fix zero wire delays with dmp_ceff_two_pole" in result.notes[0]


def test_zero_wire_delay_of_another_calculator_is_kept_with_its_own_note():
    result = dcalc.parse_output(sink_at_driver_arrival(fixture_text(), "arnoldi"), single_rc())
    assert result.sinks[SINK]["fall"]["wire_delay_ps"] == 0.0
    assert "arnoldi gives a wire delay of exactly zero on resistive net single_rc_00" in result.notes[0]
    assert "two_pole" not in result.notes[0]


def test_a_sink_without_a_finite_arrival_has_no_figure_and_a_note():
    text = fixture_text().replace("single_rc_00_s0/D rise arrival 459.570343", "single_rc_00_s0/D rise arrival -inf")
    result = dcalc.parse_output(text, single_rc())
    assert result.sinks[SINK]["rise"] == {"arrival_ps": None, "from_launch_ps": None, "wire_delay_ps": None,
                                          "slew_ps": None}
    assert result.sinks[SINK]["fall"]["arrival_ps"] == 399.44519
    assert "no finite figure at single_rc_00_s0:D rise" in result.notes[0]


def test_a_driver_without_a_finite_arrival_fails():
    text = fixture_text().replace("single_rc_00_drv/Q rise arrival 437.569458", "single_rc_00_drv/Q rise arrival inf")
    with pytest.raises(dcalc.DcalcError, match="no finite arrival or slew at single_rc_00_drv/Q rise"):
        dcalc.parse_output(text, single_rc())


def test_other_expected_library_fails():
    with pytest.raises(dcalc.DcalcError, match="not with sg13g2_stdcell_typ_1p20V_25C"):
        dcalc.parse_output(fixture_text(), single_rc(), expect_library="sg13g2_stdcell_typ_1p20V_25C")


# refusals before OpenSTA runs

def test_unknown_calculator_fails(tmp_path):
    with pytest.raises(dcalc.DcalcError, match="unknown delay calculator 'elmore'"):
        run(tmp_path, calculator="elmore")


@pytest.mark.parametrize("calculator", sorted(dcalc.NOT_YET))
def test_calculator_without_current_tables_is_refused(tmp_path, calculator):
    with pytest.raises(dcalc.DcalcError, match="output_current"):
        run(tmp_path, calculator=calculator)


def test_sink_without_receiver_fails(tmp_path):
    tree = single_rc()
    with pytest.raises(dcalc.DcalcError, match=f"sink {SINK} has no receiver"):
        dcalc.run_dcalc(tree, CELL, "Q", {}, [OURS], SLEW_NS, "dmp_ceff_elmore", tmp_path)


def test_missing_liberty_fails_before_the_run(tmp_path):
    with pytest.raises(dcalc.DcalcError, match="absent.lib is missing"):
        run(tmp_path, libraries=(tmp_path / "absent.lib", OURS))


def test_missing_liberty_fails_in_the_script(tmp_path):
    listing = tmp_path / "liberty.list"
    listing.write_text(f"{OURS}\n{tmp_path / 'absent.lib'}\n")
    env = {"IPORA_LIBERTY_LIST": str(listing), "IPORA_VERILOG": "dcalc.v", "IPORA_TOP": "dcalc",
           "IPORA_SPEF": "dcalc.spef", "IPORA_NET": "single_rc_00", "IPORA_DRIVER": "single_rc_00_drv",
           "IPORA_DRIVER_PIN": "Q", "IPORA_CLOCK_PIN": "CLK", "IPORA_CLOCK_PORT": "single_rc_00_drv_CLK",
           "IPORA_CLOCK_SLEW_NS": "0.0576", "IPORA_CALCULATOR": "dmp_ceff_elmore", "IPORA_ENABLE_PORT": "none"}
    output, returncode = dcalc.run_script(env, tmp_path)
    with pytest.raises(dcalc.DcalcError, match="absent.lib is missing"):
        dcalc.judge(output, returncode)


# OpenSTA runs

@pytest.mark.parametrize("calculator", dcalc.CALCULATORS)
def test_each_calculator_gives_a_driver_delay(tmp_path, calculator):
    result = run(tmp_path, calculator=calculator)
    assert result.driver["rise"]["delay_ps"] > 0
    assert result.driver["fall"]["delay_ps"] > 0


@pytest.mark.xfail(strict=True, reason="listed miss plan:part:opensta-whole-kit-library: OpenSTA 3.1.0 warns "
                                       "(1110, 1111) on every cell that both Liberty files hold")
def test_driver_after_the_kit_is_timed_with_our_library(tmp_path):
    """The kit's Liberty is read first and ours last, the order in which OpenSTA 3.1.0 times the driver with ours."""
    kit_liberty = kit.kit_paths().liberty("tt_1p20V_25C")
    result = run(tmp_path, libraries=(kit_liberty, OURS), expect_library="ipora_sg13g2_tt_1p20V_25C")
    assert result.driver_library == "ipora_sg13g2_tt_1p20V_25C"


def test_driver_binds_to_our_library_beside_the_kits_receiver_cells(tmp_path):
    kit_liberty = kit.kit_paths().liberty("tt_1p20V_25C")
    receivers_only = library_subset(kit_liberty, ["sg13g2_buf_1"], tmp_path / "kit_receivers.lib")
    spef_path = tmp_path / "buffered.spef"
    spef_path.write_text((ROOT / "tests" / "cases" / "single_rc_00.spef").read_text().replace(SINK, "u1:A"))
    tree = spef.read_spef(spef_path)[0]
    result = dcalc.run_dcalc(tree, CELL, "Q", {"u1:A": dcalc.Receiver("sg13g2_buf_1", "A")}, [receivers_only, OURS],
                             SLEW_NS, "dmp_ceff_elmore", tmp_path / "run", expect_library="ipora_sg13g2_tt_1p20V_25C")
    assert result.driver_library == "ipora_sg13g2_tt_1p20V_25C"
    assert result.notes == []
    # the kit's typical A pin of sg13g2_buf_1 (rise_capacitance_range 2.07295 to 2.45048 fF, fall
    # 2.0413 to 2.4117 fF), not our D pin
    assert result.pin_cap_ff["u1:A"] == {"min": pytest.approx(2.0413, abs=1e-6), "max": pytest.approx(2.45048, abs=1e-6),
                                         "rise": pytest.approx(2.45048, abs=1e-6)}


def without_constraints(path, out):
    """A copy of one of our libraries without its setup, hold, recovery, removal and pulse-width groups."""
    kept, group, depth = [], [], 0
    for line in path.read_text().splitlines(keepends=True):
        if not group and line.strip() == "timing () {":
            group, depth = [line], 1
            continue
        if group:
            group.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0:
                text = "".join(group)
                if not any(f"timing_type : {kind}" in text for kind in ("setup_", "hold_", "recovery_", "removal_",
                                                                          "min_pulse_width")):
                    kept.extend(group)
                group = []
            continue
        kept.append(line)
    out.write_text("".join(kept))
    return out


def test_driver_is_timed_with_the_last_library_that_holds_it(tmp_path):
    alone = run(tmp_path / "alone")
    # CI's ss library carries no constraints, and OpenSTA would warn of every group that the tt one
    # adds, so the tt library is read here without them
    ours = without_constraints(OURS, tmp_path / "ours.lib")
    assert "setup_rising" in OURS.read_text() and "setup_rising" not in ours.read_text()
    after_slow = run(tmp_path / "after_slow", libraries=(SLOW, ours))
    assert after_slow.driver_library == "ipora_sg13g2_tt_1p20V_25C"
    assert after_slow.driver == alone.driver
    assert "names ipora_sg13g2_ss_1p08V_125C" in after_slow.notes[0]


def test_other_output_drives_a_copy_of_the_net(tmp_path):
    tree = single_rc()
    result = dcalc.run_dcalc(tree, "sg13g2_dfrbp_2", "Q", receivers(tree), [OURS], SLEW_NS, "dmp_ceff_elmore",
                             tmp_path, other_outputs={"Q_N": tree})
    assert set(result.sinks) == {SINK}
    verilog = (tmp_path / "dcalc.v").read_text()
    assert ".Q(single_rc_00), .Q_N(single_rc_00_Q_N)" in verilog
    assert "sg13g2_dfrbpq_1 r1_Q_N (" in verilog


# one point against ngspice

WIRE_DECK = """* single_rc_00 driven by a full-swing ramp of OpenSTA's driver pin slew
vdrv drv 0 pwl(0 0 {start:.9g} 0 {end:.9g} {vdd:g})
rwire drv sink {r_ohm:.9g}
csink sink 0 {c_f:.9g}
.tran {step:.9g} {stop:.9g} 0 {step:.9g}
.meas tran t_drv when v(drv)={half:g} rise=1
.meas tran t_sink when v(sink)={half:g} rise=1
.end
"""


@pytest.mark.ngspice
def test_elmore_wire_delay_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    result = run(tmp_path / "sta")
    tree = single_rc()
    assert tree.nodes == ["single_rc_00_drv:Q", SINK]

    # the 20 to 80 percent slew stretched to the whole swing
    ramp_s = result.driver["rise"]["slew_ps"] * 1e-12 / 0.6
    load_f = (tree.c_ff[1] + result.pin_cap_ff[SINK]["max"]) * 1e-15
    start = 100e-12
    deck = WIRE_DECK.format(start=start, end=start + ramp_s, vdd=VDD, r_ohm=tree.r_ohm[1], c_f=load_f,
                            step=ramp_s / 2000, stop=start + 2 * ramp_s, half=VDD / 2)
    paths = kit.kit_paths()
    job = spice.Job(tmp_path / "ngspice", deck, ("t_drv", "t_sink"))
    measured = spice.run(job, spice.spiceinit_text(paths.spiceinit), paths.root.parent)
    ngspice_ps = (measured["t_sink"] - measured["t_drv"]) * 1e12

    opensta_ps = result.sinks[SINK]["rise"]["wire_delay_ps"]
    assert opensta_ps == pytest.approx(ngspice_ps, rel=WIRE_TOLERANCE), \
        f"OpenSTA {opensta_ps:.2f} ps, ngspice {ngspice_ps:.2f} ps"


# a routed net of the gcd fixture

def test_gcd_net_total_load_is_the_spef_total_plus_the_printed_pin_capacitances(tmp_path):
    tree = spef.pick_net(ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef", "_029_")
    cells = sorted({tree.cells[sink] for sink in tree.sinks})
    receivers_only = library_subset(kit.kit_paths().liberty("tt_1p20V_25C"), cells, tmp_path / "kit_receivers.lib")
    found = {sink: dcalc.Receiver(tree.cells[sink], sink.rpartition(":")[2]) for sink in tree.sinks}
    result = dcalc.run_dcalc(tree, CELL, "Q", found, [receivers_only, OURS], SLEW_NS, "dmp_ceff_elmore",
                             tmp_path / "run", expect_library="ipora_sg13g2_tt_1p20V_25C")
    printed = sum(result.pin_cap_ff[sink]["rise"] for sink in tree.sinks)
    assert result.net_cap_ff["total"][1] == pytest.approx(tree.total_cap_ff + printed, abs=0.1)
    assert result.driver_library == "ipora_sg13g2_tt_1p20V_25C"
    assert set(result.sinks) == set(tree.sinks)


def test_a_net_written_for_q_runs_behind_q_n(tmp_path):
    tree = single_rc()
    result = dcalc.run_dcalc(tree, "sg13g2_dfrbp_2", "Q_N", receivers(tree), [OURS], SLEW_NS, "dmp_ceff_elmore",
                             tmp_path, other_outputs={"Q": tree})
    assert set(result.sinks) == {SINK}
    assert ".Q(single_rc_00_Q), .Q_N(single_rc_00)" in (tmp_path / "dcalc.v").read_text()


# the command: OpenSTA's pin capacitances beside our load rule

GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
DRIVER = ["--cell", CELL, "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576", "--config",
          str(ROOT / "config" / "ci.toml")]


def test_parser_names_the_library_of_each_pin_capacitance():
    assert dcalc.parse_output(fixture_text(), single_rc()).pin_library == {SINK: "ipora_sg13g2_tt_1p20V_25C"}


def beside_rows(out: str) -> dict[str, list[str]]:
    lines = out.splitlines()
    start = lines.index(next(line for line in lines if line.startswith("sink loads of net ") and "OpenSTA" in line))
    rows = {}
    for line in lines[start + 1:]:
        if not line.startswith("  "):
            break
        if line.startswith("  sink "):
            words = line.split()
            rows[words[1]] = words[2:]
    return rows


def dcalc_command(spef_path, tmp_path, *extra) -> None:
    from ipora import cli
    assert cli.main(["dcalc", str(spef_path), *DRIVER, "--lib", str(OURS), "--calculator", "dmp_ceff_elmore",
                     "--build", str(tmp_path), *extra]) == 0


def test_command_prints_openstas_d_pin_beside_ours(tmp_path, capsys):
    dcalc_command(ROOT / "tests" / "cases" / "single_rc_00.spef", tmp_path)
    rows = beside_rows(capsys.readouterr().out)
    # OpenSTA's is the greatest of the rising range, 1.72043 fF, ours the pin's capacitance, 1.72043 fF
    assert rows == {SINK: ["1.7204", "ipora_sg13g2_tt_1p20V_25C", "1.7204", "D", "pin", "of", CELL, "+0.0000"]}


@pytest.mark.ngspice
def test_command_prints_openstas_receiver_pins_beside_our_charge_deck(tmp_path, capsys):
    from ipora import cli
    dcalc_command(GCD, tmp_path, "--net", "_029_")
    out = capsys.readouterr().out
    rows = beside_rows(out)
    assert cli.main(["moments", str(GCD), "--net", "_029_", "--corner", "tt_1p20V_25C", "--build", str(tmp_path)]) == 0
    ours = {line.split()[1]: line.split()[2:] for line in capsys.readouterr().out.splitlines()
            if line.startswith("  sink ")}
    tree = spef.pick_net(GCD, "_029_")
    assert list(rows) == list(tree.sinks) == list(ours)
    table = {}
    for line in out.splitlines():
        words = line.split()
        if words and words[0] in tree.sinks:
            table[words[0]] = words
    for sink, (theirs, library, value, source, difference) in rows.items():
        # OpenSTA's value is the one its own table printed, from the kit's receivers beside our driver
        assert theirs == table[sink][2] and library == "sg13g2_stdcell_typ_1p20V_25C"
        assert [source, value] == ours[sink]
        assert float(difference) == pytest.approx(float(theirs) - float(value), abs=2e-4)
        # the kit's Liberty holds more than our deck's first half of the swing on each of these pins
        assert float(difference) > 0


# a latch's data arc

LATCH = "sg13g2_dlhq_1"


def test_latch_data_arc_is_the_d_table_at_the_lumped_load(tmp_path):
    from ipora.cells import liberty

    tree = spef.read_spef(ROOT / "tests" / "cases" / "lumped_00.spef")[0]
    result = dcalc.run_dcalc(tree, LATCH, "Q", receivers(tree), [OURS], SLEW_NS, "dmp_ceff_elmore", tmp_path,
                             related_pin="D")
    tables = liberty.cell_tables(OURS, LATCH)
    load_pf = (tree.total_cap_ff + sum(pin["rise"] for pin in result.pin_cap_ff.values())) * 1e-3
    for edge in ("rise", "fall"):
        data = tables[("Q", "D", "combinational", f"cell_{edge}")].lookup(SLEW_NS, load_pf) * 1e3
        enable = tables[("Q", "GATE", "rising_edge", f"cell_{edge}")].lookup(SLEW_NS, load_pf) * 1e3
        # the two arcs differ by several times the tolerance, so the wrong arc fails
        assert abs(data - enable) > 4 * 0.005 * data
        assert result.driver[edge]["delay_ps"] == pytest.approx(data, rel=0.005)


def test_a_data_arc_of_a_flip_flop_fails(tmp_path):
    with pytest.raises(dcalc.DcalcError, match="no latch enabled by CLK"):
        run(tmp_path, related_pin="D")


def test_clock_gate_sinks_are_timed_from_the_clock_edge_that_launched_them(tmp_path):
    tree = spef.read_spef(ROOT / "tests" / "cases" / "lumped_00.spef")[0]
    nodes = ["lumped_00_drv:GCLK", *tree.nodes[1:]]
    tree = rc.RCTree(**{**tree.__dict__, "driver": nodes[0], "nodes": nodes})
    result = dcalc.run_dcalc(tree, "sg13g2_slgcp_1", "GCLK", receivers(tree), [OURS], SLEW_NS, "dmp_ceff_elmore",
                             tmp_path)
    # the falling output follows the clock's falling edge, half of the 10 ns period after the rising one
    assert result.driver["rise"]["launch_ps"] == pytest.approx(0.0, abs=1e-3)
    assert result.driver["fall"]["launch_ps"] == pytest.approx(5000.0, abs=1e-3)
    for sink in tree.sinks:
        for edge in ("rise", "fall"):
            got = result.sinks[sink][edge]
            assert got["from_launch_ps"] == pytest.approx(result.driver[edge]["delay_ps"], abs=1e-3)
