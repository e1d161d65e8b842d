# ============================================================================
# latchup_cases.py  known-answer cells for the latch-up tie check
# ============================================================================
#
#   $PYTHON_EXE tests/cases/latchup_cases.py OUT.gds
#
# Writes one cell a case into OUT.gds, for tests/latchup.test. Each is a
# 1 um strip of active and the ties around it, in um; the expected lines of
# tests/latchup.py follow from the 20 um of LU.a and LU.b.

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
ACTIV, CONT, PSD, NWELL = (layout.layer(number, 0) for number in (1, 6, 14, 31))


def rect(cell, index, x0, y0, x1, y1):
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def nplus(cell, x0, x1, y=0.0):
    """N+ strip from x0 to x1, 1 um high."""
    rect(cell, ACTIV, x0, y, x1, y + 1.0)


def pplus(cell, x0, x1, y=0.0):
    rect(cell, ACTIV, x0, y, x1, y + 1.0)
    rect(cell, PSD, x0 - 0.2, y - 0.2, x1 + 0.2, y + 1.2)


def tie(cell, x, y=0.11, implant=True, contact=True):
    """0.78 um tie with its left edge at x: a substrate tie with pSD, a well tie without."""
    rect(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    if implant:
        rect(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
    if contact:
        rect(cell, CONT, x + 0.31, y + 0.31, x + 0.47, y + 0.47)


def case(name):
    return layout.create_cell(name)


# LU.b: a tie 19 um from the strip's far end passes; at 21 um the strip's
# first 1 um is flagged
cell = case('near')
nplus(cell, 0, 10)
tie(cell, 19)

cell = case('beyond')
nplus(cell, 0, 10)
tie(cell, 21)

# a 40 um strip with its tie 1 um off its left end: the part right of 19 is
# flagged, though the strip as a whole touches the tie's reach
cell = case('long')
nplus(cell, 0, 40)
tie(cell, -1.78)

# a tie without a contact, and one inside an NWell, are no substrate ties;
# the latter is P+ in a well with no well tie, so LU.a flags it
cell = case('open_tie')
nplus(cell, 0, 10)
tie(cell, 15, contact=False)

cell = case('well_tie')
nplus(cell, 0, 10)
tie(cell, 15)
rect(cell, NWELL, 14, -1, 17, 2)

# two strips far from the one tie, drawn in both orders
for name, strips in (('two', ((60, 70), (0, 10))), ('two_reversed', ((0, 10), (60, 70)))):
    cell = case(name)
    for x0, x1 in strips:
        nplus(cell, x0, x1)
    tie(cell, 35)

# LU.a: P+ in a 50 um NWell with its well tie 19 or 21 um from the strip's
# far end, and P+ with a well tie 5 um off its end in a second well; an N+
# strip with its substrate tie beside each
for name, x_tie in (('well_near', 19), ('well_beyond', 21)):
    cell = case(name)
    rect(cell, NWELL, -1, -1, 49, 2)
    pplus(cell, 0, 10)
    tie(cell, x_tie, implant=False)
    nplus(cell, 0, 10, -10)
    tie(cell, 12, -9.89)

cell = case('other_well')
rect(cell, NWELL, -1, -1, 12, 2)
rect(cell, NWELL, 14, -1, 18, 2)
pplus(cell, 0, 10)
tie(cell, 15, implant=False)
nplus(cell, 0, 10, -10)
tie(cell, 12, -9.89)

# nothing to hold to LU.b: a substrate tie alone
cell = case('no_nplus')
tie(cell, 0)

layout.write(sys.argv[1])
