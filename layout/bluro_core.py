# ============================================================================
# bluro_core.py  drawn BLURO ring core from IHP PCells
# ============================================================================

import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [os.path.join(kit, 'python'), os.path.join(kit, 'python/pycell4klayout-api/source/python')]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ----------------------------------------------------------------------------
# Device sizes, um (cir/bluro_core.spice, bluro_ring.spice, bluro_load.spice, bluro_trim.spice)
# ----------------------------------------------------------------------------
LOAD_W,   LOAD_L   = 2.0, 247.4
SEGMENTS           = 4                 # straight rppd pieces in series per half
PAIR_W,   PAIR_L   = 10.0, 1.0         # two fingers of PAIR_W / 2 per side
CAS_W,    CAS_L    = 30.0, 1.0
TAIL_W,   TAIL_L   = 24.0, 8.0
FINGERS            = 3                 # of the cascode and of the tail
TAIL_CAP           = 25.77
SEED_W,   SEED_L   = 0.15, 5.0
GATE_W,   GATE_L   = 16.0, 4.3         # PMOS, two fingers of GATE_W / 2
FIXED_CAP          = 26.7
TRIM_CAPS          = [(3.085, 3.085), (4.370, 4.370), (6.195, 6.200),
                      (8.785, 8.785), (12.445, 12.450), (17.895, 17.890)]
SWITCH_W, SWITCH_L = 0.2, 0.13
HEADER_W, HEADER_L = 24.0, 0.3         # PMOS, 0.3 um for an eighth of the minimum length's leakage
HEADER_FINGERS     = 4
DRAIN_W,  DRAIN_L  = 0.5, 0.13

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------
# Rows from the bottom: pairs, cascodes and tails, loads, then the load
# resistors. Each of the six load columns holds its fixed capacitor from 2.0,
# its trim capacitors from CAP_LEFT and its gate capacitor's well from GATE_X,
# with 2.2 to the next column. The resistor row, 12 halves and two dummies, is
# centred over them. The wider of the columns and the bottom row sets the
# core's width. The load-rail header and its pull-down sit right of the
# resistor row, in the width that the bottom row leaves.
ROW_Y        = 0.0                     # active bottom of pairs and tails
ROW_GAP      = 0.6                     # between device outlines in the bottom row
LOAD_Y       = 48.0                    # bottom of the load columns
CAP_LEFT     = 10.0                    # trim capacitors' left edge in a column
CAP_GAP      = 1.8                     # between them: TopMetal1 space 1.64, plates up to 0.06 past the MIM
SPINE_X      = CAP_LEFT + 1.46         # TopMetal1 over every top plate, Metal3 drop below it
GATE_X       = CAP_LEFT + TRIM_CAPS[1][0] + 1.75   # beside the two smallest trim capacitors
LOAD_PITCH   = round(max(2.0 + FIXED_CAP, CAP_LEFT + max(w for w, _ in TRIM_CAPS), GATE_X + 2 * GATE_L + 3.2) + 2.2, 2)
DROP_CLEAR   = 1.5                     # between Metal3 drops and rises: 0.7 via pads, Metal3 space 0.21
RES_PITCH    = 3.4
RES_X        = (6 * LOAD_PITCH - RES_PITCH * (12 * SEGMENTS + 1) - LOAD_W) / 2
HEADER_X     = RES_X + RES_PITCH * (12 * SEGMENTS + 1) + LOAD_W + 3.0   # header's tap, clear of the right dummy's strap
FINGER_PITCH = 2.4
COLUMNS      = ['o1p', 'o2p', 'outp', 'outn', 'o2n', 'o1n']
OUTPUT       = {'p1': 'o1p', 'n1': 'o1n', 'p2': 'o2p', 'n2': 'o2n', 'p3': 'outp', 'n3': 'outn'}
STAGES       = [('outn', 'outp'), ('o1p', 'o1n'), ('o2p', 'o2n')]

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('bluro_core')

LAYERS = {'GatPoly': 5, 'Metal1': 8, 'NWell': 31, 'Metal2': 10, 'Metal3': 30, 'Metal5': 67, 'TopMetal1': 126}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def um(value):
    return f'{round(value, 4):g}u'


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width=0.5):
    box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(name, x, y0, y1, width=0.4):
    box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Device:
    """A placed PCell with its Metal1 contacts and gates in core coordinates, each once, left to right."""

    def __init__(self, kind, params, x, y):
        move = db.DTrans(snap(x), snap(y))
        cell = layout.create_cell(kind, 'SG13_dev', params)
        top.insert(db.DCellInstArray(cell.cell_index(), move))
        self.pins = sorted({move * shape.dbox for shape in cell.shapes(layer('Metal1')).each()}, key=lambda b: (b.left, b.bottom))
        self.gates = sorted({move * shape.dbox for shape in cell.shapes(layer('GatPoly')).each()}, key=lambda b: b.left)
        self.box = move * cell.dbbox()


def via(bottom, upper, x, y, columns=2, rows=2):
    Device('via_stack', {'b_layer': bottom, 't_layer': upper, 'vn_columns': columns, 'vn_rows': rows,
                         'vt1_columns': columns, 'vt1_rows': rows}, x, y)


def gate_contact(gate, y):
    """Poly from the gate to a contact at y, outside the active area."""
    x = gate.center().x
    box('GatPoly', gate.left, gate.bottom if y < gate.bottom else gate.top, gate.right, y)
    via('GatPoly', 'Metal1', x, y, 1, 1)
    box('Metal1', x - 0.15, y - 0.18, x + 0.15, y + 0.18)
    return x


def ptap(x, y):
    Device('ptap1', {'w': '0.78u', 'l': '0.78u'}, x - 0.39, y - 0.39)


def footprint(kind, params):
    """Bounding box, contact centres and gate centres of a PCell at the origin, drawn in a scratch layout."""
    scratch = db.Layout()
    cell = scratch.create_cell(kind, 'SG13_dev', params)
    contacts, gates = (sorted({shape.dbox.center().x for shape in cell.shapes(scratch.layer(LAYERS[name], 0)).each()})
                       for name in ('Metal1', 'GatPoly'))
    return cell.dbbox(), contacts, gates


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
NCAS_Y   = ROW_Y - 6.6                  # Metal2 under the transistor row
SEED_Y   = ROW_Y - 5.6
NBIAS_Y  = ROW_Y - 4.6
VSS_Y    = ROW_Y - 3.6
STRAP_Y  = [ROW_Y + PAIR_W / 2 + 0.8 + step for step in range(3)]   # Metal2 over the pairs: tails, B drains, A drains
FOOT_Y   = ROW_Y + TAIL_W / FINGERS + 1.2   # Metal1 between each tail and its cascode
CAS_Y    = FOOT_Y + 1.2                 # active bottom of the cascodes
TAIL_Y   = [ROW_Y + 23.5, ROW_Y + 24.5, ROW_Y + 25.5]
OUT_Y    = {name: ROW_Y + 27.0 + 2 * index for index, name in enumerate(COLUMNS)}
BOTTOM   = LOAD_Y - 8.0                 # Metal1 vss under the loads
T_Y      = [LOAD_Y - 1.5 - bit for bit in range(6)]
ENTRY_Y  = LOAD_Y + 1.0 + sum(length + CAP_GAP for _, length in TRIM_CAPS) + FIXED_CAP + 3.0
MID_Y    = {load: ENTRY_Y + 3.0 + index for index, load in enumerate(OUTPUT)}
RAIL_Y   = ENTRY_Y + 9.5                # Metal2 load rail under the resistor row
RES_Y    = ENTRY_Y + 12.5
HEADER_Y = RAIL_Y + 1.8                 # active bottom of the header
PD_Y     = HEADER_Y - 0.35              # Metal2 under the header
VDD_Y    = HEADER_Y + HEADER_W / HEADER_FINGERS + 0.8

taps = {name: [] for name in COLUMNS}


def drop(x, y_from, net):
    """Metal3 from a point to the output bus of net."""
    vwire('Metal3', x, y_from, OUT_Y[net])
    via('Metal2', 'Metal3', x, OUT_Y[net])
    taps[net].append(x)


# ----------------------------------------------------------------------------
# Bottom row, packed left to right
# ----------------------------------------------------------------------------
# Each device starts ROW_GAP past the one before. The pairs' gates and the
# seed's drain rise in Metal3 to their output buses, among the load columns'
# drops, which come down to their own buses and move with LOAD_PITCH. A pair
# or the seed moves on right until each rise keeps DROP_CLEAR from every
# drop, across or below it.
PAIR_FINGER = {'w': um(PAIR_W / 2), 'l': um(PAIR_L), 'ng': '1'}
SEED        = {'w': um(SEED_W), 'l': um(SEED_L), 'ng': '1'}
TAIL        = {'w': um(TAIL_W), 'l': um(TAIL_L), 'ng': str(FINGERS)}
TAIL_MIM    = {'w': um(TAIL_CAP), 'l': um(TAIL_CAP)}
ROW         = [('cap', 0), ('cap', 1), ('pair', 0), ('pair', 1), ('seed', 0),
               ('stack', 0), ('stack', 1), ('stack', 2), ('pair', 2), ('cap', 2)]
DROPS       = list(zip((LOAD_PITCH * index + SPINE_X for index in range(len(COLUMNS))), COLUMNS))   # x and net of each column's drop


def pair_nets(stage):
    """Nets of a pair's four gate rises, left to right: inputs p and n, outputs p and n."""
    return [*STAGES[stage], COLUMNS[stage], COLUMNS[-1 - stage]]


def clear(x, rises):
    """x, or the first origin right of it at which no rise comes within DROP_CLEAR of a drop."""
    while any(abs(x + offset - x_drop) < DROP_CLEAR and OUT_Y[column] - OUT_Y[net] < DROP_CLEAR
              for offset, net in rises for x_drop, column in DROPS):
        x += 0.05
    return snap(x)


finger_box, _, (finger_gate,) = footprint('nmos', PAIR_FINGER)
seed_box, (_, seed_drain), _ = footprint('nmos', SEED)
outlines = {'cap':   footprint('cmim', TAIL_MIM)[0],
            'pair':  finger_box + finger_box.moved(3 * FINGER_PITCH, 0),
            'seed':  seed_box,
            'stack': footprint('nmos', TAIL)[0]}
rises = {('pair', stage): [(FINGER_PITCH * index + finger_gate, net) for index, net in enumerate(pair_nets(stage))]
         for stage in range(3)}
rises['seed', 0] = [(seed_drain, 'o1p')]

origins = {}
edge = 1.0 + outlines['cap'].left - ROW_GAP    # first tail capacitor at 1.0
for kind, stage in ROW:
    origins[kind, stage] = clear(edge + ROW_GAP - outlines[kind].left, rises.get((kind, stage), []))
    edge = origins[kind, stage] + outlines[kind].right
CAP_X, PAIR_X, STACK_X = ([origins[kind, stage] for stage in range(3)] for kind in ('cap', 'pair', 'stack'))
SEED_X = origins['seed', 0]
LEFT, RIGHT = -3.0, max(len(COLUMNS) * LOAD_PITCH, edge) + 1.0


# ----------------------------------------------------------------------------
# Load resistors: p1 n1 p2 n2 p3 n3 n3 p3 n2 p2 n1 p1 between two dummies
# ----------------------------------------------------------------------------
# A p load's output half is in the left half of the row, an n load's in the
# right, so the six output terminals fall over the six load columns.
ORDER = ['p1', 'n1', 'p2', 'n2', 'p3', 'n3', 'n3', 'p3', 'n2', 'p2', 'n1', 'p1']
segments = [Device('rppd', {'w': um(LOAD_W), 'l': um(LOAD_L / SEGMENTS)}, RES_X + RES_PITCH * index, RES_Y)
            for index in range(SEGMENTS * len(ORDER) + 2)]
hwire('Metal2', RES_X, segments[-1].box.right, RAIL_Y, 1.0)
label('Metal2', 'rail', RES_X, RAIL_Y)


def head(segment, end):
    low, high = sorted(segment.pins, key=lambda b: b.bottom)
    return low if end == 'bottom' else high


def join(first, second, end):
    a, b = head(first, end), head(second, end)
    box('Metal1', a.left, a.bottom, b.right, b.top)


def terminal(segment, y_to):
    """Metal1 down from a bottom end contact, Metal3 on to y_to."""
    x = head(segment, 'bottom').center().x
    box('Metal1', x - 0.5, head(segment, 'bottom').top, x + 0.5, RES_Y - 1.6)
    via('Metal1', 'Metal3', x, RES_Y - 1.2)
    vwire('Metal3', x, RES_Y - 1.2, y_to)
    return x


half = len(ORDER) // 2
entry_x, mid_x = {}, {load: [] for load in ORDER}
for position, load in enumerate(ORDER):
    pieces = segments[1 + SEGMENTS * position:1 + SEGMENTS * (position + 1)]
    for index in range(SEGMENTS - 1):
        join(pieces[index], pieces[index + 1], 'top' if index % 2 == 0 else 'bottom')

    # output half, mid on the left
    if (load[0] == 'p') == (position < half):
        mid, far = pieces[0], pieces[-1]
        entry_x[OUTPUT[load]] = terminal(far, ENTRY_Y)

    # rail half, mid towards the row centre
    else:
        mid, far = (pieces[-1], pieces[0]) if position < half else (pieces[0], pieces[-1])
        via('Metal2', 'Metal3', terminal(far, RAIL_Y), RAIL_Y)
    mid_x[load].append(terminal(mid, MID_Y[load]))
    via('Metal2', 'Metal3', mid_x[load][-1], MID_Y[load])
for load, (a, b) in mid_x.items():
    hwire('Metal2', a, b, MID_Y[load])

# dummies shorted to the rail along their outer side
for dummy, side in ((segments[0], -1), (segments[-1], 1)):
    low, high = head(dummy, 'bottom'), head(dummy, 'top')
    x = low.left - 1.0 if side < 0 else low.right + 1.0
    box('Metal1', x, low.bottom, low.right if side < 0 else low.left, low.top)
    box('Metal1', x, high.bottom, high.right if side < 0 else high.left, high.top)
    box('Metal1', x - 0.3, low.bottom, x + 0.3, high.top)
    via('Metal2', 'Metal3', terminal(dummy, RAIL_Y), RAIL_Y)

# ----------------------------------------------------------------------------
# Load-rail header and its pull-down, right of the resistor row
# ----------------------------------------------------------------------------
# The header's gates join in poly below the fingers, since a contact on a
# 0.3 um gate would come within Metal1 space of the drains dropping past it.
header = Device('pmos', {'w': um(HEADER_W), 'l': um(HEADER_L), 'ng': str(HEADER_FINGERS)}, HEADER_X + 1.85, HEADER_Y)
Device('ntap1', {'w': '1u', 'l': '1u'}, HEADER_X, HEADER_Y + 2.5)
box('NWell', HEADER_X - 0.24, header.box.bottom, header.box.right, header.box.top)

# sources and tap up to vdd
for pin in header.pins[0::2]:
    box('Metal1', pin.left, pin.top, pin.right, VDD_Y)
    via('Metal1', 'Metal2', pin.center().x, VDD_Y, 1, 1)
box('Metal1', HEADER_X + 0.08, HEADER_Y + 3.0, HEADER_X + 0.92, VDD_Y)
via('Metal1', 'Metal2', HEADER_X + 0.5, VDD_Y, 1, 1)
hwire('Metal2', HEADER_X + 0.5, RIGHT, VDD_Y)
label('Metal2', 'vdd', RIGHT, VDD_Y)

# drains down to the rail
for pin in header.pins[1::2]:
    box('Metal1', pin.left, RAIL_Y, pin.right, pin.bottom)
    via('Metal1', 'Metal2', pin.center().x, RAIL_Y, 1, 1)

# gates to pd
x_gate = header.pins[-1].right + 0.5
box('GatPoly', header.gates[0].left, PD_Y - 0.15, x_gate + 0.15, header.gates[0].bottom)
via('GatPoly', 'Metal1', x_gate, PD_Y, 1, 1)
box('Metal1', x_gate - 0.15, PD_Y - 0.18, x_gate + 0.15, PD_Y + 0.18)
via('Metal1', 'Metal2', x_gate, PD_Y, 1, 1)
hwire('Metal2', x_gate, RIGHT, PD_Y, 0.3)
label('Metal2', 'pd', RIGHT, PD_Y)

# pull-down, drain on the rail, gate on pd
pull_down = Device('nmos', {'w': um(DRAIN_W), 'l': um(DRAIN_L), 'ng': '1'}, header.box.right + 1.0, RAIL_Y + 0.35)
drain, source = pull_down.pins
box('Metal1', drain.left, RAIL_Y, drain.right, drain.bottom)
via('Metal1', 'Metal2', drain.center().x, RAIL_Y, 1, 1)
hwire('Metal2', segments[-1].box.right, drain.center().x, RAIL_Y, 1.0)
x_pd = gate_contact(pull_down.gates[0], PD_Y)
via('Metal1', 'Metal2', x_pd, PD_Y, 1, 1)

# source and its tap down the right side to the loads' vss line
x_vss = source.right + 1.5
box('Metal1', source.left, source.bottom, x_vss, source.top)
ptap(x_vss, source.center().y)
via('Metal1', 'Metal3', x_vss, source.center().y)
vwire('Metal3', x_vss, BOTTOM, source.center().y)
via('Metal1', 'Metal3', x_vss, BOTTOM)

# ----------------------------------------------------------------------------
# Output loads, one identical column each
# ----------------------------------------------------------------------------
T_X      = [0.5 + 0.9 * bit for bit in range(6)]
RAIL_X   = 6.1                         # Metal1 vss rail
SWITCH_X = 6.6
PLATE_X  = 8.5                         # bottom-plate via beside each capacitor


def load(x, output):
    y = LOAD_Y + 1.0
    for bit, (width, length) in enumerate(TRIM_CAPS):
        Device('cmim', {'w': um(width), 'l': um(length)}, x + CAP_LEFT, y)
        centre = snap(y + length / 2)

        # switch, source on the rail, drain to the bottom plate
        switch = Device('nmos', {'w': um(SWITCH_W), 'l': um(SWITCH_L), 'ng': '1'}, x + SWITCH_X, centre - 0.15)
        source, drain = switch.pins
        box('Metal1', x + RAIL_X, source.bottom, source.right, source.top)
        box('Metal1', drain.left, drain.bottom, x + PLATE_X, drain.top)
        via('Metal1', 'Metal5', x + PLATE_X, centre)
        box('Metal5', x + PLATE_X, centre - 0.3, x + CAP_LEFT, centre + 0.3)

        # gate over to its code line
        x_gate = gate_contact(switch.gates[0], centre + 0.9)
        via('Metal1', 'Metal2', x_gate, centre + 0.9, 1, 1)
        hwire('Metal2', x + T_X[bit], x_gate, centre + 0.9, 0.3)
        via('Metal2', 'Metal3', x + T_X[bit], centre + 0.9)
        vwire('Metal3', x + T_X[bit], centre + 0.9, T_Y[bit])
        via('Metal2', 'Metal3', x + T_X[bit], T_Y[bit])
        ptap(x + RAIL_X, centre + 2.2)
        y += length + CAP_GAP

    # fixed capacitor over the column, bottom plate onto the rail
    Device('cmim', {'w': um(FIXED_CAP), 'l': um(FIXED_CAP)}, x + 2.0, y)
    via('Metal1', 'Metal5', x + RAIL_X, y + 0.5)
    box('Metal1', x + RAIL_X - 0.3, BOTTOM, x + RAIL_X + 0.3, y + 0.5)

    # gate capacitor beside the two smallest trim capacitors: a PMOS in a well of
    # its own with its tap on the right, all on the output, gates down to vss
    gate = Device('pmos', {'w': um(GATE_W), 'l': um(GATE_L), 'ng': '2'}, x + GATE_X, LOAD_Y + 1.0)
    x_tap, y_top = gate.pins[-1].right + 0.92, gate.pins[0].top
    Device('ntap1', {'w': '1u', 'l': '1u'}, x_tap, LOAD_Y + 4.5)    # inside the generated nBuLay's height (NBL.a)
    box('NWell', gate.box.left, gate.box.bottom, x_tap + 1.24, gate.box.top)
    for pin in gate.pins:
        box('Metal1', pin.left, pin.top, pin.right, y_top + 0.6)
    box('Metal1', gate.pins[0].left, y_top + 0.2, x_tap + 0.92, y_top + 0.6)
    box('Metal1', x_tap + 0.08, LOAD_Y + 5.0, x_tap + 0.92, y_top + 0.6)
    via('Metal1', 'TopMetal1', gate.pins[1].center().x, LOAD_Y + 8.5)
    box('TopMetal1', x + SPINE_X, LOAD_Y + 7.45, gate.pins[1].center().x, LOAD_Y + 9.55)
    x_vss = [gate_contact(finger, LOAD_Y - 0.3) for finger in gate.gates]
    hwire('Metal1', x + RAIL_X, x_vss[-1], LOAD_Y - 0.3, 0.4)

    # resistor terminal in on top, pairs out at the bottom
    box('TopMetal1', x + SPINE_X - 1.05, LOAD_Y - 1.0, x + SPINE_X + 1.05, ENTRY_Y)
    hwire('TopMetal1', x + SPINE_X, entry_x[output], ENTRY_Y, 2.1)
    via('Metal3', 'TopMetal1', entry_x[output], ENTRY_Y)
    via('Metal3', 'TopMetal1', x + SPINE_X, LOAD_Y - 1.0)
    drop(x + SPINE_X, LOAD_Y - 1.0, output)


for index, output in enumerate(COLUMNS):
    load(LOAD_PITCH * index, output)

for bit, y in enumerate(T_Y):
    hwire('Metal2', LEFT, RIGHT, y)
    label('Metal2', f't{bit}', LEFT, y)
hwire('Metal1', LEFT, RIGHT, BOTTOM, 1.0)

# ----------------------------------------------------------------------------
# Pairs, A B B A with the tail between each A and B finger
# ----------------------------------------------------------------------------
# xpair_p is A (drain on the n output), xpair_n is B.
def pair(x, stage):
    inp, inn, outp, outn = pair_nets(stage)
    fingers = [Device('nmos', PAIR_FINGER, x + FINGER_PITCH * index, ROW_Y) for index in range(4)]
    a_drains = [fingers[0].pins[0], fingers[3].pins[1]]
    b_drains = [fingers[1].pins[1], fingers[2].pins[0]]
    tails = [fingers[0].pins[1], fingers[1].pins[0], fingers[2].pins[1], fingers[3].pins[0]]
    gates = [gate_contact(finger.gates[0], ROW_Y - 0.6) for finger in fingers]

    # sources and drains up to three straps
    for pins, y in zip((tails, b_drains, a_drains), STRAP_Y):
        for pin in pins:
            box('Metal1', pin.left, pin.top, pin.right, y)
            via('Metal1', 'Metal2', pin.center().x, y, 1, 1)
    hwire('Metal2', tails[0].center().x, tails[-1].center().x, STRAP_Y[0])
    hwire('Metal2', b_drains[0].center().x, gates[2], STRAP_Y[1])
    hwire('Metal2', a_drains[0].center().x, a_drains[1].center().x, STRAP_Y[2])

    # gates down to two straps
    for x_gate, y in zip(gates, (ROW_Y - 1.6, ROW_Y - 2.6, ROW_Y - 2.6, ROW_Y - 1.6)):
        vwire('Metal1', x_gate, ROW_Y - 0.6, y, 0.3)
        via('Metal1', 'Metal2', x_gate, y, 1, 1)
    hwire('Metal2', gates[0], gates[3], ROW_Y - 1.6)
    hwire('Metal2', gates[1], gates[2], ROW_Y - 2.6)

    # Metal3 up to the output buses
    for x_line, y, net in ((gates[0], ROW_Y - 1.6, inp), (gates[1], ROW_Y - 2.6, inn),
                           (gates[2], STRAP_Y[1], outp), (gates[3], STRAP_Y[2], outn)):
        via('Metal2', 'Metal3', x_line, y)
        drop(x_line, y, net)

    # tail up to its track
    x_tail = (gates[0] + gates[1]) / 2
    via('Metal2', 'Metal3', x_tail, STRAP_Y[0])
    vwire('Metal3', x_tail, STRAP_Y[0], TAIL_Y[stage])
    via('Metal2', 'Metal3', x_tail, TAIL_Y[stage])
    ptap(x_tail, VSS_Y)
    via('Metal1', 'Metal2', x_tail, VSS_Y, 1, 1)
    return x_tail


# ----------------------------------------------------------------------------
# Cascodes and tails, each cascode over its own tail
# ----------------------------------------------------------------------------
# The contacts alternate under the fingers: the tail's even ones and the
# cascode's odd ones are foot, joined in Metal1 between the two devices.
def stack(x, stage):
    tail = Device('nmos', TAIL, x, ROW_Y)
    cascode = Device('nmos', {'w': um(CAS_W), 'l': um(CAS_L), 'ng': str(FINGERS)}, x, CAS_Y)
    foot = tail.pins[0::2] + cascode.pins[1::2]
    for pin in foot:
        box('Metal1', pin.left, FOOT_Y, pin.right, pin.top if pin.top < FOOT_Y else pin.bottom)
    hwire('Metal1', min(pin.center().x for pin in foot), max(pin.center().x for pin in foot), FOOT_Y, 0.36)

    # tail sources down to vss, gates each down to nbias
    for pin in tail.pins[1::2]:
        box('Metal1', pin.left, pin.bottom, pin.right, VSS_Y)
        ptap(pin.center().x, VSS_Y)
        via('Metal1', 'Metal2', pin.center().x, VSS_Y, 1, 1)
    x_nbias = [gate_contact(gate, ROW_Y - 0.6) for gate in tail.gates]
    for x_gate in x_nbias:
        vwire('Metal1', x_gate, ROW_Y - 0.6, NBIAS_Y, 0.3)
        via('Metal1', 'Metal2', x_gate, NBIAS_Y, 1, 1)

    # cascode drains up to the tail track, gates joined over them and down to ncas in Metal3
    for pin in cascode.pins[0::2]:
        box('Metal1', pin.left, pin.top, pin.right, TAIL_Y[stage])
        via('Metal1', 'Metal2', pin.center().x, TAIL_Y[stage], 1, 1)
    y_gate = cascode.box.top + 0.6
    x_ncas = [gate_contact(gate, y_gate) for gate in cascode.gates]
    for x_gate in x_ncas:
        via('Metal1', 'Metal2', x_gate, y_gate, 1, 1)
    hwire('Metal2', x_ncas[0], x_ncas[-1], y_gate, 0.3)
    via('Metal2', 'Metal3', x_ncas[1], y_gate)
    vwire('Metal3', x_ncas[1], y_gate, NCAS_Y)
    via('Metal2', 'Metal3', x_ncas[1], NCAS_Y)

    # substrate tie beside the cascode, whose top is 23.6 from the vss ties
    # under the tail and must come within 20 of one (LU.b), in Metal3 to vss
    x_tie, y_tie = cascode.box.right + 1.5, CAS_Y + CAS_W / FINGERS / 2
    ptap(x_tie, y_tie)
    via('Metal1', 'Metal3', x_tie, y_tie)
    vwire('Metal3', x_tie, y_tie, VSS_Y)
    via('Metal2', 'Metal3', x_tie, VSS_Y)
    return [pin.center().x for pin in cascode.pins[0::2]]


for stage in range(3):
    x_tail = pair(PAIR_X[stage], stage)
    x_drains = stack(STACK_X[stage], stage)

    # tail capacitor, top plate up to the track, bottom plate to vss
    Device('cmim', TAIL_MIM, CAP_X[stage], ROW_Y - 4.4)
    x_cap = CAP_X[stage] + TAIL_CAP / 2
    box('TopMetal1', x_cap - 1.05, ROW_Y - 4.4 + TAIL_CAP - 1.0, x_cap + 1.05, TAIL_Y[stage])
    via('Metal2', 'TopMetal1', x_cap, TAIL_Y[stage])
    hwire('Metal2', min(x_tail, x_cap, *x_drains), max(x_tail, x_cap, *x_drains), TAIL_Y[stage])
    via('Metal2', 'Metal5', CAP_X[stage] + 0.5, VSS_Y)

# seed sink on o1p
seed = Device('nmos', SEED, SEED_X, ROW_Y + 4.0)
source, drain = seed.pins
box('Metal1', source.left, source.bottom, source.right, VSS_Y)
via('Metal1', 'Metal2', source.center().x, VSS_Y, 1, 1)
ptap(source.center().x + 1.5, VSS_Y)
via('Metal1', 'Metal2', source.center().x + 1.5, VSS_Y, 1, 1)
x_gate = gate_contact(seed.gates[0], ROW_Y + 3.25)
vwire('Metal1', x_gate, ROW_Y + 3.25, SEED_Y, 0.3)
via('Metal1', 'Metal2', x_gate, SEED_Y, 1, 1)
box('Metal1', drain.left, drain.top, drain.right, ROW_Y + 5.5)
via('Metal1', 'Metal3', drain.center().x, ROW_Y + 5.5)
drop(drain.center().x, ROW_Y + 5.5, 'o1p')

# ----------------------------------------------------------------------------
# Buses and ports
# ----------------------------------------------------------------------------
for name, y in OUT_Y.items():
    hwire('Metal2', min(taps[name]), max(taps[name]), y)
    if name in ('outp', 'outn'):
        label('Metal2', name, min(taps[name]), y)
hwire('Metal2', LEFT, RIGHT, VSS_Y)
hwire('Metal2', STACK_X[0], RIGHT, NBIAS_Y)
hwire('Metal2', STACK_X[0], RIGHT, NCAS_Y)
hwire('Metal2', LEFT, x_gate, SEED_Y)
label('Metal2', 'vss', LEFT, VSS_Y)
label('Metal2', 'nbias', RIGHT, NBIAS_Y)
label('Metal2', 'ncas', RIGHT, NCAS_Y)
label('Metal2', 'seed', LEFT, SEED_Y)

# one vss strap joins the transistor row to the loads
vwire('Metal3', LEFT + 0.5, VSS_Y, BOTTOM)
via('Metal2', 'Metal3', LEFT + 0.5, VSS_Y)
via('Metal1', 'Metal3', LEFT + 0.5, BOTTOM)

# ----------------------------------------------------------------------------
# GDS, and with --png FILE a picture of it for doc/
# ----------------------------------------------------------------------------
path = sys.argv[1]
os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
layout.write(path)

if '--png' in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.path.join(kit, 'tech/sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index('--png') + 1], 900, 1100)
