"""Area, fringe and lateral capacitance of the wire network."""

from collections import defaultdict

import numpy as np

from surpa.extract.itf import EPSILON_0

# Shape factors of the fringe and coupling formulas, fitted to 2-D finite-difference solutions of
# lines 0.16 to 2 um wide on Metal1 to Metal4 over the SG13G2 stack (single lines, pairs 0.18 to
# 2 um apart, and lines under a wider line of another layer). The fits hold a line's capacitance
# to the substrate within 5%, the coupling of a pair within 10% up to 1 um apart (13% at 2 um),
# and the fringe up to a layer above within 13%. Heights, thicknesses and permittivities always
# come from the ITF.
NARROW_FRINGE = 0.186        # fringe that a line much narrower than its thickness loses
NARROW_WIDTH = 1.04          # width, in thicknesses, over which that loss fades
SHIELD_FLOOR = 0.040         # fringe to the reference that a neighbour in contact leaves
COUPLING_LOG = 0.600         # coupling through the dielectric above and below a gap
COUPLING_HEIGHT = 0.640      # weight of the height above the reference in that term
COUPLING_WIDTH = 1.483       # weight of the line widths in that term
UP_SCALE = 0.170             # fringe from an edge up to a conductor over it
UP_POWER = 0.440
UP_OVERHANG = 100.0
UP_THICKNESS = 37.0
COVER_BASE = 0.417           # fringe to the reference that a conductor over the edge takes away
COVER_OVERHANG = 0.174
COVER_HEIGHT = 0.629


def edge_fringe(height, thickness):
    """Fringe of one edge of a line over a plane, per unit length and permittivity (Yuan and Trick)."""
    ratio = 2 * height / thickness
    return np.pi / np.log(1 + ratio + np.sqrt(ratio * (ratio + 2))) - thickness / (4 * height)


def narrow(width, thickness):
    """Share of an edge's fringe left to a line WIDTH wide."""
    return 1 - NARROW_FRINGE * np.exp(-width / (NARROW_WIDTH * thickness))


def shielded(spacing, height):
    """Share of an edge's fringe that still reaches the reference with a neighbour SPACING away."""
    return np.minimum(1.0, SHIELD_FLOOR + 2 / np.pi * np.arctan(spacing / height))


def coupling(spacing, height, width, thickness):
    """Lateral capacitance per unit length and permittivity between two facing edges."""
    return thickness / spacing + COUPLING_LOG * np.log(1 + (COUPLING_HEIGHT * height + COUPLING_WIDTH * width) / spacing)


def covered(height_down, height_up, overhang):
    """Share of an edge's fringe that still reaches the reference under a conductor OVERHANG past it."""
    taken = (COVER_BASE + COVER_OVERHANG * np.log(1 + overhang / height_up)) * height_down / (height_down + COVER_HEIGHT * height_up)
    return np.clip(1 - taken, 0.0, 1.0)


def upward(height_up, overhang, thickness):
    """Fringe per unit length and permittivity from an edge up to a conductor OVERHANG past it."""
    return (UP_SCALE * (thickness / height_up) ** UP_POWER
            * np.log(1 + (UP_OVERHANG * overhang + UP_THICKNESS * thickness) / height_up))


class Planes:
    """Every conductor layer painted on one grid whose lines are all the rectangles' edges.

    Each cell of a layer holds the node over it or -1. The grid reaches MARGIN past the layout on
    every side.
    """

    def __init__(self, rectangles, layers, margin):
        xs = {value for rectangle in rectangles for value in (rectangle[0], rectangle[2])}
        ys = {value for rectangle in rectangles for value in (rectangle[1], rectangle[3])}
        self.inside = (min(xs), min(ys), max(xs), max(ys))
        xs |= {min(xs) - margin, max(xs) + margin}
        ys |= {min(ys) - margin, max(ys) + margin}
        self.xs, self.ys = np.array(sorted(xs)), np.array(sorted(ys))
        shape = (len(self.xs) - 1, len(self.ys) - 1)
        self.node = {layer: np.full(shape, -1, dtype=np.int64) for layer in layers}
        self.shield = {layer: np.zeros(shape, dtype=bool) for layer in layers}
        for x0, y0, x1, y1, node, layer, shield_only in rectangles:
            i0, i1 = np.searchsorted(self.xs, (x0, x1))
            j0, j1 = np.searchsorted(self.ys, (y0, y1))
            self.node[layer][i0:i1, j0:j1] = node
            self.shield[layer][i0:i1, j0:j1] = shield_only

    def substrate(self, layer):
        """LAYER with every cell in the margin taking the value of the nearest cell of the layout."""
        x0, y0, x1, y1 = self.inside
        ix = np.clip(np.arange(len(self.xs) - 1), np.searchsorted(self.xs, x0), np.searchsorted(self.xs, x1) - 1)
        iy = np.clip(np.arange(len(self.ys) - 1), np.searchsorted(self.ys, y0), np.searchsorted(self.ys, y1) - 1)
        return self.node[layer][np.ix_(ix, iy)]


def extract(network, stack, order, heights, nets, unit_um, coupling_um, margin_um=5.0):
    """Capacitances {(node a, node b): aF} between nodes of different nets.

    ORDER lists the layers bottom up, the first being the wells, which are the substrate, and each
    later one lying over those before it. HEIGHTS gives each layer's (bottom, top, thickness,
    lateral permittivity, whether it has capacitance of its own) in um. NETS holds each node's
    net index, and UNIT_UM is the length of one grid unit.
    """
    planes = Planes(network.rectangles, order, round(margin_um / unit_um))
    level = np.array([order.index(node.layer) for node in network.nodes], dtype=np.int64)
    nets = np.asarray(nets, dtype=np.int64)
    bottoms = np.array([heights[layer][0] for layer in order])
    tops = np.array([heights[layer][1] for layer in order])
    caps = defaultdict(float)

    # nearest conductor above each layer, from the top down
    above, overhead = {}, np.full(planes.node[order[0]].shape, -1, dtype=np.int64)
    for layer in reversed(order):
        above[layer] = overhead
        overhead = np.where(planes.node[layer] >= 0, planes.node[layer], overhead)

    below = planes.substrate(order[0])
    for index, layer in enumerate(order[1:], start=1):
        nodes, shield = planes.node[layer], planes.shield[layer]
        bottom, top, thickness, lateral, own = heights[layer]
        if own:
            layer_set = _LayerSet(stack, bottom, top, thickness, lateral, bottoms, tops, index)
            _areas(caps, planes, nodes, shield, below, level, nets, layer_set, unit_um)
            for transpose in (False, True):
                _edges(caps, planes, nodes, shield, below, above[layer], level, nets, layer_set, unit_um,
                       coupling_um, transpose)
        below = np.where(nodes >= 0, nodes, below)
    return caps


class _LayerSet:
    """The gaps of one layer to every layer below and above it."""

    def __init__(self, stack, bottom, top, thickness, lateral, bottoms, tops, index):
        self.thickness, self.lateral = thickness, lateral
        count = len(bottoms)
        self.down = np.where(np.arange(count) < index, bottom - tops, np.nan)
        self.up = np.where(np.arange(count) > index, bottoms - top, np.nan)
        self.plate = np.array([stack.plate(tops[k], bottom) if k < index else 0.0 for k in range(count)])
        self.down_permittivity = np.array([stack.permittivity(tops[k], bottom) if k < index else 0.0
                                           for k in range(count)])
        self.up_permittivity = np.array([stack.permittivity(top, bottoms[k]) if k > index else 0.0
                                         for k in range(count)])


def _add(caps, a, b, values):
    """Add VALUES (aF) between node arrays A and B, summed per pair."""
    if len(a) == 0:
        return
    low, high = np.minimum(a, b), np.maximum(a, b)
    keys = low * (1 << 32) + high
    unique, inverse = np.unique(keys, return_inverse=True)
    sums = np.bincount(inverse, weights=values)
    for key, total in zip(unique.tolist(), sums.tolist()):
        caps[(key >> 32, key & 0xFFFFFFFF)] += total


def _areas(caps, planes, nodes, shield, below, level, nets, layer_set, unit_um):
    """Bottom of every cell of the layer to whatever lies nearest below it."""
    dx = np.diff(planes.xs) * unit_um
    dy = np.diff(planes.ys) * unit_um
    mask = (nodes >= 0) & ~shield & (below >= 0)
    upper, lower = nodes[mask], below[mask]
    keep = nets[upper] != nets[lower]
    area = np.outer(dx, dy)[mask][keep]
    upper, lower = upper[keep], lower[keep]
    _add(caps, upper, lower, area * layer_set.plate[level[lower]])


def _edges(caps, planes, nodes, shield, below, above, level, nets, layer_set, unit_um, coupling_um, transpose):
    """Fringe of every edge across the scan direction, and coupling across gaps to the next conductor.

    The scan runs along the first axis, or along the second with TRANSPOSE. Each edge sends fringe
    down to what lies under the cell past it and up to a conductor over it, and a gap narrower
    than COUPLING_UM to a conductor of another net couples the two cells that face each other.
    """
    if transpose:
        nodes, shield, below, above = nodes.T, shield.T, below.T, above.T
        across, lines = np.diff(planes.xs) * unit_um, planes.ys * unit_um
    else:
        across, lines = np.diff(planes.ys) * unit_um, planes.xs * unit_um
    count = nodes.shape[0]
    index = np.arange(count)[:, None]
    occupied = nodes >= 0
    thickness = layer_set.thickness

    # nearest empty and occupied cells on either side, and where the conductor above changes
    last_empty = np.maximum.accumulate(np.where(~occupied, index, -1), axis=0)
    next_empty = np.minimum.accumulate(np.where(~occupied, index, count)[::-1], axis=0)[::-1]
    last_occupied = np.maximum.accumulate(np.where(occupied, index, -1), axis=0)
    next_occupied = np.minimum.accumulate(np.where(occupied, index, count)[::-1], axis=0)[::-1]
    above_net = np.where(above >= 0, nets[np.maximum(above, 0)], -1)
    change = np.zeros(above.shape, dtype=bool)
    change[1:] = above_net[1:] != above_net[:-1]
    last_change = np.maximum.accumulate(np.where(change, index, 0), axis=0)
    next_change = np.minimum.accumulate(np.where(change, index, count)[::-1], axis=0)[::-1]

    for side in (1, -1):
        if side == 1:
            i, j = np.nonzero(occupied[:-1] & ~occupied[1:])
            outside = i + 1
            width = lines[i + 1] - lines[last_empty[i, j] + 1]
            facing = next_occupied[outside, j]
            found = facing < count
            spacing = np.where(found, lines[np.minimum(facing, count - 1)] - lines[outside], np.inf)
            following = next_change[np.minimum(i + 1, count - 1), j]
            overhang = np.where(i + 1 < count, lines[np.minimum(following, count)] - lines[i + 1], 0.0)
        else:
            i, j = np.nonzero(occupied[1:] & ~occupied[:-1])
            i = i + 1
            outside = i - 1
            width = lines[next_empty[i, j]] - lines[i]
            facing = last_occupied[outside, j]
            found = facing >= 0
            spacing = np.where(found, lines[outside + 1] - lines[np.maximum(facing, 0) + 1], np.inf)
            overhang = lines[i] - lines[last_change[i, j]]
        near = found & (spacing < coupling_um)
        spacing = np.where(near, spacing, 1.0)
        node, reference, over = nodes[i, j], below[outside, j], above[i, j]
        length = across[j]
        own = ~shield[i, j]
        height = layer_set.down[level[reference]]

        # fringe down to the reference past the edge, less what a neighbour or a conductor over it takes
        share = np.where(near, shielded(spacing, height), 1.0)
        has_over = over >= 0
        height_up = np.where(has_over, layer_set.up[level[np.maximum(over, 0)]], 1.0)
        overhang = np.where(has_over, overhang, 0.0)
        share = share * np.where(has_over, covered(height, height_up, overhang), 1.0)
        value = (EPSILON_0 * layer_set.down_permittivity[level[reference]] * edge_fringe(height, thickness)
                 * narrow(width, thickness) * share * length)
        keep = own & (nets[node] != nets[reference])
        _add(caps, node[keep], reference[keep], value[keep])

        # fringe up to a conductor over the edge
        value = (EPSILON_0 * layer_set.up_permittivity[level[np.maximum(over, 0)]]
                 * upward(height_up, overhang, thickness) * length)
        keep = own & has_over & (nets[node] != nets[np.maximum(over, 0)])
        _add(caps, node[keep], over[keep], value[keep])

        # coupling across the gap, once from its lower side
        if side != 1:
            continue
        facing = np.minimum(facing, count - 1)
        other = nodes[facing, j]
        other_width = lines[next_empty[facing, j]] - lines[facing]
        other_height = layer_set.down[level[below[np.maximum(facing - 1, 0), j]]]
        widths = 2 * width * other_width / (width + other_width)
        value = (EPSILON_0 * layer_set.lateral * coupling(spacing, (height + other_height) / 2, widths, thickness)
                 * length)
        keep = near & own & ~shield[facing, j] & (nets[node] != nets[other])
        _add(caps, node[keep], other[keep], value[keep])
