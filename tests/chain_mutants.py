"""Write damaged copies of a built inverter chain for the readback tests.

usage: chain_mutants.py CELL.gds FOLDER
The cell must have at least three stages, the second of two nmos fingers or more.
"""
import os
import sys

import klayout.db as db

import chain_readback as chain


def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cells()[0]


def stages(layout, top):
    """Diffusion islands of nmos, pmos and both taps, each by stage from the left."""
    activ = chain.region(layout, top, chain.ACTIV)
    well = chain.region(layout, top, chain.NWELL)
    gates = chain.region(layout, top, chain.GATPOLY) & activ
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
    index = layout.find_layer(*chain.GATPOLY)
    shapes = [shape for shape in top.shapes(index).each() if shape.bbox().overlaps(box)]
    area = db.Region([shape.polygon for shape in shapes])
    area -= db.Region(db.Box(box.left - 100, box.bottom - 10 ** 6, box.right + 100, box.bottom + cut))
    for shape in shapes:
        top.shapes(index).erase(shape)
    top.shapes(index).insert(area)


def move_label(layout, top, name, dx, dy):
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
    index = layout.find_layer(chain.PORTS[name], 25)
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.string == name:
            return shape.text.trans.disp.to_p()
    raise ValueError("no label " + name)


def delete_label(layout, top, name):
    index = layout.find_layer(chain.PORTS[name], 25)
    for shape in list(top.shapes(index).each()):
        if shape.is_text() and shape.text.string == name:
            top.shapes(index).erase(shape)


def mutants(source):
    layout, top = load(source)
    found = stages(layout, top)
    spans = [(min(n.bbox().left, p.bbox().left), max(n.bbox().right, p.bbox().right))
             for n, p in zip(found["nmos"], found["pmos"])]
    vias = chain.region(layout, top, chain.VIA1)
    risers = sorted((box.bbox().center().x for box in vias.each()
                     if not any(left <= box.bbox().center().x <= right for left, right in spans)))
    second = found["nmos"][1]
    last_gate = max((polygon.bbox() for polygon in found["gates"].interacting(db.Region(second)).each()),
                    key=lambda box: box.center().x)
    contacts = chain.region(layout, top, chain.CONT)
    heads = contacts.interacting(chain.region(layout, top, chain.GATPOLY)) - contacts.interacting(
        chain.region(layout, top, chain.ACTIV))
    third = found["pmos"][2].bbox()
    heads_third = [box.bbox().center().x for box in heads.each() if third.left <= box.bbox().center().x <= third.right]
    out = label_point(layout, top, "OUT")
    start = label_point(layout, top, "IN")

    yield "finger_missing", lambda l, t: erase(l, t, chain.GATPOLY, last_gate)
    yield "finger_narrower", lambda l, t: narrow(l, t, last_gate, 50)
    yield "finger_narrower_by_grid", lambda l, t: narrow(l, t, last_gate, 5)
    yield "substrate_tap_deleted", lambda l, t: erase(l, t, chain.ACTIV, found["substrate"][1].bbox())
    yield "well_tap_deleted", lambda l, t: erase(l, t, chain.ACTIV, found["well"][0].bbox())
    yield "tap_contacts_deleted", lambda l, t: erase(l, t, chain.CONT, found["substrate"][2].bbox())
    yield "stage_link_cut", lambda l, t: erase(l, t, chain.VIA1, db.Box(risers[0] - 10, -10 ** 9, risers[0] + 10, 10 ** 9))
    yield "out_label_inner", lambda l, t: move_label(l, t, "OUT", risers[0] - out.x, 0)
    yield "out_label_along_riser", lambda l, t: move_label(l, t, "OUT", 0, 500)
    yield "in_label_third_stage", lambda l, t: move_label(l, t, "IN", int(sum(heads_third) / len(heads_third)) - start.x, 0)
    yield "vss_label_deleted", lambda l, t: delete_label(l, t, "VSS")


def main(arguments):
    source, folder = arguments
    os.makedirs(folder, exist_ok=True)
    for name, damage in mutants(source):
        layout, top = load(source)
        damage(layout, top)
        layout.write(os.path.join(folder, name + ".gds"))
        print(name)


if __name__ == "__main__":
    main(sys.argv[1:])
