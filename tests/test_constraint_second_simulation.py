# The written setup of sg13g2_dfrbpq_1 against a second simulation off the table's diagonal
#
# The deck here is written in this file, apart from the constraint machinery, so that a table
# written transposed, or a trial that swaps the two slews, is caught: at D 2.507 ns and CLK
# 18.6 ps the kit's setup is about 517 ps and at the transposed point about -37 ps.
from pathlib import Path

import pytest

from conftest import ROOT
from ipora import kit
from ipora.cells import liberty
from ipora.corners import parse
from ipora.run import spice

pytestmark = pytest.mark.ngspice

CELL = "sg13g2_dfrbpq_1"
CORNER = parse("tt_1p20V_25C")
LIBRARY = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
D_SLEW_NS, CLK_SLEW_NS = 2.5074, 0.0186
LOAD_F = 1e-15
PUSH_OUT = 0.10

DECK = """* {cell} setup, second simulation at D {d_slew} ns and CLK {clk_slew} ns
.lib cornerMOSlv.lib {section}
.include cell.sp
.temp {temp}
.option method=trap reltol=1e-4 chgtol=1e-17 trtol=1

vvdd vdd 0 {vdd}
vvss vss 0 0
vreset_b reset_b 0 pwl(0 0 1n 0 1.031n {vdd})
vd d 0 pwl(0 0 {d_start:.12e} 0 {d_end:.12e} {vdd})
vclk clk 0 pwl(0 0 {clk_start:.12e} 0 {clk_end:.12e} {vdd})

xdut {nodes} {cell}
cload q 0 {load}

.tran 1p {stop:.12e} 0 20p
.meas tran q_at_limit find v(q) at={limit:.12e}
.meas tran q_end find v(q) at={end:.12e}
.end
"""


def written_setup() -> float:
    """Our setup of D rising at D 2.507 ns and CLK 18.6 ps, read from the committed library, in ns."""
    tables = liberty.read_constraints(LIBRARY)[CELL]
    index_1, index_2, values = tables[("D", "CLK", "setup_rising", "rise_constraint")]
    i = min(range(len(index_1)), key=lambda k: abs(index_1[k] - D_SLEW_NS))
    j = min(range(len(index_2)), key=lambda k: abs(index_2[k] - CLK_SLEW_NS))
    assert abs(index_1[i] - D_SLEW_NS) < 1e-6 and abs(index_2[j] - CLK_SLEW_NS) < 1e-6
    return float(values[i][j])


def run_setup(tmp_path: Path, name: str, setup_ns: float, relaxed_ns: float | None) -> dict[str, float]:
    """D rises with its 50 percent point setup_ns before CLK's; Q is read at the push-out limit
    after the clock's 50 percent point, and 2 ns later."""
    paths = kit.kit_paths()
    cell_text = spice.subckt_text(paths.spice, CELL)
    nodes = " ".join(port.lower() for port in spice.subckt_ports(cell_text, CELL))
    d_ramp, clk_ramp = D_SLEW_NS * 1e-9 / 0.6, CLK_SLEW_NS * 1e-9 / 0.6
    t_clk = 3e-9 + d_ramp + max(setup_ns, 0) * 1e-9
    t_d = t_clk - setup_ns * 1e-9
    limit = t_clk + (1 + PUSH_OUT) * (relaxed_ns or 1.0) * 1e-9
    end = t_clk + clk_ramp + 2e-9
    deck = DECK.format(cell=CELL, d_slew=D_SLEW_NS, clk_slew=CLK_SLEW_NS, section=CORNER.section, temp=CORNER.temp,
                       vdd=CORNER.vdd, d_start=t_d - d_ramp / 2, d_end=t_d + d_ramp / 2, clk_start=t_clk - clk_ramp / 2,
                       clk_end=t_clk + clk_ramp / 2, nodes=nodes, load=LOAD_F, stop=end + 0.1e-9, limit=limit,
                       end=end)
    measures = ("q_at_limit", "q_end")
    if relaxed_ns is None:
        deck = deck.replace(".end\n", f".meas tran tcq trig v(clk) val={CORNER.vdd / 2} rise=1 "
                                      f"targ v(q) val={CORNER.vdd / 2} rise=1\n.end\n")
        measures += ("tcq",)
    job = spice.Job(tmp_path / name, deck, measures, files={"cell.sp": cell_text})
    return spice.run(job, spice.spiceinit_text(paths.spiceinit), paths.root.parent)


def test_setup_off_the_diagonal_against_a_second_simulation(tmp_path):
    setup = written_setup()
    # the kit's 517 ps at this point; a transposed table would give about -37 ps
    assert setup > 0.2

    relaxed = run_setup(tmp_path, "relaxed", setup + 3.0, None)["tcq"] * 1e9
    assert 0.05 < relaxed < 1.0
    half = CORNER.vdd / 2

    late = run_setup(tmp_path, "written_plus_2ps", setup + 0.002, relaxed)
    assert late["q_at_limit"] > half, "Q had not crossed 50 percent at the push-out limit 2 ps past the written setup"
    assert late["q_end"] > 0.9 * CORNER.vdd

    short = run_setup(tmp_path, "short_30_percent", 0.7 * setup, relaxed)
    assert short["q_at_limit"] < half or short["q_end"] < 0.9 * CORNER.vdd, (
        "30 percent short of the written setup the flip-flop still captured within the push-out")
