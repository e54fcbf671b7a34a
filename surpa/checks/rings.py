"""Guard-ring check of every pair."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from surpa import kit as kits

PAIR_SUFFIX = "_pair"
OWN_RING_MISSING = "no closed guard ring of its own"


class RingError(Exception):
    """A layout that the ring check cannot judge."""


@dataclass
class Pair:
    """One placed instance of a pair cell, its diffusion flattened into CELL."""

    name: str
    origin_um: tuple
    diffusion: kdb.Region


@dataclass
class Verdict:
    pair: str
    passed: bool
    message: str


def read_cell(gds, cell_name):
    """The layout of GDS and its cell CELL_NAME."""
    if not Path(gds).is_file():
        raise RingError(f"GDS {gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RingError(f"klayout cannot read {gds}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"no cell {cell_name} in {gds}")
    return layout, cell


def flat_layer(layout, cell, kit, name):
    """Every shape of the kit's layer NAME under CELL, flattened and merged."""
    spec = kit.LAYERS[name]
    index = layout.find_layer(*spec)
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise RingError(f"cell {cell.name} has no shapes on {name} ({spec[0]}/{spec[1]})")
    return region.merged()


def find_pairs(layout, cell, kit):
    """Every instance under CELL of a cell named *_pair, with its diffusion in CELL's coordinates."""
    spec = kit.LAYERS[kit.DEVICE_LAYER]
    index = layout.find_layer(*spec)
    pairs = []
    instances = cell.begin_instances_rec()
    while not instances.at_end():
        child = instances.inst_cell()
        if child.name.endswith(PAIR_SUFFIX):
            trans = instances.trans() * instances.inst_trans()
            diffusion = kdb.Region()
            if index is not None:
                diffusion = kdb.Region(child.begin_shapes_rec(index)).transformed(trans)
            origin = trans.disp * layout.dbu
            pairs.append(Pair(child.name, (origin.x, origin.y), diffusion.merged()))
        instances.next()

    # tell apart several instances of one cell by their origin
    pairs.sort(key=lambda pair: (pair.name, pair.origin_um))
    names = [pair.name for pair in pairs]
    for pair in pairs:
        if names.count(pair.name) > 1:
            pair.name = f"{pair.name} at ({pair.origin_um[0]:.3f}, {pair.origin_um[1]:.3f}) um"
    return pairs


def holes(rings):
    """The holes of every merged ring polygon, as polygons."""
    found = []
    for polygon in rings.each():
        for number in range(polygon.holes()):
            found.append(kdb.Polygon(list(polygon.each_point_hole(number))))
    return found


def judge(pair, rings, devices, dbu):
    """Whether the innermost closed ring around PAIR holds the pair and nothing else."""
    if pair.diffusion.is_empty():
        return Verdict(pair.name, False, f"{pair.name}: holds no diffusion, so no ring can be judged")

    # pick the innermost ring, the hole of least area that holds all of the pair's diffusion
    around = [hole for hole in holes(rings) if (pair.diffusion - kdb.Region(hole)).is_empty()]
    if not around:
        return Verdict(pair.name, False, f"{pair.name}: {OWN_RING_MISSING}; no closed ring encloses all of its diffusion")
    innermost = min(around, key=lambda hole: hole.area())

    # count the diffusion of anything else inside that hole, as merged shapes
    others = ((devices & kdb.Region(innermost)) - pair.diffusion).merged()
    size = innermost.bbox().to_dtype(dbu)
    if not others.is_empty():
        count = others.count()
        noun = "device" if count == 1 else "devices"
        return Verdict(pair.name, False,
                       f"{pair.name}: {OWN_RING_MISSING}; the innermost ring around it also encloses {count} other {noun}")
    return Verdict(pair.name, True,
                   f"{pair.name}: the innermost ring encloses the pair alone (hole {size.width():.3f} um x {size.height():.3f} um)")


def check(gds, cell_name, kit_name="sky130"):
    """Verdicts on every pair under CELL_NAME in GDS."""
    try:
        kit = kits.load(kit_name)
    except kits.UnknownKit as error:
        raise RingError(str(error)) from error
    for name in ("RING_LAYER", "DEVICE_LAYER"):
        if not hasattr(kit, name):
            raise RingError(f"kit {kit_name} names no {name}")

    layout, cell = read_cell(gds, cell_name)
    rings = flat_layer(layout, cell, kit, kit.RING_LAYER)
    devices = flat_layer(layout, cell, kit, kit.DEVICE_LAYER)
    # a kit whose taps share the devices' layer says which of that layer is a device
    if hasattr(kit, "device_diffusion"):
        devices = kit.device_diffusion(layout, cell)
    pairs = find_pairs(layout, cell, kit)
    if not pairs:
        raise RingError(f"no instance of a cell named *{PAIR_SUFFIX} under {cell_name} in {gds}")
    return [judge(pair, rings, devices, layout.dbu) for pair in pairs]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.checks.rings", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    # Catch every exception, because a crash must read as a failed check, never as a pass
    try:
        verdicts = check(args.gds, args.cell, args.kit)
    except RingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: ring check of {args.cell} in {args.gds} stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for verdict in verdicts:
        print(f"{'pass' if verdict.passed else 'FAIL'}  {verdict.message}")
    failed = sum(not verdict.passed for verdict in verdicts)
    noun = "pair" if len(verdicts) == 1 else "pairs"
    print(f"{args.cell}: {len(verdicts)} {noun}, {len(verdicts) - failed} pass, {failed} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
