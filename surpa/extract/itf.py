"""Layer stack from the kit's ITF file."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

# permittivity of free space in aF/um
EPSILON_0 = 8.8541878128

# keys that each kind of entry must give, and those read as names rather than numbers
REQUIRED = {
    "DIELECTRIC": ("THICKNESS", "ER"),
    "CONDUCTOR": ("THICKNESS", "RPSQ"),
    "VIA": ("FROM", "TO", "AREA", "RPV"),
}
NAMES = {"FROM", "TO", "LAYER_TYPE"}

ENTRY = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
SETTING = re.compile(r"(\w+)\s*=\s*(\S+)")


class ItfError(ValueError):
    """An ITF file that is missing, garbled or lacks a layer the extractor needs."""


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: float             # um above the substrate surface
    thickness: float
    permittivity: float       # relative


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float             # um above the substrate surface
    thickness: float
    sheet_resistance: float   # ohm per square
    kind: str                 # LAYER_TYPE, or "" for a metal

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float               # um2 of the cut that RPV belongs to
    resistance: float         # ohm per cut


class Stack:
    """The conductors, dielectrics and vias of one ITF file, with heights above the substrate.

    Entries are listed from the top of the stack down. A conductor sits on the dielectric listed
    below it and is embedded in the ones above. The substrate surface is the bottom of the
    diffusion conductor, where the silicon ends and the field oxide begins, so that dielectrics
    listed under the diffusion lie in the silicon and take no part.
    """

    def __init__(self, path, technology, dielectrics, conductors, vias):
        self.path = Path(path)
        self.technology = technology
        self.dielectrics = dielectrics
        self.conductors = conductors
        self.vias = vias

    def conductor(self, name):
        if name not in self.conductors:
            raise ItfError(f"{self.path} has no CONDUCTOR {name}")
        return self.conductors[name]

    def via(self, lower, upper):
        """The via or contact from conductor LOWER to UPPER."""
        found = [via for via in self.vias.values() if (via.lower, via.upper) == (lower, upper)]
        if len(found) != 1:
            raise ItfError(f"{self.path} has {len(found)} VIA entries from {lower} to {upper}, not one")
        return found[0]

    def plate(self, bottom, top):
        """Capacitance in aF/um2 of a plate pair between heights BOTTOM and TOP (um), through the dielectrics."""
        if not top > bottom:
            raise ItfError(f"no dielectric gap between {bottom:g} and {top:g} um")
        return EPSILON_0 / self._thickness_over_permittivity(bottom, top)

    def permittivity(self, bottom, top):
        """Relative permittivity that gives the series capacitance of the dielectrics between BOTTOM and TOP."""
        return (top - bottom) / self._thickness_over_permittivity(bottom, top)

    def lateral_permittivity(self, conductor):
        """Relative permittivity beside CONDUCTOR, its dielectrics averaged over its thickness."""
        covered, weighted = 0.0, 0.0
        for layer in self.dielectrics:
            overlap = min(layer.bottom + layer.thickness, conductor.top) - max(layer.bottom, conductor.bottom)
            if overlap > 0:
                covered += overlap
                weighted += overlap * layer.permittivity
        if not math.isclose(covered, conductor.thickness, rel_tol=1e-9):
            raise ItfError(f"{self.path}: dielectrics cover {covered:g} of the {conductor.thickness:g} um of CONDUCTOR "
                           f"{conductor.name}")
        return weighted / covered

    def _thickness_over_permittivity(self, bottom, top):
        covered, total = 0.0, 0.0
        for layer in self.dielectrics:
            overlap = min(layer.bottom + layer.thickness, top) - max(layer.bottom, bottom)
            if overlap > 0:
                covered += overlap
                total += overlap / layer.permittivity
        if not math.isclose(covered, top - bottom, rel_tol=1e-9):
            raise ItfError(f"{self.path}: the dielectrics cover {covered:g} of the {top - bottom:g} um between "
                           f"{bottom:g} and {top:g} um above the substrate")
        return total


def read(path):
    """Read an ITF file; raise ItfError on anything it can't read."""
    path = Path(path)
    if not path.is_file():
        raise ItfError(f"ITF file {path} does not exist")
    technology, entries = None, []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        if match := re.fullmatch(r"TECHNOLOGY\s*=\s*(\S+)", line):
            technology = match.group(1)
            continue
        match = ENTRY.fullmatch(line)
        if not match:
            raise ItfError(f"{path} line {number} is not understood: {line}")
        kind, name, body = match.groups()
        entries.append((kind, name, _settings(path, number, kind, body)))
    if not entries:
        raise ItfError(f"{path} holds no layers")
    return _stacked(path, technology, entries)


def _settings(path, number, kind, body):
    """The KEY=VALUE pairs of one entry, numbers as floats."""
    settings = {}
    rest = SETTING.sub("", body).strip()
    if rest:
        raise ItfError(f"{path} line {number}: '{rest}' is no KEY=VALUE setting")
    for key, value in SETTING.findall(body):
        if key in NAMES:
            settings[key] = value
            continue
        try:
            settings[key] = float(value)
        except ValueError:
            raise ItfError(f"{path} line {number}: {key}={value} is no number") from None
        if not math.isfinite(settings[key]) or settings[key] <= 0:
            raise ItfError(f"{path} line {number}: {key}={value} is no positive number")
    missing = [key for key in REQUIRED[kind] if key not in settings]
    if missing:
        raise ItfError(f"{path} line {number}: {kind} lacks {', '.join(missing)}")
    return settings


def _stacked(path, technology, entries):
    """Heights of every layer, counted up from the bottom entry, then moved to the substrate surface."""
    height, layers = 0.0, []
    for kind, name, settings in reversed(entries):
        if kind == "DIELECTRIC":
            layers.append((kind, name, height, settings))
            height += settings["THICKNESS"]
        elif kind == "CONDUCTOR":
            layers.append((kind, name, height, settings))
    diffusion = [bottom for kind, _, bottom, settings in layers
                 if kind == "CONDUCTOR" and settings.get("LAYER_TYPE") == "DIFFUSION"]
    if len(diffusion) != 1:
        raise ItfError(f"{path} has {len(diffusion)} conductors of LAYER_TYPE=DIFFUSION, not one, so the substrate "
                       "surface can't be placed")
    surface = diffusion[0]

    dielectrics, conductors = [], {}
    for kind, name, bottom, settings in layers:
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, bottom - surface, settings["THICKNESS"], settings["ER"]))
        else:
            if name in conductors:
                raise ItfError(f"{path} lists CONDUCTOR {name} twice")
            conductors[name] = Conductor(name, bottom - surface, settings["THICKNESS"], settings["RPSQ"],
                                         settings.get("LAYER_TYPE", ""))
    vias = {}
    for kind, name, settings in entries:
        if kind != "VIA":
            continue
        for end in ("FROM", "TO"):
            if settings[end] not in conductors:
                raise ItfError(f"{path}: VIA {name} runs {end} {settings[end]}, which is no CONDUCTOR")
        vias[name] = Via(name, settings["FROM"], settings["TO"], settings["AREA"], settings["RPV"])
    stack = Stack(path, technology, dielectrics, conductors, vias)

    # every conductor sits in dielectric, each clear above the one listed under it
    below = None
    for conductor in conductors.values():
        stack.lateral_permittivity(conductor)
        if below is not None and conductor.bottom < below.top - 1e-9:
            raise ItfError(f"{path}: CONDUCTOR {conductor.name} starts {conductor.bottom:g} um above the substrate, "
                           f"inside {below.name}, which reaches {below.top:g} um")
        below = conductor
    return stack
