"""Layout reading shared by the GDS read-back scripts and the writers of their damaged copies."""
import os

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

METALS = {8: "Metal1", 10: "Metal2"}
LABEL_DATATYPES = (0, 25)
WARNING = "DELIBERATE TEST BUG %s"


def load(path, flatten=False):
    """The layout, its top cell and the problems; top is None unless the GDS has one top cell."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        return layout, None, ["the GDS has %d top cells, not one" % len(tops)]
    top = tops[0]
    if flatten:
        top.flatten(True)
    return layout, top, []


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top):
    """Every text on the metal label layers, through the hierarchy, as (text, metal, point)."""
    found = []
    for layer in METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = db.Point() + (shapes.trans() * shape.text.trans).disp
                    found.append((shape.text.string, layer, point))
                shapes.next()
    return found


def port_labels(layout, top, metal, ports):
    """Every port with its labels as (metal layer, point, the merged metal under the point), in port order."""
    placed = labels(layout, top)
    for name in ports:
        here = []
        for text, layer, point in placed:
            if text == name:
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                here.append((layer, point, metal[layer].interacting(probe)))
        yield name, here


def usage(doc):
    print(doc.strip().splitlines()[2])
    return 2


def report(path, check):
    """Print the problems that check() returns, or 'ok', and return the exit code."""
    try:
        problems = check()
    except Exception as error:
        print("cannot read %s: %s" % (path, error))
        return 2
    for problem in problems:
        print(problem)
    if not problems:
        print("ok")
    return 1 if problems else 0


# damaged copies

def load_source(path, flatten=False):
    layout, top, problems = load(path, flatten)
    if top is None:
        raise ValueError("%s: %s" % (path, problems[0]))
    return layout, top


def texts(layout, top, metal, name):
    """The labels called name on one metal; none raises, so that no mutant comes out undamaged."""
    found = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(metal, datatype)
        if index is None:
            continue
        found += [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == name]
    if not found:
        raise ValueError("no label " + name)
    return found


def move_text(shape, dx, dy):
    shape.text = shape.text.moved(dx, dy)


def move_label(layout, top, metal, name, dx, dy):
    for shape in texts(layout, top, metal, name):
        move_text(shape, dx, dy)


def erase_label(layout, top, metal, name):
    for shape in texts(layout, top, metal, name):
        shape.shapes().erase(shape)


def swap_labels(layout, top, metal, first, second):
    one, other = texts(layout, top, metal, first)[0], texts(layout, top, metal, second)[0]
    here, there = one.text.trans.disp, other.text.trans.disp
    move_text(one, there.x - here.x, there.y - here.y)
    move_text(other, here.x - there.x, here.y - there.y)


def write_mutants(source, mutants, folder, flatten=False):
    """Write each (name, damage) of mutants as a damaged copy of source, its library named as a test bug."""
    os.makedirs(folder, exist_ok=True)
    for name, damage in mutants:
        layout, top = load_source(source, flatten)
        damage(layout, top)
        options = db.SaveLayoutOptions()
        options.libname = WARNING % name
        layout.write(os.path.join(folder, name + ".gds"), options)
        print(name)
