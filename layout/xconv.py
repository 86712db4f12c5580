# X converter layout

import copy
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import SHEET, Drawing, Network, ladder, load_npn, pcell, pya, segment_ohms, write_wires  # noqa: E402

# device sizes, as in blocks/xconv.spice
SIZES = {
    'rx': {'w': '10u', 'l': '3.38u', 'b': '0'},
    'tail': {'w': '500u', 'l': '2u', 'ng': '100'},
}

# 0.1 ohm at 1.25 mA adds 0.125 mV of X offset, a ninth of the 1.1 mV sigma
# of the pair's dVbe, so the wiring stays out of the feedthrough budget.
IMBALANCE_LIMIT = 0.1
SIDE_CURRENT = 1.25e-3

# floorplan in um, rows as in layout/core.py
PITCH_X = 7.2
PITCH_Y = 16.0
TRACK = (1.2, 3.4)
STUB_HALF = 0.5
STUB_END = 3.2
BUS_TOP = [(4.2, 5.0), (6.5, 7.3)]
BUS_BOTTOM = [(-5.0, -4.2), (-7.3, -6.5)]
GAP_SLOTS = 2
JOIN = (0.5, 6.5)
RX_HEAD_HALF = 4.98
RX_BOTTOM = 14.0
TAIL_Y = 26.0
TRUNK_GAP = 2.0

# collector, base and emitter nets, and the emitter track (+1 above, -1 below)
GROUPS = {
    'Qxp': ('tail_w', 'xp', 'xdeg_p', +1),
    'Qxn': ('tail_z', 'xn', 'xdeg_n', -1),
}
ROW_A = ['Qxp', 'Qxn', 'Qxn', 'Qxp'] * 8
ROW_B = ['Qxn', 'Qxp', 'Qxp', 'Qxn'] * 8
ROWS = [ROW_A, ROW_B]
TOP_BUSES = {'tail_w': 0, 'tail_z': 1}
BOTTOM_BUSES = {'xp': 0, 'xn': 1}

# side trunks on Metal3, from the array outwards: (net, width)
LEFT_TRUNKS = [('tail_w', 3.0), ('xp', 1.6), ('nbias', 1.6)]
RIGHT_TRUNKS = [('tail_z', 3.0), ('xn', 1.6), ('vcc', 1.6)]


def slot_x(index, count):
    """Device index in a row to x, leaving the centre slots for Rx."""
    slot = 1 + index + (GAP_SLOTS if index >= count // 2 else 0)
    return slot * PITCH_X


def track_key(y, side):
    return round(y + side * (TRACK[0] + TRACK[1]) / 2, 3)


def draw_npn(drawing, npn, x, y, group, buses):
    """Place one npn13G2 and its collector, base and emitter stubs."""
    drawing.place(npn, x, y)
    collector, base, emitter, side = GROUPS[group]

    # run collector and base stubs on Metal1 into the channels
    for net, channel, strip in ((collector, BUS_TOP, 1.01), (base, BUS_BOTTOM, -1.02)):
        order = (TOP_BUSES if channel is BUS_TOP else BOTTOM_BUSES)[net]
        low, high = channel[order]
        far = high if channel is BUS_TOP else low
        drawing.box('Metal1', x - 0.4, y + strip, x + 0.4, y + far)
        drawing.vias('Via1', x - 0.4, y + low, x + 0.4, y + high)
        buses.setdefault((net, y + low, y + high), []).append(x)

    # run the emitter stub on Metal3 up or down to its track
    drawing.box('Metal3', x - STUB_HALF, y - side * 0.5, x + STUB_HALF, y + side * STUB_END)
    count2 = drawing.vias('Via2', x - STUB_HALF, y - 0.5, x + STUB_HALF, y + 0.5)
    count3 = drawing.vias('Via3', x - STUB_HALF, y + side * TRACK[0], x + STUB_HALF, y + side * STUB_END)
    return count2, count3


def draw_dummy(drawing, npn, ptap, x, y, outward):
    """Place a dummy with collector, base and emitter tied to a substrate tap."""
    drawing.place(npn, x, y)
    drawing.box('Metal1', x - 0.975, y - 1.26, x + 0.975, y + 1.25)
    drawing.place(ptap, x + outward * 4.2 - 0.39, y - 1.0)
    drawing.box('Metal1', x, y - 0.15, x + outward * 4.2, y + 0.15)


def part(drawing, name):
    """Return a drawing of a new cell in the same layout."""
    piece = copy.copy(drawing)
    piece.top = drawing.layout.create_cell(name)
    return piece


def place_turned(drawing, cell, x, y):
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(x, y))))


def draw_tail(drawing):
    """Draw one X tail with its substrate strip and gate bar in a cell of its own."""
    tail = pcell(drawing, 'nmosHV', SIZES['tail'])
    fingers = int(SIZES['tail']['ng'])
    length = float(SIZES['tail']['l'].rstrip('u'))
    finger_width = float(SIZES['tail']['w'].rstrip('u')) / fingers
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    strip = pcell(drawing, 'ptap1', {'w': f'{active:.2f}u', 'l': '0.5u'})
    piece = part(drawing, 'xtail')
    piece.place(tail, 0.0, 0.0)
    piece.place(strip, 0.0, -1.6)

    # tie the sources to the strip and the drains to a narrow Metal2 bus
    drain = (finger_width / 2 - 0.5, finger_width / 2 + 0.5)
    for index in range(fingers + 1):
        x = 0.15 + index * pitch
        if index % 2 == 0:
            piece.box('Metal1', x - 0.08, -1.45, x + 0.08, 0.0)
        else:
            piece.box('Metal1', x - 0.15, drain[0], x + 0.15, drain[1])
            piece.vias('Via1', x - 0.15, drain[0], x + 0.15, drain[1])
    piece.box('Metal2', 0.0, drain[0], active, drain[1])

    # cross the finger ends with a gate bar, strapped on Metal2 at both ends
    bar = (finger_width + 0.18, finger_width + 0.62)
    piece.box('GatPoly', 0.34, bar[0], active - 0.34, bar[1])
    piece.box('ThickGateOx', -0.27, -0.52, active + 0.27, bar[1] + 0.27)
    for index in range(fingers):
        x = 0.34 + index * pitch + length / 2
        piece.box('Cont', x - 0.08, bar[0] + 0.14, x + 0.08, bar[0] + 0.30)
    piece.box('Metal1', 0.34, bar[0] + 0.07, active - 0.34, bar[1] - 0.07)
    piece.box('Metal2', 0.34, bar[0] + 0.07, active - 0.34, bar[1] - 0.07)
    for x1, x2 in ((0.34, 8.0), (active - 8.0, active - 0.34)):
        piece.vias('Via1', x1, bar[0] + 0.07, x2, bar[1] - 0.07)
    return piece.top, active, drain, bar


def draw_half(drawing, turn, x_center, head, tail_drain, tracks):
    """Draw one side's join, riser and Rx stack in xdeg_p coordinates.

    The join is a Metal3 pad under the track nearest the tail. Rx's outer head
    meets it from below and the tail riser leaves it upwards, so the counted
    wiring ends where Rx and the tail meet. turn maps xdeg_p coordinates to
    those of the side being drawn.
    """
    def box(layer, x1, y1, x2, y2):
        drawing.box(layer, *turn(x1, y1), *turn(x2, y2))

    def vias(via, x1, y1, x2, y2):
        return drawing.vias(via, *turn(x1, y1), *turn(x2, y2))

    x1, x2 = x_center - JOIN[1], x_center - JOIN[0]
    near = PITCH_Y + TRACK[0], PITCH_Y + TRACK[1]
    far = TRACK

    # widen the near track downwards and the far one upwards to hold more vias
    near_pad = (near[0] - 1.9, near[1])
    far_pad = (far[0], far[1] + 3.6)
    box('Metal4', x1, near_pad[0], x2, near_pad[1])
    box('Metal4', x1, far_pad[0], x2, far_pad[1])

    # stack the join pad on Rx's outer head under the near track
    box('Metal2', x1, head[0], x2, near[1])
    box('Metal3', x1, near_pad[0], x2, tail_drain[1])
    vias('Via1', max(x1, x_center - RX_HEAD_HALF), head[0], x2, head[1])
    vias('Via2', x1, head[0], x2, near[1])
    count3 = vias('Via3', x1, near_pad[0], x2, near_pad[1])

    # run the riser on Metal5 from the far track to the near one
    box('Metal5', x1, far_pad[0], x2, near_pad[1])
    count_far = vias('Via4', x1, far_pad[0], x2, far_pad[1])
    count_near = vias('Via4', x1, near_pad[0], x2, near_pad[1])

    # land the tail riser on the drain bus
    vias('Via2', x1, tail_drain[0], x2, tail_drain[1])

    # record the track taps in the drawn side's coordinates
    x_tap = turn((x1 + x2) / 2, 0.0)[0]
    near_key = round(turn(0.0, (near[0] + near[1]) / 2)[1], 3)
    far_key = round(turn(0.0, (far[0] + far[1]) / 2)[1], 3)
    tracks[near_key]['taps'].append(('near', x_tap))
    tracks[far_key]['taps'].append(('far', x_tap))
    return {
        'vias': [('near', 'join', count3), ('far', 'riser_far', count_far), ('riser_near', 'near', count_near)],
        'riser': (x2 - x1, [('riser_far', (far[0] + far[1]) / 2), ('riser_near', (near[0] + near[1]) / 2)]),
    }


def draw_rx(drawing, x_center, y_center):
    """Place the Rx halves turned about the centre, join their inner heads and
    return the outer head of the xdeg_p half."""
    rx = pcell(drawing, 'rppd', SIZES['rx'])
    box = rx.dbbox()
    width = box.right - 0.2
    x = x_center - width / 2
    drawing.place(rx, x, RX_BOTTOM)
    place_turned(drawing, rx, 2 * x_center - x, 2 * y_center - RX_BOTTOM)

    # join the inner heads as xdeg_mid on Metal3 through the middle
    inner = (RX_BOTTOM - 0.43, RX_BOTTOM - 0.13)
    low = 2 * y_center - inner[1]
    x1, x2 = x_center - JOIN[1], x_center + JOIN[1]
    for y1, y2, pad in ((inner[0], inner[1], inner[0] - 1.0), (low, low + 0.3, low + 1.3)):
        drawing.vias('Via1', x_center - RX_HEAD_HALF, y1, x_center + RX_HEAD_HALF, y2)
        drawing.box('Metal2', x1, min(y1, pad), x2, max(y2, pad))
        drawing.vias('Via2', x1, min(y1, pad), x2, max(y2, pad))
    drawing.box('Metal3', x1, low, x2, inner[1])
    return RX_BOTTOM + box.top - 0.48, RX_BOTTOM + box.top - 0.18


def build():
    drawing = Drawing('xconv')
    npn = load_npn(drawing)
    ptap = pcell(drawing, 'ptap1', {'w': '0.78u', 'l': '2.0u'})
    count = len(ROW_A)
    x_left = 0.0
    x_right = slot_x(count - 1, count) + PITCH_X
    x_center = x_right / 2
    y_center = (len(ROWS) - 1) * PITCH_Y / 2

    def turn(x, y):
        return 2 * x_center - x, 2 * y_center - y

    # place the npn rows with dummies at the ends
    buses = {}
    tracks = {}
    for row, groups in enumerate(ROWS):
        y = row * PITCH_Y
        draw_dummy(drawing, npn, ptap, x_left, y, -1)
        draw_dummy(drawing, npn, ptap, x_right, y, +1)
        for index, group in enumerate(groups):
            x = slot_x(index, count)
            stub_vias = draw_npn(drawing, npn, x, y, group, buses)
            net, side = GROUPS[group][2], GROUPS[group][3]
            track = tracks.setdefault(track_key(y, side), {'net': net, 'devices': [], 'taps': []})
            track['devices'].append(x)

    # place the tails above and below, the lower one turned
    tail, active, drain, bar = draw_tail(drawing)
    x_tail = x_center - active / 2
    drawing.place(tail, x_tail, TAIL_Y)
    place_turned(drawing, tail, 2 * x_center - x_tail, 2 * y_center - TAIL_Y)
    tail_drain = (TAIL_Y + drain[0], TAIL_Y + drain[1])

    # draw Rx, then each side's join and riser alike
    head = draw_rx(drawing, x_center, y_center)
    wiring = {}
    for net, mapping in (('xdeg_p', lambda x, y: (x, y)), ('xdeg_n', turn)):
        wiring[net] = draw_half(drawing, mapping, x_center, head, tail_drain, tracks)
        wiring[net].update(stub=stub_vias, tracks={})

    # draw the emitter tracks on Metal4
    for key, track in tracks.items():
        xs = track['devices'] + [x for _, x in track['taps']]
        half = (TRACK[1] - TRACK[0]) / 2
        drawing.box('Metal4', min(xs) - STUB_HALF, key - half, max(xs) + STUB_HALF, key + half)
        wiring[track['net']]['tracks'][key] = (track['devices'], track['taps'])

    # draw the side trunks and the row buses that reach them
    array_left = x_left - 3.35 - 1.6
    array_right = x_right + 3.35 + 1.6
    trunks = {}
    for trunk_list, edge, sign in ((LEFT_TRUNKS, array_left, -1), (RIGHT_TRUNKS, array_right, +1)):
        for net, width in trunk_list:
            trunks[net] = tuple(sorted((edge, edge + sign * width)))
            edge += sign * (width + TRUNK_GAP)
    reach = {net: [] for net in trunks}
    for (net, low, high), xs in buses.items():
        t1, t2 = trunks[net]
        drawing.box('Metal2', min(xs + [t1]) - 0.4, low, max(xs + [t2]) + 0.4, high)
        drawing.vias('Via2', t1, low, t2, high)
        reach[net] += [low, high]

    # join nbias to both gate bars
    t1, t2 = trunks['nbias']
    for middle in (TAIL_Y + sum(bar) / 2, 2 * y_center - TAIL_Y - sum(bar) / 2):
        drawing.box('Metal2', t1, middle - 0.5, x_tail + 1.0, middle + 0.5)
        drawing.vias('Via2', t1, middle - 0.5, t2, middle + 0.5)
        reach['nbias'] += [middle - 0.5, middle + 0.5]

    # keep the unused vcc port on a labelled strip
    reach['vcc'] = [min(reach['xn']), max(reach['tail_z'])]
    for net, (x1, x2) in trunks.items():
        drawing.box('Metal3', x1, min(reach[net]), x2, max(reach[net]))
        drawing.label('Metal3', net, (x1 + x2) / 2, (min(reach[net]) + max(reach[net])) / 2)

    # join every substrate tap to the labelled one with Metal1 rails
    strips = [TAIL_Y - 1.35, 2 * y_center - TAIL_Y + 1.35]
    for rail in (x_left - 4.2, x_right + 4.2):
        drawing.box('Metal1', rail - 0.3, strips[1] - 0.13, rail + 0.3, strips[0] + 0.13)
    for strip_y in strips:
        drawing.box('Metal1', x_left - 4.5, strip_y - 0.13, x_right + 4.5, strip_y + 0.13)
    drawing.label('Metal1', 'vss', x_center, strips[0])
    return drawing, wiring


def side_ohms(sheet, wiring):
    """Solve one emitter net from its drawn squares and vias.

    Every instance draws the same current, and the result is the mean emitter
    voltage above the join per ampere of the whole side.
    """
    via = SHEET[sheet]['via']
    count2, count3 = wiring['stub']
    stub = via / count2 + via / count3 + segment_ohms(sheet, 'Metal3', (TRACK[0] + STUB_END) / 2, 2 * STUB_HALF)
    network = Network()
    emitters = []
    for key, (devices, taps) in sorted(wiring['tracks'].items()):
        points = list(taps)
        for index, x in enumerate(devices):
            name = f'e{key}.{index}'
            network.add(name, f't{key}.{index}', stub)
            points.append((f't{key}.{index}', x))
            emitters.append(name)
        ladder(network, sheet, 'Metal4', TRACK[1] - TRACK[0], points)
    for a, b, count in wiring.get('vias', []):
        network.add(a, b, via / count)
    if 'riser' in wiring:
        width, points = wiring['riser']
        ladder(network, sheet, 'Metal5', width, points)
    volts = network.solve('join', {name: 1.0 / len(emitters) for name in emitters})
    return float(numpy.mean([volts[name] for name in emitters]))


def report(wiring):
    """Print both emitter nets and their imbalance, and write the typical values."""
    worst = 0.0
    values = {}
    for sheet in SHEET:
        values[sheet] = {net: side_ohms(sheet, wiring[net]) for net in ('xdeg_p', 'xdeg_n')}
        for net, ohms in sorted(values[sheet].items()):
            print(f'xconv: {sheet} emitter {net} = {ohms:.4f} ohm')
        imbalance = abs(values[sheet]['xdeg_p'] - values[sheet]['xdeg_n'])
        offset = imbalance * SIDE_CURRENT * 1e3
        print(f'xconv: {sheet} imbalance = {imbalance:.4f} ohm, X offset = {offset:.4f} mV')
        worst = max(worst, imbalance)
    write_wires('xconv', values['typical'])
    return worst


def main():
    drawing, wiring = build()
    drawing.write()
    worst = report(wiring)
    if worst > IMBALANCE_LIMIT:
        sys.exit(f'xconv: emitter imbalance {worst:.4f} ohm exceeds {IMBALANCE_LIMIT} ohm')


if __name__ == '__main__':
    main()
