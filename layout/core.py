# Translinear core layout

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import OUT, SHEET, Drawing, Network, ladder, load_npn, pcell, pya, segment_ohms, write_wires  # noqa: E402

# device sizes, as in blocks/core.spice
SIZES = {
    'ry': {'w': '10u', 'l': '5.1u', 'b': '0'},
    'rb': {'w': '8u', 'l': '19u'},
    'cry': {'w': '10u', 'l': '10u'},
    'tail': {'w': '500u', 'l': '2u', 'ng': '100'},
}

IMBALANCE_LIMIT = 1.0

# floorplan in um
PITCH_X = 7.2
PITCH_Y = 16.0
TRACK = (1.2, 3.4)
STUB_HALF = 0.5
STUB_END = 3.2
BUS_TOP = [(4.2, 5.0), (6.5, 7.3)]
BUS_BOTTOM = [(-5.0, -4.2), (-7.3, -6.5)]
STRAP_HALF = 5.0
STRAP_OFFSET = 5.5

# instance groups of blocks/core.spice: collector, base and emitter nets, and
# the emitter track (+1 above the emitters, -1 below)
GROUPS = {
    'Qdp': ('vcc', 'base_p', 'emit_p', +1),
    'Qdn': ('vcc', 'base_n', 'emit_n', -1),
    'Qap': ('coll_p', 'emit_p', 'tail_w', +1),
    'Qan': ('coll_n', 'emit_n', 'tail_w', +1),
    'Qbp': ('coll_n', 'emit_p', 'tail_z', -1),
    'Qbn': ('coll_p', 'emit_n', 'tail_z', -1),
    'Qyp': ('emit_p', 'ycp', 'ydeg_p', +1),
    'Qyn': ('emit_n', 'ycn', 'ydeg_n', -1),
}
DIODE_ROW = ['Qdp', 'Qdn', 'Qdn', 'Qdp'] * 4
QUAD_HALF = ['Qap', 'Qbn', 'Qan', 'Qbp', 'Qbp', 'Qan', 'Qbn', 'Qap']
QUAD_ROW = QUAD_HALF + QUAD_HALF[::-1]
Y_ROW = ['Qyp', 'Qyn', 'Qyn', 'Qyp'] * 2
ARRAY_ROWS = [QUAD_ROW, DIODE_ROW, QUAD_ROW, QUAD_ROW, DIODE_ROW, QUAD_ROW]

# bus order in the channels, nearest first
TOP_BUSES = {'vcc': 0, 'coll_p': 0, 'coll_n': 1, 'emit_p': 0, 'emit_n': 1}
BOTTOM_BUSES = {'base_p': 0, 'base_n': 1, 'emit_p': 0, 'emit_n': 1, 'ycp': 0, 'ycn': 1}

# side trunks on Metal3, from the array outwards: (net, width)
LEFT_TRUNKS = [('tail_w', 3.0), ('coll_p', 1.6), ('emit_p', 1.6), ('base_p', 1.6), ('vcc', 1.6)]
RIGHT_TRUNKS = [('tail_z', 3.0), ('coll_n', 1.6), ('emit_n', 1.6), ('base_n', 1.6), ('vcc', 1.6)]
TRUNK_GAP = 2.0


def draw_npn(drawing, npn, x, y, group, sides, wiring):
    """Place one npn13G2 and its collector, base and emitter stubs."""
    drawing.place(npn, x, y)
    collector, base, emitter, side = GROUPS[group]

    # collector and base stubs on Metal1 into the channels
    for net, buses, strip in ((collector, BUS_TOP, 1.01), (base, BUS_BOTTOM, -1.02)):
        order = (TOP_BUSES if buses is BUS_TOP else BOTTOM_BUSES)[net]
        low, high = buses[order]
        far = high if buses is BUS_TOP else low
        drawing.box('Metal1', x - 0.4, y + strip, x + 0.4, y + far)
        drawing.vias('Via1', x - 0.4, y + low, x + 0.4, y + high)
        wiring.setdefault((y, buses is BUS_TOP, order), set()).add(net)

    # emitter stub, mirrored for the lower track
    drawing.box('Metal3', x - STUB_HALF, y - side * 0.5, x + STUB_HALF, y + side * STUB_END)
    count2 = drawing.vias('Via2', x - STUB_HALF, y - 0.5, x + STUB_HALF, y + 0.5)
    count3 = drawing.vias('Via3', x - STUB_HALF, y + side * TRACK[0], x + STUB_HALF, y + side * STUB_END)
    sides.setdefault((y, side), []).append((group, x))
    return count2, count3


def draw_dummy(drawing, npn, ptap, x, y, outward):
    """Place a dummy with collector, base and emitter tied to a substrate tap."""
    drawing.place(npn, x, y)
    drawing.box('Metal1', x - 0.975, y - 1.26, x + 0.975, y + 1.25)
    tap_x = x + outward * 4.2 - 0.39
    drawing.place(ptap, tap_x, y - 1.0)
    drawing.box('Metal1', x, y - 0.15, x + outward * 4.2, y + 0.15)
    return tap_x + 0.39, y


def draw_row(drawing, npn, ptap, groups, x_left, y, sides, wiring):
    slots = len(groups) + 2
    draw_dummy(drawing, npn, ptap, x_left, y, -1)
    draw_dummy(drawing, npn, ptap, x_left + (slots - 1) * PITCH_X, y, +1)
    for index, group in enumerate(groups):
        counts = draw_npn(drawing, npn, x_left + (index + 1) * PITCH_X, y, group, sides, wiring)
    return counts


def build():
    drawing = Drawing()
    npn = load_npn(drawing)
    ptap = pcell(drawing, 'ptap1', {'w': '0.78u', 'l': '2.0u'})
    slots = len(QUAD_ROW) + 2
    x_left = 0.0
    x_right = (slots - 1) * PITCH_X
    x_center = x_right / 2
    array_left = x_left - 3.35 - 1.6
    array_right = x_right + 3.35 + 1.6

    # npn arrays
    sides = {}
    wiring = {}
    for index, groups in enumerate(ARRAY_ROWS):
        stub_vias = draw_row(drawing, npn, ptap, groups, x_left, index * PITCH_Y, sides, wiring)
    y_row = len(ARRAY_ROWS) * PITCH_Y
    pair_left = x_center - (len(Y_ROW) + 1) / 2 * PITCH_X
    draw_row(drawing, npn, ptap, Y_ROW, pair_left, y_row, sides, wiring)
    pair_right = pair_left + (len(Y_ROW) + 1) * PITCH_X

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
        if y >= y_row:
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

    # emitter tracks on Metal4
    networks = {}
    trunk_vias = {}
    for (y, side), devices in sides.items():
        net = GROUPS[devices[0][0]][2]
        low, high = sorted((side * TRACK[0], side * TRACK[1]))
        xs = [x for _, x in devices]
        if net in ('tail_w', 'tail_z'):
            key = trunk_of(net)[0]
            x1, x2 = trunks[key]
            xs += [x1, x2]
            trunk_vias[(net, y)] = drawing.vias('Via3', x1, y + low, x2, y + high)
            reach[key].append(y + (low + high) / 2)
        elif net in ('ydeg_p', 'ydeg_n'):
            xs.append(pair_left - 5.5 if net == 'ydeg_p' else pair_right + 5.5)
        drawing.box('Metal4', min(xs) - STUB_HALF, y + low, max(xs) + STUB_HALF, y + high)
        networks.setdefault(net, []).append((y, side, devices))

    # diode straps on Metal5 with the Kelvin point between rows 2 and 3
    y_kelvin = 2.5 * PITCH_Y
    straps = {}
    for net, sign in (('emit_p', -1), ('emit_n', +1)):
        x1 = x_center + sign * STRAP_OFFSET - STRAP_HALF
        x2 = x_center + sign * STRAP_OFFSET + STRAP_HALF
        ys = []
        for y, side, _ in networks[net]:
            low, high = sorted((side * TRACK[0], side * TRACK[1]))
            drawing.box('Metal4', x1, y + low, x2, y + high)
            straps[(net, y)] = drawing.vias('Via4', x1, y + low, x2, y + high)
            ys.append(y + side * (TRACK[0] + TRACK[1]) / 2)
        drawing.box('Metal5', x1, min(ys) - 1.1, x2, max(ys) + 1.1)
        straps[net] = (x1, x2, ys)

        # sense line to the quad bases, carrying base current only
        key = trunk_of(net)[0]
        t1, t2 = trunks[key]
        drawing.box('Metal5', min(x1, t1), y_kelvin - 0.8, max(x2, t2), y_kelvin + 0.8)
        drawing.stack('Metal3', 'Metal5', t1, y_kelvin - 0.8, t2, y_kelvin + 0.8)
        reach[key].append(y_kelvin)

        # Y collector line on TopMetal1 from the Kelvin point
        line1, line2 = x_center + sign * STRAP_OFFSET - 1.0, x_center + sign * STRAP_OFFSET + 1.0
        drawing.box('TopMetal1', line1, y_kelvin - 0.8, line2, y_row + BUS_TOP[TOP_BUSES[net]][1])
        drawing.vias('TopVia1', line1, y_kelvin - 0.8, line2, y_kelvin + 0.8)
        low, high = BUS_TOP[TOP_BUSES[net]]
        drawing.stack('Metal3', 'TopMetal1', line1, y_row + low - 0.5, line2, y_row + high + 0.5)
        drawing.vias('Via2', line1, y_row + low, line2, y_row + high)

    # Y row buses, ydeg risers, resistors, zero capacitor and tails
    for (y, top, order), nets in wiring.items():
        if y < y_row:
            continue
        low, high = (BUS_TOP if top else BUS_BOTTOM)[order]
        for net in nets:
            drawing.box('Metal2', pair_left + PITCH_X - 0.4, y + low, pair_right - PITCH_X + 0.4, y + high)
            if net in ('ycp', 'ycn'):
                drawing.label('Metal2', net, pair_left + PITCH_X, y + (low + high) / 2)
    tap_y, tail_span = draw_y_loads(drawing, x_center, pair_left, pair_right, y_row)

    # substrate rails on Metal1 join every tap to the labelled one
    for rail, row_tap in ((x_left - 4.2, pair_left - 4.2), (x_right + 4.2, pair_right + 4.2)):
        drawing.box('Metal1', rail - 0.3, 0.0, rail + 0.3, tap_y + 0.13)
        drawing.box('Metal1', min(rail, row_tap) - 0.3, y_row - 0.3, max(rail, row_tap) + 0.3, y_row + 0.3)
    drawing.box('Metal1', min(x_left - 4.5, tail_span[0]), tap_y - 0.13, max(x_right + 4.5, tail_span[1]), tap_y + 0.13)

    # trunks
    ports = {'tail_w', 'tail_z', 'coll_p', 'coll_n', 'base_p', 'base_n', 'vcc'}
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

    resistances = emitter_resistances(networks, straps, trunks, trunk_vias, reach, stub_vias, y_kelvin)
    return drawing, resistances


def draw_y_loads(drawing, x_center, pair_left, pair_right, y_row):
    """Draw Ry, the zero capacitor and the Y tails above the Y row."""
    left = (pair_left - 6.0, pair_left - 4.0)
    right = (pair_right + 4.0, pair_right + 6.0)

    # Ry halves, mirrored about the centre
    ry = pcell(drawing, 'rppd', SIZES['ry'])
    ry_box = ry.dbbox()
    width = ry_box.right - 0.2
    y_ry = y_row + 9.0
    drawing.place(ry, x_center - 8.0 - width, y_ry)
    drawing.place(ry, x_center + 8.0, y_ry)
    top_strip = (y_ry + ry_box.top - 0.48, y_ry + ry_box.top - 0.18)
    bottom_strip = (y_ry - 0.43, y_ry - 0.13)
    drawing.box('Metal1', x_center - 8.0 - width + 0.02, top_strip[0], x_center + 8.0 + width - 0.02, top_strip[1])
    for x1, x2, riser in ((x_center - 8.0 - width, x_center - 8.0, left), (x_center + 8.0, x_center + 8.0 + width, right)):
        drawing.vias('Via1', x1 + 0.02, bottom_strip[0], x2 - 0.02, bottom_strip[1])
        drawing.box('Metal2', min(x1, riser[0]), bottom_strip[0] - 0.2, max(x2, riser[1]), bottom_strip[1] + 0.2)
        drawing.vias('Via2', riser[0], bottom_strip[0] - 0.2, riser[1], bottom_strip[1] + 0.2)

    # zero capacitor above Ry, top plate on ydeg_p
    cap = pcell(drawing, 'cmim', SIZES['cry'])
    cap_box = cap.dbbox()
    y_cap = y_ry + ry_box.top + 2.0 - cap_box.bottom
    x_cap = x_center - (cap_box.left + cap_box.right) / 2
    drawing.place(cap, x_cap, y_cap)
    plate = cap_box.moved(pya.DVector(x_cap, y_cap))
    middle = (plate.bottom + plate.top) / 2
    drawing.box('TopMetal1', left[0], middle - 1.0, (plate.left + plate.right) / 2, middle + 1.0)
    drawing.stack('Metal3', 'TopMetal1', left[0], middle - 1.0, left[1], middle + 1.0)
    drawing.box('Metal5', plate.right - 0.6, middle - 1.0, right[1], middle + 1.0)
    drawing.stack('Metal3', 'Metal5', right[0], middle - 1.0, right[1], middle + 1.0)

    # tails, drains on Metal2 to the risers, sources to a substrate strip
    tail = pcell(drawing, 'nmosHV', SIZES['tail'])
    tail_box = tail.dbbox()
    fingers = int(SIZES['tail']['ng'])
    length = float(SIZES['tail']['l'].rstrip('u'))
    finger_width = float(SIZES['tail']['w'].rstrip('u')) / fingers
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    strip = ptap_strip(drawing, active)
    x_tail = x_center - active / 2
    y_tail = plate.top + 3.0
    gates = []
    tap_label = y_tail - 1.35
    for riser in (left, right):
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
        riser_top = drain[1]
        drawing.box('Metal3', riser[0], y_row + (TRACK[0] if riser is left else -TRACK[1]), riser[1], riser_top)
        drawing.vias('Via3', riser[0], y_row + (TRACK[0] if riser is left else -TRACK[1]),
                     riser[1], y_row + (TRACK[1] if riser is left else -TRACK[0]))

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

    # nbias joins both gate bars left of the tails and the ydeg_p riser
    x2 = min(x_tail - 2.0, left[0] - 2.0)
    x1 = x2 - 4.0
    for bar in gates:
        drawing.box('Metal2', x1, bar[0] + 0.07, x_tail + 8.0, bar[1] - 0.07)
        drawing.vias('Via2', x1, bar[0] + 0.07, x2, bar[1] - 0.07)
    drawing.box('Metal3', x1, gates[0][0] + 0.07, x2, gates[1][1] - 0.07)
    drawing.label('Metal3', 'nbias', (x1 + x2) / 2, gates[0][1])
    drawing.label('Metal1', 'vss', x_tail + active / 2, tap_label)

    # join the tail taps beyond the gate bars
    strips = [bar[0] - finger_width - 0.18 - 1.35 for bar in gates]
    drawing.box('Metal1', x_tail - 1.5, strips[0] - 0.13, x_tail - 0.9, strips[1] + 0.13)
    for strip_y in strips:
        drawing.box('Metal1', x_tail - 1.5, strip_y - 0.13, x_tail + 0.5, strip_y + 0.13)
    return tap_label, (x_tail, x_tail + active)


def ptap_strip(drawing, length):
    return pcell(drawing, 'ptap1', {'w': f'{length:.2f}u', 'l': '0.5u'})


def draw_rb(drawing, trunks, y_bottom):
    """Draw Rb from vcc to each diode base below the side trunks."""
    rb = pcell(drawing, 'rsil', SIZES['rb'])
    box = rb.dbbox()
    for side in ('left', 'right'):
        base = trunks[(side, 'base_p' if side == 'left' else 'base_n')]
        vcc = trunks[(side, 'vcc')]
        x = (base[0] + base[1]) / 2 - (box.left + box.right) / 2
        y = y_bottom - 1.0 - box.top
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


def emitter_resistances(networks, straps, trunks, trunk_vias, reach, stub_vias, y_kelvin):
    """Solve each emitter net from its drawn squares and vias."""
    results = {}
    for sheet in SHEET:
        via = SHEET[sheet]['via']
        stub = via / stub_vias[0] + via / stub_vias[1] + segment_ohms(
            sheet, 'Metal3', (TRACK[0] + STUB_END) / 2, 2 * STUB_HALF)
        values = {}
        for net in ('emit_p', 'emit_n', 'tail_w', 'tail_z'):
            network = Network()
            devices = {}
            diode = net in ('emit_p', 'emit_n')
            if diode:
                x1, x2, _ = straps[net]
                tap_x = (x1 + x2) / 2
                reference = 'kelvin'
                riser = ('Metal5', 2 * STRAP_HALF, [('kelvin', y_kelvin)])
            else:
                key = [key for key in trunks if key[1] == net][0]
                tap_x = sum(trunks[key]) / 2
                reference = 'port'
                riser = ('Metal3', trunks[key][1] - trunks[key][0], [('port', reach[key][0])])

            # stubs and tracks of every row, joined to the strap or trunk
            for y, side, row_devices in networks[net]:
                row = f'{y:.1f}'
                points = [(f'tap{row}', tap_x)]
                for index, (group, x) in enumerate(row_devices):
                    name = f'{group}{row}.{index}'
                    network.add(name, f'track{row}.{index}', stub)
                    points.append((f'track{row}.{index}', x))
                    devices.setdefault(group, []).append(name)
                ladder(network, sheet, 'Metal4', TRACK[1] - TRACK[0], points)
                count = straps[(net, y)] if diode else trunk_vias[(net, y)]
                network.add(f'tap{row}', f'riser{row}', via / count)
                riser[2].append((f'riser{row}', y + side * (TRACK[0] + TRACK[1]) / 2))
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


def report(resistances):
    """Print the emitter resistances and write them for the extracted netlist."""
    worst = 0.0
    for sheet, values in resistances.items():
        for net, ohms in sorted(values.items()):
            print(f'core: {sheet} emitter {net} = {ohms:.3f} ohm')
        imbalance = max(abs(values[d] - values[q]) for d in ('emit_p', 'emit_n') for q in ('tail_w', 'tail_z'))
        print(f'core: {sheet} diode minus quad imbalance = {imbalance:.3f} ohm')
        worst = max(worst, imbalance)
    write_wires('core', resistances['typical'])
    return worst


def main():
    drawing, resistances = build()
    drawing.write()
    worst = report(resistances)
    if worst > IMBALANCE_LIMIT:
        sys.exit(f'core: emitter imbalance {worst:.3f} ohm exceeds {IMBALANCE_LIMIT} ohm')


if __name__ == '__main__':
    main()
