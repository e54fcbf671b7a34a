"""Comparator layouts at sizes an area search tries."""

import dataclasses
import functools

import klayout.db as kdb
import pytest

from surpa import design, kit as kits
from surpa.blocks import strongarm

# spacing on the routing metals, and the least area of the metal that the shields and stubs use
SPACINGS = {"met1": "m1.2", "met2": "m2.2", "met3": "m3.2"}
AREAS = {"sky130": ("met2", "m2.6"), "sg13g2": ("met2", "M3.d")}
LEAST_WIDTH = {"sky130": 0.42, "sg13g2": 0.3}

# layers that hold the devices and the first metal, which mirror exactly; the crossovers above are handed
MIRRORED = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "npc")

# changes to the kit's design file; "least" is the kit's least finger width
SIZES = {
    "design": {},
    "latch_p 4": {"latch_p": {"fingers": 4}},
    "latch_n 4": {"latch_n": {"fingers": 4}},
    "latch_n 8, latch_p 2": {"latch_n": {"fingers": 8}, "latch_p": {"fingers": 2}},
    "latch_n 6 least, latch_p 6 at 2 um": {"latch_n": {"fingers": 6, "w_um": "least"},
                                           "latch_p": {"fingers": 6, "w_um": 2.0}},
    "latch_p 8 least": {"latch_p": {"fingers": 8, "w_um": "least"}},
    "input 8": {"input": {"fingers": 8}},
    "input 8, latches 4 at 2 um": {"input": {"fingers": 8}, "latch_n": {"fingers": 4, "w_um": 2.0},
                                   "latch_p": {"fingers": 4, "w_um": 2.0}},
}
CASES = [(kit_name, size) for kit_name in ("sky130", "sg13g2") for size in SIZES]


@functools.lru_cache(maxsize=None)
def _comparator(kit_name, size):
    kit = kits.load(kit_name)
    _, cells = design.load(f"designs/strongarm_{kit_name}.toml")
    devices = dict(cells["strongarm"])
    for device, fields in SIZES[size].items():
        fields = {key: LEAST_WIDTH[kit_name] if value == "least" else value for key, value in fields.items()}
        devices[device] = dataclasses.replace(devices[device], **fields)
    print(f"{kit_name}, {size}: drawing the comparator")
    return kit, strongarm.layout(kit, devices)


def _region(kit, component, role):
    layout = component.owner
    return kdb.Region(component.cell.begin_shapes_rec(layout.layer(*kit.LAYERS[role])))


def _places(pairs, dbu, count=3):
    centres = [pair.bbox().center() for pair in pairs]
    return ", ".join(f"({point.x * dbu:.3f}, {point.y * dbu:.3f})" for point in centres[:count])


@pytest.mark.parametrize("kit_name, size", CASES)
def test_metal_keeps_its_spacing_and_area(kit_name, size):
    kit, component = _comparator(kit_name, size)
    errors = []
    for role, rule in SPACINGS.items():
        found = list(_region(kit, component, role).space_check(kit.rule(rule)).each())
        print(f"{role} {rule}: {len(found)} errors")
        if found:
            errors.append(f"{role} {rule} at {_places(found, kit.DATABASE_UNIT)}")
    role, rule = AREAS[kit_name]
    least = round(kit.RULES[rule] * 1e6)
    small = list(_region(kit, component, role).merged().with_area(0, least, False).each())
    print(f"{role} {rule}: {len(small)} pieces under {kit.RULES[rule]} um2")
    if small:
        errors.append(f"{role} {rule} at {_places(small, kit.DATABASE_UNIT)}")
    assert not errors, f"{kit_name}, {size}: " + "; ".join(errors)


@pytest.mark.parametrize("kit_name, size", CASES)
def test_every_shield_touches_its_tie(kit_name, size):
    kit, component = _comparator(kit_name, size)
    met2 = _region(kit, component, "met2").merged()
    met1 = _region(kit, component, "met1").merged()
    via1 = _region(kit, component, "via1")
    loose = []
    for supply, boxes in component.geometry["shields"].items():
        pin = kdb.Region(component.ports[supply].box)
        for box in boxes:
            piece = met2.interacting(kdb.Region(box))
            ties = via1.interacting(piece)
            if met1.interacting(ties).interacting(pin).is_empty():
                loose.append(f"{supply} shield {box}")
        print(f"{supply}: {len(boxes)} shields")
    assert not loose, f"{kit_name}, {size}: shields off their supply: {', '.join(loose)}"


@pytest.mark.parametrize("kit_name, size", CASES)
def test_ports_are_labelled_and_devices_mirrored(kit_name, size):
    kit, component = _comparator(kit_name, size)
    layout, top = component.owner, component.cell

    # every port labelled in the top cell, on metal of its own layer
    for port in strongarm.PORTS:
        layer = component.ports[port].layer
        texts = [shape.text for shape in top.shapes(layout.layer(*kit.LAYERS[f"{layer}.label"])).each()
                 if shape.is_text() and shape.text.string == port]
        metal = _region(kit, component, layer)
        assert len(texts) == 1, f"{port}: {len(texts)} labels"
        assert metal.interacting(kdb.Region(kdb.Box(texts[0].x, texts[0].y, texts[0].x + 1, texts[0].y + 1))).count(), port
    print(f"labels: {' '.join(strongarm.PORTS)}")

    # the devices and the first metal are exact mirror images about the axis
    for role in MIRRORED:
        if kit.LAYERS[role] is None:
            continue
        region = _region(kit, component, role).merged()
        assert (region ^ region.transformed(kdb.Trans(kdb.Trans.M90))).is_empty(), role
    print("mirrored: " + " ".join(role for role in MIRRORED if kit.LAYERS[role] is not None))
