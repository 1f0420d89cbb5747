"""Read a built grounded LO shield GDS back and check its plane, side wires, ties and labels.

usage: shield_readback.py CELL.gds LAYER PLANE SPACING SIDE PITCH
Prints one line per problem and exits 1, or prints 'ok' and exits 0.
A file that cannot be read, or arguments that do not parse, exit 2.
"""
import sys

import klayout.db as db

from layout_read import LABEL_DATATYPES, load, region, report, usage

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
ORDER = list(METALS)


def where(box, dbu):
    point = box.center()
    return "(%.3f, %.3f)" % (point.x * dbu, point.y * dbu)


def labels(layout, top, pair):
    found = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(pair[0], datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.trans.disp))
    return found


def check(path, layer, plane, spacing, side, pitch):
    layout, top, problems = load(path, flatten=True)
    if top is None:
        return problems
    dbu = layout.dbu
    low, high = ORDER.index(plane), ORDER.index(layer)

    # nets over the plane, the side wires and the vias between
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ORDER[low:high + 1]:
        layers[name] = l2n.make_layer(layout.layer(*METALS[name]), name)
        l2n.connect(layers[name])
    for level in range(low, high):
        via = l2n.make_layer(layout.layer(*VIAS[level]), "via%d" % (level + 1))
        l2n.connect(via)
        l2n.connect(layers[ORDER[level]], via)
        l2n.connect(via, layers[ORDER[level + 1]])
    l2n.extract_netlist()

    def net_at(name, point):
        net = l2n.probe_net(layers[name], point)
        return None if net is None else net.cluster_id

    # labels: LO twice on the route's layer, VSS on the shield
    placed = labels(layout, top, METALS[layer])
    route_labels = [point for text, point in placed if text == "LO"]
    ground_labels = [point for text, point in placed if text == "VSS"]
    for text, point in placed:
        if text not in ("LO", "VSS"):
            problems.append("unexpected label %s" % text)
    if len(route_labels) != 2:
        return problems + ["%d LO labels on %s, not 2" % (len(route_labels), layer)]
    if len(ground_labels) < 1:
        return problems + ["no VSS label on %s" % layer]
    route_nets = {net_at(layer, point) for point in route_labels}
    ground_nets = {net_at(layer, point) for point in ground_labels}
    if None in route_nets or len(route_nets) != 1:
        return problems + ["the two LO labels are not on one %s net" % layer]
    if None in ground_nets or len(ground_nets) != 1:
        return problems + ["the VSS labels are not on one %s net" % layer]
    route_net, ground_net = route_nets.pop(), ground_nets.pop()
    if route_net == ground_net:
        return problems + ["LO and VSS share one net"]

    metal = region(layout, top, METALS[layer])
    probes = db.Region([db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1) for point in route_labels])
    route = metal.interacting(probes)
    sides = metal - route
    ground = region(layout, top, METALS[plane])

    # the plane under the whole route
    if ground.is_empty():
        return problems + ["no plane on %s" % plane]
    bare = route - ground
    for piece in bare.each():
        problems.append("route at %s is not over the plane" % where(piece.bbox(), dbu))

    # the plane reaches past both sides of the route; route edges that lie on
    # the plane's own edge are the route's ends
    gap = int(round(spacing / dbu))
    wire = int(round(side / dbu))
    edges = route.edges() - ground.edges()
    reach = edges.extended_out(gap + wire)
    for piece in (reach - ground).each():
        problems.append("plane ends short of the side wire at %s" % where(piece.bbox(), dbu))

    # side wires in the ring at the spacing around the route, clipped to the
    # plane so that nothing is asked for beyond the route's ends
    wanted = (route.sized(gap + wire) - route.sized(gap)) & ground
    for piece in (wanted - sides).each():
        problems.append("side wire missing at %s" % where(piece.bbox(), dbu))
    for piece in ((edges.extended_out(gap) - route) & metal).each():
        problems.append("%s in the gap beside the route at %s" % (layer, where(piece.bbox(), dbu)))

    # every side wire on the plane's net through the vias
    for piece in sides.each():
        point = next(db.Region(piece).decompose_trapezoids_to_region().each()).bbox().center()
        net = net_at(layer, point)
        if net != ground_net:
            problems.append("side wire at %s is not on VSS" % where(piece.bbox(), dbu))

    # ties: a via on every level between the plane and the route's layer,
    # each point of a side wire within half a pitch of one
    ties = sides & ground
    for level in range(low, high):
        ties &= region(layout, top, VIAS[level])
    if ties.is_empty():
        return problems + ["no tie between the side wires and the plane"]
    for wire_piece in sides.each():
        alone = db.Region(wire_piece)
        reach = (ties & alone).sized(int(round(pitch / 2.0 / dbu)))
        for piece in (alone - reach).each():
            problems.append("side wire at %s is more than %.3f um from a tie" % (where(piece.bbox(), dbu), pitch / 2.0))
    tie_nets = {net_at(plane, piece.bbox().center()) for piece in ties.each()}
    if tie_nets != {ground_net}:
        problems.append("ties are not all on the side wires' net")
    return problems


def main(arguments):
    if len(arguments) != 6 or arguments[1] not in METALS or arguments[2] not in METALS:
        return usage(__doc__)
    path, layer, plane = arguments[:3]
    try:
        spacing, side, pitch = (float(value) for value in arguments[3:])
    except ValueError:
        return usage(__doc__)
    if ORDER.index(plane) >= ORDER.index(layer) or min(spacing, side, pitch) <= 0:
        return usage(__doc__)
    return report(path, lambda: check(path, layer, plane, spacing, side, pitch))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
