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
    spice = templates.render("guard_ring", name=name)
    return Component(name, cell, spice, {"ring": Port("ring", "met1", outer)})


def draw_ring(kit, draw, inner, kind):
    """Draw a ring whose inner edge is INNER (nm) into an existing drawing; returns its outer box."""
    return kit.ring(draw, inner, kind)
