"""Read a built rppd or MIM array GDS back and check its bars, units, nets and kit layers.

usage: passive_readback.py rppd CELL.gds COUNT DUMMIES | cmim CELL.gds UNITS GROUPS ROWS
Prints one line per problem and exits 1, or prints 'ok' and exits 0.
A file that cannot be read exits 2.
"""
import sys

import klayout.db as db

from layout_read import ACTIV, CONT, GATPOLY, LABEL_DATATYPES, METAL1, METAL2, VIA1, load, region, report, usage

GRID = 0.005
ENCLOSURE = 0.18

EXTBLOCK = (111, 0)
POLYRES = (128, 0)

METAL3 = (30, 0)
MIM = (36, 0)
PBLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)


def inside_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    return piece.bbox().center()


def where(point, dbu):
    return "(%.3f, %.3f)" % (point.x * dbu, point.y * dbu)


def spread(what, values, dbu):
    low, high = min(values), max(values)
    if (high - low) * dbu > GRID + 1e-9:
        return ["%s range from %.3f to %.3f um" % (what, low * dbu, high * dbu)]
    return []


class Nets:
    """Nets of the flattened top cell over the named layers."""

    def __init__(self, layout, top, layers, connections):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, index in layers.items():
            self.layers[name] = self.l2n.make_layer(index, name)
            self.l2n.connect(self.layers[name])
        for first, second in connections:
            self.l2n.connect(self.layers[first], self.layers[second])
        self.l2n.extract_netlist()

    def at(self, name, point):
        net = self.l2n.probe_net(self.layers[name], point)
        return None if net is None else net.cluster_id


def port_nets(layout, top, nets, metals, ports):
    """Net of every port label, and the problems of the labels."""
    dbu = layout.dbu
    problems = []
    found = {}
    for metal, name in metals.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(metal, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text.string
                point = shape.text.trans.disp
                if text not in ports:
                    problems.append("unexpected label %s at %s" % (text, where(point, dbu)))
                    continue
                net = nets.at(name, db.Point(point.x, point.y))
                if net is None:
                    problems.append("label %s at %s is not on %s" % (text, where(point, dbu), name))
                found.setdefault(text, set()).add(net)

    owners = {}
    for port in ports:
        if port not in found:
            problems.append("port %s has no label" % port)
            continue
        placed = found[port] - {None}
        if len(placed) > 1:
            problems.append("labels %s sit on %d different nets" % (port, len(placed)))
        elif placed:
            owners[port] = placed.pop()

    shared = {}
    for port, net in owners.items():
        shared.setdefault(net, []).append(port)
    for together in shared.values():
        if len(together) > 1:
            problems.append("ports %s share one net" % " and ".join(together))
    return owners, problems


def check_rppd(layout, top, count, dummies):
    dbu = layout.dbu
    problems = []

    # bars from the resistor marker
    polyres = region(layout, top, POLYRES)
    bars = sorted(polyres.each(), key=lambda polygon: polygon.bbox().center().x)
    expected = count + 2 * dummies
    if len(bars) != expected:
        return ["%d bars, not %d" % (len(bars), expected)]
    for number, bar in enumerate(bars, 1):
        if not bar.is_box():
            problems.append("bar %d is not a rectangle" % number)
    problems += spread("bar widths", [bar.bbox().width() for bar in bars], dbu)
    problems += spread("bar lengths", [bar.bbox().height() for bar in bars], dbu)

    # heads and implant block
    gatpoly = region(layout, top, GATPOLY)
    poly = (gatpoly + polyres).merged()
    extblock = region(layout, top, EXTBLOCK)
    margin = int(round(ENCLOSURE / dbu))
    heads = {}
    for number, bar in enumerate(bars, 1):
        body = db.Region(bar)
        whole = poly.interacting(body)
        middle = bar.bbox().center().y
        ends = {"top": [], "bottom": []}
        for piece in (whole - polyres).each():
            ends["top" if piece.bbox().center().y > middle else "bottom"].append(piece)
        if len(ends["top"]) != 1 or len(ends["bottom"]) != 1:
            problems.append("bar %d has %d heads above and %d below its body"
                            % (number, len(ends["top"]), len(ends["bottom"])))
        for end, pieces in ends.items():
            if len(pieces) == 1:
                heads[number, end] = pieces[0]

        if not (whole - extblock).is_empty():
            problems.append("bar %d is not under EXTBlock (111/0)" % number)
            continue
        pairs = extblock.enclosing_check(whole, margin)
        if pairs.count():
            least = min(pair.distance() for pair in pairs.each())
            problems.append("EXTBlock encloses bar %d by %.3f um, under %.2f um"
                            % (number, least * dbu, ENCLOSURE))

    # nets from the heads through the metals and the tap ring
    head_layer = layout.layer()
    for piece in heads.values():
        top.shapes(head_layer).insert(piece)
    layers = {
        "heads": head_layer,
        "Activ": layout.layer(*ACTIV),
        "Cont": layout.layer(*CONT),
        "Metal1": layout.layer(*METAL1),
        "Via1": layout.layer(*VIA1),
        "Metal2": layout.layer(*METAL2),
    }
    connections = [("heads", "Cont"), ("Activ", "Cont"), ("Cont", "Metal1"),
                   ("Metal1", "Via1"), ("Via1", "Metal2")]
    nets = Nets(layout, top, layers, connections)
    head_nets = {key: nets.at("heads", inside_point(piece)) for key, piece in heads.items()}

    # port labels
    ports = ["R%d%s" % (resistor, end) for resistor in range(1, count + 1) for end in "AB"] + ["VSS"]
    owners, found = port_nets(layout, top, nets, {8: "Metal1", 10: "Metal2"}, ports)
    problems += found

    def described(keys):
        if not keys:
            return "no bar head"
        return " and ".join("the %s head of bar %d" % (end, number) for number, end in keys)

    for resistor in range(1, count + 1):
        number = dummies + resistor
        for end, suffix in (("top", "A"), ("bottom", "B")):
            port = "R%d%s" % (resistor, suffix)
            if port not in owners:
                continue
            reached = sorted(key for key, net in head_nets.items() if net == owners[port])
            if reached != [(number, end)]:
                problems.append("%s reaches %s, not the %s head of bar %d"
                                % (port, described(reached), end, number))

    # dummies tied to the ring
    if "VSS" in owners:
        for number in list(range(1, dummies + 1)) + list(range(expected - dummies + 1, expected + 1)):
            for end in ("top", "bottom"):
                if head_nets.get((number, end)) != owners["VSS"]:
                    problems.append("dummy bar %d %s head is not on VSS" % (number, end))
    return problems


def check_cmim(layout, top, units, groups, rows):
    dbu = layout.dbu
    problems = []

    # a PWell:block over the MIM turns it into a cap_rfcmim
    if not region(layout, top, PBLOCK).is_empty():
        problems.append("PWell:block (46/21) is drawn, which makes the MIM a cap_rfcmim")

    # units from the MIM layer
    mims = sorted(region(layout, top, MIM).each(),
                  key=lambda polygon: (-polygon.bbox().center().y, polygon.bbox().center().x))
    total = units * groups
    if len(mims) != total:
        problems.append("%d MIM units, not %d" % (len(mims), total))
        return problems
    boxes = [polygon.bbox() for polygon in mims]
    for polygon, box in zip(mims, boxes):
        if not polygon.is_box():
            problems.append("MIM unit at %s is not a rectangle" % where(box.center(), dbu))
        elif abs(box.width() - box.height()) * dbu > GRID + 1e-9:
            problems.append("MIM unit at %s is %.3f x %.3f um, not square"
                            % (where(box.center(), dbu), box.width() * dbu, box.height() * dbu))
    problems += spread("MIM widths", [box.width() for box in boxes], dbu)
    problems += spread("MIM heights", [box.height() for box in boxes], dbu)

    # rows by the unit centres
    heights = sorted(box.center().y for box in boxes)
    sizes = [1]
    for below, above in zip(heights, heights[1:]):
        if (above - below) * dbu > GRID + 1e-9:
            sizes.append(1)
        else:
            sizes[-1] += 1
    if len(sizes) != rows:
        problems.append("units sit in %d rows, not %d" % (len(sizes), rows))
    elif any(size != total // rows for size in sizes):
        problems.append("rows hold %s units, not %d each" % (sizes, total // rows))

    # plate nets through the metal stack down to the tracks
    layers = {name: layout.layer(*pair) for name, pair in (
        ("TopMetal1", TOPMETAL1), ("TopVia1", TOPVIA1), ("Metal5", METAL5), ("Via4", VIA4),
        ("Metal4", METAL4), ("Via3", VIA3), ("Metal3", METAL3))}
    connections = [("TopMetal1", "TopVia1"), ("TopVia1", "Metal5"), ("Metal5", "Via4"),
                   ("Via4", "Metal4"), ("Metal4", "Via3"), ("Via3", "Metal3")]
    nets = Nets(layout, top, layers, connections)
    ports = ["%s%d" % (side, group) for group in range(1, groups + 1) for side in ("PLUS", "MINUS")]
    owners, found = port_nets(layout, top, nets, {30: "Metal3"}, ports)
    problems += found
    named = {}
    for port, net in owners.items():
        named.setdefault(net, []).append(port)

    # group of every unit from its two plates
    members = {group: [] for group in range(1, groups + 1)}
    for box in boxes:
        centre = box.center()
        plates = []
        for layer, plate in (("TopMetal1", "top"), ("Metal5", "bottom")):
            net = nets.at(layer, centre)
            if net is None:
                problems.append("MIM unit at %s has no %s plate on %s" % (where(centre, dbu), plate, layer))
            plates.append(net)
        if None in plates:
            continue
        top_ports, bottom_ports = (sorted(named.get(net, [])) for net in plates)
        group = next((group for group in members
                      if top_ports == ["PLUS%d" % group] and bottom_ports == ["MINUS%d" % group]), None)
        if group is None:
            problems.append("MIM unit at %s has its top plate on %s and its bottom plate on %s"
                            % (where(centre, dbu), " and ".join(top_ports) or "no port",
                               " and ".join(bottom_ports) or "no port"))
        else:
            members[group].append(centre)

    # common centroid at the centre of the array
    array = db.Box()
    for box in boxes:
        array += box
    middle = array.center()
    for group, centres in members.items():
        if len(centres) != units:
            problems.append("group %d has a unit count of %d, not %d" % (group, len(centres), units))
            continue
        for axis in ("x", "y"):
            mean = sum(getattr(point, axis) for point in centres) / len(centres)
            offset = (mean - getattr(middle, axis)) * dbu
            if abs(offset) > GRID + 1e-9:
                problems.append("group %d centroid is off the array centre by %.5f um in %s"
                                % (group, offset, axis))
    return problems


CHECKS = {"rppd": (check_rppd, 2), "cmim": (check_cmim, 3)}


def read(path, check, counts):
    layout, top, problems = load(path, flatten=True)
    if top is None:
        return problems
    return check(layout, top, *counts)


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in CHECKS or len(arguments) != CHECKS[arguments[0]][1] + 2:
        return usage(__doc__)
    check, _ = CHECKS[arguments[0]]
    path = arguments[1]
    counts = arguments[2:]
    if not all(value.isdigit() and int(value) > 0 for value in counts):
        print("counts %s are not whole numbers of 1 or more" % " ".join(counts))
        return 2
    return report(path, lambda: read(path, check, [int(value) for value in counts]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
