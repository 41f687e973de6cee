"""Latch-up rule LU.b on a drawn layout: every part of an N+Activ in the substrate lies within
20 um of a substrate tie.

The kit's deck flags an N+Activ only when no part of it is within reach of a tie, so a long
device with one end near a tie passes it. This check takes every part: it grows each tie by a
disc of the rule's radius and fails on any N+Activ left outside. The layers are derived as in
the kit's deck (N+Activ is Activ without pSD or nSD:block, the substrate is the cell's extent
without NWell and PWell:block, a tie is P+Activ in the substrate).

    klayout -zz -r layout/latchup.py -rd gds=FILE -rd cell=NAME

It prints the largest distance from N+Activ to its nearest tie, and each part out of reach.
Exit 0 when every part is within reach; 1 on a part out of reach, a file that can't be read, a
missing cell, or a cell with no N+Activ or no tie in the substrate (nothing to judge).
"""
import math
import sys

import klayout.db as db

LIMIT = 20.0      # um, LU.b
SIDES = 64        # the disc is a polygon inscribed in the circle: it never reaches past the radius
RESOLUTION = 0.01  # um, of the largest distance


def fail(message):
    print(f"latchup: {message}")
    sys.exit(1)


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def reach(ties, radius, dbu):
    """The ties grown by a disc of radius um, a polygon of SIDES corners on its circle."""
    steps = [2 * math.pi * k / SIDES for k in range(SIDES)]
    disc = db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                       for a in steps])
    return ties.minkowski_sum(disc).merged()


def out_of_reach(active, ties, radius, dbu):
    return (active - reach(ties, radius, dbu)).merged()


def largest_distance(active, ties, dbu, upper):
    """Bisection on the radius at which no N+Activ is left outside the grown ties."""
    low, high = 0.0, upper
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if out_of_reach(active, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"no cell {name} in {path}")
    dbu = layout.dbu

    activ, psd, nsd_block = region(layout, cell, 1, 0), region(layout, cell, 14, 0), region(layout, cell, 7, 21)
    nwell, pwell_block, digisub = region(layout, cell, 31, 0), region(layout, cell, 46, 21), region(layout, cell, 60, 0)
    substrate = db.Region(cell.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-1))
    active = (activ - psd - nsd_block) & substrate
    ties = activ & psd & substrate
    if active.is_empty():
        fail(f"{name} has no N+Activ in the substrate: nothing to judge")
    if ties.is_empty():
        fail(f"{name} has no substrate tie")

    extent = cell.dbbox()
    distance = largest_distance(active, ties, dbu, math.hypot(extent.width(), extent.height()) + 1.0)
    print(f"latchup: {name}: largest distance from N+Activ to a substrate tie {distance:.2f} um "
          f"(LU.b allows {LIMIT:g} um)")
    far = out_of_reach(active, ties, LIMIT, dbu)
    for part in far.each():
        area = part.bbox().to_dtype(dbu)
        centre = area.center()
        print(f"latchup: {name}: N+Activ {area} out of reach, centre ({centre.x:.2f}, {centre.y:.2f})")
    if not far.is_empty():
        fail(f"{name}: {far.count()} part(s) of N+Activ farther than {LIMIT:g} um from a substrate tie")
    print(f"latchup: {name}: every part of N+Activ within {LIMIT:g} um of a substrate tie")


if "gds" not in globals() or "cell" not in globals():
    fail("usage: klayout -zz -r layout/latchup.py -rd gds=FILE -rd cell=NAME")
main(gds, cell)  # noqa: F821, both given with -rd
