# Output load layout

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import SHEET, Drawing, Network, ladder, load_npn, pcell, segment_ohms, write_wires  # noqa: E402

# device sizes, as in blocks/load.spice; each sink is drawn as four quarters
SIZES = {
    'rcm': {'w': '20u', 'l': '3.58u', 'b': '0'},
    'rl': {'w': '10u', 'l': '9.35u', 'b': '0'},
    'sink': {'w': '60u', 'l': '2u', 'ng': '12'},
}
SINK_ROWS = 4

# 50 mohm carries 30 uV of offset at the follower current and 60 uV at the RL current
IMBALANCE_LIMIT = 0.05

# floorplan in um, with the block's axis at x = 0 and the follower row at y = 0
PITCH_X = 7.2
FOLLOWERS = 8
EMITTER = (-0.925, -0.78, 0.925, 0.77)
TRACK = (-0.785, 3.4)
VCC_BUS = (4.2, 5.0)
SPINE = 1.0
RISER_HALF = 1.0
RL_Y = -13.6
JUMPER_HALF = 0.25
HEAD_GAP = 2.0
SINK_X = 2.0
SINK_Y = 8.5
SINK_PITCH = 9.62
STRAP_HALF = 0.5

# The base buses run on Metal2 straight over the cells' base pins, so coll_p and
# coll_n carry no stubs. The bus stops 5 nm short of the pin's top edge to keep
# the 0.24 um Metal2 space to the emitter plate.
BASE_PIN = (-1.26, -1.02)
BASE_PIN_HALF = 0.975
BASE_BUS = (-1.26, -1.025)


def both(function, layer, x1, y1, x2, y2):
    """Draw a box on the n side and its mirror image on the p side."""
    function(layer, x1, y1, x2, y2)
    return function(layer, -x2, y1, -x1, y2)


def follower_xs(sign):
    return [sign * (PITCH_X / 2 + index * PITCH_X) for index in range(FOLLOWERS)]


def riser_x():
    xs = follower_xs(+1)
    return (xs[0] + xs[-1]) / 2


def build():
    drawing = Drawing('load')
    npn = load_npn(drawing)
    ptap = pcell(drawing, 'ptap1', {'w': '0.78u', 'l': '2.0u'})
    box, vias = drawing.box, drawing.vias
    xs = follower_xs(+1)
    x_dummy = xs[-1] + PITCH_X
    x_tap = x_dummy + 4.2
    x_riser = riser_x()

    # place the followers with emitter vias to the Metal3 track, collector stubs and base pins onto the bus
    emitter_vias = 0
    for x in xs:
        drawing.place(npn, x, 0.0)
        drawing.place(npn, -x, 0.0)
        emitter_vias = both(vias, 'Via2', x + EMITTER[0], EMITTER[1], x + EMITTER[2], EMITTER[3])
        both(box, 'Metal1', x - 0.4, 1.01, x + 0.4, VCC_BUS[1])
        both(vias, 'Via1', x - 0.4, VCC_BUS[0], x + 0.4, VCC_BUS[1])
        both(vias, 'Via1', x - BASE_PIN_HALF + 0.075, BASE_PIN[0], x + BASE_PIN_HALF - 0.075, BASE_PIN[1])
    track = (xs[0] + EMITTER[0], xs[-1] + EMITTER[2])
    both(box, 'Metal3', track[0], TRACK[0], track[1], TRACK[1])
    box('Metal2', -xs[-1] - 0.4, VCC_BUS[0], xs[-1] + 0.4, VCC_BUS[1])
    bus = (xs[0] - BASE_PIN_HALF, xs[-1] + BASE_PIN_HALF)
    both(box, 'Metal2', bus[0], BASE_BUS[0], bus[1], BASE_BUS[1])

    # place dummies at the row ends, tied to their substrate taps
    for sign in (-1, +1):
        x = sign * x_dummy
        drawing.place(npn, x, 0.0)
        box('Metal1', x - 0.975, -1.26, x + 0.975, 1.25)
        drawing.place(ptap, sign * x_tap - 0.39, -1.0)
        box('Metal1', x, -0.15, sign * x_tap, 0.15)

    # place the RL halves just under the row, each head centred on the gap after the first follower
    rl = pcell(drawing, 'rppd', SIZES['rl'])
    rl_box = rl.dbbox()
    rl_width = rl_box.right - 0.2
    x_jumper = xs[0] + PITCH_X / 2
    rl_x = x_jumper - rl_width / 2
    drawing.place(rl, rl_x, RL_Y)
    drawing.place(rl, -rl_x, RL_Y, mirror=True)
    rl_top = (RL_Y + rl_box.top - 0.48, RL_Y + rl_box.top - 0.18)
    rl_bottom = (RL_Y - 0.43, RL_Y - 0.13)

    # join each head to its base bus with one narrow Metal1 jumper between two cells
    both(box, 'Metal1', x_jumper - JUMPER_HALF, rl_top[0], x_jumper + JUMPER_HALF, BASE_PIN[1])
    both(vias, 'Via1', x_jumper - JUMPER_HALF, BASE_PIN[0], x_jumper + JUMPER_HALF, BASE_PIN[1])
    y_head = (rl_top[0] + rl_top[1]) / 2
    drawing.label('Metal1', 'coll_n', x_jumper, y_head)
    drawing.label('Metal1', 'coll_p', -x_jumper, y_head)

    # place Rcm on the axis below and join its upper contacts to the RL bottoms with one Metal1 plate
    rcm = pcell(drawing, 'rppd', SIZES['rcm'])
    rcm_box = rcm.dbbox()
    rcm_width = rcm_box.right - 0.2
    y_rcm = rl_bottom[0] - HEAD_GAP - (rcm_box.top - 0.18)
    drawing.place(rcm, -rcm_width / 2, y_rcm)
    rcm_top = (y_rcm + rcm_box.top - 0.48, y_rcm + rcm_box.top - 0.18)
    plate = (-rl_x - rl_width + 0.02, rcm_top[0], rl_x + rl_width - 0.02, rl_bottom[1])
    contacts = (-rcm_width / 2 + 0.02, rcm_width / 2 - 0.02)
    box('Metal1', *plate)

    # run the vcc spine on the axis from Rcm's lower contacts to the collector bus
    rcm_bottom = (y_rcm - 0.43, y_rcm - 0.13)
    vias('Via1', contacts[0], rcm_bottom[0], contacts[1], rcm_bottom[1])
    pad = (y_rcm - 2.0, rcm_bottom[1] + 0.2)
    box('Metal2', -rcm_width / 2, pad[0], rcm_width / 2, pad[1])
    vias('Via2', -SPINE, pad[0], SPINE, rcm_bottom[0] - 0.3)
    box('Metal3', -SPINE, pad[0], SPINE, VCC_BUS[1])
    vias('Via2', -SPINE, VCC_BUS[0], SPINE, VCC_BUS[1])
    drawing.label('Metal2', 'vcc', 0.0, (VCC_BUS[0] + VCC_BUS[1]) / 2)

    y_top, drains = draw_sinks(drawing, x_tap)

    # run the output risers from the track middle to every drain bus
    both(box, 'Metal3', x_riser - RISER_HALF, TRACK[0], x_riser + RISER_HALF, drains[-1][1])
    for drain in drains:
        both(vias, 'Via2', x_riser - RISER_HALF, drain[0], x_riser + RISER_HALF, drain[1])
    y_label = (TRACK[0] + TRACK[1]) / 2
    drawing.label('Metal3', 'outn', x_riser, y_label)
    drawing.label('Metal3', 'outp', -x_riser, y_label)

    # join the dummy taps to the sink taps with substrate rails
    both(box, 'Metal1', x_tap - 0.3, -1.0, x_tap + 0.3, y_top)

    geometry = {
        'emitter_vias': emitter_vias,
        'track_width': TRACK[1] - TRACK[0],
        'followers': {'outp': follower_xs(-1), 'outn': xs},
        'taps': {'outp': -x_riser, 'outn': x_riser},
        'plate': plate,
        'contacts': contacts,
        'rl': {'top/coll_p': -x_jumper, 'top/coll_n': x_jumper},
        'rl_width': rl_width,
    }
    return drawing, geometry


def draw_sinks(drawing, x_rail):
    """Draw the follower sinks in mirrored rows, return the top tap and the drain buses."""
    box, vias = drawing.box, drawing.vias
    sink = pcell(drawing, 'nmosHV', SIZES['sink'])
    fingers = int(SIZES['sink']['ng'])
    length = float(SIZES['sink']['l'].rstrip('u'))
    finger_width = float(SIZES['sink']['w'].rstrip('u')) / fingers
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    x_end = SINK_X + active
    strip = pcell(drawing, 'ptap1', {'w': f'{2 * x_end:.2f}u', 'l': '0.5u'})
    drains, bars = [], []
    for row in range(SINK_ROWS):
        y = SINK_Y + row * SINK_PITCH
        drawing.place(sink, SINK_X, y)
        drawing.place(sink, -SINK_X, y, mirror=True)

        # lay one substrate strip under both halves, out to the rails
        drawing.place(strip, -x_end, y - 1.6)
        tap_y = y - 1.35
        both(box, 'Metal1', x_end - 0.3, tap_y - 0.13, x_rail + 0.3, tap_y + 0.13)

        # take the sources down to the strip and the drains up to a narrow Metal2 bus
        drain = (y + finger_width / 2 - 0.5, y + finger_width / 2 + 0.5)
        for index in range(fingers + 1):
            x = SINK_X + 0.15 + index * pitch
            if index % 2 == 0:
                both(box, 'Metal1', x - 0.08, y - 1.45, x + 0.08, y)
            else:
                both(box, 'Metal1', x - 0.15, drain[0], x + 0.15, drain[1])
                both(vias, 'Via1', x - 0.15, drain[0], x + 0.15, drain[1])
        both(box, 'Metal2', SINK_X, drain[0], x_end, drain[1])
        drains.append(drain)

        # cross the finger ends with a gate bar, strapped in Metal1 across the axis
        bar = (y + finger_width + 0.18, y + finger_width + 0.62)
        both(box, 'GatPoly', SINK_X + 0.34, bar[0], x_end - 0.34, bar[1])
        both(box, 'ThickGateOx', SINK_X - 0.27, y - 0.52, x_end + 0.27, bar[1] + 0.27)
        for index in range(fingers):
            x = SINK_X + 0.34 + index * pitch + length / 2
            both(box, 'Cont', x - 0.08, bar[0] + 0.14, x + 0.08, bar[0] + 0.30)
        box('Metal1', -x_end + 0.34, bar[0] + 0.07, x_end - 0.34, bar[1] - 0.07)
        vias('Via1', -STRAP_HALF, bar[0] + 0.07, STRAP_HALF, bar[1] - 0.07)
        bars.append(bar)

    # join the gate bars with the nbias strap on the axis
    box('Metal2', -STRAP_HALF, bars[0][0] + 0.07, STRAP_HALF, bars[-1][1] - 0.07)
    drawing.label('Metal2', 'nbias', 0.0, (bars[0][0] + bars[0][1]) / 2)
    drawing.label('Metal1', 'vss', 0.0, SINK_Y - 1.35)
    return SINK_Y + (SINK_ROWS - 1) * SINK_PITCH - 1.35 + 0.13, drains


def emitter_ohms(sheet, xs, tap, vias, width):
    """Mean drop from the emitters of one side to its riser, 1 A shared by the instances."""
    network = Network()
    points = [('tap', tap)]
    for index, x in enumerate(xs):
        network.add(f'emitter{index}', f'track{index}', SHEET[sheet]['via'] / vias)
        points.append((f'track{index}', x))
    ladder(network, sheet, 'Metal3', width, points)
    volts = network.solve('tap', {f'emitter{index}': 1.0 / len(xs) for index in range(len(xs))})
    return float(numpy.mean([volts[f'emitter{index}'] for index in range(len(xs))]))


def plate_ohms(sheet, plate, ends, end_width, slices=20, contacts=None):
    """Drop from each RL end to the mean of Rcm's contact row across the Metal1 plate.

    Every end carries 1 A and Rcm takes the sum evenly along its contact row
    (the plate's width unless given), so each value holds the end's own path and
    its share of the spreading.
    """
    x1, y1, x2, y2 = plate
    first, last = contacts or (x1, x2)
    height = y2 - y1
    pitch = (last - first) / slices
    network = Network()
    points = []
    for index in range(slices):
        x = first + (index + 0.5) * pitch
        network.add(f'rcm{index}', f'row{index}', segment_ohms(sheet, 'Metal1', height / 2, pitch))
        points.append((f'row{index}', x))
    for name, x in ends.items():
        network.add(name, f'row_{name}', segment_ohms(sheet, 'Metal1', height / 2, end_width))
        points.append((f'row_{name}', x))
    ladder(network, sheet, 'Metal1', height, points)
    currents = {name: 1.0 for name in ends}
    currents.update({f'rcm{index}': -len(ends) / slices for index in range(slices)})
    volts = network.solve('rcm0', currents)
    contact = numpy.mean([volts[f'rcm{index}'] for index in range(slices)])
    return {name: float(volts[name] - contact) for name in ends}


def wire_resistances(geometry):
    results = {}
    for sheet in SHEET:
        values = {}
        for net, xs in geometry['followers'].items():
            values[net] = emitter_ohms(sheet, xs, geometry['taps'][net], geometry['emitter_vias'],
                                       geometry['track_width'])
        values.update(plate_ohms(sheet, geometry['plate'], geometry['rl'], geometry['rl_width'],
                                 contacts=geometry['contacts']))
        results[sheet] = values
    return results


def report(resistances):
    """Print the wire resistances and write the typical ones for the extracted netlist."""
    worst = 0.0
    for sheet, values in resistances.items():
        for net, ohms in sorted(values.items()):
            print(f'load: {sheet} wire {net} = {ohms:.4f} ohm')
        for name, pair in (('emitter', ('outp', 'outn')), ('top', ('top/coll_p', 'top/coll_n'))):
            imbalance = abs(values[pair[0]] - values[pair[1]])
            print(f'load: {sheet} {name} imbalance = {imbalance:.4f} ohm')
            worst = max(worst, imbalance)
    path = write_wires('load', resistances['typical'])
    print(f'load: wrote {path}')
    return worst


def main():
    drawing, geometry = build()
    drawing.write()
    worst = report(wire_resistances(geometry))
    if worst > IMBALANCE_LIMIT:
        sys.exit(f'load: wire imbalance {worst:.4f} ohm exceeds {IMBALANCE_LIMIT} ohm')


if __name__ == '__main__':
    main()
