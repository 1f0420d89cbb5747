"""Write the notch test layouts of a case table, one GDS for each row.

usage: wide_notch_cases.py CASES.txt FOLDER
"""
import os
import sys

import klayout.db as db

from layout_read import METAL1, usage

NARROW = 0.2
ORIGIN = 1.0


def layout_of(wide, space, run, side, floor):
    """Two arms of height run on a floor bar, the notch starting at x = ORIGIN."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("notch")
    shapes = top.shapes(layout.layer(*METAL1))
    left = wide if side in ("left", "both") else NARROW
    right = wide if side in ("right", "both") else NARROW
    x1, x2 = ORIGIN - left, ORIGIN + space + right
    shapes.insert(db.DBox(x1, 0, ORIGIN, run))
    shapes.insert(db.DBox(ORIGIN + space, 0, x2, run))
    if floor is not None:
        shapes.insert(db.DBox(x1, -floor, x2, 0))
    return layout


def main(arguments):
    if len(arguments) != 2:
        return usage(__doc__)
    table, folder = arguments
    os.makedirs(folder, exist_ok=True)
    with open(table) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            name, wide, space, run, side, floor = fields
            if side not in ("left", "right", "both"):
                raise ValueError("%s: unknown side %s" % (name, side))
            floor = None if floor == "none" else float(floor)
            layout = layout_of(float(wide), float(space), float(run), side, floor)
            layout.write(os.path.join(folder, name + ".gds"))
            print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
