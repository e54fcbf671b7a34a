"""Xschem symbols."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from surpa import kit as kits

# xschem release the symbols were checked with, written into each file's version record
XSCHEM_VERSION = "3.4.7"
FILE_VERSION = "1.2"

# geometry in xschem units
PITCH = 20
STUB = 20
MARGIN = 5
LABEL_SCALE = 0.2
TITLE_SCALE = 0.25

# advance of one character of xschem's vector font at text scale 1
CHARACTER_WIDTH = 30


class SymbolError(Exception):
    """A symbol that can't be written, from a missing or garbled input."""


@dataclass(frozen=True)
class Pin:
    direction: str
    side: str


IN = Pin("in", "left")
OUT = Pin("out", "right")
INOUT_LEFT = Pin("inout", "left")
INOUT_RIGHT = Pin("inout", "right")
INOUT_BOTTOM = Pin("inout", "bottom")
SUPPLY_TOP = Pin("supply", "top")
SUPPLY_BOTTOM = Pin("supply", "bottom")

# direction and side of every port; a key is matched against the whole port name as a pattern
PINS = {
    "strongarm": {"inp": IN, "inn": IN, "clk": IN, "outp": OUT, "outn": OUT, "vdd": SUPPLY_TOP, "vss": SUPPLY_BOTTOM},
    "attenuator": {"inp": IN, "inn": IN, "vcm": IN, "s0": IN, "s1": IN, "outp": OUT, "outn": OUT, "vdd": SUPPLY_TOP,
                   "vss": SUPPLY_BOTTOM},
    "interdigitated_pair": {"da": OUT, "db": OUT, "ga": IN, "gb": IN, "s": INOUT_BOTTOM, "b": SUPPLY_BOTTOM},
    "common_centroid_pair": {"da": OUT, "db": OUT, "ga": IN, "gb": IN, "s": INOUT_BOTTOM, "b": SUPPLY_BOTTOM},
    "cross_coupled_pair": {"da": INOUT_LEFT, "db": INOUT_RIGHT, "s": INOUT_BOTTOM, "b": SUPPLY_BOTTOM},
    "current_mirror": {"din": IN, "dout": OUT, "s": INOUT_BOTTOM, "b": SUPPLY_BOTTOM},
    "transmission_gate": {"a": INOUT_LEFT, "b": INOUT_RIGHT, "en": IN, "enb": IN, "vdd": SUPPLY_TOP,
                          "vss": SUPPLY_BOTTOM},
    "resistor_array": {"t[0-9]+": INOUT_LEFT, "b": SUPPLY_BOTTOM},
    "guard_ring": {"d": OUT, "g": IN, "s": INOUT_BOTTOM, "ring": SUPPLY_BOTTOM},
}
CELLS = tuple(PINS)


def command(kit_name):
    return f"python -m surpa.views.symbol --kit {kit_name} --out views/{kit_name}"


def subckt_ports(path, cell):
    """Ports of the subcircuit CELL in the SPICE file PATH, in their order."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"netlist {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SymbolError(f"cannot read netlist {path}: {error}") from error

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # take the cell's own .subckt line, up to its parameters
    headers = [line.split() for line in lines if line.lstrip().lower().startswith(".subckt")]
    matches = [words for words in headers if words[0].lower() == ".subckt" and len(words) > 1
               and words[1].lower() == cell.lower()]
    if len(matches) != 1:
        raise SymbolError(f"netlist {path} has {len(matches)} .subckt lines of {cell}, not one")
    ports = []
    for word in matches[0][2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise SymbolError(f"the .subckt line of {cell} in {path} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise SymbolError(f"the .subckt line of {cell} in {path} repeats {' '.join(repeated)}")
    return ports


def pins(cell, ports):
    """Each port of CELL with its Pin from the table, in the subcircuit's order."""
    if cell not in PINS:
        raise SymbolError(f"no pin table for cell '{cell}': known are {', '.join(CELLS)}")
    table = PINS[cell]
    result = []
    for port in ports:
        found = [pin for key, pin in table.items() if re.fullmatch(key, port)]
        if len(found) != 1:
            raise SymbolError(f"{cell}: port {port} matches {len(found)} entries of the pin table, not one")
        result.append((port, found[0]))

    # every plain name in the table must be a port
    missing = [key for key in table if re.fullmatch(r"\w+", key) and key not in ports]
    if missing:
        raise SymbolError(f"{cell}: the netlist lacks port {' '.join(missing)} of the pin table")
    return result


def _text_width(text, scale):
    return len(text) * CHARACTER_WIDTH * scale


def _round_up(value, step):
    return int(math.ceil(value / step) * step)


def symbol(kit_name, cell, ports):
    """Text of the xschem symbol of CELL with PORTS in the subcircuit's order."""
    placed = pins(cell, ports)
    sides = {side: [port for port, pin in placed if pin.side == side] for side in ("left", "right", "top", "bottom")}

    # size the box for the pin counts and the label widths
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    left_width = max((_text_width(port, LABEL_SCALE) for port in sides["left"]), default=0)
    right_width = max((_text_width(port, LABEL_SCALE) for port in sides["right"]), default=0)
    title_width = _text_width(cell, TITLE_SCALE)
    width = max(left_width + right_width + title_width + 8 * MARGIN,
                2 * PITCH * max(len(sides["top"]), len(sides["bottom"])), 4 * PITCH)
    half = _round_up(width, 2 * PITCH) // 2
    first = -_round_up((rows - 1) * PITCH / 2, PITCH)
    top = first - (2 * PITCH if sides["top"] else PITCH)
    bottom = first + (rows - 1) * PITCH + (2 * PITCH if sides["bottom"] else PITCH)

    # place the pins at the stubs' outer ends, where wires connect
    where = {}
    for index, port in enumerate(sides["left"]):
        where[port] = (-half - STUB, first + index * PITCH)
    for index, port in enumerate(sides["right"]):
        where[port] = (half + STUB, first + index * PITCH)
    for side, y in (("top", top - STUB), ("bottom", bottom + STUB)):
        count = len(sides[side])
        for index, port in enumerate(sides[side]):
            where[port] = ((2 * index - (count - 1)) * PITCH, y)

    # header and attributes; spice_sym_def keeps xschem from writing an empty .subckt of the cell,
    # which ngspice would silently take over the built netlist's when both are read
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}",
        f"* Written by {command(kit_name)}; do not edit.",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="* {cell} is defined in build/{kit_name}/spice/{cell}.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # draw a stub from each pin to the box
    for port, pin in placed:
        x, y = where[port]
        inner = {"left": (-half, y), "right": (half, y), "top": (x, top), "bottom": (x, bottom)}[pin.side]
        lines.append(f"L 4 {x} {y} {inner[0]} {inner[1]} {{}}")

    # pins in the subcircuit's order; xschem orders @pinlist by sim_pinnumber, and by the boxes without it
    for number, (port, pin) in enumerate(placed, start=1):
        x, y = where[port]
        direction = "inout" if pin.direction == "supply" else pin.direction
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={direction} sim_pinnumber={number}}}")

    # draw the box
    lines.append(f"P 4 5 {-half} {top} {half} {top} {half} {bottom} {-half} {bottom} {-half} {top} {{}}")

    # place the titles and pin labels
    scale = f"{LABEL_SCALE:g} {LABEL_SCALE:g}"
    title_scale = f"{TITLE_SCALE:g} {TITLE_SCALE:g}"
    lines.append(f"T {{@symname}} 0 {(top + bottom) // 2} 0 0 {title_scale} {{hcenter=true vcenter=true}}")
    lines.append(f"T {{@name}} {-half} {top - (STUB if sides['top'] else 0) - 3 * MARGIN} 0 0 {scale} {{}}")
    for port, pin in placed:
        x, y = where[port]
        if pin.side == "left":
            lines.append(f"T {{{port}}} {-half + MARGIN} {y} 0 0 {scale} {{vcenter=true}}")
        elif pin.side == "right":
            lines.append(f"T {{{port}}} {half - MARGIN} {y} 0 1 {scale} {{vcenter=true}}")
        elif pin.side == "top":
            lines.append(f"T {{{port}}} {x} {top + MARGIN} 0 0 {scale} {{hcenter=true}}")
        else:
            lines.append(f"T {{{port}}} {x} {bottom - 3 * MARGIN} 0 0 {scale} {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def write(kit_name, spice_dir, out, cells=CELLS):
    """Write views/<kit>/<cell>.sym for each cell from its netlist in SPICE_DIR; returns the paths."""
    if kit_name not in kits.KITS:
        raise SymbolError(f"unknown kit '{kit_name}': SURPA knows {', '.join(sorted(kits.KITS))}")

    # read every netlist before the first file is written
    texts = {cell: symbol(kit_name, cell, subckt_ports(Path(spice_dir) / f"{cell}.spice", cell)) for cell in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in texts.items():
        path = out / f"{cell}.sym"
        path.write_text(text)
        print(f"wrote {path}")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.views.symbol", description=__doc__)
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--out", type=Path, default=None, help="folder of the symbols (views/KIT)")
    parser.add_argument("--spice", type=Path, default=None, help="folder of the built netlists (build/KIT/spice)")
    args = parser.parse_args(argv)
    spice_dir = args.spice or Path("build") / args.kit / "spice"
    out = args.out or Path("views") / args.kit
    try:
        write(args.kit, spice_dir, out)
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
