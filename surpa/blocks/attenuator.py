"""Four-step input attenuator."""

import math

import klayout.db as kdb

from surpa import templates
from surpa.component import Component, Port
from surpa.primitives.resarray import resistor_array
from surpa.primitives.tgate import transmission_gate

PORTS = ("inp", "inn", "outp", "outn", "vcm", "s0", "s1", "vdd", "vss")
CODE = ("s0", "s1")
STEPS = 1 << len(CODE)
# the ladder halves at every step, so it holds 2^(steps - 1) units, tapped at t8, t4, t2 and t1
UNITS = 1 << (STEPS - 1)
TAPS = tuple(UNITS >> step for step in range(STEPS))
DUMMIES = 1
# nets of each side's switches, (a, b) and (en, enb); s0 picks t8 or t4 and t2 or t1, s1 picks between them
SWITCHES = {
    "A": (("t8", "hi"), ("s0b", "s0")),
    "B": (("t4", "hi"), ("s0", "s0b")),
    "C": (("t2", "lo"), ("s0b", "s0")),
    "D": (("t1", "lo"), ("s0", "s0b")),
    "E": (("hi", "out"), ("s1b", "s1")),
    "F": (("lo", "out"), ("s1", "s1b")),
}
SIDES = {"p": ("inp", "outp"), "n": ("inn", "outn")}
# channel rows above the gates, from the bottom, the last one under the vcm plate, and buses
# below the gates, from the top
ROWS = ("out", "hi", "lo", "t8", "t4", "t2", "t1", "vcm")
BUSES = ("vdd", "s0", "s0b", "s1", "s1b")


def netlist(kit, sizes, name="attenuator", design_file=""):
    """SPICE subcircuit of the attenuator, written from its template alone."""
    _check_sizes(kit, name, sizes)
    model = kit.resistor_model(sizes.resistor.w_um)
    resistor = {"w_um": None if kit.RES_WIDTH_IN_MODEL else sizes.resistor.w_um, "l_um": sizes.resistor.l_um}
    return templates.render(kit, "attenuator", name=name, nfet=kit.NFET, pfet=kit.PFET, design_file=design_file,
                            model=model, units=UNITS, dummies=DUMMIES, resistor=resistor, gate=vars(sizes.gate),
                            inverter_n=vars(sizes.inverter_n), inverter_p=vars(sizes.inverter_p))


def layout(kit, sizes, name="attenuator"):
    """Layout of the attenuator.

    One row holds the two step inverters and the twelve transmission gates, the p side's six
    and then the n side's. Each ladder sits in its own p+ ring above its side's gates. Between
    them, Metal2 channel rows carry the taps, the mux nodes and the outputs, each reached on
    Metal3 from the gates' tracks and the ladders' taps. Below the row, Metal3 buses carry vdd
    and the step code, reached on Metal2 from the gate pads and on Metal1 from the tap strips.
    One p+ ring closes the block, and every gate ring and ladder ring is strapped to it on Metal1.
    """
    _check_sizes(kit, name, sizes)
    ly = kdb.Layout()
    ly.dbu = kit.DATABASE_UNIT
    top = ly.create_cell(name)
    draw = kit.Drawing(top)
    rule = kit.rule
    gate_size = sizes.gate

    # one cell each of gate, inverter and ladder
    gate = transmission_gate(kit, ly, f"{name}_gate", gate_size.wn_um, gate_size.wp_um, gate_size.l_um,
                             gate_size.fingers)
    inverter = _inverter(kit, ly, f"{name}_inverter", sizes.inverter_n, sizes.inverter_p)
    array = resistor_array(kit, ly, f"{name}_ladder", sizes.resistor.w_um, sizes.resistor.l_um, UNITS, DUMMIES)

    # the row: inverters, then each side's switches
    gap = kit.RING_MARGIN + rule("difftap.11")
    placed = []
    x = 0
    for label, component in ([(signal, inverter) for signal in CODE]
                             + [(side + letter, gate) for side in SIDES for letter in SWITCHES]):
        box = component.cell.bbox()
        offset = x - box.left
        top.insert(kdb.CellInstArray(component.cell.cell_index(), kdb.Trans(offset, 0)))
        placed.append((label, component, offset))
        x = offset + box.right + gap
    row_top = max(component.cell.bbox().top for _, component, _ in placed)
    row_bottom = min(component.cell.bbox().bottom for _, component, _ in placed)

    # channel rows above the gates
    channel = row_top + kit.RING_MARGIN + kit.TRACK // 2
    row_y = {net: channel + index * kit.TRACK_PITCH for index, net in enumerate(ROWS)}
    verticals = {}

    # ladders in their rings above the channel, each centred over its side's switches; the p
    # ladder is mirrored, so that both t0 ends face each other across the middle
    row = array.geometry["row"]
    ladder_bottom = row_y[ROWS[-1]] + kit.TRACK // 2 + kit.RING_MARGIN
    ladders, taps = {}, {}
    for side in SIDES:
        boxes = [component.cell.bbox().moved(offset, 0) for label, component, offset in placed
                 if label.startswith(side)]
        centre = (min(box.left for box in boxes) + max(box.right for box in boxes)) // 2
        inner = row.enlarged(kit.RES_TAP_SPACE, kit.RES_TAP_SPACE)
        dy = _grid(ladder_bottom + kit.TAP_WIDTH - inner.bottom)
        if side == "p":
            trans = kdb.Trans(kdb.Trans.M90, _grid(centre + row.center().x), dy)
        else:
            trans = kdb.Trans(_grid(centre - row.center().x), dy)
        top.insert(kdb.CellInstArray(array.cell.cell_index(), trans))
        ladders[side] = _ring_ladder(kit, draw, array, trans)
        taps[side] = {tap: array.ports[f"t{tap}"].box.transformed(trans) for tap in TAPS + (0,)}

        # taps down to their rows on Metal3
        for tap in TAPS:
            box = taps[side][tap]
            x_tap, y_tap = box.center().x, (box.bottom + box.top) // 2
            net = side + f"t{tap}"
            draw.via2(x_tap, y_tap, horizontal=False)
            verticals.setdefault(net, []).append(x_tap)
            _trunk(kit, draw, x_tap, row_y[_row(net)], y_tap)

    # vcm: both t0 ends drop on wide Metal2 to one plate between the ladders, below their dummies'
    # bars. Any resistance from the vcm pin to t0 adds to the ladder's lowest unit, so the path
    # carries no via and the pin sits in the middle of the plate. The plate keeps twice the
    # spacing from the links above it, which it runs beside for microns (SG13G2's M3.e).
    pitch = array.geometry["pitch"]
    drop_half = (pitch - 2 * (kit.VIA1_PAD_HALF + rule("m2.2"))) // (2 * kit.GRID) * kit.GRID
    plate_top = min(box.bottom for box in (taps["p"][0], taps["n"][0])) - 2 * rule("m2.2")
    plate = kdb.Box(taps["p"][0].center().x - drop_half, row_y["vcm"] - kit.TRACK // 2,
                    taps["n"][0].center().x + drop_half, plate_top)
    draw.rect("met2", plate.left, plate.bottom, plate.right, plate.top)
    for side in SIDES:
        box = taps[side][0]
        x_tap = box.center().x
        draw.rect("met2", x_tap - drop_half, plate.top - kit.TRACK // 2, x_tap + drop_half, box.top)

    # gate tracks up to their rows on Metal3, each at a gate's x clear of every other trunk
    spacing = 2 * kit.M3_PAD_HALF + rule("m3.2")
    taken = [x_tap for xs in verticals.values() for x_tap in xs]
    for label, component, offset in placed:
        if label in CODE:
            continue
        side, letter = label[0], label[1]
        geometry = component.geometry
        candidates = [x + offset for x in geometry["nmos"].gates + geometry["pmos"].gates]
        for port, net in zip(("a", "b"), SWITCHES[letter][0]):
            net = side + net
            box = component.ports[port].box.moved(offset, 0)
            y_track = (box.bottom + box.top) // 2
            x_via = next((x for x in (candidates if port == "a" else candidates[::-1])
                          if all(abs(x - other) >= spacing for other in taken)), None)
            if x_via is None:
                raise ValueError(f"{name}: no free gate position on {label}'s track {port} for its Metal3 trunk")
            taken.append(x_via)
            draw.via2(x_via, y_track)
            verticals.setdefault(net, []).append(x_via)
            _trunk(kit, draw, x_via, y_track, row_y[_row(net)])

    # channel rows, the p and n sides' rows side by side on one track
    spans = {}
    for net, xs in verticals.items():
        y = row_y[_row(net)]
        left, right = min(xs) - kit.WIRE_END, max(xs) + kit.WIRE_END
        for other, (other_y, other_left, other_right) in spans.items():
            if other_y == y and left < other_right + rule("m2.2") and other_left < right + rule("m2.2"):
                raise ValueError(f"{name}: channel rows {net} and {other} overlap")
        spans[net] = (y, left, right)
        draw.rect("met2", left, y - kit.TRACK // 2, right, y + kit.TRACK // 2)
        for x_via in xs:
            draw.via2(x_via, y)

    # buses below the row
    bus_half = kit.M3_PAD_HALF
    bus_y = {net: row_bottom - kit.RING_MARGIN - bus_half - index * (2 * bus_half + rule("m3.2"))
             for index, net in enumerate(BUSES)}
    drops = {net: [] for net in BUSES}
    ties = []
    for label, component, offset in placed:
        ports = component.ports
        if label in CODE:
            pads = (("in_n", label), ("in_p", label))
            drop = component.geometry["drop"] + offset
            _drop(kit, draw, drop, component.geometry["near"], bus_y[label + "b"])
            drops[label + "b"].append(drop)
        else:
            pads = tuple(zip(("en", "enb"), SWITCHES[label[1]][1]))
        for port, net in pads:
            box = ports[port].box.moved(offset, 0)
            x_pad, y_pad = box.left + kit.STRAP // 2, (box.bottom + box.top) // 2
            draw.via1(x_pad, y_pad, horizontal=False)
            _drop(kit, draw, x_pad, y_pad, bus_y[net])
            drops[net].append(x_pad)

        # tap strip down to the vdd bus on Metal1
        strip = ports["vdd"].box.moved(offset, 0)
        x_strip = strip.left + kit.TAP_WIDTH // 2
        draw.rect("met1", x_strip - kit.STRAP // 2, bus_y["vdd"], x_strip + kit.STRAP // 2, strip.bottom + kit.RING_OVERLAP)
        draw.via1(x_strip, bus_y["vdd"], horizontal=False)
        drops["vdd"].append(x_strip)

        # ring tie to the outer ring, drawn once that is placed
        ring = ports["vss"].box.moved(offset, 0)
        ties.append((_centre(kit, ring.left, ring.right), ring.bottom))
    for net, xs in drops.items():
        y = bus_y[net]
        draw.rect("met3", min(xs) - kit.WIRE_END, y - bus_half, max(xs) + kit.WIRE_END, y + bus_half)
        for x_drop in xs:
            draw.via2(x_drop, y, horizontal=False)

    # outer ring, with every gate ring strapped down to it and every ladder ring up to it
    content = top.bbox()
    margin = kit.OUTER_RING_MARGIN
    inner = content.enlarged(margin, margin)
    outer_ring = kit.ring(draw, inner, "p")
    for x_tie, y_tie in ties:
        draw.rect("met1", x_tie - kit.STRAP // 2, inner.bottom - kit.RING_OVERLAP, x_tie + kit.STRAP // 2,
                  y_tie + kit.RING_OVERLAP)
    for ladder_ring in ladders.values():
        x_tie = _centre(kit, ladder_ring.left, ladder_ring.right)
        draw.rect("met1", x_tie - kit.STRAP // 2, ladder_ring.top - kit.RING_OVERLAP, x_tie + kit.STRAP // 2,
                  inner.top + kit.RING_OVERLAP)

    # port labels on metal in the top cell
    pin = kit.PIN_SIZE
    labels = {}
    for side, (input_net, output_net) in SIDES.items():
        labels[input_net] = ("met2", taps[side][max(TAPS)])
        x_pin, y = min(verticals[side + "out"]), row_y["out"]
        labels[output_net] = ("met2", kdb.Box(x_pin - pin // 2, y - kit.TRACK // 2, x_pin + pin // 2, y + kit.TRACK // 2))
    middle = _centre(kit, plate.left, plate.right)
    labels["vcm"] = ("met2", kdb.Box(middle - pin // 2, plate.bottom, middle + pin // 2, plate.bottom + kit.TRACK))
    for net in ("s0", "s1", "vdd"):
        x_pin, y = min(drops[net]), bus_y[net]
        labels[net] = ("met3", kdb.Box(x_pin - pin // 2, y - bus_half, x_pin + pin // 2, y + bus_half))
    x_pin = _centre(kit, outer_ring.left, outer_ring.right)
    labels["vss"] = ("met1", kdb.Box(x_pin - pin, outer_ring.bottom + kit.PIN_INSET, x_pin + pin,
                                     outer_ring.bottom + kit.PIN_INSET + pin))
    ports = {}
    for port in PORTS:
        layer, box = labels[port]
        draw.pin(layer, port, box)
        ports[port] = Port(port, layer, box)
    return Component(name, top, netlist(kit, sizes, name), ports, owner=ly)


def _row(net):
    """The channel row of a net, which each side's net of that name shares."""
    return net[1:]


def _trunk(kit, draw, x, y_from, y_to):
    """A Metal3 trunk from one via2 to another."""
    draw.rect("met3", x - kit.M3_TRACK // 2, min(y_from, y_to) - kit.M3_PAD_HALF, x + kit.M3_TRACK // 2,
              max(y_from, y_to) + kit.M3_PAD_HALF)


def _drop(kit, draw, x, y_from, y_bus):
    """A Metal2 drop from a pad or track down to its bus."""
    draw.rect("met2", x - kit.TRACK // 2, y_bus - kit.VIA2_PAD_HALF, x + kit.TRACK // 2, y_from + kit.VIA1_PAD_HALF)


def _ring_ladder(kit, draw, array, trans):
    """Close a p+ ring round a placed ladder and tie its dummies to it, as the array's reference does."""
    row = array.geometry["row"].transformed(trans)
    inner = row.enlarged(kit.RES_TAP_SPACE, kit.RES_TAP_SPACE)
    ring = kit.ring(draw, inner, "p")

    # dummy bars out to the ring's sides
    for bar in (port.box.transformed(trans) for port in array.ports["b"]):
        y = (bar.bottom + bar.top) // 2
        x = (inner.left + ring.left) // 2 if bar.left < row.center().x else (inner.right + ring.right) // 2
        draw.rect("met2", min(x, bar.left), bar.bottom, max(x, bar.right), bar.top)
        draw.via1(x, y, horizontal=False)
    return ring


def _inverter(kit, layout, name, nmos_size, pmos_size):
    """An inverter drawn as the transmission gate draws its devices.

    The nMOS sits in a p+ ring and the pMOS beside it in an n-well with an n+ tap strip, both of
    one finger on y = 0. Both drains meet on a Metal2 track above the rows, whose drop to the
    caller's bus runs past the ring's right side (geometry "drop" and "near"). The nMOS source
    straps up into the ring and the pMOS source across into the strip. Each gate is contacted
    below its row on a Metal1 pad (ports in_n and in_p).
    """
    rule = kit.rule
    cell = layout.create_cell(name)
    draw = kit.Drawing(cell)

    # track above the taller row, the ring's inner top above it
    near = max(kit.nm(nmos_size.w_um), kit.nm(pmos_size.w_um)) + kit.TRACK // 2
    high = near + kit.VIA1_PAD_HALF
    ring_top = high + kit.RING_MARGIN

    # nMOS source up into the ring, drain to the track; pMOS drain to the track
    nmos = kit.mos_row(draw, "n", nmos_size.w_um, nmos_size.l_um, 1, 0, 0,
                       [(0, ring_top + kit.RING_OVERLAP), (0, near + kit.VIA1_PAD_HALF)])
    well = max(rule("difftap.8"), rule("difftap.10"))
    ring_right = nmos.x1 + kit.RING_MARGIN + kit.TAP_WIDTH
    x0 = ring_right + rule("difftap.11") + well
    pmos = kit.mos_row(draw, "p", pmos_size.w_um, pmos_size.l_um, 1, x0, 0, [(0, near + kit.VIA1_PAD_HALF), None])

    # gate pads below the poly bars, clear of the straps' lower ends
    bar = -kit.GATE_GAP - kit.BAR // 2
    pad = min(bar, min(nmos.strap[0], pmos.strap[0]) - rule("m1.2") - kit.MCON_PAD_LENGTH // 2)
    low = pad - kit.MCON_PAD_LENGTH // 2

    # p+ ring around the nMOS, its implant joined to the pMOS's
    inner = kdb.Box(nmos.x0, low, nmos.x1, high).enlarged(kit.RING_MARGIN, kit.RING_MARGIN)
    ring = kit.ring(draw, inner, "p")
    enclosure = rule("nsd.5a")
    draw.rect("psdm", ring.right, -enclosure, x0, pmos.y1 + enclosure)

    # n+ tap strip beside the pMOS, in one n-well with it, and the pMOS source across to it
    left = pmos.x1 + kit.RING_MARGIN
    strip = kit.tap_strip(draw, kdb.Box(left, low, left + kit.TAP_WIDTH, high))
    draw.rect("nwell", x0 - well, low - well, strip.right + well, high + well)
    middle = _grid(pmos.y1 // 2)
    draw.rect("met1", pmos.columns[1], middle - kit.STRAP // 2, strip.left + kit.RING_OVERLAP, middle + kit.STRAP // 2)

    # drains on the track
    for x in (nmos.columns[1], pmos.columns[0]):
        draw.via1(x, near, horizontal=False)
    track = draw.rect("met2", nmos.columns[1] - kit.WIRE_END, near - kit.TRACK // 2, pmos.columns[0] + kit.WIRE_END,
                      near + kit.TRACK // 2)

    # gates contacted on their bars, each contact led down on li to its Metal1 pad
    pads = {}
    half = kit.CONTACT // 2
    for port, row in (("in_n", nmos), ("in_p", pmos)):
        x = row.gates[0]
        kit.gate_bar(draw, row, 0, 0, "bottom", contacts=[x])
        draw.rect("li", x - half, pad - half, x + half, bar)
        draw.mcon(x, pad)
        pads[port] = draw.rect("met1", x - kit.STRAP // 2, low, x + kit.STRAP // 2, pad + kit.MCON_PAD_LENGTH // 2)

    ports = {
        "in_n": Port("in_n", "met1", pads["in_n"]),
        "in_p": Port("in_p", "met1", pads["in_p"]),
        "out": Port("out", "met2", track),
        "vdd": Port("vdd", "met1", strip),
        "vss": Port("vss", "met1", kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + kit.TAP_WIDTH)),
    }
    geometry = {"nmos": nmos, "pmos": pmos, "ring": ring, "strip": strip, "near": near,
                "drop": ring.right - kit.TAP_WIDTH // 2}
    return Component(name, cell, "", ports, geometry=geometry)


def _check_sizes(kit, name, sizes):
    """Refuse sizes that neither view can draw, before either is written."""
    try:
        kit.resistor_model(sizes.resistor.w_um)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    if kit.nm(sizes.resistor.l_um) < kit.RES_MIN_LENGTH:
        raise ValueError(f"{name}: resistor length {sizes.resistor.l_um} um is under the kit's least body length")
    gate = sizes.gate
    for key, value in (("gate wn_um", gate.wn_um), ("gate wp_um", gate.wp_um), ("gate l_um", gate.l_um),
                       ("resistor l_um", sizes.resistor.l_um)):
        if not math.isclose(kit.nm(value) * kit.DATABASE_UNIT, value, abs_tol=kit.DATABASE_UNIT / 2):
            raise ValueError(f"{name}: {key} = {value} um is off the kit's {kit.GRID} nm grid")
    if gate.fingers < 1:
        raise ValueError(f"{name}: the gates need at least one finger, got {gate.fingers}")
    for device in ("inverter_n", "inverter_p"):
        entry = getattr(sizes, device)
        if entry.fingers != 1:
            raise ValueError(f"{name}: the layout draws {device} with one finger, got {entry.fingers}")
    if sizes.inverter_n.l_um != sizes.inverter_p.l_um:
        raise ValueError(f"{name}: the inverters' lengths must be equal")


def _centre(kit, low, high):
    """The middle of two coordinates, on the kit's grid."""
    return (low + high) // 2 // kit.GRID * kit.GRID


def _grid(value):
    """Round a coordinate up to the 10 nm grid, so that halves stay on the kit's 5 nm grid."""
    return -(-value // 10) * 10
