"""Read a built inverter chain GDS back and check its stages, fingers, taps and ports.

usage: chain_readback.py CELL.gds PLAN
PLAN holds one word a stage, NMOSxWIDTH/PMOSxWIDTH, such as 2x0.75/3x1.0.
Prints one line per problem and exits 1, or prints 'ok' and exits 0.
A file that cannot be read, or a plan that does not parse, exits 2.
"""
import re
import sys

import klayout.db as db

from layout_read import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METALS, NWELL, PSD, VIA1,
                         load, port_labels, region, report, usage)

PORTS = {"IN": 8, "OUT": 10, "VDD": 8, "VSS": 8}
LENGTH = 0.13


def parse_plan(text):
    plan = []
    for word in text.split():
        match = re.fullmatch(r"(\d+)x(\d*\.?\d+)/(\d+)x(\d*\.?\d+)", word)
        if not match:
            raise ValueError("plan word '%s' is not NxW/NxW" % word)
        plan.append((int(match.group(1)), float(match.group(2)), int(match.group(3)), float(match.group(4))))
    if not plan:
        raise ValueError("the plan is empty")
    return plan


def polygons(area):
    return sorted(area.each(), key=lambda polygon: polygon.bbox().center().x)


def within(box, left, right):
    return left <= box.center().x <= right


def check(path, plan):
    layout, top, problems = load(path)
    if top is None:
        return problems
    dbu = layout.dbu

    activ = region(layout, top, ACTIV)
    poly = region(layout, top, GATPOLY)
    well = region(layout, top, NWELL)
    plus = region(layout, top, PSD)
    contacts = region(layout, top, CONT)
    metal1 = region(layout, top, METAL1)
    metal2 = region(layout, top, METAL2)
    vias = region(layout, top, VIA1)

    # devices and taps from the diffusion islands
    gates = (poly & activ).merged()
    islands = db.Region()
    islands.insert(activ)
    devices = islands.interacting(gates)
    taps = islands.not_interacting(gates)
    nmos = polygons(devices.not_interacting(well))
    pmos = polygons(devices.inside(well))
    stray = devices.count() - len(nmos) - len(pmos)
    if stray:
        problems.append("%d devices lie across the NWell edge" % stray)
    substrate_taps = taps.outside(well).interacting(plus)
    well_taps = taps.inside(well).not_interacting(plus)

    if len(nmos) != len(plan) or len(pmos) != len(plan):
        problems.append("%d nmos and %d pmos devices, not %d stages" % (len(nmos), len(pmos), len(plan)))
        return problems

    # fingers of every device, stage by stage from the left
    spans = []
    for stage, ((n_count, n_width, p_count, p_width), n_island, p_island) in enumerate(zip(plan, nmos, pmos), 1):
        n_box, p_box = n_island.bbox(), p_island.bbox()
        if n_box.right < p_box.left or p_box.right < n_box.left:
            problems.append("stage %d has its nmos and pmos in different columns" % stage)
        spans.append((min(n_box.left, p_box.left), max(n_box.right, p_box.right)))
        for kind, island, count, width in (("nmos", n_island, n_count, n_width), ("pmos", p_island, p_count, p_width)):
            fingers = [polygon.bbox() for polygon in gates.interacting(db.Region(island)).each()]
            if len(fingers) != count:
                problems.append("stage %d %s has %d finger%s, not %d"
                                % (stage, kind, len(fingers), "" if len(fingers) == 1 else "s", count))
            widths = sorted({round(box.height() * dbu, 3) for box in fingers})
            if widths and widths != [round(width, 3)]:
                problems.append("stage %d %s has fingers of %s um, not %.3f um"
                                % (stage, kind, " and ".join("%.3f" % value for value in widths), width))
            lengths = sorted({round(box.width() * dbu, 3) for box in fingers})
            if lengths and lengths != [LENGTH]:
                problems.append("stage %d %s has gate lengths of %s um, not %.2f um"
                                % (stage, kind, " and ".join("%.3f" % value for value in lengths), LENGTH))

    def stage_of(box):
        for index, (left, right) in enumerate(spans):
            if within(box, left, right):
                return index
        return None

    # port labels on metal
    nets = {}
    for name, here in port_labels(layout, top, {8: metal1, 10: metal2}, PORTS):
        layer = PORTS[name]
        if not here:
            problems.append("port %s has no label" % name)
        for where, point, touched in here:
            if where != layer:
                problems.append("label %s is on %s, not %s" % (name, METALS[where], METALS[layer]))
            elif touched.is_empty():
                problems.append("label %s at (%.3f, %.3f) is not on %s"
                                % (name, point.x * dbu, point.y * dbu, METALS[layer]))
            else:
                nets[name] = touched

    # every stage tapped, the taps contacted to their rail
    for kind, found, rail in (("substrate", substrate_taps, "VSS"), ("well", well_taps, "VDD")):
        tapped = {}
        for tap in found.each():
            index = stage_of(tap.bbox())
            if index is not None:
                tapped.setdefault(index, []).append(tap)
        for index in range(len(plan)):
            if index not in tapped:
                problems.append("stage %d has no %s tap" % (index + 1, kind))
                continue
            if rail not in nets:
                continue
            cuts = contacts & db.Region(tapped[index])
            if cuts.is_empty() or nets[rail].interacting(cuts).is_empty():
                problems.append("the %s tap of stage %d is not contacted to %s" % (kind, index + 1, rail))

    # the input reaches the gates of stage 1 only
    heads = contacts.interacting(poly) - contacts.interacting(activ)
    if "IN" in nets:
        reached = sorted({stage_of(box.bbox()) for box in heads.interacting(nets["IN"]).each()},
                         key=lambda index: -1 if index is None else index)
        if reached != [0]:
            problems.append("IN reaches the gates of stages %s, not of stage 1"
                            % [None if index is None else index + 1 for index in reached])

    # each stage's drains drive the next stage's gates, the last the output
    for index in range(len(plan)):
        left, right = spans[index]
        drains = vias & db.Region(db.Box(left, -10 ** 9, right, 10 ** 9))
        outputs = metal2.interacting(drains)
        if outputs.count() != 1:
            problems.append("the drains of stage %d lie on %d metal2 pieces, not one" % (index + 1, outputs.count()))
            continue
        if index == len(plan) - 1:
            if "OUT" in nets and (nets["OUT"] & outputs).is_empty():
                lying = sorted({stage_of(box.bbox()) for box in (vias & nets["OUT"]).each()} - {None})
                problems.append("OUT lies on the drains of stages %s, not of stage %d"
                                % ([value + 1 for value in lying], len(plan)))
            continue
        gates_next = heads & db.Region(db.Box(spans[index + 1][0], -10 ** 9, spans[index + 1][1], 10 ** 9))
        driven = metal1.interacting(vias & outputs).interacting(gates_next)
        if driven.is_empty():
            problems.append("the output of stage %d does not reach the gates of stage %d" % (index + 1, index + 2))
    return problems


def main(arguments):
    if len(arguments) != 2:
        return usage(__doc__)
    path, text = arguments
    return report(path, lambda: check(path, parse_plan(text)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
