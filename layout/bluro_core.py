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
# Device sizes, um (cir/bluro_ring.spice, bluro_load.spice, bluro_trim.spice)
# ----------------------------------------------------------------------------
LOAD_W,   LOAD_L   = 2.0, 309.3
SEGMENTS           = 4                 # straight rppd pieces in series per half
PAIR_W,   PAIR_L   = 20.0, 1.0         # two fingers of PAIR_W / 2 per side
TAIL_W,   TAIL_L   = 8.0, 4.0
TAIL_CAP           = 25.77
SEED_W,   SEED_L   = 0.15, 5.0
GATE_W,   GATE_L   = 5.5, 5.5
FIXED_CAP          = 24.33
TRIM_CAPS          = [(2.920, 2.920), (4.135, 4.135), (5.865, 5.870),
                      (8.315, 8.315), (11.785, 11.790), (16.845, 16.840)]
SWITCH_W, SWITCH_L = 0.2, 0.13

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------
# Rows from the bottom: pairs and tails, loads, then the load resistors. Each
# load column sits under its output's resistor terminal.
ROW_Y        = 0.0                     # active bottom of pairs and tails
LOAD_Y       = 48.0                    # bottom of the load columns
LOAD_PITCH   = 28.5
RES_PITCH    = 3.4
FINGER_PITCH = 2.4
LEFT, RIGHT  = -3.0, 172.0
COLUMNS      = ['o1p', 'o2p', 'outp', 'outn', 'o2n', 'o1n']
OUTPUT       = {'p1': 'o1p', 'n1': 'o1n', 'p2': 'o2p', 'n2': 'o2n', 'p3': 'outp', 'n3': 'outn'}
STAGES       = [('outn', 'outp'), ('o1p', 'o1n'), ('o2p', 'o2n')]
PAIR_X       = [70.0, 81.0, 110.0]
TAIL_X       = [91.0, 97.0, 103.0]
CAP_X        = [1.0, 28.27, 143.5]
SEED_X       = 56.0

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('bluro_core')

LAYERS = {'GatPoly': 5, 'Metal1': 8, 'Metal2': 10, 'Metal3': 30, 'Metal5': 67, 'TopMetal1': 126}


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
    """A placed PCell with its Metal1 pins and gates in core coordinates, left to right."""

    def __init__(self, kind, params, x, y):
        move = db.DTrans(snap(x), snap(y))
        cell = layout.create_cell(kind, 'SG13_dev', params)
        top.insert(db.DCellInstArray(cell.cell_index(), move))
        self.pins = sorted((move * shape.dbox for shape in cell.shapes(layer('Metal1', 2)).each()), key=lambda b: b.left)
        self.gates = sorted((move * shape.dbox for shape in cell.shapes(layer('GatPoly')).each()), key=lambda b: b.left)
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


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
SEED_Y  = ROW_Y - 5.6                  # Metal2 under the transistor row
NBIAS_Y = ROW_Y - 4.6
VSS_Y   = ROW_Y - 3.6
TAIL_Y  = [ROW_Y + 23.5, ROW_Y + 24.5, ROW_Y + 25.5]
OUT_Y   = {name: ROW_Y + 27.0 + 2 * index for index, name in enumerate(COLUMNS)}
BOTTOM  = LOAD_Y - 8.0                 # Metal1 vss under the loads
T_Y     = [LOAD_Y - 1.5 - bit for bit in range(6)]
ENTRY_Y = LOAD_Y + 1.0 + sum(length + 1.5 for _, length in TRIM_CAPS) + FIXED_CAP + 2.6
MID_Y   = {load: ENTRY_Y + 3.0 + index for index, load in enumerate(OUTPUT)}
VDD_Y   = ENTRY_Y + 9.5
RES_Y   = ENTRY_Y + 12.5

taps = {name: [] for name in COLUMNS}


def drop(x, y_from, net):
    """Metal3 from a point to the output bus of net."""
    vwire('Metal3', x, y_from, OUT_Y[net])
    via('Metal2', 'Metal3', x, OUT_Y[net])
    taps[net].append(x)


# ----------------------------------------------------------------------------
# Load resistors: p1 n1 p2 n2 p3 n3 n3 p3 n2 p2 n1 p1 between two dummies
# ----------------------------------------------------------------------------
# A p load's output half is in the left half of the row, an n load's in the
# right, so the six output terminals fall over the six load columns.
ORDER = ['p1', 'n1', 'p2', 'n2', 'p3', 'n3', 'n3', 'p3', 'n2', 'p2', 'n1', 'p1']
segments = [Device('rppd', {'w': um(LOAD_W), 'l': um(LOAD_L / SEGMENTS)}, RES_PITCH * index, RES_Y)
            for index in range(SEGMENTS * len(ORDER) + 2)]
hwire('Metal2', 0.0, segments[-1].box.right, VDD_Y, 1.0)
label('Metal2', 'vdd', 0.0, VDD_Y)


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

    # vdd half, mid towards the row centre
    else:
        mid, far = (pieces[-1], pieces[0]) if position < half else (pieces[0], pieces[-1])
        via('Metal2', 'Metal3', terminal(far, VDD_Y), VDD_Y)
    mid_x[load].append(terminal(mid, MID_Y[load]))
    via('Metal2', 'Metal3', mid_x[load][-1], MID_Y[load])
for load, (a, b) in mid_x.items():
    hwire('Metal2', a, b, MID_Y[load])

# dummies shorted to vdd along their outer side
for dummy, side in ((segments[0], -1), (segments[-1], 1)):
    low, high = head(dummy, 'bottom'), head(dummy, 'top')
    x = low.left - 1.0 if side < 0 else low.right + 1.0
    box('Metal1', x, low.bottom, low.right if side < 0 else low.left, low.top)
    box('Metal1', x, high.bottom, high.right if side < 0 else high.left, high.top)
    box('Metal1', x - 0.3, low.bottom, x + 0.3, high.top)
    via('Metal2', 'Metal3', terminal(dummy, VDD_Y), VDD_Y)

# ----------------------------------------------------------------------------
# Output loads, one identical column each
# ----------------------------------------------------------------------------
T_X      = [0.5 + 0.9 * bit for bit in range(6)]
RAIL_X   = 6.1                         # Metal1 vss rail
SWITCH_X = 6.6
PLATE_X  = 8.5                         # bottom-plate via beside each capacitor
CAP_LEFT = 10.0
SPINE_X  = CAP_LEFT + 1.46             # TopMetal1 over every top plate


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
        y += length + 1.5

    # fixed capacitor over the column, bottom plate onto the rail
    Device('cmim', {'w': um(FIXED_CAP), 'l': um(FIXED_CAP)}, x + 2.0, y)
    via('Metal1', 'Metal5', x + RAIL_X, y + 0.5)
    box('Metal1', x + RAIL_X - 0.3, BOTTOM, x + RAIL_X + 0.3, y + 0.5)

    # gate capacitor beside the two smallest trim capacitors
    gate = Device('nmos', {'w': um(GATE_W), 'l': um(GATE_L), 'ng': '1'}, x + 16.0, LOAD_Y + 1.0)
    for pin in gate.pins:
        box('Metal1', pin.left, LOAD_Y - 0.5, pin.right, pin.top)
    box('Metal1', x + RAIL_X, LOAD_Y - 0.5, gate.pins[1].right, LOAD_Y - 0.1)
    x_gate = gate_contact(gate.gates[0], LOAD_Y + 1.0 + GATE_W + 0.55)
    via('Metal1', 'TopMetal1', x + 19.0, LOAD_Y + 8.5)
    box('Metal1', x_gate - 0.15, LOAD_Y + 1.0 + GATE_W + 0.4, x + 19.15, LOAD_Y + 8.5)
    box('TopMetal1', x + SPINE_X, LOAD_Y + 7.45, x + 19.0, LOAD_Y + 9.55)
    ptap(x + 23.5, LOAD_Y + 3.0)
    box('Metal1', gate.pins[1].left, LOAD_Y + 2.8, x + 23.5, LOAD_Y + 3.2)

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
    inp, inn = STAGES[stage]
    outp, outn = COLUMNS[stage], COLUMNS[-1 - stage]
    fingers = [Device('nmos', {'w': um(PAIR_W / 2), 'l': um(PAIR_L), 'ng': '1'}, x + FINGER_PITCH * index, ROW_Y)
               for index in range(4)]
    a_drains = [fingers[0].pins[0], fingers[3].pins[1]]
    b_drains = [fingers[1].pins[1], fingers[2].pins[0]]
    tails = [fingers[0].pins[1], fingers[1].pins[0], fingers[2].pins[1], fingers[3].pins[0]]
    gates = [gate_contact(finger.gates[0], ROW_Y - 0.6) for finger in fingers]

    # sources and drains up to three straps
    for pins, y in ((tails, ROW_Y + 10.8), (b_drains, ROW_Y + 11.8), (a_drains, ROW_Y + 12.8)):
        for pin in pins:
            box('Metal1', pin.left, pin.top, pin.right, y)
            via('Metal1', 'Metal2', pin.center().x, y, 1, 1)
    hwire('Metal2', tails[0].center().x, tails[-1].center().x, ROW_Y + 10.8)
    hwire('Metal2', b_drains[0].center().x, gates[2], ROW_Y + 11.8)
    hwire('Metal2', a_drains[0].center().x, a_drains[1].center().x, ROW_Y + 12.8)

    # gates down to two straps
    for x_gate, y in zip(gates, (ROW_Y - 1.6, ROW_Y - 2.6, ROW_Y - 2.6, ROW_Y - 1.6)):
        vwire('Metal1', x_gate, ROW_Y - 0.6, y, 0.3)
        via('Metal1', 'Metal2', x_gate, y, 1, 1)
    hwire('Metal2', gates[0], gates[3], ROW_Y - 1.6)
    hwire('Metal2', gates[1], gates[2], ROW_Y - 2.6)

    # Metal3 up to the output buses
    for x_line, y, net in ((gates[0], ROW_Y - 1.6, inp), (gates[1], ROW_Y - 2.6, inn),
                           (gates[2], ROW_Y + 11.8, outp), (gates[3], ROW_Y + 12.8, outn)):
        via('Metal2', 'Metal3', x_line, y)
        drop(x_line, y, net)

    # tail up to its track
    x_tail = (gates[0] + gates[1]) / 2
    via('Metal2', 'Metal3', x_tail, ROW_Y + 10.8)
    vwire('Metal3', x_tail, ROW_Y + 10.8, TAIL_Y[stage])
    via('Metal2', 'Metal3', x_tail, TAIL_Y[stage])
    ptap(x_tail, VSS_Y)
    via('Metal1', 'Metal2', x_tail, VSS_Y, 1, 1)
    return x_tail


for stage in range(3):
    x_tail = pair(PAIR_X[stage], stage)

    # tail device, drain up to the track, source down to vss
    tail = Device('nmos', {'w': um(TAIL_W), 'l': um(TAIL_L), 'ng': '1'}, TAIL_X[stage], ROW_Y)
    drain, source = tail.pins
    box('Metal1', drain.left, drain.top, drain.right, TAIL_Y[stage])
    via('Metal1', 'Metal2', drain.center().x, TAIL_Y[stage], 1, 1)
    box('Metal1', source.left, source.bottom, source.right, VSS_Y)
    via('Metal1', 'Metal2', source.center().x, VSS_Y, 1, 1)
    x_gate = gate_contact(tail.gates[0], ROW_Y - 0.6)
    vwire('Metal1', x_gate, ROW_Y - 0.6, NBIAS_Y, 0.3)
    via('Metal1', 'Metal2', x_gate, NBIAS_Y, 1, 1)

    # tail capacitor, top plate up to the track, bottom plate to vss
    Device('cmim', {'w': um(TAIL_CAP), 'l': um(TAIL_CAP)}, CAP_X[stage], ROW_Y - 4.4)
    x_cap = CAP_X[stage] + TAIL_CAP / 2
    box('TopMetal1', x_cap - 1.05, ROW_Y - 4.4 + TAIL_CAP - 1.0, x_cap + 1.05, TAIL_Y[stage])
    via('Metal2', 'TopMetal1', x_cap, TAIL_Y[stage])
    hwire('Metal2', min(x_tail, drain.center().x, x_cap), max(x_tail, drain.center().x, x_cap), TAIL_Y[stage])
    via('Metal2', 'Metal5', CAP_X[stage] + 0.5, VSS_Y)

ptap(TAIL_X[1] - 0.7, VSS_Y)
via('Metal1', 'Metal2', TAIL_X[1] - 0.7, VSS_Y, 1, 1)

# seed sink on o1p
seed = Device('nmos', {'w': um(SEED_W), 'l': um(SEED_L), 'ng': '1'}, SEED_X, ROW_Y + 4.0)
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
hwire('Metal2', TAIL_X[0] + 2.0, RIGHT, NBIAS_Y)
hwire('Metal2', LEFT, x_gate, SEED_Y)
label('Metal2', 'vss', LEFT, VSS_Y)
label('Metal2', 'nbias', RIGHT, NBIAS_Y)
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
