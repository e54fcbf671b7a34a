"""Reference instances of the primitives."""

import importlib

import klayout.db as kdb

# reference cell name and the module whose reference() draws it
REFERENCES = {
    "interdigitated_pair": "surpa.primitives.pair",
    "common_centroid_pair": "surpa.primitives.centroid",
    "cross_coupled_pair": "surpa.primitives.cross",
    "current_mirror": "surpa.primitives.mirror",
    "transmission_gate": "surpa.primitives.tgate",
    "resistor_array": "surpa.primitives.resarray",
    "guard_ring": "surpa.primitives.ring",
}


class ReferenceError(ValueError):
    """A reference instance that can't be drawn."""


def build(kit, name, params):
    """Draw the reference instance NAME in a layout of its own, its ports labelled in its top cell."""
    if name not in REFERENCES:
        raise ReferenceError(f"no primitive has a reference instance named '{name}': known are {', '.join(REFERENCES)}")
    module = importlib.import_module(REFERENCES[name])
    layout = kdb.Layout()
    layout.dbu = kit.DATABASE_UNIT
    try:
        component = module.reference(kit, layout, name, **params)
    except TypeError as error:
        raise ReferenceError(f"{name}: {error}") from error
    component.owner = layout
    return component


def label(kit, draw, ports):
    """Label each named port on its metal, a pin shape over the label; PORTS maps a name to a Port."""
    for name, port in ports.items():
        draw.pin(port.layer, name, port.box)
