"""Interdigitated pair with dummies."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port
from surpa.primitives.routing import double_crossover


def interdigitated_pair(kit, layout, name, w_um, l_um, fingers, dummies=1, kind="n", crossing=None):
    """A single row ABAB... of two-finger units with DUMMIES tied-off gates at each end.

    The row is centred on x = 0, so a mirror about the y axis maps every A unit onto a B
    unit. Gates are contacted below the row on two tracks (ga near, gb far). Drains run up
    to two tracks that swap between near and far at two crossovers a quarter of the row
    from each end, one bridged by each net on Metal3, so both drain nets see the same
    wiring. Sources are joined by a Metal2 bar across the middle of the row. CROSSING, in nm,
    places the crossovers further out than the least legal place, to line them up with
    another pair's.
    """
    if fingers < 4 or fingers % 4:
        raise ValueError(f"{name}: the pair's crossovers need fingers in multiples of 4, got {fingers}")
    if dummies < 1:
        raise ValueError(f"{name}: the pair needs at least one dummy at each end")
    units = fingers // 2
    gate_count = 2 * dummies + 2 * fingers
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    width = kit.row_width(l_um, gate_count)
    height = kit.nm(w_um)
    pitch = kit.nm(l_um) + kit.SD_INNER
    unit = 2 * pitch
    track_pitch = kit.TRACK_PITCH

    # drain tracks above the row, gate tracks below it
    near = height + kit.PAIR_SHIELD_OFFSET + kit.SHIELD_GAP
    far = near + track_pitch
    gate_near = -kit.GATE_GAP - kit.BAR // 2 - kit.GATE_TRACK_OFFSET
    gate_far = gate_near - track_pitch
    least = pair_crossing(kit, l_um, fingers)
    crossing = least if crossing is None else crossing
    if crossing < least or not _clear(kit, l_um, fingers, crossing):
        raise ValueError(f"{name}: crossovers at {crossing} nm clash with the drains")
    trunk = crossing + kit.TRUNK_OFFSET
    extent = 2 * crossing

    # each unit's drain reaches the track its net holds over that unit
    straps = [None] * (gate_count + 1)
    x0 = -width // 2
    columns = [x0 + kit.END_COLUMN + index * pitch for index in range(gate_count + 1)]
    drains = []
    for index in range(2 * units):
        column = dummies + 2 * index + 1
        x = columns[column]
        net = "a" if index % 2 == 0 else "b"
        outer = abs(x) > crossing
        track = near if (net == "a") == outer else far
        # every strap runs up to the far track, so that all drains carry equal metal
        straps[column] = (0, far + kit.VIA1_PAD_HALF)
        drains.append((x, net, track))
    row = kit.mos_row(draw, kind, w_um, l_um, gate_count, x0, 0, straps)
    assert row.columns == columns

    # drain tracks with their two crossovers
    double_crossover(kit, draw, crossing, extent, near, far)
    for x, net, track in drains:
        draw.via1(x, track, horizontal=False)

    # trunk landings: a lands on its near track on the left, b on its far track on the right
    for x, y_via in ((-trunk, near), (trunk, far)):
        draw.via2(x, y_via)
        draw.rect("met3", x - kit.M3_TRACK // 2, near - kit.M3_PAD_HALF, x + kit.M3_TRACK // 2, far + kit.M3_PAD_HALF)

    # Metal2 shields on both sides of the drain tracks, for the caller to tie to the ring, so
    # that nothing around sees the two drain nets in their two roles
    half = kit.SHIELD_WIDTH // 2
    shields = [draw.rect("met2", -extent, y - half, extent, y + half)
               for y in (near - kit.SHIELD_GAP, far + kit.SHIELD_GAP)]

    # sources: via1 on every source strap and a Metal2 bar across the row
    sources = [x for index, x in enumerate(columns) if straps[index] is None]
    middle = height // 2
    for x in sources:
        draw.via1(x, middle, horizontal=False)
    source_bar = draw.rect("met2", sources[0] - kit.WIRE_END, middle - kit.M2_BAR // 2, sources[-1] + kit.WIRE_END,
                           middle + kit.M2_BAR // 2)

    # unit gates: one bar under each unit, contacted under its drain, down past both gate
    # tracks (ga near, gb far), so that every gate strap carries equal metal; the inputs are
    # driven from low impedance, so their tracks need no crossover. At widths where the drain
    # straps overhang the diffusion, every unit's mcon moves down on li alike, to keep its pad
    # m1.2 clear of the strap above
    clear = kit.rule("m1.2") + kit.MCON_PAD_LENGTH // 2
    for index in range(2 * units):
        first = dummies + 2 * index
        x = row.columns[first + 1]
        y_bar = kit.gate_bar(draw, row, first, first + 1, "bottom", contacts=[x])
        y_mcon = min(y_bar, min(row.strap[0], row.y0) - clear)
        if y_mcon != y_bar:
            half = kit.rule("ct.1") // 2
            draw.rect("li", x - kit.CONTACT // 2, y_mcon - half, x + kit.CONTACT // 2, y_bar)
        draw.mcon(x, y_mcon)
        draw.rect("met1", x - kit.STRAP // 2, gate_far - kit.VIA1_PAD_HALF, x + kit.STRAP // 2, y_mcon)
        draw.via1(x, gate_near if index % 2 == 0 else gate_far, horizontal=False)
    for y in (gate_near, gate_far):
        draw.rect("met2", -extent, y - kit.TRACK // 2, extent, y + kit.TRACK // 2)

    # dummies: gates contacted above the row just past its ends, clear of the drain tracks'
    # ends, and led out on li
    leads = []
    for first in (0, gate_count - dummies):
        gates = list(range(first, first + dummies))
        x = x0 - kit.DUMMY_CONTACT_OFFSET if first == 0 else -x0 + kit.DUMMY_CONTACT_OFFSET
        y_bar = kit.gate_bar(draw, row, gates[0], gates[-1], "top", contacts=[x])
        end = x0 - kit.DUMMY_LEAD_END if first == 0 else -x0 + kit.DUMMY_LEAD_END
        leads.append(draw.rect("li", min(x, end), y_bar - kit.CONTACT // 2, max(x, end), y_bar + kit.CONTACT // 2))

    spice = templates.render(kit, "interdigitated_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers,
                             dummies=dummies, model=kit.NFET if kind == "n" else kit.PFET)
    half_track, half_trunk, port = kit.TRACK // 2, kit.M3_TRACK // 2, kit.PORT_LENGTH
    ports = {
        "da": Port("da", "met3", kdb.Box(-trunk - half_trunk, far, -trunk + half_trunk, far + kit.M3_PAD_HALF)),
        "db": Port("db", "met3", kdb.Box(trunk - half_trunk, far, trunk + half_trunk, far + kit.M3_PAD_HALF)),
        "ga": Port("ga", "met2", kdb.Box(-extent, gate_near - half_track, -extent + port, gate_near + half_track)),
        "gb": Port("gb", "met2", kdb.Box(extent - port, gate_far - half_track, extent, gate_far + half_track)),
        "s": Port("s", "met2", source_bar),
        "b": [Port("b", "li", box) for box in leads],
        "shield": [Port("shield", "met2", box) for box in shields],
    }
    component = Component(name, cell, spice, ports)
    component.geometry = {"row": row, "trunk": trunk, "near": near, "far": far, "gate_near": gate_near,
                          "gate_far": gate_far, "middle": middle, "extent": extent}
    return component


def ring_pair(kit, draw, pair, y):
    """Draw a p+ guard ring around PAIR placed at height Y and tie its dummy gates and shields to it.

    Returns the ring's outer box; the ring is the pair's body net b.
    """
    inner = pair.cell.bbox().moved(0, y).enlarged(kit.RING_MARGIN, kit.RING_MARGIN)
    outer = kit.ring(draw, inner, "p")
    for port in pair.ports["b"]:
        box = port.box.moved(0, y)
        if box.left < 0:
            draw.rect("li", inner.left - kit.RING_OVERLAP, box.bottom, box.right, box.top)
        else:
            draw.rect("li", box.left, box.bottom, inner.right + kit.RING_OVERLAP, box.top)
    ring_side = (inner.left + outer.left) // 2
    for port in pair.ports["shield"]:
        shield = port.box.moved(0, y)
        draw.rect("met2", ring_side - kit.WIRE_END, shield.bottom, -ring_side + kit.WIRE_END, shield.top)
        for x in (ring_side, -ring_side):
            draw.via1(x, (shield.bottom + shield.top) // 2)
    return outer


def reference(kit, layout, name, w_um, l_um, fingers, dummies=1):
    """The pair in its own p+ ring, which is the body port b, as signed off on its own.

    The pair's own cell is named NAME_core_pair, so that the ring check takes it for a pair.
    """
    top = layout.create_cell(name)
    draw = kit.Drawing(top)
    pair = interdigitated_pair(kit, layout, f"{name}_core_pair", w_um, l_um, fingers, dummies, "n")
    top.insert(kdb.CellInstArray(pair.cell.cell_index(), kdb.Trans()))
    ring = ring_pair(kit, draw, pair, 0)
    ports = {key: pair.ports[key] for key in ("da", "db", "ga", "gb", "s")}
    ports["b"] = Port("b", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH))
    for key, port in ports.items():
        draw.pin(port.layer, key, port.box)
    spice = templates.render(kit, "interdigitated_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers,
                             dummies=dummies, model=kit.NFET)
    return Component(name, top, spice, ports, geometry=pair.geometry)


def pair_crossing(kit, l_um, fingers, least=0):
    """The least legal distance of the crossovers from the axis, in nm, at least LEAST.

    The tracks run twice as far out as the crossings, so that each net holds the near and the
    far track for the same length, and must still reach the trunks and the outer drains.
    """
    pitch = kit.nm(l_um) + kit.SD_INNER
    units = fingers // 2
    outer_drain = (2 * units - 1) * pitch
    crossing = max(least, kit.TRUNK_OFFSET + kit.WIRE_END, (outer_drain + kit.WIRE_END + 1) // 2)
    crossing = -(-crossing // kit.GRID) * kit.GRID
    while not _clear(kit, l_um, fingers, crossing):
        crossing += kit.GRID
    return crossing


def _clear(kit, l_um, fingers, crossing):
    pitch = kit.nm(l_um) + kit.SD_INNER
    units = fingers // 2
    drains = [(2 * index + 1) * pitch for index in range(units)]
    return all(abs(x - crossing) >= kit.DRAIN_CLEARANCE for x in drains) and 2 * crossing >= drains[-1] + kit.WIRE_END
