"""Capacitance formulas against a 2-D field solution of the ITF stack."""

import argparse
import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as solver

from surpa.extract import capacitance, itf
from surpa.extract.extractor import ExtractionError, default_itf

WIDTHS = (0.16, 0.3, 0.5, 1.0, 2.0)
SPACINGS = (0.18, 0.21, 0.3, 0.5, 1.0, 2.0)
OVERHANGS = (0.1, 0.3, 1.0, 2.5)


def grid(points, fine, coarse, low, high, growth=1.15):
    """Cell edges from LOW to HIGH, FINE at every point in POINTS and growing to COARSE between them."""
    marks = sorted({low, high, *points})
    edges = [low]
    for a, b in zip(marks, marks[1:]):
        half, steps, step, reached = (b - a) / 2, [], fine, 0.0
        while reached + step < half:
            steps.append(step)
            reached += step
            step = min(step * growth, coarse)
        steps.append(half - reached)
        for size in steps + steps[::-1]:
            edges.append(edges[-1] + size)
        edges[-1] = b
    return np.array(edges)


def field_solution(stack, conductors, width=16.0, fine=0.01, coarse=0.3):
    """Capacitance in aF/um of each conductor (x0, x1, z0, z1 in um) to every other and to the substrate.

    Finite volumes on a graded grid, the substrate at z = 0 held at ground, the other sides open.
    Returns (coupling matrix, capacitance to the substrate).
    """
    top = max(layer.bottom + layer.thickness for layer in stack.dielectrics)
    xs = grid([value for box in conductors for value in box[:2]], fine, coarse, -width / 2, width / 2)
    heights = [value for box in conductors for value in box[2:]]
    heights += [layer.bottom for layer in stack.dielectrics if layer.bottom > 0]
    zs = grid([value for value in heights if 0 < value < top], fine, coarse, 0.0, top)
    dx, dz = np.diff(xs), np.diff(zs)
    xc, zc = (xs[:-1] + xs[1:]) / 2, (zs[:-1] + zs[1:]) / 2
    permittivity = np.ones((len(dx), len(dz)))
    for layer in stack.dielectrics:
        permittivity[:, (zc >= layer.bottom) & (zc < layer.bottom + layer.thickness)] = layer.permittivity
    owner = -np.ones(permittivity.shape, dtype=int)
    for k, (x0, x1, z0, z1) in enumerate(conductors):
        owner[np.ix_((xc > x0) & (xc < x1), (zc > z0) & (zc < z1))] = k

    # conductances between neighbouring cells and to the substrate below the first row
    index = np.arange(owner.size).reshape(owner.shape)
    across = dz[None, :] / (dx[:-1, None] / (2 * permittivity[:-1]) + dx[1:, None] / (2 * permittivity[1:]))
    upward = dx[:, None] / (dz[None, :-1] / (2 * permittivity[:, :-1]) + dz[None, 1:] / (2 * permittivity[:, 1:]))
    ground = dx * 2 * permittivity[:, 0] / dz[0]
    a = np.concatenate([index[:-1].ravel(), index[:, :-1].ravel()])
    b = np.concatenate([index[1:].ravel(), index[:, 1:].ravel()])
    g = np.concatenate([across.ravel(), upward.ravel()])
    size = owner.size
    laplace = sparse.coo_matrix((np.concatenate([-g, -g, g, g]), (np.concatenate([a, b, a, b]), np.concatenate([b, a, a, b]))),
                                shape=(size, size)).tocsr()
    laplace = laplace + sparse.coo_matrix((ground, (index[:, 0], index[:, 0])), shape=(size, size)).tocsr()
    free = np.nonzero(owner.ravel() < 0)[0]
    factor = solver.splu(laplace[free][:, free].tocsc())

    count = len(conductors)
    matrix, substrate = np.zeros((count, count)), np.zeros(count)
    for k in range(count):
        potential = np.zeros(size)
        potential[owner.ravel() == k] = 1.0
        potential[free] = factor.solve(-(laplace[free] @ potential))
        charge = laplace @ potential
        for m in range(count):
            matrix[m, k] = charge[owner.ravel() == m].sum() * itf.EPSILON_0
        substrate[k] = (ground * potential[index[:, 0]]).sum() * itf.EPSILON_0
    return -matrix + np.diag(np.diag(matrix) * 2), substrate


def cases(stack):
    """(kind, description, solved aF/um, formula aF/um) of single lines, pairs and lines under a wider line."""
    metals = {name: stack.conductor(name) for name in ("Metal1", "Metal2", "Metal3", "Metal4")}

    def fringe(conductor, width, height=None):
        height = height or conductor.bottom
        return (itf.EPSILON_0 * stack.permittivity(0, conductor.bottom)
                * capacitance.edge_fringe(height, conductor.thickness) * capacitance.narrow(width, conductor.thickness))

    for name, metal in metals.items():
        for width in WIDTHS:
            box = (-width / 2, width / 2, metal.bottom, metal.top)
            _, substrate = field_solution(stack, [box])
            formula = stack.plate(0, metal.bottom) * width + 2 * fringe(metal, width)
            yield "line to the substrate", f"{name} line {width} um", substrate[0], formula

    for name in ("Metal1", "Metal2", "Metal4"):
        metal = metals[name]
        lateral = itf.EPSILON_0 * stack.lateral_permittivity(metal)
        for width in (0.2, 0.5, 1.0):
            for spacing in SPACINGS:
                boxes = [(-spacing / 2 - width, -spacing / 2, metal.bottom, metal.top),
                         (spacing / 2, spacing / 2 + width, metal.bottom, metal.top)]
                matrix, substrate = field_solution(stack, boxes)
                coupling = lateral * capacitance.coupling(spacing, metal.bottom, width, metal.thickness)
                ground = (stack.plate(0, metal.bottom) * width
                          + fringe(metal, width) * (1 + capacitance.shielded(spacing, metal.bottom)))
                where = f"{name} pair {width} um wide, {spacing} um apart"
                yield "pair, coupling", where, matrix[0, 1], coupling
                yield "pair, to the substrate", where, substrate[0], ground

    for lower, upper in (("Metal1", "Metal2"), ("Metal1", "Metal3"), ("Metal2", "Metal3"), ("Metal1", "Metal4"),
                         ("Metal3", "Metal4")):
        low, high = metals[lower], metals[upper]
        gap = high.bottom - low.top
        for width in (0.2, 0.5, 1.0):
            for overhang in OVERHANGS:
                boxes = [(-width / 2, width / 2, low.bottom, low.top),
                         (-width / 2 - overhang, width / 2 + overhang, high.bottom, high.top)]
                matrix, substrate = field_solution(stack, boxes)
                up = (stack.plate(low.top, high.bottom) * width
                      + 2 * itf.EPSILON_0 * stack.permittivity(low.top, high.bottom)
                      * capacitance.upward(gap, overhang, low.thickness))
                ground = (stack.plate(0, low.bottom) * width
                          + 2 * fringe(low, width) * capacitance.covered(low.bottom, gap, overhang))
                where = f"{lower} line {width} um under {upper} {overhang} um past it"
                yield "under a wider line, coupling", where, matrix[0, 1], up
                yield "under a wider line, to the substrate", where, substrate[0], ground


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.extract.calibrate", description=__doc__)
    parser.add_argument("--itf", help="ITF file (default: the kit's sg13g2_typ.itf below $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        stack = itf.read(arguments.itf or default_itf())
    except (itf.ItfError, ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = {}
    for kind, description, solved, formula in cases(stack):
        error = formula / solved - 1
        worst[kind] = max(worst.get(kind, 0.0), abs(error))
        print(f"{description}, {kind}: solved {solved:.2f} aF/um, formula {formula:.2f} aF/um ({error:+.1%})", flush=True)
    for kind, error in worst.items():
        print(f"largest error, {kind}: {error:.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
