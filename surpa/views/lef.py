"""LEF abstracts of the blocks."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from surpa import kit as kits


@dataclass(frozen=True)
class Stack:
    """A kit's metals and the cuts between them, by their names in the kit's technology LEF."""

    metals: dict  # LEF layer: GDS layer number, from the bottom
    cuts: dict  # LEF layer: (GDS layer, datatype), each above the metal of the same place
    drawing: int
    pin: int
    label: int

    def layers(self):
        """(LEF layer, (GDS layer, datatype)) from the bottom up, metals and cuts in turn."""
        cuts, layers = list(self.cuts.items()), []
        for index, (name, number) in enumerate(self.metals.items()):
            layers.append((name, (number, self.drawing)))
            layers += cuts[index:index + 1]
        return layers


STACKS = {
    "sky130": Stack(
        metals={"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72},
        cuts={"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)},
        drawing=20, pin=16, label=5,
    ),
    "sg13g2": Stack(
        metals={"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134},
        cuts={"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)},
        drawing=0, pin=2, label=25,
    ),
}

# port directions of each block, in subcircuit order
PORTS = {
    "strongarm": {"inp": "INPUT", "inn": "INPUT", "clk": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT",
                  "vdd": "INOUT", "vss": "INOUT"},
    "attenuator": {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT", "vcm": "INPUT", "s0": "INPUT",
                   "s1": "INPUT", "vdd": "INOUT", "vss": "INOUT"},
}
USES = {"vdd": "POWER", "vss": "GROUND"}

# The first line names the command that writes the committed view, in the built copy as well,
# because signoff's rebuilt check compares the two word by word.
COMMAND = "python -m surpa.views.lef --kit {kit} build/{kit}/gds/{cell}.gds {cell} --out views/{kit}/{cell}.lef"

# Mirror images are the same circuit, while a quarter turn would turn every gate.
SYMMETRY = "X Y"


class LefError(Exception):
    """A layout that gives no true abstract."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list = field(default_factory=list)  # (LEF layer, kdb.Polygon in nm)


@dataclass
class Abstract:
    cell: str
    box: kdb.Box  # nm
    pins: list
    obstructions: list  # (LEF layer, kdb.Polygon in nm)


def _um(value_nm):
    return f"{value_nm / 1000:.3f}"


def _at(point):
    return f"({_um(point.x)}, {_um(point.y)}) um"


def read_cell(gds, cell_name):
    """The layout of GDS and its cell CELL_NAME, on a 1 nm grid."""
    if not Path(gds).is_file():
        raise LefError(f"GDS {gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"klayout cannot read {gds}: {error}") from error
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds} has a database unit of {layout.dbu} um, and the LEF is written in nm")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"no cell {cell_name} in {gds}")
    if cell.bbox().empty():
        raise LefError(f"cell {cell_name} in {gds} is empty")
    return layout, cell


def _region(layout, cell, spec, recursive=True):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)) if recursive else kdb.Region(cell.shapes(index))


def find_pins(layout, cell, stack, ports):
    """A Pin for every port, on the pin shapes under its labels in the top cell."""
    pins = {name: Pin(name, direction, USES.get(name, "SIGNAL")) for name, direction in ports.items()}
    unlabelled = []
    for metal, number in stack.metals.items():
        drawn = _region(layout, cell, (number, stack.drawing)).merged()
        shapes = list(_region(layout, cell, (number, stack.pin), recursive=False).each())
        owners = [None] * len(shapes)
        label_index = layout.find_layer(number, stack.label)
        texts = [] if label_index is None else list(cell.shapes(label_index).each(kdb.Shapes.STexts))

        # claim the pin shapes under each label
        for text in texts:
            name, point = text.text_string, text.text_pos
            if name not in pins:
                raise LefError(f"{cell.name} has a label {name} on {metal} at {_at(point)}, which is no port of it")
            under = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not under:
                raise LefError(f"port {name} is labelled on {metal} at {_at(point)} with no pin shape "
                               f"({number}/{stack.pin}) under the label")
            for index in under:
                if owners[index] not in (None, name):
                    raise LefError(f"the pin shape on {metal} at {_at(shapes[index].bbox().center())} "
                                   f"carries two labels, {' and '.join(sorted((owners[index], name)))}")
                if owners[index] is None:
                    if not (kdb.Region(shapes[index]) - drawn).is_empty():
                        raise LefError(f"the pin shape of {name} on {metal} at {_at(point)} is not wholly on drawn metal")
                    pins[name].shapes.append((metal, shapes[index]))
                owners[index] = name

        unlabelled += [f"{metal} at {_at(shape.bbox().center())}" for shape, owner in zip(shapes, owners) if owner is None]

    # refuse a port with no pin, then pin shapes that no label names
    missing = [name for name, pin in pins.items() if not pin.shapes]
    if missing:
        raise LefError(f"{cell.name} has no labelled pin shape on metal for port {', '.join(missing)}, "
                       f"so its LEF would have no PIN for it")
    if unlabelled:
        raise LefError(f"the pin shape on {unlabelled[0]} carries no label")
    return list(pins.values())


def find_obstructions(layout, cell, stack, pins):
    """All metal and cuts under the cell, less the pins' own shapes, in convex pieces."""
    obstructions = []
    for name, spec in stack.layers():
        region = _region(layout, cell, spec).merged()
        for pin in pins:
            region -= kdb.Region([shape for metal, shape in pin.shapes if metal == name])
        pieces = list(region.decompose_convex_to_region(kdb.Polygon.PO_horizontal).each())
        pieces.sort(key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top, piece.bbox().right))
        obstructions += [(name, piece) for piece in pieces]
    return obstructions


def abstract(kit_name, gds, cell_name):
    """The Abstract of CELL_NAME in GDS on the kit KIT_NAME."""
    if kit_name not in STACKS:
        raise kits.UnknownKit(f"unknown kit '{kit_name}': the LEF writer knows {', '.join(sorted(STACKS))}")
    if cell_name not in PORTS:
        raise LefError(f"no port directions are known for {cell_name}; LEFs are written of {', '.join(sorted(PORTS))}")
    layout, cell = read_cell(gds, cell_name)
    stack = STACKS[kit_name]
    pins = find_pins(layout, cell, stack, PORTS[cell_name])
    return Abstract(cell_name, cell.bbox(), pins, find_obstructions(layout, cell, stack, pins))


def _shapes(entries, indent):
    lines, layer = [], None
    for name, shape in entries:
        if name != layer:
            lines.append(f"{indent}LAYER {name} ;")
            layer = name
        if shape.is_box():
            box = shape.bbox()
            lines.append(f"{indent}  RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
        else:
            points = " ".join(f"{_um(point.x)} {_um(point.y)}" for point in shape.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def lef_text(kit_name, found):
    """LEF 5.8 of one macro whose shapes keep the layout's coordinates, with ORIGIN at its lower-left."""
    box = found.box
    lines = [
        "# Generated by " + COMMAND.format(kit=kit_name, cell=found.cell),
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {found.cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_um(-box.left)} {_um(-box.bottom)} ;",
        f"  FOREIGN {found.cell} ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        f"  SYMMETRY {SYMMETRY} ;",
    ]
    for pin in found.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        lines += _shapes(pin.shapes, "      ")
        lines += ["    END", f"  END {pin.name}"]
    lines.append("  OBS")
    lines += _shapes(found.obstructions, "    ")
    lines += ["  END", f"END {found.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(kit_name, gds, cell_name, out):
    """Write the LEF of CELL_NAME in GDS to OUT and return its Abstract."""
    found = abstract(kit_name, gds, cell_name)
    text = lef_text(kit_name, found)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True, help="LEF file to write")
    args = parser.parse_args(argv)
    try:
        found = write(args.kit, args.gds, args.cell, args.out)
    except (LefError, kits.UnknownKit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    size = f"{_um(found.box.width())} by {_um(found.box.height())} um"
    print(f"wrote {args.out}: {found.cell}, {size}, {len(found.pins)} pins, {len(found.obstructions)} obstructions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
