"""A net as bench points: its lines in the decks, its sinks' loads, and the sample nets."""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from ipora import kit
from ipora.benches.scoring import DriverBenchError, NAME_UNSAFE
from ipora.cells import characterize
from ipora.drivers import playback
from ipora.nets import loads, rc, receivers, spef, wires
from ipora.nets.cases import RESISTIVE_ELMORE_FS, far_elmore_fs, read_manifest

# (slew ns, load pF), off both indexes of the recordings
LUMPED_POINTS = ((0.0576, 0.040), (0.25, 0.15), (0.98, 0.7))
NETS = ("lumped_00", "single_rc_00", "branching_tree_00", "resistive_line_00")
NET_SLEW_NS = 0.0576
SINK_CELL, SINK_PIN = loads.SINK_CELL, loads.SINK_PIN

# a net settles within this many times its total R by total C after the driver
NET_SETTLE_RC = 5.0
# TC1 of each metal in ppm/K, copied from section 2.13 of the process specification. The
# wire-temperature reference writes these on its resistors and lets ngspice apply them, so that
# it uses neither our reader nor our scaling.
REFERENCE_TC1_PPM = {"Metal1": 3400, "Metal2": 3500, "Metal3": 3500, "Metal4": 3500, "Metal5": 3500,
                     "TopMetal1": 3700, "TopMetal2": 3800}
# ngspice takes a resistor's TC1 from TNOM, 27 C unless its model sets it; our T0 is 300 K
REFERENCE_TNOM_C = wires.T0_K - wires.KELVIN
WIRE_MODEL = "rwire"

ZERO_OHM_RULE = "a 0 ohm resistor merges its two nodes into one in both decks"


@dataclass(frozen=True)
class Point:
    """A test point: the clock slew, and a lumped load or a net; V(in) is taken at vin_load_pf."""

    name: str
    slew_ns: float
    vin_load_pf: float
    tree: rc.RCTree | None = None
    # a routed net's own pin capacitance per sink, in fF, the cell on each sink pin, and per sink and
    # output edge the capacitance over each tenth of the receiver's input swing in its order of
    # travel, at each of several input slews (ns)
    pin_caps: Mapping[str, float] | None = None
    receivers: Mapping[str, receivers.Receiver] | None = None
    bands: Mapping[str, Mapping[str, Sequence[tuple[float, Sequence[float]]]]] | None = None
    # TC1 (1/K) of each wire resistor by its node index, which ngspice applies at the deck's
    # temperature, and the largest resistance factor that it gives there, for the settling time
    wire_tc1: Mapping[int, float] | None = None
    wire_factor: float = 1.0

    def pins(self, sink_cap_ff: float) -> dict[str, float]:
        """The capacitance that our engines put on each sink, in fF."""
        if self.pin_caps is not None:
            return dict(self.pin_caps)
        return {pin: sink_cap_ff for pin in self.tree.sinks}

    def load(self, root: str, sink_cap_ff: float, prefix: str,
             transistors: bool = True) -> tuple[str, dict[str, str]]:
        """SPICE lines of the load and the node of each sink; with transistors, a routed net's
        sinks are its receivers' netlists, and otherwise their capacitances."""
        if self.tree is None:
            return f"c{prefix}load {root} 0 {self.vin_load_pf * 1e-12!r}", {}
        if transistors and self.receivers is not None:
            return net_lines(self.tree, root, 0.0, prefix, self.receivers, self.wire_tc1)
        return net_lines(self.tree, root, self.pins(sink_cap_ff), prefix, tc1=self.wire_tc1)

    @property
    def settle_s(self) -> float:
        """Time after the driver for the far end of the load to settle."""
        if self.tree is None:
            return 0.0
        return NET_SETTLE_RC * self.tree.total_res_ohm * max(1.0, self.wire_factor) * self.vin_load_pf * 1e-12


def net_lines(tree: rc.RCTree, root: str, sink_cap_ff: float | Mapping[str, float], prefix: str = "w",
              cells: Mapping[str, receivers.Receiver] | None = None,
              tc1: Mapping[int, float] | None = None) -> tuple[str, dict[str, str]]:
    """The tree as SPICE resistors and capacitors with its driver on node root, one capacitor of
    sink_cap_ff (one value, or one per sink) or, where cells are given, an instance of the
    receiver at each sink, and the node of each sink. Where tc1 gives a resistor's TC1, it is
    written on the resistor with its nominal value, for ngspice to apply at the deck's temperature.

    A resistor of 0 ohm merges its two nodes, since ngspice would quietly raise it to 1e-12 ohm.
    """
    group = list(range(len(tree.nodes)))
    for k in range(1, len(tree.nodes)):
        if tree.r_ohm[k] == 0:
            group[k] = group[tree.parent[k]]

    def node(k):
        return root if group[k] == 0 else f"{prefix}{group[k]}"

    lines = []
    if tc1:
        outside = sorted(k for k in tc1 if not 0 < k < len(tree.nodes) or tree.r_ohm[k] == 0)
        if outside:
            raise DriverBenchError(f"net {tree.name}: TC1 given for nodes {outside}, which have no resistor")
        lines.append(f".model {WIRE_MODEL}{prefix} r(tnom={REFERENCE_TNOM_C!r})")
    for k in range(1, len(tree.nodes)):
        if tree.r_ohm[k] > 0:
            line = f"r{prefix}{k} {node(tree.parent[k])} {node(k)} {tree.r_ohm[k]!r}"
            if tc1 and k in tc1:
                line += f" {WIRE_MODEL}{prefix} tc1={tc1[k]!r}"
            lines.append(line)
    wire = {}
    for k, c in enumerate(tree.c_ff):
        wire[group[k]] = wire.get(group[k], 0.0) + c
    lines += [f"c{prefix}{g} {node(g)} 0 {c * 1e-15!r}" for g, c in wire.items() if c > 0]
    sinks = {}
    for n, (pin, k) in enumerate(tree.sinks.items(), 1):
        if cells is not None:
            if pin not in cells:
                raise DriverBenchError(f"net {tree.name}: sink {pin} has no receiver")
            lines.append(receivers.instance_lines(cells[pin], node(k), f"{prefix}rcv{n}"))
        else:
            value = sink_cap_ff[pin] if isinstance(sink_cap_ff, Mapping) else sink_cap_ff
            if value > 0:
                lines.append(f"c{prefix}sink{n} {node(k)} 0 {value * 1e-15!r}")
        sinks[pin] = node(k)
    return "\n".join(lines), sinks


def net_points(cases_dir: Path, names: Iterable[str], slew_ns: float, sink_cap_ff: float,
               use: str = "development") -> list[Point]:
    """Nets of tests/cases of one use, each with its V(in) load at its total capacitance."""
    rows = {row["name"]: row for row in read_manifest(Path(cases_dir) / "nets.csv")}
    points = []
    for name in names:
        if name not in rows:
            raise DriverBenchError(f"net {name} is not in {cases_dir}/nets.csv")
        if rows[name]["use"] != use:
            raise DriverBenchError(f"net {name} is for use {rows[name]['use']}, not {use}")
        trees = spef.read_spef(Path(cases_dir) / rows[name]["file"])
        if len(trees) != 1:
            raise DriverBenchError(f"{rows[name]['file']} holds {len(trees)} nets, not one")
        tree = trees[0]
        total_pf = (tree.total_cap_ff + len(tree.sinks) * sink_cap_ff) * 1e-3
        points.append(Point(name, slew_ns, total_pf, tree))
    return points


# the routed nets of the gcd fixture, driven by this cell's output
ROUTED_DRIVER = ("sg13g2_dfrbpq_1", "Q")
ROUTED_PREFIX = "gcd_"


def routed_name(net: str) -> str:
    return ROUTED_PREFIX + NAME_UNSAFE.sub("_", net.lower()).strip("_")


def routed_points(bench: characterize.Bench, spef_path: Path, pin: str, slew_ns: float) -> tuple[list[Point], dict]:
    """The routed sample of a SPEF file for the bench's cell and pin, each net with its receivers
    and their capacitances from our charge deck at the bench's corner, and what the report keeps
    of them."""
    chosen = receivers.routed_sample(spef.read_spef(spef_path), bench.cell.name, pin)
    found, subckts = receivers.kit_receivers(chosen, bench.paths.liberty(bench.corner.name), bench.paths)
    caps = receivers.capacitances(bench, [item for net in found.values() for item in net.values()], subckts,
                                  kit.read_cdl(bench.paths.cdl))
    points, about = [], {}
    for tree in chosen:
        bands = {sink: {edge: [(slew, [value * 1e3 for value in values])
                               for slew, values in caps[item.key]["by_slew"][edge]] for edge in playback.EDGES}
                 for sink, item in found[tree.name].items()}
        pins = {sink: loads.deck_pin_ff(caps[item.key]) for sink, item in found[tree.name].items()}
        name = routed_name(tree.name)
        points.append(Point(name, slew_ns, (tree.total_cap_ff + math.fsum(pins.values())) * 1e-3, tree,
                            pins, found[tree.name], bands))
        about[name] = {"net": tree.name, "file": str(spef_path), "wire_ff": tree.total_cap_ff, "bands_ff": bands,
                       "coupling_count": tree.coupling_count, "coupling_ff": tree.coupling_ff,
                       "far_elmore_fs": far_elmore_fs(tree), "resistive": far_elmore_fs(tree) >= RESISTIVE_ELMORE_FS,
                       "sinks": {sink: {"receiver": item.key, "output": item.output, "levels": dict(item.levels),
                                        "capacitance_ff": pins[sink]}
                                 for sink, item in found[tree.name].items()}}
    return points, {"rule": receivers.ROUTED_RULE, "nets": about,
                    "receiver_capacitance_ff": {key: {name: value * 1e3 for name, value in found_caps.items()
                                                      if isinstance(value, float)}
                                                for key, found_caps in caps.items()}}


def lumped_points(pairs: Iterable[tuple[float, float]]) -> list[Point]:
    return [Point(f"lumped_s{slew * 1e3:g}ps_l{load * 1e3:g}fF", slew, load) for slew, load in pairs]


def sink_capacitance_ff(lib_path: Path) -> float:
    """The D pin capacitance of the sink cell in a written Liberty, in fF, as the net commands take it."""
    try:
        return loads.liberty_pin_ff(lib_path, SINK_CELL, SINK_PIN)
    except loads.LoadError as error:
        raise DriverBenchError(str(error)) from None


FULL_SAMPLE_CORNER = "tt_1p20V_25C"
SUBSET_SIZE = 8
SUBSET_RULE = (f"every sample net at {FULL_SAMPLE_CORNER}; at the other corners the first sample net of each "
               f"family in manifest order, then the sample nets with the most sinks, ties in manifest order, "
               f"{SUBSET_SIZE} nets in all")
FAULT_NETS = ("resistive_line_01", "branching_tree_02")

# the fault bench's net for the wire temperature, a Metal1 line
FAULT_WIRE_T_NETS = ("resistive_line_01",)


def sample_subset(rows: Sequence[Mapping], size: int = SUBSET_SIZE) -> list[str]:
    """The first net of each family in the order given, then the nets with the most sinks, ties in
    the order given; the names come back in the order given."""
    firsts = {}
    for row in rows:
        firsts.setdefault(row["family"], row["name"])
    chosen = set(firsts.values())
    if len(chosen) > size:
        raise DriverBenchError(f"{len(chosen)} families do not fit in a subset of {size} nets")
    rest = sorted((row for row in rows if row["name"] not in chosen), key=lambda row: -int(row["sinks"]))
    chosen |= {row["name"] for row in rest[:size - len(chosen)]}
    return [row["name"] for row in rows if row["name"] in chosen]


def sample_nets(cases_dir: Path, corner_name: str) -> list[str]:
    """The sample nets that the bench runs at a corner."""
    rows = [row for row in read_manifest(Path(cases_dir) / "nets.csv") if row["use"] == "sample"]
    if not rows:
        raise DriverBenchError(f"{cases_dir}/nets.csv holds no sample net")
    if corner_name == FULL_SAMPLE_CORNER:
        return [row["name"] for row in rows]
    return sample_subset(rows)


def wire_t_net_count(cases_dir: Path, names: Iterable[str]) -> int:
    """The generated nets among names that the wire temperature row takes: those with a resistor,
    every resistor of known layer."""
    rows = {row["name"]: row for row in read_manifest(Path(cases_dir) / "nets.csv")}
    tc1 = {layer: ppm * 1e-6 for layer, ppm in REFERENCE_TC1_PPM.items()}
    count = 0
    for name in names:
        tree = spef.pick_net(Path(cases_dir) / rows[name]["file"])
        layers = wires.from_manifest(tree, rows[name]["layer"], tc1)
        count += bool(wires.resistors(tree)) and not layers.unknown
    return count


def manifest_layers(cases_dir: Path) -> dict[str, str]:
    """Per net of the manifest, its layer column."""
    return {row["name"]: row["layer"] for row in read_manifest(Path(cases_dir) / "nets.csv")}


def resistive_nets(cases_dir: Path) -> dict[str, bool]:
    """Per net of the manifest, whether it is marked resistive."""
    return {row["name"]: row["resistive"] == "yes" for row in read_manifest(Path(cases_dir) / "nets.csv")}


def sink_pins(tree: rc.RCTree, sink_cap_ff: float | Mapping[str, float]) -> dict[str, float]:
    """The capacitance on each sink in fF: one value for every sink, or one per sink naming each."""
    if isinstance(sink_cap_ff, Mapping):
        if set(sink_cap_ff) != set(tree.sinks):
            raise DriverBenchError(f"net {tree.name}: pin capacitances are given for {sorted(sink_cap_ff)}, "
                                   f"the sinks are {sorted(tree.sinks)}")
        return dict(sink_cap_ff)
    return {pin: sink_cap_ff for pin in tree.sinks}
