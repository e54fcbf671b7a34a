"""Interdigitated pair with dummies."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port

TRACK_PITCH = 460
BRIDGE_OFFSET = 400


def interdigitated_pair(kit, layout, name, w_um, l_um, fingers, dummies=1, kind="n"):
    """A single row ABAB... of two-finger units with DUMMIES tied-off gates at each end.

    The row is centred on x = 0, so a mirror about the y axis maps every A unit onto a B
    unit. Gates are contacted below the row on two tracks (ga near, gb far). Drains run up
    to two tracks that swap between near and far at two crossovers a quarter of the row
    from each end, one bridged by each net on Metal3, so both drain nets see the same
    wiring. Sources are joined by a Metal2 bar across the middle of the row.
    """
    if fingers < 4 or fingers % 4:
        raise ValueError(f"{name}: the pair's crossovers need fingers in multiples of 4, got {fingers}")
    if dummies < 1:
        raise ValueError(f"{name}: the pair needs at least one dummy at each end")
    rule = kit.rule
    units = fingers // 2
    gate_count = 2 * dummies + 2 * fingers
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    width = kit.row_width(l_um, gate_count)
    height = kit.nm(w_um)
    pitch = kit.nm(l_um) + kit.SD_INNER
    unit = 2 * pitch

    # drain tracks above the row, gate tracks below it
    near, far = height + 400, height + 400 + TRACK_PITCH
    gate_near = -kit.GATE_GAP - kit.BAR // 2 - 465
    gate_far = gate_near - TRACK_PITCH
    crossing = units * unit // 2
    bridge_reach = crossing + BRIDGE_OFFSET + 165
    trunk = bridge_reach + kit.rule("m3.2") + 165
    extent = max(units * unit, trunk + 185)

    # each unit's drain reaches the track its net holds over that unit
    straps = [None] * (gate_count + 1)
    x0 = -width // 2
    columns = [x0 + kit.SD_END - rule("licon.11") - kit.CONTACT // 2 + index * pitch for index in range(gate_count + 1)]
    drains = []
    for index in range(2 * units):
        column = dummies + 2 * index + 1
        x = columns[column]
        net = "a" if index % 2 == 0 else "b"
        outer = abs(x) > crossing
        track = near if (net == "a") == outer else far
        straps[column] = (0, track + 160)
        drains.append((x, net, track))
    row = kit.mos_row(draw, kind, w_um, l_um, gate_count, x0, 0, straps)
    assert row.columns == columns

    # drain tracks: net a near outside the crossings and far between them, net b the other way;
    # each bridging piece stops at its via2 pad, each straight piece runs into its jog
    pad, jog = 185, 70
    reach = crossing - BRIDGE_OFFSET + pad
    for y, left, right in ((near, -extent, -crossing - BRIDGE_OFFSET + pad), (near, -crossing - jog, reach),
                           (near, crossing - jog, extent), (far, -extent, -crossing + jog),
                           (far, -reach, crossing + jog), (far, crossing + BRIDGE_OFFSET - pad, extent)):
        draw.rect("met2", left, y - kit.TRACK // 2, right, y + kit.TRACK // 2)
    for x, net, track in drains:
        draw.via1(x, track, horizontal=False)

    # crossovers: the net that jumps lands on Metal3 from its near piece to its far piece
    _crossovers(kit, draw, crossing, near, far)

    # trunk landings: a lands on its near track on the left, b on its far track on the right
    for x, y_via in ((-trunk, near), (trunk, far)):
        draw.via2(x, y_via)
        draw.rect("met3", x - kit.M3_TRACK // 2, near - 165, x + kit.M3_TRACK // 2, far + 165)

    # sources: via1 on every source strap and a Metal2 bar across the row
    sources = [x for index, x in enumerate(columns) if straps[index] is None]
    middle = height // 2
    for x in sources:
        draw.via1(x, middle, horizontal=False)
    draw.rect("met2", sources[0] - 185, middle - 150, sources[-1] + 185, middle + 150)

    # unit gates: one bar under each unit, contacted under its drain, down to its gate track
    for index in range(2 * units):
        first = dummies + 2 * index
        x = row.columns[first + 1]
        y_bar = kit.gate_bar(draw, row, first, first + 1, "bottom", contacts=[x], metal=[x])
        track = gate_near if index % 2 == 0 else gate_far
        draw.rect("met1", x - kit.STRAP // 2, track, x + kit.STRAP // 2, y_bar)
        draw.via1(x, track, horizontal=False)
    for y in (gate_near, gate_far):
        draw.rect("met2", x0, y - kit.TRACK // 2, -x0, y + kit.TRACK // 2)

    # dummies: gates contacted above the row, led out on li to both ends
    leads = []
    for first in (0, gate_count - dummies):
        gates = list(range(first, first + dummies))
        x = row.gates[gates[0]] if first == 0 else row.gates[gates[-1]]
        y_bar = kit.gate_bar(draw, row, gates[0], gates[-1], "top", contacts=[x])
        end = x0 - 300 if first == 0 else -x0 + 300
        leads.append(draw.rect("li", min(x, end), y_bar - kit.CONTACT // 2, max(x, end), y_bar + kit.CONTACT // 2))

    spice = templates.render("interdigitated_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers,
                             dummies=dummies, model=kit.NFET if kind == "n" else kit.PFET)
    half_track = kit.TRACK // 2
    ports = {
        "da": Port("da", "met3", kdb.Box(-trunk - 150, far, -trunk + 150, far + 165)),
        "db": Port("db", "met3", kdb.Box(trunk - 150, far, trunk + 150, far + 165)),
        "ga": Port("ga", "met2", kdb.Box(x0, gate_near - half_track, -x0, gate_near + half_track)),
        "gb": Port("gb", "met2", kdb.Box(x0, gate_far - half_track, -x0, gate_far + half_track)),
        "s": Port("s", "met2", kdb.Box(sources[0] - 185, middle - 150, sources[-1] + 185, middle + 150)),
        "b": [Port("b", "li", box) for box in leads],
    }
    component = Component(name, cell, spice, ports)
    component.geometry = {"row": row, "trunk": trunk, "near": near, "far": far, "gate_near": gate_near,
                          "gate_far": gate_far, "middle": middle, "extent": extent}
    return component


def _crossovers(kit, draw, crossing, near, far):
    """Two crossovers: on the left net a bridges on Metal3, on the right net b does.

    The net that stays on Metal2 steps between its tracks with a vertical jog at the crossing.
    The bridging net is near on the outer side at the left crossing and near on the inner side
    at the right one.
    """
    jog = 70
    for side in (-1, 1):
        x = side * crossing
        draw.rect("met2", x - jog, near - kit.TRACK // 2, x + jog, far + kit.TRACK // 2)
        left, right = x - BRIDGE_OFFSET, x + BRIDGE_OFFSET
        draw.via2(left, near)
        draw.via2(right, far)
        draw.rect("met3", left - 165, near - 165, right + 165, far + 165)
