"""Transmission gate."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port


def transmission_gate(kit, layout, name, wn_um, wp_um, l_um, fingers=1):
    """An nMOS in a p+ ring and a pMOS beside it in an n-well with an n+ tap strip, both from a to b.

    Both rows stand on y = 0 and have FINGERS gates each, WN_UM and WP_UM wide. Odd columns
    are drains on net a, even columns sources on net b. Every column's strap runs up to its
    Metal2 track above the rows (a near, b far), and both tracks cross the ring to join the
    two devices. The gates of each row are joined by a poly bar below it and contacted on
    Metal1 (en on the nMOS, enb on the pMOS). The ring is vss and the strip vdd.
    """
    if fingers < 1:
        raise ValueError(f"{name}: a transmission gate needs at least one finger, got {fingers}")
    for key, value in (("wn_um", wn_um), ("wp_um", wp_um)):
        if kit.nm(value) < kit.rule("difftap.2"):
            raise ValueError(f"{name}: {key} = {value} um is under the kit's least width of {kit.RULES['difftap.2']} um")
    rule = kit.rule
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)

    # tracks above the taller row
    near = max(kit.nm(wn_um), kit.nm(wp_um)) + kit.TRACK // 2
    far = near + kit.TRACK_PITCH
    high = far + kit.VIA1_PAD_HALF
    straps = [(0, high) if index % 2 == 0 else (0, near + kit.VIA1_PAD_HALF) for index in range(fingers + 1)]

    # nMOS, and the pMOS just past the nMOS's ring with the n-well edge between them
    nmos = kit.mos_row(draw, "n", wn_um, l_um, fingers, 0, 0, straps)
    well = max(rule("difftap.8"), rule("difftap.10"))
    ring_right = nmos.x1 + kit.RING_MARGIN + kit.TAP_WIDTH
    x0 = ring_right + rule("difftap.11") + well
    pmos = kit.mos_row(draw, "p", wp_um, l_um, fingers, x0, 0, straps)

    # gate pads below the poly bars, clear of the straps' lower ends
    bar = -kit.GATE_GAP - kit.BAR // 2
    pad = min(bar, min(nmos.strap[0], pmos.strap[0]) - rule("m1.2") - kit.MCON_PAD_LENGTH // 2)
    low = pad - kit.MCON_PAD_LENGTH // 2

    # p+ ring around the nMOS
    inner = kdb.Box(nmos.x0, low, nmos.x1, high).enlarged(kit.RING_MARGIN, kit.RING_MARGIN)
    ring = kit.ring(draw, inner, "p")
    assert ring.right == ring_right

    # join the ring's and the pMOS's p+ implants, which would otherwise sit closer than their spacing
    enclosure = rule("nsd.5a")
    draw.rect("psdm", ring.right, -enclosure, x0, pmos.y1 + enclosure)

    # n+ tap strip beside the pMOS, in one n-well with it
    left = pmos.x1 + kit.RING_MARGIN
    strip = kit.tap_strip(draw, kdb.Box(left, low, left + kit.TAP_WIDTH, high))
    draw.rect("nwell", x0 - well, low - well, strip.right + well, high + well)

    # drains to the near track, sources to the far one
    for row in (nmos, pmos):
        for index, x in enumerate(row.columns):
            draw.via1(x, far if index % 2 == 0 else near, horizontal=False)
    tracks = {}
    for net, y in (("a", near), ("b", far)):
        tracks[net] = draw.rect("met2", nmos.columns[0] - kit.WIRE_END, y - kit.TRACK // 2,
                                pmos.columns[-1] + kit.WIRE_END, y + kit.TRACK // 2)

    # gates: contacted on every other finger, each contact led down on li to its Metal1 pad, the pads joined
    pads = {}
    half = kit.CONTACT // 2
    for net, row in (("en", nmos), ("enb", pmos)):
        contacts = row.gates[::2]
        kit.gate_bar(draw, row, 0, fingers - 1, "bottom", contacts=contacts)
        for x in contacts:
            draw.rect("li", x - half, pad - half, x + half, bar)
            draw.mcon(x, pad)
        pads[net] = draw.rect("met1", contacts[0] - kit.STRAP // 2, low, contacts[-1] + kit.STRAP // 2,
                              pad + kit.MCON_PAD_LENGTH // 2)

    spice = templates.render(kit, "transmission_gate", name=name, wn_um=wn_um, wp_um=wp_um, l_um=l_um, fingers=fingers,
                             nfet=kit.NFET, pfet=kit.PFET)
    ports = {
        "a": Port("a", "met2", tracks["a"]),
        "b": Port("b", "met2", tracks["b"]),
        "en": Port("en", "met1", pads["en"]),
        "enb": Port("enb", "met1", pads["enb"]),
        "vdd": Port("vdd", "met1", strip),
        "vss": Port("vss", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH)),
    }
    geometry = {"nmos": nmos, "pmos": pmos, "ring": ring, "strip": strip, "near": near, "far": far}
    return Component(name, cell, spice, ports, geometry=geometry)


def reference(kit, layout, name, wn_um, wp_um, l_um, fingers=1):
    """The gate with its ring and tap strip, every port labelled, as signed off on its own."""
    gate = transmission_gate(kit, layout, name, wn_um, wp_um, l_um, fingers)
    draw = kit.Drawing(gate.cell)
    for key, port in gate.ports.items():
        draw.pin(port.layer, key, port.box)
    return gate

