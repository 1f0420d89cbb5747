"""Read a built switch quad GDS back and check its units, centroids and port labels.

usage: quad_readback.py CELL.gds FINGERS DUMMIES
Prints one line per problem and exits 1, or prints 'ok' and exits 0.
A file that cannot be read exits 2.
"""
import sys

import klayout.db as db

from layout_read import ACTIV, GATPOLY, METALS, PSD, VIA1, load, port_labels, region, report, usage

GRID = 0.005
PORTS = ("DA", "SA", "DB", "SB", "G", "VSS")


def units_of(layout, top, gates):
    """Group the gates by the diffusion island they cross, islands sorted by x."""
    diffusion = region(layout, top, ACTIV) - region(layout, top, ACTIV).interacting(region(layout, top, PSD))
    islands = sorted(diffusion.each(), key=lambda polygon: polygon.bbox().center().x)
    units = []
    for island in islands:
        inside = gates.interacting(db.Region(island))
        units.append(sorted((polygon.bbox() for polygon in inside.each()), key=lambda box: box.center().x))
    return units


def check(path, fingers, dummies):
    layout, top, problems = load(path)
    if top is None:
        return problems
    dbu = layout.dbu

    # units from the gates
    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    expected = 4 * fingers + 2 * dummies
    if gates.count() != expected:
        problems.append("%d gate fingers, not %d" % (gates.count(), expected))
    units = units_of(layout, top, gates)
    sizes = [len(unit) for unit in units]
    if sizes != [dummies, fingers, fingers, fingers, fingers, dummies]:
        problems.append("units of %s fingers, not dummy, four units of %d and dummy" % (sizes, fingers))
        return problems

    # port labels on metal
    metal = {layer: region(layout, top, (layer, 0)) for layer in METALS}
    nets = {}
    for name, here in port_labels(layout, top, metal, PORTS):
        if not here:
            problems.append("port %s has no label" % name)
        for layer, point, touched in here:
            if touched.is_empty():
                problems.append("label %s at (%.3f, %.3f) is not on %s"
                                % (name, point.x * dbu, point.y * dbu, METALS[layer]))
            elif layer == 10:
                nets[name] = touched

    # role of each inner unit from the metal2 track its vias land on
    vias = region(layout, top, VIA1)
    roles = []
    for unit in units[1:5]:
        left = min(box.left for box in unit) - int(0.5 / dbu)
        right = max(box.right for box in unit) + int(0.5 / dbu)
        span = db.Region(db.Box(left, -10 ** 9, right, 10 ** 9))
        cuts = vias & span
        landed = sorted(name for name, track in nets.items() if not track.interacting(cuts).is_empty())
        role = {("DA", "SA"): "A", ("DB", "SB"): "B"}.get(tuple(landed), "?")
        roles.append(role)
        if role == "?":
            problems.append("a unit connects to tracks %s, not to one switch's drain and source" % landed)
    if roles != ["A", "B", "B", "A"]:
        problems.append("units are ordered %s, not ABBA" % "".join(roles))

    # centroids of the two switches
    centres = {"A": [], "B": []}
    for role, unit in zip(roles, units[1:5]):
        if role in centres:
            centres[role].extend(box.center() for box in unit)
    if centres["A"] and centres["B"]:
        for axis in ("x", "y"):
            a = sum(getattr(point, axis) for point in centres["A"]) / len(centres["A"]) * dbu
            b = sum(getattr(point, axis) for point in centres["B"]) / len(centres["B"]) * dbu
            if abs(a - b) > GRID + 1e-9:
                problems.append("centroids of A and B differ by %.4f um in %s" % (a - b, axis))
    return problems


def main(arguments):
    if len(arguments) != 3:
        return usage(__doc__)
    path, fingers, dummies = arguments
    return report(path, lambda: check(path, int(fingers), int(dummies)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
