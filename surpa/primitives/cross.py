"""Cross-coupled pair."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port

TRACK_PITCH = 460


def cross_coupled_pair(kit, layout, name, w_um, l_um, fingers, kind="n", crossovers=(("bottom", "a"), ("top", "b")),
                       split=False, drain_x=None, drain_reach=(0, 0)):
    """Device A left of the y axis and device B its mirror image, each gate on the other's drain.

    Each entry of CROSSOVERS contacts the gates on one side of the row ("bottom" or "top") and
    names the net ("a" or "b") that runs on the far track there and so passes under the other.
    Two crossovers with opposite nets under make a double crossover, where both cross nets use
    the same layers. With SPLIT the two sources are separate nets (sa, sb), else one (s).
    DRAIN_X sets the innermost drain's distance from the axis in nm, so that two pairs stacked
    in one latch line up. DRAIN_REACH extends the innermost drain straps to these y (nm).
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{name}: a cross-coupled pair needs an even finger count, got {fingers}")
    sides = [side for side, _ in crossovers]
    if len(set(sides)) != len(sides) or not set(sides) <= {"top", "bottom"}:
        raise ValueError(f"{name}: crossovers must name distinct sides out of top and bottom, got {sides}")
    rule = kit.rule
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    height = kit.nm(w_um)
    pitch = kit.nm(l_um) + kit.SD_INNER
    units = fingers // 2
    inner = max(pitch + 285, 650) if drain_x is None else drain_x
    if inner < max(pitch + 285, 650):
        raise ValueError(f"{name}: drain_x {inner} nm leaves too little room between the devices")
    stack = 250
    end = kit.SD_END - rule("licon.11") - kit.CONTACT // 2

    # drain columns of A (left) and B (right), innermost first
    drains = {"a": [-(inner + 2 * index * pitch) for index in range(units)],
              "b": [inner + 2 * index * pitch for index in range(units)]}
    tracks = {}
    reach = {"a": list(drain_reach), "b": list(drain_reach)}
    for side, under in crossovers:
        bar = height + kit.GATE_GAP + kit.BAR // 2 if side == "top" else -kit.GATE_GAP - kit.BAR // 2
        sign = 1 if side == "top" else -1
        near = bar + sign * 500
        far = near + sign * TRACK_PITCH
        tracks[side] = (bar, near, far, under)
        for net in "ab":
            y = far if net == under else near
            reach[net] = [min(reach[net][0], y - 160), max(reach[net][1], y + 160)]

    # rows: A from its outer source to its inner source, B the mirror image
    rows = {}
    for net, x0 in (("a", -(inner + (2 * units - 1) * pitch + end)), ("b", inner - pitch - end)):
        straps = [None] * (fingers + 1)
        for index in range(1, fingers + 1, 2):
            straps[index] = tuple(reach[net])
        rows[net] = kit.mos_row(draw, kind, w_um, l_um, fingers, x0, 0, straps)
        assert sorted(rows[net].columns[1::2]) == sorted(drains[net])

    # one implant over both devices, whose gap is under the implant spacing
    enclosure = rule("nsd.5a")
    draw.rect("nsdm" if kind == "n" else "psdm", rows["a"].x0 - enclosure, -enclosure, rows["b"].x1 + enclosure, height + enclosure)

    # gates contacted on each crossover side and led to a stack by the axis
    for side, (bar, near, far, under) in tracks.items():
        for net, sign in (("a", -1), ("b", 1)):
            row = rows[net]
            x = drains[net][0]
            kit.gate_bar(draw, row, 0, fingers - 1, side, contacts=[x])
            post = sign * stack
            draw.rect("li", min(x, post) - 85, bar - kit.CONTACT // 2, max(x, post) + 85, bar + kit.CONTACT // 2)
            draw.mcon(post, bar)

            # the gate of A belongs to net b and the other way round
            gate_net = "b" if net == "a" else "a"
            y = far if gate_net == under else near
            draw.rect("met1", post - kit.STRAP // 2, min(bar, y), post + kit.STRAP // 2, max(bar, y))
            draw.via1(post, y)

        # tracks: each net from its outermost drain to the stack of the gate it drives
        for net, sign in (("a", -1), ("b", 1)):
            y = far if net == under else near
            outer = drains[net][-1]
            post = -sign * stack
            draw.rect("met2", min(outer, post) - 185, y - kit.TRACK // 2, max(outer, post) + 185, y + kit.TRACK // 2)
            for x in drains[net]:
                draw.via1(x, y)

    # sources: via1 on each source strap and a Metal2 bar over them
    middle = height // 2
    bars = {}
    for net in "ab":
        sources = rows[net].columns[0::2]
        for x in sources:
            draw.via1(x, middle, horizontal=False)
        bars[net] = kdb.Box(min(sources) - 185, middle - 150, max(sources) + 185, middle + 150)
    if split:
        for net in "ab":
            draw.rect("met2", bars[net].left, bars[net].bottom, bars[net].right, bars[net].top)
    else:
        joined = bars["a"] + bars["b"]
        draw.rect("met2", joined.left, joined.bottom, joined.right, joined.top)

    spice = templates.render("cross_coupled_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers, split=split,
                             model=kit.NFET if kind == "n" else kit.PFET)
    ports = {
        "da": Port("da", "met1", kdb.Box(drains["a"][0] - 130, reach["a"][0], drains["a"][0] + 130, reach["a"][1])),
        "db": Port("db", "met1", kdb.Box(drains["b"][0] - 130, reach["b"][0], drains["b"][0] + 130, reach["b"][1])),
    }
    if split:
        ports["sa"] = Port("sa", "met2", bars["a"])
        ports["sb"] = Port("sb", "met2", bars["b"])
    else:
        ports["s"] = Port("s", "met2", bars["a"] + bars["b"])
    component = Component(name, cell, spice, ports)
    component.geometry = {"rows": rows, "tracks": tracks, "drains": drains, "middle": middle, "inner": inner}
    return component
