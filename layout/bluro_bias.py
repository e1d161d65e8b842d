# ============================================================================
# bluro_bias.py  drawn BLURO bias from IHP PCells
# ============================================================================

import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [os.path.join(kit, 'python'), os.path.join(kit, 'python/pycell4klayout-api/source/python')]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ----------------------------------------------------------------------------
# Device sizes, um (cir/bluro_bias.spice)
# ----------------------------------------------------------------------------
# Each rppd is split into straight segments, and every segment adds its own
# end resistance in the kit's model (35 Ohm at 2 um wide, 140 Ohm at 0.5 um).
# The segments are shortened to make up for it. At typical, xrb's 10 segments
# simulate 56,246 Ohm against the schematic's 56,248 Ohm and xr_delay's 18
# give 421,618 Ohm against 421,625 Ohm, and at the slow and fast resistor
# corners both stay within 0.06%. The drawn lengths are 0.6% short, inside
# the LVS tolerance.
FINGER_W,  FINGER_L  = 10.0, 2.0      # beta multiplier and PMOS mirror fingers
KCAS_W,    KCAS_L    = 20.0, 1.0
RB_W,      RB_L      = 2.0, 43.255
RB_SEGMENTS          = 10
DELAY_W,   DELAY_L   = 0.5, 45.85
DELAY_SEGMENTS       = 18
RUN_CAP              = 7.0
RUNB_CAP             = 5.0
DELAY_CAP            = 25.8

# The row in four groups from left to right: name, PCell, w, l, fingers,
# gate, then the nets of the contacts, which alternate outer and inner. Taps
# carry their net.
PMOS_LOGIC = [
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
    ('xmp_ready_s', 'pmos',  1.2,  2.0,  1, 'seed',   'ready',  'rtop'),
    ('xmp_ready_d', 'pmos',  1.2,  2.0,  1, 'dlyb',   'rtop',   'vdd'),
    ('xmp_kick',    'pmos',  0.6,  2.0,  1, 'pulseb', 'kick',   'vdd'),
    ('xmp_pulse_d', 'pmos',  0.6,  2.0,  1, 'dlyb',   'pulseb', 'vdd'),
    ('xmp_pulse_w', 'pmos',  0.6,  2.0,  1, 'wake',   'pulseb', 'vdd'),
    ('xmp_dlyb',    'pmos',  0.6,  2.0,  1, 'delay',  'dlyb',   'vdd'),
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
    ('xmp_wake2_s', 'pmos',  1.2,  2.0,  1, 'seed',   'wake2',  'wtop'),
    ('xmp_wake2_w', 'pmos',  1.2,  2.0,  1, 'wakeb',  'wtop',   'vdd'),
    ('xmp_wakeb',   'pmos',  0.6,  2.0,  1, 'wake',   'wakeb',  'vdd'),
    ('xmp_seed',    'pmos',  0.6,  0.13, 1, 'seedb',  'seed',   'vdd'),
    ('xmp_nand_rb', 'pmos',  0.3,  0.13, 1, 'runb',   'seedb',  'vdd'),
    ('xmp_nand_en', 'pmos',  0.3,  0.13, 1, 'on',     'seedb',  'vdd'),
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
    ('xmp_inv',     'pmos',  0.3,  0.13, 1, 'run',    'runb',   'vdd'),
    ('xmp_keep',    'pmos',  0.3,  0.13, 1, 'runb',   'run',    'vdd'),
    ('xmp_sense',   'pmos',  0.5,  3.0,  1, 'pbias',  'run',    'vdd'),
    ('xmp_enb',     'pmos',  0.3,  0.13, 1, 'on',     'enb',    'vdd'),
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
]
NMOS_LOGIC = [
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
    ('xmn_inv',     'nmos',  0.15, 0.13, 1, 'run',    'runb',   'vss'),
    ('xmn_clear',   'nmos',  0.5,  0.13, 1, 'enb',    'run',    'vss'),
    ('xmn_enb',     'nmos',  0.15, 0.13, 1, 'on',     'enb',    'vss'),
    ('xmn_offg',    'nmos',  0.5,  0.13, 1, 'enb',    'ngate',  'vss'),
    ('xmn_offv',    'nmos',  0.5,  0.13, 1, 'enb',    'vc',     'vss'),
    ('xmn_offc',    'nmos',  0.5,  0.13, 1, 'enb',    'ncas',   'vss'),
    ('xmn_off',     'nmos',  0.5,  0.13, 1, 'wakeb',  'nbias',  'vss'),
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
    ('xmn_nand_en', 'nmos',  0.3,  0.13, 1, 'on',     'seedb',  'stack'),
    ('xmn_nand_rb', 'nmos',  0.3,  0.13, 1, 'runb',   'stack',  'vss'),
    ('xmn_seed',    'nmos',  0.3,  0.13, 1, 'seedb',  'seed',   'vss'),
    ('xmn_wakeb',   'nmos',  0.3,  2.0,  1, 'wake',   'wakeb',  'vss'),
    ('xmn_wake2_w', 'nmos',  0.3,  2.0,  1, 'wakeb',  'wake2',  'vss'),
    ('xmn_wake2_s', 'nmos',  0.3,  2.0,  1, 'seed',   'wake2',  'vss'),
    ('xmn_reset',   'nmos',  0.6,  2.0,  1, 'wakeb',  'delay',  'vss'),
    ('xmn_reset_s', 'nmos',  0.6,  2.0,  1, 'seed',   'delay',  'vss'),
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
    ('xmn_dlyb',    'nmos',  0.3,  2.0,  1, 'delay',  'dlyb',   'vss'),
    ('xmn_pulse_w', 'nmos',  0.6,  2.0,  1, 'wake',   'pulseb', 'pstack'),
    ('xmn_pulse_d', 'nmos',  0.6,  2.0,  1, 'dlyb',   'pstack', 'vss'),
    ('xmn_kick',    'nmos',  0.3,  2.0,  1, 'pulseb', 'kick',   'vss'),
    ('xmn_ready_d', 'nmos',  0.3,  2.0,  1, 'dlyb',   'ready',  'vss'),
    ('xmn_ready_s', 'nmos',  0.3,  2.0,  1, 'seed',   'ready',  'vss'),
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
]

# Taps stand inside the pair row, between the second and third K pieces of
# each side, to keep every finger within the 20 um of LU.b. The dummies at
# the ends of the pair and mirror rows are gate poly over field oxide, left
# floating, because shorted dummy transistors stopped ngspice's operating
# point with the kit's PSP models.
K_PIECE = ('xmn_k', 'nmos', 2 * FINGER_W, FINGER_L, 2, 'ngate', 'source', 'dk')
K_SIDE  = [K_PIECE, K_PIECE, ('tap', 'ptap1', 0.78, 0.78, 0, None, 'vss', None), K_PIECE, K_PIECE]
NMOS_ANALOG = [
    ('xmn_nfoot',   'nmos',  2.0,  8.0,  1, 'nfoot',  'nfoot',  'vss'),
    ('xmn_ncas',    'nmos',  1.25, 1.0,  1, 'ncas',   'ncas',   'nfoot'),
    ('xmn_vs',      'nmos',  2.0,  4.0,  1, 'vs',     'vs',     'vss'),
    ('xmn_vc',      'nmos',  5.0,  1.0,  1, 'vc',     'vc',     'vs'),
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
    ('xmn_bias',    'nmos',  8.0,  8.0,  1, 'nbias',  'nbias',  'vss'),
    ('xmn_cut',     'nmos',  4.0,  0.13, 1, 'on',     'foot',   'vss'),
    ('xmn_kcas',    'nmos',  KCAS_W, KCAS_L, 2, 'vc', 'dk',     'pbias'),
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
    ('dummy',       'nmos',  FINGER_W, FINGER_L, 1, None,     None,     None),
    *K_SIDE,
    ('xmn_unit',    'nmos',  2 * FINGER_W, FINGER_L, 2, 'ngate', 'vss', 'ngate'),
    *K_SIDE,
    ('dummy',       'nmos',  FINGER_W, FINGER_L, 1, None,     None,     None),
    ('tap',         'ptap1', 0.78, 0.78, 0, None,     'vss',    None),
]

# xmp_bias is split into its two fingers, one each side of the diode and the
# unit. xmp_sense sits with the latch, because its 0.5 um by 3 um finger
# matches nothing in the 10 um mirror row and its run node must stay short.
PMOS_ANALOG = [
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
    ('xmp_inject',  'pmos',  0.15, 4.0,  1, 'seedb',  'ngate',  'vdd'),
    ('xmp_injectc', 'pmos',  0.15, 4.0,  1, 'seedb',  'vc',     'vdd'),
    ('xmp_off',     'pmos',  0.5,  0.13, 1, 'on',     'pbias',  'vdd'),
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
    ('dummy',       'pmos',  FINGER_W, FINGER_L, 1, None,     None,     None),
    ('xmp_vc',      'pmos',  2.5,  FINGER_L, 1, 'pbias', 'vc',     'vdd'),
    ('xmp_bias',    'pmos',  FINGER_W, FINGER_L, 1, 'pbias', 'copy',   'vdd'),
    ('xmp_unit',    'pmos',  FINGER_W, FINGER_L, 1, 'pbias', 'ngate',  'vdd'),
    ('xmp_diode',   'pmos',  FINGER_W, FINGER_L, 1, 'pbias', 'pbias',  'vdd'),
    ('xmp_bias',    'pmos',  FINGER_W, FINGER_L, 1, 'pbias', 'copy',   'vdd'),
    ('xmp_ncas',    'pmos',  2.5,  FINGER_L, 1, 'pbias', 'ncas',   'vdd'),
    ('dummy',       'pmos',  FINGER_W, FINGER_L, 1, None,     None,     None),
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
    ('xmp_copy',    'pmos',  2.0,  0.13, 1, 'wakeb',  'nbias',  'copy'),
    ('tap',         'ntap1', 1.0,  1.0,  0, None,     'vdd',    None),
]

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------
# One row of devices, each PMOS group in a well of its own, with every gate
# contacted below the row and every source and drain above it. Each net has
# its own Metal2 track in the channel below (gates) and in the channel above
# (sources and drains). Metal1 runs straight from a pin to its track. Metal3
# joins a net's two tracks at its leftmost gate, and drops from the passives,
# which stand in a band over the upper channel: the capacitors and the delay
# resistor over the logic, xrb over the pair. The vdd gate track comes last
# and stays empty unless a gate is tied to vdd.
LOWER = ['run', 'on', 'wake', 'enb', 'wakeb', 'seed', 'seedb', 'runb', 'delay', 'dlyb', 'pulseb',
         'nbias', 'nfoot', 'ncas', 'vs', 'vc', 'ngate', 'pbias', 'vdd']
UPPER = ['run', 'copy', 'ready', 'kick', 'rtop', 'pstack', 'pulseb', 'dlyb', 'wtop', 'seed', 'seedb', 'stack', 'enb', 'wakeb',
         'nbias', 'nfoot', 'ncas', 'vs', 'vc', 'dk', 'ngate', 'pbias', 'source', 'foot',
         'wake2', 'delay', 'runb', 'vdd', 'vss']
ROW_GAP     = 0.6                      # between device outlines
WELL_GAP    = 1.0                      # well edge to NMOS outline
WELL_IN     = 1.0                      # PMOS outline to well edge
NTAP_Y      = 1.0                      # ntap1 raised into the nBuLay that the deck derives from the well (NBL.a)
TRACK_PITCH = 0.6
GATE_Y      = -0.6                     # gate contacts
LOWER_Y     = {net: -1.5 - TRACK_PITCH * index for index, net in enumerate(LOWER)}
UPPER_Y     = {net: FINGER_W + 1.0 + TRACK_PITCH * index for index, net in enumerate(UPPER)}
RES_Y       = UPPER_Y[UPPER[-1]] + 3.0     # bottom of every resistor body
CAP_Y       = RES_Y + 1.0                  # bottom of every MIM
PLATE_Y     = CAP_Y - 2.0                  # plate vias below each capacitor
RB_PITCH    = 3.4
DELAY_PITCH = 1.6
BAND_GAP    = 3.0                      # between groups in the passive band

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('bluro_bias')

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


def hwire(name, x0, x1, y, width=0.3):
    box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(name, x, y0, y1, width=0.3):
    box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Device:
    """A placed PCell with its Metal1 contacts and gates in bias coordinates, each once, left to right."""

    def __init__(self, kind, params, x, y, left=False):
        cell = layout.create_cell(kind, 'SG13_dev', params)
        move = db.DTrans(snap(x - (cell.dbbox().left if left else 0)), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), move))
        self.pins = sorted({move * shape.dbox for shape in cell.shapes(layer('Metal1')).each()}, key=lambda b: (b.left, b.bottom))
        self.gates = sorted({move * shape.dbox for shape in cell.shapes(layer('GatPoly')).each()}, key=lambda b: b.left)
        self.box = move * cell.dbbox()


def dummy_poly(kind, width, length, x):
    """Gate poly of a one-finger device at x without its diffusion, so no device is extracted."""
    # Drawn in a layout of its own, because a PCell variant is shared with
    # every real device of the same size.
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    cell = scratch.create_cell(kind, 'SG13_dev', {'w': um(width), 'l': um(length), 'ng': '1'})
    move = db.DTrans(snap(x - cell.dbbox().left), 0.0)
    for shape in cell.shapes(scratch.layer(LAYERS['GatPoly'], 0)).each():
        top.shapes(layer('GatPoly')).insert(move * shape.dbox)
    return (move * cell.dbbox()).right


def via(bottom, upper, x, y, columns=1, rows=1):
    Device('via_stack', {'b_layer': bottom, 't_layer': upper, 'vn_columns': columns, 'vn_rows': rows,
                         'vt1_columns': columns, 'vt1_rows': rows}, x, y)


def gate_contact(gate, y):
    """Poly from the gate to a contact at y, outside the active area."""
    x = gate.center().x
    box('GatPoly', gate.left, gate.bottom if y < gate.bottom else gate.top, gate.right, y)
    via('GatPoly', 'Metal1', x, y)
    box('Metal1', x - 0.15, y - 0.18, x + 0.15, y + 0.18)
    return x


# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------
lower = {net: [] for net in LOWER}       # x of each connection on a track
upper = {net: [] for net in UPPER}
risers = []                              # Metal3 verticals: x, y0, y1, net


def place(rows, x):
    for name, kind, width, length, fingers, gate, outer, inner in rows:
        if name == 'dummy':
            x = dummy_poly(kind, width, length, x) + ROW_GAP
            continue
        if fingers == 0:
            device = Device(kind, {'w': um(width), 'l': um(length)}, x, NTAP_Y if kind == 'ntap1' else 0.0, left=True)
            nets = [outer]
        else:
            device = Device(kind, {'w': um(width), 'l': um(length), 'ng': str(fingers)}, x, 0.0, left=True)
            nets = [outer if index % 2 == 0 else inner for index in range(fingers + 1)]
        x = device.box.right + ROW_GAP

        # sources and drains up
        for pin, net in zip(device.pins, nets):
            box('Metal1', pin.left, pin.top, pin.right, UPPER_Y[net])
            via('Metal1', 'Metal2', pin.center().x, UPPER_Y[net])
            upper[net].append(pin.center().x)

        # gates down
        for finger in device.gates if gate else []:
            x_gate = gate_contact(finger, GATE_Y)
            vwire('Metal1', x_gate, GATE_Y, LOWER_Y[gate])
            if gate in upper and not lower[gate]:
                via('Metal1', 'Metal3', x_gate, LOWER_Y[gate])
                via('Metal2', 'Metal3', x_gate, UPPER_Y[gate])
                vwire('Metal3', x_gate, LOWER_Y[gate], UPPER_Y[gate])
                risers.append((x_gate, LOWER_Y[gate], UPPER_Y[gate], gate))
                upper[gate].append(x_gate)
            else:
                via('Metal1', 'Metal2', x_gate, LOWER_Y[gate])
            lower[gate].append(x_gate)
    return x - ROW_GAP


def well(rows, x):
    right = place(rows, x + WELL_IN) + WELL_IN
    box('NWell', x, -0.31, right, FINGER_W + 0.31)
    return right


x = well(PMOS_LOGIC, 0.0)
x = place(NMOS_LOGIC + NMOS_ANALOG, x + WELL_GAP)
x = well(PMOS_ANALOG, x + WELL_GAP)

# ----------------------------------------------------------------------------
# Passive band: delay capacitor, run capacitors, delay resistor, xrb
# ----------------------------------------------------------------------------
def clear(x, drops):
    """x, or the first place right of it where no drop (offset, top, net) comes near a riser of another net."""
    def near(x_drop, top, net):
        return any(other != net and abs(x_drop - x_riser) < 0.8 and low < top + 0.6 and UPPER_Y[net] < high + 0.6
                   for x_riser, low, high, other in risers)
    while any(near(x + offset, top, net) for offset, top, net in drops):
        x += 0.1
    return snap(x)


def drop(x, y, net):
    """Metal3 from a via at (x, y) down to the net's upper track."""
    vwire('Metal3', x, y, UPPER_Y[net])
    via('Metal2', 'Metal3', x, UPPER_Y[net])
    risers.append((x, UPPER_Y[net], y, net))
    upper[net].append(x)


def capacitor(x, size, top_net, bottom_net):
    x = clear(x, [(1.0, PLATE_Y, bottom_net), (size - 1.4, PLATE_Y, top_net)])
    Device('cmim', {'w': um(size), 'l': um(size)}, x, CAP_Y)

    # bottom plate out below its lower left corner
    box('Metal5', x + 0.7, PLATE_Y, x + 1.3, CAP_Y)
    via('Metal3', 'Metal5', x + 1.0, PLATE_Y, 2, 2)
    drop(x + 1.0, PLATE_Y, bottom_net)

    # top plate out below its lower right corner
    x_top = x + size - 1.4
    box('TopMetal1', x_top - 1.05, PLATE_Y - 1.05, x_top + 1.05, CAP_Y + 1.5)
    via('Metal3', 'TopMetal1', x_top, PLATE_Y, 2, 2)
    drop(x_top, PLATE_Y, top_net)
    return x + size + 0.6 + BAND_GAP


def head(segment, end):
    low, high = sorted(segment.pins, key=lambda b: b.bottom)
    return low if end == 'bottom' else high


def resistor(x, width, length, count, pitch, first, last):
    """Segments in series from first to last, both ends at the bottom."""
    x = clear(x, [(width / 2, RES_Y - 1.2, first), (pitch * (count - 1) + width / 2, RES_Y - 1.2, last)])
    segments = [Device('rppd', {'w': um(width), 'l': um(length)}, x + pitch * index, RES_Y) for index in range(count)]
    for index in range(count - 1):
        end = 'top' if index % 2 == 0 else 'bottom'
        a, b = head(segments[index], end), head(segments[index + 1], end)
        box('Metal1', a.left, a.bottom, b.right, b.top)
    for segment, net in ((segments[0], first), (segments[-1], last)):
        terminal(segment, net)


def terminal(segment, net):
    contact = head(segment, 'bottom')
    x = contact.center().x
    box('Metal1', contact.left, RES_Y - 1.2, contact.right, contact.top)
    via('Metal1', 'Metal3', x, RES_Y - 1.2)
    box('Metal2', x - 0.3, RES_Y - 1.5, x + 0.3, RES_Y - 0.9)      # the stack's own pad is under M2.d
    drop(x, RES_Y - 1.2, net)


x = capacitor(0.6, DELAY_CAP, 'delay', 'vss')
x = capacitor(x, RUN_CAP, 'run', 'vss')
x = capacitor(x, RUNB_CAP, 'vdd', 'runb')

resistor(x, DELAY_W, DELAY_L, DELAY_SEGMENTS, DELAY_PITCH, 'wake2', 'delay')

# xrb between two dummies over the pair, each dummy shorted along its outer side and tied to vss
x = (min(upper['source']) + max(upper['source'])) / 2 - (RB_PITCH * (RB_SEGMENTS + 1) + RB_W) / 2
x = clear(x, [(RB_PITCH * index + RB_W / 2, RES_Y - 1.2, net)
              for index, net in ((0, 'vss'), (1, 'source'), (RB_SEGMENTS, 'foot'), (RB_SEGMENTS + 1, 'vss'))])
dummies = [Device('rppd', {'w': um(RB_W), 'l': um(RB_L)}, x + offset, RES_Y)
           for offset in (0.0, RB_PITCH * (RB_SEGMENTS + 1))]
resistor(x + RB_PITCH, RB_W, RB_L, RB_SEGMENTS, RB_PITCH, 'source', 'foot')
for dummy, side in zip(dummies, (-1, 1)):
    low, high = head(dummy, 'bottom'), head(dummy, 'top')
    x_side = low.left - 0.6 if side < 0 else low.right + 0.6
    box('Metal1', x_side, low.bottom, low.right if side < 0 else low.left, low.top)
    box('Metal1', x_side, high.bottom, high.right if side < 0 else high.left, high.top)
    box('Metal1', x_side - 0.3, low.bottom, x_side + 0.3, high.top)
    terminal(dummy, 'vss')

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------
# empty tracks left out, a track with one connection drawn 0.5 long for M2.d
for tracks, heights in ((lower, LOWER_Y), (upper, UPPER_Y)):
    for net, points in tracks.items():
        if not points:
            continue
        hwire('Metal2', min(points), max(max(points), min(points) + 0.5), heights[net])

for net in ('on', 'wake'):
    label('Metal2', net, min(lower[net]), LOWER_Y[net])
# ports, then the inner nets that benches probe or set
for net in ('vdd', 'vss', 'nbias', 'ncas', 'seed', 'kick', 'ready', 'pbias', 'run'):
    label('Metal2', net, min(upper[net]), UPPER_Y[net])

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
    view.save_image(sys.argv[sys.argv.index('--png') + 1], 900, 320)
