# ============================================================================
# bluro_buffer.py  drawn BLURO clock buffer from IHP PCells
# ============================================================================

import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [os.path.join(kit, 'python'), os.path.join(kit, 'python/pycell4klayout-api/source/python')]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ----------------------------------------------------------------------------
# Device sizes, um (cir/bluro_buffer.spice)
# ----------------------------------------------------------------------------
TAIL_W,   TAIL_L   = 8.0, 8.0
PAIR_W,   PAIR_L   = 1.6, 2.4          # two fingers a side, A B B A
MIRROR_W, MIRROR_L = 16.0, 1.0         # four fingers a side, A A B B B B A A
MIRROR_FINGER      = MIRROR_W / 4
PULL_W,   PULL_L   = 4.0, 0.5
SINK_W,   SINK_L   = 3.0, 8.0
CLOCK_L            = 0.13
CLOCK_N,  CLOCK_P  = 0.3, 0.6          # xn1, xp1
NOR_N,    NOR_P    = 0.5, 2.0          # xn2r and xn2h, xp2h and xp2r
GATE_L             = 2.0               # every control gate
INV_N,    INV_P    = 0.3, 0.6
STACK_W            = 0.6               # nand stacks, xntime, xhold, xclamp
WIDE_W             = 1.2               # nor pull-up, set and clear stacks
SET_W,    SET_L    = 0.6, 1.0          # xnset_r
CLEAR_W,  CLEAR_L  = 0.3, 0.5          # xpclr_r
KEEP_W,   KEEP_L   = 0.15, 8.0
KICK_W,   KICK_L   = 0.15, 5.0
RES_W,    RES_L    = 0.5, 745.0
CAP                = 31.6

# Each rppd piece adds 140 Ohm of head resistance (2 rzspec / w in the kit's
# model) to its body of 507.8 Ohm/um at typical. The pieces are shortened to
# carry the 21 extra heads, so the 22 in series give the schematic's
# 378.5 kOhm within 0.01%. The heads do not follow the corners, so the sum
# is 0.04% low at the slow corner and 0.03% high at the fast one.
SEGMENTS           = 22
HEAD_OHM, BODY_OHM = 140.0, 507.8
SEGMENT_L          = round((RES_L - (SEGMENTS - 1) * HEAD_OHM / BODY_OHM) / SEGMENTS, 2)   # 33.60

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------
# Two rows of transistor pairs share the vdd rail: the comparator, starved
# inverter and clock gates below it, the control logic above. Each row pair
# has a channel of Metal2 tracks between its NMOS and PMOS. NMOS contacts
# rise to the tracks in Metal1 and PMOS contacts drop in Metal3, so the two
# can cross the channel at the same x. The comparator is at the left end and
# the clock gates to its right, so drive and mirror share no channel span
# with ringb or clk. The latch transistors gated by starve and ringb (xpclr_r,
# xnset_r) sit beside the clock gates, which keeps both nets a few um long:
# with them in the upper row starve carried 13 fF of wiring and the duty
# cycle rose by 1 to 3 points. Their other nodes (clrp, sets1) and the latch
# nets go up the right edge in Metal4 instead. The keepers fill the lower
# row's right end to even out the two rows' widths. The time-out capacitor
# and resistor sit over the upper vss rail.
GAP        = 0.6                       # between PCell outlines in a row
TRACK      = 0.5                       # Metal2 track pitch
GATE_OUT   = 0.55                      # gate contact from the active edge
VIA_OUT    = 1.2                       # PMOS contact drop from the active edge
RES_PITCH  = 1.4
CROSS      = ['sets1', 'clrp', 'held', 'run', 'wake', 'wakeb']

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('bluro_buffer')

LAYERS = {'GatPoly': 5, 'Metal1': 8, 'NWell': 31, 'Metal2': 10, 'Metal3': 30, 'Metal4': 50, 'Metal5': 67,
          'TopMetal1': 126}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def um(value):
    return f'{round(value, 4):g}u'


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width=0.2):
    box(name, min(x0, x1) - 0.145, y - width / 2, max(x0, x1) + 0.145, y + width / 2)


def vwire(name, x, y0, y1, width=0.2):
    box(name, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Device:
    """A placed PCell with its Metal1 contacts and gates, each once, left to right."""

    def __init__(self, kind, params, x, y):
        cell = layout.create_cell(kind, 'SG13_dev', params)
        move = db.DTrans(snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), move))
        self.pins = sorted({move * shape.dbox for shape in cell.shapes(layer('Metal1')).each()}, key=lambda b: (b.left, b.bottom))
        self.gates = sorted({move * shape.dbox for shape in cell.shapes(layer('GatPoly')).each()}, key=lambda b: b.left)
        self.box = move * cell.dbbox()


METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']


def via(bottom, upper, x, y, columns=1, rows=1):
    """A via stack. Its single-via landings in between are stretched to the minimum metal area."""
    Device('via_stack', {'b_layer': bottom, 't_layer': upper, 'vn_columns': columns, 'vn_rows': rows,
                         'vt1_columns': columns, 'vt1_rows': rows}, x, y)
    if columns == rows == 1 and bottom in METALS:
        for name in METALS[METALS.index(bottom) + 1:METALS.index(upper) if upper in METALS else None]:
            box(name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def gate_contact(gate, x, y):
    """Poly from the gate's end out to y, then across to a contact at x."""
    end = gate.top if y > gate.top else gate.bottom
    box('GatPoly', gate.left, end, gate.right, y)
    box('GatPoly', min(x - 0.15, gate.left), y - 0.15, max(x + 0.15, gate.right), y + 0.15)
    via('GatPoly', 'Metal1', x, y)
    box('Metal1', x - 0.15, y - 0.18, x + 0.15, y + 0.18)


# ----------------------------------------------------------------------------
# Rows, left to right
# ----------------------------------------------------------------------------
# A row entry is name, kind, total W, L, fingers, the nets of the contacts
# and the nets of the gates. None leaves a contact shared inside the PCell
# unwired. A gate given as (net, dx, out) has its contact dx off its centre
# and out from the active edge: the 0.13 um gates put theirs over a contact
# that goes to the rail, clear of the neighbour that rises to the channel.
# A name after the entry starts the device no further left than that one.
N = 'nmos'
P = 'pmos'

# The matched devices end in dummy gate poly over field oxide, one stripe of
# the fingers' size beside each end finger, tied to the row's rail by a poly
# contact. Dummy transistors are not used because, shorted to the rail, they
# stopped ngspice's operating point with the kit's PSP models. Each stripe
# sits 0.03 um beyond the finger pitch to keep 0.07 um from Activ (Gat.d).
FLANKED    = ['pair', 'mirror']
DUMMY_OUT  = 0.03

LOWER_N = [
    ('xkick', N, KICK_W, KICK_L, 1, ['inp', 'vss'], ['kick']),
    ('xtail', N, TAIL_W, TAIL_L, 1, ['vss', 'tail'], ['nbias']),
    ('pair', N, 2 * PAIR_W, PAIR_L, 4, ['drive', 'tail', 'mirror', 'tail', 'drive'], ['inp', 'inn', 'inn', 'inp']),
    ('xsink', N, SINK_W, SINK_L, 1, ['vss', 'starve'], ['nbias']),
    ('xclamp', N, STACK_W, GATE_L, 1, ['starve', 'vss'], ['wakeb']),
    ('xn1', N, CLOCK_N, CLOCK_L, 1, ['vss', 'ringb'], [('starve', -0.25, GATE_OUT)]),
    ('xn2', N, 2 * NOR_N, CLOCK_L, 2, ['vss', 'clk', 'vss'], [('ringb', -0.25, GATE_OUT), ('held', 0.25, GATE_OUT)]),
    ('xnset_r', N, SET_W, SET_L, 1, ['held', 'sets1'], ['ringb']),
    ('xnhld', N, KEEP_W, KEEP_L, 1, ['vss', 'held'], ['run']),
]
LOWER_P = [
    ('mirror', P, 2 * MIRROR_W, MIRROR_L, 8, ['vdd', 'mirror', 'vdd', 'drive', 'vdd', 'drive', 'vdd', 'mirror', 'vdd'],
     ['mirror'] * 8, 'pair'),
    ('xhold', P, STACK_W, GATE_L, 1, ['drive', 'vdd'], ['wake']),
    ('xpull', P, PULL_W, PULL_L, 1, ['vdd', 'starve'], [('drive', -0.1, GATE_OUT)]),
    ('xpclr_r', P, CLEAR_W, CLEAR_L, 1, ['clrp', 'held'], [('starve', 0.95, GATE_OUT)]),
    ('xp1', P, CLOCK_P, CLOCK_L, 1, ['vdd', 'ringb'], [('starve', -0.25, GATE_OUT)], 'xn1'),
    ('xp2', P, 2 * NOR_P, CLOCK_L, 2, ['vdd', None, 'clk'], [('held', -0.25, GATE_OUT), ('ringb', -0.25, 1.05)], 'xn2'),
    ('xphld', P, KEEP_W, KEEP_L, 1, ['vdd', 'held'], ['run'], 'xnhld'),
]
UPPER_N = [
    ('xnsb', N, INV_N, GATE_L, 1, ['stbyb', 'vss'], ['stby']),
    ('xngo_es', N, 2 * STACK_W, GATE_L, 2, ['gob', None, 'vss'], ['en', 'stbyb']),
    ('xngo', N, INV_N, GATE_L, 1, ['vss', 'go'], ['gob']),
    ('xnwk', N, 2 * STACK_W, GATE_L, 2, ['wake', None, 'vss'], ['gob', 'held']),
    ('xnwb', N, INV_N, GATE_L, 1, ['vss', 'wakeb'], ['wake']),
    ('xnon_er', N, 2 * INV_N, GATE_L, 2, ['vss', 'pd', 'vss'], ['en', 'run']),
    ('xnon', N, INV_N, GATE_L, 1, ['on', 'vss'], ['pd']),
    ('xnreq', N, INV_N, GATE_L, 1, ['vss', 'request'], ['go']),
    ('xntime', N, STACK_W, GATE_L, 1, ['timer', 'vss'], ['go']),
    ('xntb', N, INV_N, GATE_L, 1, ['vss', 'timeb'], ['timer']),
    ('xnrun', N, INV_N, GATE_L, 1, ['run', 'vss'], ['held']),
    ('xnset_gy', N, 2 * WIDE_W, GATE_L, 2, ['sets1', None, 'vss'], ['go', 'ready']),
]
UPPER_P = [
    ('xpsb', P, INV_P, GATE_L, 1, ['vdd', 'stbyb'], ['stby']),
    ('xpgo_es', P, 2 * INV_P, GATE_L, 2, ['vdd', 'gob', 'vdd'], ['en', 'stbyb'], 'xngo_es'),
    ('xpgo', P, INV_P, GATE_L, 1, ['vdd', 'go'], ['gob'], 'xngo'),
    ('xpwk', P, 2 * INV_P, GATE_L, 2, ['vdd', 'wake', 'vdd'], ['gob', 'held'], 'xnwk'),
    ('xpwb', P, INV_P, GATE_L, 1, ['vdd', 'wakeb'], ['wake'], 'xnwb'),
    ('xpon_er', P, 2 * WIDE_W, GATE_L, 2, ['vdd', None, 'pd'], ['en', 'run'], 'xnon_er'),
    ('xpon', P, INV_P, GATE_L, 1, ['on', 'vdd'], ['pd'], 'xnon'),
    ('xpreq', P, INV_P, GATE_L, 1, ['vdd', 'request'], ['go'], 'xnreq'),
    ('xptb', P, INV_P, GATE_L, 1, ['vdd', 'timeb'], ['timer'], 'xntb'),
    ('xprun', P, INV_P, GATE_L, 1, ['run', 'vdd'], ['held'], 'xnrun'),
    ('xpclr_gt', P, 2 * WIDE_W, GATE_L, 2, ['vdd', 'clrp', 'held'], ['go', 'timeb'], 'xnset_gy'),
    ('xpclr_y', P, INV_P, GATE_L, 1, ['vdd', 'held'], ['ready']),
]

# Metal2 track of each net, counted from the NMOS side of its channel. Nets
# on one track keep 0.5 um apart.
LOWER_TRACKS = {'kick': 0, 'tail': 0, 'starve': 0, 'clk': 0, 'inn': 1, 'wake': 1, 'inp': 2, 'clrp': 2,
                'mirror': 3, 'held': 3, 'drive': 4, 'wakeb': 4, 'nbias': 5, 'ringb': 5, 'run': 5, 'sets1': 6}
UPPER_TRACKS = {'stby': 0, 'go': 0, 'en': 1, 'timer': 1, 'clrp': 1, 'wake': 2, 'pd': 3,
                'timeb': 3, 'on': 4, 'request': 4, 'sets1': 4, 'ready': 5, 'stbyb': 6,
                'held': 6, 'wakeb': 7, 'gob': 8, 'run': 8}

# ports at the left edge, apart from clk at the right end of its clock gates,
# and the inner nets that benches probe or set
LEFT_PORTS  = {'lower': ['inp', 'inn', 'nbias', 'kick'], 'upper': ['en', 'stby', 'ready', 'on', 'pd', 'wake']}
INNER_NETS  = ['starve', 'drive', 'mirror', 'tail', 'held']

# vertical plan from the lower vss rail up
VSS_LOW   = 0.0
N_LOW     = VSS_LOW + 1.7 + TAIL_W                          # lower NMOS active top
P_LOW     = N_LOW + 1.3 + TRACK * max(LOWER_TRACKS.values()) + 1.9   # lower PMOS active bottom
VDD_Y     = P_LOW + MIRROR_FINGER + 1.5
P_HIGH    = VDD_Y + 1.5 + WIDE_W                           # upper PMOS active top
N_HIGH    = P_HIGH + 1.9 + TRACK * max(UPPER_TRACKS.values()) + 1.3  # upper NMOS active bottom
VSS_HIGH  = N_HIGH + WIDE_W + 1.0
MIM_Y     = VSS_HIGH + 1.6
RES_Y     = MIM_Y + 1.0
CHANNELS  = {True: (N_LOW, 1), False: (N_HIGH, -1)}       # NMOS edge and direction of each channel


def finger(device_w, fingers):
    return max(device_w / fingers, 0.3)


class Row:
    """Placed devices of one row, facing their channel (toward +1 up, -1 down)."""

    def __init__(self, entries, kind, edge, toward, rail_y, tracks, placed):
        self.kind, self.edge, self.toward, self.rail_y, self.tracks = kind, edge, toward, rail_y, tracks
        self.rail = 'vss' if kind == N else 'vdd'
        x = 0.0
        for name, kind, width, length, fingers, contacts, gates, *after in entries:
            cell = layout.create_cell(kind, 'SG13_dev', {'w': um(width), 'l': um(length), 'ng': str(fingers)})
            outline = cell.dbbox()
            lefts = sorted({shape.dbox.left for shape in cell.shapes(layer('GatPoly')).each()})
            step = lefts[1] - lefts[0] + DUMMY_OUT if name in FLANKED else 0.0
            margin = max(outline.left - lefts[0] + step, 0.0)
            start = max(x, placed[after[0]].box.left if after else x) + margin
            y = edge - finger(width, fingers) if toward > 0 else edge
            device = Device(kind, {'w': um(width), 'l': um(length), 'ng': str(fingers)}, start - outline.left, y)
            placed[name] = device
            assert len(device.pins) == len(contacts) and len(device.gates) == len(gates), name

            # dummy stripes
            if step:
                for stripe in (device.gates[0].moved(db.DVector(-step, 0)), device.gates[-1].moved(db.DVector(step, 0))):
                    box('GatPoly', stripe.left, stripe.bottom, stripe.right, stripe.top)
                    self.gate(device, stripe, self.rail, 0.0, GATE_OUT)
                    device.box += stripe

            x = device.box.right + GAP
            for pin, net in zip(device.pins, contacts):
                self.contact(pin, net)
            for gate, net in zip(device.gates, gates):
                self.gate(device, gate, *(net if isinstance(net, tuple) else (net, 0.0, GATE_OUT)))

    def track_y(self, net):
        base, toward = CHANNELS[self.tracks is LOWER_TRACKS]
        return base + toward * (1.3 + TRACK * self.tracks[net])

    def contact(self, pin, net):
        near, far = (pin.top, pin.bottom) if self.toward > 0 else (pin.bottom, pin.top)
        x = pin.center().x
        if net == self.rail:
            box('Metal1', pin.left, far, pin.right, self.rail_y)
        elif net is not None:
            self.drop(x, near, net, VIA_OUT)

    def gate(self, device, gate, net, dx, out):
        x = gate.center().x + dx
        if net == self.rail:
            far = device.pins[0].bottom if self.toward > 0 else device.pins[0].top
            y = far - self.toward * out
            gate_contact(gate, x, y)
            box('Metal1', x - 0.15, y, x + 0.15, self.rail_y)
        else:
            y = self.edge + self.toward * out
            gate_contact(gate, x, y)
            self.drop(x, y, net, out)

    def drop(self, x, y, net, out):
        """Metal1 from an NMOS point to its track, or Metal3 from a PMOS one."""
        y_track = self.track_y(net)
        if self.kind == N:
            vwire('Metal1', x, y, y_track, 0.16)
            via('Metal1', 'Metal2', x, y_track)
        else:
            y_via = self.edge + self.toward * out
            vwire('Metal1', x, y, y_via, 0.16)
            via('Metal1', 'Metal3', x, y_via)
            vwire('Metal3', x, y_via, y_track)
            via('Metal2', 'Metal3', x, y_track)
        taps[self.tracks is LOWER_TRACKS][net].append(x)


taps = {lower: {net: [] for net in tracks} for lower, tracks in ((True, LOWER_TRACKS), (False, UPPER_TRACKS))}

placed = {}
rows = [Row(LOWER_N, N, N_LOW, 1, VSS_LOW, LOWER_TRACKS, placed),
        Row(LOWER_P, P, P_LOW, -1, VDD_Y, LOWER_TRACKS, placed),
        Row(UPPER_N, N, N_HIGH, -1, VSS_HIGH, UPPER_TRACKS, placed),
        Row(UPPER_P, P, P_HIGH, 1, VDD_Y, UPPER_TRACKS, placed)]
LEFT = min(device.box.left for device in placed.values()) - 1.0
EDGE = max(device.box.right for device in placed.values()) + 1.0
CROSS_X = {net: EDGE + 0.6 * index for index, net in enumerate(CROSS)}
RIGHT = CROSS_X[CROSS[-1]] + 1.0

# ----------------------------------------------------------------------------
# Time-out capacitor and resistor over the upper vss rail
# ----------------------------------------------------------------------------
# The capacitor's bottom plate drops onto the rail beside its corner; the
# top plate and the resistor's timer end meet on a Metal4 drop right of it.
MIM_X = LEFT + 1.1
Device('cmim', {'w': um(CAP), 'l': um(CAP)}, MIM_X, MIM_Y)
for x in (MIM_X + 2.0, MIM_X + 10.0, MIM_X + 20.0):
    via('Metal1', 'Metal5', x, VSS_HIGH, 2, 2)
    box('Metal5', x - 0.35, VSS_HIGH, x + 0.35, MIM_Y)

TIMER_X = MIM_X + CAP + 1.65           # Metal5 pad of the top-plate via clear of the bottom plate
RES_X   = TIMER_X + 1.6
segments = [Device('rppd', {'w': um(RES_W), 'l': um(SEGMENT_L)}, RES_X + RES_PITCH * index, RES_Y)
            for index in range(SEGMENTS)]


def head(segment, end):
    low, high = sorted(segment.pins, key=lambda b: b.bottom)
    return low if end == 'bottom' else high


for index in range(SEGMENTS - 1):
    a, b = head(segments[index], 'top' if index % 2 == 0 else 'bottom'), head(segments[index + 1], 'top' if index % 2 == 0 else 'bottom')
    box('Metal1', a.left, a.bottom, b.right, b.top)

# timer end and top plate down to the timer track
end = head(segments[0], 'bottom')
box('Metal1', TIMER_X - 0.15, end.bottom, end.right, end.top)
via('Metal1', 'Metal4', TIMER_X, end.center().y)
via('Metal4', 'TopMetal1', TIMER_X, MIM_Y + 3.0, 2, 2)
box('TopMetal1', MIM_X + CAP - 2.0, MIM_Y + 1.95, TIMER_X + 1.05, MIM_Y + 4.05)
vwire('Metal4', TIMER_X, rows[2].track_y('timer'), MIM_Y + 3.0)
via('Metal2', 'Metal4', TIMER_X, rows[2].track_y('timer'))
taps[False]['timer'].append(TIMER_X)

# request end under the resistor row, across and down to its track
end = head(segments[-1], 'bottom')
REQUEST_X = max(taps[False]['request'])
y = end.bottom - 0.6
vwire('Metal1', end.center().x, end.top, y, 0.3)
via('Metal1', 'Metal4', end.center().x, y)
hwire('Metal4', REQUEST_X, end.center().x, y)
vwire('Metal4', REQUEST_X, rows[2].track_y('request'), y)
via('Metal2', 'Metal4', REQUEST_X, rows[2].track_y('request'))

# ----------------------------------------------------------------------------
# Tracks, cross-overs and ports
# ----------------------------------------------------------------------------
for lower, name in ((True, 'lower'), (False, 'upper')):
    for net, xs in taps[lower].items():
        y = rows[0 if lower else 2].track_y(net)
        if net in LEFT_PORTS[name]:
            xs.append(LEFT)
            label('Metal2', net, LEFT + 0.1, y)
        if net in CROSS:
            xs.append(CROSS_X[net])
            via('Metal2', 'Metal4', CROSS_X[net], y)
        if net == 'clk':
            xs.append(RIGHT)
            label('Metal2', net, RIGHT - 0.1, y)
        if lower and net in INNER_NETS:
            label('Metal2', net, min(xs), y)
        hwire('Metal2', min(xs), max(xs), y)

for net, x in CROSS_X.items():
    vwire('Metal4', x, rows[0].track_y(net), rows[2].track_y(net))

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------
for y in (VSS_LOW, VDD_Y, VSS_HIGH):
    hwire('Metal1', LEFT, RIGHT, y, 1.0)
label('Metal1', 'vss', LEFT + 0.1, VSS_LOW)
label('Metal1', 'vdd', LEFT + 0.1, VDD_Y)

x = LEFT + 1.0
while x < RIGHT - 1.5:
    Device('ptap1', {'w': '0.78u', 'l': '0.78u'}, x, VSS_LOW - 0.39)
    Device('ptap1', {'w': '0.78u', 'l': '0.78u'}, x, VSS_HIGH - 0.39)
    Device('ntap1', {'w': '1u', 'l': '1u'}, x, VDD_Y - 0.5)
    x += 6.0
box('NWell', LEFT, P_LOW - 0.31, RIGHT, P_HIGH + 0.31)

# both vss rails joined up the left edge
vwire('Metal4', LEFT + 0.5, VSS_LOW, VSS_HIGH)
via('Metal1', 'Metal4', LEFT + 0.5, VSS_LOW)
via('Metal1', 'Metal4', LEFT + 0.5, VSS_HIGH)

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
    bbox = top.dbbox()
    view.save_image(sys.argv[sys.argv.index('--png') + 1], 900, round(900 * bbox.height() / bbox.width()))
