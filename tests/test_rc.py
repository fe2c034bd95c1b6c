# The RC tree's own checks of its shape and coordinates, and a tree with its resistors scaled
import pytest

from conftest import ROOT
from ipora.nets.rc import RCTree, SpefError
from ipora.nets.spef import read_spef

TWO_NETS = ROOT / "tests" / "fixtures" / "spef" / "two_nets_mapped.spef"


def test_tree_checks_its_own_shape():
    with pytest.raises(SpefError, match="before its parent"):
        RCTree("n", "d:Q", ["d:Q", "a:1", "s:D"], [-1, 2, 0], [0, 1, 1], [0, 1, 1], {"s:D": 2})
    with pytest.raises(SpefError, match="no sink"):
        RCTree("n", "d:Q", ["d:Q", "s:D"], [-1, 0], [0, 1], [0, 1], {})


def test_coordinates_of_a_node_outside_the_tree_are_refused():
    with pytest.raises(SpefError, match="coordinates are given for x:1"):
        RCTree("n", "d:Q", ["d:Q", "s:D"], [-1, 0], [0, 1], [0, 1], {"s:D": 1}, coordinates={"x:1": (0.0, 0.0)})
    with pytest.raises(SpefError, match="are not two finite numbers"):
        RCTree("n", "d:Q", ["d:Q", "s:D"], [-1, 0], [0, 1], [0, 1], {"s:D": 1}, coordinates={"s:D": (0.0,)})


def test_coordinates_are_kept_when_the_resistors_are_scaled():
    first = read_spef(TWO_NETS, net="a")[0]
    assert first.scaled(2.0).coordinates == first.coordinates
