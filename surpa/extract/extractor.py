"""SURPA's own SG13G2 wire R and C extractor."""

import dataclasses
import os
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np

from surpa.extract import capacitance, itf, layout, reduce as reduction, schematic
from surpa.extract.network import (SCALE, SHORT, WIRE_LAYERS, Network, NetworkError, boxes, cut_layers,
                                   layer_conductor, link_cut, link_tiles, overlaps, pieces)
from surpa.extract.schematic import DEVICE_TERMINALS, MODELS

ITF = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

# longest piece of a wire, and the farthest neighbour on the same layer that is coupled
SEGMENT_UM = 1.0
COUPLING_UM = 2.0

# A gate is one node. Fed from one end, a gate of width W has the distributed resistance
# rho W / 3L, so its node is taken to lie a third of its width from each end.
GATE_REACH = 1 / 3
WIRE_REACH = 1 / 2

# layers of the capacitance planes, bottom up; the wells are the substrate
PLANES = ("well", "diffusion") + WIRE_LAYERS


class ExtractionError(RuntimeError):
    """An extraction that can't be made; the message says why."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: list          # (key, text)
    matched: bool


@dataclass
class Extraction:
    cell: str
    itf: Path
    ports: list
    devices: list             # Element
    resistors: list           # (node a, node b, ohms)
    capacitors: list          # (node a, node b, farads)
    substrate: str            # the nets that the substrate capacitance goes to
    notes: list = field(default_factory=list)
    network: Network = None
    node_names: list = None   # of every network node
    unreduced: tuple = None   # (resistors, capacitors, nodes) before the reduction, where there was one

    def total_capacitance(self):
        return sum(farads for *_, farads in self.capacitors)

    def nodes(self):
        """Every node that an element of the netlist touches."""
        found = {node for device in self.devices for node in device.nodes}
        return found | {node for a, b, _ in self.resistors + self.capacitors for node in (a, b)}

    def node_at(self, layer, x_um, y_um, dbu=0.001):
        """The name of the node whose piece of LAYER (a deck name such as metal1_con) holds the point."""
        x, y = x_um / dbu * SCALE, y_um / dbu * SCALE
        for x0, y0, x1, y1, node, on, _ in self.network.rectangles:
            if on == layer and x0 <= x <= x1 and y0 <= y <= y1:
                name = self.node_names[node]
                if self.unreduced and name not in self.nodes():
                    raise ExtractionError(f"the node {name} at ({x_um:g}, {y_um:g}) um was removed by the reduction")
                return name
        raise ExtractionError(f"no piece of {layer} at ({x_um:g}, {y_um:g}) um")


def default_itf():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set, so the kit's ITF file can't be found")
    return Path(root) / ITF


def extract(gds, cell, schematic_path, itf_path=None, segment_um=SEGMENT_UM, coupling_um=COUPLING_UM, reduce=True):
    """Extract CELL of GDS against the schematic, with wire R and C from the ITF's layer stack.

    With REDUCE, every node but the ports, the device terminals, the nodes with more than eight
    resistors and the branch points of wide regions is removed by the star-mesh transform
    (surpa.extract.reduce).
    """
    try:
        stack = itf.read(itf_path or default_itf())
        found = layout.extract(gds, cell)
        wanted = schematic.read(schematic_path, cell)
        extraction = _Builder(stack, found, wanted, segment_um, coupling_um).extraction()
        return reduced(extraction) if reduce else extraction
    except (itf.ItfError, layout.LayoutError, schematic.SchematicError, NetworkError,
            reduction.ReductionError) as error:
        raise ExtractionError(str(error)) from None


def reduced(extraction):
    """The extraction with its network reduced to the nodes that surpa.extract.reduce keeps."""
    present = extraction.nodes()
    terminals = {node for device in extraction.devices for node in device.nodes}
    terminals |= {port for port in extraction.ports if port in present}
    result = reduction.reduce(extraction.resistors, extraction.capacitors, terminals)
    before = (len(extraction.resistors), len(extraction.capacitors), result.nodes_before)
    return dataclasses.replace(extraction, resistors=result.resistors, capacitors=result.capacitors, unreduced=before)


def _box(box):
    """A KLayout box in half database units."""
    return (box.left * SCALE, box.bottom * SCALE, box.right * SCALE, box.top * SCALE)


def _cut_box(polygon, layer):
    if not polygon.is_box():
        raise NetworkError(f"a cut on {layer} at {polygon.bbox()} is no rectangle")
    return _box(polygon.bbox())


def _rectangles(entries):
    """(n x 4 array, nodes) of (box, node) pairs."""
    return np.array([box for box, _ in entries], dtype=float).reshape(-1, 4), [node for _, node in entries]


def _region(shapes):
    region = kdb.Region()
    for shape in shapes.values():
        region += shape
    return region


class _Builder:
    """One extraction: the nodes and resistors of every conductor, then the capacitance between them."""

    def __init__(self, stack, found, wanted, segment_um, coupling_um):
        self.stack, self.found, self.wanted = stack, found, wanted
        self.segment_um, self.coupling_um = segment_um, coupling_um
        self.dbu = found.layout.dbu
        self.network = Network()
        self.merged = {}
        self.names, self.instances, self.notes = _matched(found, wanted)
        self.notes += found.errors
        self.wells, self.substrate = [], set()
        self.diffusions, self.under_contacts = [], []
        self.gate_of = {}
        self.tiles = defaultdict(list)

    def extraction(self):
        self._wells()
        self._diffusion()
        self._wires()
        self._cuts()
        devices = [self._device(device) for device in self.found.devices]
        labelled = self._ports()
        root = _roots(len(self.network.nodes), self.merged)
        resistors = defaultdict(float)
        for (a, b), siemens in self.network.conductance.items():
            if root[a] != root[b]:
                resistors[(min(root[a], root[b]), max(root[a], root[b]))] += siemens
        capacitors = defaultdict(float)
        for (a, b), attofarads in self._capacitance().items():
            if root[a] != root[b]:
                capacitors[(min(root[a], root[b]), max(root[a], root[b]))] += attofarads
        names = self._node_names(root, labelled, devices)
        return Extraction(
            cell=self.wanted.name, itf=self.stack.path, ports=self.wanted.ports,
            devices=[Element(device.name, [names[root[node]] for node in device.nodes], device.model,
                             device.parameters, device.matched) for device in devices],
            resistors=sorted((names[a], names[b], 1 / siemens) for (a, b), siemens in resistors.items()),
            capacitors=sorted((names[a], names[b], attofarads * 1e-18) for (a, b), attofarads in capacitors.items()
                              if attofarads > 0),
            substrate=", ".join(sorted(self.substrate)) or "none", notes=self.notes, network=self.network,
            node_names=[names[root[k]] for k in range(len(self.network.nodes))])

    def _net(self, net):
        return self.names[net.cluster_id]

    def _wells(self):
        """One node for each p-well and n-well region: the substrate under everything else."""
        for layer in ("pwell", "nwell_drw"):
            for net in self.found.circuit.each_net():
                for polygon in self.found.net_shapes(net, layer).each():
                    node = self.network.add_node(self._net(net), "well", "well", _box(polygon.bbox()))
                    self.wells.append((kdb.Region(polygon), node))
                    if layer == "pwell":
                        self.substrate.add(self._net(net))
                    for box in boxes(kdb.Region(polygon)):
                        self.network.add_rectangle(box, node, "well")

    def _well_under(self, region, what):
        """The well node that overlaps REGION most."""
        hits = [((well & region).area(), node) for well, node in self.wells if not (well & region).is_empty()]
        if not hits:
            raise NetworkError(f"the {what} at {region.bbox()} lies in no well")
        return max(hits)[1]

    def _diffusion(self):
        """One node for each source or drain region; taps join the well they tie, and butted taps their diffusion."""
        for layer in ("nsd_fet", "psd_fet"):
            for net in self.found.circuit.each_net():
                for polygon in self.found.net_shapes(net, layer).each():
                    node = self.network.add_node(self._net(net), "diffusion", "diffusion", _box(polygon.bbox()))
                    self.diffusions.append((kdb.Region(polygon), node))
                    for box in boxes(kdb.Region(polygon)):
                        self.network.add_rectangle(box, node, "diffusion")
                        self.under_contacts.append((box, node))
        for layer in ("ntap", "ptap"):
            for polygon in self.found.regions[layer].merged().each():
                node = self._well_under(kdb.Region(polygon), "tap")
                for box in boxes(kdb.Region(polygon)):
                    self.network.add_rectangle(box, node, "diffusion")
                    self.under_contacts.append((box, node))
        for layer in ("nsd_ptap_abutt", "psd_ntap_abutt"):
            for polygon in self.found.regions[layer].merged().each():
                butt = kdb.Region(polygon)
                well = self._well_under(butt, "butted tap")
                for diffusion, node in self.diffusions:
                    if not diffusion.interacting(butt).is_empty():
                        self.merged[node] = well

    def _wires(self):
        """Gates as one node each, every other wire cut into pieces, and the resistors between touching pieces."""
        longest = self.segment_um / self.dbu * SCALE
        gates = kdb.Region()
        for device in self.found.devices:
            if MODELS.get(device.model) != "mos":
                continue
            shape = device.shapes.get("G", {}).get("poly_con")
            if shape is None or shape.is_empty():
                raise NetworkError(f"transistor {device.index} has no gate shape on poly")
            net = self._net(device.nets["G"])
            node = self.network.add_node(net, "gate", "poly_con", _box(shape.bbox()))
            self.gate_of[device.index] = node
            gates += shape
            for box in boxes(shape):
                self.network.add_rectangle(box, node, "poly_con", shield_only=True)
                self.tiles[("poly_con", net)].append((node, box, GATE_REACH))
        for layer in WIRE_LAYERS:
            for net in self.found.circuit.each_net():
                region = self.found.net_shapes(net, layer)
                if layer == "poly_con":
                    region -= gates
                for box in boxes(region):
                    for piece in pieces(box, longest):
                        node = self.network.add_node(self._net(net), "wire", layer, piece)
                        self.network.add_rectangle(piece, node, layer)
                        self.tiles[(layer, self._net(net))].append((node, piece, WIRE_REACH))
        for (layer, _), group in sorted(self.tiles.items()):
            link_tiles(self.network, group, layer_conductor(self.stack, layer).sheet_resistance)

    def _cuts(self):
        """Every via between metals, and every contact onto poly, diffusion or a tap, one resistor per cut."""
        self.by_layer = defaultdict(list)
        for x0, y0, x1, y1, node, layer, _ in self.network.rectangles:
            if layer in WIRE_LAYERS:
                self.by_layer[layer].append(((x0, y0, x1, y1), node))
        area = self.dbu * self.dbu
        for via_layer, lower, upper in cut_layers():
            via = self.stack.via(layer_conductor(self.stack, lower).name, layer_conductor(self.stack, upper).name)
            below, above = _rectangles(self.by_layer[lower]), _rectangles(self.by_layer[upper])
            for polygon in self.found.regions[via_layer].merged().each():
                link_cut(self.network, _cut_box(polygon, via_layer), polygon.area() * area, via, below, above,
                         via_layer.removesuffix("_drw"))
        poly, diffusion = _rectangles(self.by_layer["poly_con"]), _rectangles(self.under_contacts)
        metal1 = _rectangles(self.by_layer["metal1_con"])
        onto_poly, onto_diffusion = self.stack.via("GatPoly", "Metal1"), self.stack.via("Activ", "Metal1")
        for polygon in self.found.regions["cont_drw"].merged().each():
            box = _cut_box(polygon, "cont_drw")
            on_poly, on_diffusion = bool(overlaps(box, poly[0]).any()), bool(overlaps(box, diffusion[0]).any())
            if on_poly == on_diffusion:
                where = "both poly and diffusion" if on_poly else "neither poly nor diffusion"
                raise NetworkError(f"the contact at {polygon.bbox()} lands on {where}")
            link_cut(self.network, box, polygon.area() * area, onto_poly if on_poly else onto_diffusion,
                     poly if on_poly else diffusion, metal1, "contact")

    def _device(self, device):
        """The netlist element of one device, its terminals on the nodes they touch."""
        transistor = MODELS.get(device.model) == "mos"
        nodes = {}
        for terminal in device.nets:
            shapes = device.shapes.get(terminal, {})
            if transistor and terminal == "G":
                nodes[terminal] = self.gate_of[device.index]
            elif transistor and terminal in ("S", "D"):
                region = _region(shapes)
                hits = [((diffusion & region).area(), node) for diffusion, node in self.diffusions]
                best = max(hits, default=(0, None))
                if best[0] <= 0:
                    raise NetworkError(f"transistor {device.index} has no diffusion under its {terminal}")
                nodes[terminal] = best[1]
            elif terminal == ("B" if transistor else "W"):
                nodes[terminal] = self._well_under(_region(shapes), f"bulk of device {device.index}")
            else:
                nodes[terminal] = self._resistor_end(device, terminal, shapes.get("rppd_ports"))
        return _element(device, nodes, self.instances, self.names)

    def _resistor_end(self, device, terminal, port):
        """The poly piece at a resistor's port strip."""
        if port is None or port.is_empty():
            raise NetworkError(f"resistor {device.index} has no port shape at its end {terminal}")
        box = _box(port.bbox())
        rectangles, nodes = _rectangles(self.by_layer["poly_con"])
        touching = overlaps((box[0] - 1, box[1] - 1, box[2] + 1, box[3] + 1), rectangles)
        if not touching.any():
            raise NetworkError(f"resistor {device.index} has no poly at its end {terminal}")
        return nodes[int(np.argmax(touching))]

    def _ports(self):
        """{port: nodes under its labels}; the pieces under one port's labels are joined into one node."""
        ports = {port.lower(): port for port in self.wanted.ports}
        labelled = defaultdict(set)
        for text, metal, point in self.found.labels:
            if text.lower() not in ports:
                continue
            x, y = point.x / self.dbu * SCALE, point.y / self.dbu * SCALE
            under = [node for (x0, y0, x1, y1), node in self.by_layer[f"{metal}_con"]
                     if x0 <= x <= x1 and y0 <= y <= y1]
            if not under:
                self.notes.append(f"label {text} at ({point.x:g}, {point.y:g}) is on no {metal} shape")
            labelled[ports[text.lower()]].update(under)
        for under in labelled.values():
            under = sorted(under)
            for node in under[1:]:
                self.merged[node] = under[0]
        return labelled

    def _capacitance(self):
        """{(node, node): aF} from the planes of every conductor."""
        heights = {"well": (0.0, 0.0, 0.0, 0.0, False)}
        activ = self.stack.conductor(layout.ITF_NAMES["diffusion"])
        heights["diffusion"] = (activ.bottom, activ.top, activ.thickness, self.stack.lateral_permittivity(activ), False)
        for layer in WIRE_LAYERS:
            conductor = layer_conductor(self.stack, layer)
            heights[layer] = (conductor.bottom, conductor.top, conductor.thickness,
                              self.stack.lateral_permittivity(conductor), True)
        index = {name: k for k, name in enumerate(sorted({node.net for node in self.network.nodes}))}
        nets = [index[node.net] for node in self.network.nodes]
        return capacitance.extract(self.network, self.stack, PLANES, heights, nets, self.dbu / SCALE, self.coupling_um)

    def _node_names(self, root, labelled, devices):
        """A name for every root node: ports by the port's name, one other node of each net by the net's name."""
        nodes = self.network.nodes
        port_of = {root[min(under)]: port for port, under in labelled.items() if under}
        terminals = defaultdict(int)
        for device in devices:
            for node in device.nodes:
                terminals[root[node]] += 1
        by_net = defaultdict(list)
        for k in sorted(set(root)):
            by_net[nodes[k].net].append(k)

        # a port without a label of its own takes the busiest node of its net
        for port in self.wanted.ports:
            if port in port_of.values():
                continue
            members = [k for k in by_net.get(port, []) if k not in port_of]
            if not members:
                self.notes.append(f"port {port} is on no net of the layout")
                continue
            port_of[max(members, key=lambda k: (terminals[k], -abs(nodes[k].x), -nodes[k].y))] = port

        names = {}
        for net, members in by_net.items():
            for k in members:
                if k in port_of:
                    names[k] = port_of[k]
            if not any(k in port_of for k in members):
                names[max(members, key=lambda k: (terminals[k], -abs(nodes[k].x), -nodes[k].y))] = net
            counters = defaultdict(int)
            for k in sorted(members, key=lambda k: (nodes[k].layer, nodes[k].y, nodes[k].x)):
                if k in names:
                    continue
                short = "g" if nodes[k].kind == "gate" else {"diffusion": "sd", "well": "w"}.get(nodes[k].layer)
                short = short or SHORT[nodes[k].layer]
                counters[short] += 1
                names[k] = f"{net}__{short}{counters[short]}"
        return names


def _roots(count, merged):
    """The representative node of every node after the joins in MERGED {node: node}."""
    parent = list(range(count))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a, b in merged.items():
        first, second = find(a), find(b)
        if first != second:
            parent[max(first, second)] = min(first, second)
    return [find(k) for k in range(count)]


def _matched(found, wanted):
    """Schematic names of the layout's nets, the schematic instance of each device, and notes.

    KLayout's netlist comparer pairs the layout with the schematic. Nets it leaves unpaired keep
    their label or a name of their own, so that a layout that does not match is still written.
    """
    reference = schematic.netlist(wanted)
    for cls in found.l2n.netlist().each_device_class():
        schematic.compare(cls)
    cross = kdb.NetlistCrossReference()
    matched = kdb.NetlistComparer().compare(found.l2n.netlist(), reference, cross)
    notes = [] if matched else [f"the layout does not match the schematic {wanted.path}; unmatched nets keep layout names"]
    names, instances = {}, {}
    by_name = {instance.name: instance for instance in wanted.instances}
    for pair in cross.each_circuit_pair():
        for net_pair in cross.each_net_pair(pair):
            if net_pair.first() is not None and net_pair.second() is not None:
                names[net_pair.first().cluster_id] = net_pair.second().name
        for device_pair in cross.each_device_pair(pair):
            paired = device_pair.status() in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
            if paired and device_pair.first() is not None and device_pair.second() is not None:
                instances[device_pair.first().id()] = by_name[device_pair.second().name]
    taken = {name.lower() for name in names.values()}
    for net in found.circuit.each_net():
        if net.cluster_id not in names:
            name = re.sub(r"\W+", "_", net.name) if net.name else f"net{net.cluster_id}"
            while name.lower() in taken:
                name += "_"
            names[net.cluster_id] = name
            taken.add(name.lower())
    return names, instances, notes


def _element(device, nodes, instances, names):
    """A device's element, named and sized as its schematic instance where the comparer paired one."""
    terminals = DEVICE_TERMINALS[MODELS.get(device.model, "mos")]
    ordered = [nodes[terminal] for terminal in terminals]
    instance = instances.get(device.index)
    if instance is None:
        size = [("w", f"{device.width:.6g}u"), ("l", f"{device.length:.6g}u")]
        return Element(f"X{device.model}_{device.index}", ordered, device.model, size, False)

    # keep the schematic's order of the two ends where the nets tell them apart
    first, second = ("D", "S") if MODELS[device.model] == "mos" else ("A", "B")
    ends = (names[device.nets[first].cluster_id].lower(), names[device.nets[second].cluster_id].lower())
    wanted = (instance.nets[terminals.index(first)].lower(), instance.nets[terminals.index(second)].lower())
    if ends != wanted:
        a, b = terminals.index(first), terminals.index(second)
        ordered[a], ordered[b] = ordered[b], ordered[a]
    parameters = list(instance.parameters)

    # the kit's rppd leaves its heads and contacts to a post-layout netlist, which holds them here
    if device.model == "rppd" and not any(key.lower() == "postsim" for key, _ in parameters):
        parameters.append(("postsim", "1"))
    return Element(instance.name, ordered, instance.model, parameters, True)
