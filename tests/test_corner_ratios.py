# Corner ratios: the ratio from two table values worked out in the test, the off-grid points, the worst row,
# the limits, bad libraries
import math
import shutil
import tomllib

import pytest

from conftest import ROOT
from ipora import cli, kit
from ipora.benches import corner_ratios
from ipora.cells import characterize, liberty
from ipora.cells.table import Table
from ipora.corners import parse
from ipora.drivers import driver
from ipora.run import spice

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3, 0.6, 1.0, 1.5)
KIT_LOADS = LOADS[:7]
OURS = ROOT / "liberty" / "ipora_sg13g2_{corner}.lib"


def grid(slews=SLEWS, loads=LOADS):
    return Table(slews, loads, [[0.1 + s + 0.5 * l for l in loads] for s in slews])


def test_a_ratio_by_hand_from_two_table_values():
    # 3 by 3 tables whose corners all differ, read off the grid in the last interval of both axes
    corner = Table((0.1, 0.2, 0.4), (0.01, 0.05, 0.1), [[0.30, 0.36, 0.45], [0.33, 0.40, 0.50], [0.38, 0.47, 0.61]])
    reference = Table((0.1, 0.2, 0.4), (0.01, 0.05, 0.1), [[0.20, 0.24, 0.30], [0.22, 0.27, 0.33], [0.25, 0.31, 0.40]])
    u, v = (0.3 - 0.2) / 0.2, (0.08 - 0.05) / 0.05
    at_corner = 0.40 * (1 - u) * (1 - v) + 0.47 * u * (1 - v) + 0.50 * (1 - u) * v + 0.61 * u * v
    at_reference = 0.27 * (1 - u) * (1 - v) + 0.31 * u * (1 - v) + 0.33 * (1 - u) * v + 0.40 * u * v
    assert (at_corner, at_reference) == (pytest.approx(0.507), pytest.approx(0.335))
    row = corner_ratios.ratio_row(corner.lookup(0.3, 0.08), reference.lookup(0.3, 0.08), 0.495, 0.330)
    assert row["ratio_table"] == pytest.approx(at_corner / at_reference)
    assert row["ratio_ngspice"] == pytest.approx(1.5)
    # the implied delay at the corner, 330 ps times 1.51343, is 4.43 ps over the run's 495 ps
    assert row["error_ps"] == pytest.approx((at_corner / at_reference - 1.5) * 330.0) == pytest.approx(4.4328, abs=1e-4)
    assert row["allowed_ps"] == pytest.approx(24.75)
    assert row["ratio"] == pytest.approx(row["error_ps"] / 24.75)
    assert row["error_pct"] == pytest.approx(row["error_ps"] / 495.0 * 100)


def test_the_points_of_the_rule():
    points = corner_ratios.table_points(grid(), grid(), SLEWS, KIT_LOADS)
    assert points == [(pytest.approx(math.sqrt(0.174 * 0.3294)), pytest.approx(math.sqrt(0.039 * 0.0648))),
                      (pytest.approx(math.sqrt(1.263 * 2.5074)), pytest.approx(math.sqrt(1.0 * 1.5)))]
    # a point added to one grid's last interval moves the last point inside both
    refined = grid(SLEWS[:-1] + (2.0, SLEWS[-1]), LOADS[:-1] + (1.25, 1.5))
    last = corner_ratios.table_points(grid(), refined, SLEWS, KIT_LOADS)[1]
    assert last == (pytest.approx(math.sqrt(2.0 * 2.5074)), pytest.approx(math.sqrt(1.25 * 1.5)))


@pytest.mark.parametrize("which", ["corner", "reference"])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_point_on_either_grid_is_refused(which, axis):
    middle = (math.sqrt(0.174 * 0.3294), math.sqrt(0.039 * 0.0648))
    slews = tuple(sorted(SLEWS + ((middle[0],) if axis == "slew" else ())))
    loads = tuple(sorted(LOADS + ((round(middle[1], 6),) if axis == "load" else ())))
    tables = {"corner": grid(), "reference": grid()} | {which: grid(slews, loads)}
    with pytest.raises(corner_ratios.RatioError, match=f"lies on the index of the {which} table"):
        corner_ratios.table_points(tables["corner"], tables["reference"], SLEWS, KIT_LOADS)
    with pytest.raises(corner_ratios.RatioError, match="lies on the index"):
        corner_ratios.check_off_grid((0.1, 0.0234), {"reference": grid()})


def test_the_worst_over_rows_fed_in_both_orders():
    rows = [dict(corner_ratios.ratio_row(0.106, 0.1, 0.1, 0.1), table="a"),
            dict(corner_ratios.ratio_row(0.0215, 0.01, 0.0195, 0.01), table="b"),
            dict(corner_ratios.ratio_row(0.98, 1.0, 1.0, 1.0), table="c")]
    # a: 6 ps of 5, 6 percent; b: 2 ps of 2, 10.3 percent; c: -20 ps of 50, 2 percent
    expected = {"corner_ratio_error_ratio": pytest.approx(1.2), "corner_ratio_error_pct": pytest.approx(200 / 19.5),
                "corner_ratio_error_ps": pytest.approx(20.0), "corner_ratio_points": 3, "runs": 12}
    assert corner_ratios.figures(rows, 12) == expected
    assert corner_ratios.figures(rows[::-1], 12) == expected
    with pytest.raises(corner_ratios.RatioError, match="no corner ratio"):
        corner_ratios.figures([], 0)


@pytest.mark.parametrize("past_ns, inside_ns, run_ns, reference_ns, allowed_ps",
                         [(0.10502, 0.10498, 0.1, 0.05, 5.0), (0.03202, 0.03198, 0.03, 0.02, 2.0)])
def test_just_past_each_limit(past_ns, inside_ns, run_ns, reference_ns, allowed_ps):
    # 100 ps at the corner allows 5 percent, 5 ps; 30 ps allows 2 ps, since 5 percent is 1.5
    past = corner_ratios.ratio_row(past_ns, reference_ns, run_ns, reference_ns)
    inside = corner_ratios.ratio_row(inside_ns, reference_ns, run_ns, reference_ns)
    assert past["allowed_ps"] == inside["allowed_ps"] == pytest.approx(allowed_ps)
    assert past["error_ps"] == pytest.approx(allowed_ps + 0.02)
    assert past["ratio"] > 1 > inside["ratio"]


def test_a_delay_that_is_not_positive_fails():
    with pytest.raises(corner_ratios.RatioError, match="ngspice_tt_ps is 0.0"):
        corner_ratios.ratio_row(0.1, 0.1, 0.1, 0.0)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(corner_ratios.RatioError, match="matches 0 libraries"):
        corner_ratios.library_path(str(tmp_path / "{corner}" / "*.lib"), parse("ss_1p08V_125C"))
    with pytest.raises(corner_ratios.RatioError, match="has no {corner}"):
        corner_ratios.library_path(str(tmp_path / "*.lib"), parse("ss_1p08V_125C"))


def test_a_library_of_another_corner_fails(tmp_path):
    (tmp_path / "ss_1p08V_125C").mkdir()
    shutil.copy(str(OURS).format(corner="tt_1p20V_25C"), tmp_path / "ss_1p08V_125C" / "ours.lib")
    with pytest.raises(corner_ratios.RatioError, match="is the library of tt_1p20V_25C, not ss_1p08V_125C"):
        corner_ratios.library_path(str(tmp_path / "{corner}" / "*.lib"), parse("ss_1p08V_125C"))


def test_a_garbled_library_fails(tmp_path):
    (tmp_path / "tt_1p20V_25C").mkdir()
    text = str(OURS).format(corner="tt_1p20V_25C")
    garbled = tmp_path / "tt_1p20V_25C" / "ours.lib"
    garbled.write_text("".join(open(text).read().splitlines(keepends=True)[:300]))
    with pytest.raises(liberty.LibertyError, match="file ends inside a statement"):
        corner_ratios.library_path(str(tmp_path / "{corner}" / "*.lib"), parse("tt_1p20V_25C"))


def test_a_missing_cell_or_table_fails():
    path = str(OURS).format(corner="tt_1p20V_25C")
    with pytest.raises(liberty.LibertyError, match="holds no cell sg13g2_sdfbbp_1"):
        corner_ratios.delay_tables(path, "sg13g2_sdfbbp_1")
    tables = corner_ratios.delay_tables(path, "sg13g2_dfrbpq_1")
    measured = dict.fromkeys(tables)
    fewer = dict(list(tables.items())[1:])
    with pytest.raises(corner_ratios.RatioError, match="the ss_1p08V_125C library has no"):
        corner_ratios.matched_keys(fewer, tables, measured, parse("ss_1p08V_125C"), "sg13g2_dfrbpq_1")
    with pytest.raises(corner_ratios.RatioError, match="that no arc measures"):
        corner_ratios.matched_keys(tables, tables, dict(list(measured.items())[1:]), parse("ss_1p08V_125C"),
                                   "sg13g2_dfrbpq_1")


def test_signoff_header_of_another_corner_fails(tmp_path):
    mos = kit.kit_paths().corner_mos_lib
    header = tmp_path / "header.spice"
    header.write_text(f"* ss\n.lib {mos} mos_tt\n.temp 125\n.param vdd=1.08\n")
    with pytest.raises(corner_ratios.RatioError, match="the section is mos_tt, not mos_ss"):
        corner_ratios.check_header(header, parse("ss_1p08V_125C"), mos)
    header.write_text(f"* ss\n.lib {mos} mos_ss\n.temp 125\n.param vdd=1.2\n")
    with pytest.raises(corner_ratios.RatioError, match="the supply is 1.2, not 1.08"):
        corner_ratios.check_header(header, parse("ss_1p08V_125C"), mos)


def signoff_files(folder, corner):
    paths = kit.kit_paths()
    found = parse(corner)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* {corner}\n.lib {paths.corner_mos_lib} {found.section}\n.temp {found.temp:g}\n"
                      f".param vdd={found.vdd:g}\n")
    netlist.write_text(spice.subckt_text(paths.spice, "sg13g2_dfrbpq_1"))
    return header, netlist


def test_at_the_reference_corner_the_bench_runs_nothing(tmp_path, monkeypatch, capsys):
    header, netlist = signoff_files(tmp_path, "tt_1p20V_25C")
    for name, value in (("SIGNOFF_CORNER", "tt_1p20V_25C"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist))):
        monkeypatch.setenv(name, value)
    status = cli.main(["bench", "ratios", "--cell", "sg13g2_dfrbpq_1", "--libs", str(OURS)])
    out = capsys.readouterr()
    assert status == 0 and "no run is made" in out.err
    # CLK to Q rise and fall and RESET_B to Q fall, two points each
    assert out.out.splitlines() == ["corner_ratio_error_ratio = 0", "corner_ratio_error_pct = 0",
                                    "corner_ratio_error_ps = 0", "corner_ratio_points = 6", "runs = 0"]
    assert not (tmp_path / "runs").exists()


def test_a_netlist_unlike_the_kits_fails(tmp_path, monkeypatch, capsys):
    header, netlist = signoff_files(tmp_path, "tt_1p20V_25C")
    netlist.write_text(netlist.read_text().replace("w=1.12u", "w=1.0u", 1))
    for name, value in (("SIGNOFF_CORNER", "tt_1p20V_25C"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist))):
        monkeypatch.setenv(name, value)
    assert cli.main(["bench", "ratios", "--cell", "sg13g2_dfrbpq_1", "--libs", str(OURS)]) == 1
    assert "differs from the kit's subcircuit" in capsys.readouterr().err


@pytest.mark.parametrize("name, cells", [("ipora", ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_2"))]
                         + [(name, ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                                    "sg13g2_slgcp_1")) for name in ("sweep", "sweep_tt", "sweep_ss", "sweep_ff")])
def test_each_committed_ratios_bench_gates_its_worst_ratio(name, cells):
    data = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    benches = {bench["name"]: bench for bench in data["bench"] if bench["name"].startswith("ratios_")}
    assert [bench["cell"] for bench in benches.values()] == list(cells)
    sweep = " --libs 'build/sweep/lib/{corner}/*.lib' --config config/sweep.toml" if name != "ipora" else ""
    for bench in benches.values():
        assert bench["command"] == f"build/venv/bin/python -m ipora.cli bench ratios --cell {bench['cell']}{sweep}"
        rows = {row["figure"].split(".")[1]: row for row in data["spec"] if row["figure"].startswith(bench["name"] + ".")}
        assert set(rows) == set(corner_ratios.FIGURES)
        assert rows["corner_ratio_error_ratio"]["max"] == 1 and not rows["corner_ratio_error_ratio"].get("stretch")
        assert all(row.get("stretch") for figure, row in rows.items() if figure != "corner_ratio_error_ratio")


# a second simulation: our own deck of CLK to Q, with its own stimulus and a finer step

SECOND_DECK = """* sg13g2_dfrbpq_1 CLK to Q, a second simulation at {corner}
.lib {mos} {section}
.include cell.sp
.temp {temp}
vvdd vdd 0 {vdd}
vvss vss 0 0
vreset reset_b 0 pwl(0 0 2n 0 2.01n {vdd})
vd d 0 pwl(0 {vdd} 12n {vdd} 12.01n 0)
vclk clk 0 pwl(0 0 5n 0 {rise_end} {vdd} 10n {vdd} 10.01n 0 15n 0 {fall_end} {vdd})
xdut q clk d reset_b vdd vss sg13g2_dfrbpq_1
cload q 0 {load}
.tran 1p 22n 0 5p
.meas tran rise_delay trig v(clk) val={half} td=4n rise=1 targ v(q) val={half} td=4n rise=1
.meas tran fall_delay trig v(clk) val={half} td=14n rise=1 targ v(q) val={half} td=14n fall=1
.end
"""


def second_simulation(bench, point, folder):
    # the slew index is the 20 to 80 percent time, so the full ramp lasts slew / 0.6
    ramp = point[0] * 1e-9 / 0.6
    deck = SECOND_DECK.format(corner=bench.corner.name, mos=bench.paths.corner_mos_lib, section=bench.corner.section,
                              temp=bench.corner.temp, vdd=bench.vdd, half=bench.vdd / 2, load=point[1] * 1e-12,
                              rise_end=5e-9 + ramp, fall_end=15e-9 + ramp)
    job = spice.Job(folder, deck, ("rise_delay", "fall_delay"), files={"cell.sp": bench.cell.subckt})
    values = spice.run(job, spice.spiceinit_text(bench.paths.spiceinit), bench.paths.root.parent)
    return {"cell_rise": values["rise_delay"] * 1e9, "cell_fall": values["fall_delay"] * 1e9}


@pytest.mark.ngspice
def test_one_point_against_a_second_simulation(make_bench, tmp_path):
    middle = corner_ratios.table_points(grid(), grid(), SLEWS, KIT_LOADS)[0]
    found = {}
    for corner in ("ss_1p08V_125C", "tt_1p20V_25C"):
        bench = make_bench(corner=corner)
        ours = corner_ratios.measure_arc(bench, driver.clock_arc(bench.cell), [middle])[middle]
        ours = {key[3]: value for key, value in ours.items() if key[3].startswith("cell_")}
        second = second_simulation(bench, middle, tmp_path / "second" / corner)
        for kind in ("cell_rise", "cell_fall"):
            assert ours[kind] == pytest.approx(second[kind], rel=0.002)
        found[corner] = (ours, second)
    for kind in ("cell_rise", "cell_fall"):
        (ours_c, second_c), (ours_t, second_t) = found["ss_1p08V_125C"], found["tt_1p20V_25C"]
        assert ours_c[kind] / ours_t[kind] == pytest.approx(second_c[kind] / second_t[kind], rel=0.002)
