"""Deliberate test bugs: write damaged copies of a built pulse gate for pulse_gate_readback.py.

usage: pulse_gate_mutants.py CELL.gds FOLDER
"""
import sys

import klayout.db as db

from layout_read import ACTIV, GATPOLY, NWELL, PSD, erase_label, move_label, region, swap_labels, write_mutants

UM = 1000


def replace(layout, top, pair, shapes):
    index = layout.find_layer(*pair)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def gates(layout, top, inside_well):
    activ = region(layout, top, ACTIV)
    well = region(layout, top, NWELL)
    diffusion = (activ & well) if inside_well else (activ - well)
    return sorted((region(layout, top, GATPOLY) & diffusion).each(),
                  key=lambda polygon: polygon.bbox().center().x)


def finger_deleted(layout, top, inside_well):
    """The last finger of the rightmost device of a row, poly and diffusion beyond its left strip."""
    last = gates(layout, top, inside_well)[-1].bbox()
    poly = region(layout, top, GATPOLY)
    replace(layout, top, GATPOLY, poly - poly.interacting(db.Region(last)))
    cut = db.Box(last.left - 40, last.bottom - 100, last.right + 2 * UM, last.top + 100)
    replace(layout, top, ACTIV, region(layout, top, ACTIV) - db.Region(cut))


def tap_deleted(layout, top, inside_well):
    activ = region(layout, top, ACTIV)
    well = region(layout, top, NWELL)
    implant = region(layout, top, PSD)
    tap = ((activ & well) - implant) if inside_well else ((activ & implant) - well)
    replace(layout, top, ACTIV, activ - tap)


MUTANTS = [
    ("inverter_nmos_finger_deleted", lambda l, t: finger_deleted(l, t, False)),
    ("inverter_pmos_finger_deleted", lambda l, t: finger_deleted(l, t, True)),
    ("well_tap_deleted", lambda l, t: tap_deleted(l, t, True)),
    ("substrate_tap_deleted", lambda l, t: tap_deleted(l, t, False)),
    ("inputs_swapped", lambda l, t: swap_labels(l, t, 8, "START", "END")),
    ("out_label_deleted", lambda l, t: erase_label(l, t, 10, "OUT")),
    ("start_label_off_metal", lambda l, t: move_label(l, t, 8, "START", -UM // 2, 0)),
    ("vdd_label_on_vss", lambda l, t: swap_labels(l, t, 8, "VDD", "VSS")),
]


def main(arguments):
    source, folder = arguments
    write_mutants(source, MUTANTS, folder, flatten=True)


if __name__ == "__main__":
    main(sys.argv[1:])
