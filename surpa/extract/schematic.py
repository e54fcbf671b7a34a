"""The schematic that a layout is extracted against."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# kit devices by model, each with its terminals in netlist order
MODELS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "rppd": "rppd"}
DEVICE_TERMINALS = {"mos": ("D", "G", "S", "B"), "rppd": ("A", "B", "W")}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)

# relative tolerance of a drawn size against the schematic's
SIZE_TOLERANCE = 1e-3


class SchematicError(ValueError):
    """A schematic that is missing or that the extractor can't read."""


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    parameters: list          # (key, text) as written

    def size_um(self, key):
        """A size parameter in um; raise if it is missing or no number."""
        for name, text in self.parameters:
            if name.lower() == key:
                return value(text) * 1e6
        raise SchematicError(f"{self.name} gives no {key}")


@dataclass
class Schematic:
    path: Path
    name: str
    ports: list
    instances: list


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SchematicError(f"'{text}' is no number")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def read(path, cell):
    """The flat subcircuit CELL of the SPICE file PATH, whose instances are all kit devices."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} does not exist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())

    found, inside, ports, instances = False, False, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SchematicError(f"{path} nests .subckt {words[1]} inside another")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found |= inside
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            inside = False
        elif inside:
            instances.append(_instance(path, line, words))
    if not found:
        raise SchematicError(f"{path} has no .subckt {cell}")
    return Schematic(path, cell, ports, instances)


def _instance(path, line, words):
    if words[0][0].lower() != "x":
        raise SchematicError(f"{path}: '{line}' is no kit device instance")
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [tuple(word.split("=", 1)) for word in words[1:] if "=" in word]
    if not positional or positional[-1].lower() not in MODELS:
        raise SchematicError(f"{path}: {words[0]} is no kit device ({' or '.join(MODELS)}); the extractor takes "
                             "flat schematics only")
    model = positional[-1].lower()
    nets = positional[:-1]
    if len(nets) != len(DEVICE_TERMINALS[MODELS[model]]):
        raise SchematicError(f"{path}: {words[0]} has {len(nets)} nets, {model} takes {len(DEVICE_TERMINALS[MODELS[model]])}")
    if any(key.lower() in ("m", "ng", "nf") and value(text) != 1 for key, text in parameters):
        raise SchematicError(f"{path}: {words[0]} has fingers or a multiplier, which the extractor does not pair "
                             "with drawn fingers; write one instance a finger")
    return Instance(words[0], nets, model, parameters)


def device_class(model):
    """A KLayout device class for MODEL whose width and length compare within SIZE_TOLERANCE."""
    if MODELS[model] == "mos":
        cls = kdb.DeviceClassMOS4Transistor()
    else:
        cls = kdb.DeviceClassResistorWithBulk()
    cls.name = model
    compare(cls)
    return cls


def compare(cls):
    """Make CLS compare devices by width and length only."""
    cls.equal_parameters = (kdb.EqualDeviceParameters(cls.parameter_id("W"), 0.0, SIZE_TOLERANCE)
                            + kdb.EqualDeviceParameters(cls.parameter_id("L"), 0.0, SIZE_TOLERANCE))


def netlist(schematic):
    """The schematic as a KLayout netlist of one circuit, for the comparer."""
    result = kdb.Netlist()
    result.case_sensitive = False
    circuit = kdb.Circuit()
    circuit.name = schematic.name
    result.add(circuit)
    nets = {}

    def net(name):
        key = name.lower()
        if key not in nets:
            nets[key] = circuit.create_net(name)
        return nets[key]

    for port in schematic.ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    classes = {}
    for instance in schematic.instances:
        if instance.model not in classes:
            classes[instance.model] = device_class(instance.model)
            result.add(classes[instance.model])
        cls = classes[instance.model]
        device = circuit.create_device(cls, instance.name)
        device.set_parameter("W", instance.size_um("w"))
        device.set_parameter("L", instance.size_um("l"))
        for terminal, name in zip(DEVICE_TERMINALS[MODELS[instance.model]], instance.nets):
            device.connect_terminal(cls.terminal_id(terminal), net(name))
    return result
