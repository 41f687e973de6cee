"""Writes the test layouts of layout/latchup.py, one GDS file per case, into the folder given.

    klayout -zz -r tests/cases/latchup_layouts.py -rd out=DIR

Each case is a cell named case with boxes in um on Activ (1/0), pSD (14/0) and NWell (31/0).
A tie is a 1 um square of Activ under pSD; a device is Activ alone. The distances the tests
expect are written beside each case.
"""
import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def device(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


CASES = {
    # a 10.7 um device 12 um from a tie on one side only: its far end is 22.7 um away, while
    # its near end is in reach
    "one_sided": tie(-13.0, -0.35) + device(0.0, 0.0, 10.7, 0.3),
    # the same device with a tie 12 um away on each side: its middle is 17.35 um from both
    "both_sides": tie(-13.0, -0.35) + device(0.0, 0.0, 10.7, 0.3) + tie(22.7, -0.35),
    # a square 14.5 um from the tie in x and in y: its far corner is 15 * sqrt(2) = 21.21 um
    # away, which a square reach of 20 um would cover
    "diagonal_far": tie(0.0, 0.0) + device(15.5, 15.5, 16.0, 16.0),
    # the same at 12 um in x and y: 12.5 * sqrt(2) = 17.68 um at its far corner
    "diagonal_near": tie(0.0, 0.0) + device(13.0, 13.0, 13.5, 13.5),
    # P+Activ 5 um from the device but inside NWell is no substrate tie; the only tie is 30 um
    # from the device's far end
    "tie_in_nwell": [(NWELL, (-7.0, -1.5, -3.0, 2.0))] + tie(-6.0, -0.35) + device(0.0, 0.0, 1.0, 0.3)
    + tie(30.0, -0.35),
    # N+Activ inside NWell (a well tap) 50 um from the tie is not checked; the device is 5 um
    # from the tie at its far end
    "tap_in_nwell": [(NWELL, (48.0, -2.0, 53.0, 2.0))] + device(50.0, -0.5, 51.0, 0.5) + tie(-6.0, -0.35)
    + device(-4.0, 0.0, 0.0, 0.3),
    # two devices, 16 um from the tie on the left and 25 um on the right, and the mirror of it
    "far_right": device(-16.0, 0.0, -15.0, 0.3) + tie(0.0, -0.35) + device(25.0, 0.0, 26.0, 0.3),
    "far_left": device(-25.0, 0.0, -24.0, 0.3) + tie(0.0, -0.35) + device(16.0, 0.0, 17.0, 0.3),
    # nothing to judge
    "no_device": tie(0.0, 0.0),
    "no_tie": device(0.0, 0.0, 1.0, 0.3),
}


def write(folder):
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("case")
        for (layer, datatype), area in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*area))
        layout.write(f"{folder}/{name}.gds")


write(out)  # noqa: F821, given with -rd
