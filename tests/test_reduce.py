"""Star-mesh reduction of the own extractor's wire network."""

import math
import random
from collections import defaultdict

import numpy as np
import pytest

from surpa.extract import reduce as reduction
from surpa.extract.reduce import LEAST_SHARE, MOST_CONNECTIONS, ReductionError, reduce


def net_of(node):
    return node.split("__")[0]


def effective_resistances(resistors, nodes):
    """{(a, b): ohms} between every two of NODES that resistors join, from the Laplacian's pseudo-inverse."""
    names = sorted({node for a, b, _ in resistors for node in (a, b)} | set(nodes))
    index = {name: k for k, name in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms

    # each piece's pseudo-inverse alone, because the whole matrix has one zero eigenvalue a piece
    pieces = reduction._pieces(names, reduction._adjacency(resistors, invert=True))
    found = {}
    for piece in pieces:
        rows = [index[name] for name in piece]
        inverse = np.linalg.pinv(laplacian[np.ix_(rows, rows)])
        wanted = [name for name in piece if name in nodes]
        for k, a in enumerate(wanted):
            for b in wanted[k + 1:]:
                i, j = piece.index(a), piece.index(b)
                found[tuple(sorted((a, b)))] = inverse[i, i] + inverse[j, j] - 2 * inverse[i, j]
    return found


def net_pair_capacitance(capacitors):
    found = defaultdict(float)
    for a, b, farads in capacitors:
        found[tuple(sorted((net_of(a), net_of(b))))] += farads
    return dict(found)


def grid(name, columns, rows, ohms=10.0, farads=1e-16):
    """A mesh of NAME__x_y nodes with a capacitor from each node to the substrate node sub."""
    resistors, capacitors = [], []
    for x in range(columns):
        for y in range(rows):
            node = f"{name}__{x}_{y}"
            capacitors.append((node, "sub", farads * (1 + 0.1 * x + 0.01 * y)))
            if x + 1 < columns:
                resistors.append((node, f"{name}__{x + 1}_{y}", ohms * (1 + 0.05 * y)))
            if y + 1 < rows:
                resistors.append((node, f"{name}__{x}_{y + 1}", ohms * (1 + 0.03 * x)))
    return resistors, capacitors


# hand values

def test_chain_reduces_to_its_sum():
    resistors = [("a", "a__1", 10.0), ("a__1", "a__2", 20.0), ("a__2", "a__3", 30.0)]
    reduced = reduce(resistors, [], {"a", "a__3"})
    print(reduced)
    assert reduced.resistors == [("a", "a__3", pytest.approx(60.0, rel=1e-12))]
    assert (reduced.nodes_before, reduced.nodes_after) == (4, 2)


def test_star_reduces_to_its_mesh():
    # a star of 10, 20 and 40 ohm from node c: each mesh resistor is g1 g2 / (g1 + g2 + g3), inverted
    resistors = [("a__c", "a__1", 10.0), ("a__c", "a__2", 20.0), ("a__c", "a__3", 40.0)]
    total = 1 / 10 + 1 / 20 + 1 / 40
    hand = {("a__1", "a__2"): total * 10 * 20, ("a__1", "a__3"): total * 10 * 40, ("a__2", "a__3"): total * 20 * 40}
    reduced = reduce(resistors, [], {"a__1", "a__2", "a__3"})
    print(reduced.resistors)
    assert {(a, b): ohms for a, b, ohms in reduced.resistors} == pytest.approx(hand, rel=1e-12)


def test_star_shares_its_capacitance_by_conductance():
    # 10 and 20 ohm legs take 2/3 and 1/3 of the centre's 3 fF
    resistors = [("a__c", "a__1", 10.0), ("a__c", "a__2", 20.0)]
    reduced = reduce(resistors, [("a__c", "sub", 3e-15)], {"a__1", "a__2", "sub"})
    print(reduced.capacitors)
    assert reduced.capacitors == [("a__1", "sub", pytest.approx(2e-15, rel=1e-12)),
                                  ("a__2", "sub", pytest.approx(1e-15, rel=1e-12))]


@pytest.mark.parametrize("weak_ohms, shared", [(10 / (LEAST_SHARE * 1.001), True), (10 / (LEAST_SHARE * 0.999), False)])
def test_share_just_past_the_least_share(weak_ohms, shared):
    # the weak leg's share is 10 ohm over its resistance times the strong leg's share
    resistors = [("a__c", "a__1", 10.0), ("a__c", "a__2", weak_ohms)]
    reduced = reduce(resistors, [("a__c", "sub", 1e-15)], {"a__1", "a__2", "sub"})
    got = {a: farads for a, _, farads in reduced.capacitors}
    print(f"weak leg {weak_ohms:.4f} ohm: {got}")
    assert ("a__2" in got) is shared
    assert sum(got.values()) == pytest.approx(1e-15, rel=1e-12)


@pytest.mark.parametrize("legs, stays", [(MOST_CONNECTIONS, False), (MOST_CONNECTIONS + 1, True)])
def test_node_just_past_the_most_connections_stays(legs, stays):
    resistors = [("a__c", f"a__{k}", 10.0 + k) for k in range(legs)]
    reduced = reduce(resistors, [], {f"a__{k}" for k in range(legs)})
    nodes = {node for a, b, _ in reduced.resistors for node in (a, b)}
    print(f"{legs} legs: {len(reduced.resistors)} resistors, centre {'kept' if 'a__c' in nodes else 'removed'}")
    assert ("a__c" in nodes) is stays
    assert len(reduced.resistors) == (legs if stays else legs * (legs - 1) // 2)


def comb(fingers):
    """A bus a__b0 .. with one finger a__f<k> hanging off each bus node, its end a__g<k> a terminal."""
    resistors = [(f"a__b{k}", f"a__b{k + 1}", 2.0) for k in range(fingers - 1)]
    resistors += [(f"a__b{k}", f"a__f{k}", 5.0) for k in range(fingers)]
    resistors += [(f"a__f{k}", f"a__g{k}", 5.0) for k in range(fingers)]
    return resistors, {f"a__g{k}" for k in range(fingers)}


@pytest.mark.parametrize("fingers, branches_stay", [(MOST_CONNECTIONS, False), (MOST_CONNECTIONS + 1, True)])
def test_comb_just_past_the_most_connections_keeps_its_branch_points(fingers, branches_stay):
    resistors, terminals = comb(fingers)
    kept = reduction.kept_nodes(resistors, terminals)
    reduced = reduce(resistors, [], terminals)
    print(f"{fingers} fingers: kept {sorted(kept - terminals)}, {len(reduced.resistors)} resistors")

    # the end nodes of the bus have two neighbours and are no branch points
    branches = {f"a__b{k}" for k in range(1, fingers - 1)}
    assert kept - terminals == (branches if branches_stay else set())
    assert len(reduced.resistors) == (2 * fingers - 3 if branches_stay else fingers * (fingers - 1) // 2)
    before = effective_resistances(resistors, terminals)
    assert effective_resistances(reduced.resistors, terminals) == pytest.approx(before, rel=1e-9)


def test_plate_keeps_no_branch_points():
    # every node of a mesh has another path around it, so none splits the plate
    resistors, _ = grid("a", 6, 6)
    terminals = {f"a__{x}_0" for x in range(6)} | {f"a__{x}_5" for x in range(6)}
    assert reduction.kept_nodes(resistors, terminals) == terminals


def test_cut_nodes_of_a_path_and_a_ring():
    path = reduction._adjacency([("a", "b", 1.0), ("b", "c", 1.0), ("c", "d", 1.0)], invert=True)
    ring = reduction._adjacency([("a", "b", 1.0), ("b", "c", 1.0), ("c", "a", 1.0), ("c", "d", 1.0)], invert=True)
    assert reduction._cut_nodes(path) == {"b", "c"}
    assert reduction._cut_nodes(ring) == {"c"}


def test_two_orders_give_the_same_network():
    resistors, capacitors = grid("a", 6, 5)
    coupled, coupling = grid("b", 6, 5, ohms=7.0)
    resistors += coupled
    capacitors += coupling + [(f"a__{x}_{y}", f"b__{x}_{y}", 2e-17) for x in range(6) for y in range(5)]
    terminals = {"a__0_0", "a__5_4", "a__0_4", "b__5_0", "b__2_2", "sub"}
    first = reduce(resistors, capacitors, terminals)
    removable = sorted({node for a, b, _ in resistors for node in (a, b)} - terminals)
    random.Random(3).shuffle(removable)
    second = reduce(resistors, capacitors, terminals, order=removable)
    print(f"{len(first.resistors)} resistors, {len(first.capacitors)} capacitors either way")
    for one, other in ((first.resistors, second.resistors), (first.capacitors, second.capacitors)):
        assert [(a, b) for a, b, _ in one] == [(a, b) for a, b, _ in other]
        assert [value for *_, value in one] == pytest.approx([value for *_, value in other], rel=1e-9)


def test_grid_keeps_terminal_resistances_and_net_capacitance():
    resistors, capacitors = grid("a", 7, 6)
    terminals = {"a__0_0", "a__6_5", "a__3_0", "a__0_5", "sub"}
    reduced = reduce(resistors, capacitors, terminals)
    before = effective_resistances(resistors, terminals)
    after = effective_resistances(reduced.resistors, terminals)
    print(f"{len(before)} terminal pairs; {reduced.nodes_before} nodes reduced to {reduced.nodes_after}")
    assert before and after == pytest.approx(before, rel=1e-9)
    assert net_pair_capacitance(reduced.capacitors) == pytest.approx(net_pair_capacitance(capacitors), rel=1e-9)


# pieces without resistors to a kept node

def test_floating_piece_becomes_one_node():
    resistors = [("fill__2", "fill__1", 5.0), ("fill__1", "fill__3", 5.0)]
    capacitors = [("fill__1", "a", 1e-16), ("fill__2", "a", 2e-16), ("fill__3", "sub", 3e-16)]
    reduced = reduce(resistors, capacitors, {"a", "sub"})
    print(reduced)
    assert reduced.resistors == []
    assert reduced.capacitors == [("a", "fill__1", pytest.approx(3e-16)), ("fill__1", "sub", pytest.approx(3e-16))]


def test_net_of_ports_alone_is_kept_whole():
    resistors = [("a", "a__1", 3.0), ("a__1", "a__2", 4.0), ("a", "a__2", 12.0)]
    capacitors = [("a", "sub", 1e-16), ("a__1", "sub", 2e-16)]
    reduced = reduce(resistors, capacitors, {"a", "a__1", "a__2", "sub"})
    print(reduced)
    assert reduced.resistors == sorted(resistors)
    assert reduced.capacitors == sorted(capacitors)


def test_parallel_elements_are_merged():
    reduced = reduce([("a", "b", 10.0), ("b", "a", 10.0)], [("a", "c", 1e-16), ("c", "a", 1e-16)], {"a", "b", "c"})
    assert reduced.resistors == [("a", "b", pytest.approx(5.0))]
    assert reduced.capacitors == [("a", "c", pytest.approx(2e-16))]


# garbled input

@pytest.mark.parametrize("resistors, capacitors, message", [
    ([("a", "b")], [], "is not"),
    ([("a", "b", 0.0)], [], "has the value"),
    ([("a", "b", -1.0)], [], "has the value"),
    ([("a", "b", math.nan)], [], "has the value"),
    ([("a", "b", "1k")], [], "has the value"),
    ([("a", "", 1.0)], [], "lacks a node name"),
    ([("a", "a", 1.0)], [], "both ends"),
    ([], [("a", "b", -1e-15)], "has the value"),
    ([("a", "a__1", 1.0)], [("a", "a__1", 1e-15)], "which resistors join too"),
])
def test_garbled_network_fails(resistors, capacitors, message):
    with pytest.raises(ReductionError, match=message):
        reduce(resistors, capacitors, {"a"})


def test_order_that_misses_a_node_fails():
    resistors = [("a", "a__1", 1.0), ("a__1", "a__2", 1.0), ("a__2", "b", 1.0)]
    with pytest.raises(ReductionError, match="exactly once"):
        reduce(resistors, [], {"a", "b"}, order=["a__1"])


def test_region_past_its_bound_fails(monkeypatch):
    monkeypatch.setattr(reduction, "MOST_REGION_NODES", 3)
    resistors = [("a", "a__1", 1.0), ("a__1", "a__2", 1.0), ("a__2", "a__3", 1.0), ("a__3", "a__4", 1.0), ("a__4", "b", 1.0)]
    assert len(reduce(resistors[1:4], [], {"a__1", "a__4"}).resistors) == 1
    with pytest.raises(ReductionError, match="larger than 3"):
        reduce(resistors, [], {"a", "b"})
