"""Design files: the sizes of a block on one kit."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

DEVICE_KEYS = {"w_um", "l_um", "fingers", "dummies"}
STRONGARM_DEVICES = ("input", "tail", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p")
EVEN_FINGERS = ("input", "tail", "latch_n", "latch_p")
ATTENUATOR = "attenuator"
ATTENUATOR_PARTS = {
    "resistor": {"w_um", "l_um"},
    "gate": {"wn_um", "wp_um", "l_um", "fingers"},
    "inverter_n": {"w_um", "l_um", "fingers"},
    "inverter_p": {"w_um", "l_um", "fingers"},
}


class DesignError(ValueError):
    """A design file that can't be built."""


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    fingers: int
    dummies: int = 0


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Gate:
    wn_um: float
    wp_um: float
    l_um: float
    fingers: int


@dataclass(frozen=True)
class Attenuator:
    resistor: Resistor
    gate: Gate
    inverter_n: Device
    inverter_p: Device


def load(path):
    """Read a design file and return its kit name and a dict of cells.

    Each comparator cell is a dict of Device; the [attenuator] table, where there is one, is an Attenuator.
    """
    path = Path(path)
    data = _read(path)
    cells = {}
    for name, table in data.items():
        if name == "kit":
            continue
        if name == ATTENUATOR:
            cells[name] = _attenuator(path, table)
        else:
            cells[name] = _strongarm(path, name, table)
    return data["kit"], cells


def load_primitives(path):
    """Read a primitives design file and return its kit name and a dict of reference instances and their parameters."""
    path = Path(path)
    data = _read(path)
    cells = {name: table for name, table in data.items() if name != "kit"}
    for name, table in cells.items():
        if not isinstance(table, dict):
            raise DesignError(f"{path}: {name} must be a table of parameters")
    return data["kit"], cells


def _read(path):
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error
    if "kit" not in data:
        raise DesignError(f"{path}: no kit named")
    return data


def _strongarm(path, name, table):
    missing = [device for device in STRONGARM_DEVICES if device not in table]
    unknown = [key for key in table if key not in STRONGARM_DEVICES]
    if missing or unknown:
        raise DesignError(f"{path} [{name}]: missing {missing}, unknown {unknown}")
    devices = {}
    for device, values in table.items():
        extra = set(values) - DEVICE_KEYS
        if extra or not {"w_um", "l_um", "fingers"} <= set(values):
            raise DesignError(f"{path} [{name}].{device}: needs w_um, l_um and fingers, got {sorted(values)}")
        entry = Device(float(values["w_um"]), float(values["l_um"]), int(values["fingers"]), int(values.get("dummies", 0)))
        if entry.fingers < 1 or entry.w_um <= 0 or entry.l_um <= 0:
            raise DesignError(f"{path} [{name}].{device}: sizes must be positive")
        if device in EVEN_FINGERS and entry.fingers % 2:
            raise DesignError(f"{path} [{name}].{device}: needs an even finger count, got {entry.fingers}")
        devices[device] = entry
    return devices


def _attenuator(path, table):
    if not isinstance(table, dict) or set(table) != set(ATTENUATOR_PARTS):
        found = sorted(table) if isinstance(table, dict) else table
        raise DesignError(f"{path} [{ATTENUATOR}]: needs {sorted(ATTENUATOR_PARTS)}, got {found}")
    parts = {}
    for part, keys in ATTENUATOR_PARTS.items():
        values = table[part]
        if not isinstance(values, dict) or set(values) != keys:
            found = sorted(values) if isinstance(values, dict) else values
            raise DesignError(f"{path} [{ATTENUATOR}].{part}: needs {sorted(keys)}, got {found}")
        try:
            sizes = {key: int(value) if key == "fingers" else float(value) for key, value in values.items()}
        except (TypeError, ValueError) as error:
            raise DesignError(f"{path} [{ATTENUATOR}].{part}: {error}") from error
        if any(value <= 0 for value in sizes.values()):
            raise DesignError(f"{path} [{ATTENUATOR}].{part}: sizes must be positive")
        parts[part] = sizes
    return Attenuator(Resistor(**parts["resistor"]), Gate(**parts["gate"]), Device(**parts["inverter_n"]),
                      Device(**parts["inverter_p"]))
