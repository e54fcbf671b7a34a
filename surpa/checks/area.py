"""Bounding-box area cross-check."""

import argparse
import json
import math
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import numpy


class AreaError(Exception):
    """A layout or report that gives no usable area."""


def _check_file(path, what):
    if not Path(path).is_file():
        raise AreaError(f"{what} {path} does not exist")


def gdstk_area_um2(gds, cell_name):
    """Area in um2 of the box around every shape of CELL_NAME, as gdstk reads it."""
    _check_file(gds, "GDS")
    try:
        library = gdstk.read_gds(str(gds), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise AreaError(f"gdstk cannot read {gds}: {error}") from error

    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise AreaError(f"gdstk finds no cell {cell_name} in {gds}")

    # Box the flattened polygons, because Cell.bounding_box() also counts labels
    polygons = cells[cell_name].get_polygons()
    if not polygons:
        raise AreaError(f"cell {cell_name} in {gds} holds no shapes")
    points = numpy.concatenate([polygon.points for polygon in polygons])
    width_um, height_um = points.max(axis=0) - points.min(axis=0)
    return float(width_um * height_um)


def klayout_area_um2(gds, cell_name):
    """Area in um2 of the box around every shape of CELL_NAME, as klayout.db reads it."""
    _check_file(gds, "GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"klayout cannot read {gds}: {error}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        raise AreaError(f"klayout finds no cell {cell_name} in {gds}")

    # Leave texts out, because Cell.bbox() counts each text as a point
    box = kdb.Box()
    for layer in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(layer)
        shapes.shape_flags = kdb.Shapes.SAll & ~kdb.Shapes.STexts
        box += kdb.Region(shapes).bbox()
    if box.empty():
        raise AreaError(f"cell {cell_name} in {gds} holds no shapes")
    box_um = box.to_dtype(layout.dbu)
    return box_um.width() * box_um.height()


def report_area_um2(report, cell_name):
    """The figure CELL_NAME.area_um2 of a signoff report."""
    name = f"{cell_name}.area_um2"
    _check_file(report, "report")
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise AreaError(f"cannot read report {report}: {error}") from error

    # Find the figures as a mapping or as a list of name and value
    figures = data.get("figures") if isinstance(data, dict) else data
    if isinstance(figures, dict):
        if name not in figures:
            raise AreaError(f"report {report} has no figure {name}")
        value = figures[name]
    elif isinstance(figures, list):
        matches = [entry for entry in figures if isinstance(entry, dict) and entry.get("name") == name]
        if len(matches) != 1:
            raise AreaError(f"report {report} has {len(matches)} figures named {name}, not one")
        if "value" not in matches[0]:
            raise AreaError(f"figure {name} in report {report} has no value")
        value = matches[0]["value"]
    else:
        keys = ", ".join(sorted(data)) if isinstance(data, dict) else f"none (top level is {type(data).__name__})"
        raise AreaError(f"report {report} has no figures mapping or list; top-level keys: {keys}")

    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AreaError(f"figure {name} in report {report} is {value!r}, not a number")
    return float(value)


def check(gds, cell_name, report=None, tolerance_um2=0.01):
    """Return the areas by source and whether they agree within TOLERANCE_UM2."""
    areas = {
        "gdstk": gdstk_area_um2(gds, cell_name),
        "klayout": klayout_area_um2(gds, cell_name),
    }
    if report is not None:
        areas["report"] = report_area_um2(report, cell_name)
    spread_um2 = max(areas.values()) - min(areas.values())
    return areas, spread_um2, spread_um2 <= tolerance_um2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.checks.area", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--report", type=Path, default=None)
    parser.add_argument("--tolerance-um2", type=float, default=0.01)
    args = parser.parse_args(argv)
    if not args.tolerance_um2 >= 0:
        parser.error("--tolerance-um2 must be zero or more")

    try:
        areas, spread_um2, passed = check(args.gds, args.cell, args.report, args.tolerance_um2)
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for source, area_um2 in areas.items():
        print(f"{source:8s} {area_um2:12.4f} um2")
    verdict = "pass" if passed else "FAIL"
    print(f"{args.cell}: spread {spread_um2:.4f} um2, tolerance {args.tolerance_um2:.4f} um2, {verdict}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
