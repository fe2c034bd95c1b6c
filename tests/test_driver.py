# Output stages, the driver current table and its reader
import re
from pathlib import Path

import numpy as np
import pytest

from ipora.cells import liberty
from ipora.cells.table import Table, TableError
from ipora.corners import parse
from ipora.drivers import driver
from ipora.run import spice

CORNER = "tt_1p20V_25C"

NAND2 = """\
.subckt nokit_nand2 Y A B VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
"""


def cell_lines(spice_path, cell):
    lines = spice_path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"])
    return lines[start + 1:end]


# the output stage

def test_dfrbpq_1_Q_stage_holds_the_kit_lines(kit_facts):
    spice_path = kit_facts["paths"].spice
    stage = driver.cut_stage(spice_path, "sg13g2_dfrbpq_1", "Q")
    assert stage.input == "net1"
    assert [line.split()[0] for line in stage.lines] == ["XN15", "XP15"]

    kit_lines = {line.split()[0]: line for line in cell_lines(spice_path, "sg13g2_dfrbpq_1")}
    assert stage.lines == (kit_lines["XN15"], kit_lines["XP15"])
    assert stage.subckt.splitlines() == [
        ".subckt ipora_stage_sg13g2_dfrbpq_1_Q Q net1 VDD VSS", kit_lines["XN15"], kit_lines["XP15"], ".ends"]


def test_dfrbp_2_Q_N_stage_input(kit_facts):
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dfrbp_2", "Q_N")
    assert stage.input == "net5"
    assert stage.ports == ("Q_N", "net5", "VDD", "VSS")


def test_output_that_is_not_an_inverter_fails(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(NAND2)
    with pytest.raises(driver.DriverError, match=r"nokit_nand2.*output Y is not driven by one CMOS inverter"):
        driver.cut_stage(netlist, "nokit_nand2", "Y")
    with pytest.raises(driver.DriverError, match="nokit_nand2 has no pin Z"):
        driver.cut_stage(netlist, "nokit_nand2", "Z")


@pytest.mark.parametrize("cell, pin, node", [
    ("sg13g2_dlhq_1", "Q", "qint_b"),
    ("sg13g2_slgcp_1", "GCLK", "net5"),
    ("sg13g2_sdfbbp_1", "Q", "pre_qb"),
    ("sg13g2_sdfbbp_1", "Q_N", "pre_q"),
])
def test_stage_cut_of_each_new_output(kit_facts, cell, pin, node):
    spice_path = kit_facts["paths"].spice
    stage = driver.cut_stage(spice_path, cell, pin)
    assert stage.input == node
    assert stage.ports == (pin, node, "VDD", "VSS")

    # the kit's two lines on the output, unchanged
    on_output = [line for line in cell_lines(spice_path, cell) if line.split()[1] == pin]
    assert sorted(stage.lines) == sorted(on_output) and len(on_output) == 2
    assert {line.split()[2] for line in stage.lines} == {node}
    assert sorted(line.split()[5] for line in stage.lines) == ["sg13_lv_nmos", "sg13_lv_pmos"]


def test_output_with_a_second_driver_fails(kit_facts, tmp_path):
    # a second inverter from qint onto Q, beside the kit's own from qint_b
    block = spice.subckt_text(kit_facts["paths"].spice, "sg13g2_dlhq_1").splitlines()
    end = block.index(".ends")
    block[end:end] = [
        "XP9 Q qint VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1",
        "XN9 Q qint VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1",
    ]
    netlist = tmp_path / "two_drivers.spice"
    netlist.write_text("\n".join(block) + "\n")
    with pytest.raises(driver.DriverError,
                       match=r"sg13g2_dlhq_1: output Q is not driven by one CMOS inverter, found .*XP8.*XN8.*XN9"):
        driver.cut_stage(netlist, "sg13g2_dlhq_1", "Q")


# table lookup

def test_lookup_off_the_grid_and_in_the_last_interval():
    values = np.array([[1.0, 2.0, 3.5], [-1.0, 4.0, 5.0], [0.5, 7.0, 11.0]])
    table = Table((0.0, 1.0, 3.0), (0.0, 2.0, 5.0), values)
    assert table.lookup(0.5, 1.0) == pytest.approx((1.0 + 2.0 - 1.0 + 4.0) / 4, abs=1e-12)
    # u = v = 0.75 in the last interval of both axes
    expected = 4.0 * 0.0625 + 7.0 * 0.1875 + 5.0 * 0.1875 + 11.0 * 0.5625
    assert table.lookup(2.5, 4.25) == pytest.approx(expected, abs=1e-12)


def test_lookup_outside_the_sweep_fails(tmp_path):
    write_data(tmp_path, 1.2)
    table = driver.read_current_table(tmp_path, 1.2)
    table.lookup(-0.2, 1.4)
    table.lookup(1.4, -0.2)
    for point in ((-0.201, 0.6), (1.401, 0.6), (0.6, -0.201), (0.6, 1.401)):
        with pytest.raises(TableError, match="never extrapolated"):
            table.lookup(*point)


# the data file

def current(out, into):
    return 1e-4 * (1.0 + 0.5 * out - 3.0 * into + 0.25 * out * into)


def write_data(folder, vdd):
    volts = driver.sweep(vdd)
    rows = [" v-sweep         v(out)          v(in)           iout           "]
    for into in volts:
        for out in volts:
            rows.append("".join(f"{value: .8e} " for value in (out, out, into, current(out, into))))
    path = folder / driver.DATA_FILE
    path.write_text("\n".join(rows) + "\n")
    return path


def test_reader_puts_v_out_on_index_1(tmp_path):
    write_data(tmp_path, 1.2)
    table = driver.read_current_table(tmp_path, 1.2)
    volts = driver.sweep(1.2)
    assert table.index_1 == pytest.approx(volts, abs=1e-12)
    assert table.index_2 == pytest.approx(volts, abs=1e-12)
    assert table.values[3, 40] == pytest.approx(current(volts[3], volts[40]), rel=1e-8)
    assert table.lookup(0.31, 1.07) == pytest.approx(current(0.31, 1.07), rel=1e-7)


def cut_last_rows(text):
    return "".join(text.splitlines(keepends=True)[:-100])


def cut_mid_line(text):
    return text[:-30]


def garble_a_line(text):
    lines = text.splitlines(keepends=True)
    lines[500] = "-1.0e-01 -1.0e-01 garbled\n"
    return "".join(lines)


def put_nan(text):
    lines = text.splitlines(keepends=True)
    words = lines[700].split()
    lines[700] = " ".join(words[:3] + ["nan"]) + "\n"
    return "".join(lines)


def drop_header(text):
    return "".join(text.splitlines(keepends=True)[1:])


@pytest.mark.parametrize("damage, message", [
    (cut_last_rows, "holds 2301 points, expected 49 by 49"),
    (cut_mid_line, "is truncated"),
    (garble_a_line, "line 501 has 3 fields"),
    (put_nan, "line 701 holds a value that is not a number"),
    (drop_header, "does not begin with the columns"),
])
def test_damaged_data_file_fails(tmp_path, damage, message):
    path = write_data(tmp_path, 1.2)
    path.write_text(damage(path.read_text()))
    with pytest.raises(driver.DriverError, match=re.escape(f"{tmp_path}: ")) as failure:
        driver.read_current_table(tmp_path, 1.2)
    assert message in str(failure.value)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(driver.DriverError, match=re.escape(f"{tmp_path}: ngspice wrote no iout.txt")):
        driver.read_current_table(tmp_path, 1.2)


def test_data_file_of_another_supply_fails(tmp_path):
    write_data(tmp_path, 1.2)
    with pytest.raises(driver.DriverError, match=re.escape(f"{tmp_path}: ") + ".*expected .* of the sweep"):
        driver.read_current_table(tmp_path, 1.08)


# the table against a second simulation

@pytest.fixture(scope="module")
def tt_stage(kit_facts, tmp_path_factory):
    paths = kit_facts["paths"]
    stage = driver.cut_stage(paths.spice, "sg13g2_dfrbpq_1", "Q")
    table = driver.dc_table(stage, parse(CORNER), tmp_path_factory.mktemp("runs"), paths)
    return stage, table, paths, tmp_path_factory.mktemp("op")


def operating_point(tt_stage, folder, sources, prints):
    """ngspice .op of the stage with its output and input nodes set by the given source lines."""
    stage, _, paths, root = tt_stage
    corner = parse(CORNER)
    deck = "\n".join([
        f"* {stage.name} operating point",
        f".lib cornerMOSlv.lib {corner.section}",
        ".include stage.sp",
        f".temp {corner.temp:g}",
        f".option {driver.DC_OPTIONS}",
        "",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        *sources,
        f"xstage out in vdd vss {stage.name}",
        "",
        ".control",
        "op",
        *[f"let {name} = {expression}\nprint {name}" for name, expression in prints.items()],
        ".endc",
        ".end",
        "",
    ])
    job = spice.Job(root / folder, deck, tuple(prints), files={"stage.sp": stage.subckt})
    return spice.run(job, spice.spiceinit_text(paths.spiceinit), paths.root.parent)


@pytest.mark.ngspice
def test_table_shape_and_corners(tt_stage):
    _, table, _, _ = tt_stage
    assert table.values.shape == (49, 49)
    assert table.index_1[0] == pytest.approx(-0.2) and table.index_1[-1] == pytest.approx(1.4)
    assert table.index_2 == table.index_1


@pytest.mark.ngspice
@pytest.mark.parametrize("out, into, tolerance", [
    (0.6, 0.0, 0.005),
    (0.6, 1.2, 0.005),
    (0.8 + 1 / 60, 0.15, 0.02),
    (0.2 + 1 / 60, 0.9 + 1 / 60, 0.02),
])
def test_table_against_operating_point(tt_stage, out, into, tolerance):
    _, table, _, _ = tt_stage
    found = operating_point(tt_stage, f"op_{out:.4f}_{into:.4f}",
                            [f"vin in 0 {into:.12g}", f"vout out 0 {out:.12g}"], {"iout": "i(vout)"})
    assert abs(found["iout"]) > 1e-5
    assert table.lookup(out, into) == pytest.approx(found["iout"], rel=tolerance)


@pytest.mark.ngspice
@pytest.mark.parametrize("into, pulls_up", [(0.0, True), (1.2, False)])
def test_current_into_the_output_charges_a_load(tt_stage, into, pulls_up):
    _, table, _, _ = tt_stage
    assert (table.lookup(0.6, into) > 0) == pulls_up

    # 1 kohm from the output to VDD/2: Ohm's law gives the current without any source's sign
    found = operating_point(tt_stage, f"load_{into:g}",
                            [f"vin in 0 {into:g}", "vmid mid 0 0.6", "rload out mid 1k"], {"vq": "v(out)"})
    assert (found["vq"] > 0.6) == pulls_up
    assert table.lookup(found["vq"], into) == pytest.approx((found["vq"] - 0.6) / 1e3, rel=0.02)


# recording of the input waveform

@pytest.mark.ngspice
def test_dfrbpq_1_Q_recording(make_bench, kit_facts):
    bench = make_bench()
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dfrbpq_1", "Q")
    rise, fall = driver.record(bench, stage, 0.0966, 0.0234)
    assert (rise.edge, fall.edge) == ("rise", "fall")
    vdd, settled = bench.vdd, driver.SETTLED_FRACTION * bench.vdd
    for recording in (rise, fall):
        # both edges of the arc are rising clock edges
        assert recording.t[0] < -0.5 * bench.ramp(0.0966) < 0 < recording.t[-1]
        assert np.interp(0.0, recording.t, recording.v_clock) == pytest.approx(0.5 * vdd, abs=1e-9)
        assert driver.crossing(recording.t, recording.v_clock, 0.5 * vdd, True) == pytest.approx(0, abs=1e-15)

        # the arc's own delay measure puts V(out) at VDD/2 at the same time
        out_rises = recording.edge == "rise"
        assert driver.crossing(recording.t, recording.v_out, 0.5 * vdd, out_rises) == pytest.approx(
            recording.delay_ns * 1e-9, abs=1e-13)

        start, end = (vdd, 0.0) if out_rises else (0.0, vdd)
        assert recording.v_in[0] == pytest.approx(start, abs=settled)
        assert recording.v_in[-1] == pytest.approx(end, abs=settled)
        assert recording.v_out[0] == pytest.approx(end, abs=settled)
        assert recording.v_out[-1] == pytest.approx(start, abs=settled)
        assert max(abs(recording.v_out[-2] - start), abs(recording.v_in[-2] - end)) > settled
    assert bench.counts["runs"] == 1


COLUMNS = ("time", "v(clk)", "v(xdut.net1)", "v(q)")


def write_recording(folder, rows=20):
    lines = [" ".join(f"{name:<20}" for name in COLUMNS)]
    for k in range(rows):
        lines.append("".join(f"{value: .12e} " for value in (k * 1e-12, 0.0, 1.2, 0.0)))
    path = folder / driver.RECORD_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_recording_columns_come_from_the_stage(kit_facts):
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dfrbp_2", "Q_N")
    assert driver.record_columns(stage, "CLK") == ("time", "v(clk)", "v(xdut.net5)", "v(q_n)")


def test_recording_reader(tmp_path):
    write_recording(tmp_path)
    data = driver.read_recording(tmp_path, COLUMNS)
    assert data.shape == (20, 4)
    assert data[7, 0] == pytest.approx(7e-12)


def test_missing_recording_fails(tmp_path):
    with pytest.raises(driver.DriverError, match=re.escape(f"{tmp_path}: ngspice wrote no {driver.RECORD_FILE}")):
        driver.read_recording(tmp_path, COLUMNS)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + ["1.0e-12 0.0 garbled 0.0"] + lines[6:], "line 6 holds a value that is not a number"),
    (lambda lines: lines[:5] + ["1.0e-12 0.0"] + lines[6:], "line 6 has 2 fields"),
    (lambda lines: lines[1:], "does not begin with the columns"),
    (lambda lines: lines[:5] + [lines[4]] + lines[6:], "line 6 does not move on in time"),
])
def test_garbled_recording_fails(tmp_path, damage, message):
    path = write_recording(tmp_path)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(driver.DriverError, match=re.escape(f"{tmp_path}: ")) as failure:
        driver.read_recording(tmp_path, COLUMNS)
    assert message in str(failure.value)


def test_cut_short_recording_fails(tmp_path):
    path = write_recording(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(driver.DriverError, match=re.escape(f"{tmp_path}: {driver.RECORD_FILE} is truncated")):
        driver.read_recording(tmp_path, COLUMNS)


# the arc that each recording drives

PWL_SOURCE = re.compile(r"^v\w+\s+(\w+)\s+0\s+pwl\(([^)]*)\)\s*$", re.MULTILINE)
DELAY_MEASURE = re.compile(r"^\.meas tran (\w+)_delay trig v\((\w+)\) val=\S+ td=(\S+) (rise|fall)=1"
                           r" targ v\((\w+)\) val=\S+ td=\S+ (rise|fall)=1\s*$", re.MULTILINE)
TRAN_STOP = re.compile(r"^\.tran \S+ (\S+) ", re.MULTILINE)
# the window of a measured edge opens this long before it
QUIET_LEAD_S = 0.5e-9
LIBERTY = Path(__file__).resolve().parents[1] / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"


def pwl_sources(deck):
    """Each PWL source of a deck as its node and its (time, volts) points."""
    found = {}
    for node, body in PWL_SOURCE.findall(deck):
        numbers = [float(word) for word in body.split()]
        assert len(numbers) % 2 == 0, body
        found[node] = list(zip(numbers[0::2], numbers[1::2]))
    return found


def delay_measures(deck):
    """Each delay .meas of a deck: trigger node, trigger time, trigger direction, target node and direction."""
    return [{"name": name, "trig": trig, "t": float(t), "trig_sense": trig_sense, "targ": targ,
             "targ_sense": targ_sense}
            for name, trig, t, trig_sense, targ, targ_sense in DELAY_MEASURE.findall(deck)]


def edge_starts(points):
    return [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 != v1]


def moves_within(points, start, end):
    """Whether a PWL waveform changes anywhere between start and end."""
    return any(v0 != v1 and t0 < end and t1 > start for (t0, v0), (t1, v1) in zip(points, points[1:]))


def level_at(points, t):
    times, volts = zip(*points)
    return float(np.interp(t, times, volts))


@pytest.fixture
def latch_decks(make_bench, kit_facts):
    bench = make_bench("sg13g2_dlhq_1")
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dlhq_1", "Q")
    return bench, {related: driver._record_job(bench, stage, 0.0966, 0.0234, 0.001,
                                               driver.driving_arc(bench.cell, related))
                   for related in ("GATE", "D")}


@pytest.mark.parametrize("related", ["GATE", "D"])
def test_latch_recording_times_the_pin_its_arc_names(latch_decks, related):
    bench, pending = latch_decks
    deck = pending[related].job.deck
    sources = pwl_sources(deck)
    measures = delay_measures(deck)
    assert len(measures) == len(pending[related].edges) == 2
    assert sorted(measure["targ_sense"] for measure in measures) == ["fall", "rise"]
    assert all(measure["trig"] == related.lower() and measure["targ"] == "q" for measure in measures)

    # each trigger sits on an edge of that pin's own source, in the direction it is timed
    for measure in measures:
        points = sources[related.lower()]
        assert any(abs(start - measure["t"]) < 1e-15 for start in edge_starts(points)), measure
        before, after = level_at(points, measure["t"]), level_at(points, measure["t"] + 1e-9)
        assert (after > before) == (measure["trig_sense"] == "rise"), measure


def test_latch_data_arc_holds_the_enable_high(latch_decks):
    bench, pending = latch_decks
    gate = pwl_sources(pending["D"].job.deck)["gate"]
    assert {volts for _, volts in gate} == {bench.vdd}


def test_latch_enable_arc_holds_the_data_through_each_edge(latch_decks):
    bench, pending = latch_decks
    deck = pending["GATE"].job.deck
    sources = pwl_sources(deck)
    stop = float(TRAN_STOP.search(deck).group(1))
    starts = sorted(t for points in sources.values() for t in edge_starts(points))
    for measure in delay_measures(deck):
        end = min([t for t in starts if t > measure["t"]] + [stop])
        assert not moves_within(sources["d"], measure["t"] - QUIET_LEAD_S, end), (measure, sources["d"])

        # D already holds the level that Q goes to
        wanted = bench.vdd if measure["targ_sense"] == "rise" else 0.0
        assert level_at(sources["d"], measure["t"] - QUIET_LEAD_S) == wanted


def test_latch_arcs_record_into_their_own_folders(latch_decks):
    _, pending = latch_decks
    folders = {related: found.job.folder for related, found in pending.items()}
    assert folders["GATE"] != folders["D"]
    assert folders["GATE"].parent != folders["D"].parent
    assert folders["GATE"].name == folders["D"].name


def test_clock_gate_is_recorded_with_gate_high_and_sce_low(make_bench, kit_facts):
    bench = make_bench("sg13g2_slgcp_1")
    drive = driver.driving_arc(bench.cell)
    assert drive.arc.name == "CLK-combinational"
    assert drive.levels == {"GATE": 1, "SCE": 0}

    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_slgcp_1", "GCLK")
    deck = driver._record_job(bench, stage, 0.0966, 0.0234, 0.001).job.deck
    sources = pwl_sources(deck)
    assert {volts for _, volts in sources["gate"]} == {bench.vdd}
    assert {volts for _, volts in sources["sce"]} == {0.0}
    measures = delay_measures(deck)
    assert len(measures) == 2 and all(measure["trig"] == "clk" for measure in measures)


def test_a_given_side_state_is_taken_as_it_is(make_bench):
    bench = make_bench("sg13g2_slgcp_1")
    assert driver.driving_arc(bench.cell, state={"GATE": 0, "SCE": 0}).levels == {"GATE": 0, "SCE": 0}
    assert driver.driving_arc(bench.cell, "CLK", {"GATE": 1, "SCE": 1}).levels == {"GATE": 1, "SCE": 1}


@pytest.mark.parametrize("cell, related, arcs", [
    ("sg13g2_slgcp_1", "GATE", "CLK-combinational"),
    ("sg13g2_dlhq_1", "CLK", "GATE-rising_edge, D-combinational"),
])
def test_unknown_related_pin_names_the_arcs(make_bench, cell, related, arcs):
    bench = make_bench(cell)
    with pytest.raises(driver.DriverError, match=re.escape(f"{cell} has no arc on {related}; its arcs are {arcs}")):
        driver.driving_arc(bench.cell, related)


@pytest.mark.ngspice
@pytest.mark.parametrize("related, timing_type", [("GATE", "rising_edge"), ("D", "combinational")])
def test_latch_recording_delay_matches_its_liberty_table(make_bench, kit_facts, related, timing_type):
    slew, load = 0.0966, 0.0234
    bench = make_bench("sg13g2_dlhq_1")
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dlhq_1", "Q")
    tables = liberty.cell_tables(LIBERTY, "sg13g2_dlhq_1")
    recorded = driver.record(bench, stage, slew, load, drive=driver.driving_arc(bench.cell, related))
    assert [recording.edge for recording in recorded] == ["rise", "fall"]
    half = 0.5 * bench.vdd
    for recording in recorded:
        # time zero is the 50 percent point of the arc's own pin, and the delay runs from there to Q's
        assert np.interp(0.0, recording.t, recording.v_clock) == pytest.approx(half, abs=1e-9)
        assert driver.crossing(recording.t, recording.v_out, half, recording.edge == "rise") == pytest.approx(
            recording.delay_ns * 1e-9, abs=1e-13)

        expected = tables[("Q", related, timing_type, f"cell_{recording.edge}")].lookup(slew, load)
        assert abs(recording.delay_ns - expected) <= max(0.05 * expected, 0.002), (recording.edge, expected)


@pytest.mark.ngspice
def test_clock_gate_held_shut_gives_no_edge_to_record(make_bench, kit_facts):
    bench = make_bench("sg13g2_slgcp_1")
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_slgcp_1", "GCLK")
    shut = driver.driving_arc(bench.cell, state={"GATE": 0, "SCE": 0})
    shut_words = ("sg13g2_slgcp_1: a recording run of arc CLK-combinational with GATE=0 SCE=0 failed, as one "
                  "whose arc moves no GCLK edge")
    with pytest.raises(driver.DriverError, match=re.escape(shut_words)):
        driver.record(bench, stage, 0.0966, 0.0234, drive=shut)


# the fit on a synthetic edge

VDD = 1.2


def stage_current(out, into):
    """A square-law inverter driving current into its output, in amperes."""
    up = 3e-4 * np.maximum(VDD - into - 0.35, 0.0) ** 2 * np.tanh(4 * (VDD - out))
    down = 2e-4 * np.maximum(into - 0.35, 0.0) ** 2 * np.tanh(4 * out)
    return up - down


def synthetic_table():
    volts = driver.sweep(VDD)
    return Table(tuple(volts), tuple(volts), stage_current(volts[:, None], volts[None, :]))


def synthetic_recording(table, c_out, c_miller, load_pf, out_rises=True):
    """V(out) of the table's stage under a smooth V(in) edge, by RK4 with 0.1 ps steps."""
    step, center, width = 0.1e-12, 60e-12, 15e-12
    t = np.arange(0.0, 400e-12, step)
    sign = -1.0 if out_rises else 1.0

    def v_in(time):
        return 0.5 * VDD * (1 + sign * np.tanh((time - center) / width))

    def rate_in(time):
        return 0.5 * VDD * sign / width / np.cosh((time - center) / width) ** 2

    total = c_out + c_miller + load_pf * 1e-12

    def rate_out(time, out):
        return (table.lookup(out, v_in(time)) + c_miller * rate_in(time)) / total

    v_out = np.empty_like(t)
    v_out[0] = 0.0 if out_rises else VDD
    for k in range(len(t) - 1):
        h, time, out = step, t[k], v_out[k]
        k1 = rate_out(time, out)
        k2 = rate_out(time + h / 2, out + h / 2 * k1)
        k3 = rate_out(time + h / 2, out + h / 2 * k2)
        k4 = rate_out(time + h, out + h * k3)
        v_out[k + 1] = out + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    # the simulator's time points are uneven: every third of the tail is kept
    keep = (t < 150e-12) | (np.arange(len(t)) % 3 == 0)
    return driver.Recording(edge="rise" if out_rises else "fall", slew_ns=0.02, load_pf=load_pf, vdd=VDD,
                            t=t[keep] - center, v_clock=np.zeros(keep.sum()), v_in=v_in(t[keep]),
                            v_out=v_out[keep], delay_ns=float("nan"), transition_ns=float("nan"),
                            folder=Path("synthetic"))


@pytest.fixture(scope="module")
def table():
    return synthetic_table()


@pytest.fixture(scope="module")
def known_edges(table):
    return {rises: synthetic_recording(table, 2.5e-15, 0.8e-15, 0.001, rises) for rises in (True, False)}


@pytest.mark.parametrize("out_rises", [True, False])
def test_fit_recovers_known_capacitances(table, known_edges, out_rises):
    fit = driver.fit_capacitances(table, known_edges[out_rises], 0.001)
    assert fit.c_out == pytest.approx(2.5e-15, rel=0.01)
    assert fit.c_miller == pytest.approx(0.8e-15, rel=0.01)
    assert fit.residual < 0.01


def test_fit_takes_the_given_load(table, known_edges):
    # 1 fF read as 2 fF moves that much from C_out
    fit = driver.fit_capacitances(table, known_edges[True], 0.002)
    assert fit.c_out == pytest.approx(1.5e-15, rel=0.01)


def test_joint_fit_of_both_edges(table, known_edges):
    both = list(known_edges.values())
    fit = driver.fit_capacitances(table, both)
    assert fit.c_out == pytest.approx(2.5e-15, rel=0.01)
    assert fit.c_miller == pytest.approx(0.8e-15, rel=0.01)
    assert fit.samples == sum(driver.fit_capacitances(table, one).samples for one in both)


def test_fit_with_a_negative_capacitance_fails(table):
    recording = synthetic_recording(table, 2.5e-15, -0.5e-15, 0.001)
    with pytest.raises(driver.DriverError, match=r"synthetic: the free fit gives C_out = .* C_m = -.* must not be negative"):
        driver.fit_capacitances(table, recording)


def test_fit_held_at_zero_where_the_data_allow_it(table):
    # a C_m of -0.01 fF is within what the edge can tell from zero: the held fit stands and says so
    recording = synthetic_recording(table, 2.5e-15, -0.01e-15, 0.001)
    fit = driver.fit_capacitances(table, recording)
    assert fit.held_at_zero == ("C_m",) and fit.c_miller == 0.0
    assert fit.c_out + fit.c_miller == pytest.approx(2.49e-15, rel=0.02)
    assert fit.residual < driver.FIT_BOUND_RESIDUAL


def test_fit_just_past_the_residual_limit_fails(table, monkeypatch):
    recording = synthetic_recording(table, 2.5e-15, -0.01e-15, 0.001)
    rise = driver.fit_capacitances(table, recording).residual_rise
    assert rise > 0
    monkeypatch.setattr(driver, "FIT_BOUND_RESIDUAL", rise * 0.99)
    with pytest.raises(driver.DriverError, match="must not be negative"):
        driver.fit_capacitances(table, recording)
    monkeypatch.setattr(driver, "FIT_BOUND_RESIDUAL", rise * 1.01)
    assert driver.fit_capacitances(table, recording).held_at_zero == ("C_m",)


def test_vin_shift_between_the_loads(known_edges):
    light = known_edges[True]
    heavy = driver.Recording(**{**vars(light), "load_pf": 0.3, "t": light.t + 3e-12})
    shifts = driver.vin_shift_ps({("rise", 0.02, 0.001): light, ("rise", 0.02, 0.3): heavy})
    assert shifts == {("rise", 0.02): pytest.approx(3.0, abs=1e-6)}
