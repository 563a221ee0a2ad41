import os

import pya

# DEVICE SIZES
# Widths and lengths in um, as written in the core, bank and varactor netlists.
SWITCH = dict(w=120, l=0.2, ng=30)        # xsip xsin xsqp xsqn
COUPLING = dict(w=120, l=0.2, ng=30)      # xcip xcin xcqp xcqn
GATE_RESISTOR = dict(w=3, l=2.1)          # xrgqp xrgqn xrgin xrgip
PRECHARGE_RESISTOR = dict(w=0.5, l=20)    # xrpi xrpq
PRECHARGE_SWITCH = dict(w=1, l=0.13, ng=1)
INVERTER_N = dict(w=1, l=0.13, ng=1)
INVERTER_P = dict(w=2, l=0.13, ng=1)
FIXED_CAP = dict(w=9.4, l=9.8)            # xfixip xfixin xfixqp xfixqn
UNIT_CAP = dict(w=9.9, l=10.6)            # bank unit xcp xcn
UNIT_MAIN = dict(w=40, l=0.13, ng=5)
UNIT_SHUNT = dict(w=2, l=0.13, ng=1)
UNIT_RESISTOR = dict(w=0.5, l=128)
VARACTOR = dict(w=81.2, l=0.5, ng=28)

# ARRANGEMENT
RESISTOR_LEGS = 5                         # series legs of one bank resistor
PAIR_ORDER = 'ABCEECBA'                   # A, B switching; C, E coupling
VARACTOR_ORDER = 'ABBAABBA'
BANK_ORDER = ['dummy', 2, 1, 2, 0, 2, 1, 2, 'fixed', 'dummy']

GRID = 0.005
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
    'TopMetal1': (126, 0), 'TopVia2': (133, 0), 'TopMetal2': (134, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
CUTS = {  # cut above each metal: layer, size, space in arrays, enclosure
    'Metal1': ('Via1', 0.19, 0.29, 0.06),
    'Metal2': ('Via2', 0.19, 0.29, 0.06),
    'Metal3': ('Via3', 0.19, 0.29, 0.06),
    'Metal4': ('Via4', 0.19, 0.29, 0.06),
    'Metal5': ('TopVia1', 0.42, 0.42, 0.42),
    'TopMetal1': ('TopVia2', 0.9, 1.06, 0.5),
}
PAD = {'Metal1': 0.42, 'Metal2': 0.42, 'Metal3': 0.42, 'Metal4': 0.42, 'Metal5': 0.62,
       'TopMetal1': 1.64, 'TopMetal2': 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
cell = None


# DRAWING PRIMITIVES

def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def pin(layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    box(layer, x1, y1, x2, y2)
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


def place(pcell, x, y, rotation=0, mirror=False, **params):
    device = layout.create_cell(pcell, 'SG13_dev', {key: str(value) for key, value in params.items()})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))))


def cuts(layer, size, space, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            cx = x0 + i * snap(size + space)
            cy = y0 + j * snap(size + space)
            cell.shapes(index[layer]).insert(pya.DBox(cx, cy, cx + size, cy + size))


def stack(x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over one rectangle, with cut arrays between."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        layer, size, space, enclosure = CUTS[METALS[level]]
        cuts(layer, size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)
    for level in range(METALS.index(lower), METALS.index(upper) + 1):
        box(METALS[level], x1, y1, x2, y2)


def via(x, y, lower, upper):
    """Single cuts from lower to upper at one point, each level on its smallest pad."""
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    for level in range(first, last):
        layer, size = CUTS[METALS[level]][:2]
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(first, last + 1):
        reach = PAD[METALS[level]] / 2
        if METALS[level] == 'TopMetal1' and last > level:
            reach = 0.95
        box(METALS[level], x - reach, y - reach, x + reach, y + reach)


def riser(x, y1, y2, lower, upper, layer='Metal3', width=0.32):
    """A vertical wire on layer from a pad reached from lower to a pad that reaches upper."""
    if lower != layer:
        via(x, y1, lower, layer)
    box(layer, x - width / 2, y1, x + width / 2, y2)
    if upper != layer:
        via(x, y2, layer, upper)


def mos(kind, x, y, w, l, ng, flip=False, side=0):
    """One PCell with its gates strapped on Metal1 beyond the channel end and its diffusions
    combed on Metal2: even strips (sources) to a bus below, odd strips (drains) above.
    With flip the device is mirrored top to bottom, so the gate strap and drain bus face down."""
    sign = -1 if flip else 1

    def rect(layer, x1, v1, x2, v2):
        box(layer, x1, y + sign * v1, x2, y + sign * v2)

    def region(x1, v1, x2, v2):
        y1, y2 = sorted((y + sign * v1, y + sign * v2))
        return (x1, y1, x2, y2)

    place(kind, x, y, mirror=flip, w=f'{w:g}u', l=f'{l:g}u', ng=ng)
    finger = w / ng
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
    right = x + ng * pitch + 0.30

    # gate strap
    rect('GatPoly', gates[0] - l / 2 - 0.1, finger + 0.18, gates[-1] + l / 2 + 0.1, finger + 0.5)
    for gx in gates:
        rect('GatPoly', gx - l / 2, finger, gx + l / 2, finger + 0.5)
        rect('Cont', gx - 0.08, finger + 0.26, gx + 0.08, finger + 0.42)
    pads = [region(x - 0.85, finger - 0.4, x - 0.26, finger + 0.47),
            region(right + 0.26, finger - 0.4, right + 0.85, finger + 0.47)]
    strap = [(x - 0.85, gates[-1] + l / 2 + 0.1), (gates[0] - l / 2 - 0.1, right + 0.85)][side]
    rect('Metal1', strap[0], finger + 0.21, strap[1], finger + 0.47)
    stack(*pads[side], 'Metal1', 'Metal2')

    # diffusion combs
    # Drains are tapped on the upper half of the finger and sources on the lower half, so the
    # two Metal2 combs never run side by side over the channel.
    middle = finger / 2
    for i, sx in enumerate(strips):
        v1, v2 = (middle + 0.05, finger) if i % 2 else (0, middle - 0.05)
        rect('Metal1', sx - 0.105, v1, sx + 0.105, v2)
        y1, y2 = sorted((y + sign * (v1 + 0.06), y + sign * (v2 - 0.06)))
        cuts('Via1', 0.19, 0.22, sx - 0.1, y1, sx + 0.1, y2)
        if i % 2:
            rect('Metal2', sx - 0.105, v1, sx + 0.105, finger + 0.7)
        else:
            rect('Metal2', sx - 0.105, -0.3, sx + 0.105, v2)

    def bus(first, last, v1, v2):
        x1, x2 = first - 0.13, last + 0.13
        if x2 - x1 < 0.6:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.3, middle + 0.3
        rect('Metal2', x1, v1, x2, v2)
        return region(x1, v1, x2, v2)

    drains = strips[1::2]
    sources = strips[0::2]
    return dict(drain=bus(drains[0], drains[-1], finger + 0.7, finger + 1.2),
                source=bus(sources[0], sources[-1], -0.8, -0.3),
                pads=pads, right=right, x=x)


def centre(region):
    return ((region[0] + region[2]) / 2, (region[1] + region[3]) / 2)


def segment(size, fingers):
    return dict(w=size['w'] * fingers / size['ng'], l=size['l'], ng=fingers)


# ONE CORE
# Drawn once for the Q core, x from the centre line outward, and mirrored for the I core.

COLUMN = 13.6
BANK_X = 10.0
TRUNK_X = BANK_X + 4.5 * COLUMN                    # tank trunks over the bit 0 unit
EDGE_X = BANK_X + len(BANK_ORDER) * COLUMN + 4.0
TOP_Y = 67.0
BOTTOM_Y = -46.0

# horizontal lines (centre y)
BIT_Y = {2: 3.5, 1: 6.0, 0: 8.5}
BANK_VSS_Y = (4.95, 7.45)
BITN_Y = {2: -38.75, 1: -39.75, 0: -40.75}
TAIL_Y = (24.2, 26.4)
PAIR_Y = 28.5
COUPLING_GATE_Y = {'p': 34.75, 'n': 36.35}
TANK_Y = {'p': 38.0, 'n': 42.3}
VARACTOR_Y = 48.5
VTUNE_Y = 50.3
PRE_Y = 63.75
SPINE_X = 0.65

core_cell = layout.create_cell('gantank_half')
cell = core_cell


def line(layer, y, x1, x2, width=0.5):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def tank_line(name, x1, x2):
    box('TopMetal1', x1, TANK_Y[name] - 0.9, x2, TANK_Y[name] + 0.9)


# BANK
def bank_column(cx, kind):
    dummy = kind == 'dummy'
    fixed = kind == 'fixed'
    size = FIXED_CAP if fixed else UNIT_CAP
    place('cmim', cx + 0.95, -size['l'], w=f"{size['w']}u", l=f"{size['l']}u")
    place('cmim', cx + 0.95, 12.0, w=f"{size['w']}u", l=f"{size['l']}u")
    if fixed:
        # Each plate crosses to the other tank line through its own TopMetal1 bridge.
        right = cx + 0.95 + size['w']
        box('Metal5', cx + 1.0, 9.8, cx + 3.5, 11.4)
        box('TopVia1', cx + 2.0, 10.0, cx + 2.42, 10.42)
        box('TopMetal1', cx + 1.1, -0.54, cx + 3.4, 10.84)
        box('Metal5', right - 3.35, 0.6, right - 0.85, 2.6)
        box('TopVia1', right - 2.35, 1.7, right - 1.93, 2.12)
        box('TopMetal1', right - 3.05, 1.28, right - 0.75, 12.54)
        return

    main = mos('nmos', cx + 5.0, 2.0, **UNIT_MAIN)
    shunt_p = mos('nmos', cx + 1.5, 8.0, **UNIT_SHUNT)
    shunt_n = mos('nmos', cx + 9.5, 4.4, flip=True, **UNIT_SHUNT)
    for region, plate_y in ((main['drain'], 11.4), (shunt_p['drain'], 11.4),
                            (main['source'], 0.6), (shunt_n['drain'], 0.6)):
        stack(*region, 'Metal2', 'Metal5')
        box('Metal5', region[0], region[1], region[2], plate_y)
    for region in (shunt_p['source'], shunt_n['source']):
        stack(*region, 'Metal2', 'Metal4')
    place('ptap1', cx + 2.9, 4.45, w='1u', l='1u')
    stack(cx + 2.9, 4.45, cx + 3.9, 5.45, 'Metal1', 'Metal4')

    # gates to their bit line
    gate_y = [BIT_Y[kind]] * 3 if not dummy else [BANK_VSS_Y[1], BANK_VSS_Y[0], BANK_VSS_Y[1]]
    for device, target in zip((main, shunt_p, shunt_n), gate_y):
        px, py = centre(device['pads'][0])
        riser(px, py, target, 'Metal2', 'Metal4')

    # upper plate down the column edge
    box('Metal5', cx - 0.75, 11.4, cx + 0.5, 12.4)
    if dummy:
        riser(cx - 0.35, 11.9, BANK_VSS_Y[1], 'Metal5', 'Metal4')
        box('Metal5', cx + 0.35, 0.6, cx + 0.95, 11.4)
        for plate_y in (-UNIT_CAP['l'] / 2, 12.0 + UNIT_CAP['l'] / 2):
            box('Metal5', cx + 10.5, plate_y - 1.0, cx + 12.12, plate_y + 1.0)
            box('TopVia1', cx + 11.6, plate_y - 0.21, cx + 12.02, plate_y + 0.21)
            box('TopMetal1', cx + 10.0, plate_y - 0.82, cx + 12.44, plate_y + 0.82)
        return

    # plate resistors, series legs
    legs = RESISTOR_LEGS
    leg_l = snap(UNIT_RESISTOR['l'] / legs)
    base = -11.8 - leg_l
    xs = [cx - 0.6 + 1.35 * j for j in range(2 * legs)]
    for lx in xs:
        place('rppd', lx, base, w=f"{UNIT_RESISTOR['w']}u", l=f'{leg_l:g}u', b=0)
    top_head, bottom_head = (base + leg_l + 0.13, base + leg_l + 0.43), (base - 0.43, base - 0.13)
    for j in range(2 * legs - 1):
        if j == legs - 1:
            head = bottom_head
        elif j < legs:
            head = bottom_head if j % 2 == 0 else top_head
        else:
            head = bottom_head if (2 * legs - 2 - j) % 2 == 0 else top_head
        box('Metal1', xs[j] + 0.02, head[0], xs[j + 1] + 0.48, head[1])
    riser(cx - 0.35, 11.9, sum(top_head) / 2, 'Metal5', 'Metal1')
    last = xs[-1] + 0.25
    box('Metal1', last - 0.21, top_head[0], last + 0.21, -10.79)
    via(last, -11.0, 'Metal1', 'Metal5')
    box('Metal5', cx + 11.0, -11.31, last + 0.36, -10.4)
    link_x = (xs[legs - 1] + xs[legs] + 0.5) / 2
    riser(link_x, sum(bottom_head) / 2, BITN_Y[kind], 'Metal1', 'Metal4')


def draw_bank(name, order):
    """One bank as its own cell, placed over its core."""
    global cell
    bank = layout.create_cell(name)
    cell = bank
    for column, kind in enumerate(order):
        bank_column(BANK_X + column * COLUMN, kind)
    right = BANK_X + len(order) * COLUMN
    x1 = BANK_X + COLUMN + 1.49
    x2 = BANK_X + 8 * COLUMN + 0.95 + FIXED_CAP['w'] - 0.54
    box('TopMetal1', x1, 12.0 + UNIT_CAP['l'] / 2 - 1.0, x2, 12.0 + UNIT_CAP['l'] / 2 + 1.0)
    box('TopMetal1', x1, -UNIT_CAP['l'] / 2 - 1.0, x2, -UNIT_CAP['l'] / 2 + 1.0)
    for bit in BIT_Y:
        line('Metal4', BIT_Y[bit], 0, right)
        line('Metal4', BITN_Y[bit], 0, right)
    for y in BANK_VSS_Y:
        line('Metal4', y, 0, right)
        via(SPINE_X, y, 'Metal3', 'Metal4')
    cell = core_cell
    return bank


bank_q = draw_bank('gantank_bank_q', BANK_ORDER)
bank_i = draw_bank('gantank_bank_i', BANK_ORDER)

# PAIR ROW
def active_width(size):
    return size['ng'] * (size['l'] + 0.38) + 0.30


switching = segment(SWITCH, SWITCH['ng'] // PAIR_ORDER.count('A'))
coupling = segment(COUPLING, COUPLING['ng'] // PAIR_ORDER.count('C'))
assert switching['ng'] * PAIR_ORDER.count('A') == SWITCH['ng']
assert coupling['ng'] * PAIR_ORDER.count('C') == COUPLING['ng']
order = 'D' + PAIR_ORDER + 'D'
sizes = {'A': switching, 'B': switching, 'C': coupling, 'E': coupling, 'D': switching}
PAIR_PITCH = max(active_width(switching), active_width(coupling)) + 2.1
pair_x0 = TRUNK_X - len(order) * PAIR_PITCH / 2 + 0.85
pair_connections = {'A': ('p', 'n'), 'B': ('n', 'p'), 'C': ('p', 'gp'), 'E': ('n', 'gn')}
pair_risers = []
tail_x = []
for k, kind in enumerate(order):
    x = pair_x0 + k * PAIR_PITCH
    device = mos('nmos', x, PAIR_Y, **sizes[kind])
    middle = x + active_width(sizes[kind]) / 2
    place('ptap1', x + 1.0, PAIR_Y - 2.05, w='1u', l='1u')
    if kind == 'D':
        for region in (device['drain'], device['source'], device['pads'][0]):
            stack(*region, 'Metal2', 'Metal3')
        box('Metal3', x - 0.85, device['source'][1], x + 1.2, device['drain'][3])
        source = device['source']
        stack(source[0], source[1], source[0] + 0.6, source[3], 'Metal1', 'Metal2')
        box('Metal1', source[0], PAIR_Y - 1.9, source[0] + 0.6, source[3])
        continue
    drain_net, gate_net = pair_connections[kind]
    stack(*device['drain'], 'Metal2', 'Metal3')
    dx = middle
    box('Metal3', dx - 0.4, device['drain'][1], dx + 0.4, TANK_Y[drain_net])
    via(dx, TANK_Y[drain_net], 'Metal3', 'TopMetal1')
    gx, gy = centre(device['pads'][0])
    if gate_net in TANK_Y:
        riser(gx, gy, TANK_Y[gate_net], 'Metal2', 'TopMetal1')
        pair_risers.append((gx, gate_net))
    else:
        riser(gx, gy, COUPLING_GATE_Y[gate_net[1]], 'Metal2', 'Metal4')
    pair_risers.append((dx, drain_net))
    tail_x.append((middle, device['source']))

# tail
box('Metal2', tail_x[0][1][0], PAIR_Y - 0.8, tail_x[-1][1][2], PAIR_Y - 0.3)
for middle, source in tail_x:
    stack(middle - 0.6, PAIR_Y - 0.8, middle + 0.6, PAIR_Y - 0.3, 'Metal2', 'Metal3')
    box('Metal3', middle - 0.6, 25.0, middle + 0.6, PAIR_Y - 0.3)
    via(middle, 25.3, 'Metal3', 'TopMetal1')
box('TopMetal1', tail_x[0][1][0], TAIL_Y[0], EDGE_X, TAIL_Y[1])
pin_tail = (EDGE_X - 2.0, TAIL_Y[0], EDGE_X, TAIL_Y[1])

# substrate ties along the row
line('Metal1', PAIR_Y - 1.55, 0.3, pair_x0 + (len(order) - 1) * PAIR_PITCH + 2.0, 0.7)
via(SPINE_X, PAIR_Y - 1.55, 'Metal1', 'Metal3')
last_coupling = max(order.rindex('C'), order.rindex('E'))
line('Metal4', COUPLING_GATE_Y['p'], 0, pair_x0 + (last_coupling + 1) * PAIR_PITCH)
line('Metal4', COUPLING_GATE_Y['n'], 0, pair_x0 + (last_coupling + 1) * PAIR_PITCH)
tank_line('p', 0, pair_x0 + (len(order) - 1) * PAIR_PITCH)
tank_line('n', 0, pair_x0 + (len(order) - 1) * PAIR_PITCH)

# VARACTOR ROW
# The row is shifted off centre by the least amount that keeps its gate risers clear of the pair
# risers they meet: those landing on the same tank line and, for the risers down to the p line,
# those passing it on their way up to the n line.
varactor_side = segment(VARACTOR, VARACTOR['ng'] // VARACTOR_ORDER.count('A'))
assert varactor_side['ng'] * VARACTOR_ORDER.count('A') == VARACTOR['ng']
active = active_width(varactor_side)
VARACTOR_PITCH = active + 2.1
var_centred = TRUNK_X - (len(VARACTOR_ORDER) * VARACTOR_PITCH - 2.1) / 2
shifts = sorted((snap(0.05 * step) for step in range(-100, 101)), key=abs)
var_x0 = next(var_centred + shift for shift in shifts
              if all(abs(var_centred + shift + j * VARACTOR_PITCH - 0.555 - other) > 0.9
                     for j, kind in enumerate(VARACTOR_ORDER)
                     for other, net in pair_risers if kind == 'A' or net == 'n'))
for j, kind in enumerate(VARACTOR_ORDER):
    x = var_x0 + j * VARACTOR_PITCH
    device = mos('pmos', x, VARACTOR_Y, flip=True, **varactor_side)
    gx, gy = centre(device['pads'][0])
    riser(gx, gy, TANK_Y['p' if kind == 'A' else 'n'], 'Metal2', 'TopMetal1')
    stack(*device['drain'], 'Metal2', 'Metal3')
    riser(x + active / 2, centre(device['drain'])[1], VTUNE_Y, 'Metal3', 'Metal4', width=0.8)
    source = device['source']
    for fraction in (0.25, 0.75):
        sx = x + active * fraction
        via(sx, centre(source)[1], 'Metal2', 'Metal4')
        box('Metal4', sx - 0.21, centre(source)[1], sx + 0.21, VTUNE_Y)
for j in range(len(VARACTOR_ORDER) + 1):
    tx = var_x0 + j * VARACTOR_PITCH - 1.05 - 0.5
    place('ntap1', tx, VARACTOR_Y - 1.9, w='1u', l='1u')
    via(tx + 0.5, VARACTOR_Y - 1.4, 'Metal1', 'Metal4')
    box('Metal4', tx + 0.29, VARACTOR_Y - 1.4, tx + 0.71, VTUNE_Y)
var_x1 = var_x0 + len(VARACTOR_ORDER) * VARACTOR_PITCH - 2.1
box('NWell', var_x0 - 2.0, VARACTOR_Y - varactor_side['w'] / varactor_side['ng'] - 0.7, var_x1 + 2.8, VARACTOR_Y + 0.45)
line('Metal4', VTUNE_Y, 0, var_x1, 0.6)

# TANK TRUNKS
trunks = {'p': (TRUNK_X - 6.0, TRUNK_X - 2.0), 'n': (TRUNK_X + 2.0, TRUNK_X + 6.0)}
box('TopMetal2', trunks['p'][0], 12.54, trunks['p'][1], TOP_Y)
box('TopMetal2', trunks['n'][0], -9.0, trunks['n'][1], TOP_Y)
for name, (y1, y2) in (('p', (12.54, 21.36)), ('n', (-9.36, -0.54)),
                       ('p', (TANK_Y['p'] - 1.0, TANK_Y['p'] + 1.0)),
                       ('n', (TANK_Y['n'] - 1.0, TANK_Y['n'] + 1.0))):
    x1, x2 = trunks[name]
    box('TopMetal1', x1, y1, x2, y2)
    cuts('TopVia2', 0.9, 1.06, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)

# PRE-CHARGE
res_x = 9.0
place('rppd', res_x, 38.6, w=f"{PRECHARGE_RESISTOR['w']}u", l=f"{PRECHARGE_RESISTOR['l']}u", b=0)
via(res_x + 0.25, TANK_Y['p'], 'Metal1', 'TopMetal1')
box('Metal1', res_x + 0.04, TANK_Y['p'], res_x + 0.46, 38.47)
head_y = 38.6 + PRECHARGE_RESISTOR['l'] + 0.28
switch = mos('nmos', res_x + 2.0, 60.0, side=1, **PRECHARGE_SWITCH)
via(res_x + 0.25, head_y, 'Metal1', 'Metal2')
box('Metal2', res_x + 0.05, head_y, res_x + 0.45, switch['drain'][3])
box('Metal2', res_x + 0.05, switch['drain'][1], switch['drain'][2], switch['drain'][3])
gx, gy = centre(switch['pads'][1])
riser(gx, gy, PRE_Y, 'Metal2', 'Metal4')
line('Metal4', PRE_Y, 0, gx + 0.21)
source = switch['source']
place('ptap1', res_x + 1.8, 57.8, w='1u', l='1u')
stack(res_x + 1.8, 57.8, res_x + 2.8, 58.8, 'Metal1', 'Metal2')
stack(*source, 'Metal1', 'Metal2')
box('Metal1', source[0], 58.5, source[2], source[3])
box('Metal2', 0.3, 57.9, res_x + 2.8, 58.3)
via(SPINE_X, 58.1, 'Metal2', 'Metal3')

# VSS SPINE
box('Metal3', SPINE_X - 0.35, -23.0, SPINE_X + 0.35, 58.3)

# TOP CELL
GAP = 10.0
top = layout.create_cell('gantank_core')
cell = top
for bank, trans in ((bank_q, pya.DCplxTrans(1, 0, False, GAP, 0)),
                    (bank_i, pya.DCplxTrans(1, 180, True, -GAP, 0))):
    top.insert(pya.DCellInstArray(core_cell.cell_index(), trans))
    top.insert(pya.DCellInstArray(bank.cell_index(), trans))

# lines across the centre
for y in list(BIT_Y.values()) + list(BANK_VSS_Y) + list(BITN_Y.values()) + [PRE_Y]:
    line('Metal4', y, -GAP, GAP)
line('Metal4', VTUNE_Y, -GAP, GAP, 0.6)

# COUPLING GATE RESISTORS
# Each resistor runs across the centre from one core's coupling gate line to the other tank. Of the
# orders of levels and risers, this one leaves the least difference between the couplings of each
# net and those of its partner in the other core (ip and qp, in and qn, gqp and gin, gqn and gip).
links = [  # y, then target and riser x on the I side and on the Q side
    (18.0, ('gate', 'p', -4.4), ('tank', 'p', 8.4)),
    (22.0, ('gate', 'n', -6.4), ('tank', 'n', 2.4)),
    (26.0, ('tank', 'n', -2.4), ('gate', 'p', 4.4)),
    (30.0, ('tank', 'p', -8.4), ('gate', 'n', 6.4)),
]

# Every riser starts at the foot of the lowest resistor, so that it mirrors its partner's whatever
# level its resistor sits on. The tank risers end on Metal5 and join TopMetal1 at the core edge,
# because TopMetal1 pads facing each other across the centre coupled in to qn.
foot = min(y for y, _, _ in links) + GATE_RESISTOR['w'] / 2
for y, left, right in links:
    place('rppd', 1.05, y, rotation=90, w=f"{GATE_RESISTOR['w']}u", l=f"{GATE_RESISTOR['l']}u", b=0)
    head_y = y + GATE_RESISTOR['w'] / 2
    for head_x, (kind, name, rx) in ((-1.33, left), (1.33, right)):
        side = -1 if rx < 0 else 1
        box('Metal1', head_x, head_y - 0.2, rx, head_y + 0.2)
        via(rx, head_y, 'Metal1', 'Metal3')
        if kind == 'gate':
            riser(rx, foot, COUPLING_GATE_Y[name], 'Metal3', 'Metal4')
            box('Metal4', side * GAP, COUPLING_GATE_Y[name] - 0.25, rx - side * 0.21, COUPLING_GATE_Y[name] + 0.25)
        else:
            riser(rx, foot, TANK_Y[name], 'Metal3', 'Metal5')
            box('Metal5', rx, TANK_Y[name] - 0.31, side * (GAP + 0.6), TANK_Y[name] + 0.31)
            via(side * (GAP + 0.6), TANK_Y[name], 'Metal5', 'TopMetal1')

# vss shield between the innermost risers, tied below to the bank's vss line
box('Metal3', -0.16, BANK_VSS_Y[1], 0.16, 43.5)
via(0.0, BANK_VSS_Y[1], 'Metal3', 'Metal4')

# BAND INVERTERS
band_pins = []
for k, bit in enumerate((2, 1, 0)):
    x = -6.5 + 6.0 * k
    n_device = mos('nmos', x, -22.0, **INVERTER_N)
    p_device = mos('pmos', x, -26.0, flip=True, **INVERTER_P)
    gx = centre(n_device['pads'][0])[0]
    via(gx, centre(n_device['pads'][0])[1], 'Metal2', 'Metal3')
    via(gx, centre(p_device['pads'][0])[1], 'Metal2', 'Metal3')
    box('Metal3', gx - 0.16, BOTTOM_Y, gx + 0.16, BIT_Y[bit])
    via(gx, BIT_Y[bit], 'Metal3', 'Metal4')
    band_pins.append((f'band{bit}', gx))
    ox = centre(n_device['drain'])[0]
    via(ox, centre(n_device['drain'])[1], 'Metal2', 'Metal3')
    via(ox, centre(p_device['drain'])[1], 'Metal2', 'Metal3')
    box('Metal3', ox - 0.16, BITN_Y[bit], ox + 0.16, centre(n_device['drain'])[1])
    via(ox, BITN_Y[bit], 'Metal3', 'Metal4')
    place('ptap1', x + 2.6, -22.9, w='1u', l='1u')
    stack(x + 2.6, -22.9, x + 3.6, -21.9, 'Metal1', 'Metal2')
    place('ntap1', x + 2.6, -27.5, w='1u', l='1u')
    stack(x + 2.6, -27.5, x + 3.6, -26.5, 'Metal1', 'Metal2')
    box('Metal2', x + 2.8, -26.6, x + 3.4, -25.2)
box('NWell', -9.3, -28.7, 9.4, -25.0)
box('Metal2', -9.5, -22.8, 10.0, -22.3)      # vss
box('Metal2', -9.5, -25.7, 9.4, -25.2)       # vdd
box('Metal2', -11.0, -22.8, -9.5, -22.3)
via(-10.65, -22.55, 'Metal2', 'Metal3')
via(10.65, -22.55, 'Metal2', 'Metal3')
box('Metal2', 10.0, -22.8, 11.0, -22.3)
via(-8.2, -22.55, 'Metal2', 'Metal3')
box('Metal3', -8.36, BOTTOM_Y, -8.04, -22.55)
via(-9.2, -25.45, 'Metal2', 'Metal3')
box('Metal3', -9.36, BOTTOM_Y, -9.04, -25.45)

# PINS
for side, names in ((1, ('qp', 'qn', 'tail_q')), (-1, ('ip', 'in', 'tail_i'))):
    for name, trunk in zip(names[:2], ('p', 'n')):
        x1, x2 = sorted(side * (GAP + value) for value in trunks[trunk])
        pin('TopMetal2', name, x1, TOP_Y - 2.0, x2, TOP_Y)
    x1, x2 = sorted(side * (GAP + value) for value in (pin_tail[0], pin_tail[2]))
    pin('TopMetal1', names[2], x1, pin_tail[1], x2, pin_tail[3])
riser(0.0, VTUNE_Y, TOP_Y, 'Metal4', 'Metal3')
pin('Metal3', 'vtune', -0.16, TOP_Y - 0.5, 0.16, TOP_Y)
riser(2.0, PRE_Y, TOP_Y, 'Metal4', 'Metal3')
pin('Metal3', 'pre', 1.84, TOP_Y - 0.5, 2.16, TOP_Y)
for name, x in band_pins:
    pin('Metal3', name, x - 0.16, BOTTOM_Y, x + 0.16, BOTTOM_Y + 0.5)
pin('Metal3', 'vss', -8.36, BOTTOM_Y, -8.04, BOTTOM_Y + 0.5)
pin('Metal3', 'vdd', -9.36, BOTTOM_Y, -9.04, BOTTOM_Y + 0.5)

path = globals().get('output', 'build/gds/gantank_core.gds')
os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
layout.write(path)
