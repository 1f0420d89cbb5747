"""Write damaged copies of a built switch quad for the readback tests.

usage: quad_mutants.py CELL.gds FOLDER
"""
import os
import sys

import klayout.db as db

import quad_readback

UM = 1000


def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cells()[0]


def unit_spans(layout, top):
    gates = quad_readback.region(layout, top, 5, 0) & quad_readback.region(layout, top, 1, 0)
    units = quad_readback.units_of(layout, top, gates)
    return [(unit[0].left - 450, unit[-1].right + 450) for unit in units]


def move(layout, top, layer, datatype, span, dx, dy):
    index = layout.find_layer(layer, datatype)
    for shape in list(top.shapes(index).each()):
        box = shape.bbox()
        if box.left >= span[0] and box.right <= span[1]:
            shape.transform(db.Trans(dx, dy))


def label_y(layout, top, name):
    index = layout.find_layer(10, 25)
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.string == name:
            return shape.text.trans.disp.y
    raise ValueError("no label " + name)


def move_near(layout, top, layer, datatype, span, y, dy):
    """Move the shapes of one unit that are centred on height y."""
    index = layout.find_layer(layer, datatype)
    for shape in list(top.shapes(index).each()):
        box = shape.bbox()
        if box.left >= span[0] and box.right <= span[1] and abs(box.center().y - y) < 50:
            shape.transform(db.Trans(0, dy))


def delete(layout, top, layer, datatype, span):
    index = layout.find_layer(layer, datatype)
    for shape in list(top.shapes(index).each()):
        box = shape.bbox()
        if box.left >= span[0] and box.right <= span[1]:
            top.shapes(index).erase(shape)


def label(layout, top, name, dx=None):
    for layer in (8, 10):
        index = layout.find_layer(layer, 25)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == name:
                if dx is None:
                    top.shapes(index).erase(shape)
                else:
                    shape.transform(db.Trans(0, dx))


def mutants(source):
    layout, top = load(source)
    spans = unit_spans(layout, top)
    a1, b1, b2, a2 = spans[1:5]
    yield "b_right_at_grid", lambda l, t: move(l, t, 5, 0, b2, 10, 0)
    yield "b_right_past_grid", lambda l, t: move(l, t, 5, 0, b2, 15, 0)
    yield "a_left_past_grid", lambda l, t: move(l, t, 5, 0, a1, -15, 0)
    yield "b_left_at_grid", lambda l, t: move(l, t, 5, 0, b2, -10, 0)
    yield "b_left_past_grid", lambda l, t: move(l, t, 5, 0, b2, -15, 0)
    yield "unit_gates_deleted", lambda l, t: delete(l, t, 5, 0, a2)
    drain_a, drain_b = label_y(layout, top, "DA"), label_y(layout, top, "DB")
    yield "b_on_a_tracks", lambda l, t: move_near(l, t, 19, 0, b2, drain_b, drain_a - drain_b)
    yield "gate_label_off_metal", lambda l, t: label(l, t, "G", 1 * UM)
    yield "source_label_deleted", lambda l, t: label(l, t, "SB")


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
