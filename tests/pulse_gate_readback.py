"""Read a built pulse gate GDS back and check its devices, their nets, taps and port labels.

usage: pulse_gate_readback.py CELL.gds GATE_N GATE_P HOLD FINAL_N FINAL_P FINGER
Prints one line per problem and exits 1, or prints 'ok' and exits 0.
A file that cannot be read exits 2.
"""
import math
import sys

import klayout.db as db

from layout_read import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, VIA1, load, report, usage

PORTS = ("START", "END", "OUT", "VDD", "VSS")
WIDTHS = ("gate_n", "gate_p", "hold", "final_n", "final_p")
LENGTH = 0.13
GRID = 0.005

LABELS = {METAL1: (8, 25), METAL2: (10, 25)}

# kind, gate net, the two channel nets, width parameter
ROLES = (
    ("nmos", "START", ("bar", "stack"), "gate_n"),
    ("nmos", "END", ("VSS", "stack"), "gate_n"),
    ("pmos", "START", ("VDD", "bar"), "hold"),
    ("pmos", "END", ("VDD", "bar"), "gate_p"),
    ("nmos", "bar", ("OUT", "VSS"), "final_n"),
    ("pmos", "bar", ("OUT", "VDD"), "final_p"),
)


def split(width, finger):
    """Fingers of one device as the sizing's netlist splits it."""
    fingers = max(1, int(math.ceil(width / finger - 1e-9)))
    return fingers, round(width / fingers * 100) / 100.0


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(pair, name):
        index = layout.find_layer(*pair)
        if index is None:
            index = layout.layer(*pair)
        return l2n.make_layer(index, name)

    activ = layer(ACTIV, "activ")
    poly = layer(GATPOLY, "poly")
    cont = layer(CONT, "cont")
    metal1 = layer(METAL1, "metal1")
    via1 = layer(VIA1, "via1")
    metal2 = layer(METAL2, "metal2")
    psd = layer(PSD, "psd")
    nwell = layer(NWELL, "nwell")
    texts = {pair: l2n.make_text_layer(layout.layer(*label), "text%d" % pair[0])
             for pair, label in LABELS.items()}

    ndiff = activ - psd - nwell
    pdiff = (activ & psd) & nwell
    ptap = (activ & psd) - nwell
    ntap = (activ & nwell) - psd
    ngate = poly & ndiff
    pgate = poly & pdiff
    nsd = ndiff - poly
    psdiff = pdiff - poly
    bulk = l2n.make_layer("bulk")
    for region, name in ((ndiff, "ndiff"), (pdiff, "pdiff"), (ptap, "ptap"), (ntap, "ntap"),
                         (ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"), (psdiff, "psdiff")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"),
                        {"SD": nsd, "G": ngate, "P": poly, "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"),
                        {"SD": psdiff, "G": pgate, "P": poly, "W": nwell})

    for region in (poly, cont, metal1, via1, metal2, nsd, psdiff, ptap, ntap, nwell):
        l2n.connect(region)
    for first, second in ((poly, cont), (nsd, cont), (psdiff, cont), (ptap, cont), (ntap, cont),
                          (cont, metal1), (metal1, via1), (via1, metal2), (nwell, ntap)):
        l2n.connect(first, second)
    l2n.connect(metal1, texts[METAL1])
    l2n.connect(metal2, texts[METAL2])
    l2n.connect_global(bulk, "substrate")
    l2n.connect_global(ptap, "substrate")
    l2n.extract_netlist()
    return l2n, {METAL1: metal1, METAL2: metal2}


def labels(layout, top, l2n, metals):
    """Port of each labelled net, and the problems of the labels."""
    dbu = layout.dbu
    problems = []
    found = {}
    for metal, pair in LABELS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text.string
            point = shape.text.trans.disp
            where = "(%.3f, %.3f)" % (point.x * dbu, point.y * dbu)
            if text not in PORTS:
                problems.append("unexpected label %s at %s" % (text, where))
                continue
            net = l2n.probe_net(metals[metal], point)
            if net is None:
                problems.append("label %s at %s is not on metal" % (text, where))
                continue
            found.setdefault(text, set()).add(net.cluster_id)
    owners = {}
    for port in PORTS:
        if port not in found:
            problems.append("port %s has no label" % port)
        elif len(found[port]) > 1:
            problems.append("labels %s sit on %d different nets" % (port, len(found[port])))
        else:
            owners.setdefault(found[port].pop(), []).append(port)
    for together in owners.values():
        if len(together) > 1:
            problems.append("ports %s share one net" % " and ".join(together))
    return {net: ports[0] for net, ports in owners.items()}, problems


def check(path, widths, finger):
    layout, top, problems = load(path)
    if top is None:
        return problems
    l2n, metals = extract(layout, top)
    owners, problems = labels(layout, top, l2n, metals)
    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = list(circuit.each_device()) if circuit else []

    def name(net):
        if net is None:
            return "?"
        if net.cluster_id in owners:
            return owners[net.cluster_id]
        return "substrate" if net.name == "substrate" else "#%d" % net.cluster_id

    # bar is the gate of the devices that drive OUT; stack is the START nmos's
    # other channel net, so START must sit on the nmos next to bar
    drivers = {name(device.net_for_terminal("G")) for device in devices
               if "OUT" in (name(device.net_for_terminal("S")), name(device.net_for_terminal("D")))}
    if len(drivers) != 1 or drivers & set(PORTS):
        return problems + ["the devices on OUT have their gates on %s, not on one inner net"
                           % (" and ".join(sorted(drivers)) or "no net")]
    bar = drivers.pop()
    start_nets = set()
    for device in devices:
        if device.device_class().name == "nmos" and name(device.net_for_terminal("G")) == "START":
            start_nets |= {name(device.net_for_terminal("S")), name(device.net_for_terminal("D"))}
    if bar not in start_nets:
        problems.append("the START nmos is not next to the output node: its channel joins %s"
                        % " and ".join(sorted(start_nets) or ["nothing"]))
    inner = start_nets - {bar}
    stack = inner.pop() if len(inner) == 1 else None
    words = {bar: "bar"}
    if stack is not None and stack not in PORTS:
        words[stack] = "stack"

    # devices by role
    roles = {}
    bodies = {}
    for device in devices:
        kind = device.device_class().name
        gate = words.get(name(device.net_for_terminal("G")), name(device.net_for_terminal("G")))
        channel = tuple(sorted(words.get(name(device.net_for_terminal(terminal)),
                                         name(device.net_for_terminal(terminal))) for terminal in "SD"))
        body = name(device.net_for_terminal("B"))
        wanted_body = "VSS" if kind == "nmos" else "VDD"
        if body != wanted_body:
            key = (kind, gate, body, wanted_body)
            bodies[key] = bodies.get(key, 0) + 1
        roles.setdefault((kind, gate, channel), []).append(device)

    for (kind, gate, body, wanted_body), count in sorted(bodies.items()):
        problems.append("%d %s on %s have their body on %s, not on %s" % (count, kind, gate, body, wanted_body))
    for kind, gate, channel, key in ROLES:
        fingers, each = split(widths[key], finger)
        found = roles.pop((kind, gate, tuple(sorted(channel))), [])
        what = "%s on %s between %s" % (kind, gate, " and ".join(channel))
        if len(found) != fingers:
            problems.append("%d fingers of %s, not %d (%s)" % (len(found), what, fingers, key))
        sizes = sorted({(round(device.parameter("W"), 3), round(device.parameter("L"), 3)) for device in found})
        for width, length in sizes:
            if abs(width - each) > GRID / 2 or abs(length - LENGTH) > GRID / 2:
                problems.append("fingers of %s are %.3f by %.3f um, not %.2f by %.2f um"
                                % (what, width, length, each, LENGTH))
    for (kind, gate, channel), found in sorted(roles.items()):
        problems.append("%d unexpected %s on %s between %s" % (len(found), kind, gate, " and ".join(channel)))
    return problems


def parse(values):
    """The widths by key and the finger width, from the arguments after the path."""
    numbers = [float(value) for value in values]
    return dict(zip(WIDTHS, numbers[:5])), numbers[5]


def main(arguments):
    if len(arguments) != 7:
        return usage(__doc__)
    path = arguments[0]
    return report(path, lambda: check(path, *parse(arguments[1:])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
