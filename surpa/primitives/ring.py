"""Guard ring."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port


def guard_ring(kit, layout, name, inner_width_um, inner_height_um, kind="p"):
    """A closed ring of tap around an inner box of the given size, centred on the origin.

    Kind "p" is p+ tap in the substrate, kind "n" is n+ tap in an n-well that covers the ring
    and its inside. The single port is the ring's Metal1.
    """
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    half_width, half_height = kit.nm(inner_width_um) // 2, kit.nm(inner_height_um) // 2
    inner = kdb.Box(-half_width, -half_height, half_width, half_height)
    outer = draw_ring(kit, draw, inner, kind)
    spice = templates.render(kit, "guard_ring", name=name)
    side = kdb.Box(outer.left, outer.bottom, outer.right, outer.bottom + kit.TAP_WIDTH)
    return Component(name, cell, spice, {"ring": Port("ring", "met1", side)})


def reference(kit, layout, name, inner_width_um, inner_height_um, device_w_um, device_l_um):
    """A p+ ring around one nMOS, whose body the ring ties, as signed off on its own.

    LVS needs a device to compare, and the device shows that the ring reaches the substrate
    inside it. Its drain, gate and source are ports d, g and s on Metal1.
    """
    ring = guard_ring(kit, layout, name, inner_width_um, inner_height_um, "p")
    draw = kit.Drawing(ring.cell)
    width = kit.row_width(device_l_um, 1)
    row = kit.mos_row(draw, "n", device_w_um, device_l_um, 1, -width // 2, -kit.nm(device_w_um) // 2)
    corner = kdb.Point(row.x1 + kit.RING_MARGIN, row.y1 + kit.GATE_GAP + kit.BAR + kit.RING_MARGIN)
    if corner.x > kit.nm(inner_width_um) // 2 or corner.y > kit.nm(inner_height_um) // 2:
        raise ValueError(f"{name}: the ring's inner box is too small for the device")
    gate = row.gates[0]
    y_bar = kit.gate_bar(draw, row, 0, 0, "top", contacts=[gate], metal=[gate])
    half = kit.STRAP // 2
    ports = dict(ring.ports)
    ports["d"] = Port("d", "met1", kdb.Box(row.columns[1] - half, row.strap[0], row.columns[1] + half, row.strap[1]))
    ports["s"] = Port("s", "met1", kdb.Box(row.columns[0] - half, row.strap[0], row.columns[0] + half, row.strap[1]))
    ports["g"] = Port("g", "met1", kdb.Box(gate - half, y_bar - kit.MCON_PAD_LENGTH // 2, gate + half,
                                           y_bar + kit.MCON_PAD_LENGTH // 2))
    for key, port in ports.items():
        draw.pin(port.layer, key, port.box)
    spice = templates.render(kit, "guard_ring_reference", name=name, w_um=device_w_um, l_um=device_l_um, model=kit.NFET)
    return Component(name, ring.cell, spice, ports)


def draw_ring(kit, draw, inner, kind):
    """Draw a ring whose inner edge is INNER (nm) into an existing drawing; returns its outer box."""
    return kit.ring(draw, inner, kind)
