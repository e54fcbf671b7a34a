"""Flat and mirrored copies of a cell."""

import klayout.db as kdb


def flat_copy(cell, name, mirror=False):
    """A new layout whose one cell NAME holds CELL flattened, mirrored about x = 0 with MIRROR.

    Labels are texts on their layers, so they move with the shapes they name.
    """
    layout = kdb.Layout()
    layout.dbu = cell.layout().dbu
    top = layout.create_cell(name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    if mirror:
        top.transform(kdb.Trans.M90)
    return layout
