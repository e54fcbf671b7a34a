"""SG13G2 layers, rules and MOS drawing."""

import importlib
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

NAME = "sg13g2"
TECHNOLOGY = "sg13g2"
NFET = "sg13_lv_nmos"
PFET = "sg13_lv_pmos"
VDD = 1.2
# suffix of a size in um in a netlist; the kit's models take every size with its unit
MICRON = "u"
LIBRARY = "SG13_dev"


class LibraryMissing(ImportError):
    """The kit's PCell library SG13_dev could not be registered."""


def _pycell_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibraryMissing("PDK_ROOT is not set, so the SG13G2 PCell library SG13_dev can't be found")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]


def _load_library():
    """Import sg13g2_pycell_lib, which registers SG13_dev, and keep its psutil warnings off the screen.

    The warnings come from KLayout's own logger, which writes to file descriptor 1, so that
    descriptor is caught in a file while the library loads and everything else it printed is
    passed on. The library writes preprocessed copies of its modules into the temporary folder
    under fixed names, so each process gets a folder of its own, lest two builds share a file.
    """
    if kdb.Library.library_by_name(LIBRARY) is not None:
        return
    paths = _pycell_paths()
    missing = [str(path) for path in paths if not path.is_dir()]
    if missing:
        raise LibraryMissing(f"the SG13G2 PCell library SG13_dev can't be loaded: {', '.join(missing)} does not exist")
    for path in reversed(paths):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # load with stdout caught and a private temporary folder
    sys.stdout.flush()
    saved_stdout, saved_tempdir = os.dup(1), tempfile.tempdir
    with tempfile.TemporaryFile() as caught, tempfile.TemporaryDirectory() as private:
        os.dup2(caught.fileno(), 1)
        tempfile.tempdir = private
        try:
            importlib.import_module("sg13g2_pycell_lib")
        finally:
            sys.stdout.flush()
            os.dup2(saved_stdout, 1)
            os.close(saved_stdout)
            tempfile.tempdir = saved_tempdir
            caught.seek(0)
            for line in caught.read().decode(errors="replace").splitlines():
                if "Python package 'psutil' not found" not in line:
                    print(line)
    if kdb.Library.library_by_name(LIBRARY) is None:
        raise LibraryMissing(f"sg13g2_pycell_lib was imported from {paths[0]} but registered no library {LIBRARY}")


_load_library()

# layer map (GDS layer, datatype) from the kit's layer table (SG13G2 Layout Rules, Layer Table).
# The generators name layers by their SKY130 roles, which map one level up the SG13G2 stack:
# diff and tap are Activ, poly is GatPoly, licon is Cont, li is Metal1, mcon is Via1, met1 is
# Metal2, via1 is Via2, met2 is Metal3, via2 is Via3 and met3 is Metal4. psdm is pSD; n+ needs
# no drawn layer (nSD is what pSD leaves) and SG13G2 has no nitride poly cut, so nsdm and npc
# draw nothing. Pins are datatype 2 and labels are text on datatype 25, which both Magic and
# the kit's LVS read as port names.
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "licon": (6, 0),
    "li": (8, 0),
    "mcon": (19, 0),
    "met1": (10, 0),
    "via1": (29, 0),
    "met2": (30, 0),
    "via2": (49, 0),
    "met3": (50, 0),
    "nsdm": None,
    "psdm": (14, 0),
    "npc": None,
    "li.label": (8, 25),
    "li.pin": (8, 2),
    "met1.label": (10, 25),
    "met2.label": (30, 25),
    "met3.label": (50, 25),
    "met1.pin": (10, 2),
    "met2.pin": (30, 2),
    "met3.pin": (50, 2),
}

# the kit's name of each layer, as its layer properties file spells it
LAYER_NAMES = {
    "nwell": "NWell.drawing",
    "diff": "Activ.drawing",
    "tap": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "licon": "Cont.drawing",
    "li": "Metal1.drawing",
    "mcon": "Via1.drawing",
    "met1": "Metal2.drawing",
    "via1": "Via2.drawing",
    "met2": "Metal3.drawing",
    "via2": "Via3.drawing",
    "met3": "Metal4.drawing",
    "psdm": "pSD.drawing",
    "li.label": "Metal1.text",
    "li.pin": "Metal1.pin",
    "met1.label": "Metal2.text",
    "met2.label": "Metal3.text",
    "met3.label": "Metal4.text",
    "met1.pin": "Metal2.pin",
    "met2.pin": "Metal3.pin",
    "met3.pin": "Metal4.pin",
}

# layers of the own latch-up and wide-metal checks; met4 is Metal5, one level up as above, and
# the rest have no SKY130 role, so they go by their own names
LAYERS.update({"met4": (67, 0), "topmetal2": (134, 0), "nsd.block": (7, 21), "pwell.block": (46, 21), "ind": (27, 0)})
LAYER_NAMES.update({"met4": "Metal5.drawing", "topmetal2": "TopMetal2.drawing", "nsd.block": "nSD.block",
                    "pwell.block": "PWell.block", "ind": "IND.drawing"})

# layers of the ring check, by name in LAYERS; both are Activ here, see device_diffusion
RING_LAYER = "tap"                                         # guard rings, closed ones have a hole
DEVICE_LAYER = "diff"                                      # device diffusion

# design rules in um, by their names in the SG13G2 Layout Rules
RULES = {
    "NW.c": 0.31,         # NWell enclosure of P+Activ
    "NW.e": 0.24,         # NWell enclosure of an NWell tie
    "NW.f": 0.24,         # NWell space to a substrate tie
    "Act.b": 0.21,        # Activ space
    "Gat.a": 0.13,        # GatPoly width
    "Gat.c": 0.18,        # GatPoly extension over Activ
    "Gat.d": 0.07,        # GatPoly space to Activ
    "pSD.c1": 0.03,       # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,        # pSD space to unrelated N+Activ in PWell
    "pSD.i": 0.30,        # pSD enclosure of a PFET gate
    "pSD.j": 0.30,        # pSD space to an NFET gate
    "Cnt.a": 0.16,        # Cont size
    "Cnt.b": 0.18,        # Cont space
    "Cnt.c": 0.07,        # Activ enclosure of Cont
    "Cnt.d": 0.07,        # GatPoly enclosure of Cont
    "Cnt.e": 0.14,        # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,        # Cont on Activ space to GatPoly
    "M1.b": 0.18,         # Metal1 space
    "M1.c1": 0.05,        # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,         # Metal1 area, um2
    "V1.a": 0.19,         # Via1 size
    "V1.b": 0.22,         # Via1 space
    "V1.c": 0.01,         # Metal1 enclosure of Via1
    "V1.c1": 0.05,        # Metal1 endcap enclosure of Via1
    "M2.a": 0.20,         # Metal2 width
    "M2.b": 0.21,         # Metal2 space
    "M2.c": 0.005,        # Metal2 enclosure of Via1
    "M2.c1": 0.05,        # Metal2 endcap enclosure of Via1
    "M2.d": 0.144,        # Metal2 area, um2
    "V2.a": 0.19,         # Via2 size
    "V2.c": 0.005,        # Metal2 enclosure of Via2
    "V2.c1": 0.05,        # Metal2 endcap enclosure of Via2
    "M3.a": 0.20,         # Metal3 width
    "M3.b": 0.21,         # Metal3 space
    "M3.c": 0.005,        # Metal3 enclosure of Via2
    "M3.c1": 0.05,        # Metal3 endcap enclosure of Via2
    "M3.d": 0.144,        # Metal3 area, um2
    "V3.a": 0.19,         # Via3 size
    "V3.c": 0.005,        # Metal3 enclosure of Via3
    "V3.c1": 0.05,        # Metal3 endcap enclosure of Via3
    "M4.a": 0.20,         # Metal4 width
    "M4.b": 0.21,         # Metal4 space
    "M4.c": 0.005,        # Metal4 enclosure of Via3
    "M4.c1": 0.05,        # Metal4 endcap enclosure of Via3
}

# The generators ask for rules by their SKY130 names. Each is answered here by the SG13G2 rule
# of the same role on the mapped layers.
RULES.update({
    "difftap.2": 2 * RULES["Cnt.c"] + RULES["Cnt.a"],     # least finger, one contact tall; see mos_row
    "difftap.3": RULES["Act.b"],                          # diffusion space
    "difftap.8": RULES["NW.c"],                           # n-well enclosure of p+ diffusion
    "difftap.10": RULES["NW.e"],                          # n-well enclosure of n+ tap
    "difftap.11": RULES["NW.f"],                          # n-well space to p+ tap
    "nsd.5a": RULES["pSD.i"],                             # implant enclosure, as the PCell's pSD past a PFET gate
    "licon.8": RULES["Cnt.d"],                            # poly enclosure of contact
    "licon.8a": RULES["Cnt.d"],                           # poly enclosure of contact, one direction
    "licon.15": 0.0,                                      # npc enclosure; npc draws nothing here
    "ct.1": RULES["V1.a"],                                # mcon (Via1) size
    "m1.2": RULES["M2.b"],                                # met1 (Metal2) space
    "m2.2": RULES["M3.b"],                                # met2 (Metal3) space
    "m3.2": RULES["M4.b"],                                # met3 (Metal4) space
})


def nm(value_um):
    """Round a length in um to the 5 nm grid, in database units of 1 nm."""
    return int(round(value_um * 200)) * 5


def rule(name):
    """A length rule in database units."""
    return nm(RULES[name])


def _least_length(area_um2, width):
    """The least length in nm, on the grid, of a wire WIDTH nm wide that holds AREA_UM2."""
    length = -(-int(round(area_um2 * 1e6)) // width)
    return -(-length // GRID) * GRID


# database unit in um, so that coordinates are in nm
DATABASE_UNIT = 0.001
GRID = 5

# contacts and diffusion rows, as the PCells draw them
CONTACT = rule("Cnt.a")
CONTACT_PITCH = rule("Cnt.a") + rule("Cnt.b")
MCON_PITCH = rule("V1.a") + rule("V1.b")
END_CONTACT_ENCLOSURE = rule("Cnt.c")                      # diffusion past the outer contacts
SD_INNER = 2 * rule("Cnt.f") + CONTACT                     # diffusion between two gates
SD_END = rule("Cnt.f") + CONTACT + END_CONTACT_ENCLOSURE   # diffusion past the outer gates
END_COLUMN = END_CONTACT_ENCLOSURE + CONTACT // 2          # diffusion edge to the outer column's centre
LEAST_FINGER = rule("difftap.2")                           # narrower fingers change the PCell's shape
BAR = CONTACT + 2 * rule("Cnt.d")                          # poly bar height
LI_COLUMN = rule("V1.a") + 2 * rule("V1.c")                # Metal1 over a contact column, a Via1 wide
LI_COLUMN_MIN = _least_length(RULES["M1.d"], LI_COLUMN)    # Metal1 over a contact column, its least length
LI_MCON_MARGIN = rule("V1.c1")                             # Metal1 past the end Via1s of a column
TAP_WIDTH = CONTACT + 2 * rule("Cnt.c")                    # ring and tap strip width
CUT_END_MARGIN = rule("V1.b")                              # ring cuts clear of a side's ends, so cuts round a corner keep apart
RING_IMPLANT = rule("pSD.c1")                              # pSD past a p+ ring on both sides

# contact and via pads
STRAP = SD_INNER + rule("Gat.a") - rule("M2.b")           # Metal2 strap over a contact column, M2.b apart at the least pitch
MCON_PAD_LENGTH = _least_length(RULES["M2.d"], STRAP)      # Metal2 pad over a lone Via1, for M2.d
# diffusion edge to poly bar, so that a gate's Metal2 pad over a column keeps M2.b from the
# column's strap, which stretches past the narrowest finger to its least area
GATE_GAP = MCON_PAD_LENGTH - (LEAST_FINGER + BAR) // 2 + rule("M2.b")
MCON_LANDING = _least_length(RULES["M1.d"], math.isqrt(round(RULES["M1.d"] * 1e6)))  # Metal1 square under a lone Via1, for M1.d
POLY_CONTACT_LI_EXTENSION = rule("M1.c1")                  # Metal1 past a poly contact along its bar
LI_PAD_HALF = CONTACT // 2 + POLY_CONTACT_LI_EXTENSION     # Metal1 pad over a poly contact, half length
VIA1_PAD_HALF = rule("V2.a") // 2 + rule("V2.c1")          # Via2 pad half length, Metal2 and Metal3
VIA1_PAD_SHORT = rule("V2.a") // 2 + rule("V2.c")          # Via2 pad half width
VIA2_PAD_HALF = rule("V3.a") // 2 + rule("V3.c1")          # Via3 pad half length on Metal3
M3_PAD_HALF = rule("V3.a") // 2 + rule("M4.c1")            # Via3 pad half length on Metal4
WIRE_END = max(VIA1_PAD_HALF, VIA2_PAD_HALF)               # wire past the centre of its end via

# tracks, bars and shields
TRACK = 2 * VIA1_PAD_HALF                                  # Metal3 track width, as tall as a Via2 pad
TRACK_PITCH = TRACK + rule("m2.2")                         # Metal3 tracks side by side
M3_TRACK = rule("M4.a")                                    # Metal4 trunk width
JOG_WIDTH = rule("M3.a")                                   # Metal3 jog between tracks at a crossing
M2_BAR = TRACK                                             # Metal3 bar over source or drain straps
STACK_LANDING = _least_length(RULES["M3.d"], TRACK)        # Metal3 between a Via2 and a Via3 on one spot, for M3.d
SHIELD_WIDTH = 300                                         # Metal3 shield beside a pair of tracks
RING_TIE = 300                                             # Metal2 tie to the outer ring, its width

# crossovers and pair routing
BRIDGE_OFFSET = 460                                        # crossing to its Metal4 bridge vias
SHIELD_GAP = 510                                           # shield to the tracks it screens, to load them lightly
# a crossing's bridge clears the clock trunk on the axis, and the pair's trunks clear its bridges
CLEAR_OF_AXIS = BRIDGE_OFFSET + M3_PAD_HALF + rule("m3.2") + M3_TRACK // 2
TRUNK_OFFSET = BRIDGE_OFFSET + M3_PAD_HALF + rule("m3.2") + M3_PAD_HALF
# a drain's Via2 pad stays on its own piece of track, past the gap at a crossing
DRAIN_CLEARANCE = BRIDGE_OFFSET - VIA2_PAD_HALF + VIA1_PAD_SHORT
GATE_STACK_OFFSET = -(-(STRAP + rule("m1.2")) // (2 * GRID)) * GRID  # cross pair's gate stacks from the axis
CROSS_SHIELD_OFFSET = 450                                  # cross pair's gate bar to its inner shield
PAIR_SHIELD_OFFSET = 400                                   # pair row's top edge to its inner shield
GATE_TRACK_OFFSET = MCON_PAD_LENGTH // 2 + rule("m1.2") + VIA1_PAD_HALF  # gate bar to the near gate track
DUMMY_CONTACT_OFFSET = 100                                 # dummy gate contact past the row's end
DUMMY_LEAD_END = 300                                       # dummy Metal1 lead end past the row's end
PORT_LENGTH = 400                                          # port box along a track from its end

# block floorplan
RING_MARGIN = RING_IMPLANT + rule("pSD.j")                 # guard ring or tap strip to its neighbours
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

# check the chosen values against the rules
assert GATE_GAP >= rule("Gat.d") and GATE_GAP + rule("Cnt.d") >= rule("Cnt.e")
# a gate contact's Metal1 clears the Metal1 of a column stretched for its area
assert GATE_GAP - (LI_COLUMN_MIN - LEAST_FINGER) // 2 - (MCON_LANDING - BAR) // 2 >= rule("M1.b")
assert LI_COLUMN * LI_COLUMN_MIN / 1e6 >= RULES["M1.d"] and MCON_LANDING ** 2 / 1e6 >= RULES["M1.d"]
assert STRAP * MCON_PAD_LENGTH / 1e6 >= RULES["M2.d"]
assert STRAP >= rule("V1.a") + 2 * rule("M2.c1") and MCON_LANDING >= rule("V1.a") + 2 * rule("V1.c1")
assert SD_INNER + rule("Gat.a") - STRAP >= rule("M2.b")
assert 2 * GATE_STACK_OFFSET - STRAP >= rule("M2.b") and 2 * GATE_STACK_OFFSET - MCON_LANDING >= rule("M1.b")
assert SHIELD_GAP - TRACK // 2 - SHIELD_WIDTH // 2 >= rule("M3.b")
assert BRIDGE_OFFSET - VIA2_PAD_HALF - JOG_WIDTH // 2 >= rule("M3.b")
assert DRAIN_CLEARANCE >= VIA1_PAD_SHORT + JOG_WIDTH // 2 + rule("M3.b")
assert RING_MARGIN >= RING_IMPLANT + rule("pSD.d") and RING_MARGIN >= rule("Act.b")


class Drawing:
    """Rectangles, vias and labels on one cell, in database units."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.layout.technology_name = TECHNOLOGY
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items() if spec is not None}
        self.vias = {"via1": set(), "via2": set()}

    def rect(self, layer, x1, y1, x2, y2):
        """Draw a rectangle on a role's layer; a role that SG13G2 does not need draws nothing."""
        if any(value % GRID for value in (x1, y1, x2, y2)):
            raise ValueError(f"{layer} rectangle ({x1}, {y1}, {x2}, {y2}) nm is off the {GRID} nm grid")
        box = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if layer in self.index:
            self.cell.shapes(self.index[layer]).insert(box)
        return box

    def centred(self, layer, x, y, width, height):
        return self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def region(self, layer, region):
        if layer in self.index:
            self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[f"{layer}.label"]).insert(kdb.Text(text, kdb.Trans(x, y)))

    def pin(self, layer, text, box):
        """Label a port on metal in this cell, with a pin shape over the label."""
        self.cell.shapes(self.index[f"{layer}.pin"]).insert(box)
        self.label(layer, text, box.center().x, box.center().y)

    def via1(self, x, y, horizontal=True):
        """A Via2 with Metal2 and Metal3 pads; the endcaps run along the given direction."""
        half = rule("V2.a") // 2
        self.centred("via1", x, y, 2 * half, 2 * half)
        long, short = VIA1_PAD_HALF, VIA1_PAD_SHORT
        if horizontal:
            self.rect("met1", x - long, y - short, x + long, y + short)
            self.rect("met2", x - long, y - short, x + long, y + short)
        else:
            self.rect("met1", x - short, y - long, x + short, y + long)
            self.rect("met2", x - short, y - long, x + short, y + long)
        self._stacked("via1", x, y)

    def via2(self, x, y, horizontal=True):
        """A Via3 with Metal3 and Metal4 pads; Metal4 takes its endcaps up and down, along the trunks."""
        half = rule("V3.a") // 2
        self.centred("via2", x, y, 2 * half, 2 * half)
        long, short = VIA2_PAD_HALF, half + rule("V3.c")
        if horizontal:
            self.rect("met2", x - long, y - short, x + long, y + short)
        else:
            self.rect("met2", x - short, y - long, x + short, y + long)
        across = max(half + rule("M4.c"), M3_TRACK // 2)
        self.rect("met3", x - across, y - M3_PAD_HALF, x + across, y + M3_PAD_HALF)
        self._stacked("via2", x, y)

    def _stacked(self, via, x, y):
        """Widen the Metal3 where a Via2 and a Via3 meet on one spot with no more Metal3 there than their pads.

        Such a stack is only a step between Metal2 and Metal4, and its pads alone are under
        M3.d. Metal3 drawn there before the second via (a track) is taken as the stack's wire.
        """
        other = "via2" if via == "via1" else "via1"
        if (x, y) in self.vias[other]:
            spot = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
            metal = kdb.Region(self.cell.shapes(self.index["met2"])).merged().interacting(spot)
            if metal.area() < RULES["M3.d"] * 1e6:
                self.centred("met2", x, y, STACK_LANDING, TRACK)
        self.vias[via].add((x, y))

    def mcon(self, x, y):
        """A Via1 with a Metal1 landing and a Metal2 pad, each of legal area."""
        self.centred("mcon", x, y, rule("V1.a"), rule("V1.a"))
        self.centred("li", x, y, MCON_LANDING, MCON_LANDING)
        self.centred("met1", x, y, STRAP, MCON_PAD_LENGTH)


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


def _um(value_nm):
    """A length in nm as a PCell parameter string in um."""
    return f"{value_nm / 1000:g}u"


def device(layout, kind, width, length, gate_count):
    """The SG13_dev nmos or pmos PCell of GATE_COUNT fingers, each WIDTH by LENGTH nm, in LAYOUT."""
    layout.technology_name = TECHNOLOGY
    params = {"w": _um(width * gate_count), "l": _um(length), "ng": str(gate_count)}
    cell = layout.create_cell("nmos" if kind == "n" else "pmos", LIBRARY, params)
    if cell is None:
        raise LibraryMissing(f"{LIBRARY} has no {'nmos' if kind == 'n' else 'pmos'} PCell")
    return cell


def device_columns(cell):
    """Centres of the contact columns and of the gates that a MOS PCell drew, in its own coordinates."""
    layout = cell.layout()
    contacts = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["licon"])))
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))).merged()
    columns = sorted({polygon.bbox().center().x for polygon in contacts.each()})
    gates = sorted({polygon.bbox().center().x for polygon in (poly & diffusion).each()})
    return columns, gates, diffusion.bbox()


def mos_row(drawing, kind, w_um, l_um, gate_count, x0, y0, straps=None):
    """Place the SG13_dev PCell of GATE_COUNT fingers with its diffusion from x0 (left) and y0 (bottom).

    The PCell draws the diffusion, the gates with their end caps and a contact column under
    Metal1 on every source and drain (and, for a pMOS, its pSD and NWell). Over each column
    this adds Metal1 a Via1 wide, Via1s and a Metal2 strap; STRAPS optionally gives each
    column's strap extent (bottom, top) to reach tracks above or below. Bars and gate contacts
    are the caller's. Fingers under LEAST_FINGER are refused: those that are no multiple of
    10 nm come out with no contacts, and the others with wider diffusion at the contacts.
    """
    width, length = nm(w_um), nm(l_um)
    if width < LEAST_FINGER:
        raise ValueError(f"{kind} finger width {w_um} um is under the kit's {RULES['difftap.2']:g} um")
    if length < rule("Gat.a"):
        raise ValueError(f"{kind} length {l_um} um is under the kit's {RULES['Gat.a']} um")
    if gate_count < 1:
        raise ValueError(f"{kind} row needs at least one gate, got {gate_count}")
    if width % (2 * GRID) or length % (2 * GRID) or abs(w_um * 1000 - width) > 1e-6 or abs(l_um * 1000 - length) > 1e-6:
        raise ValueError(f"{kind} finger {w_um} um by {l_um} um: sizes must be multiples of 10 nm, so that the "
                         f"centres of rows and gates stay on the {GRID} nm grid")
    pitch = length + SD_INNER
    columns = [x0 + END_COLUMN + index * pitch for index in range(gate_count + 1)]
    gates = [columns[0] + pitch // 2 + index * pitch for index in range(gate_count)]
    x1 = columns[-1] + END_COLUMN
    y1 = y0 + width

    # the PCell, and its columns as drawn
    cell = device(drawing.layout, kind, width, length, gate_count)
    drawn_columns, drawn_gates, diffusion = device_columns(cell)
    assert [x + x0 for x in drawn_columns] == columns, f"{cell.name} columns {drawn_columns}"
    assert [x + x0 for x in drawn_gates] == gates, f"{cell.name} gates {drawn_gates}"
    assert diffusion == kdb.Box(0, 0, x1 - x0, width), f"{cell.name} diffusion {diffusion}"
    drawing.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x0, y0)))

    # Metal1 over every column, stretched about the row's middle to its least area
    middle = (y0 + y1) // 2 // GRID * GRID
    li_bottom, li_top = y0, y1
    shortfall = LI_COLUMN_MIN - width
    if shortfall > 0:
        li_bottom = middle - LI_COLUMN_MIN // 2 // GRID * GRID
        li_top = li_bottom + LI_COLUMN_MIN

    # Via1s along the Metal1, and a Metal2 strap over them of at least a pad's area
    first_mcon = li_bottom + LI_MCON_MARGIN + rule("V1.a") // 2
    last_mcon = li_top - LI_MCON_MARGIN - rule("V1.a") // 2
    mcons = list(range(first_mcon, last_mcon + 1, MCON_PITCH))
    slack = (last_mcon - mcons[-1]) // 2 // GRID * GRID
    mcons = [y + slack for y in mcons]
    reach = max(WIRE_END, MCON_PAD_LENGTH // 2 // GRID * GRID)
    strap_bottom = min(mcons[0] - rule("V1.a") // 2 - rule("M2.c1"), middle - reach)
    strap_top = max(mcons[-1] + rule("V1.a") // 2 + rule("M2.c1"), strap_bottom + MCON_PAD_LENGTH, middle + reach)
    for index, x in enumerate(columns):
        drawing.rect("li", x - LI_COLUMN // 2, li_bottom, x + LI_COLUMN // 2, li_top)
        for y in mcons:
            drawing.centred("mcon", x, y, rule("V1.a"), rule("V1.a"))
        bottom, top = strap_bottom, strap_top
        if straps and straps[index]:
            bottom, top = min(bottom, straps[index][0]), max(top, straps[index][1])
        drawing.rect("met1", x - STRAP // 2, bottom, x + STRAP // 2, top)
    return MosRow(kind, width, length, columns, gates, y0, y1, (strap_bottom, strap_top), x0, x1)


def row_width(l_um, gate_count):
    """Diffusion width of a row of GATE_COUNT fingers, in database units."""
    return 2 * SD_END + gate_count * nm(l_um) + (gate_count - 1) * SD_INNER


def gate_bar(drawing, row, first, last, side, contacts=(), metal=()):
    """Join gates FIRST to LAST of a row with a GatPoly bar above ("top") or below ("bottom") it.

    CONTACTS lists x positions of poly contacts on the bar, each with a Metal1 pad; METAL lists
    those of them that also get a Via1 and a Metal2 pad. Returns the bar's centre line y.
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
        x_left = min(x_left, x - CONTACT // 2 - rule("Cnt.d"))
        x_right = max(x_right, x + CONTACT // 2 + rule("Cnt.d"))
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
    for x in metal:
        drawing.mcon(x, y_mid)
    return y_mid


def ring(drawing, box, kind, width=None):
    """A closed guard ring of Activ, contacts, Metal1 and Metal2 around BOX (its inner edge).

    Kind "p" draws p+ Activ (under pSD) in the substrate, kind "n" draws n+ Activ in an NWell
    that covers the ring and everything inside it. Returns the outer box of the ring's Metal2.
    """
    tap_width = width or TAP_WIDTH
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    outer = kdb.Box(x1 - tap_width, y1 - tap_width, x2 + tap_width, y2 + tap_width)
    frame = kdb.Region(outer) - kdb.Region(box)
    drawing.region("tap", frame)
    if kind == "p":
        implant = kdb.Region(outer.enlarged(RING_IMPLANT, RING_IMPLANT)) - kdb.Region(box.enlarged(-RING_IMPLANT, -RING_IMPLANT))
        drawing.region("psdm", implant)
    else:
        well = rule("NW.e")
        drawing.rect("nwell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    drawing.region("li", frame)
    drawing.region("met1", frame)

    # contacts and Via1s along each side, clear of the corners
    middle = tap_width // 2
    sides = [
        (x1, y1 - tap_width + middle, x2, y1 - tap_width + middle, True),
        (x1, y2 + middle, x2, y2 + middle, True),
        (x1 - tap_width + middle, y1, x1 - tap_width + middle, y2, False),
        (x2 + middle, y1, x2 + middle, y2, False),
    ]
    for ax, ay, bx, by, horizontal in sides:
        length = (bx - ax) if horizontal else (by - ay)
        for size, pitch, layer in ((CONTACT, CONTACT_PITCH, "licon"), (rule("V1.a"), MCON_PITCH, "mcon")):
            for offset in spread(length, size, pitch):
                x, y = (ax + offset, ay) if horizontal else (ax, ay + offset)
                drawing.centred(layer, x, y, size, size)
    return outer


def tap_strip(drawing, box):
    """An n+ tap strip over BOX with contacts, Metal1, Via1s and Metal2, the cuts in a line along its longer side."""
    drawing.rect("tap", box.left, box.bottom, box.right, box.top)
    drawing.rect("li", box.left, box.bottom, box.right, box.top)
    drawing.rect("met1", box.left, box.bottom, box.right, box.top)
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    middle = box.center()
    for size, pitch, layer in ((CONTACT, CONTACT_PITCH, "licon"), (rule("V1.a"), MCON_PITCH, "mcon")):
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


def device_diffusion(layout, cell):
    """The Activ of transistors under CELL, merged: Activ that a gate crosses, so that rings and taps are left out."""
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    return diffusion.interacting(poly)


# rppd resistors

# rules by their names in the SG13G2 Layout Rules
RULES.update({
    "Gat.b": 0.18,        # GatPoly space
    "Sal.c": 0.20,        # SalBlock extension over GatPoly
    "pSD.b": 0.31,        # pSD space
    "EXTB.c": 0.31,       # EXTBlock space to pSD
    "Rppd.a": 0.50,       # rppd GatPoly width
    "Rppd.b": 0.18,       # pSD enclosure of rppd GatPoly
    "Rppd.c": 0.20,       # SalBlock space to Cont, least and greatest
    "Rppd.d": 0.18,       # EXTBlock enclosure of rppd GatPoly
    "Rppd.e": 0.50,       # rppd SalBlock length
})

# Magic takes an rppd from its PolyRes body under SalBlock, pSD and EXTBlock; no SKY130 role
# stands for those three layers, so they go by their own names
LAYERS.update({"salblock": (28, 0), "extblock": (111, 0), "poly.res": (128, 0)})
LAYER_NAMES.update({"salblock": "SalBlock.drawing", "extblock": "EXTBlock.drawing", "poly.res": "PolyRes.drawing"})

RES_CELL = "rppd"
RES_WIDTH_IN_MODEL = False                                 # one model, so a subcircuit gives w and l
RES_MIN_WIDTH = rule("Rppd.a")
RES_MIN_LENGTH = rule("Rppd.e")                            # the body is as long as its SalBlock
RES_HEAD = rule("Rppd.c") + CONTACT + rule("Cnt.d")        # poly past the body at each end, as the PCell draws it
RES_SALBLOCK = rule("Sal.c")                               # SalBlock past the bodies' sides
RES_IMPLANT = max(rule("Rppd.b"), rule("Rppd.d"), RES_SALBLOCK)  # pSD and EXTBlock past the poly, over the SalBlock
# body to body in a row, so that an end tap's pin keeps M3.b from the Via2 pad of the dummy
# beside it at the least width
RES_SPACE = max(rule("Gat.b"), 2 * (PIN_SIZE // 2 + rule("M3.b") + VIA1_PAD_SHORT) - RES_MIN_WIDTH)
# poly to a p+ ring, so that the row's EXTBlock keeps EXTB.c from the ring's pSD
RES_TAP_SPACE = RES_IMPLANT + rule("EXTB.c") + RING_IMPLANT

# check the chosen values against the rules
assert RES_SPACE + 2 * (rule("Cnt.d") - rule("M1.c1")) >= rule("M2.b")
assert RES_TAP_SPACE - RES_IMPLANT - RING_IMPLANT >= rule("pSD.b")


@dataclass
class Resistor:
    """One straight rppd, as placed; boxes in database units."""

    model: str
    width: int
    length: int
    poly: kdb.Box
    body: kdb.Box
    heads: tuple


def resistor_model(w_um):
    """The subcircuit of an rppd W_UM wide; widths under Rppd.a or off the 10 nm grid are refused.

    The array centres its vias on the body, so a width must halve onto the 5 nm grid.
    """
    width = nm(w_um)
    if width < RES_MIN_WIDTH:
        raise ValueError(f"rppd width {w_um} um is under the kit's {RULES['Rppd.a']} um")
    if abs(w_um * 1000 - width) > 1e-6 or width % (2 * GRID):
        raise ValueError(f"rppd width {w_um} um is no multiple of {2 * GRID} nm")
    return RES_CELL


def resistor(drawing, w_um, l_um, x0, y0, implants=True):
    """Place an unbent rppd from the SG13_dev PCell with its poly's left edge at x0 and its body running up from y0.

    The PCell draws the body (PolyRes, the length Magic extracts), a head at each end with a
    contact bar under Metal1, and its own pSD, SalBlock and EXTBlock. Via1s and a Metal2 pad are
    added over each head. IMPLANTS=False is for a row, over which the caller draws
    resistor_implants once, so that the gaps between the units' implants close.
    Returns the resistor with the Metal2 of its bottom and top heads.
    """
    model = resistor_model(w_um)
    width, length = nm(w_um), nm(l_um)
    if length < RES_MIN_LENGTH:
        raise ValueError(f"rppd length {l_um} um is under the kit's {RULES['Rppd.e']} um")
    if abs(l_um * 1000 - length) > 1e-6:
        raise ValueError(f"rppd length {l_um} um is off the {GRID} nm grid")
    drawing.layout.technology_name = TECHNOLOGY
    cell = drawing.layout.create_cell(RES_CELL, LIBRARY, {"w": _um(width), "l": _um(length), "b": "0"})
    if cell is None:
        raise LibraryMissing(f"{LIBRARY} has no {RES_CELL} PCell")
    drawing.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x0, y0)))
    poly = kdb.Box(x0, y0 - RES_HEAD, x0 + width, y0 + length + RES_HEAD)
    drawn = cell.bbox_per_layer(drawing.index["poly"]).moved(x0, y0)
    if drawn != poly:
        raise ValueError(f"{LIBRARY} drew the rppd poly at {drawn}, where RES_HEAD puts it at {poly}")
    if implants:
        resistor_implants(drawing, poly)

    # Via1s along each head's Metal1, V1.c inside its ends, under a Metal2 pad of M2.d
    heads = []
    for head in sorted((shape.box.moved(x0, y0) for shape in cell.each_shape(drawing.index["li"])),
                       key=lambda box: box.bottom):
        centre = head.center()
        count = (head.width() - 2 * rule("V1.c") - rule("V1.a")) // MCON_PITCH + 1
        for index in range(count):
            drawing.centred("mcon", centre.x + (2 * index - count + 1) * MCON_PITCH // 2, centre.y,
                            rule("V1.a"), rule("V1.a"))
        height = max(head.height(), -(-_least_length(RULES["M2.d"], head.width()) // (2 * GRID)) * 2 * GRID)
        heads.append(drawing.rect("met1", head.left, centre.y - height // 2, head.right, centre.y + height // 2))
    return Resistor(model, width, length, poly, kdb.Box(x0, y0, x0 + width, y0 + length), tuple(heads))


def resistor_implants(drawing, poly):
    """Draw pSD, EXTBlock and SalBlock over the rppd poly in box POLY (Rppd.b, Rppd.d, Sal.c), the SalBlock over the bodies."""
    drawing.rect("psdm", *_enlarged(poly, RES_IMPLANT))
    drawing.rect("extblock", *_enlarged(poly, RES_IMPLANT))
    drawing.rect("salblock", poly.left - RES_SALBLOCK, poly.bottom + RES_HEAD, poly.right + RES_SALBLOCK,
                 poly.top - RES_HEAD)


def _enlarged(box, margin):
    return box.left - margin, box.bottom - margin, box.right + margin, box.top + margin
