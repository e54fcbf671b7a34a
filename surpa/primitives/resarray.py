"""Resistor array."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port


def resistor_array(kit, layout, name, w_um, l_um, units, dummies=1):
    """UNITS of the kit's poly resistor side by side as a series string, DUMMIES more at each end.

    The string is tapped at both ends and between every two units (ports t0 ... tN). Units
    alternate their direction, so unit k runs from tap k to tap k+1 through its Metal2 links,
    which join neighbouring heads alternately at the top and the bottom. Every unit carries the
    same heads, vias and two half links, so the resistance from one tap to the next is the same
    for every unit, the end units included: each tap sits halfway along a link, and the end taps
    at the far end of a half link. Dummies copy the units' wiring, and Metal2 bars join their
    heads at each end of the row as the pieces of port b, for the caller to tie to the body.
    """
    if units < 1:
        raise ValueError(f"{name}: a resistor array needs at least one unit, got {units}")
    if dummies < 1:
        raise ValueError(f"{name}: a resistor array needs at least one dummy at each end, got {dummies}")
    model = kit.resistor_model(w_um)
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    width = kit.nm(w_um)
    pitch = width + kit.RES_SPACE
    half = pitch // 2
    count = units + 2 * dummies

    # resistors, one a column, with one set of implants over the row
    resistors = [kit.resistor(draw, w_um, l_um, column * pitch, 0, implants=False) for column in range(count)]
    row = kdb.Box(resistors[0].poly.left, resistors[0].poly.bottom, resistors[-1].poly.right, resistors[-1].poly.top)
    kit.resistor_implants(draw, row)
    centres = [(resistor.poly.left + resistor.poly.right) // 2 for resistor in resistors]
    bottom_head, top_head = resistors[0].heads
    bottom = (bottom_head.bottom + bottom_head.top) // 2
    top = (top_head.bottom + top_head.top) // 2

    # via1 on each head and a half link toward the neighbour the unit shares that end with;
    # dummies face the way of the unit beside them, so that no half link of theirs meets a unit's
    flips = [min(max(column - dummies, 0), units - 1) % 2 == 1 for column in range(count)]
    for x, flipped in zip(centres, flips):
        for y in (top, bottom):
            draw.via1(x, y, horizontal=False)
            draw.rect("met2", x, y - kit.TRACK // 2, _link_end(x, flipped, y == top, half), y + kit.TRACK // 2)

    # taps halfway along each link, odd ones on top; the end taps' Metal2 runs on past the tap
    # point under the pin, carrying no current, so that every pin sits on the same metal
    first = centres[dummies]
    ports = {}
    for tap in range(units + 1):
        x = first + tap * pitch - half
        y = top if tap % 2 else bottom
        box = kdb.Box(x - kit.PIN_SIZE // 2, y - kit.TRACK // 2, x + kit.PIN_SIZE // 2, y + kit.TRACK // 2)
        if tap in (0, units):
            draw.rect("met2", box.left, box.bottom, box.right, box.top)
        ports[f"t{tap}"] = Port(f"t{tap}", "met2", box)

    # dummy heads joined on Metal2 at each end of the row, over their half links
    bars = []
    for columns in (range(dummies), range(dummies + units, count)):
        for y in (top, bottom):
            xs = [centres[column] for column in columns]
            xs += [_link_end(centres[column], flips[column], y == top, half) for column in columns]
            bars.append(draw.rect("met2", min(xs), y - kit.TRACK // 2, max(xs), y + kit.TRACK // 2))
    ports["b"] = [Port("b", "met2", box) for box in bars]

    spice = templates.render(kit, "resistor_array", name=name, model=model, w_um=_width(kit, w_um), l_um=l_um,
                             units=units, dummies=dummies)
    component = Component(name, cell, spice, ports)
    component.geometry = {"resistors": resistors, "centres": centres, "flips": flips, "pitch": pitch,
                          "top": top, "bottom": bottom, "row": row}
    return component


def _link_end(x, flipped, on_top, half):
    """Where the half link from a head at X ends: a top head's reaches right, unless the unit is flipped."""
    return x + (half if on_top != flipped else -half)


def _width(kit, w_um):
    """The width that each instance gives, or None where the kit's model name carries it."""
    return None if kit.RES_WIDTH_IN_MODEL else w_um


def reference(kit, layout, name, w_um, l_um, units, dummies=1):
    """The array in its own p+ ring, which is the body port b and ties the dummies, as signed off on its own."""
    top = layout.create_cell(name)
    draw = kit.Drawing(top)
    array = resistor_array(kit, layout, f"{name}_units", w_um, l_um, units, dummies)
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    row = array.geometry["row"]
    inner = row.enlarged(kit.RES_TAP_SPACE, kit.RES_TAP_SPACE)
    ring = kit.ring(draw, inner, "p")

    # dummy bars out to the ring's sides
    for bar in (port.box for port in array.ports["b"]):
        y = (bar.bottom + bar.top) // 2
        x = (inner.left + ring.left) // 2 if bar.left < row.center().x else (inner.right + ring.right) // 2
        draw.rect("met2", min(x, bar.left), bar.bottom, max(x, bar.right), bar.top)
        draw.via1(x, y, horizontal=False)

    ports = {key: port for key, port in array.ports.items() if key != "b"}
    ports["b"] = Port("b", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH))
    for key, port in ports.items():
        draw.pin(port.layer, key, port.box)
    spice = templates.render(kit, "resistor_array", name=name, model=array.geometry["resistors"][0].model,
                             w_um=_width(kit, w_um), l_um=l_um, units=units, dummies=dummies)
    return Component(name, top, spice, ports, geometry=array.geometry)
