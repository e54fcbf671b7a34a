"""Devices and nets of an SG13G2 layout, from the kit's LVS derivations."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from surpa.extract.schematic import DEVICE_TERMINALS

# the kit's KLayout LVS deck, whose layer definitions give the GDS numbers
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs")
DEFINITIONS = DECK / "rule_decks" / "layers_definitions.lvs"

# metal layers of the deck, bottom up, with the vias above each and the ITF names
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
VIAS = ("via1", "via2", "via3", "via4", "topvia1", "topvia2")
ITF_NAMES = {"poly": "GatPoly", "diffusion": "Activ", "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3",
             "metal4": "Metal4", "metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}

# the deck's MOS extractions, each with the gate, diffusion and well that define it
MOS = {
    "sg13_lv_nmos": ("ngate_lv", "nsd_fet", "pwell"),
    "sg13_hv_nmos": ("ngate_hv", "nsd_fet", "pwell"),
    "sg13_lv_pmos": ("pgate_lv", "psd_fet", "nwell_drw"),
    "sg13_hv_pmos": ("pgate_hv", "psd_fet", "nwell_drw"),
}
RESISTORS = ("rppd",)

# the text that marks RF transistors, which the own extractor does not handle
RF_LABEL = re.compile(r"(?i)^rf[np]mos")


class LayoutError(ValueError):
    """A layout that can't be read or holds something the extractor can't handle."""


@dataclass
class Device:
    """One extracted device: its class, nets by terminal, drawn sizes in um, and terminal shapes."""
    index: int
    model: str
    nets: dict                      # terminal name: layout net
    width: float
    length: float
    shapes: dict = field(default_factory=dict)   # terminal name: {layer name: Region}


@dataclass
class Extracted:
    layout: kdb.Layout
    cell: kdb.Cell
    l2n: kdb.LayoutToNetlist
    regions: dict                   # layer name: Region
    circuit: kdb.Circuit
    devices: list
    labels: list                    # (text, metal, DPoint) of the top cell
    errors: list                    # the device extraction's complaints

    def net_shapes(self, net, layer):
        """The shapes of NET on LAYER, merged."""
        return self.l2n.shapes_of_net(net, self.regions[layer], True).merged()


def deck_layers(pdk_root=None):
    """{name: (layer, datatype)} of the kit deck's original layers, polygons and labels alike."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's LVS deck can't be found")
    path = Path(root) / DEFINITIONS
    if not path.is_file():
        raise LayoutError(f"the kit's LVS layer definitions {path} do not exist")
    found = dict(((name, (int(layer), int(datatype))) for name, layer, datatype in
                  re.findall(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", path.read_text(), re.M)))
    if not found:
        raise LayoutError(f"{path} defines no layers")
    return found


def extract(gds, cell_name, pdk_root=None):
    """Read GDS, flatten CELL_NAME and extract its devices and nets as the kit's deck derives them."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"layout {gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"layout {gds} can't be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"layout {gds} has no cell {cell_name}")

    numbers = deck_layers(pdk_root)

    # ports are the top cell's own labels, read before the subcells are flattened into it
    placed = []
    for metal in METALS:
        index = layout.find_layer(*numbers[f"{metal}_text"])
        if index is not None:
            placed += [(shape.text_string, metal, kdb.DPoint(shape.text_dpos.x, shape.text_dpos.y))
                       for shape in cell.shapes(index).each() if shape.is_text()]
    cell.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    l2n.name = cell_name

    def original(name):
        if name not in numbers:
            raise LayoutError(f"the kit's LVS deck defines no layer {name}")
        return l2n.make_polygon_layer(layout.layer(*numbers[name])).merged()

    def texts(name):
        if name not in numbers:
            raise LayoutError(f"the kit's LVS deck defines no label layer {name}")
        return l2n.make_text_layer(layout.layer(*numbers[name]), name)

    regions = _derived(original, cell, layout)
    rf = [text.string for text in texts("text_drw").each() if RF_LABEL.match(text.string)]
    if rf:
        raise LayoutError(f"{cell_name} marks RF transistors ({rf[0]}), which the own extractor does not handle")
    labels = {f"{metal}_text": texts(f"{metal}_text") for metal in METALS}

    # register every layer that carries nets, then the devices, then the connections
    for name, region in regions.items():
        l2n.register(region, name)
    for model, (gate, diffusion, well) in MOS.items():
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(model), {
            "SD": regions[diffusion], "G": regions[gate], "tS": regions[diffusion], "tD": regions[diffusion],
            "tG": regions["poly_con"], "W": regions[well]})
    l2n.extract_devices(_ResistorExtractor("rppd"), {
        "R": regions["rppd_res"], "C": regions["rppd_ports"], "W": regions["rppd_sub"]})
    _connect(l2n, regions, labels)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.case_sensitive = False
    netlist.make_top_level_pins()
    circuit = next((circuit for circuit in netlist.each_circuit() if circuit.name == cell_name), None)
    if circuit is None:
        raise LayoutError(f"the extraction of {cell_name} produced no circuit")
    shapes = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            terminal = reference.terminal_def().name
            found = l2n.shapes_of_terminal(reference)
            shapes.setdefault(reference.device().id(), {})[terminal] = {l2n.layer_name(index): region
                                                                        for index, region in found.items()}
    devices = [_device(device, shapes.get(device.id(), {})) for device in circuit.each_device()]
    errors = [entry.message for entry in l2n.each_error()]
    return Extracted(layout, cell, l2n, regions, circuit, devices, placed, errors)


def _derived(original, cell, layout):
    """The deck's general, MOS, resistor and tap derivations that the extractor needs."""
    region = {}
    for name in ("activ_drw", "activ_filler", "gatpoly_drw", "gatpoly_filler", "cont_drw", "nsd_drw", "nsd_block",
                 "psd_drw", "salblock_drw", "nwell_drw", "nbulay_drw", "pwell_block", "digisub_drw",
                 "thickgateox_drw", "polyres_drw", "res_drw", "extblock_drw", "trans_drw", "emwind_drw",
                 "emwihv_drw", "activ_mask", "recog_diode", "recog_esd", "ind_drw", "ind_pin", "substrate_drw",
                 "edgeseal_drw", *(f"{via}_drw" for via in VIAS)):
        region[name] = original(name)
    for metal in METALS:
        for part in ("drw", "filler", "slit", "res"):
            region[f"{metal}_{part}"] = original(f"{metal}_{part}")
    r = region

    # general derivations
    chip = kdb.Region(cell.bbox())
    nwell_holes = r["nwell_drw"].holes() - r["nwell_drw"]
    pwell_allowed = chip - r["pwell_block"]
    digisub_gap = r["digisub_drw"] - r["digisub_drw"].sized(-1)
    pwell = pwell_allowed - r["nwell_drw"] - digisub_gap
    activ = r["activ_drw"] + r["activ_filler"]
    gatpoly = r["gatpoly_drw"] + r["gatpoly_filler"]
    nactiv = activ - (r["psd_drw"] + r["nsd_block"])
    pactiv = activ & r["psd_drw"]
    res_mk = r["polyres_drw"] + r["res_drw"]
    poly_con = gatpoly - res_mk
    metals = {metal: (r[f"{metal}_drw"] + r[f"{metal}_filler"] - r[f"{metal}_slit"]) - r[f"{metal}_res"]
              for metal in METALS}
    tgate = (gatpoly & activ) - res_mk
    ngate, pgate = nactiv & tgate, pactiv & tgate
    nsd_fet = nactiv & ((nactiv - r["nwell_drw"]).interacting(ngate) - ngate).not_interacting(res_mk)
    psd_fet = pactiv & ((pactiv & r["nwell_drw"]).interacting(pgate) - pgate).not_interacting(res_mk)
    ntap = (nactiv & r["nwell_drw"]) - r["recog_diode"] - gatpoly
    ptap = (pactiv & pwell) - r["recog_diode"] - gatpoly
    nsd_ptap_abutt = (nsd_fet - r["salblock_drw"]).edges() & (ptap - r["salblock_drw"]).edges()
    psd_ntap_abutt = (psd_fet - r["salblock_drw"]).edges() & (ntap - r["salblock_drw"]).edges()

    # MOS derivations
    mos_exclude = (r["pwell_block"] + r["nsd_drw"] + r["trans_drw"] + r["emwind_drw"] + r["emwihv_drw"]
                   + r["salblock_drw"] + r["polyres_drw"] + r["extblock_drw"] + r["res_drw"] + r["activ_mask"]
                   + r["recog_diode"] + r["recog_esd"] + r["ind_drw"] + r["ind_pin"] + r["substrate_drw"]
                   + r["nsd_block"] + r["gatpoly_filler"].not_overlapping(r["cont_drw"] & r["metal1_drw"]))
    nmos_exclude = r["nwell_drw"] + r["psd_drw"] + mos_exclude
    pmos_exclude = pwell + nwell_holes + mos_exclude
    thick = r["thickgateox_drw"]

    # rppd derivations
    polyres_exclude = (activ + r["pwell_block"] + r["nsd_block"] + r["nbulay_drw"] + thick + r["trans_drw"]
                       + r["emwind_drw"] + r["emwihv_drw"] + r["activ_mask"] + r["recog_diode"] + r["recog_esd"]
                       + r["ind_drw"] + r["ind_pin"] + r["substrate_drw"])
    polyres_mk = (r["polyres_drw"] & r["extblock_drw"]).interacting(gatpoly) - polyres_exclude
    rppd_res = (polyres_mk & r["psd_drw"] & r["salblock_drw"]) - r["nsd_block"] - r["nsd_drw"]
    rppd_ports_pre = gatpoly.interacting(rppd_res) - rppd_res
    rppd_ports = (rppd_ports_pre.edges() & rppd_res.edges()).extended(0, 0, 5, 5, False) - rppd_res
    rppd_sub = rppd_res.sized(5)

    derived = {
        "pwell": pwell, "nwell_drw": r["nwell_drw"], "ntap": ntap, "ptap": ptap, "poly_con": poly_con,
        "nsd_fet": nsd_fet, "psd_fet": psd_fet, "cont_drw": r["cont_drw"],
        "nsd_ptap_abutt": nsd_ptap_abutt.extended(0, 0, 1, 1, False),
        "psd_ntap_abutt": psd_ntap_abutt.extended(0, 0, 1, 1, False),
        "ngate_lv": (ngate - thick) - nmos_exclude, "ngate_hv": (ngate & thick) - nmos_exclude,
        "pgate_lv": (pgate - thick) - pmos_exclude, "pgate_hv": (pgate & thick) - pmos_exclude,
        "rppd_res": rppd_res, "rppd_ports": rppd_ports, "rppd_sub": rppd_sub,
    }
    derived |= {f"{metal}_con": metals[metal] for metal in METALS}
    derived |= {f"{via}_drw": r[f"{via}_drw"] for via in VIAS}
    return derived


def _connect(l2n, regions, labels):
    """The deck's connections between the layers that carry nets."""
    for name, region in regions.items():
        if not name.startswith(("ngate", "pgate", "rppd_res")):
            l2n.connect(region)
    pairs = [("pwell", "ptap"), ("nwell_drw", "ntap"), ("ntap", "cont_drw"), ("ptap", "cont_drw"),
             ("poly_con", "cont_drw"), ("nsd_fet", "cont_drw"), ("psd_fet", "cont_drw"), ("cont_drw", "metal1_con"),
             ("nsd_fet", "nsd_ptap_abutt"), ("nsd_ptap_abutt", "ptap"), ("psd_fet", "psd_ntap_abutt"),
             ("psd_ntap_abutt", "ntap"), ("rppd_ports", "poly_con"), ("rppd_sub", "pwell"), ("rppd_sub", "nwell_drw")]
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        pairs += [(f"{lower}_con", f"{via}_drw"), (f"{via}_drw", f"{upper}_con")]
    for a, b in pairs:
        l2n.connect(regions[a], regions[b])
    for metal in METALS:
        l2n.connect(regions[f"{metal}_con"], labels[f"{metal}_text"])


def _device(device, shapes):
    """A Device with its nets and the shapes of its terminals."""
    device_class = device.device_class()
    model = device_class.name
    names = DEVICE_TERMINALS["rppd" if model in RESISTORS else "mos"]
    nets = {terminal: device.net_for_terminal(device_class.terminal_id(terminal)) for terminal in names}
    return Device(device.id(), model, nets, device.parameter("W"), device.parameter("L"), shapes)


class _ResistorExtractor(kdb.GenericDeviceExtractor):
    """Poly resistors as the kit's deck sees them: a body between two port strips, and a bulk ring.

    Width is the length of the body's edge at a port and length the distance between the ports.
    Bent bodies are refused, because the deck counts their bends in a way the own extractor does
    not repeat.
    """

    def __init__(self, name):
        self._name = name
        super().__init__()

    def setup(self):
        self.name = self._name
        device_class = kdb.DeviceClassResistorWithBulk()
        device_class.name = self._name
        self.register_device_class(device_class)
        self.define_layer("R", "resistor body")
        self.define_layer("C", "port strips")
        self.define_layer("W", "bulk ring")

    def get_connectivity(self, layout, layers):
        body, ports, bulk = layers
        connectivity = kdb.Connectivity()
        connectivity.connect(body, body)
        connectivity.connect(body, ports)
        connectivity.connect(body, bulk)
        return connectivity

    def extract_devices(self, layer_geometry):
        bodies, ports, bulks = layer_geometry
        for body in bodies.merged().each():
            local = kdb.Region(body)
            ends = ports.interacting(local)
            if ends.count() != 2:
                self.error(f"{self._name}: a body touches {ends.count()} ports, not 2", body)
                continue
            if not body.is_box():
                self.error(f"{self._name}: a bent body is not handled by the own extractor", body)
                continue
            box = body.bbox()
            touching = local.edges() & ends.edges()
            width = touching.length() / 2
            edge = next(touching.each())
            length = box.width() if edge.dx() == 0 else box.height()
            device = self.create_device()
            device.set_parameter("W", width * self.dbu())
            device.set_parameter("L", length * self.dbu())
            device.set_parameter("R", 0.0)
            ordered = sorted(ends.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))
            self.define_terminal(device, device.device_class().terminal_id("A"), 1, ordered[0])
            self.define_terminal(device, device.device_class().terminal_id("B"), 1, ordered[1])
            for bulk in bulks.interacting(local).each():
                self.define_terminal(device, device.device_class().terminal_id("W"), 2, bulk)
