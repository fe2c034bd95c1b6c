"""RC trees: a net from its driver pin to its sinks, in ohm and fF at the reference temperature."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

TOTAL_CAP_TOLERANCE = 1e-5


class SpefError(ValueError):
    pass


@dataclass
class RCTree:
    """One net: nodes in order from the driver, each after its parent.

    cells maps a pin (driver or sink) to its cell from *D; coupling_count and coupling_ff are
    the coupling capacitors of the net and their sum, already grounded into c_ff. coordinates
    holds x and y of each node that *N or a connection's *C places, as the SPEF gives them
    (microns from OpenROAD's write_spef -coordinates)."""

    name: str
    driver: str
    nodes: list[str]
    parent: list[int]
    r_ohm: list[float]
    c_ff: list[float]
    sinks: dict[str, int]
    comments: list[str] = field(default_factory=list)
    cells: dict[str, str] = field(default_factory=dict)
    coupling_count: int = 0
    coupling_ff: float = 0.0
    coordinates: dict[str, tuple[float, float]] = field(default_factory=dict)

    def __post_init__(self):
        count = len(self.nodes)
        if not (len(self.parent) == len(self.r_ohm) == len(self.c_ff) == count) or count == 0:
            raise SpefError(f"net {self.name}: nodes, parents, resistors and capacitors differ in number")
        if self.nodes[0] != self.driver or self.parent[0] != -1:
            raise SpefError(f"net {self.name}: the first node must be the driver {self.driver}")
        if len(set(self.nodes)) != count:
            raise SpefError(f"net {self.name}: a node name is used twice")
        for k in range(1, count):
            if not 0 <= self.parent[k] < k:
                raise SpefError(f"net {self.name}: node {self.nodes[k]} comes before its parent")
        for k in range(count):
            for kind, value in (("resistance", self.r_ohm[k]), ("capacitance", self.c_ff[k])):
                if not math.isfinite(value) or value < 0:
                    raise SpefError(f"net {self.name}: {kind} {value} at node {self.nodes[k]} is not a finite value >= 0")
        if not self.sinks:
            raise SpefError(f"net {self.name} has no sink")
        for pin, node in self.sinks.items():
            if not 0 < node < count:
                raise SpefError(f"net {self.name}: sink {pin} is not a node of the tree")
        for pin, cell in self.cells.items():
            if pin != self.driver and pin not in self.sinks:
                raise SpefError(f"net {self.name}: cell {cell} is given for {pin}, which is neither driver nor sink")
            if not isinstance(cell, str) or not cell:
                raise SpefError(f"net {self.name}: the cell of {pin} is not a name")
        if isinstance(self.coupling_count, bool) or not isinstance(self.coupling_count, int) or self.coupling_count < 0:
            raise SpefError(f"net {self.name}: coupling count {self.coupling_count!r} is not a whole number >= 0")
        if not math.isfinite(self.coupling_ff) or self.coupling_ff < 0:
            raise SpefError(f"net {self.name}: coupling capacitance {self.coupling_ff} is not a finite value >= 0")
        known = set(self.nodes)
        for node, place in self.coordinates.items():
            if node not in known:
                raise SpefError(f"net {self.name}: coordinates are given for {node}, which is not a node of the tree")
            if len(place) != 2 or not all(type(x) in (int, float) and math.isfinite(x) for x in place):
                raise SpefError(f"net {self.name}: coordinates {place!r} of {node} are not two finite numbers")

    @property
    def total_cap_ff(self) -> float:
        return math.fsum(self.c_ff)

    @property
    def total_res_ohm(self) -> float:
        return math.fsum(self.r_ohm)

    def children(self) -> list[list[int]]:
        found = [[] for _ in self.nodes]
        for k in range(1, len(self.nodes)):
            found[self.parent[k]].append(k)
        return found

    def path(self, node: int) -> list[int]:
        """Nodes from the driver to node, both included."""
        found = [node]
        while self.parent[found[-1]] != -1:
            found.append(self.parent[found[-1]])
        return found[::-1]

    def scaled(self, factor: float) -> "RCTree":
        """The same tree with every resistance multiplied by factor."""
        return RCTree(self.name, self.driver, list(self.nodes), list(self.parent),
                      [r * factor for r in self.r_ohm], list(self.c_ff), dict(self.sinks), list(self.comments),
                      dict(self.cells), self.coupling_count, self.coupling_ff, dict(self.coordinates))
