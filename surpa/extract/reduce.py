"""Star-mesh reduction of an extracted wire network."""

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass

import numpy as np

# a node with more resistor connections than this stays, because removing it would fill the
# network with mesh resistors
MOST_CONNECTIONS = 8

# a removed node's capacitance skips the kept nodes that would get less than this part of its
# largest share
LEAST_SHARE = 0.3

# the largest group of removable nodes whose shares are solved as one dense matrix (200 MB)
MOST_REGION_NODES = 5000


class ReductionError(ValueError):
    """A network that can't be reduced; the message says why."""


@dataclass
class Reduced:
    resistors: list           # (node a, node b, ohms), sorted
    capacitors: list          # (node a, node b, farads), sorted
    nodes_before: int
    nodes_after: int


def _check(elements, kind, positive):
    for element in elements:
        if len(element) != 3:
            raise ReductionError(f"a {kind} {element!r} is not (node, node, value)")
        a, b, value = element
        if not (isinstance(a, str) and a and isinstance(b, str) and b):
            raise ReductionError(f"a {kind} between {a!r} and {b!r} lacks a node name")
        if a == b:
            raise ReductionError(f"a {kind} has both ends on {a}")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or (positive and value == 0):
            raise ReductionError(f"the {kind} between {a} and {b} has the value {value!r}")


def _adjacency(elements, invert):
    """{node: {node: summed value}}, both ways; parallel elements are merged."""
    table = defaultdict(lambda: defaultdict(float))
    for a, b, value in elements:
        value = 1 / value if invert else value
        table[a][b] += value
        table[b][a] += value
    return table


def kept_nodes(resistors, terminals):
    """Nodes that stay: the terminals, every node with more than MOST_CONNECTIONS resistor neighbours,
    and the branch points of the wide regions.

    Removing a region of nodes joins every kept node around it to every other, so a region with
    more than MOST_CONNECTIONS kept nodes around it also keeps each of its nodes that has three or
    more neighbours and splits the network when removed. A comb of gate fingers then stays a
    tree, where its clique would fill the simulator's matrix; a plate has no such nodes and goes.
    """
    conductance = _adjacency(resistors, invert=True)
    kept = set(terminals) | {node for node, neighbours in conductance.items() if len(neighbours) > MOST_CONNECTIONS}
    cuts = _cut_nodes(conductance)
    removable = {node for node in conductance if node not in kept}
    branches = set()
    for region, boundary in _regions(removable, conductance):
        if len(boundary) > MOST_CONNECTIONS:
            branches.update(node for node in region if node in cuts and len(conductance[node]) >= 3)
    return kept | branches


def _cut_nodes(conductance):
    """Nodes whose removal splits their piece of the network (Tarjan's low-link search)."""
    order, low, cuts = {}, {}, set()
    for root in sorted(conductance):
        if root in order:
            continue
        order[root] = low[root] = len(order)
        children = 0
        stack = [(root, None, iter(sorted(conductance[root])))]
        while stack:
            node, parent, neighbours = stack[-1]
            for neighbour in neighbours:
                if neighbour == parent:
                    continue
                if neighbour in order:
                    low[node] = min(low[node], order[neighbour])
                else:
                    order[neighbour] = low[neighbour] = len(order)
                    children += node == root
                    stack.append((neighbour, node, iter(sorted(conductance[neighbour]))))
                    break
            else:
                stack.pop()
                if parent is not None:
                    low[parent] = min(low[parent], low[node])
                    if parent != root and low[node] >= order[parent]:
                        cuts.add(parent)
        if children > 1:
            cuts.add(root)
    return cuts


def _pieces(nodes, conductance):
    """Groups of nodes joined by resistors."""
    seen, groups = set(), []
    for start in sorted(nodes):
        if start in seen:
            continue
        group, stack = [], [start]
        seen.add(start)
        while stack:
            node = stack.pop()
            group.append(node)
            for neighbour in conductance.get(node, ()):
                if neighbour not in seen:
                    seen.add(neighbour)
                    stack.append(neighbour)
        groups.append(group)
    return groups


def _least_connected(removable, conductance):
    """The nodes of REMOVABLE, each one with the fewest neighbours when the one before it is removed."""
    removable = set(removable)
    heap = [(len(conductance[node]), node) for node in removable]
    heapq.heapify(heap)
    while heap:
        count, node = heapq.heappop(heap)
        if node not in removable or count != len(conductance[node]):
            continue
        removable.discard(node)
        neighbours = list(conductance[node])
        yield node
        for neighbour in neighbours:
            if neighbour in removable:
                heapq.heappush(heap, (len(conductance[neighbour]), neighbour))


def _eliminate(node, conductance):
    """Star-mesh transform of one node."""
    star = conductance.pop(node)
    total = sum(star.values())
    neighbours = sorted(star)
    for neighbour in neighbours:
        del conductance[neighbour][node]
    for k, first in enumerate(neighbours):
        for second in neighbours[k + 1:]:
            siemens = star[first] * star[second] / total
            conductance[first][second] += siemens
            conductance[second][first] += siemens


def _regions(removable, conductance):
    """Groups of removable nodes joined by resistors, each with the kept nodes around it."""
    seen = set()
    for start in sorted(removable):
        if start in seen:
            continue
        region, boundary, stack = [], set(), [start]
        seen.add(start)
        while stack:
            node = stack.pop()
            region.append(node)
            for neighbour in conductance[node]:
                if neighbour not in removable:
                    boundary.add(neighbour)
                elif neighbour not in seen:
                    seen.add(neighbour)
                    stack.append(neighbour)
        yield sorted(region), sorted(boundary)


def _shares(removable, conductance):
    """{removed node: {kept node: fraction}} of where each removed node's capacitance goes."""
    shares = {}
    for region, boundary in _regions(removable, conductance):
        if len(region) > MOST_REGION_NODES:
            raise ReductionError(f"a region of {len(region)} removable nodes around {region[0]} is larger than "
                                 f"{MOST_REGION_NODES}")
        inside = {node: k for k, node in enumerate(region)}
        around = {node: k for k, node in enumerate(boundary)}
        laplacian = np.zeros((len(region), len(region)))
        towards = np.zeros((len(region), len(boundary)))
        for node in region:
            row = inside[node]
            for neighbour, siemens in conductance[node].items():
                laplacian[row, row] += siemens
                if neighbour in inside:
                    laplacian[row, inside[neighbour]] -= siemens
                else:
                    towards[row, around[neighbour]] += siemens

        # a random walk from each node lands on the kept nodes with these odds, which is what
        # sharing in proportion to conductance at every elimination gives
        odds = np.linalg.solve(laplacian, towards)
        for node in region:
            row = odds[inside[node]]
            row = np.where(row >= LEAST_SHARE * row.max(), row, 0.0)
            row /= row.sum()
            shares[node] = {boundary[k]: float(row[k]) for k in np.flatnonzero(row)}
    return shares


def reduce(resistors, capacitors, terminals, order=None):
    """Remove every node but those that kept_nodes names by the star-mesh transform.

    RESISTORS and CAPACITORS are (node, node, value) in ohms and farads, TERMINALS the nodes that
    must stay. A group of nodes joined by resistors that holds no kept node becomes one node,
    which is what removing all but one of them gives. ORDER names the removed nodes in the order
    to remove them; the result is the same for every order, which the tests hold.

    A removed node's capacitance goes to the kept nodes around it in proportion to the odds of
    reaching each one first, which is what sharing it among the neighbours in proportion to their
    conductance at each step gives. Shares below LEAST_SHARE of the node's largest share are
    dropped and the others scaled up, so that two coupled nets do not couple every kept node of
    one to every kept node of the other.
    """
    _check(resistors, "resistor", positive=True)
    _check(capacitors, "capacitor", positive=False)
    conductance = _adjacency(resistors, invert=True)
    nodes = set(conductance) | {node for a, b, _ in capacitors for node in (a, b)} | set(terminals)
    before = len(nodes)
    kept = kept_nodes(resistors, terminals)
    groups = _pieces(nodes, conductance)
    piece_of = {node: k for k, group in enumerate(groups) for node in group}
    for a, b, _ in capacitors:
        if piece_of[a] == piece_of[b]:
            raise ReductionError(f"a capacitor joins {a} and {b}, which resistors join too")

    # join each piece that holds no kept node into its first node by name
    joined = {}
    for group in groups:
        if not kept.intersection(group):
            name = min(group, key=lambda node: ("__" in node, node))
            joined.update({node: name for node in group})
            kept.add(name)
    if any(joined[node] != node for node in joined):
        conductance = _join(conductance, joined)

    removable = {node for node in conductance if node not in kept}
    shares = _shares(removable, conductance)
    if order is None:
        order = _least_connected(removable, conductance)
    else:
        order = list(order)
        if sorted(order) != sorted(removable):
            raise ReductionError("the order does not name each removable node exactly once")
    for node in order:
        _eliminate(node, conductance)

    # move every capacitor to the kept nodes
    capacitance = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = joined.get(a, a), joined.get(b, b)
        for first, first_share in shares.get(a, {a: 1.0}).items():
            for second, second_share in shares.get(b, {b: 1.0}).items():
                capacitance[min(first, second), max(first, second)] += farads * first_share * second_share

    resistors = sorted((a, b, 1 / siemens) for a, row in conductance.items() for b, siemens in row.items() if a < b)
    capacitors = sorted((a, b, farads) for (a, b), farads in capacitance.items() if farads > 0)
    after = len(set(conductance) | {node for a, b, _ in capacitors for node in (a, b)} | set(terminals))
    return Reduced(resistors, capacitors, before, after)


def _join(conductance, joined):
    """The table with each node of JOINED replaced by its group's node; resistors inside a group vanish."""
    def rename(node):
        return joined.get(node, node)

    renamed = defaultdict(lambda: defaultdict(float))
    for a, row in conductance.items():
        renamed[rename(a)]
        for b, siemens in row.items():
            if rename(a) != rename(b):
                renamed[rename(a)][rename(b)] += siemens
    return renamed
