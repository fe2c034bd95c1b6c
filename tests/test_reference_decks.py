# The reference decks: the netlist's ports, and a folder of its own for each run of one net
from pathlib import Path

import pytest

from conftest import reference_files
from ipora.benches import bench_points, reference_decks, scoring
from ipora.drivers import driver
from ipora.nets import spef


def test_netlist_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("* cells\n.subckt other A Y VDD VSS\n.ends\n.subckt sg13g2_dfrbpq_1 CLK D\n+ Q RESET_B VDD VSS\n"
                    "XN1 a b c d sg13_lv_nmos\n.ends\n")
    assert reference_decks.netlist_ports(path, "sg13g2_dfrbpq_1") == ["CLK", "D", "Q", "RESET_B", "VDD", "VSS"]
    with pytest.raises(scoring.DriverBenchError, match="no .subckt sg13g2_dlhq_1"):
        reference_decks.netlist_ports(path, "sg13g2_dlhq_1")


def test_reference_runs_of_one_net_keep_their_own_folders(make_bench, kit_facts, tmp_path):
    bench = make_bench(cell="sg13g2_dfrbp_2")
    header, netlist = reference_files(kit_facts["paths"], bench, tmp_path)
    ports = reference_decks.checked_ports(bench, netlist)
    stage = driver.cut_stage(kit_facts["paths"].spice, "sg13g2_dfrbp_2", "Q")
    tree = spef.read_spef(Path(__file__).parent / "cases" / "lumped_01.spef")[0]
    point = bench_points.Point("lumped_01", 0.0576, 0.012, tree)
    alone = reference_decks.reference_job(bench, stage, point, header, netlist, ports, 1.7)
    loaded = reference_decks.reference_job(bench, stage, point, header, netlist, ports, 1.7, point, "_other_loaded")
    assert alone.job.folder != loaded.job.folder
    assert loaded.job.folder.name == "lumped_01_other_loaded"
    assert "cload_q_n" in alone.job.deck and "cload_q_n" not in loaded.job.deck
