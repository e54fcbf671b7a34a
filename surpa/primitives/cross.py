"""Cross-coupled pair."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port
from surpa.primitives.routing import double_crossover, track_of


def cross_coupled_pair(kit, layout, name, w_um, l_um, fingers, kind="n", side="bottom", split=False, drain_x=None,
                       crossing=None, shield=False):
    """Device A left of the y axis and device B its mirror image, each gate on the other's drain.

    The gates are contacted on one SIDE of the row ("bottom" or "top"), where the two cross
    nets run on a near and a far track. The tracks swap at two crossovers placed as mirror
    images about the axis, and each net bridges one of them on Metal3 (a double crossover),
    so both cross nets see the same wiring. With SPLIT the two sources are separate nets
    (sa, sb), else one (s). DRAIN_X sets the innermost drain's distance from the axis in nm,
    so that two pairs stacked in one latch line up. CROSSING, in nm, moves the crossovers out
    to line them up with another pair's; the tracks then run out to twice that distance.
    SHIELD draws Metal2 strips on both sides of the tracks, for the caller to tie to a supply,
    so that nothing around sees the tracks' two nets in their two roles.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{name}: a cross-coupled pair needs an even finger count, got {fingers}")
    if side not in ("top", "bottom"):
        raise ValueError(f"{name}: side must be top or bottom, got {side}")
    rule = kit.rule
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    height = kit.nm(w_um)
    pitch = kit.nm(l_um) + kit.SD_INNER
    units = fingers // 2
    least = least_drain_x(kit, l_um, fingers)
    inner = least if drain_x is None else drain_x
    if inner < least:
        raise ValueError(f"{name}: drain_x {inner} nm is under the {least} nm the crossovers need")
    if crossing is None:
        crossing, extent = crossover_span(kit, l_um, fingers, inner)
    else:
        extent = 2 * crossing
        if inner < crossing + kit.BRIDGE_OFFSET or extent < inner + 2 * (units - 1) * pitch + kit.WIRE_END:
            raise ValueError(f"{name}: crossovers at {crossing} nm don't fit drains from {inner} nm")
    end = kit.END_COLUMN

    # drain columns of A (left) and B (right), innermost first
    drains = {"a": [-(inner + 2 * index * pitch) for index in range(units)],
              "b": [inner + 2 * index * pitch for index in range(units)]}
    sign = 1 if side == "top" else -1
    bar = height + kit.GATE_GAP + kit.BAR // 2 if side == "top" else -kit.GATE_GAP - kit.BAR // 2
    near = bar + sign * (kit.CROSS_SHIELD_OFFSET + kit.SHIELD_GAP)
    far = near + sign * kit.TRACK_PITCH

    def track(net, x):
        return track_of(net, x, crossing, near, far)

    # rows: A from its outer source to its inner source, B the mirror image
    rows = {}
    for net, x0 in (("a", -(inner + (2 * units - 1) * pitch + end)), ("b", inner - pitch - end)):
        straps = [None] * (fingers + 1)
        for index, x in zip(range(1, fingers + 1, 2), sorted(drains[net])):
            y = track(net, x)
            # every strap and stack runs to the far track, so that both nets carry equal metal
            straps[index] = (min(0, far - kit.VIA1_PAD_HALF), max(height, far + kit.VIA1_PAD_HALF))
        rows[net] = kit.mos_row(draw, kind, w_um, l_um, fingers, x0, 0, straps)
        assert sorted(rows[net].columns[1::2]) == sorted(drains[net])
        for x in drains[net]:
            draw.via1(x, track(net, x), horizontal=False)

    # one implant over both devices, whose gap is under the implant spacing
    enclosure = rule("nsd.5a")
    draw.rect("nsdm" if kind == "n" else "psdm", rows["a"].x0 - enclosure, -enclosure, rows["b"].x1 + enclosure, height + enclosure)

    # gates: contacted under the innermost drain, led on li to a stack near the axis. On long
    # gates the inner source straps come over the stacks, and where they overhang the diffusion
    # the stacks' mcons move out on li to keep their pads m1.2 clear of the straps
    y_mcon = bar
    clear = rule("m1.2") + kit.MCON_PAD_LENGTH // 2
    strap_bottom, strap_top = rows["b"].strap
    for x in rows["b"].columns[0::2]:
        if abs(x - kit.GATE_STACK_OFFSET) - kit.STRAP < rule("m1.2"):
            y_mcon = max(y_mcon, strap_top + clear) if side == "top" else min(y_mcon, strap_bottom - clear)
    for net, direction in (("a", -1), ("b", 1)):
        x = drains[net][0]
        kit.gate_bar(draw, rows[net], 0, fingers - 1, side, contacts=[x])
        post = direction * kit.GATE_STACK_OFFSET
        lead = kit.CONTACT // 2
        draw.rect("li", min(x, post) - lead, bar - lead, max(x, post) + lead, bar + lead)
        if y_mcon != bar:
            half = rule("ct.1") // 2
            draw.rect("li", post - lead, min(bar, y_mcon - half), post + lead, max(bar, y_mcon + half))
        draw.mcon(post, y_mcon)
        gate_net = "b" if net == "a" else "a"
        y = track(gate_net, post)
        draw.rect("met1", post - kit.STRAP // 2, min(y_mcon, far - kit.VIA1_PAD_HALF), post + kit.STRAP // 2,
                  max(y_mcon, far + kit.VIA1_PAD_HALF))
        draw.via1(post, y, horizontal=False)

    # tracks and the two crossovers
    double_crossover(kit, draw, crossing, extent, near, far)
    screens = []
    if shield:
        half = kit.SHIELD_WIDTH // 2
        for y in (bar + sign * kit.CROSS_SHIELD_OFFSET, far + sign * kit.SHIELD_GAP):
            screens.append(draw.rect("met2", -extent, y - half, extent, y + half))

    # sources: via1 on each source strap and a Metal2 bar over them
    middle = height // 2
    bars = {}
    for net in "ab":
        sources = rows[net].columns[0::2]
        for x in sources:
            draw.via1(x, middle, horizontal=False)
        bars[net] = kdb.Box(min(sources) - kit.WIRE_END, middle - kit.M2_BAR // 2, max(sources) + kit.WIRE_END,
                            middle + kit.M2_BAR // 2)
    if split:
        for net in "ab":
            draw.rect("met2", bars[net].left, bars[net].bottom, bars[net].right, bars[net].top)
    else:
        joined = bars["a"] + bars["b"]
        draw.rect("met2", joined.left, joined.bottom, joined.right, joined.top)

    spice = templates.render(kit, "cross_coupled_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers, split=split,
                             model=kit.NFET if kind == "n" else kit.PFET)
    ports = {
        "da": Port("da", "met1", kdb.Box(drains["a"][0] - kit.STRAP // 2, 0, drains["a"][0] + kit.STRAP // 2, height)),
        "db": Port("db", "met1", kdb.Box(drains["b"][0] - kit.STRAP // 2, 0, drains["b"][0] + kit.STRAP // 2, height)),
    }
    if split:
        ports["sa"] = Port("sa", "met2", bars["a"])
        ports["sb"] = Port("sb", "met2", bars["b"])
    else:
        ports["s"] = Port("s", "met2", bars["a"] + bars["b"])
    if screens:
        ports["shield"] = [Port("shield", "met2", box) for box in screens]
    geometry = {"rows": rows, "near": near, "far": far, "drains": drains, "middle": middle, "inner": inner,
                "crossing": crossing, "extent": extent}
    return Component(name, cell, spice, ports, geometry=geometry)


def reference(kit, layout, name, w_um, l_um, fingers):
    """An nMOS pair in a p+ ring, which is the body port b, as signed off on its own."""
    top = layout.create_cell(name)
    draw = kit.Drawing(top)
    pair = cross_coupled_pair(kit, layout, f"{name}_devices", w_um, l_um, fingers, "n")
    top.insert(kdb.CellInstArray(pair.cell.cell_index(), kdb.Trans()))
    inner = pair.cell.bbox().enlarged(kit.RING_MARGIN, kit.RING_MARGIN)
    ring = kit.ring(draw, inner, "p")
    ports = {key: pair.ports[key] for key in ("da", "db", "s")}
    ports["b"] = Port("b", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH))
    for key, port in ports.items():
        draw.pin(port.layer, key, port.box)
    spice = templates.render(kit, "cross_coupled_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers, split=False,
                             model=kit.NFET)
    return Component(name, top, spice, ports, geometry=pair.geometry)


def crossover_span(kit, l_um, fingers, inner):
    """The crossings' distance from the axis and the tracks' half length, in nm.

    The crossings sit half way out along the tracks, so that each net holds the near and the
    far track for the same length.
    """
    pitch = kit.nm(l_um) + kit.SD_INNER
    units = fingers // 2
    outer = inner + 2 * (units - 1) * pitch
    crossing = max(kit.CLEAR_OF_AXIS, _grid((outer + kit.WIRE_END) // 2))
    return crossing, max(2 * crossing, outer + kit.WIRE_END)


def least_drain_x(kit, l_um, fingers):
    """The least distance from the axis of the innermost drain, in nm."""
    pitch = kit.nm(l_um) + kit.SD_INNER
    units = fingers // 2
    crossing = max(kit.CLEAR_OF_AXIS, _grid(kit.BRIDGE_OFFSET + kit.WIRE_END + 2 * (units - 1) * pitch))
    # the two rows keep the diffusion spacing across the axis
    return max(crossing + kit.BRIDGE_OFFSET, pitch + kit.END_COLUMN + kit.rule("difftap.3") // 2)


def _grid(value):
    return -(-value // 10) * 10
