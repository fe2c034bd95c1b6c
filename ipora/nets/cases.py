"""The net generator that writes tests/cases.

Each net is drawn from a fixed seed, built as an RC tree from the kit's sheet resistance
(RPSQ over WMIN of its layer) and 0.2 fF of wire capacitance per micron, and written as its
own SPEF file at the reference temperature. The SPEF holds wire R and C only, because OpenSTA
adds each sink's pin capacitance from the Liberty. The manifest nets.csv lists every net.
"""

from __future__ import annotations

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ipora import kit
from ipora.nets.moments import node_moments
from ipora.nets.rc import RCTree
from ipora.nets.spef import spef_text

PROGRAM = "ipora cases"
WIRE_CAP_FF_PER_UM = 0.2
# the largest characterised load, and a bound on the pin capacitance of one sink, so that the
# wire plus the sinks' pins stays inside the Liberty load index
LOAD_INDEX_MAX_FF = 1500.0
SINK_PIN_BOUND_FF = 5.0
# a net is resistive when its wire alone puts at least 1 ps of Elmore delay on its far sink
RESISTIVE_ELMORE_FS = 1000.0
ROUTING = ("Metal2", "Metal3", "Metal4", "Metal5")

# family: (nets in the gate's sample, nets kept for development, which come first)
FAMILIES = {
    "lumped": (2, 1),
    "single_rc": (2, 1),
    "pi_chain": (4, 1),
    "branching_tree": (8, 1),
    "resistive_line": (4, 1),
}
SEED_BASE = {"lumped": 1100, "single_rc": 1200, "pi_chain": 1300, "branching_tree": 1400, "resistive_line": 1500}
MANIFEST_FIELDS = ("name", "file", "family", "seed", "layer", "resistive", "sinks", "nodes",
                   "wire_res_ohm", "wire_cap_ff", "far_elmore_ps", "use")


class CaseError(ValueError):
    pass


@dataclass
class Case:
    tree: RCTree
    family: str
    seed: int | None
    layers: tuple[str, ...]
    use: str


class _Builder:
    """Grows a tree node by node."""

    def __init__(self, name: str):
        self.name = name
        self.nodes = [f"{name}_drv:Q"]
        self.parent = [-1]
        self.r = [0.0]
        self.c = [0.0]
        self.sinks: dict[str, int] = {}
        self.layers: list[str] = []

    def add(self, parent: int, r_ohm: float, c_ff: float = 0.0) -> int:
        self.nodes.append(f"{self.name}:{len(self.nodes)}")
        self.parent.append(parent)
        self.r.append(r_ohm)
        self.c.append(c_ff)
        return len(self.nodes) - 1

    def wire(self, start: int, layer: kit.MetalLayer, length_um: float, sections: int) -> int:
        """A wire of pi sections (C/2-R-C/2) from node start; returns its far node."""
        r = layer.ohm_per_um * length_um / sections
        c = WIRE_CAP_FF_PER_UM * length_um / sections
        here = start
        for _ in range(sections):
            self.c[here] += c / 2
            here = self.add(here, r, c / 2)
        self.layers.append(layer.name)
        return here

    def sink(self, node: int) -> str:
        """Makes node the next sink, renaming it as the sink's D pin."""
        pin = f"{self.name}_s{len(self.sinks)}:D"
        if self.nodes[node] in self.sinks or node == 0:
            raise CaseError(f"net {self.name}: node {node} cannot be a sink")
        self.nodes[node] = pin
        self.sinks[pin] = node
        return pin

    def tree(self, comment: str) -> RCTree:
        return RCTree(self.name, self.nodes[0], self.nodes, self.parent, self.r, self.c, self.sinks, [comment])


def _lumped(b: _Builder, rng, metals) -> None:
    b.c[0] = float(rng.uniform(5.0, 200.0))
    for _ in range(int(rng.integers(1, 3))):
        b.sink(b.add(0, 0.0))


def _single_rc(b: _Builder, rng, metals) -> None:
    layer = metals[ROUTING[int(rng.integers(len(ROUTING)))]]
    length = float(rng.uniform(300.0, 2500.0))
    b.sink(b.add(0, layer.ohm_per_um * length, WIRE_CAP_FF_PER_UM * length))
    b.layers.append(layer.name)


def _pi_chain(b: _Builder, rng, metals) -> None:
    layer = metals[(("Metal1",) + ROUTING)[int(rng.integers(5))]]
    length = float(rng.uniform(200.0, 3000.0))
    b.sink(b.wire(0, layer, length, int(rng.integers(2, 21))))


def _branching_tree(b: _Builder, rng, metals) -> None:
    sinks = int(rng.integers(2, 13))

    def layer():
        return metals[ROUTING[int(rng.integers(len(ROUTING)))]]

    # a near sink on a short stub and a far sink at the end of a long trunk
    trunk = [0]
    here = 0
    for _ in range(int(rng.integers(3, 6))):
        here = b.wire(here, layer(), float(rng.uniform(150.0, 500.0)), int(rng.integers(1, 4)))
        trunk.append(here)
    b.sink(here)
    b.sink(b.wire(0, layer(), float(rng.uniform(5.0, 30.0)), 1))

    # the other sinks branch off at random points of what is there
    while len(b.sinks) < sinks:
        start = int(rng.integers(len(b.nodes)))
        if b.nodes[start] in b.sinks and rng.random() < 0.5:
            continue
        b.sink(b.wire(start, layer(), float(rng.uniform(20.0, 300.0)), int(rng.integers(1, 4))))


def _resistive_line(b: _Builder, rng, metals, target_ohm: float) -> None:
    layer = metals["Metal1"]
    length = target_ohm / layer.ohm_per_um
    if rng.random() < 0.5:
        tap = float(rng.uniform(0.2, 0.6))
        middle = b.wire(0, layer, tap * length, 8)
        b.sink(b.wire(middle, layer, (1 - tap) * length, 12))
        b.sink(middle)
    else:
        b.sink(b.wire(0, layer, length, 20))


def elmore_example() -> Case:
    """The worked example of the tutorial's Elmore section: 190 at the far sink, 150 at the near one."""
    b = _Builder("elmore_example")
    near = b.add(0, 15.0, 6.0)
    far = b.add(near, 10.0, 4.0)
    b.sink(near)
    b.sink(far)
    tree = b.tree(f"generated by {PROGRAM}: the worked example of \"Interconnect Delay & RC Parasitics\", "
                  "section \"Elmore Delay: The Intuition Behind RC Trees\"; no seed")
    return Case(tree, "worked_example", None, ("none",), "worked_example")


def generate(metals: dict[str, kit.MetalLayer]) -> list[Case]:
    """Every net of tests/cases, in manifest order."""
    missing = [name for name in ("Metal1",) + ROUTING if name not in metals]
    if missing:
        raise CaseError(f"the ITF has no {', '.join(missing)}")
    cases = [elmore_example()]
    for family, (gate, development) in FAMILIES.items():
        count = gate + development
        for k in range(count):
            seed = SEED_BASE[family] + k
            name = f"{family}_{k:02d}"
            rng = np.random.default_rng(seed)
            b = _Builder(name)
            if family == "resistive_line":
                # the lines step through 1 to 5 kohm so that the sample reaches both ends
                low = 1000.0 + 4000.0 * k / count
                _resistive_line(b, rng, metals, float(rng.uniform(low, low + 4000.0 / count)))
            else:
                {"lumped": _lumped, "single_rc": _single_rc, "pi_chain": _pi_chain,
                 "branching_tree": _branching_tree}[family](b, rng, metals)
            tree = b.tree(f"generated by {PROGRAM}: family {family}, seed {seed}")
            check_load(tree)
            use = "development" if k < development else "sample"
            cases.append(Case(tree, family, seed, tuple(dict.fromkeys(b.layers)) or ("none",), use))
    return cases


def check_load(tree: RCTree) -> None:
    load = tree.total_cap_ff + SINK_PIN_BOUND_FF * len(tree.sinks)
    if load > LOAD_INDEX_MAX_FF:
        raise CaseError(f"net {tree.name}: {tree.total_cap_ff:.1f} fF of wire and {len(tree.sinks)} sinks "
                        f"may reach {load:.1f} fF, past the load index's {LOAD_INDEX_MAX_FF:g} fF")


def far_elmore_fs(tree: RCTree) -> float:
    m1, _ = node_moments(tree)
    return max(float(m1[node]) for node in tree.sinks.values())


def manifest_rows(cases: list[Case]) -> list[dict]:
    rows = []
    for case in cases:
        tree = case.tree
        far = far_elmore_fs(tree)
        rows.append({
            "name": tree.name, "file": f"{tree.name}.spef", "family": case.family,
            "seed": "" if case.seed is None else str(case.seed), "layer": "+".join(case.layers),
            "resistive": "yes" if far >= RESISTIVE_ELMORE_FS else "no", "sinks": str(len(tree.sinks)),
            "nodes": str(len(tree.nodes)), "wire_res_ohm": f"{tree.total_res_ohm:.6g}",
            "wire_cap_ff": f"{tree.total_cap_ff:.6g}", "far_elmore_ps": f"{far * 1e-3:.6g}", "use": case.use,
        })
    return rows


def manifest_text(cases: list[Case]) -> str:
    out = io.StringIO()
    out.write(f"# generated by {PROGRAM}; every net of tests/cases, values of the wire alone at 300 K\n")
    writer = csv.DictWriter(out, fieldnames=MANIFEST_FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(manifest_rows(cases))
    return out.getvalue()


def files(cases: list[Case]) -> dict[str, str]:
    """The text of every file of tests/cases, by file name."""
    texts = {f"{case.tree.name}.spef": spef_text([case.tree], "ipora_cases", PROGRAM) for case in cases}
    texts["nets.csv"] = manifest_text(cases)
    return texts


def write(folder: Path, metals: dict[str, kit.MetalLayer]) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in files(generate(metals)).items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


def read_manifest(path: Path) -> list[dict]:
    """The rows of nets.csv; a missing file, a missing column or an unknown family fails."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise CaseError(f"manifest {path} is missing") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != MANIFEST_FIELDS:
        raise CaseError(f"{path}: columns {reader.fieldnames} are not {', '.join(MANIFEST_FIELDS)}")
    rows = list(reader)
    for number, row in enumerate(rows, 2):
        if row["family"] not in FAMILIES and row["family"] != "worked_example":
            raise CaseError(f"{path}: row {number} has unknown family {row['family']!r}")
        if row["resistive"] not in ("yes", "no") or row["use"] not in ("sample", "development", "worked_example"):
            raise CaseError(f"{path}: row {number} is garbled: {row}")
    return rows


# nets for the solver's speed benchmark only: never in tests/cases, never in a gate's sample
SCALING_LAYER = "Metal3"
SCALING_LENGTH_UM = 2000.0
SCALING_SINK_EVERY = 10


def scaling_net(nodes: int, metals: dict[str, kit.MetalLayer]) -> RCTree:
    """A Metal3 trunk of SCALING_LENGTH_UM with a one-section stub to a sink at evenly spaced
    trunk nodes, one sink per SCALING_SINK_EVERY nodes and one at the trunk's end, with exactly
    `nodes` nodes besides the driver pin."""
    if isinstance(nodes, bool) or not isinstance(nodes, int) or nodes < 2:
        raise CaseError(f"a scaling net needs at least 2 nodes, not {nodes!r}")
    if SCALING_LAYER not in metals:
        raise CaseError(f"the ITF has no {SCALING_LAYER}")
    layer = metals[SCALING_LAYER]
    sinks = max(1, nodes // SCALING_SINK_EVERY)
    sections = nodes - (sinks - 1)
    b = _Builder(f"scaling_{nodes}")
    trunk = [0]
    for _ in range(sections):
        trunk.append(b.wire(trunk[-1], layer, SCALING_LENGTH_UM / sections, 1))
    for k in range(1, sinks):
        b.sink(b.wire(trunk[k * sections // sinks], layer, 10.0, 1))
    b.sink(trunk[-1])
    tree = b.tree(f"generated by {PROGRAM}: scaling net of {nodes} nodes for the solver's speed benchmark")
    check_load(tree)
    if len(tree.nodes) - 1 != nodes:
        raise CaseError(f"scaling net has {len(tree.nodes) - 1} nodes, not {nodes}")
    return tree
