"""Read a built GDS back and find Metal1 notches under the wide-line space of M1.e.

usage: wide_notch.py CELL.gds
Prints one line per notch and exits 1, or prints 'ok' and exits 0.
A file or a rule value that cannot be read exits 2.

The kit deck's M1.e is a shielded separation of Metal1 from its own wide
part. Where the floor of a notch is wide as well, as the tap under a quad's
fence and dummy is, the floor's edge shields the two sides and the deck reports
nothing. Spaces between separate shapes are left to that deck.
"""
import json
import os
import sys

import klayout.db as db

from layout_read import METAL1, load, region, report, usage

RULES = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


def rule_values():
    """The space, width and run of M1.e, in um, from the kit's rule values."""
    path = os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], RULES)
    with open(path) as handle:
        rules = json.load(handle)["drc_rules"]
    return float(rules["M1_e"]), float(rules["M1_e_w"]), float(rules["M1_e_cr"])


def overlap(part, other):
    """Length of part that lies across from other, measured along part."""
    direction = part.d()
    length = direction.length()
    if length == 0:
        return 0.0
    ends = sorted((point - part.p1).sprod(direction) / length for point in (other.p1, other.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def check(path):
    space, width, run = rule_values()
    layout, top, problems = load(path)
    if top is None:
        return problems
    dbu = layout.dbu
    metal = region(layout, top, METAL1)

    # wide part by opening, as the kit deck finds it
    half = int(round(width / 2 / dbu))
    wide_edges = metal.sized(-half).sized(half).edges() & metal.edges()

    # notches of the run, then only those beside a wide edge
    least_run = int(round(run / dbu)) + 1
    pairs = metal.notch_check(int(round(space / dbu)), False, db.Metrics.Projection, None, least_run, None)
    for pair in sorted(pairs.each(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom)):
        beside = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide_edges).each():
                beside = max(beside, overlap(part, other))
        if beside < least_run:
            continue
        box = pair.bbox()
        x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
        problems.append("M1.e: notch of %.3f um beside a line wider than %g um, over a run of %.3f um, "
                        "under %g um at (%g, %g)"
                        % (pair.distance() * dbu, width, beside * dbu, space,
                           round(x, 4), round(y, 4)))
    return problems


def main(arguments):
    if len(arguments) != 1:
        return usage(__doc__)
    return report(arguments[0], lambda: check(arguments[0]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
