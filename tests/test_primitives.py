"""Primitive generators: ports, bounding boxes, subcircuits and their checks."""

import re

import klayout.db as kdb
import pytest

from surpa import kit as kits
from surpa.primitives.cross import cross_coupled_pair, reference as cross_reference
from surpa.primitives.pair import interdigitated_pair, pair_crossing, reference as pair_reference
from surpa.primitives.ring import guard_ring

KIT = kits.load("sky130")


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_pair_subcircuit_has_one_instance_a_finger_and_no_multiplier():
    layout = kdb.Layout()
    pair = interdigitated_pair(KIT, layout, "pair", 1.0, 0.3, 4, 1)
    devices = _devices(pair.spice)
    assert len(devices) == 2 * 4 + 2
    assert not re.search(r"\bm\s*=", pair.spice)
    assert pair.spice.splitlines()[2].split()[2:] == ["da", "db", "ga", "gb", "s", "b"]
    for name in ("da", "db", "ga", "gb", "s", "b", "shield"):
        assert name in pair.ports
    print(f"pair box {pair.bbox}")
    assert pair.bbox.left == pytest.approx(-pair.bbox.right)


def test_pair_drain_ports_are_mirror_images():
    pair = interdigitated_pair(KIT, kdb.Layout(), "pair", 1.5, 0.3, 4, 1)
    a, b = pair.ports["da"].box, pair.ports["db"].box
    assert a.left == -b.right and a.right == -b.left


def test_pair_refuses_finger_counts_the_crossovers_cannot_take():
    with pytest.raises(ValueError, match="multiples of 4"):
        interdigitated_pair(KIT, kdb.Layout(), "pair", 1.0, 0.3, 6, 1)
    with pytest.raises(ValueError, match="dummy"):
        interdigitated_pair(KIT, kdb.Layout(), "pair", 1.0, 0.3, 4, 0)


def test_pair_crossings_keep_clear_of_every_drain():
    for length in (0.15, 0.3, 0.5):
        for fingers in (4, 8):
            crossing = pair_crossing(KIT, length, fingers)
            pitch = KIT.nm(length) + KIT.SD_INNER
            drains = [(2 * index + 1) * pitch for index in range(fingers // 2)]
            assert all(abs(x - crossing) >= 345 for x in drains), (length, fingers)


def test_pair_refuses_a_crossing_on_a_drain():
    pitch = KIT.nm(0.3) + KIT.SD_INNER
    with pytest.raises(ValueError, match="clash"):
        interdigitated_pair(KIT, kdb.Layout(), "pair", 1.0, 0.3, 4, 1, crossing=3 * pitch)


def test_cross_coupled_pair_ports_and_subcircuit():
    split = cross_coupled_pair(KIT, kdb.Layout(), "latch", 0.55, 0.15, 2, "n", side="top", split=True, shield=True)
    assert {"da", "db", "sa", "sb", "shield"} <= set(split.ports)
    assert len(split.ports["shield"]) == 2
    devices = _devices(split.spice)
    assert [device[1:4] for device in devices] == [["da", "db", "sa"], ["db", "da", "sb"]] * 2
    joined = cross_coupled_pair(KIT, kdb.Layout(), "latchp", 0.55, 0.15, 4, "p", side="bottom")
    assert "s" in joined.ports and "sa" not in joined.ports
    assert len(_devices(joined.spice)) == 8
    assert not re.search(r"\bm\s*=", joined.spice)


def test_cross_coupled_pair_refuses_bad_arguments():
    with pytest.raises(ValueError, match="even finger count"):
        cross_coupled_pair(KIT, kdb.Layout(), "latch", 0.55, 0.15, 3)
    with pytest.raises(ValueError, match="side"):
        cross_coupled_pair(KIT, kdb.Layout(), "latch", 0.55, 0.15, 2, side="left")
    with pytest.raises(ValueError, match="drain_x"):
        cross_coupled_pair(KIT, kdb.Layout(), "latch", 0.55, 0.15, 2, drain_x=700)


def test_guard_ring_is_closed():
    layout = kdb.Layout()
    ring = guard_ring(KIT, layout, "ring", 3.0, 2.0, "p")
    tap = kdb.Region(ring.cell.begin_shapes_rec(layout.layer(65, 44)))
    tap.merge()
    assert tap.count() == 1
    assert list(tap.each())[0].holes() == 1
    assert "ring" in ring.ports
    print(f"ring box {ring.bbox}")
    assert ring.bbox.width() == pytest.approx(3.0 + 2 * 0.41 + 2 * 0.125)


def test_n_ring_sits_in_an_n_well():
    layout = kdb.Layout()
    ring = guard_ring(KIT, layout, "ring", 3.0, 2.0, "n")
    well = kdb.Region(ring.cell.begin_shapes_rec(layout.layer(64, 20)))
    tap = kdb.Region(ring.cell.begin_shapes_rec(layout.layer(65, 44)))
    assert (tap - well).is_empty()


# sizes that an area search of the comparator tries
SEARCH_WIDTHS = (0.42, 0.5, 0.55, 0.7, 0.93, 1.0, 1.2, 1.27, 1.5, 1.61, 2.0, 2.5, 3.0)
SEARCH_LENGTHS = (0.15, 0.18, 0.3, 0.5, 1.0)
SPACINGS = {"li": "li.3", "met1": "m1.2", "met2": "m2.2"}


def _spacing_errors(draw):
    """Spacing errors by rule name in the flattened cell that DRAW puts in a new layout."""
    layout = kdb.Layout()
    layout.dbu = KIT.DATABASE_UNIT
    cell = draw(layout).cell
    errors = {}
    for layer, name in SPACINGS.items():
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*KIT.LAYERS[layer])))
        count = region.space_check(KIT.rule(name)).count()
        if count:
            errors[name] = count
    return errors


def _sweep(label, fingers_list, draw):
    failures = []
    for fingers in fingers_list:
        for w_um in SEARCH_WIDTHS:
            for l_um in SEARCH_LENGTHS:
                errors = _spacing_errors(lambda layout: draw(layout, w_um, l_um, fingers))
                if errors:
                    failures.append(f"{label} w={w_um} l={l_um} fingers={fingers}: {errors}")
        print(f"{label}, {fingers} fingers: {len(SEARCH_WIDTHS) * len(SEARCH_LENGTHS)} sizes drawn")
    return failures


def test_interdigitated_pair_keeps_spacing_at_search_sizes():
    failures = _sweep("interdigitated pair", (4, 8),
                      lambda layout, w, l, fingers: pair_reference(KIT, layout, "pair", w, l, fingers))
    print(f"{len(failures)} sizes with spacing errors")
    assert not failures, "\n".join(failures)


def test_cross_coupled_pair_keeps_spacing_at_search_sizes():
    failures = _sweep("cross-coupled pair", (2, 4),
                      lambda layout, w, l, fingers: cross_reference(KIT, layout, "latch", w, l, fingers))

    # the comparator's latches contact their gates above the rows
    for kind in ("n", "p"):
        failures += _sweep(f"latch, kind {kind}", (2, 4), lambda layout, w, l, fingers: cross_coupled_pair(
            KIT, layout, "latch", w, l, fingers, kind, side="top", split=kind == "n", shield=True))
    print(f"{len(failures)} sizes with spacing errors")
    assert not failures, "\n".join(failures)
