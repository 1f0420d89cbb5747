"""Deliberate test bugs: write damaged copies of the built guard_ring for ring_readback.py.

usage: ring_mutants.py guard_ring.gds FOLDER
The source is the default ring, 10 x 10 um inside, 0.8 um wide, with two contact rows a side.
"""
import sys

import klayout.db as db

from layout_read import ACTIV, CONT, METAL1, PSD, usage, write_mutants

INNER = 5.0
RING = 0.8


def cut(layout, top, pairs, box):
    """Take box out of every layer of pairs; a cut that takes nothing raises, so no mutant comes out whole."""
    taken = 0
    for pair in pairs:
        index = layout.layer(*pair)
        before = db.Region(top.shapes(index))
        after = before - db.Region(box)
        taken += before.area() - after.area()
        top.shapes(index).clear()
        top.shapes(index).insert(after)
    if taken == 0:
        raise ValueError("the cut %s takes nothing" % box)


def um_box(layout, x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)


def side_cut(layout, top):
    """The left side opened across its whole width over 0.5 um, contacts there too."""
    cut(layout, top, [ACTIV, PSD, CONT], um_box(layout, -INNER - RING - 0.1, -0.25, -INNER + 0.1, 0.25))


def contact_row_missing(layout, top):
    """The outer contact row of the right side taken out."""
    cut(layout, top, [CONT], um_box(layout, INNER + RING - 0.3, -INNER, INNER + RING, INNER))


def metal_cut(layout, top):
    """Metal1 of the top side opened across its width over 0.5 um."""
    cut(layout, top, [METAL1], um_box(layout, -0.25, INNER - 0.1, 0.25, INNER + RING + 0.1))


MUTANTS = [
    ("ring_side_cut", side_cut),
    ("contact_row_missing", contact_row_missing),
    ("metal1_side_cut", metal_cut),
]


def main(arguments):
    if len(arguments) != 2:
        return usage(__doc__)
    write_mutants(arguments[0], MUTANTS, arguments[1], flatten=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
