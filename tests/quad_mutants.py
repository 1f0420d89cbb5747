"""Deliberate test bugs: write damaged copies of a built switch quad for quad_readback.py.

usage: quad_mutants.py CELL.gds FOLDER
"""
import sys

import klayout.db as db

import quad_readback
from layout_read import ACTIV, GATPOLY, VIA1, erase_label, load_source, move_label, region, texts, write_mutants

UM = 1000


def unit_spans(layout, top):
    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    units = quad_readback.units_of(layout, top, gates)
    return [(unit[0].left - 450, unit[-1].right + 450) for unit in units]


def move(layout, top, pair, span, dx, dy):
    index = layout.find_layer(*pair)
    for shape in list(top.shapes(index).each()):
        box = shape.bbox()
        if box.left >= span[0] and box.right <= span[1]:
            shape.transform(db.Trans(dx, dy))


def move_near(layout, top, pair, span, y, dy):
    """Move the shapes of one unit that are centred on height y."""
    index = layout.find_layer(*pair)
    for shape in list(top.shapes(index).each()):
        box = shape.bbox()
        if box.left >= span[0] and box.right <= span[1] and abs(box.center().y - y) < 50:
            shape.transform(db.Trans(0, dy))


def delete(layout, top, pair, span):
    index = layout.find_layer(*pair)
    for shape in list(top.shapes(index).each()):
        box = shape.bbox()
        if box.left >= span[0] and box.right <= span[1]:
            top.shapes(index).erase(shape)


def mutants(source):
    layout, top = load_source(source)
    spans = unit_spans(layout, top)
    a1, b1, b2, a2 = spans[1:5]
    yield "b_right_at_grid", lambda l, t: move(l, t, GATPOLY, b2, 10, 0)
    yield "b_right_past_grid", lambda l, t: move(l, t, GATPOLY, b2, 15, 0)
    yield "a_left_past_grid", lambda l, t: move(l, t, GATPOLY, a1, -15, 0)
    yield "b_left_at_grid", lambda l, t: move(l, t, GATPOLY, b2, -10, 0)
    yield "b_left_past_grid", lambda l, t: move(l, t, GATPOLY, b2, -15, 0)
    yield "unit_gates_deleted", lambda l, t: delete(l, t, GATPOLY, a2)
    drain_a, drain_b = (texts(layout, top, 10, name)[0].text.trans.disp.y for name in ("DA", "DB"))
    yield "b_on_a_tracks", lambda l, t: move_near(l, t, VIA1, b2, drain_b, drain_a - drain_b)
    yield "gate_label_off_metal", lambda l, t: move_label(l, t, 8, "G", 0, 1 * UM)
    yield "source_label_deleted", lambda l, t: erase_label(l, t, 10, "SB")


def main(arguments):
    source, folder = arguments
    write_mutants(source, mutants(source), folder)


if __name__ == "__main__":
    main(sys.argv[1:])
