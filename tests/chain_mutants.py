"""Deliberate test bugs: write damaged copies of a built inverter chain for chain_readback.py.

usage: chain_mutants.py CELL.gds FOLDER
The cell must have at least three stages, the second of two nmos fingers or more.
"""
import sys

import klayout.db as db

import chain_readback as chain
from layout_read import ACTIV, CONT, GATPOLY, NWELL, VIA1, erase_label, load_source, region, texts, write_mutants


def stages(layout, top):
    """Diffusion islands of nmos, pmos and both taps, each by stage from the left."""
    activ = region(layout, top, ACTIV)
    well = region(layout, top, NWELL)
    gates = region(layout, top, GATPOLY) & activ
    devices = activ.interacting(gates)
    taps = activ.not_interacting(gates)
    return {
        "nmos": chain.polygons(devices.not_interacting(well)),
        "pmos": chain.polygons(devices.inside(well)),
        "substrate": chain.polygons(taps.outside(well)),
        "well": chain.polygons(taps.inside(well)),
        "gates": gates,
    }


def erase(layout, top, layer, box):
    """Erase the shapes of one layer that overlap box."""
    index = layout.find_layer(*layer)
    for shape in list(top.shapes(index).each()):
        if shape.bbox().overlaps(box):
            top.shapes(index).erase(shape)


def narrow(layout, top, box, cut):
    """Take cut dbu off the bottom of the gate in box, so that its finger is narrower."""
    index = layout.find_layer(*GATPOLY)
    shapes = [shape for shape in top.shapes(index).each() if shape.bbox().overlaps(box)]
    area = db.Region([shape.polygon for shape in shapes])
    area -= db.Region(db.Box(box.left - 100, box.bottom - 10 ** 6, box.right + 100, box.bottom + cut))
    for shape in shapes:
        top.shapes(index).erase(shape)
    top.shapes(index).insert(area)


def move_port(layout, top, name, dx, dy):
    """Move the label of a port and the pin shape under it."""
    point = label_point(layout, top, name)
    for datatype in (25, 2):
        index = layout.find_layer(chain.PORTS[name], datatype)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string != name:
                continue
            if shape.is_text() or datatype == 2 and shape.bbox().contains(point):
                shape.transform(db.Trans(dx, dy))


def label_point(layout, top, name):
    return texts(layout, top, chain.PORTS[name], name)[0].text.trans.disp.to_p()


def mutants(source):
    layout, top = load_source(source)
    found = stages(layout, top)
    spans = [(min(n.bbox().left, p.bbox().left), max(n.bbox().right, p.bbox().right))
             for n, p in zip(found["nmos"], found["pmos"])]
    vias = region(layout, top, VIA1)
    risers = sorted((box.bbox().center().x for box in vias.each()
                     if not any(left <= box.bbox().center().x <= right for left, right in spans)))
    second = found["nmos"][1]
    last_gate = max((polygon.bbox() for polygon in found["gates"].interacting(db.Region(second)).each()),
                    key=lambda box: box.center().x)
    contacts = region(layout, top, CONT)
    heads = contacts.interacting(region(layout, top, GATPOLY)) - contacts.interacting(region(layout, top, ACTIV))
    third = found["pmos"][2].bbox()
    heads_third = [box.bbox().center().x for box in heads.each() if third.left <= box.bbox().center().x <= third.right]
    out = label_point(layout, top, "OUT")
    start = label_point(layout, top, "IN")

    yield "finger_missing", lambda l, t: erase(l, t, GATPOLY, last_gate)
    yield "finger_narrower", lambda l, t: narrow(l, t, last_gate, 50)
    yield "finger_narrower_by_grid", lambda l, t: narrow(l, t, last_gate, 5)
    yield "substrate_tap_deleted", lambda l, t: erase(l, t, ACTIV, found["substrate"][1].bbox())
    yield "well_tap_deleted", lambda l, t: erase(l, t, ACTIV, found["well"][0].bbox())
    yield "tap_contacts_deleted", lambda l, t: erase(l, t, CONT, found["substrate"][2].bbox())
    yield "stage_link_cut", lambda l, t: erase(l, t, VIA1, db.Box(risers[0] - 10, -10 ** 9, risers[0] + 10, 10 ** 9))
    yield "out_label_inner", lambda l, t: move_port(l, t, "OUT", risers[0] - out.x, 0)
    yield "out_label_along_riser", lambda l, t: move_port(l, t, "OUT", 0, 500)
    yield "in_label_third_stage", lambda l, t: move_port(l, t, "IN", int(sum(heads_third) / len(heads_third)) - start.x, 0)
    yield "vss_label_deleted", lambda l, t: erase_label(l, t, chain.PORTS["VSS"], "VSS")


def main(arguments):
    source, folder = arguments
    write_mutants(source, mutants(source), folder)


if __name__ == "__main__":
    main(sys.argv[1:])
