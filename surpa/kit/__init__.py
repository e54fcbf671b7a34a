"""Process kits: layer maps, design rules and device drawing."""

import importlib

KITS = {"sky130": "surpa.kit.sky130", "sg13g2": "surpa.kit.sg13g2"}


class UnknownKit(ValueError):
    """A kit name that SURPA has no module for."""


def load(name):
    """Return the kit module for NAME, or raise UnknownKit."""
    if name not in KITS:
        raise UnknownKit(f"unknown kit '{name}': SURPA knows {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[name])
