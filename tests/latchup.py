# ============================================================================
# latchup.py  latch-up tie distances of a drawn block, part by part
# ============================================================================
#
#   $PYTHON_EXE tests/latchup.py GDS CELL
#
# The SG13G2 Layout Rules, Latch-up: every portion of N+Activ in the
# substrate lies within 20 um of a substrate tie (LU.b), and every portion of
# P+Activ in an NWell within 20 um of a tie of that well (LU.a). The kit's
# main deck holds LU.b to a whole active shape, which passes as soon as any
# part of it comes near a tie, and runs LU.a only with its latch-up option,
# so the drawn blocks are held to both rules here, each part.
#
# Derivations follow the kit's deck: N+Activ is Activ outside pSD and the
# nSD block, the substrate is the cell's extent outside NWell and the PWell
# block, and a tie is active of the other implant with a contact on it. A
# part is flagged where it lies farther than 20 um from every tie, measured
# straight for LU.b and inside its own well for LU.a; the circle is drawn
# inside the true one, so the distance counted is never longer than drawn.
#
# Prints one line a rule, 'LU.b 3 (84.81, 18.09) ...' with the centre of
# each flagged part, and exits 1 when a rule is broken, 2 when the check
# cannot run: a missing file or cell, or a cell with no N+Activ in the
# substrate.

import math
import sys

import klayout.db as db

LIMIT   = 20.0      # um, LU.a and LU.b
POINTS  = 64        # corners of the circle inside the 20 um one

LAYERS = {'Activ': (1, 0), 'Cont': (6, 0), 'nSD_block': (7, 21),
          'pSD': (14, 0), 'NWell': (31, 0), 'PWell_block': (46, 21)}


def fail(text):
    print(f'latchup: {text}')
    sys.exit(2)


if len(sys.argv) != 3:
    fail('usage: latchup.py GDS CELL')
path, name = sys.argv[1:]
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail(f'cannot read {path}: {error}')
cell = layout.cell(name)
if cell is None:
    fail(f'no cell {name} in {path}')


def region(key):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


activ, cont, psd, nwell = (region(key) for key in ('Activ', 'Cont', 'pSD', 'NWell'))
substrate = db.Region(cell.bbox()) - nwell - region('PWell_block')
nactiv = activ - psd - region('nSD_block')
pactiv = activ & psd
n_in_substrate = nactiv & substrate
if n_in_substrate.is_empty():
    fail(f'{name} has no N+Activ in the substrate, so there is nothing to hold to LU.b')

step = 2 * math.pi / POINTS
radius = round(LIMIT / layout.dbu)
circle = db.Polygon([db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
                     for k in range(POINTS)])


def reach(ties):
    """Everything within LIMIT of the ties."""
    return ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()


# LU.b: N+Activ in the substrate against contacted substrate ties
ptap = (pactiv & substrate).interacting(cont)
misses = {'LU.b': n_in_substrate - reach(ptap)}

# LU.a: P+Activ in each well against contacted ties of that well, inside it
ntap = (nactiv & nwell).interacting(cont)
far = db.Region()
for well in nwell.each():
    inside = db.Region(well)
    far += (pactiv & inside) - (reach(ntap & inside) & inside)
misses['LU.a'] = far

broken = False
for rule in ('LU.a', 'LU.b'):
    parts = sorted((shape.bbox().center() for shape in misses[rule].merged().each()), key=lambda p: (p.x, p.y))
    places = ' '.join(f'({p.x * layout.dbu:.2f}, {p.y * layout.dbu:.2f})' for p in parts)
    print(f'{rule} {len(parts)} {places}'.rstrip())
    broken = broken or bool(parts)
sys.exit(1 if broken else 0)
