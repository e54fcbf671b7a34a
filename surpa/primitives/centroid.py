"""Common-centroid pair with dummies."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port

# unit order along the lower row; the upper row is its complement
ORDER = "abba"


def common_centroid_pair(kit, layout, name, w_um, l_um, fingers, dummies=1, kind="n"):
    """Two rows of two-finger units (source, shared drain, source), ABBA... over BAAB....

    Each row holds FINGERS / 4 units of each device in the order ABBA ABBA..., cut to the
    row's length, and the upper row is its complement, so with 4 fingers a device the rows
    read AB over BA unit by unit. The upper row sits one gate pitch to the right, which puts
    every drain of one row over a source of the other. The shift is the same for both
    devices, so A and B keep one centroid. DUMMIES tied-off gates end each row, with source
    diffusion on both sides.

    Equal wiring holds as follows. The drains run on Metal1 into the gap between the rows,
    to a Metal2 track of da nearer the lower row and one of db nearer the upper row, and
    each strap runs on to the farther track, so every drain strap of a row carries
    the same metal and passes under the other drain track once. Gates are contacted outside
    the rows under each unit's drain, on a near and a far track (ga near and gb far below
    the lower row, gb near and ga far above the upper row), and every gate strap again runs
    to the far track. Each gate net joins its two tracks with a Metal2 link at one side (ga
    left, gb right), and the other net's tracks stop short of it. The drain tracks of da and
    db, and the tracks and link of ga and gb, are images of each other under a half turn
    about the centre, and each row holds as many A units as B units. Both drain nets and
    both gate nets therefore carry the same Metal1 and Metal2 and cross the same wires.
    Sources are joined by a Metal2 bar over each row and Metal2 links at both ends, clear of
    the gap.

    Note that where FINGERS is no multiple of 8 the half turn maps A onto A, and A's drain
    straps are the outer ones in the gap, so da gets a little more fringe capacitance than
    db (65 aF on about 1.7 fF at 4 fingers in Magic's extraction). With multiples of 8 the half
    turn maps A onto B and the two nets extract alike.
    """
    if fingers < 4 or fingers % 4:
        raise ValueError(f"{name}: a common-centroid pair needs fingers in multiples of 4, got {fingers}")
    if dummies < 1:
        raise ValueError(f"{name}: the pair needs at least one dummy at each end of each row")
    units = fingers // 2
    gate_count = 2 * dummies + 2 * units
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)
    width = kit.row_width(l_um, gate_count)
    height = kit.nm(w_um)
    pitch = kit.nm(l_um) + kit.SD_INNER
    half_track, pad = kit.TRACK // 2, kit.VIA1_PAD_HALF

    # strap overhang past the diffusion, from a probe row in a scratch layout
    scratch = kdb.Layout()
    probe = kit.mos_row(kit.Drawing(scratch.create_cell("probe")), kind, w_um, l_um, 1, 0, 0)
    overhang = max(probe.strap[1] - height, -probe.strap[0])

    # drain tracks about y = 0, rows placed so that each strap clears the other row's track
    low, high = -(kit.TRACK_PITCH // 2), kit.TRACK_PITCH // 2
    gap = high + pad + kit.rule("m1.2") + overhang
    x0 = -((width + pitch) // 2 // kit.GRID * kit.GRID)
    origins = {"lower": (x0, -gap - height), "upper": (x0 + pitch, gap)}

    # unit nets and drain columns
    nets = {"lower": [ORDER[index % 4] for index in range(units)]}
    nets["upper"] = ["b" if net == "a" else "a" for net in nets["lower"]]
    drain_columns = [dummies + 2 * index + 1 for index in range(units)]
    drain_track = {"a": low, "b": high}

    # rows, every drain strap running on to the far drain track
    rows = {}
    for side, (row_x0, row_y0) in origins.items():
        straps = [None] * (gate_count + 1)
        for column in drain_columns:
            straps[column] = (row_y0, high + pad) if side == "lower" else (low - pad, row_y0 + height)
        rows[side] = kit.mos_row(draw, kind, w_um, l_um, gate_count, row_x0, row_y0, straps)
    lower, upper = rows["lower"], rows["upper"]
    if kind == "p":
        well = kit.rule("difftap.8")
        draw.rect("nwell", lower.x0 - well, lower.y0 - well, upper.x1 + well, upper.y1 + well)

    # drain vias and the two drain tracks
    drains = [x for row in rows.values() for x in (row.columns[column] for column in drain_columns)]
    extent = max(abs(x) for x in drains) + kit.WIRE_END
    for side, row in rows.items():
        for column, net in zip(drain_columns, nets[side]):
            draw.via1(row.columns[column], drain_track[net], horizontal=False)
    drain_tracks = {net: draw.rect("met2", -extent, y - half_track, extent, y + half_track)
                    for net, y in drain_track.items()}

    # sources: via1 on every source strap and a Metal2 bar over each row, both bars as long
    # as the two rows together
    left, right = lower.columns[0] - kit.WIRE_END, upper.columns[-1] + kit.WIRE_END
    bars = {}
    for side, row in rows.items():
        middle = row.y0 + height // 2
        for x in (x for index, x in enumerate(row.columns) if index not in drain_columns):
            draw.via1(x, middle, horizontal=False)
        bars[side] = draw.rect("met2", left, middle - kit.M2_BAR // 2, right, middle + kit.M2_BAR // 2)

    # Metal2 links between the bars at both ends, clear of the drain tracks
    for x in (left, right - kit.M2_BAR):
        draw.rect("met2", x, bars["lower"].bottom, x + kit.M2_BAR, bars["upper"].top)

    # gate tracks outside the rows: the near track of the lower row and the far track of
    # the upper row are ga, the other two gb
    bar_offset = kit.GATE_GAP + kit.BAR // 2
    gate_near = {"lower": lower.y0 - bar_offset - kit.GATE_TRACK_OFFSET,
                 "upper": upper.y1 + bar_offset + kit.GATE_TRACK_OFFSET}
    gate_far = {"lower": gate_near["lower"] - kit.TRACK_PITCH, "upper": gate_near["upper"] + kit.TRACK_PITCH}
    gate_track = {("lower", "a"): gate_near["lower"], ("lower", "b"): gate_far["lower"],
                  ("upper", "a"): gate_far["upper"], ("upper", "b"): gate_near["upper"]}

    # unit gates: one bar a unit, contacted under its drain, the strap running to the far track;
    # on a wide row the drain strap overhangs the diffusion, so the mcon moves out on li to
    # keep its pad clear of the strap
    clear = kit.rule("m1.2") + kit.MCON_PAD_LENGTH // 2
    for side, row in rows.items():
        bar_side = "bottom" if side == "lower" else "top"
        for column, net in zip(drain_columns, nets[side]):
            x = row.columns[column]
            y_bar = kit.gate_bar(draw, row, column - 1, column, bar_side, contacts=[x])
            if side == "lower":
                y_mcon, far = min(y_bar, row.strap[0] - clear), gate_far[side] - pad
            else:
                y_mcon, far = max(y_bar, row.strap[1] + clear), gate_far[side] + pad
            if y_mcon != y_bar:
                half = kit.rule("ct.1") // 2
                draw.rect("li", x - kit.CONTACT // 2, min(y_bar, y_mcon - half), x + kit.CONTACT // 2,
                          max(y_bar, y_mcon + half))
            draw.mcon(x, y_mcon)
            draw.rect("met1", x - kit.STRAP // 2, min(far, y_mcon), x + kit.STRAP // 2, max(far, y_mcon))
            draw.via1(x, gate_track[side, net], horizontal=False)

    # gate links at the sides, clear of every other Metal2 on their side
    reach = max(extent, -min(bar.left for bar in bars.values()), max(bar.right for bar in bars.values()))
    link = reach + kit.rule("m2.2") + half_track
    link = -(-link // kit.GRID) * kit.GRID
    outer = link + half_track
    for net, x, span in (("a", -link, (-outer, extent)), ("b", link, (-extent, outer))):
        ys = [gate_track[side, net] for side in rows]
        draw.rect("met2", x - half_track, min(ys) - half_track, x + half_track, max(ys) + half_track)
        for y in ys:
            draw.rect("met2", span[0], y - half_track, span[1], y + half_track)

    # dummies: gates contacted just past the row's ends, on the units' side, led out on li
    leads = []
    for side, row in rows.items():
        bar_side = "bottom" if side == "lower" else "top"
        for first, x, end in ((0, row.x0 - kit.DUMMY_CONTACT_OFFSET, row.x0 - kit.DUMMY_LEAD_END),
                              (gate_count - dummies, row.x1 + kit.DUMMY_CONTACT_OFFSET, row.x1 + kit.DUMMY_LEAD_END)):
            y_bar = kit.gate_bar(draw, row, first, first + dummies - 1, bar_side, contacts=[x])
            leads.append(draw.rect("li", min(x, end), y_bar - kit.CONTACT // 2, max(x, end), y_bar + kit.CONTACT // 2))

    spice = templates.render(kit, "common_centroid_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers,
                             dummies=dummies, model=kit.NFET if kind == "n" else kit.PFET)
    port = kit.PORT_LENGTH
    ports = {
        "da": Port("da", "met2", kdb.Box(-extent, low - half_track, -extent + port, low + half_track)),
        "db": Port("db", "met2", kdb.Box(extent - port, high - half_track, extent, high + half_track)),
        "ga": Port("ga", "met2", kdb.Box(-outer, gate_near["lower"] - half_track, -outer + port,
                                         gate_near["lower"] + half_track)),
        "gb": Port("gb", "met2", kdb.Box(outer - port, gate_near["upper"] - half_track, outer,
                                         gate_near["upper"] + half_track)),
        "s": Port("s", "met2", bars["lower"]),
        "b": [Port("b", "li", box) for box in leads],
    }

    # gate centres of each device, for the centroid
    gates = {"a": [], "b": []}
    for side, row in rows.items():
        y = row.y0 + height // 2
        for column, net in zip(drain_columns, nets[side]):
            gates[net] += [(row.gates[column - 1], y), (row.gates[column], y)]
    geometry = {"rows": rows, "nets": nets, "gates": gates, "drain_tracks": drain_tracks, "gate_track": gate_track,
                "link": link, "extent": extent}
    return Component(name, cell, spice, ports, geometry=geometry)


def reference(kit, layout, name, w_um, l_um, fingers, dummies=1):
    """The pair in its own p+ ring, which is the body port b, as signed off on its own.

    The pair's own cell is named NAME_core_pair, so that the ring check takes it for a pair.
    """
    top = layout.create_cell(name)
    draw = kit.Drawing(top)
    pair = common_centroid_pair(kit, layout, f"{name}_core_pair", w_um, l_um, fingers, dummies, "n")
    top.insert(kdb.CellInstArray(pair.cell.cell_index(), kdb.Trans()))

    # ring, with the dummy gate leads run into its sides
    inner = pair.cell.bbox().enlarged(kit.RING_MARGIN, kit.RING_MARGIN)
    ring = kit.ring(draw, inner, "p")
    for port in pair.ports["b"]:
        box = port.box
        if box.left < 0:
            draw.rect("li", inner.left - kit.RING_OVERLAP, box.bottom, box.right, box.top)
        else:
            draw.rect("li", box.left, box.bottom, inner.right + kit.RING_OVERLAP, box.top)

    ports = {key: pair.ports[key] for key in ("da", "db", "ga", "gb", "s")}
    ports["b"] = Port("b", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH))
    for key, port in ports.items():
        draw.pin(port.layer, key, port.box)
    spice = templates.render(kit, "common_centroid_pair", name=name, w_um=w_um, l_um=l_um, fingers=fingers,
                             dummies=dummies, model=kit.NFET)
    return Component(name, top, spice, ports, geometry=pair.geometry)
