"""SKY130 layers, rules and MOS drawing."""

from dataclasses import dataclass, field

import klayout.db as kdb

NAME = "sky130"
TECHNOLOGY = "sky130A"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
VDD = 1.8
# suffix of a size in um in a netlist; the kit's models scale every size by 1e-6 themselves
MICRON = ""

# layer map (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "poly.res": (66, 13),
    "rpm": (86, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met1.pin": (68, 16),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
}

# layers of the ring check, by name in LAYERS
RING_LAYER = "tap"                                         # guard rings, closed ones have a hole
DEVICE_LAYER = "diff"                                      # device diffusion

# design rules in um, by the kit's rule names
RULES = {
    "poly.1a": 0.150,     # poly width
    "poly.2": 0.210,      # poly spacing
    "poly.4": 0.075,      # poly spacing to diffusion
    "poly.7": 0.250,      # diffusion extension past a gate
    "poly.8": 0.130,      # poly extension past diffusion
    "difftap.2": 0.420,   # transistor width
    "difftap.3": 0.270,   # diffusion and tap spacing
    "difftap.8": 0.180,   # n-well enclosure of p+ diffusion
    "difftap.9": 0.340,   # n-well spacing to n+ diffusion
    "difftap.10": 0.180,  # n-well enclosure of n+ tap
    "difftap.11": 0.130,  # n-well spacing to p+ tap
    "nwell.1": 0.840,     # n-well width
    "licon.1": 0.170,     # contact size
    "licon.2": 0.170,     # contact spacing
    "licon.5a": 0.040,    # diffusion enclosure of contact
    "licon.5c": 0.060,    # diffusion enclosure of contact, one direction
    "licon.7": 0.120,     # tap enclosure of contact, one direction
    "licon.8": 0.050,     # poly enclosure of contact
    "licon.8a": 0.080,    # poly enclosure of contact, one direction
    "licon.9": 0.235,     # poly contact spacing to p+ diffusion (with psdm.5a)
    "licon.11": 0.055,    # diffusion contact spacing to gate
    "licon.14": 0.190,    # poly contact spacing to diffusion
    "licon.15": 0.100,    # npc enclosure of poly contact
    "npc.1": 0.270,       # npc width
    "li.1": 0.170,        # local interconnect width
    "li.3": 0.170,        # local interconnect spacing
    "li.5": 0.080,        # local interconnect enclosure of contact, one direction
    "li.6": 0.0561,       # local interconnect area, um2
    "ct.1": 0.170,        # mcon size
    "ct.2": 0.190,        # mcon spacing
    "m1.1": 0.140,        # metal1 width
    "m1.2": 0.140,        # metal1 spacing
    "m1.4": 0.030,        # metal1 enclosure of mcon
    "m1.5": 0.060,        # metal1 enclosure of mcon, one direction
    "m1.6": 0.083,        # metal1 area, um2
    "via.1a": 0.150,      # via1 size
    "via.2": 0.170,       # via1 spacing
    "via.4a": 0.055,      # metal1 enclosure of via1
    "via.5a": 0.085,      # metal1 enclosure of via1, one direction
    "m2.1": 0.140,        # metal2 width
    "m2.2": 0.140,        # metal2 spacing
    "m2.4": 0.055,        # metal2 enclosure of via1
    "m2.5": 0.085,        # metal2 enclosure of via1, one direction
    "m2.6": 0.0676,       # metal2 area, um2
    "via2.1a": 0.200,     # via2 size
    "via2.2": 0.200,      # via2 spacing
    "via2.4": 0.040,      # metal2 enclosure of via2
    "via2.5": 0.085,      # metal2 enclosure of via2, one direction
    "m3.1": 0.300,        # metal3 width
    "m3.2": 0.300,        # metal3 spacing
    "m3.4": 0.065,        # metal3 enclosure of via2
    "m3.6": 0.240,        # metal3 area, um2
    "nsdm.1": 0.380,      # implant spacing
    "nsdm.2": 0.380,      # implant width
    "nsd.5a": 0.125,      # implant enclosure of diffusion
    "nsd.10b": 0.07011,   # tap area, um2
    "poly.9": 0.480,      # poly resistor spacing to poly, diffusion and tap
    "licon.1b": 0.190,    # poly resistor contact width
    "licon.1c": 2.000,    # poly resistor contact length
    "licon.2b": 0.350,    # poly resistor contact spacing, short edges
    "licon.2c": 0.510,    # poly resistor contact spacing, long edges
    "rpm.1a": 1.270,      # rpm width
    "rpm.3": 0.200,       # rpm enclosure of poly resistor
    "rpm.4": 0.110,       # psdm enclosure of poly resistor
    "rpm.5": 0.095,       # npc enclosure of poly resistor
}


def nm(value_um):
    """Round a length in um to the 5 nm grid, in database units of 1 nm."""
    return int(round(value_um * 200)) * 5


def rule(name):
    """A length rule in database units."""
    return nm(RULES[name])


# database unit in um, so that coordinates are in nm
DATABASE_UNIT = 0.001
GRID = 5

# contacts and diffusion rows
CONTACT = rule("licon.1")
CONTACT_PITCH = rule("licon.1") + rule("licon.2")
MCON_PITCH = rule("ct.1") + rule("ct.2")
END_CONTACT_ENCLOSURE = 65                                 # diffusion past the outer contacts, over licon.5c
SD_INNER = 2 * rule("licon.11") + CONTACT                 # diffusion between two gates
SD_END = rule("licon.11") + CONTACT + END_CONTACT_ENCLOSURE  # diffusion past the outer gates
END_COLUMN = END_CONTACT_ENCLOSURE + CONTACT // 2          # diffusion edge to the outer column's centre
GATE_GAP = 200                                             # diffusion edge to poly bar
BAR = CONTACT + 2 * rule("licon.8")                        # poly bar height
LI_COLUMN_MIN = 360                                        # li over a contact column, its least length
LI_MCON_MARGIN = 10                                        # li past the end mcons of a column
TAP_WIDTH = CONTACT + 2 * rule("licon.7")                  # ring and tap strip width
CUT_END_MARGIN = 100                                       # ring contacts clear of a side's ends

# contact and via pads
STRAP = rule("via.1a") + 2 * rule("via.4a")                # metal1 strap over a contact column, a via1 pad wide
MCON_PAD_LENGTH = 330                                      # metal1 pad over a lone mcon, for m1.6
POLY_CONTACT_LI_EXTENSION = 90                             # li past a poly contact along its bar
LI_PAD_HALF = CONTACT // 2 + POLY_CONTACT_LI_EXTENSION     # li pad over a poly contact, half length
VIA1_PAD_HALF = rule("via.1a") // 2 + rule("via.5a")       # via1 pad half length, metal1 and metal2
VIA2_PAD_HALF = rule("via2.1a") // 2 + rule("via2.5")      # via2 pad half length on metal2
M3_PAD_HALF = rule("via2.1a") // 2 + rule("m3.4")          # via2 pad half width on metal3
WIRE_END = max(VIA1_PAD_HALF, VIA2_PAD_HALF)               # wire past the centre of its end via

# tracks, bars and shields
TRACK = 2 * VIA1_PAD_HALF                                  # metal2 track width, as tall as a via1 pad
TRACK_PITCH = TRACK + rule("m2.2")                         # metal2 tracks side by side
M3_TRACK = rule("m3.1")                                    # metal3 trunk width
JOG_WIDTH = rule("m2.1")                                   # metal2 jog between tracks at a crossing
M2_BAR = 300                                               # metal2 bar over source or drain straps
SHIELD_WIDTH = 300                                         # metal2 shield beside a pair of tracks
RING_TIE = 300                                             # metal1 tie to the outer ring, its width
# metal2 track between a via1 and a via2 close by, its least length for m2.6
STACK_LANDING = -(-round(RULES["m2.6"] * 1e6) // (TRACK * GRID)) * GRID

# crossovers and pair routing
BRIDGE_OFFSET = 400                                        # crossing to its metal3 bridge vias
SHIELD_GAP = 460                                           # shield to the tracks it screens, to load them lightly
# a crossing's bridge clears the clock trunk on the axis, and the pair's trunks clear its bridges
CLEAR_OF_AXIS = BRIDGE_OFFSET + M3_PAD_HALF + rule("m3.2") + M3_TRACK // 2
TRUNK_OFFSET = BRIDGE_OFFSET + M3_PAD_HALF + rule("m3.2") + M3_PAD_HALF
DRAIN_CLEARANCE = 345                                      # drain to a crossing, so its via pad sits on its own piece
GATE_STACK_OFFSET = 250                                    # cross pair's gate stacks from the axis
CROSS_SHIELD_OFFSET = 450                                  # cross pair's gate bar to its inner shield
PAIR_SHIELD_OFFSET = 400                                   # pair row's top edge to its inner shield
GATE_TRACK_OFFSET = MCON_PAD_LENGTH // 2 + rule("m1.2") + VIA1_PAD_HALF  # gate bar to the near gate track
DUMMY_CONTACT_OFFSET = 100                                 # dummy gate contact past the row's end
DUMMY_LEAD_END = 300                                       # dummy li lead end past the row's end
PORT_LENGTH = 400                                          # port box along a track from its end

# block floorplan
RING_MARGIN = 300                                          # guard ring or tap strip to its neighbours
OUTER_RING_MARGIN = 510                                    # outer ring to the block's sides and top
OUTER_RING_BOTTOM_MARGIN = 600                             # outer ring to the tail row
RING_OVERLAP = 10                                          # wire into the ring it ties to
TAP_STRIP_OVERLAP = 100                                    # strap into the tap strip it ties to
TAIL_BAR_OFFSET = 500                                      # clock bar to tail bar
TRUNK_CLEARANCE = 600                                      # side trunks past the latch tracks' ends
SHIELD_TO_BUS = 700                                        # latch shield to the xp and xq bus
STUB_TO_ROW = 800                                          # p and q stub to the pMOS rows
INVERTER_POST_OFFSET = 300                                 # inverter gate contact to its via post
INPUT_TRACK_INSET = 200                                    # input track end inside the outer ring

# port pins
PIN_SIZE = 200
PIN_INSET = 100                                            # pin inside the metal it labels
OUTPUT_PIN_RISE = 400                                      # output pins above the bus

# high-resistance poly resistors; Magic extracts each modelled width, in nm, under its own name
RES_MODELS = {
    350: "sky130_fd_pr__res_high_po_0p35",
    690: "sky130_fd_pr__res_high_po_0p69",
    1410: "sky130_fd_pr__res_high_po_1p41",
    2850: "sky130_fd_pr__res_high_po_2p85",
    5730: "sky130_fd_pr__res_high_po_5p73",
}
RES_WIDTH_IN_MODEL = True                                  # so a subcircuit gives the length alone
RES_SLOT_PITCH = rule("licon.1b") + rule("licon.2c")       # contact slots side by side across a wide head
RES_HEAD = rule("licon.1c") + rule("licon.8a")             # poly past the body at each end, over its slots
RES_MIN_LENGTH = rule("licon.2b")                          # body length, so the slots' ends keep apart
RES_SPACE = rule("poly.9")                                 # body to body in a row
# poly to a p+ tap, so that the resistor's psdm and the tap's keep their spacing
RES_TAP_SPACE = rule("rpm.4") + rule("nsdm.1") + rule("nsd.5a")

# check the chosen values against the rules
assert SD_END >= rule("poly.7")
assert GATE_GAP + rule("licon.8") >= rule("licon.9")
assert END_CONTACT_ENCLOSURE >= rule("licon.5c")
assert LI_COLUMN_MIN * CONTACT / 1e6 >= RULES["li.6"]
assert STRAP * MCON_PAD_LENGTH / 1e6 >= RULES["m1.6"]
assert SHIELD_GAP - TRACK // 2 - SHIELD_WIDTH // 2 >= rule("m2.2")
assert BRIDGE_OFFSET - VIA2_PAD_HALF - JOG_WIDTH // 2 >= rule("m2.2")
assert RES_TAP_SPACE >= rule("poly.9")


class Drawing:
    """Rectangles, vias and labels on one cell, in database units."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        if any(value % GRID for value in (x1, y1, x2, y2)):
            raise ValueError(f"{layer} rectangle ({x1}, {y1}, {x2}, {y2}) nm is off the {GRID} nm grid")
        box = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def centred(self, layer, x, y, width, height):
        return self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[f"{layer}.label"]).insert(kdb.Text(text, kdb.Trans(x, y)))

    def pin(self, layer, text, box):
        """Label a port on metal in this cell, with a pin shape over the label."""
        self.cell.shapes(self.index[f"{layer}.pin"]).insert(box)
        self.label(layer, text, box.center().x, box.center().y)

    def via1(self, x, y, horizontal=True):
        """A via1 with metal1 and metal2 pads; the long enclosure runs along the given direction."""
        half = rule("via.1a") // 2
        self.centred("via1", x, y, 2 * half, 2 * half)
        long, short = half + rule("via.5a"), half + rule("via.4a")
        if horizontal:
            self.rect("met1", x - long, y - short, x + long, y + short)
            self.rect("met2", x - long, y - short, x + long, y + short)
        else:
            self.rect("met1", x - short, y - long, x + short, y + long)
            self.rect("met2", x - short, y - long, x + short, y + long)

    def via2(self, x, y, horizontal=True):
        """A via2 with metal2 and metal3 pads."""
        half = rule("via2.1a") // 2
        self.centred("via2", x, y, 2 * half, 2 * half)
        long, short = half + rule("via2.5"), half + rule("via2.4")
        if horizontal:
            self.rect("met2", x - long, y - short, x + long, y + short)
        else:
            self.rect("met2", x - short, y - long, x + short, y + long)
        enclosure = half + rule("m3.4")
        self.rect("met3", x - max(enclosure, M3_TRACK // 2), y - enclosure, x + max(enclosure, M3_TRACK // 2), y + enclosure)

    def mcon(self, x, y):
        """An mcon with a metal1 pad of legal area; the li under it is the caller's."""
        self.centred("mcon", x, y, rule("ct.1"), rule("ct.1"))
        self.centred("met1", x, y, STRAP, MCON_PAD_LENGTH)


def column_contacts(length):
    """Centres of contacts along a diffusion edge of the given length, 0 at its start."""
    usable = length - 2 * rule("licon.5a")
    count = max(1, (usable - CONTACT) // CONTACT_PITCH + 1)
    span = count * CONTACT + (count - 1) * rule("licon.2")
    start = (length - span) // 2 // GRID * GRID + CONTACT // 2
    return [start + index * CONTACT_PITCH for index in range(count)]


@dataclass
class MosRow:
    """One diffusion row of fingers, as drawn; x and y in database units."""

    kind: str
    width: int
    length: int
    columns: list
    gates: list
    y0: int
    y1: int
    strap: tuple
    x0: int = 0
    x1: int = 0
    nets: dict = field(default_factory=dict)


def mos_row(drawing, kind, w_um, l_um, gate_count, x0, y0, straps=None):
    """Draw GATE_COUNT fingers on one diffusion from x0 (its left edge) at y0 (its bottom).

    Every source and drain column gets contacts, li and mcon up to a metal1 strap; STRAPS
    optionally gives each column's strap extent (bottom, top) to reach tracks above or below.
    Gates are drawn over the diffusion with their end caps; bars and gate contacts are the caller's.
    """
    width, length = nm(w_um), nm(l_um)
    if width < rule("difftap.2"):
        raise ValueError(f"{kind} width {w_um} um is under the kit's {RULES['difftap.2']} um")
    if length < rule("poly.1a"):
        raise ValueError(f"{kind} length {l_um} um is under the kit's {RULES['poly.1a']} um")
    pitch = length + SD_INNER
    columns = [x0 + END_COLUMN + index * pitch for index in range(gate_count + 1)]
    gates = [columns[0] + pitch // 2 + index * pitch for index in range(gate_count)]
    x1 = columns[-1] + END_COLUMN
    y1 = y0 + width

    # diffusion, implant and well
    drawing.rect("diff", x0, y0, x1, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    enclosure = rule("nsd.5a")
    drawing.rect(implant, x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    if kind == "p":
        well = rule("difftap.8")
        drawing.rect("nwell", x0 - well, y0 - well, x1 + well, y1 + well)

    # gates with end caps
    for gate in gates:
        drawing.rect("poly", gate - length // 2, y0 - rule("poly.8"), gate + length // 2, y1 + rule("poly.8"))

    # contacts, li and metal1 on every column
    contacts = [y0 + offset for offset in column_contacts(width)]
    li_bottom = contacts[0] - CONTACT // 2 - rule("li.5")
    li_top = contacts[-1] + CONTACT // 2 + rule("li.5")
    shortfall = LI_COLUMN_MIN - (li_top - li_bottom)
    if shortfall > 0:
        li_bottom -= shortfall // 2 + shortfall % 2
        li_top += shortfall // 2
    first_mcon = li_bottom + LI_MCON_MARGIN + rule("ct.1") // 2
    last_mcon = li_top - LI_MCON_MARGIN - rule("ct.1") // 2
    mcons = list(range(first_mcon, last_mcon + 1, MCON_PITCH))
    slack = last_mcon - mcons[-1]
    mcons = [y + slack // 2 for y in mcons]
    strap_bottom = min(mcons[0] - rule("ct.1") // 2 - rule("m1.5"), (y0 + y1) // 2 - WIRE_END)
    strap_top = max(mcons[-1] + rule("ct.1") // 2 + rule("m1.5"), (y0 + y1) // 2 + WIRE_END)
    for index, x in enumerate(columns):
        for y in contacts:
            drawing.centred("licon", x, y, CONTACT, CONTACT)
        drawing.rect("li", x - CONTACT // 2, li_bottom, x + CONTACT // 2, li_top)
        for y in mcons:
            drawing.centred("mcon", x, y, rule("ct.1"), rule("ct.1"))
        bottom, top = strap_bottom, strap_top
        if straps and straps[index]:
            bottom, top = min(bottom, straps[index][0]), max(top, straps[index][1])
        drawing.rect("met1", x - STRAP // 2, bottom, x + STRAP // 2, top)
    return MosRow(kind, width, length, columns, gates, y0, y1, (strap_bottom, strap_top), x0, x1)


def row_width(l_um, gate_count):
    """Diffusion width of a row of GATE_COUNT fingers, in database units."""
    return 2 * SD_END + gate_count * nm(l_um) + (gate_count - 1) * SD_INNER


@dataclass
class Resistor:
    """One straight res_high_po, as drawn; boxes in database units."""

    model: str
    width: int
    length: int
    poly: kdb.Box
    body: kdb.Box
    heads: tuple


def resistor_model(w_um):
    """The subcircuit that Magic extracts for a res_high_po W_UM wide; widths with no model are refused."""
    width = nm(w_um)
    if width not in RES_MODELS:
        known = ", ".join(f"{value / 1000:g}" for value in RES_MODELS)
        raise ValueError(f"res_high_po width {w_um} um has no model in the kit, which models {known} um")
    return RES_MODELS[width]


def resistor(drawing, w_um, l_um, x0, y0, implants=True):
    """Draw a straight res_high_po with its poly's left edge at x0 and its body running up from y0.

    The body (poly.res, the length Magic extracts) is L_UM long, and a contact head on each end
    carries the kit's resistor contact slots with li, mcons and Metal1 over them. IMPLANTS=False
    leaves psdm, npc and rpm to the caller, who draws resistor_implants once over a row of resistors.
    Returns the resistor with the Metal1 of its bottom and top heads.
    """
    model = resistor_model(w_um)
    width, length = nm(w_um), nm(l_um)
    if length < RES_MIN_LENGTH:
        raise ValueError(f"res_high_po length {l_um} um is under the kit's {RULES['licon.2b']} um")
    x1, y1 = x0 + width, y0 + length
    poly = drawing.rect("poly", x0, y0 - RES_HEAD, x1, y1 + RES_HEAD)
    body = drawing.rect("poly.res", x0, y0, x1, y1)
    if implants:
        resistor_implants(drawing, poly)

    # contact slots across each head from the body's end (licon.1b by licon.1c), licon.8a inside
    # the poly's sides and licon.2c apart
    usable = width - 2 * rule("licon.8a") - rule("licon.1b")
    count = usable // RES_SLOT_PITCH + 1
    first = x0 + (width - (count - 1) * RES_SLOT_PITCH) // 2
    slots = [first + index * RES_SLOT_PITCH for index in range(count)]

    # li over the whole head and past the slots by li.5, mcons over each slot, Metal1 over the mcons
    heads = []
    for start, sign in ((y0, -1), (y1, 1)):
        end = start + sign * rule("licon.1c")
        for x in slots:
            drawing.rect("licon", x - rule("licon.1b") // 2, start, x + rule("licon.1b") // 2, end)
        li = drawing.rect("li", x0, start - sign * rule("li.5"), x1, start + sign * RES_HEAD)
        first_mcon = li.bottom + LI_MCON_MARGIN + rule("ct.1") // 2
        last_mcon = li.top - LI_MCON_MARGIN - rule("ct.1") // 2
        rows = list(range(first_mcon, last_mcon + 1, MCON_PITCH))
        slack = (last_mcon - rows[-1]) // 2 // GRID * GRID
        for x in slots:
            for y in rows:
                drawing.centred("mcon", x, y + slack, rule("ct.1"), rule("ct.1"))
        heads.append(drawing.rect("met1", slots[0] - STRAP // 2, rows[0] + slack - rule("ct.1") // 2 - rule("m1.5"),
                                  slots[-1] + STRAP // 2, rows[-1] + slack + rule("ct.1") // 2 + rule("m1.5")))
    return Resistor(model, width, length, poly, body, tuple(heads))


def resistor_implants(drawing, poly):
    """Draw psdm, npc and rpm over the resistor poly in box POLY with the kit's enclosures (rpm.3 to rpm.5)."""
    drawing.rect("psdm", *_enlarged(poly, rule("rpm.4")))
    drawing.rect("npc", *_enlarged(poly, rule("rpm.5")))

    # rpm grown about its centre to its least width
    marker = poly.enlarged(rule("rpm.3"), rule("rpm.3"))
    grow_x = max(0, rule("rpm.1a") - marker.width() + 2 * GRID - 1) // (2 * GRID) * GRID
    grow_y = max(0, rule("rpm.1a") - marker.height() + 2 * GRID - 1) // (2 * GRID) * GRID
    drawing.rect("rpm", *_enlarged(marker, grow_x, grow_y))


def _enlarged(box, dx, dy=None):
    dy = dx if dy is None else dy
    return box.left - dx, box.bottom - dy, box.right + dx, box.top + dy


def gate_bar(drawing, row, first, last, side, contacts=(), metal=()):
    """Join gates FIRST to LAST of a row with a poly bar above ("top") or below ("bottom") it.

    CONTACTS lists x positions of poly contacts on the bar, each with an li pad; METAL lists
    those of them that also get an mcon and a metal1 pad. Returns the bar's centre line y.
    """
    half = row.length // 2
    if side == "top":
        y_bar0 = row.y1 + GATE_GAP
    else:
        y_bar0 = row.y0 - GATE_GAP - BAR
    y_mid = y_bar0 + BAR // 2
    x_left = row.gates[first] - half
    x_right = row.gates[last] + half
    for x in contacts:
        x_left = min(x_left, x - CONTACT // 2 - rule("licon.8a"))
        x_right = max(x_right, x + CONTACT // 2 + rule("licon.8a"))
    drawing.rect("poly", x_left, y_bar0, x_right, y_bar0 + BAR)
    for index in range(first, last + 1):
        gate = row.gates[index]
        if side == "top":
            drawing.rect("poly", gate - half, row.y1, gate + half, y_bar0)
        else:
            drawing.rect("poly", gate - half, y_bar0 + BAR, gate + half, row.y0)
    for x in contacts:
        drawing.centred("licon", x, y_mid, CONTACT, CONTACT)
        drawing.centred("li", x, y_mid, 2 * LI_PAD_HALF, CONTACT)
        enclosure = rule("licon.15")
        drawing.centred("npc", x, y_mid, CONTACT + 2 * enclosure, CONTACT + 2 * enclosure)
    for x in metal:
        drawing.mcon(x, y_mid)
    return y_mid


def ring(drawing, box, kind, width=None):
    """A closed guard ring of tap diffusion, contacts, li and metal1 around BOX (its inner edge).

    Kind "p" draws p+ tap in the substrate, kind "n" draws n+ tap in an n-well that covers the
    ring and everything inside it. Returns the outer box of the ring's metal1.
    """
    tap_width = width or TAP_WIDTH
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    outer = kdb.Box(x1 - tap_width, y1 - tap_width, x2 + tap_width, y2 + tap_width)
    frame = kdb.Region(outer) - kdb.Region(box)
    drawing.cell.shapes(drawing.index["tap"]).insert(frame)
    implant = "psdm" if kind == "p" else "nsdm"
    enclosure = rule("nsd.5a")
    inner_implant = box.enlarged(-enclosure, -enclosure)
    outer_implant = outer.enlarged(enclosure, enclosure)
    drawing.cell.shapes(drawing.index[implant]).insert(kdb.Region(outer_implant) - kdb.Region(inner_implant))
    if kind == "n":
        well = rule("difftap.10")
        drawing.rect("nwell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    drawing.cell.shapes(drawing.index["li"]).insert(frame)
    drawing.cell.shapes(drawing.index["met1"]).insert(frame)

    # contacts and mcons along each side, clear of the corners
    middle = tap_width // 2
    sides = [
        (x1, y1 - tap_width + middle, x2, y1 - tap_width + middle, True),
        (x1, y2 + middle, x2, y2 + middle, True),
        (x1 - tap_width + middle, y1, x1 - tap_width + middle, y2, False),
        (x2 + middle, y1, x2 + middle, y2, False),
    ]
    for ax, ay, bx, by, horizontal in sides:
        length = (bx - ax) if horizontal else (by - ay)
        for offset in spread(length, CONTACT, CONTACT_PITCH):
            x, y = (ax + offset, ay) if horizontal else (ax, ay + offset)
            drawing.centred("licon", x, y, CONTACT, CONTACT)
        for offset in spread(length, rule("ct.1"), MCON_PITCH):
            x, y = (ax + offset, ay) if horizontal else (ax, ay + offset)
            drawing.centred("mcon", x, y, rule("ct.1"), rule("ct.1"))
    return outer


def tap_strip(drawing, box):
    """An n+ tap strip over BOX with contacts, li and Metal1, the cuts in a line along its longer side."""
    drawing.rect("tap", box.left, box.bottom, box.right, box.top)
    enclosure = rule("nsd.5a")
    drawing.rect("nsdm", box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)
    drawing.rect("li", box.left, box.bottom, box.right, box.top)
    drawing.rect("met1", box.left, box.bottom, box.right, box.top)
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    middle = box.center()
    for size, pitch, layer in ((CONTACT, CONTACT_PITCH, "licon"), (rule("ct.1"), MCON_PITCH, "mcon")):
        for offset in spread(length, size, pitch):
            if horizontal:
                drawing.centred(layer, box.left + offset, middle.y, size, size)
            else:
                drawing.centred(layer, middle.x, box.bottom + offset, size, size)
    return box


def spread(length, size, pitch):
    """Centres of cuts of SIZE at PITCH filling LENGTH, kept CUT_END_MARGIN from both ends."""
    usable = length - 2 * CUT_END_MARGIN
    if usable < size:
        return []
    count = (usable - size) // pitch + 1
    span = (count - 1) * pitch
    # centred exactly where LENGTH is a multiple of 10 nm, as on every mirrored side
    start = (length - span) // 2 // GRID * GRID
    return [start + index * pitch for index in range(count)]
