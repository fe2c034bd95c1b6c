# Arcs of the flip-flops, the latch and the clock gate
import pytest

from ipora.cells import arcs, characterize, logic


def view(kit_facts, cell):
    return characterize.cell_view(kit_facts["paths"], kit_facts["cdl"], kit_facts["sizes"], cell)


def test_scan_flop_clock_states_split_next_state(kit_facts):
    arc = arcs.flop_clock_arc(view(kit_facts, "sg13g2_sdfbbp_1"))
    assert len(arc.states) == 4
    for state in arc.states:
        rise = {pin: state[f"{pin}r"] for pin in ("D", "SCD", "SCE")}
        fall = {pin: state[f"{pin}f"] for pin in ("D", "SCD", "SCE")}
        assert logic.evaluate("(D&!SCE)|(SCD&SCE)", rise) == 1
        assert logic.evaluate("(D&!SCE)|(SCD&SCE)", fall) == 0


@pytest.mark.parametrize("control, q_type, qn_type, q_rises", [
    ("RESET_B", "clear", "preset", False),
    ("SET_B", "preset", "clear", True),
])
def test_scan_flop_async_arcs_name_the_output_edge(kit_facts, control, q_type, qn_type, q_rises):
    arc = arcs.flop_async_arc(view(kit_facts, "sg13g2_sdfbbp_1"), control)
    assert len(arc.states) == 16
    for state in (arc.states[0], arc.states[-1]):
        seq = arc.sequence(state)
        measured = {m.out: m for m in seq.steps[-1].measured}
        assert seq.steps[-1].pin == control and seq.steps[-1].level == 0
        assert (measured["Q"].timing_type, measured["Q"].rise) == (q_type, q_rises)
        assert (measured["Q_N"].timing_type, measured["Q_N"].rise) == (qn_type, not q_rises)
        levels = seq.levels()
        assert levels["RESET_B" if control == "SET_B" else "SET_B"] == 1
        assert all(levels[pin] == level for pin, level in state.items())


def test_latch_arcs(kit_facts):
    enable, data = arcs.cell_arcs(view(kit_facts, "sg13g2_dlhq_1"))
    assert (enable.related, data.related) == ("GATE", "D")
    steps = [s for s in data.sequence({}).steps if s.measured]
    assert data.sequence({}).start["GATE"] == 1
    assert [(s.pin, s.level) for s in steps] == [("D", 1), ("D", 0)]
    assert {m.timing_type for s in steps for m in s.measured} == {"combinational"}
    assert {m.sense for s in steps for m in s.measured} == {"positive_unate"}


def test_clock_gate_states_are_the_enabled_ones(kit_facts):
    (arc,) = arcs.cell_arcs(view(kit_facts, "sg13g2_slgcp_1"))
    assert arc.states == [{"GATE": 0, "SCE": 1}, {"GATE": 1, "SCE": 0}, {"GATE": 1, "SCE": 1}]
