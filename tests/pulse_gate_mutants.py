"""Write damaged copies of a built pulse gate for the readback tests.

usage: pulse_gate_mutants.py CELL.gds FOLDER
"""
import os
import sys

import klayout.db as db

import pulse_gate_readback as readback

UM = 1000


def load(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    top.flatten(True)
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    return db.Region(top.begin_shapes_rec(index)).merged()


def replace(layout, top, pair, shapes):
    index = layout.find_layer(*pair)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def gates(layout, top, inside_well):
    activ = region(layout, top, readback.ACTIV)
    well = region(layout, top, readback.NWELL)
    diffusion = (activ & well) if inside_well else (activ - well)
    return sorted((region(layout, top, readback.GATPOLY) & diffusion).each(),
                  key=lambda polygon: polygon.bbox().center().x)


def finger_deleted(layout, top, inside_well):
    """The last finger of the rightmost device of a row, poly and diffusion beyond its left strip."""
    last = gates(layout, top, inside_well)[-1].bbox()
    poly = region(layout, top, readback.GATPOLY)
    replace(layout, top, readback.GATPOLY, poly - poly.interacting(db.Region(last)))
    cut = db.Box(last.left - 40, last.bottom - 100, last.right + 2 * UM, last.top + 100)
    replace(layout, top, readback.ACTIV, region(layout, top, readback.ACTIV) - db.Region(cut))


def tap_deleted(layout, top, inside_well):
    activ = region(layout, top, readback.ACTIV)
    well = region(layout, top, readback.NWELL)
    implant = region(layout, top, readback.PSD)
    tap = ((activ & well) - implant) if inside_well else ((activ & implant) - well)
    replace(layout, top, readback.ACTIV, activ - tap)


def label(layout, top, name, dx=None, rename=None):
    for pair in readback.LABELS.values():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if not (shape.is_text() and shape.text.string == name):
                continue
            if rename is not None:
                text = shape.text.dup()
                text.string = rename
                shape.text = text
            elif dx is None:
                top.shapes(index).erase(shape)
            else:
                shape.transform(db.Trans(dx, 0))


def swap_labels(layout, top, first, second):
    label(layout, top, first, rename="swapped")
    label(layout, top, second, rename=first)
    label(layout, top, "swapped", rename=second)


def mutants():
    yield "inverter_nmos_finger_deleted", lambda l, t: finger_deleted(l, t, False)
    yield "inverter_pmos_finger_deleted", lambda l, t: finger_deleted(l, t, True)
    yield "well_tap_deleted", lambda l, t: tap_deleted(l, t, True)
    yield "substrate_tap_deleted", lambda l, t: tap_deleted(l, t, False)
    yield "inputs_swapped", lambda l, t: swap_labels(l, t, "START", "END")
    yield "out_label_deleted", lambda l, t: label(l, t, "OUT")
    yield "start_label_off_metal", lambda l, t: label(l, t, "START", dx=-UM // 2)
    yield "vdd_label_on_vss", lambda l, t: swap_labels(l, t, "VDD", "VSS")


def main(arguments):
    source, folder = arguments
    os.makedirs(folder, exist_ok=True)
    for name, damage in mutants():
        layout, top = load(source)
        damage(layout, top)
        layout.write(os.path.join(folder, name + ".gds"))
        print(name)


if __name__ == "__main__":
    main(sys.argv[1:])
