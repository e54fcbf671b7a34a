"""SG13G2 latch-up and wide-metal spacing check."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# LU.b, SG13G2 Layout Rules 7.2.2: greatest distance from N+Activ in PWell to a substrate tie
LU_B_DISTANCE = 20.0
# Ties are grown by a polygon inscribed in the 20 um circle, so that nothing farther counts as near.
# With this many corners it falls short of the circle by 1.5 nm at most, between its corners.
CIRCLE_CORNERS = 256
PLACES_SHOWN = 3


class RuleError(Exception):
    """A layout that the check cannot judge."""


@dataclass
class WideRule:
    """Least space beside a line wider than WIDTH over a parallel run above RUN, all in um."""

    name: str
    role: str
    layer: str
    width: float
    space: float
    run: float
    exempt: str | None = None


# SG13G2 Layout Rules, 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n=2-5) (Mn.e, Mn.f) and
# 5.25 TopMetal2 (TM2.bR, not checked within IND); roles as in the kit module's LAYERS
WIDE_RULES = [
    WideRule("M1.e", "li", "Metal1", 0.30, 0.22, 1.0),
    WideRule("M1.f", "li", "Metal1", 10.0, 0.60, 10.0),
    WideRule("M2.e", "met1", "Metal2", 0.39, 0.24, 1.0),
    WideRule("M2.f", "met1", "Metal2", 10.0, 0.60, 10.0),
    WideRule("M3.e", "met2", "Metal3", 0.39, 0.24, 1.0),
    WideRule("M3.f", "met2", "Metal3", 10.0, 0.60, 10.0),
    WideRule("M4.e", "met3", "Metal4", 0.39, 0.24, 1.0),
    WideRule("M4.f", "met3", "Metal4", 10.0, 0.60, 10.0),
    WideRule("M5.e", "met4", "Metal5", 0.39, 0.24, 1.0),
    WideRule("M5.f", "met4", "Metal5", 10.0, 0.60, 10.0),
    WideRule("TM2.bR", "topmetal2", "TopMetal2", 5.0, 5.0, 50.0, exempt="ind"),
]


@dataclass
class Verdict:
    rule: str
    passed: bool
    message: str


def read_cell(gds, cell_name):
    """The layout of GDS and its cell CELL_NAME."""
    if not Path(gds).is_file():
        raise RuleError(f"GDS {gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"klayout cannot read {gds}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {gds}")
    return layout, cell


def load_kit():
    """The SG13G2 kit module, for its layer map."""
    # Import here, so that a kit that cannot load is reported like any other failed check
    from surpa.kit import sg13g2
    missing = [role for role in ("diff", "nwell", "psdm", "nsd.block", "pwell.block", "ind")
               + tuple(rule.role for rule in WIDE_RULES) if not sg13g2.LAYERS.get(role)]
    if missing:
        raise RuleError(f"the SG13G2 kit module maps no layer for {', '.join(sorted(set(missing)))}")
    return sg13g2


def flat(layout, cell, spec):
    """Every shape of layer SPEC under CELL, flattened and merged."""
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def places(boxes, dbu):
    """The centres of the first few BOXES in um, by x and then y."""
    centres = sorted((box.center().x * dbu, box.center().y * dbu) for box in boxes)
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in centres[:PLACES_SHOWN])
    more = len(centres) - PLACES_SHOWN
    return shown + (f" and {more} more" if more > 0 else "")


def circle(radius):
    """A polygon of CIRCLE_CORNERS corners inside the circle of RADIUS about the origin."""
    points = []
    for corner in range(CIRCLE_CORNERS):
        angle = 2 * math.pi * corner / CIRCLE_CORNERS
        # truncate toward the centre, so that every corner stays inside the circle
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def latch_up(layout, cell, kit):
    """LU.b: every part of N+Activ in PWell within LU_B_DISTANCE of a substrate tie."""
    layers = kit.LAYERS
    activ = flat(layout, cell, layers["diff"])
    if activ.is_empty():
        return Verdict("LU.b", True, "no Activ, so no N+Activ to tie")

    # derive the layers as the SG13G2 Layout Rules 4.2 define them
    not_pwell = flat(layout, cell, layers["nwell"]) + flat(layout, cell, layers["pwell.block"])
    psd = flat(layout, cell, layers["psdm"])
    nplus = activ - psd - flat(layout, cell, layers["nsd.block"]) - not_pwell
    ties = (activ & psd) - not_pwell
    if nplus.is_empty():
        return Verdict("LU.b", True, "no N+Activ in PWell")

    # Measure every point of the N+Activ, because the kit's deck passes a whole shape once any
    # part of it comes near a tie
    near = ties.minkowski_sum(circle(to_dbu(layout, LU_B_DISTANCE))).merged()
    far = (nplus - near).merged()
    if far.is_empty():
        return Verdict("LU.b", True,
                       f"every part of N+Activ in PWell lies within {LU_B_DISTANCE:g} um of a substrate tie "
                       f"({counted(ties.count(), 'tie')})")
    return Verdict("LU.b", False,
                   f"{counted(far.count(), 'part')} of N+Activ in PWell farther than {LU_B_DISTANCE:g} um from a "
                   f"substrate tie ({counted(ties.count(), 'tie')}), "
                   f"at {places([polygon.bbox() for polygon in far.each()], layout.dbu)}")


def direction(edge):
    """The angle of EDGE in whole degrees, from 0 up to 180."""
    return round(math.degrees(math.atan2(edge.dy(), edge.dx()))) % 180


def band(edge, reach):
    """The strip across EDGE, REACH database units to either side of it."""
    length = math.hypot(edge.dx(), edge.dy())
    normal_x, normal_y = -edge.dy() / length * reach, edge.dx() / length * reach
    corners = [(edge.p1.x + normal_x, edge.p1.y + normal_y), (edge.p2.x + normal_x, edge.p2.y + normal_y),
               (edge.p2.x - normal_x, edge.p2.y - normal_y), (edge.p1.x - normal_x, edge.p1.y - normal_y)]
    return kdb.Polygon([kdb.Point(round(x), round(y)) for x, y in corners])


def beside_wide(pairs, wide, reach):
    """The markers of PAIRS, each cut down to where one of its edges runs along WIDE, by direction."""
    along_wide = wide.sized(1)
    groups = {}
    for pair in pairs.each():
        facing = kdb.Edges([pair.first, pair.second]).inside_part(along_wide)
        if facing.is_empty():
            continue
        marker = kdb.Region(pair.polygon(0)) & kdb.Region([band(edge, reach) for edge in facing.each()])
        groups.setdefault(direction(pair.first), kdb.Region()).insert(marker)
    return groups


def runs(groups):
    """(parallel run in database units, box) of every stretch, joined where its markers touch.

    The markers are grouped by the direction of their edges, so that stretches along two sides
    of a corner stay apart, and a run is a joined marker's extent along that direction.
    """
    found = []
    for angle, markers in groups.items():
        along = (math.cos(math.radians(angle)), math.sin(math.radians(angle)))
        for marker in markers.merged(True, 0).each():
            extent = [point.x * along[0] + point.y * along[1] for point in marker.each_point_hull()]
            found.append((max(extent) - min(extent), marker.bbox()))
    return found


def wide_spacing(layout, cell, kit, rule):
    """RULE: no metal within the space of a wide line over a parallel run above the rule's."""
    metal = flat(layout, cell, kit.LAYERS[rule.role])
    if metal.is_empty():
        return Verdict(rule.name, True, f"no {rule.layer}")

    # keep the parts wider than the width in both directions, by shrinking and growing again
    half = to_dbu(layout, rule.width / 2)
    lines = metal - flat(layout, cell, kit.LAYERS[rule.exempt]) if rule.exempt else metal
    wide = lines.sized(-half).sized(half) & lines
    limits = f"{rule.layer} space under {rule.space:g} um beside a line wider than {rule.width:g} um " \
             f"over a parallel run above {rule.run:g} um"
    if wide.is_empty():
        return Verdict(rule.name, True, f"no {rule.layer} line wider than {rule.width:g} um")

    # Check the metal's own space and keep what faces a wide part, because a separation check of
    # the metal against its wide parts, as in the kit's deck, takes the wide copy of a second wide
    # line for a shield and passes the pair
    space = to_dbu(layout, rule.space)
    pairs = metal.space_check(space, metrics=kdb.Region.Projection)

    # Join the markers of each stretch before the run is measured, because the kit's deck takes
    # the run of each polygon edge alone and so passes a neighbour whose facing side has a step
    failing = [box for run, box in runs(beside_wide(pairs, wide, 2 * space)) if run > to_dbu(layout, rule.run)]
    if not failing:
        return Verdict(rule.name, True, f"0 violations of {limits}")
    return Verdict(rule.name, False, f"{counted(len(failing), 'violation')} of {limits}, at {places(failing, layout.dbu)}")


def check(gds, cell_name):
    """Verdicts of LU.b and every wide-metal spacing rule on CELL_NAME in GDS."""
    kit = load_kit()
    layout, cell = read_cell(gds, cell_name)
    return [latch_up(layout, cell, kit)] + [wide_spacing(layout, cell, kit, rule) for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.checks.ihp_rules", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    # Catch every exception, because a crash must read as a failed check, never as a pass
    try:
        verdicts = check(args.gds, args.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: SG13G2 rule check of {args.cell} in {args.gds} stopped: {type(error).__name__}: {error}",
              file=sys.stderr)
        return 2

    for verdict in verdicts:
        print(f"{'pass' if verdict.passed else 'FAIL'}  {verdict.rule:<7} {verdict.message}")
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"{args.cell}: {len(verdicts)} rules, {len(verdicts) - failed} pass, {failed} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
