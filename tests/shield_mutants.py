"""Deliberate test bugs: write damaged copies of built LO shields for shield_readback.py.

usage: shield_mutants.py GDS_FOLDER FOLDER
Reads lo_shield.gds and lo_shield_bend.gds from GDS_FOLDER.
"""
import os
import sys

import klayout.db as db

from layout_read import erase_label, write_mutants

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)


def um(value):
    return int(round(value * 1000))


def cut(layout, top, pair, x1, y1, x2, y2):
    """Take a box in um out of one layer."""
    shapes = top.shapes(layout.layer(*pair))
    kept = db.Region(shapes) - db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    if kept.area() == db.Region(shapes).area():
        raise ValueError("nothing to cut on %d/%d" % pair)
    shapes.clear()
    shapes.insert(kept)


def add(layout, top, pair, x1, y1, x2, y2):
    top.shapes(layout.layer(*pair)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def lower_plane(layout, top, step):
    """Pull the plane's upper edge down by step um."""
    shapes = top.shapes(layout.layer(*METAL1))
    box = db.Region(shapes).bbox()
    cut(layout, top, METAL1, box.left / 1000.0, box.top / 1000.0 - step, box.right / 1000.0, box.top / 1000.0)


def drop_via(layout, top, pair, x, y):
    """Delete the via cut nearest (x, y) in um."""
    shapes = top.shapes(layout.layer(*pair))
    point = db.Point(um(x), um(y))
    nearest = min(shapes.each(), key=lambda shape: shape.bbox().center().distance(point))
    shapes.erase(nearest)


# lo_shield: a 50 um route on Metal2 from (0, 0), side wires from 0.75 to 1.25 um off its centre
STRAIGHT = [
    ("plane_gap", lambda l, t: cut(l, t, METAL1, 24.75, -2, 25.25, 2)),
    ("plane_gap_under_route", lambda l, t: cut(l, t, METAL1, 24.75, -0.3, 25.25, 0.3)),
    ("plane_narrow_at", lambda l, t: lower_plane(l, t, 0.1)),
    ("plane_narrow_past", lambda l, t: lower_plane(l, t, 0.105)),
    ("side_cut", lambda l, t: cut(l, t, METAL2, 24.75, 0.7, 25.25, 1.3)),
    ("side_cut_below", lambda l, t: cut(l, t, METAL2, 10.0, -1.3, 10.5, -0.7)),
    ("tie_missing", lambda l, t: drop_via(l, t, VIA1, 25, 1.0)),
    ("gap_filled", lambda l, t: add(l, t, METAL2, 20, 0.2, 21, 0.8)),
    ("label_deleted", lambda l, t: erase_label(l, t, 10, "LO")),
]

# lo_shield_bend: Metal3 from (0, 0) to (20, 0), up to (20, 15), on to (40, 15)
BEND = [
    ("bend_plane_gap_at_corner", lambda l, t: cut(l, t, METAL1, 19, -0.1, 21.5, 0.2)),
    ("bend_inside_side_cut", lambda l, t: cut(l, t, METAL3, 18.7, 0.7, 19.3, 1.3)),
    ("bend_outside_side_cut", lambda l, t: cut(l, t, METAL3, 20.7, -1.3, 21.3, -0.7)),
    ("bend_tie_via2_missing", lambda l, t: drop_via(l, t, VIA2, 20.0 - 1.0, 7.5)),
    ("bend_tie_via1_missing", lambda l, t: drop_via(l, t, VIA1, 30.0, 16.0)),
]

SOURCES = (("lo_shield.gds", STRAIGHT), ("lo_shield_bend.gds", BEND))


def main(arguments):
    source_folder, folder = arguments
    for source, mutants in SOURCES:
        write_mutants(os.path.join(source_folder, source), mutants, folder, flatten=True)


if __name__ == "__main__":
    main(sys.argv[1:])
