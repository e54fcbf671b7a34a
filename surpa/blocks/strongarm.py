"""StrongARM latch comparator."""

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port
from surpa.primitives.cross import cross_coupled_pair, least_drain_x
from surpa.primitives.pair import interdigitated_pair, ring_pair

PORTS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")


def netlist(kit, devices, name="strongarm", design_file=""):
    """SPICE subcircuit of the comparator, written from its template alone."""
    values = {device: vars(entry) for device, entry in devices.items()}
    return templates.render(kit, "strongarm", name=name, nfet=kit.NFET, pfet=kit.PFET, design_file=design_file, **values)


def layout(kit, devices, name="strongarm"):
    """Layout of the comparator as two mirror halves about x = 0.

    From the bottom: the clocked tail, the input pair in its own guard ring, the nMOS latch
    with the output inverters' nMOS at the ends, and in an n-well the pMOS latch, the reset
    switches and the inverters' pMOS, under an n+ tap strip. One p+ ring closes the block.
    Clock runs up the axis on Metal3, the tail on two Metal3 trunks beside it, and p and q
    on Metal3 trunks at the sides. The component's geometry lists the Metal2 shields by the
    supply they are tied to ("vdd", "vss").
    """
    _check_devices(name, devices)
    ly = kdb.Layout()
    ly.dbu = kit.DATABASE_UNIT
    top = ly.create_cell(name)
    draw = kit.Drawing(top)
    rule = kit.rule
    tail, pair_size = devices["tail"], devices["input"]
    latch_n, latch_p = devices["latch_n"], devices["latch_p"]
    reset, inverter_n, inverter_p = devices["reset"], devices["inverter_n"], devices["inverter_p"]

    # tail device M7, centred, clock bar above it, tail bar above that
    m7 = kit.mos_row(draw, "n", tail.w_um, tail.l_um, tail.fingers, -kit.row_width(tail.l_um, tail.fingers) // 2, 0)
    m7_height = m7.y1
    clk_bar = kit.gate_bar(draw, m7, 0, tail.fingers - 1, "top", contacts=[0], metal=[0])
    draw.via1(0, clk_bar)
    draw.via2(0, clk_bar)
    tail_bar = clk_bar + kit.TAIL_BAR_OFFSET
    tail_drains = m7.columns[1::2]
    for x in tail_drains:
        draw.rect("met1", x - kit.STRAP // 2, m7.strap[1], x + kit.STRAP // 2, tail_bar)
        draw.via1(x, tail_bar, horizontal=False)

    # input pair in its own ring
    # each crossover region holds one mirror pair of nets in two roles, so no other mirror
    # pair may cross or face it: p and q would then meet xp and xq unequally
    inner_drain = max(least_drain_x(kit, latch_n.l_um, latch_n.fingers), least_drain_x(kit, latch_p.l_um, latch_p.fingers))
    pair = interdigitated_pair(kit, ly, f"{name}_input_pair", pair_size.w_um, pair_size.l_um, pair_size.fingers,
                               pair_size.dummies, "n")
    pair_box = pair.cell.bbox()
    ring_bottom = tail_bar + kit.M2_BAR // 2 + kit.RING_MARGIN
    ring_width = kit.TAP_WIDTH
    pair_y = _grid(ring_bottom + ring_width + kit.RING_MARGIN - pair_box.bottom)
    top.insert(kdb.CellInstArray(pair.cell.cell_index(), kdb.Trans(0, pair_y)))
    pair_ring = ring_pair(kit, draw, pair, pair_y)
    geometry = pair.geometry
    pair_middle = pair_y + geometry["middle"]
    # tail trunks beside the clock trunk
    tail_trunk = _grid(kit.M3_PAD_HALF + rule("m3.2") + kit.M3_TRACK // 2)
    tail_end = max(tail_trunk, tail_drains[-1]) + kit.WIRE_END
    draw.rect("met2", -tail_end, tail_bar - kit.M2_BAR // 2, tail_end, tail_bar + kit.M2_BAR // 2)
    for x in (-tail_trunk, tail_trunk):
        draw.via2(x, tail_bar)
        draw.rect("met3", x - kit.M3_TRACK // 2, tail_bar - kit.M3_PAD_HALF, x + kit.M3_TRACK // 2, pair_middle + kit.M3_PAD_HALF)
        draw.via2(x, pair_middle)

    # nMOS latch: crossover above it, away from the pair's, sources to the p and q trunks
    latch_nmos = cross_coupled_pair(kit, ly, f"{name}_latch_n", latch_n.w_um, latch_n.l_um, latch_n.fingers, "n",
                                    side="top", split=True, drain_x=inner_drain, shield=True)
    n_box = latch_nmos.cell.bbox()
    n_y = _grid(pair_ring.top + kit.RING_MARGIN - n_box.bottom)
    top.insert(kdb.CellInstArray(latch_nmos.cell.cell_index(), kdb.Trans(0, n_y)))
    n_height = kit.nm(latch_n.w_um)
    latch_pmos = cross_coupled_pair(kit, ly, f"{name}_latch_p", latch_p.w_um, latch_p.l_um, latch_p.fingers, "p",
                                    side="top", split=False, drain_x=inner_drain, shield=True)

    # p and q leave the pair on its trunks, then step out on Metal3 over the pair's ring to
    # trunks that clear both latches' crossover tracks
    landing = geometry["trunk"]
    tracks_end = max(latch_nmos.geometry["extent"], latch_pmos.geometry["extent"]) + kit.WIRE_END
    trunk = _grid(max(landing, tracks_end + kit.TRUNK_CLEARANCE + kit.M3_TRACK // 2))
    step = pair_ring.top - ring_width // 2
    for sign in (-1, 1):
        draw.rect("met3", sign * landing - sign * kit.M3_TRACK // 2, step - kit.M3_TRACK // 2, sign * trunk + sign * kit.M3_TRACK // 2,
                  step + kit.M3_TRACK // 2)
        draw.rect("met3", sign * landing - kit.M3_TRACK // 2, pair_y + geometry["far"], sign * landing + kit.M3_TRACK // 2, step)
    n_middle = n_y + latch_nmos.geometry["middle"]
    for port, x in (("sa", -trunk), ("sb", trunk)):
        box = latch_nmos.ports[port].box.moved(0, n_y)
        draw.rect("met2", min(box.left, x - kit.WIRE_END), box.bottom, max(box.right, x + kit.WIRE_END), box.top)
        draw.via2(x, n_middle)

    # middle region between the latches: xp and xq buses, then the p and q stubs
    bus = n_y + latch_nmos.geometry["far"] + kit.SHIELD_GAP + kit.SHIELD_TO_BUS
    stub = bus + kit.TRACK_PITCH
    p_y = stub + kit.STUB_TO_ROW
    p_height = kit.nm(latch_p.w_um)

    # pMOS latch: crossover above it, sources to the tap strip
    top.insert(kdb.CellInstArray(latch_pmos.cell.cell_index(), kdb.Trans(0, p_y)))
    for x in (-inner_drain, inner_drain):
        draw.rect("met1", x - kit.STRAP // 2, n_y + n_height // 2, x + kit.STRAP // 2, p_y + p_height // 2)
        draw.via1(x, bus)

    # p and q trunks from the step up to the stubs
    for x in (-trunk, trunk):
        draw.rect("met3", x - kit.M3_TRACK // 2, step - kit.M3_TRACK // 2, x + kit.M3_TRACK // 2, stub + kit.M3_PAD_HALF)
        draw.via2(x, stub)

    # reset switches S1 and S3 share a source; S3 sits next to the latch
    p_rows = latch_pmos.geometry["rows"]
    reset_width = kit.row_width(reset.l_um, 2)
    reset_right = p_rows["a"].x0 - rule("difftap.3")
    reset_left = reset_right - reset_width
    # the clock track runs beside the pMOS latch's outer shield
    clk_track = p_y + latch_pmos.geometry["far"] + kit.SHIELD_GAP + kit.SHIELD_GAP
    tap_bottom = clk_track + kit.TRACK // 2 + kit.RING_MARGIN
    tap_reach = tap_bottom + kit.TAP_STRIP_OVERLAP
    inverter_width = kit.row_width(inverter_p.l_um, 1)
    # the inverters sit past the reset switches or past the nMOS latch, whichever reaches
    # further out. Where the latch reaches under the reset switches, the inverters' nMOS sit
    # closer to it than the implant spacing, so one n+ implant is drawn over the gap.
    latch_left = latch_nmos.geometry["rows"]["a"].x0
    inverter_left = min(reset_left, latch_left) - rule("difftap.3") - inverter_width
    shared_implant = latch_left < reset_right
    halves = []
    for sign in (-1, 1):
        x0 = reset_left if sign < 0 else -reset_right
        row = kit.mos_row(draw, "p", reset.w_um, reset.l_um, 2, x0, p_y)
        outer, source, drain = (row.columns if sign < 0 else row.columns[::-1])
        # outer column: p or q, down to its stub; drain: xp or xq, down to its bus
        draw.rect("met1", outer - kit.STRAP // 2, stub, outer + kit.STRAP // 2, row.strap[1])
        draw.via1(outer, stub)
        draw.rect("met1", drain - kit.STRAP // 2, bus, drain + kit.STRAP // 2, row.strap[1])
        draw.via1(drain, bus)
        draw.rect("met1", source - kit.STRAP // 2, row.strap[0], source + kit.STRAP // 2, tap_reach)
        # both gates on the clock, contacted over the outer column
        kit.gate_bar(draw, row, 0, 1, "top", contacts=[outer], metal=[outer])
        bar = row.y1 + kit.GATE_GAP + kit.BAR // 2
        draw.rect("met1", outer - kit.STRAP // 2, bar, outer + kit.STRAP // 2, clk_track)
        draw.via1(outer, clk_track)
        # p or q stub from the trunk to the outer column, lengthened outwards to its least area
        # where the trunk lands close to the column
        x_trunk = sign * trunk
        left, right = min(outer, x_trunk) - kit.WIRE_END, max(outer, x_trunk) + kit.WIRE_END
        shortfall = max(0, kit.STACK_LANDING - (right - left))
        if sign < 0:
            left -= shortfall
        else:
            right += shortfall
        draw.rect("met2", left, stub - kit.TRACK // 2, right, stub + kit.TRACK // 2)
        halves.append((sign, outer, drain))

    # clock track over the pMOS row, fed from the axis trunk
    x_clk = max(abs(outer) for _, outer, _ in halves) + kit.WIRE_END
    draw.rect("met2", -x_clk, clk_track - kit.TRACK // 2, x_clk, clk_track + kit.TRACK // 2)
    draw.via2(0, clk_track)
    draw.rect("met3", -kit.M3_TRACK // 2, clk_bar - kit.M3_PAD_HALF, kit.M3_TRACK // 2, clk_track + kit.M3_PAD_HALF)

    # pMOS latch sources up to the tap strip through their outer columns, which also tie its
    # shields to vdd. Where an outer column lies past the shields' ends, as it does from four
    # fingers on, the shields run on over the ties' pads.
    shields = {"vdd": [port.box.moved(0, p_y) for port in latch_pmos.ports["shield"]], "vss": []}
    for net, sign in (("a", -1), ("b", 1)):
        row = p_rows[net]
        column = row.columns[0] if net == "a" else row.columns[-1]
        draw.rect("met1", column - kit.STRAP // 2, row.strap[0] + p_y, column + kit.STRAP // 2, tap_reach)
        for shield in shields["vdd"]:
            if abs(column) - kit.VIA1_PAD_HALF >= shield.right:
                draw.rect("met2", sign * shield.right, shield.bottom, column + sign * kit.WIRE_END, shield.top)
            draw.via1(column, (shield.bottom + shield.top) // 2)

    # output inverters: nMOS in the latch row, pMOS in the well, gates joined by poly
    outputs = {}
    for sign, port in ((-1, "outp"), (1, "outn")):
        x0 = inverter_left if sign < 0 else -inverter_left - inverter_width
        n_row = kit.mos_row(draw, "n", inverter_n.w_um, inverter_n.l_um, 1, x0, n_y)
        p_row = kit.mos_row(draw, "p", inverter_p.w_um, inverter_p.l_um, 1, x0, p_y)
        outer, drain = (n_row.columns if sign < 0 else n_row.columns[::-1])
        gate = n_row.gates[0]
        half = n_row.length // 2
        draw.rect("poly", gate - half, n_row.y1, gate + half, p_row.y0)
        if shared_implant:
            enclosure = rule("nsd.5a")
            inverter_edge, latch_edge = (n_row.x1, latch_left) if sign < 0 else (n_row.x0, -latch_left)
            draw.rect("nsdm", inverter_edge, n_y - enclosure, latch_edge, n_y + min(n_row.width, n_height) + enclosure)
        post = gate + sign * kit.INVERTER_POST_OFFSET
        draw.centred("poly", gate, bus, kit.CONTACT + 2 * rule("licon.8a"), kit.CONTACT + 2 * rule("licon.8"))
        draw.centred("licon", gate, bus, kit.CONTACT, kit.CONTACT)
        draw.centred("npc", gate, bus, kit.CONTACT + 2 * rule("licon.15"), kit.CONTACT + 2 * rule("licon.15"))
        draw.rect("li", min(gate, post) - kit.LI_PAD_HALF, bus - kit.CONTACT // 2, max(gate, post) + kit.LI_PAD_HALF,
                  bus + kit.CONTACT // 2)
        draw.mcon(post, bus)
        draw.via1(post, bus)
        outputs[port] = draw.rect("met1", drain - kit.STRAP // 2, n_row.strap[0], drain + kit.STRAP // 2, p_row.strap[1])
        # sources: nMOS to the outer ring at mid-row, pMOS up to the tap strip
        draw.rect("met1", outer - kit.STRAP // 2, p_row.strap[0], outer + kit.STRAP // 2, tap_reach)
        draw.rect("met2", min(post, sign * inner_drain) - kit.WIRE_END, bus - kit.TRACK // 2,
                  max(post, sign * inner_drain) + kit.WIRE_END, bus + kit.TRACK // 2)
        outputs[port + "_source"] = (outer, n_row)

    # one p+ implant over the whole pMOS row, whose devices sit closer than the implant spacing
    enclosure = rule("nsd.5a")
    tallest = max(p_height, kit.nm(reset.w_um), kit.nm(inverter_p.w_um))
    draw.rect("psdm", inverter_left - enclosure, p_y - enclosure, -inverter_left + enclosure, p_y + tallest + enclosure)

    # n-well over the pMOS rows and the tap strip
    tap_left = inverter_left
    tap_box = kdb.Box(tap_left, tap_bottom, -tap_left, tap_bottom + kit.TAP_WIDTH)
    kit.tap_strip(draw, tap_box)
    well = rule("difftap.8")
    draw.rect("nwell", tap_left - well, p_y - well, -tap_left + well, tap_box.top + rule("difftap.10"))

    # outer ring around everything, vss on it
    content = top.bbox()
    half = _grid(max(-content.left, content.right) + kit.OUTER_RING_MARGIN)
    content_inner = kdb.Box(-half, m7.y0 - kit.OUTER_RING_BOTTOM_MARGIN, half, _grid(content.top + kit.OUTER_RING_MARGIN))
    outer_ring = kit.ring(draw, content_inner, "p")
    overlap, tie = kit.RING_OVERLAP, kit.RING_TIE // 2
    for x in m7.columns[0::2]:
        draw.rect("met1", x - kit.STRAP // 2, content_inner.bottom - overlap, x + kit.STRAP // 2, m7.strap[1])
    for port in ("outp", "outn"):
        column, n_row = outputs[port + "_source"]
        y = _grid((n_row.y0 + n_row.y1) // 2)
        if column < 0:
            draw.rect("met1", content_inner.left - overlap, y - tie, column, y + tie)
        else:
            draw.rect("met1", column, y - tie, content_inner.right + overlap, y + tie)
    y = _grid((pair_ring.bottom + pair_ring.top) // 2)
    draw.rect("met1", content_inner.left - overlap, y - tie, pair_ring.left + overlap, y + tie)
    draw.rect("met1", pair_ring.right - overlap, y - tie, content_inner.right + overlap, y + tie)

    # the nMOS latch's shield runs out to the outer ring on both sides
    ring_middle = (outer_ring.left + content_inner.left) // 2
    for port in latch_nmos.ports["shield"]:
        shield = port.box.moved(0, n_y)
        y = (shield.bottom + shield.top) // 2
        draw.rect("met2", ring_middle - kit.WIRE_END, shield.bottom, -ring_middle + kit.WIRE_END, shield.top)
        for x in (ring_middle, -ring_middle):
            draw.via1(x, y)
        shields["vss"].append(shield)
    shields["vss"] += [port.box.moved(0, pair_y) for port in pair.ports["shield"]]

    # inputs leave the pair ring to the sides
    extent = geometry["extent"]
    input_left, input_right = content_inner.left + kit.INPUT_TRACK_INSET, content_inner.right - kit.INPUT_TRACK_INSET
    for track, x_start, x_end in ((geometry["gate_near"], -extent, input_left), (geometry["gate_far"], extent, input_right)):
        y = pair_y + track
        draw.rect("met2", min(x_start, x_end), y - kit.TRACK // 2, max(x_start, x_end), y + kit.TRACK // 2)

    # port labels on metal in the top cell
    ports = {}
    pin, inset = kit.PIN_SIZE, kit.PIN_INSET
    inp_y, inn_y = pair_y + geometry["gate_near"], pair_y + geometry["gate_far"]
    clk_bottom, out_bottom, vss_bottom = pair_ring.top + inset, bus + kit.OUTPUT_PIN_RISE, outer_ring.bottom + inset
    labels = {
        "inp": ("met2", kdb.Box(input_left, inp_y - pin // 2, input_left + pin, inp_y + pin // 2)),
        "inn": ("met2", kdb.Box(input_right - pin, inn_y - pin // 2, input_right, inn_y + pin // 2)),
        "clk": ("met3", kdb.Box(-kit.M3_TRACK // 2, clk_bottom, kit.M3_TRACK // 2, clk_bottom + kit.M3_TRACK)),
        "outp": ("met1", kdb.Box(outputs["outp"].left, out_bottom, outputs["outp"].right, out_bottom + pin)),
        "outn": ("met1", kdb.Box(outputs["outn"].left, out_bottom, outputs["outn"].right, out_bottom + pin)),
        "vdd": ("met1", kdb.Box(-pin, tap_box.bottom + inset, pin, tap_box.top - inset)),
        "vss": ("met1", kdb.Box(-pin, vss_bottom, pin, vss_bottom + pin)),
    }
    for port, (layer, box) in labels.items():
        draw.pin(layer, port, box)
        ports[port] = Port(port, layer, box)
    return Component(name, top, netlist(kit, devices, name), ports, owner=ly, geometry={"shields": shields})


def _grid(value):
    """Round a coordinate up to the 10 nm grid, so that halves stay on the kit's 5 nm grid."""
    return -(-value // 10) * 10


def _check_devices(name, devices):
    for device in ("reset", "inverter_n", "inverter_p"):
        if devices[device].fingers != 1:
            raise ValueError(f"{name}: the layout draws {device} with one finger, got {devices[device].fingers}")
    if devices["tail"].fingers % 4:
        raise ValueError(f"{name}: the layout puts the clock contact on the axis, so tail fingers must be a multiple of 4")
    if devices["inverter_n"].l_um != devices["inverter_p"].l_um:
        raise ValueError(f"{name}: the inverters' gates are joined in poly, so their lengths must be equal")

