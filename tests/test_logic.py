# Liberty boolean expressions: evaluation, pins and assignments
import pytest

from ipora.cells import logic


@pytest.mark.parametrize("expression, levels, value", [
    ("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 0}, 1),
    ("(D&!SCE)|(SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 1}, 0),
    ("(D&!SCE)|(SCD&SCE)", {"D": 0, "SCD": 1, "SCE": 1}, 1),
    ("GATE|SCE", {"GATE": 0, "SCE": 0}, 0),
    ("GATE+SCE", {"GATE": 0, "SCE": 1}, 1),
    ("CLK*IQ", {"CLK": 1, "IQ": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
])
def test_evaluate(expression, levels, value):
    assert logic.evaluate(expression, levels) == value


def test_pins_in_order_of_appearance():
    assert logic.pins("(D&!SCE)|(SCD&SCE)") == ["D", "SCE", "SCD"]


@pytest.mark.parametrize("expression", ["D&", "(D|SCE", "D)", "D&#", ""])
def test_garbled_expression_fails(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, {"D": 1, "SCE": 0})


def test_missing_level_fails():
    with pytest.raises(logic.LogicError, match="SCE"):
        logic.evaluate("D&SCE", {"D": 1})


def test_assignments_cover_every_level():
    found = list(logic.assignments(["A", "B"]))
    assert found == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
