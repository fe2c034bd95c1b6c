import pytest

from ipora.nets import receivers, spef
from ipora.nets.rc import RCTree
from ipora.run import spice

NAND2B = {"inputs": ["A_N", "B"], "outputs": {"Y": "!(!A_N&B)"}}
MUX2 = {"inputs": ["A0", "A1", "S"], "outputs": {"X": "(!S*A0)+(S*A1)"}}


def test_nand2b_inverted_input_needs_b_high():
    assert receivers.sensitizing_levels("sg13g2_nand2b_1", "A_N", **NAND2B) == ("Y", {"B": 1})


def test_mux_inputs_pick_the_select_that_passes_them():
    assert receivers.sensitizing_levels("sg13g2_mux2_1", "A0", **MUX2) == ("X", {"A1": 0, "S": 0})
    assert receivers.sensitizing_levels("sg13g2_mux2_1", "A1", **MUX2) == ("X", {"A0": 0, "S": 1})


def test_a_pin_that_cannot_switch_the_output_fails():
    with pytest.raises(receivers.ReceiverError, match="switch"):
        receivers.sensitizing_levels("nokit_cell", "A", ["A", "B"], {"Y": "B"})


def test_a_pin_that_is_not_an_input_fails():
    with pytest.raises(receivers.ReceiverError, match="not an input"):
        receivers.sensitizing_levels("sg13g2_nand2b_1", "C", **NAND2B)


def test_subckt_ports_with_a_continuation_line():
    text = ".subckt sg13g2_mux2_1 X A0\n+ A1 S VDD VSS\nM1 a b c d sg13_lv_nmos\n.ends\n"
    assert spice.subckt_ports(text, "sg13g2_mux2_1") == ("X", "A0", "A1", "S", "VDD", "VSS")


def test_receiver_ports_must_be_the_liberty_pins():
    text = ".subckt sg13g2_nand2b_1 Y A_N VDD VSS\n.ends\n"
    with pytest.raises(receivers.ReceiverError, match="not the Liberty pins"):
        receivers.receiver("sg13g2_nand2b_1", "A_N", {"sg13g2_nand2b_1": NAND2B}, text)


def test_instance_puts_side_inputs_on_the_rails():
    text = ".subckt sg13g2_mux2_1 X A0 A1 S VDD VSS\n.ends\n"
    found = receivers.receiver("sg13g2_mux2_1", "A1", {"sg13g2_mux2_1": MUX2}, text)
    assert receivers.instance_lines(found, "w3", "wrcv1") == "xwrcv1 wrcv1_x vss w3 vdd vdd vss sg13g2_mux2_1"


def tree(name, driver_cell, total_ff, sink_cells):
    sinks = {f"u{k}:A": k + 1 for k in range(len(sink_cells))}
    count = len(sinks) + 1
    cells = {f"{name}_drv:Q": driver_cell} | {sink: cell for sink, cell in zip(sinks, sink_cells) if cell}
    return RCTree(name, f"{name}_drv:Q", [f"{name}_drv:Q", *sinks], [-1] + [0] * len(sinks), [0.0] + [10.0] * len(sinks),
                  [0.0] + [total_ff / len(sinks)] * len(sinks), sinks, cells=cells)


@pytest.mark.parametrize("reverse", [False, True])
def test_routed_sample_takes_the_largest_in_both_orders(reverse):
    nets = [tree("n1", "sg13g2_dfrbpq_1", 5.0, ["sg13g2_buf_1"]),
            tree("n2", "sg13g2_dfrbpq_1", 9.0, ["sg13g2_buf_1"]),
            tree("n3", "sg13g2_dfrbpq_1", 7.0, ["sg13g2_buf_1"])]
    chosen = receivers.routed_sample(nets[::-1] if reverse else nets, "sg13g2_dfrbpq_1", "Q", size=2)
    assert [net.name for net in chosen] == ["n2", "n3"]


def test_routed_sample_breaks_a_tie_by_name_and_skips_other_drivers_and_ports():
    nets = [tree("n2", "sg13g2_dfrbpq_1", 7.0, ["sg13g2_buf_1"]),
            tree("n1", "sg13g2_dfrbpq_1", 7.0, ["sg13g2_buf_1"]),
            tree("n3", "sg13g2_buf_1", 20.0, ["sg13g2_buf_1"]),
            tree("n4", "sg13g2_dfrbpq_1", 30.0, [None])]
    assert [net.name for net in receivers.routed_sample(nets, "sg13g2_dfrbpq_1", "Q", size=2)] == ["n1", "n2"]


def test_routed_sample_too_small_fails():
    with pytest.raises(receivers.ReceiverError, match="only 1 nets"):
        receivers.routed_sample([tree("n1", "sg13g2_dfrbpq_1", 5.0, ["sg13g2_buf_1"])], "sg13g2_dfrbpq_1", "Q")


def judged(after_rise, after_fall, rise_fc=3.6, fall_fc=3.6, rise_band_share=None):
    """The judge on integrator readings (1 V for 1 fC): a quarter of the rising charge and 40
    percent of the falling charge in the first half of the swing, unless the rising shares are given."""
    found = receivers.Receiver("sg13g2_buf_1", "A", "X", (), ("X", "A", "VDD", "VSS"))
    values = {"out_after_rise": after_rise, "out_after_fall": after_fall,
              "rise_t20": 1.0e-9, "rise_t80": 1.06e-9, "fall_t20": 2.08e-9, "fall_t80": 2.0e-9}
    shares = {"rise": rise_band_share or [0.05] * 5 + [0.15] * 5, "fall": [0.08] * 5 + [0.12] * 5}
    for edge, total, sign, start in (("rise", rise_fc, 1.0, 0.2), ("fall", fall_fc, -1.0, 7.0)):
        level = start
        values[f"{edge}_q0"] = level
        for k, share in enumerate(shares[edge], 1):
            level += sign * share * total
            values[f"{edge}_q{k}"] = level
    return receivers.judge_capacitance(found, values, 1.2, "run")


def test_charge_over_swing_by_hand():
    # 3.6 fC over 1.2 V is 3 fF, given in pF; a quarter of it over the first 0.6 V is 1.5 fF
    found = judged(1.2, 0.0)
    assert found["capacitance"] == pytest.approx(3.0e-3)
    assert found["rise_capacitance_1"] == pytest.approx(1.5e-3)
    assert found["rise_capacitance_2"] == pytest.approx(4.5e-3)
    assert found["fall_capacitance_1"] == pytest.approx(2.4e-3)
    assert found["fall_capacitance_2"] == pytest.approx(3.6e-3)
    # 5 percent of 3.6 fC over 0.12 V is 1.5 fF
    assert found["rise_bands"][0] == pytest.approx(1.5e-3) and found["rise_bands"][9] == pytest.approx(4.5e-3)
    assert found["rise_slew"] == pytest.approx(0.06) and found["fall_slew"] == pytest.approx(0.08)
    assert found["rise_bands_merged"] == 0


def test_a_band_below_zero_is_pooled_with_the_band_before_it():
    # the last band returns 2 percent of the charge: it and the one before share their sum
    found = judged(1.2, 0.0, rise_band_share=[0.1] * 8 + [0.22, -0.02])
    assert found["rise_bands"][8] == pytest.approx(found["rise_bands"][9]) == pytest.approx(0.1 * 3.6 / 0.12 * 1e-3)
    assert sum(found["rise_bands"]) * 0.12 == pytest.approx(3.6e-3)
    assert found["rise_bands_merged"] == 1


def test_pooling_runs_back_as_far_as_it_must():
    assert receivers.pooled([1.0, 2.0, 1.0, -2.5]) == pytest.approx([1.0, 0.5 / 3, 0.5 / 3, 0.5 / 3])
    assert receivers.pooled([1.0, -0.5, 2.0]) == pytest.approx([0.25, 0.25, 2.0])


def test_pooling_that_finds_no_positive_charge_fails():
    with pytest.raises(receivers.ReceiverError, match="no positive charge"):
        receivers.pooled([1.0, -2.0])


def test_an_output_that_does_not_switch_fails():
    with pytest.raises(receivers.ReceiverError, match="did not switch"):
        judged(1.2, 0.03)


def test_an_output_just_inside_the_settled_band_passes():
    assert judged(1.2 - 0.011, 0.011)["capacitance"] > 0


def test_a_negative_charge_fails():
    with pytest.raises(receivers.ReceiverError, match="no positive charge"):
        judged(1.2, 0.0, rise_fc=-3.6)


# bands between slews

def table():
    """Bands of three values at three slews, every value different."""
    return [(0.05, [1.0, 2.0, 3.0]), (0.1, [1.5, 2.1, 3.6]), (0.2, [2.5, 2.3, 3.2])]


@pytest.mark.parametrize("slew, expected", [(0.05, [1.0, 2.0, 3.0]), (0.075, [1.25, 2.05, 3.3]),
                                            (0.15, [2.0, 2.2, 3.4]), (0.2, [2.5, 2.3, 3.2])])
def test_bands_between_slews_on_and_off_the_grid(slew, expected):
    assert receivers.bands_at(table(), slew) == pytest.approx(expected)


@pytest.mark.parametrize("slew", [0.049, 0.201])
def test_bands_outside_the_measured_slews_fail(slew):
    with pytest.raises(receivers.ReceiverError, match="outside the measured"):
        receivers.bands_at(table(), slew)


def test_bands_of_unsorted_slews_fail():
    with pytest.raises(receivers.ReceiverError, match="increasing"):
        receivers.bands_at(table()[::-1], 0.1)


def test_the_gcd_fixture_gives_the_four_nets_that_its_readme_names():
    from conftest import ROOT
    from ipora.nets import spef

    folder = ROOT / "tests" / "fixtures" / "gcd"
    chosen = receivers.routed_sample(spef.read_spef(folder / "gcd.spef"), "sg13g2_dfrbpq_1", "Q")
    assert [tree.name for tree in chosen] == ["net72", "_029_", "_023_", "_003_"]
    readme = (folder / "README.md").read_text()
    assert all(f"| {tree.name} | " in readme for tree in chosen)


# the charge deck against a capacitor of known value

@pytest.mark.ngspice
def test_charge_deck_reads_a_plain_capacitor_in_every_band(make_bench):
    """A cell that is 3 fF on its input, with an ideal inverting output, through the whole deck."""
    bench = make_bench()
    subckt = ".subckt probe_cap X A VDD VSS\nc1 A VSS 3f\nex X VSS A VSS -1\n.ends\n"
    found = receivers.Receiver("probe_cap", "A", "X", (), ("X", "A", "VDD", "VSS"))
    ports = [("X", "O"), ("A", "I"), ("VDD", "B"), ("VSS", "B")]
    job = receivers.capacitance_job(bench, found, subckt, ports, 0.1)
    values = bench.run([job], 2)[0]
    judged = receivers.judge_capacitance(found, values, bench.vdd, job.folder)
    for edge in ("rise", "fall"):
        assert judged[f"{edge}_capacitance"] == pytest.approx(3.0e-3, rel=0.01)
        assert judged[f"{edge}_bands"] == pytest.approx([3.0e-3] * 10, rel=0.02)
        # a 20 fF net through the resistance that gives 100 ps, with 3 fF more on it
        assert judged[f"{edge}_slew"] == pytest.approx(0.1 * 23 / 20, rel=0.05)
