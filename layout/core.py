# Translinear core layout

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import SHEET, Drawing, Network, ladder, load_npn, pcell, pya, segment_ohms, write_wires  # noqa: E402

# device sizes, as in blocks/core.spice
SIZES = {
    'ry': {'w': '10u', 'l': '10.6u', 'b': '0'},
    'rb': {'w': '8u', 'l': '19u'},
    'cry': {'w': '7u', 'l': '10u'},
    'tail': {'w': '250u', 'l': '2u', 'ng': '50'},
}

IMBALANCE_LIMIT = 1.0

# floorplan in um
PITCH_X = 7.2
PITCH_Y = 20.6
TRACK = (1.2, 3.4)
OUTER = (3.9, 6.1)
EMITTER = (-0.925, -0.78, 0.925, 0.77)
BUS_TOP = [(4.2, 5.0), (6.5, 7.3)]
BUS_BOTTOM = [(-5.0, -4.2), (-7.3, -6.5), (-9.6, -8.8), (-11.9, -11.1)]
STRAP_HALF = 5.0
LINE_HALF = 1.0
SENSE_GAP = 1.7

# instance groups of blocks/core.spice: collector, base and emitter nets
GROUPS = {
    'Qdpa': ('vcc', 'base_pa', 'emit_pa'),
    'Qdna': ('vcc', 'base_na', 'emit_na'),
    'Qdpb': ('vcc', 'base_pb', 'emit_pb'),
    'Qdnb': ('vcc', 'base_nb', 'emit_nb'),
    'Qap': ('coll_p', 'emit_pa', 'tail_w'),
    'Qan': ('coll_n', 'emit_na', 'tail_w'),
    'Qbp': ('coll_n', 'emit_pb', 'tail_z'),
    'Qbn': ('coll_p', 'emit_nb', 'tail_z'),
    'Qypa': ('emit_pa', 'ycp', 'ydeg_pa'),
    'Qyna': ('emit_na', 'ycn', 'ydeg_na'),
    'Qypb': ('emit_pb', 'ycp', 'ydeg_pb'),
    'Qynb': ('emit_nb', 'ycn', 'ydeg_nb'),
}


def mirrored(half):
    return half + half[::-1]


# rows of the array from the bottom, each with the emitter track of every net
# (1 next to the row, 2 beyond it, negative below)
# The two diode rows swap both the slots of the halves and their inner and outer
# tracks, so the diode arrays of half A and half B are drawn alike.
QUAD_ROW = (mirrored(['Qap', 'Qbn', 'Qan', 'Qbp', 'Qbp', 'Qan', 'Qbn', 'Qap']), {'tail_w': +1, 'tail_z': -1})
DIODE_ROWS = [
    (mirrored(['Qdpa', 'Qdna', 'Qdpb', 'Qdnb', 'Qdnb', 'Qdpb', 'Qdna', 'Qdpa']),
     {'emit_pa': +1, 'emit_pb': +2, 'emit_na': -1, 'emit_nb': -2}),
    (mirrored(['Qdpb', 'Qdnb', 'Qdpa', 'Qdna', 'Qdna', 'Qdpa', 'Qdnb', 'Qdpb']),
     {'emit_pa': +2, 'emit_pb': +1, 'emit_na': -2, 'emit_nb': -1}),
]
ARRAY_ROWS = [QUAD_ROW, QUAD_ROW, DIODE_ROWS[0], DIODE_ROWS[1], QUAD_ROW, QUAD_ROW]
Y_ROWS = {
    'A': (['Qypa', 'Qyna', 'Qyna', 'Qypa'] * 4, {'ydeg_pa': +1, 'ydeg_na': -1}),
    'B': (['Qypb', 'Qynb', 'Qynb', 'Qypb'] * 4, {'ydeg_pb': +1, 'ydeg_nb': -1}),
}

# each half's diode emitters, quad emitters and Y degeneration
HALVES = {
    'A': {'diodes': ('emit_pa', 'emit_na'), 'quad': 'tail_w', 'ydeg': ('ydeg_pa', 'ydeg_na')},
    'B': {'diodes': ('emit_pb', 'emit_nb'), 'quad': 'tail_z', 'ydeg': ('ydeg_pb', 'ydeg_nb')},
}

# diode straps on Metal5 from the array axis, and each Kelvin point from its strap middle
# Half B's Kelvin points sit higher, so half A's sense lines pass below the ends
# of half B's Y collector lines.
STRAPS = {'emit_pa': -6.0, 'emit_na': +6.0, 'emit_pb': -18.0, 'emit_nb': +18.0}
KELVIN_SHIFT = {'A': -3.0, 'B': +3.0}

# bus order in the channels, nearest first
TOP_BUSES = {'vcc': 0, 'coll_p': 0, 'coll_n': 1, 'emit_pa': 0, 'emit_na': 1, 'emit_pb': 0, 'emit_nb': 1}
BOTTOM_BUSES = {'base_pa': 0, 'base_na': 1, 'base_pb': 2, 'base_nb': 3,
                'emit_pa': 0, 'emit_na': 1, 'emit_pb': 2, 'emit_nb': 3, 'ycp': 0, 'ycn': 1}

# side trunks on Metal3, from the array outwards: (net, width)
LEFT_TRUNKS = [('tail_w', 3.0), ('coll_p', 1.6), ('emit_pa', 1.6), ('emit_pb', 1.6),
               ('base_pa', 1.6), ('base_pb', 1.6), ('vcc', 1.6)]
RIGHT_TRUNKS = [('tail_z', 3.0), ('coll_n', 1.6), ('emit_na', 1.6), ('emit_nb', 1.6),
                ('base_na', 1.6), ('base_nb', 1.6), ('vcc', 1.6)]
TRUNK_GAP = 2.0

# ydeg risers on Metal3 beside the Y rows, from the row ends
RISERS = {'ydeg_pa': (-6.0, -4.0), 'ydeg_na': (4.0, 6.0), 'ydeg_pb': (-9.0, -7.0), 'ydeg_nb': (7.0, 9.0)}


def track_span(track):
    low, high = OUTER if abs(track) == 2 else TRACK
    return (low, high) if track > 0 else (-high, -low)


def draw_npn(drawing, npn, x, y, group, track, wiring):
    """Place one npn13G2 with its collector and base stubs and its emitter stub to the track."""
    drawing.place(npn, x, y)
    collector, base, _ = GROUPS[group]

    # collector and base stubs on Metal1 into the channels
    for net, top in ((collector, True), (base, False)):
        order = (TOP_BUSES if top else BOTTOM_BUSES)[net]
        low, high = (BUS_TOP if top else BUS_BOTTOM)[order]
        drawing.box('Metal1', x - 0.4, y + (1.01 if top else -1.02), x + 0.4, y + (high if top else low))
        drawing.vias('Via1', x - 0.4, y + low, x + 0.4, y + high)
        wiring.setdefault((y, top, order), set()).add(net)

    # emitter stub on Metal3, the same vias for every instance
    x1, y1, x2, y2 = EMITTER
    low, high = track_span(track)
    drawing.box('Metal3', x + x1, y + min(y1, low), x + x2, y + max(y2, high))
    count2 = drawing.vias('Via2', x + x1, y + y1, x + x2, y + y2)
    count3 = drawing.vias('Via3', x + x1, y + low, x + x2, y + high)
    return count2, count3


def draw_dummy(drawing, npn, ptap, x, y, outward):
    """Place a dummy with collector, base and emitter tied to a substrate tap."""
    drawing.place(npn, x, y)
    drawing.box('Metal1', x - 0.975, y - 1.26, x + 0.975, y + 1.25)
    tap_x = x + outward * 4.2 - 0.39
    drawing.place(ptap, tap_x, y - 1.0)
    drawing.box('Metal1', x, y - 0.15, x + outward * 4.2, y + 0.15)


def draw_row(drawing, npn, ptap, row, x_left, y, sides, wiring):
    groups, tracks = row
    draw_dummy(drawing, npn, ptap, x_left, y, -1)
    draw_dummy(drawing, npn, ptap, x_left + (len(groups) + 1) * PITCH_X, y, +1)
    for index, group in enumerate(groups):
        x = x_left + (index + 1) * PITCH_X
        track = tracks[GROUPS[group][2]]
        counts = draw_npn(drawing, npn, x, y, group, track, wiring)
        sides.setdefault((y, track), []).append((group, x))
    return counts


def build():
    drawing = Drawing()
    npn = load_npn(drawing)
    ptap = pcell(drawing, 'ptap1', {'w': '0.78u', 'l': '2.0u'})
    slots = len(QUAD_ROW[0]) + 2
    x_left = 0.0
    x_right = (slots - 1) * PITCH_X
    x_center = x_right / 2
    array_left = x_left - 3.35 - 1.6
    array_right = x_right + 3.35 + 1.6

    # npn arrays, then the Y rows of half A and half B above them
    sides = {}
    wiring = {}
    for index, row in enumerate(ARRAY_ROWS):
        stub_vias = draw_row(drawing, npn, ptap, row, x_left, index * PITCH_Y, sides, wiring)
    y_rows = {}
    for index, (half, row) in enumerate(Y_ROWS.items()):
        y_rows[half] = (len(ARRAY_ROWS) + index) * PITCH_Y
        draw_row(drawing, npn, ptap, row, x_left, y_rows[half], sides, wiring)
    y_array = len(ARRAY_ROWS) * PITCH_Y
    risers = {net: (x_left + low, x_left + high) if low < 0 else (x_right + low, x_right + high)
              for net, (low, high) in RISERS.items()}

    # trunk positions
    trunks = {}
    edge = array_left
    for net, width in LEFT_TRUNKS:
        trunks[('left', net)] = (edge - width, edge)
        edge -= width + TRUNK_GAP
    edge = array_right
    for net, width in RIGHT_TRUNKS:
        trunks[('right', net)] = (edge, edge + width)
        edge += width + TRUNK_GAP
    reach = {key: [] for key in trunks}

    def trunk_of(net):
        return [key for key in trunks if key[1] == net]

    # channel buses of the array rows
    for (y, top, order), nets in wiring.items():
        if y >= y_array:
            continue
        low, high = (BUS_TOP if top else BUS_BOTTOM)[order]
        for net in nets:
            ends = [x_left + PITCH_X - 0.4, x_right - PITCH_X + 0.4]
            for key in trunk_of(net):
                x1, x2 = trunks[key]
                ends += [x1, x2]
                drawing.vias('Via2', x1, y + low, x2, y + high)
                reach[key].append(y + (low + high) / 2)
            drawing.box('Metal2', min(ends), y + low, max(ends), y + high)

    # strap columns of the diode nets
    straps = {}
    for net, offset in STRAPS.items():
        straps[net] = {'x': x_center + offset, 'span': (x_center + offset - STRAP_HALF, x_center + offset + STRAP_HALF),
                       'vias': {}, 'ys': []}

    # emitter tracks on Metal4, out to their trunk, strap or riser
    networks = {}
    trunk_vias = {}
    for (y, track), devices in sides.items():
        net = GROUPS[devices[0][0]][2]
        low, high = track_span(track)
        xs = [x + edge for _, x in devices for edge in (EMITTER[0], EMITTER[2])]
        if net in ('tail_w', 'tail_z'):
            key = trunk_of(net)[0]
            x1, x2 = trunks[key]
            xs += [x1, x2]
            trunk_vias[(net, y)] = drawing.vias('Via3', x1, y + low, x2, y + high)
            reach[key].append(y + (low + high) / 2)
        elif net in straps:
            strap = straps[net]
            xs += strap['span']
            strap['vias'][y] = drawing.vias('Via4', strap['span'][0], y + low, strap['span'][1], y + high)
            strap['ys'].append(y + (low + high) / 2)
        else:
            xs += risers[net]
        drawing.box('Metal4', min(xs), y + low, max(xs), y + high)
        networks.setdefault(net, []).append((y, track, devices))

    # diode straps on Metal5, each with its Kelvin point
    for half, nets in HALVES.items():
        for net in nets['diodes']:
            strap = straps[net]
            x1, x2 = strap['span']
            ys = strap['ys']
            drawing.box('Metal5', x1, min(ys) - 1.1, x2, max(ys) + 1.1)
            y_kelvin = (min(ys) + max(ys)) / 2 + KELVIN_SHIFT[half]
            strap['kelvin'] = y_kelvin

            # Y collector line on TopMetal1 from its Y row down to the Kelvin point
            line = (strap['x'] - LINE_HALF, strap['x'] + LINE_HALF)
            low, high = BUS_TOP[TOP_BUSES[net]]
            y_row = y_rows[half]
            drawing.box('TopMetal1', line[0], y_kelvin - 0.8, line[1], y_row + high)
            drawing.vias('TopVia1', line[0], y_kelvin - 0.8, line[1], y_kelvin + 0.8)
            drawing.stack('Metal3', 'TopMetal1', line[0], y_row + low - 0.5, line[1], y_row + high + 0.5)
            drawing.vias('Via2', line[0], y_row + low, line[1], y_row + high)

            # sense line to the quad bases beside it, carrying base current only
            key = trunk_of(net)[0]
            t1, t2 = trunks[key]
            outward = -1 if key[0] == 'left' else +1
            inner = strap['x'] + outward * (LINE_HALF + SENSE_GAP)
            outer = strap['x'] + outward * STRAP_HALF
            drawing.vias('TopVia1', inner, y_kelvin - 1.0, outer, y_kelvin + 1.0)
            drawing.box('TopMetal1', inner, y_kelvin - 1.0, t1 if outward < 0 else t2, y_kelvin + 1.0)
            drawing.stack('Metal3', 'TopMetal1', t1, y_kelvin - 1.0, t2, y_kelvin + 1.0)
            reach[key].append(y_kelvin)

    # Y row buses; ycp and ycn of both rows joined beside the row ends
    for (y, top, order), nets in wiring.items():
        if y < y_array:
            continue
        low, high = (BUS_TOP if top else BUS_BOTTOM)[order]
        for net in nets:
            ends = [x_left + PITCH_X - 0.4, x_right - PITCH_X + 0.4]
            if net == 'ycp':
                ends.append(x_left - 0.8)
            elif net == 'ycn':
                ends.append(x_right + 0.8)
            drawing.box('Metal2', min(ends), y + low, max(ends), y + high)
    for net, x in (('ycp', x_left), ('ycn', x_right)):
        low, high = BUS_BOTTOM[BOTTOM_BUSES[net]]
        ys = [y_rows['A'] + low, y_rows['B'] + high]
        drawing.box('Metal3', x - 0.8, ys[0], x + 0.8, ys[1])
        for y in y_rows.values():
            drawing.vias('Via2', x - 0.8, y + low, x + 0.8, y + high)
        drawing.label('Metal2', net, x, y_rows['A'] + (low + high) / 2)
    tap_y, tail_span = draw_y_loads(drawing, x_center, risers, y_rows)

    # substrate rails on Metal1 join every tap to the labelled one
    for rail in (x_left - 4.2, x_right + 4.2):
        drawing.box('Metal1', rail - 0.3, 0.0, rail + 0.3, tap_y + 0.13)
    drawing.box('Metal1', min(x_left - 4.5, tail_span[0]), tap_y - 0.13, max(x_right + 4.5, tail_span[1]), tap_y + 0.13)

    # trunks
    ports = {'tail_w', 'tail_z', 'coll_p', 'coll_n', 'base_pa', 'base_na', 'base_pb', 'base_nb', 'vcc'}
    labels = set(ports)
    y_bottom = min(min(ys) for ys in reach.values() if ys) - 1.0
    for key, (x1, x2) in trunks.items():
        ys = reach[key]
        bottom = y_bottom if key[1] in ports else min(ys) - 1.0
        drawing.box('Metal3', x1, bottom, x2, max(ys) + 1.0)
        if key[1] in labels:
            drawing.label('Metal3', key[1], (x1 + x2) / 2, bottom + 0.5)
            labels.discard(key[1])
        reach[key] = [bottom] + ys

    draw_rb(drawing, trunks, y_bottom)

    resistances = emitter_resistances(networks, straps, trunks, trunk_vias, reach, stub_vias)
    return drawing, resistances


def draw_y_loads(drawing, x_center, risers, y_rows):
    """Draw Ry, the zero capacitors and the Y tails of both halves above the Y rows."""
    sides = {half: [risers[net] for net in HALVES[half]['ydeg']] for half in HALVES}
    y = max(y_rows.values()) + 9.0

    # Ry halves of each half cell, mirrored about the axis
    ry = pcell(drawing, 'rppd', SIZES['ry'])
    ry_box = ry.dbbox()
    width = ry_box.right - 0.2
    for half, (left, right) in sides.items():
        drawing.place(ry, x_center - 8.0 - width, y)
        drawing.place(ry, x_center + 8.0, y)
        top_strip = (y + ry_box.top - 0.48, y + ry_box.top - 0.18)
        bottom_strip = (y - 0.43, y - 0.13)
        drawing.box('Metal1', x_center - 8.0 - width + 0.02, top_strip[0], x_center + 8.0 + width - 0.02, top_strip[1])
        for x1, x2, riser in ((x_center - 8.0 - width, x_center - 8.0, left), (x_center + 8.0, x_center + 8.0 + width, right)):
            drawing.vias('Via1', x1 + 0.02, bottom_strip[0], x2 - 0.02, bottom_strip[1])
            drawing.box('Metal2', min(x1, riser[0]), bottom_strip[0] - 0.2, max(x2, riser[1]), bottom_strip[1] + 0.2)
            drawing.vias('Via2', riser[0], bottom_strip[0] - 0.2, riser[1], bottom_strip[1] + 0.2)
        y += ry_box.height() + 3.0

    # zero capacitors, top plate on the ydeg_p side
    cap = pcell(drawing, 'cmim', SIZES['cry'])
    cap_box = cap.dbbox()
    x_cap = x_center - (cap_box.left + cap_box.right) / 2
    for half, (left, right) in sides.items():
        y_cap = y - cap_box.bottom
        drawing.place(cap, x_cap, y_cap)
        plate = cap_box.moved(pya.DVector(x_cap, y_cap))
        middle = (plate.bottom + plate.top) / 2
        drawing.box('TopMetal1', left[0], middle - 1.0, (plate.left + plate.right) / 2, middle + 1.0)
        drawing.stack('Metal3', 'TopMetal1', left[0], middle - 1.0, left[1], middle + 1.0)
        drawing.box('Metal5', plate.right - 0.6, middle - 1.0, right[1], middle + 1.0)
        drawing.stack('Metal3', 'Metal5', right[0], middle - 1.0, right[1], middle + 1.0)
        y = plate.top + 3.0

    # tails, drains on Metal2 to the risers, sources to a substrate strip
    tail = pcell(drawing, 'nmosHV', SIZES['tail'])
    fingers = int(SIZES['tail']['ng'])
    length = float(SIZES['tail']['l'].rstrip('u'))
    finger_width = float(SIZES['tail']['w'].rstrip('u')) / fingers
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    strip = ptap_strip(drawing, active)
    x_tail = x_center - active / 2
    y_tail = y + 1.6
    gates = []
    tap_label = y_tail - 1.35
    for half, pair in sides.items():
        for net, riser in zip(HALVES[half]['ydeg'], pair):
            drawing.place(tail, x_tail, y_tail)
            drawing.place(strip, x_tail, y_tail - 1.6)
            # keep the drain bus narrow, because its overlap of the gates loads ydeg
            drain = (y_tail + finger_width / 2 - 0.5, y_tail + finger_width / 2 + 0.5)
            for index in range(fingers + 1):
                x = x_tail + 0.15 + index * pitch
                if index % 2 == 0:
                    drawing.box('Metal1', x - 0.08, y_tail - 1.45, x + 0.08, y_tail)
                else:
                    drawing.box('Metal1', x - 0.15, drain[0], x + 0.15, drain[1])
                    drawing.vias('Via1', x - 0.15, drain[0], x + 0.15, drain[1])
            drawing.box('Metal2', min(x_tail, riser[0]), drain[0], max(x_tail + active, riser[1]), drain[1])
            drawing.vias('Via2', riser[0], drain[0], riser[1], drain[1])
            low, high = track_span(Y_ROWS[half][1][net])
            y_row = y_rows[half]
            drawing.box('Metal3', riser[0], y_row + low, riser[1], drain[1])
            drawing.vias('Via3', riser[0], y_row + low, riser[1], y_row + high)

            # gate bar across the finger ends
            bar = (y_tail + finger_width + 0.18, y_tail + finger_width + 0.62)
            drawing.box('GatPoly', x_tail + 0.34, bar[0], x_tail + active - 0.34, bar[1])
            drawing.box('ThickGateOx', x_tail - 0.27, y_tail - 0.52, x_tail + active + 0.27, bar[1] + 0.27)
            for index in range(fingers):
                x = x_tail + 0.34 + index * pitch + length / 2
                drawing.box('Cont', x - 0.08, bar[0] + 0.14, x + 0.08, bar[0] + 0.30)
            drawing.box('Metal1', x_tail + 0.34, bar[0] + 0.07, x_tail + active - 0.34, bar[1] - 0.07)
            drawing.box('Metal2', x_tail + 0.34, bar[0] + 0.07, x_tail + 8.0, bar[1] - 0.07)
            drawing.vias('Via1', x_tail + 0.34, bar[0] + 0.07, x_tail + 8.0, bar[1] - 0.07)
            gates.append(bar)
            y_tail = bar[1] + 4.0

    # nbias joins the gate bars left of the tails and the outer riser
    x2 = min(x_tail - 2.0, min(riser[0] for riser in risers.values()) - 2.0)
    x1 = x2 - 4.0
    for bar in gates:
        drawing.box('Metal2', x1, bar[0] + 0.07, x_tail + 8.0, bar[1] - 0.07)
        drawing.vias('Via2', x1, bar[0] + 0.07, x2, bar[1] - 0.07)
    drawing.box('Metal3', x1, gates[0][0] + 0.07, x2, gates[-1][1] - 0.07)
    drawing.label('Metal3', 'nbias', (x1 + x2) / 2, gates[0][1])
    drawing.label('Metal1', 'vss', x_tail + active / 2, tap_label)

    # join the tail taps beyond the gate bars
    strips = [bar[0] - finger_width - 0.18 - 1.35 for bar in gates]
    drawing.box('Metal1', x_tail - 1.5, strips[0] - 0.13, x_tail - 0.9, strips[-1] + 0.13)
    for strip_y in strips:
        drawing.box('Metal1', x_tail - 1.5, strip_y - 0.13, x_tail + 0.5, strip_y + 0.13)
    return tap_label, (x_tail, x_tail + active)


def ptap_strip(drawing, length):
    return pcell(drawing, 'ptap1', {'w': f'{length:.2f}u', 'l': '0.5u'})


def draw_rb(drawing, trunks, y_bottom):
    """Draw Rb from vcc to each diode base below the side trunks, the outer base lower."""
    rb = pcell(drawing, 'rsil', SIZES['rb'])
    box = rb.dbbox()
    for side, nets in (('left', ('base_pa', 'base_pb')), ('right', ('base_na', 'base_nb'))):
        vcc = trunks[(side, 'vcc')]
        for level, net in enumerate(nets):
            base = trunks[(side, net)]
            x = (base[0] + base[1]) / 2 - (box.left + box.right) / 2
            y = y_bottom - 1.0 - box.top - level * (box.height() + 2.0)
            drawing.place(rb, x, y)
            top = (y + box.top - 0.46, y + box.top - 0.2)
            drawing.vias('Via1', x + 0.02, top[0], x + box.right - 0.2, top[1])
            drawing.box('Metal2', x + 0.02, top[0] - 0.1, x + box.right - 0.2, top[1] + 0.1)
            drawing.vias('Via2', base[0], top[0] - 0.1, base[1], top[1] + 0.1)
            drawing.box('Metal3', base[0], top[0] - 0.1, base[1], y_bottom)
            bottom = (y - 0.33, y - 0.07)
            drawing.vias('Via1', x + 0.02, bottom[0], x + box.right - 0.2, bottom[1])
            drawing.box('Metal2', min(x, vcc[0]), bottom[0] - 0.3, max(x + box.right, vcc[1]), bottom[1] + 0.3)
            drawing.vias('Via2', vcc[0], bottom[0] - 0.3, vcc[1], bottom[1] + 0.3)
            drawing.box('Metal3', vcc[0], bottom[0] - 0.3, vcc[1], y_bottom)


def stub_ohms(sheet, stub_vias, track):
    """Emitter to track: the via arrays and the Metal3 stub up to the track middle."""
    via = SHEET[sheet]['via']
    low, high = track_span(track)
    width = EMITTER[2] - EMITTER[0]
    return via / stub_vias[0] + via / stub_vias[1] + segment_ohms(sheet, 'Metal3', (low + high) / 2, width)


def emitter_resistances(networks, straps, trunks, trunk_vias, reach, stub_vias):
    """Solve each emitter net from its drawn squares and vias."""
    results = {}
    for sheet in SHEET:
        via = SHEET[sheet]['via']
        values = {}
        for net in ('emit_pa', 'emit_na', 'emit_pb', 'emit_nb', 'tail_w', 'tail_z'):
            network = Network()
            devices = {}
            diode = net in straps
            if diode:
                strap = straps[net]
                tap_x = strap['x']
                reference = 'kelvin'
                riser = ('Metal5', 2 * STRAP_HALF, [('kelvin', strap['kelvin'])])
            else:
                key = [key for key in trunks if key[1] == net][0]
                tap_x = sum(trunks[key]) / 2
                reference = 'port'
                riser = ('Metal3', trunks[key][1] - trunks[key][0], [('port', reach[key][0])])

            # stubs and tracks of every row, joined to the strap or trunk
            for y, track, row_devices in networks[net]:
                row = f'{y:.1f}'
                low, high = track_span(track)
                points = [(f'tap{row}', tap_x)]
                for index, (group, x) in enumerate(row_devices):
                    name = f'{group}{row}.{index}'
                    network.add(name, f'track{row}.{index}', stub_ohms(sheet, stub_vias, track))
                    points.append((f'track{row}.{index}', x))
                    devices.setdefault(group, []).append(name)
                ladder(network, sheet, 'Metal4', high - low, points)
                count = strap['vias'][y] if diode else trunk_vias[(net, y)]
                network.add(f'tap{row}', f'riser{row}', via / count)
                riser[2].append((f'riser{row}', y + (low + high) / 2))
            ladder(network, sheet, *riser)

            # a diode array alone, a quad half as half the drop between its halves
            if diode:
                (group, names), = devices.items()
                volts = network.solve(reference, {name: 1.0 / len(names) for name in names})
                values[net] = numpy.mean([volts[name] for name in names])
            else:
                plus, minus = sorted(devices, key=lambda group: not group.endswith('p'))
                currents = {name: 1.0 / len(devices[plus]) for name in devices[plus]}
                currents.update({name: -1.0 / len(devices[minus]) for name in devices[minus]})
                volts = network.solve(reference, currents)
                difference = (numpy.mean([volts[name] for name in devices[plus]])
                              - numpy.mean([volts[name] for name in devices[minus]]))
                values[net] = difference / 2
        results[sheet] = values
    return results


def imbalances(values):
    """Diode minus quad emitter resistance of each half, the larger side."""
    return {half: max(abs(values[diode] - values[nets['quad']]) for diode in nets['diodes'])
            for half, nets in HALVES.items()}


def report(resistances):
    """Print the emitter resistances and write them for the extracted netlist."""
    worst = 0.0
    for sheet, values in resistances.items():
        for net, ohms in sorted(values.items()):
            print(f'core: {sheet} emitter {net} = {ohms:.3f} ohm')
        for half, imbalance in imbalances(values).items():
            print(f'core: {sheet} half {half} diode minus quad imbalance = {imbalance:.3f} ohm')
            worst = max(worst, imbalance)
    path = write_wires('core', resistances['typical'])
    print(f'core: wrote {path}')
    return worst


def main():
    drawing, resistances = build()
    drawing.write()
    worst = report(resistances)
    if worst > IMBALANCE_LIMIT:
        sys.exit(f'core: emitter imbalance {worst:.3f} ohm exceeds {IMBALANCE_LIMIT} ohm')


if __name__ == '__main__':
    main()
