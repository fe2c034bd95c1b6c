"""Wire resistance at a corner's temperature.

Each resistor of a net is scaled by R(T) = R(T0) * (1 + TC1 * (T - T0)) with T0 = 300 K and the TC1
of its own layer. The layer comes from the manifest of our generated nets, or from the places of a
resistor's two ends matched with a LEF's routing layers. A resistor whose layer cannot be known
keeps its nominal value and is listed with the reason, never scaled by a guess.
"""

from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass, field, replace

from ipora import kit
from ipora.nets import rc

T0_K = 300.0
KELVIN = 273.15
# a segment's R/length and a layer's RPERSQ/WIDTH, relative to R/length
MATCH_TOLERANCE = 0.05


class WireError(ValueError):
    pass


def resistance_factor(tc1_per_k: float, temp_c: float) -> float:
    if not math.isfinite(tc1_per_k) or not math.isfinite(temp_c):
        raise WireError(f"TC1 {tc1_per_k} or temperature {temp_c} C is not finite")
    if temp_c + KELVIN <= 0:
        raise WireError(f"temperature {temp_c} C is below absolute zero")
    return 1.0 + tc1_per_k * (temp_c + KELVIN - T0_K)


@dataclass(frozen=True)
class ResistorLayers:
    """The layer and TC1 (1/K) of each resistor of a net by its node index, and the resistors
    whose layer is not known with the reason."""

    net: str
    source: str
    layer: Mapping[int, str] = field(default_factory=dict)
    tc1_per_k: Mapping[int, float] = field(default_factory=dict)
    unknown: Mapping[int, str] = field(default_factory=dict)


def resistors(tree: rc.RCTree) -> list[int]:
    """Node index of each resistor that has a value; a 0 ohm resistor stays 0 at any temperature."""
    return [k for k in range(1, len(tree.nodes)) if tree.r_ohm[k] > 0]


def from_manifest(tree: rc.RCTree, layer_field: str, tc1_per_k: Mapping[str, float],
                  source: str = "tests/cases/nets.csv") -> ResistorLayers:
    """Layers from a manifest's layer column, which names the net's layers joined by '+' but not
    the layer of each resistor. Every resistor takes the one TC1 that all named layers share;
    where they differ, no resistor's layer is known."""
    text = layer_field.strip()
    names = [] if text in ("", "none") else text.split("+")
    for name in names:
        if name not in tc1_per_k:
            raise WireError(f"net {tree.name}: layer {name!r} of {source} has no TC1; "
                            f"layers with one are {', '.join(tc1_per_k)}")
    if len(set(names)) != len(names):
        raise WireError(f"net {tree.name}: {source} names a layer twice in {text!r}")
    found = resistors(tree)
    values = sorted({tc1_per_k[name] for name in names})
    if not found:
        return ResistorLayers(tree.name, source)
    if not names:
        reason = f"{source} gives the net no layer"
        return ResistorLayers(tree.name, source, unknown={k: reason for k in found})
    if len(values) > 1:
        reason = (f"{source} gives layers {', '.join(names)}, whose TC1 differ, and not the layer of each "
                  f"resistor")
        return ResistorLayers(tree.name, source, unknown={k: reason for k in found})
    label = names[0] if len(names) == 1 else "one of " + ", ".join(names)
    return ResistorLayers(tree.name, source, layer={k: label for k in found},
                          tc1_per_k={k: values[0] for k in found})


def from_coordinates(tree: rc.RCTree, routing: Mapping[str, kit.RoutingLayer], tc1_per_k: Mapping[str, float],
                     source: str) -> ResistorLayers:
    """Layers from the places of each resistor's two ends. A straight horizontal or vertical
    segment takes every routing layer of its direction whose RPERSQ/WIDTH lies within
    MATCH_TOLERANCE of R/length, and the one TC1 they share; anything else is unknown."""
    layer, tc1, unknown = {}, {}, {}
    for k in resistors(tree):
        found = _segment_layers(tree, k, routing, tc1_per_k)
        if isinstance(found, str):
            unknown[k] = found
        else:
            layer[k], tc1[k] = found
    return ResistorLayers(tree.name, source, layer, tc1, unknown)


def _segment_layers(tree: rc.RCTree, k: int, routing, tc1_per_k) -> tuple[str, float] | str:
    """The layer label and TC1 of the resistor to node k, or the reason that it has none."""
    ends = (tree.nodes[tree.parent[k]], tree.nodes[k])
    missing = [node for node in ends if node not in tree.coordinates]
    if missing:
        return f"no coordinates for {' and '.join(missing)}"
    (x1, y1), (x2, y2) = (tree.coordinates[node] for node in ends)
    where = f"({x1:g}, {y1:g}) to ({x2:g}, {y2:g})"
    if x1 == x2 and y1 == y2:
        return f"zero length at ({x1:g}, {y1:g})"
    if x1 != x2 and y1 != y2:
        return f"{where} bends, neither horizontal nor vertical"
    direction, length = ("HORIZONTAL", abs(x2 - x1)) if y1 == y2 else ("VERTICAL", abs(y2 - y1))
    per_um = tree.r_ohm[k] / length

    near = [found for found in routing.values() if abs(found.ohm_per_um - per_um) <= MATCH_TOLERANCE * per_um]
    matches = [found.name for found in near if found.direction == direction]
    if not matches:
        others = "".join(f"; {found.name} matches it but runs {found.direction}" for found in near)
        return (f"{where} is {direction} at {per_um:.6g} ohm/um, and no routing layer of that direction has "
                f"RPERSQ/WIDTH within {MATCH_TOLERANCE:.0%} of it{others}")
    without = [name for name in matches if name not in tc1_per_k]
    if without:
        return f"{where} matches {', '.join(matches)}, and no TC1 is known for {', '.join(without)}"
    values = {tc1_per_k[name] for name in matches}
    if len(values) > 1:
        return f"{where} matches {', '.join(matches)}, whose TC1 differ"
    label = matches[0] if len(matches) == 1 else "one of " + ", ".join(matches)
    return label, values.pop()


def at_temperature(tree: rc.RCTree, layers: ResistorLayers, temp_c: float) -> rc.RCTree:
    """The tree with each resistor of known layer at temp_c; the others keep their value."""
    if layers.net != tree.name:
        raise WireError(f"layers of net {layers.net} given for net {tree.name}")
    found = set(resistors(tree))
    given = set(layers.tc1_per_k) | set(layers.unknown)
    if given != found or set(layers.tc1_per_k) & set(layers.unknown):
        raise WireError(f"net {tree.name}: the layers cover resistors {sorted(given)}, "
                        f"the net has {sorted(found)}")
    scaled = list(tree.r_ohm)
    for k, tc1 in layers.tc1_per_k.items():
        scaled[k] = tree.r_ohm[k] * resistance_factor(tc1, temp_c)
        if scaled[k] <= 0:
            raise WireError(f"net {tree.name}: resistor to {tree.nodes[k]} is {scaled[k]} ohm at {temp_c} C")
    return replace(tree, r_ohm=scaled)


def held_lines(layers: ResistorLayers, tree: rc.RCTree) -> list[str]:
    """One line per resistor held at its nominal value."""
    return [f"{tree.name}: resistor {tree.nodes[tree.parent[k]]} to {tree.nodes[k]}, {tree.r_ohm[k]:.6g} ohm, "
            f"held at nominal: {reason}" for k, reason in sorted(layers.unknown.items())]
