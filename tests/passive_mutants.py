"""Deliberate test bugs: write damaged copies of built rppd and MIM arrays for passive_readback.py.

usage: passive_mutants.py GDS_FOLDER FOLDER
Reads rppd_array.gds, cmim_array.gds and cmim_array_cc.gds from GDS_FOLDER.
"""
import os
import sys

import klayout.db as db

import passive_readback as readback
from layout_read import ACTIV, GATPOLY, METAL1, erase_label, move_label, swap_labels, texts, write_mutants


def shapes(layout, top, pair):
    return top.shapes(layout.layer(*pair))


def boxes(layout, top, pair):
    return [shape for shape in shapes(layout, top, pair).each() if not shape.is_text()]


def reshape(shape, left=0, bottom=0, right=0, top=0):
    box = shape.bbox()
    shape.box = db.Box(box.left + left, box.bottom + bottom, box.right + right, box.top + top)


def containing(layout, top, pair, point):
    for shape in boxes(layout, top, pair):
        if shape.bbox().contains(point):
            return shape
    raise ValueError("no shape on %d/%d at %s" % (pair + (point,)))


# rppd array

def bars(layout, top):
    return sorted(boxes(layout, top, readback.POLYRES), key=lambda shape: shape.bbox().center().x)


def head(layout, top, bar, end):
    box = bars(layout, top)[bar - 1].bbox()
    for shape in boxes(layout, top, GATPOLY):
        other = shape.bbox()
        if other.left < box.right and other.right > box.left:
            if (end == "top") == (other.center().y > box.center().y):
                return shape
    raise ValueError("no %s head on bar %d" % (end, bar))


def extblock(layout, top):
    return boxes(layout, top, readback.EXTBLOCK)[0]


def enclosure_left(layout, top, margin):
    poly = min(bars(layout, top)[0].bbox().left, head(layout, top, 1, "top").bbox().left)
    shape = extblock(layout, top)
    box = shape.bbox()
    shape.box = db.Box(poly - margin, box.bottom, box.right, box.top)


def cut_strap(layout, top, bar, end):
    """Cut the metal1 between a bar head and the tap ring."""
    box = bars(layout, top)[bar - 1].bbox()
    block = extblock(layout, top).bbox()
    y = block.top + 100 if end == "top" else block.bottom - 200
    gap = db.Region(db.Box(box.left - 100, y, box.right + 100, y + 100))
    metal = shapes(layout, top, METAL1)
    kept = db.Region(metal) - gap
    metal.clear()
    metal.insert(kept)


def strap(layout, top, bar):
    """Strap a signal bar's top head to the tap ring on metal1."""
    box = bars(layout, top)[bar - 1].bbox()
    pad = head(layout, top, bar, "top").bbox()
    ring = db.Region(shapes(layout, top, ACTIV))
    inner = min(piece.bbox().bottom for piece in ring.each() if piece.bbox().bottom > pad.top)
    shapes(layout, top, METAL1).insert(db.Box(box.left + 20, pad.center().y, box.right - 20, inner + 200))


def add_label(layout, top, metal, name, point):
    shapes(layout, top, (metal, 25)).insert(db.Text(name, db.Trans(point.x, point.y)))


def shorter(layout, top, bar, step):
    reshape(head(layout, top, bar, "top"), bottom=-step)
    reshape(bars(layout, top)[bar - 1], top=-step)


RPPD = [
    ("rppd_bar_deleted", lambda l, t: t.shapes(l.layer(*readback.POLYRES)).erase(bars(l, t)[3])),
    ("rppd_bar_longer_at", lambda l, t: reshape(bars(l, t)[0], top=5)),
    ("rppd_bar_longer_past", lambda l, t: reshape(bars(l, t)[0], top=10)),
    ("rppd_bar_shorter_past", lambda l, t: shorter(l, t, 6, 10)),
    ("rppd_bar_wider_at", lambda l, t: reshape(bars(l, t)[2], right=5)),
    ("rppd_bar_wider_past", lambda l, t: reshape(bars(l, t)[2], right=10)),
    ("rppd_extblock_removed", lambda l, t: shapes(l, t, readback.EXTBLOCK).clear()),
    ("rppd_extblock_left_at", lambda l, t: enclosure_left(l, t, 180)),
    ("rppd_extblock_left_past", lambda l, t: enclosure_left(l, t, 175)),
    ("rppd_extblock_top_past", lambda l, t: reshape(extblock(l, t), top=-5)),
    ("rppd_left_dummy_strap_cut", lambda l, t: cut_strap(l, t, 1, "top")),
    ("rppd_right_dummy_strap_cut", lambda l, t: cut_strap(l, t, 6, "bottom")),
    ("rppd_signal_strapped", lambda l, t: strap(l, t, 2)),
    ("rppd_labels_swapped", lambda l, t: swap_labels(l, t, 10, "R1A", "R2A")),
    ("rppd_label_deleted", lambda l, t: erase_label(l, t, 10, "R3B")),
    ("rppd_label_off_metal", lambda l, t: move_label(l, t, 10, "R2B", 0, -1000)),
    ("rppd_vss_label_deleted", lambda l, t: erase_label(l, t, 8, "VSS")),
    ("rppd_extra_label", lambda l, t: add_label(l, t, 10, "R5A", head(l, t, 1, "top").bbox().center())),
]


# MIM array

def units(layout, top):
    return sorted(boxes(layout, top, readback.MIM),
                  key=lambda shape: (-shape.bbox().center().y, shape.bbox().center().x))


def move(shape, dx, dy):
    shape.transform(db.Trans(dx, dy))


def column(layout, top, index):
    lefts = sorted({shape.bbox().left for shape in units(layout, top)})
    return [shape for shape in units(layout, top) if shape.bbox().left == lefts[index]]


def move_column(layout, top, index, dx):
    for shape in column(layout, top, index):
        move(shape, dx, 0)


def cut_bridge(layout, top, index):
    """Cut the topmetal1 between the first two units of a column, so the lower one loses its top plate."""
    upper, lower = column(layout, top, index)[:2]
    gap = db.Box(upper.bbox().left - 1000, lower.bbox().top + 400,
                 upper.bbox().right + 1000, upper.bbox().bottom - 400)
    layer = layout.layer(*readback.TOPMETAL1)
    kept = db.Region(top.shapes(layer)) - db.Region(gap)
    top.shapes(layer).clear()
    top.shapes(layer).insert(kept)


def top_plate_drop(layout, top, unit):
    """The via3 cuts, metal4 stub and metal3 track that take a unit's column's top plate to its track."""
    box = unit.bbox()
    pad = next(shape.bbox().center() for shape in boxes(layout, top, readback.TOPVIA1)
               if box.left < shape.bbox().center().x < box.right)
    stub = containing(layout, top, readback.METAL4, pad)
    vias = [shape for shape in boxes(layout, top, readback.VIA3) if stub.bbox().contains(shape.bbox().center())]
    track = containing(layout, top, readback.METAL3, vias[0].bbox().center())
    return vias, stub, track


def exchange_top_plates(layout, top, first, second):
    """Move the top-plate vias of two columns that drop at one end onto each other's track."""
    row = units(layout, top)
    drops = [top_plate_drop(layout, top, row[index]) for index in (first, second)]
    targets = [(drop[0][0].bbox().center().y, drop[2]) for drop in drops]
    for (vias, stub, _), (height, track) in zip(drops, reversed(targets)):
        shift = height - vias[0].bbox().center().y
        for via in vias:
            via.transform(db.Trans(0, shift))
        x1 = min(via.bbox().left for via in vias)
        x2 = max(via.bbox().right for via in vias)
        box = stub.bbox()
        stub.box = db.Box(box.left, min(box.bottom, height - 500), box.right, max(box.top, height + 500))
        box = track.bbox()
        track.box = db.Box(min(box.left, x1 - 100), box.bottom, max(box.right, x2 + 100), box.top)


def short_tracks(layout, top, first, second):
    one = containing(layout, top, readback.METAL3, texts(layout, top, 30, first)[0].text.trans.disp).bbox()
    other = containing(layout, top, readback.METAL3, texts(layout, top, 30, second)[0].text.trans.disp).bbox()
    # the later start lies inside the longer track
    left = max(one.left, other.left)
    shapes(layout, top, readback.METAL3).insert(
        db.Box(left, min(one.bottom, other.bottom), left + 400, max(one.top, other.top)))


CMIM = [
    ("cmim_unit_deleted", lambda l, t: t.shapes(l.layer(*readback.MIM)).erase(units(l, t)[3])),
    ("cmim_unit_wider_at", lambda l, t: reshape(units(l, t)[0], right=5)),
    ("cmim_unit_wider_past", lambda l, t: reshape(units(l, t)[0], right=10)),
    ("cmim_unit_right_at", lambda l, t: move(units(l, t)[0], 10, 0)),
    ("cmim_unit_right_past", lambda l, t: move(units(l, t)[0], 15, 0)),
    ("cmim_unit_left_past", lambda l, t: move(units(l, t)[1], -15, 0)),
    ("cmim_unit_down_at", lambda l, t: move(units(l, t)[0], 0, -5)),
    ("cmim_unit_down_past", lambda l, t: move(units(l, t)[0], 0, -10)),
    ("cmim_plus_tracks_shorted", lambda l, t: short_tracks(l, t, "PLUS1", "PLUS2")),
    ("cmim_label_deleted", lambda l, t: erase_label(l, t, 30, "MINUS2")),
    ("cmim_pblock_added", lambda l, t: shapes(l, t, readback.PBLOCK).insert(units(l, t)[0].bbox())),
]

CMIM_CC = [
    ("cmim_cc_column_right_at", lambda l, t: move_column(l, t, 1, 10)),
    ("cmim_cc_column_right_past", lambda l, t: move_column(l, t, 1, 15)),
    ("cmim_cc_column_left_past", lambda l, t: move_column(l, t, 2, -15)),
    ("cmim_cc_top_plates_exchanged", lambda l, t: exchange_top_plates(l, t, 0, 2)),
    ("cmim_cc_bridge_cut", lambda l, t: cut_bridge(l, t, 0)),
]

SOURCES = (("rppd_array.gds", RPPD), ("cmim_array.gds", CMIM), ("cmim_array_cc.gds", CMIM_CC))


def main(arguments):
    source_folder, folder = arguments
    for source, mutants in SOURCES:
        write_mutants(os.path.join(source_folder, source), mutants, folder, flatten=True)


if __name__ == "__main__":
    main(sys.argv[1:])
