"""Current mirror."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port


def unit_order(diode_units, output_units):
    """The row's two-finger units from left to right, "a" for the diode side and "b" for the output side.

    The order is a palindrome, so both sides have their centroid on the row's centre, and the
    diode units are spread evenly over each half. A palindrome can hold at most one side with
    an odd unit count, in the middle.
    """
    if diode_units < 1 or output_units < 1:
        raise ValueError(f"both sides need at least one unit, got {diode_units} and {output_units}")
    if diode_units % 2 and output_units % 2:
        raise ValueError(f"{diode_units} diode and {output_units} output units can't share a centroid in one row, "
                         f"because both counts are odd")
    half = (diode_units + output_units) // 2
    diode_half = diode_units // 2

    # spread the diode units of one half evenly, rounding each step to the nearest unit
    left = []
    for index in range(half):
        before = (2 * index * diode_half + half) // (2 * half)
        after = (2 * (index + 1) * diode_half + half) // (2 * half)
        left.append("a" if after > before else "b")
    middle = []
    if diode_units % 2:
        middle = ["a"]
    elif output_units % 2:
        middle = ["b"]
    return left + middle + left[::-1]


def current_mirror(kit, layout, name, w_um, l_um, ratio, fingers, dummies=1, kind="n"):
    """Diode side A of FINGERS fingers and output side B of RATIO times as many, in one row.

    Each side is made of two-finger units (source, drain, source), and the units run in a
    palindromic order (unit_order), so that both sides share a centroid in x and y. One row
    is used rather than two because the palindrome already puts both centroids on one point,
    while a second row would bring a gradient across the rows and unlike surroundings above
    and below each row, which both sides would then have to share out. The price is that a
    1:1 mirror needs at least 4 fingers a side. DUMMIES tied-off
    gates end the row on each side, their gates led out below the row on li for the caller to
    tie to the body. All active gates share one poly bar above the row, contacted over the
    inner source columns. The diode net din (A's drains and the gates) runs on a near Metal2
    track above the bar and the output net dout (B's drains) on a far one; sources are joined
    by a Metal2 bar across the middle of the row.
    """
    if ratio != int(ratio) or ratio < 1:
        raise ValueError(f"{name}: the mirror draws whole ratios of at least 1, got {ratio}")
    ratio = int(ratio)
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{name}: the mirror interleaves two-finger units, so it needs an even finger count, "
                         f"got {fingers}")
    if dummies < 1:
        raise ValueError(f"{name}: the mirror needs at least one dummy at each end, got {dummies}")
    try:
        order = unit_order(fingers // 2, ratio * fingers // 2)
    except ValueError as error:
        raise ValueError(f"{name}: {error}; use a finger count that is a multiple of 4") from None
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    gate_count = 2 * dummies + 2 * len(order)
    width = kit.row_width(l_um, gate_count)
    height = kit.nm(w_um)
    pitch = kit.nm(l_um) + kit.SD_INNER
    x0 = -width // 2
    columns = [x0 + kit.END_COLUMN + index * pitch for index in range(gate_count + 1)]
    drains = [(columns[dummies + 2 * index + 1], side) for index, side in enumerate(order)]
    inner_sources = [columns[dummies + 2 * index] for index in range(1, len(order))]

    # row; its drain straps are lengthened once the tracks are placed
    row = kit.mos_row(draw, kind, w_um, l_um, gate_count, x0, 0)
    assert row.columns == columns

    # active gates: one bar, contacted over the inner sources; their mcons are lifted clear of the
    # source straps, which some widths bring within the Metal1 spacing of the bar's contacts
    y_bar = kit.gate_bar(draw, row, dummies, gate_count - dummies - 1, "top", contacts=inner_sources)
    y_gate = max(y_bar, row.strap[1] + kit.rule("m1.2") + kit.MCON_PAD_LENGTH // 2)
    near = y_gate + kit.GATE_TRACK_OFFSET
    far = near + kit.TRACK_PITCH

    # every drain strap runs up to the far track, so that both sides carry equal metal
    for x, side in drains:
        draw.rect("met1", x - kit.STRAP // 2, row.strap[0], x + kit.STRAP // 2, far + kit.VIA1_PAD_HALF)

    # gate contacts led up on li to an mcon and a Metal1 strap to din
    half_contact = kit.CONTACT // 2
    for x in inner_sources:
        draw.rect("li", x - half_contact, y_bar - half_contact, x + half_contact, y_gate + half_contact)
        draw.mcon(x, y_gate)
        draw.rect("met1", x - kit.STRAP // 2, y_gate, x + kit.STRAP // 2, near)
        draw.via1(x, near, horizontal=False)

    # drain tracks: din near, dout far
    for x, side in drains:
        draw.via1(x, near if side == "a" else far, horizontal=False)
    left, right = drains[0][0] - kit.WIRE_END, drains[-1][0] + kit.WIRE_END
    tracks = {y: draw.rect("met2", left, y - kit.TRACK // 2, right, y + kit.TRACK // 2) for y in (near, far)}

    # sources: via1 on every source strap and a Metal2 bar across the row
    drain_columns = {x for x, side in drains}
    sources = [x for x in columns if x not in drain_columns]
    middle = height // 2
    for x in sources:
        draw.via1(x, middle, horizontal=False)
    source_bar = draw.rect("met2", sources[0] - kit.WIRE_END, middle - kit.M2_BAR // 2, sources[-1] + kit.WIRE_END,
                           middle + kit.M2_BAR // 2)

    # dummies: gates contacted below the row just past its ends and led out on li
    leads = []
    for first, direction in ((0, -1), (gate_count - dummies, 1)):
        edge = x0 if direction < 0 else -x0
        x = edge + direction * kit.DUMMY_CONTACT_OFFSET
        end = edge + direction * kit.DUMMY_LEAD_END
        y_dummy = kit.gate_bar(draw, row, first, first + dummies - 1, "bottom", contacts=[x])
        leads.append(draw.rect("li", min(x, end), y_dummy - half_contact, max(x, end), y_dummy + half_contact))

    spice = render(kit, name, w_um, l_um, ratio, fingers, dummies, kind)
    port = kit.PORT_LENGTH
    near_track, far_track = tracks[near], tracks[far]
    ports = {
        "din": Port("din", "met2", kdb.Box(near_track.left, near_track.bottom, near_track.left + port, near_track.top)),
        "dout": Port("dout", "met2", kdb.Box(far_track.right - port, far_track.bottom, far_track.right, far_track.top)),
        "s": Port("s", "met2", source_bar),
        "b": [Port("b", "li", box) for box in leads],
    }
    geometry = {
        "row": row,
        "order": order,
        "diode_gates": [x for x, side in drains if side == "a" for x in (x - pitch // 2, x + pitch // 2)],
        "output_gates": [x for x, side in drains if side == "b" for x in (x - pitch // 2, x + pitch // 2)],
        "dummy_gates": row.gates[:dummies] + row.gates[gate_count - dummies:],
        "near": near,
        "far": far,
    }
    return Component(name, cell, spice, ports, geometry=geometry)


def render(kit, name, w_um, l_um, ratio, fingers, dummies, kind="n"):
    """The mirror's subcircuit, one instance a finger."""
    return templates.render(kit, "current_mirror", name=name, w_um=w_um, l_um=l_um, ratio=int(ratio), fingers=fingers,
                            dummies=dummies, model=kit.NFET if kind == "n" else kit.PFET)


def reference(kit, layout, name, w_um, l_um, ratio, fingers, dummies=1):
    """An nMOS mirror in its own p+ ring, which is the body port b, as signed off on its own."""
    top = layout.create_cell(name)
    draw = kit.Drawing(top)
    mirror = current_mirror(kit, layout, f"{name}_devices", w_um, l_um, ratio, fingers, dummies, "n")
    top.insert(kdb.CellInstArray(mirror.cell.cell_index(), kdb.Trans()))

    # ring, with the dummy gates tied to it
    inner = mirror.cell.bbox().enlarged(kit.RING_MARGIN, kit.RING_MARGIN)
    ring = kit.ring(draw, inner, "p")
    for port in mirror.ports["b"]:
        box = port.box
        if box.left < 0:
            draw.rect("li", inner.left - kit.RING_OVERLAP, box.bottom, box.right, box.top)
        else:
            draw.rect("li", box.left, box.bottom, inner.right + kit.RING_OVERLAP, box.top)

    ports = {key: mirror.ports[key] for key in ("din", "dout", "s")}
    ports["b"] = Port("b", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH))
    for key, port in ports.items():
        draw.pin(port.layer, key, port.box)
    spice = render(kit, name, w_um, l_um, ratio, fingers, dummies, "n")
    return Component(name, top, spice, ports, geometry=mirror.geometry)
