"""Read a built guard ring GDS back and check that its p+ tap ring closes and is contacted and strapped all round.

usage: ring_readback.py CELL.gds X1 Y1 X2 Y2 RING
X1 Y1 X2 Y2 is the inner rectangle and RING the ring width, in um.
Prints one line per problem and exits 1, or prints 'ok' and exits 0.
A file or a size that cannot be read exits 2.
"""
import math
import sys

import klayout.db as db

from layout_read import ACTIV, CONT, METAL1, PSD, load, port_labels, region, report, usage

SIDES = ("bottom", "top", "left", "right")
CONTACT = 0.16
REACH = 1.0


def um(value, dbu):
    return "%.3f" % (value * dbu)


def side_boxes(inner, outer):
    """The four sides of the ring, top and bottom over the corners."""
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def side_of(point, sides):
    for name in SIDES:
        box = sides[name]
        if box.left <= point.x <= box.right and box.bottom <= point.y <= box.top:
            return name
    return None


def rows_of(name, box, outer, contacts):
    """Contacts of one side by their distance from the side's outer edge, each row as positions along the side."""
    rows = {}
    for contact in contacts:
        centre = contact.center()
        depth, along = {
            "bottom": (centre.y - outer.bottom, centre.x),
            "top": (outer.top - centre.y, centre.x),
            "left": (centre.x - outer.left, centre.y),
            "right": (outer.right - centre.x, centre.y),
        }[name]
        rows.setdefault(depth, []).append(along)
    return {depth: sorted(places) for depth, places in rows.items()}


def check(layout, top, inner_um, ring_um):
    dbu = layout.dbu
    inner = db.Box(*[int(round(value / dbu)) for value in inner_um])
    width = int(round(ring_um / dbu))
    outer = inner.enlarged(width, width)
    expected = db.Region(outer) - db.Region(inner)
    problems = []

    # the tap ring closes round the inner rectangle
    tap = region(layout, top, ACTIV) & region(layout, top, PSD)
    pieces = list(tap.each())
    if len(pieces) != 1:
        problems.append("the p+ ring is %d pieces, not one" % len(pieces))
    holes = sum(piece.holes() for piece in pieces)
    if holes != 1:
        problems.append("the p+ ring has %d holes, not one, so it does not close" % holes)
    for piece in pieces:
        for index in range(piece.holes()):
            hole = db.Polygon(list(piece.each_point_hole(index))).bbox()
            if not hole.contains(inner.p1) or not hole.contains(inner.p2):
                problems.append("the p+ ring's hole %s does not hold the inner rectangle %s"
                                % (hole.to_dtype(dbu), inner.to_dtype(dbu)))
    if pieces and not (tap ^ expected).is_empty():
        problems.append("the p+ ring is not the %s um wide annulus round %s" % (um(width, dbu), inner.to_dtype(dbu)))

    # metal1 over the whole ring
    sides = side_boxes(inner, outer)
    metal = region(layout, top, METAL1)
    bare = expected - metal
    for name in SIDES:
        uncovered = bare & db.Region(sides[name])
        if not uncovered.is_empty():
            problems.append("Metal1 leaves %.4f um2 of the %s side uncovered" % (uncovered.area() * dbu * dbu, name))

    # contact rows along every side
    contacts = [polygon.bbox() for polygon in region(layout, top, CONT).each()]
    by_side = {name: [] for name in SIDES}
    for contact in contacts:
        name = side_of(contact.center(), sides)
        if name is None or (db.Region(contact) - tap).area() > 0:
            problems.append("contact at %s is off the p+ ring" % contact.center().to_dtype(dbu))
            continue
        if contact.width() != contact.height() or abs(contact.width() * dbu - CONTACT) > 1e-6:
            problems.append("contact at %s is %s x %s um, not %.2f um square"
                            % (contact.center().to_dtype(dbu), um(contact.width(), dbu), um(contact.height(), dbu), CONTACT))
        if (db.Region(contact) - metal).area() > 0:
            problems.append("contact at %s is not under Metal1" % contact.center().to_dtype(dbu))
        by_side[name].append(contact)
    depths = {}
    for name in SIDES:
        box = sides[name]
        if not by_side[name]:
            problems.append("the %s side has no contact" % name)
            continue
        rows = rows_of(name, box, outer, by_side[name])
        depths[name] = sorted(rows)
        start, end = (box.left, box.right) if name in ("bottom", "top") else (box.bottom, box.top)
        for depth, places in sorted(rows.items()):
            if places[0] - start > REACH / dbu or end - places[-1] > REACH / dbu:
                problems.append("the %s side's contact row %s um in does not run along the side"
                                % (name, um(depth, dbu)))
    rows_seen = {tuple(value) for value in depths.values()}
    if len(rows_seen) > 1:
        for name, found in depths.items():
            problems.append("the %s side has contact rows %s um in" % (name, " ".join(um(depth, dbu) for depth in found)))

    # the one port
    for name, here in port_labels(layout, top, {8: metal}, ["VSS"]):
        if len(here) != 1:
            problems.append("port VSS has %d labels, not one" % len(here))
        for layer, point, under in here:
            if under.is_empty() or (db.Region(db.Box(point, point).enlarged(1, 1)) & expected).is_empty():
                problems.append("label VSS at %s is not on the ring's Metal1" % point.to_dtype(dbu))
    return problems


def read(path, inner, ring):
    layout, top, problems = load(path, flatten=True)
    if top is None:
        return problems
    return check(layout, top, inner, ring)


def main(arguments):
    if len(arguments) != 6:
        return usage(__doc__)
    path = arguments[0]
    try:
        values = [float(value) for value in arguments[1:]]
        if not all(math.isfinite(value) for value in values):
            raise ValueError
    except ValueError:
        print("sizes %s are not numbers in um" % " ".join(arguments[1:]))
        return 2
    inner, ring = values[:4], values[4]
    if inner[2] <= inner[0] or inner[3] <= inner[1] or ring <= 0:
        print("sizes %s give no ring" % " ".join(arguments[1:]))
        return 2
    return report(path, lambda: read(path, inner, ring))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
