"""Nodes and wire resistance of an extracted layout."""

import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from surpa.extract.layout import ITF_NAMES, METALS, VIAS

# coordinates are kept in half database units, so that a wire cut at its middle stays on the grid
SCALE = 2

# conductor layers of the wire network, bottom up, by the deck's names
WIRE_LAYERS = ("poly_con",) + tuple(f"{metal}_con" for metal in METALS)
SHORT = {"poly_con": "po", **{f"{metal}_con": metal.replace("topmetal", "tm").replace("metal", "m") for metal in METALS}}


class NetworkError(ValueError):
    """Geometry the wire network can't be built from."""


@dataclass
class Node:
    net: str
    kind: str             # wire, gate, diffusion or well
    layer: str            # the deck's layer name, or "diffusion" and "well"
    x: float              # centre, in half database units
    y: float


class Network:
    """Nodes, the rectangles each one covers, and resistors between nodes."""

    def __init__(self):
        self.nodes = []
        self.rectangles = []      # (x0, y0, x1, y1, node, layer, shield_only)
        self.conductance = defaultdict(float)

    def add_node(self, net, kind, layer, box):
        self.nodes.append(Node(net, kind, layer, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        return len(self.nodes) - 1

    def add_rectangle(self, box, node, layer, shield_only=False):
        self.rectangles.append((*box, node, layer, shield_only))

    def connect(self, a, b, siemens):
        if a == b:
            return
        key = (a, b) if a < b else (b, a)
        self.conductance[key] += siemens


def boxes(region):
    """Rectangles of a Manhattan region, in half database units, from cuts at every vertex height."""
    found = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise NetworkError(f"a shape at {polygon.bbox()} is not Manhattan, which the extractor can't cut into tiles")
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
            box = piece.bbox()
            found.append((box.left * SCALE, box.bottom * SCALE, box.right * SCALE, box.top * SCALE))
    return sorted(found)


def cuts(low, high, count):
    """COUNT pieces of [LOW, HIGH], cut alike from both ends so that a mirror image is cut the same."""
    span, points = high - low, [low]
    for k in range(1, count):
        if 2 * k < count:
            points.append(low + (k * span) // count)
        elif 2 * k > count:
            points.append(high - ((count - k) * span) // count)
        else:
            points.append((low + high) // 2)
    return points + [high]


def pieces(box, longest):
    """BOX cut along its longer side into pieces no longer than LONGEST (half database units)."""
    x0, y0, x1, y1 = box
    if x1 - x0 >= y1 - y0:
        edges = cuts(x0, x1, max(1, math.ceil((x1 - x0) / longest)))
        return [(a, y0, b, y1) for a, b in zip(edges, edges[1:])]
    edges = cuts(y0, y1, max(1, math.ceil((y1 - y0) / longest)))
    return [(x0, a, x1, b) for a, b in zip(edges, edges[1:])]


def link_tiles(network, tiles, sheet_resistance):
    """Resistors between tiles of one net and layer that share an edge.

    TILES holds (node, box, reach). Two tiles sharing an edge of length s are joined by
    R = rho (dA + dB) / s, where d is the tile's extent across the edge times its reach: one half
    for a wire piece, whose node is at its centre.
    """
    by_edge = {"x": defaultdict(lambda: ([], [])), "y": defaultdict(lambda: ([], []))}
    for node, (x0, y0, x1, y1), reach in tiles:
        by_edge["x"][x1][0].append((y0, y1, node, (x1 - x0) * reach))
        by_edge["x"][x0][1].append((y0, y1, node, (x1 - x0) * reach))
        by_edge["y"][y1][0].append((x0, x1, node, (y1 - y0) * reach))
        by_edge["y"][y0][1].append((x0, x1, node, (y1 - y0) * reach))
    for edges in by_edge.values():
        for before, after in edges.values():
            for low_a, high_a, node_a, half_a in before:
                for low_b, high_b, node_b, half_b in after:
                    shared = min(high_a, high_b) - max(low_a, low_b)
                    if shared > 0:
                        network.connect(node_a, node_b, shared / (sheet_resistance * (half_a + half_b)))


def overlaps(box, rectangles):
    """Overlap areas of BOX with each row of RECTANGLES (an n x 4 array), in the same units."""
    if len(rectangles) == 0:
        return np.zeros(0)
    width = np.minimum(rectangles[:, 2], box[2]) - np.maximum(rectangles[:, 0], box[0])
    height = np.minimum(rectangles[:, 3], box[3]) - np.maximum(rectangles[:, 1], box[1])
    return np.where((width > 0) & (height > 0), width * height, 0.0)


def link_cut(network, box, area_um2, via, lower, upper, what):
    """One via or contact cut between the nodes under and over it, split by their overlap with the cut.

    A cut of the ITF's own area has the ITF's resistance per cut, and a larger one a share of it.
    LOWER and UPPER are (rectangles, nodes) of the layers below and above.
    """
    shares = []
    for rectangles, nodes in (lower, upper):
        overlap = overlaps(box, rectangles)
        hit = np.nonzero(overlap)[0]
        if len(hit) == 0:
            raise NetworkError(f"the {what} at {[value / SCALE for value in box]} lands on nothing")
        weights = defaultdict(float)
        for index in hit:
            weights[nodes[index]] += overlap[index]
        total = sum(weights.values())
        shares.append({node: weight / total for node, weight in weights.items()})
    siemens = area_um2 / (via.resistance * via.area)
    for a, share_a in shares[0].items():
        for b, share_b in shares[1].items():
            network.connect(a, b, siemens * share_a * share_b)


def layer_conductor(stack, layer):
    """The ITF conductor of a wire layer."""
    base = "poly" if layer == "poly_con" else layer.removesuffix("_con")
    return stack.conductor(ITF_NAMES[base])


def cut_layers():
    """(via layer, lower wire layer, upper wire layer) of every via."""
    return [(f"{via}_drw", f"{lower}_con", f"{upper}_con") for lower, via, upper in zip(METALS, VIAS, METALS[1:])]
