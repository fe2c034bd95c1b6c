# The bench's points: nets as SPICE with their wire TC1, the sample and its subset, the fault nets
from pathlib import Path

import pytest

from ipora.benches import bench_points, scoring
from ipora.nets import rc, spef
from ipora.nets.cases import read_manifest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# nets as SPICE

def test_zero_ohm_resistors_merge_their_nodes():
    tree = spef.read_spef(ROOT / "tests" / "cases" / "lumped_00.spef")[0]
    text, sinks = bench_points.net_lines(tree, "q", 1.5)
    assert set(sinks.values()) == {"q"}
    assert not [line for line in text.splitlines() if line.startswith("r")]
    caps = [line.split() for line in text.splitlines()]
    assert sum(float(words[3]) for words in caps) == pytest.approx((tree.total_cap_ff + 2 * 1.5) * 1e-15)


def test_tree_with_a_zero_ohm_branch():
    tree = rc.RCTree("n", "drv:Q", ["drv:Q", "n:1", "n:2", "s0:D", "s1:D"], [-1, 0, 1, 2, 1],
                     [0.0, 100.0, 0.0, 50.0, 0.0], [1.0, 2.0, 3.0, 4.0, 5.0], {"s0:D": 3, "s1:D": 4})
    text, sinks = bench_points.net_lines(tree, "out", 2.0)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines()}
    assert sinks == {"s0:D": "w3", "s1:D": "w1"}
    assert lines["rw1"] == ["out", "w1", "100.0"]
    assert lines["rw3"] == ["w1", "w3", "50.0"]
    assert "rw2" not in lines and "rw4" not in lines
    # n:1, n:2 and s1:D are one node
    assert float(lines["cw1"][2]) == pytest.approx(10e-15)
    assert float(lines["cwsink1"][2]) == pytest.approx(2e-15) and lines["cwsink1"][0] == "w3"


def test_wire_tc1_goes_on_its_resistors_with_t0_at_300_k():
    tree = rc.RCTree("n", "drv:Q", ["drv:Q", "n:1", "s0:D", "s1:D"], [-1, 0, 1, 1],
                     [0.0, 100.0, 50.0, 0.0], [1.0, 2.0, 3.0, 4.0], {"s0:D": 2, "s1:D": 3})
    text, _ = bench_points.net_lines(tree, "out", 2.0, tc1={1: 3.4e-3, 2: 3.5e-3})
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines()}
    assert lines[".model"] == ["rwirew", "r(tnom=26.850000000000023)"]
    assert lines["rw1"] == ["out", "w1", "100.0", "rwirew", "tc1=0.0034"]
    assert lines["rw2"] == ["w1", "w2", "50.0", "rwirew", "tc1=0.0035"]
    plain, _ = bench_points.net_lines(tree, "out", 2.0)
    assert ".model" not in plain and "tc1" not in plain
    with pytest.raises(scoring.DriverBenchError, match=r"nodes \[3\], which have no resistor"):
        bench_points.net_lines(tree, "out", 2.0, tc1={1: 3.4e-3, 3: 3.4e-3})


def test_reference_tc1_is_the_specification_table():
    from ipora import kit
    read = kit.read_metal_tc1(kit.kit_paths().process_spec)
    assert {layer: value.ppm_per_k for layer, value in read.items()} == bench_points.REFERENCE_TC1_PPM


def test_sink_capacitance_from_the_committed_liberty():
    value = bench_points.sink_capacitance_ff(ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib")
    assert value == pytest.approx(1.72043, rel=1e-5)


def test_development_nets_take_v_in_at_their_total_capacitance():
    points = bench_points.net_points(ROOT / "tests" / "cases", ["single_rc_00", "lumped_00"], 0.0576, 1.5)
    assert [p.name for p in points] == ["single_rc_00", "lumped_00"]
    assert points[0].vin_load_pf == pytest.approx((99.4751 + 1.5) * 1e-3)
    assert points[1].vin_load_pf == pytest.approx((42.7429 + 3.0) * 1e-3)
    with pytest.raises(scoring.DriverBenchError, match="for use sample"):
        bench_points.net_points(ROOT / "tests" / "cases", ["lumped_01"], 0.0576, 1.5)


# the sample and its subset

def test_every_sample_net_at_tt_and_no_development_net():
    names = bench_points.sample_nets(CASES, "tt_1p20V_25C")
    rows = {row["name"]: row for row in read_manifest(CASES / "nets.csv")}
    assert len(names) == 20
    assert all(rows[name]["use"] == "sample" for name in names)
    assert "single_rc_00" not in names and "branching_tree_00" not in names


def test_subset_at_the_other_corners_follows_the_rule():
    expected = ["lumped_01", "single_rc_01", "pi_chain_01", "branching_tree_01", "branching_tree_03",
                "branching_tree_04", "branching_tree_06", "resistive_line_01"]
    for corner in ("ss_1p08V_125C", "ff_1p32V_m40C"):
        assert bench_points.sample_nets(CASES, corner) == expected


def rows_of(*spec):
    return [{"name": name, "family": family, "sinks": str(sinks)} for name, family, sinks in spec]


def test_subset_takes_first_of_each_family_then_most_sinks_with_ties_in_order():
    rows = rows_of(("t1", "tree", 3), ("l1", "line", 1), ("t2", "tree", 9), ("l2", "line", 2), ("t3", "tree", 9),
                   ("t4", "tree", 4), ("l3", "line", 9))
    assert bench_points.sample_subset(rows, 4) == ["t1", "l1", "t2", "t3"]
    assert bench_points.sample_subset(rows, 5) == ["t1", "l1", "t2", "t3", "l3"]
    # the first of a family is kept even where it has the fewest sinks
    assert bench_points.sample_subset(rows, 2) == ["t1", "l1"]


def test_subset_with_more_families_than_places_fails():
    rows = rows_of(("a", "one", 1), ("b", "two", 1), ("c", "three", 1))
    with pytest.raises(scoring.DriverBenchError, match="3 families do not fit in a subset of 2"):
        bench_points.sample_subset(rows, 2)


def test_wire_t_nets_of_the_sample():
    cases = ROOT / "tests" / "cases"
    # of the 20 sample nets at tt, the two lumped nets have no resistor
    assert bench_points.wire_t_net_count(cases, bench_points.sample_nets(cases, "tt_1p20V_25C")) == 18
    assert bench_points.wire_t_net_count(cases, ["lumped_01", "resistive_line_01"]) == 1


# the nets of the fault bench

def test_fault_nets_are_a_resistive_line_and_a_tree_with_several_sinks():
    rows = {row["name"]: row for row in read_manifest(CASES / "nets.csv")}
    line, tree = (rows[name] for name in bench_points.FAULT_NETS)
    assert (line["family"], line["use"]) == ("resistive_line", "sample")
    assert (tree["family"], tree["use"]) == ("branching_tree", "sample") and int(tree["sinks"]) >= 3


# the wire-temperature reference in ngspice

def test_ngspice_applies_tc1_from_300_k(tmp_path):
    import subprocess
    tree = rc.RCTree("n", "drv:Q", ["drv:Q", "s0:D"], [-1, 0], [0.0, 100.0], [0.0, 0.0], {"s0:D": 1})
    lines, sinks = bench_points.net_lines(tree, "q", 0.0, tc1={1: 3.4e-3})
    deck = tmp_path / "tc1.sp"
    deck.write_text(f"tc1 at 125 C\nvq q 0 1\n{lines}\nvs {sinks['s0:D']} 0 0\n.temp 125\n"
                    f".control\nop\nprint -1/i(vq)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = [line for line in done.stdout.splitlines() if line.strip().startswith("-1/i(vq)")]
    assert len(printed) == 1, done.stdout
    # 100 ohm times 1 + 3400e-6 * (398.15 - 300), where ngspice's own TNOM of 27 C would give 133.320
    assert float(printed[0].split("=")[1]) == pytest.approx(133.371, abs=1e-3)
