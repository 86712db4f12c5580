# Calibration switch layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, pcell  # noqa: E402

# device sizes, as in blocks/cal_switch.spice
GATE_N = {'w': '72u', 'l': '0.45u', 'ng': '12'}
GATE_P = {'w': '12u', 'l': '0.45u', 'ng': '2'}
BUFFERS = {
    'cal': {'first_n': '2u', 'first_p': '1u', 'last_n': '1.5u', 'last_p': '4u'},
    'calb': {'first_n': '2u', 'first_p': '1u', 'last_n': '1.2u', 'last_p': '3.2u'},
}

# finger geometry of the kit's HV transistors at l = 0.45u
PITCH = 0.83
GATE = (0.34, 0.79)

# gate columns: centre, side (-1 for the mirror image), source, drain, NMOS and PMOS gate lines
COLUMNS = {
    'seriesp': (-24.0, +1, 'yp', 'ycp', 'calb_drive', 'cal_drive'),
    'shuntp': (-12.0, +1, 'yn', 'ycp', 'cal_drive', 'calb_drive'),
    'dummy': (0.0, +1, 'yp', 'yp', 'cal_drive', 'calb_drive'),
    'shuntn': (12.0, -1, 'yn', 'ycn', 'cal_drive', 'calb_drive'),
    'seriesn': (24.0, -1, 'yn', 'ycn', 'calb_drive', 'cal_drive'),
}

# floorplan in um, Y pair axis at x = 0, NMOS row from y = 0
N_HEIGHT = 6.0
P_BOTTOM = 9.6
P_HEIGHT = 6.0
N_TRACKS = {'source': (0.6, 1.4), 'drain': (4.6, 5.4)}
P_TRACKS = {'source': (10.2, 11.0), 'drain': (14.2, 15.0)}
LINES = {'cal_drive': (6.95, 7.45), 'calb_drive': (7.75, 8.25)}
RISERS = {'source': (-3.0, -2.0), 'drain': (2.0, 3.0)}
N_TAB = (-4.79, -3.69)
BUSES = {'yp': (-5.0, -4.0), 'yn': (-3.4, -2.4), 'ycp': (18.0, 19.0), 'ycn': (18.0, 19.0)}
SUBSTRATE = -1.8
NTAP = 16.6
WELL = (8.6, 17.84)

# driver: PMOS tops, NMOS bottoms, stage positions from the axis outwards
DRIVER_P_TOP = 23.0
DRIVER_N_BOTTOM = 25.0
DRIVER_TAP = 27.8
STAGE_X = {'last': 2.63, 'first': 5.0}
GATE_PAD = (23.2, 23.9)
DRAIN_PAD = (24.2, 24.9)
LINK = (23.4, 23.7)
OUTPUT_LINE = (0.6, 1.2)
INPUT_LINE = (5.0, 5.6)
VSS_LINE = 0.3


def size(text):
    return float(text.rstrip('u'))


def strip(index):
    """Centre of a source or drain strip, from the device's left edge."""
    return 0.15 + index * PITCH


class Column:
    """Draw in one gate column's own x, mirrored for the ycn side."""

    def __init__(self, drawing, centre, side):
        self.drawing, self.centre, self.side = drawing, centre, side

    def x(self, u):
        return self.centre + self.side * u

    def box(self, layer, u1, y1, u2, y2):
        self.drawing.box(layer, self.x(u1), y1, self.x(u2), y2)

    def vias(self, via, u1, y1, u2, y2):
        return self.drawing.vias(via, self.x(u1), y1, self.x(u2), y2)


def gate_bar(drawing, x, y_gate, fingers, above):
    """Join the poly fingers of a device at one end, Metal1 over the contacts."""
    bar = (y_gate + 0.18, y_gate + 0.62) if above else (y_gate - 0.62, y_gate - 0.18)
    contact = (bar[0] + 0.14, bar[0] + 0.30) if above else (bar[1] - 0.30, bar[1] - 0.14)
    drawing.box('GatPoly', x + GATE[0], bar[0], x + GATE[1] + (fingers - 1) * PITCH, bar[1])
    for index in range(fingers):
        middle = x + (GATE[0] + GATE[1]) / 2 + index * PITCH
        drawing.box('Cont', middle - 0.08, contact[0], middle + 0.08, contact[1])
    metal = (bar[0] + 0.07, bar[1] - 0.07)
    drawing.box('Metal1', x + GATE[0], metal[0], x + GATE[1] + (fingers - 1) * PITCH, metal[1])
    return metal


def strip_vias(column, left, fingers, parity, track):
    """Widen every source (parity 0) or drain (parity 1) strip under a track and drop Via1 onto it."""
    for index in range(parity, fingers + 1, 2):
        middle = left + strip(index)
        column.box('Metal1', middle - 0.15, track[0], middle + 0.15, track[1])
        column.vias('Via1', middle - 0.15, track[0], middle + 0.15, track[1])


def draw_column(drawing, cells, name, riser_ends):
    """Draw one transmission gate, NMOS below and PMOS above the gate lines."""
    centre, side, source, drain, n_line, p_line = COLUMNS[name]
    column = Column(drawing, centre, side)
    n_fingers, p_fingers = int(GATE_N['ng']), int(GATE_P['ng'])
    n_left = -(n_fingers * PITCH + 0.3) / 2
    p_left = -(p_fingers * PITCH + 0.3) / 2

    # both devices have an even finger count, so each is its own mirror image
    drawing.place(cells['n'], centre + n_left, 0.0)
    drawing.place(cells['p'], centre + p_left, P_BOTTOM)

    # join the NMOS gates to their line above and the PMOS gates to theirs below
    metal = gate_bar(drawing, centre + n_left, N_HEIGHT, n_fingers, above=True)
    column.box('Metal1', N_TAB[0], metal[0], N_TAB[1], LINES[n_line][1])
    column.vias('Via1', N_TAB[0], LINES[n_line][0], N_TAB[1], LINES[n_line][1])
    metal = gate_bar(drawing, centre + p_left, P_BOTTOM, p_fingers, above=False)
    tab = (p_left + GATE[0], p_left + GATE[1] + (p_fingers - 1) * PITCH)
    column.box('Metal1', tab[0], LINES[p_line][0], tab[1], metal[1])
    column.vias('Via1', tab[0], LINES[p_line][0], tab[1], LINES[p_line][1])

    # collect sources and drains on Metal2 tracks and lift them on Metal3 risers
    for role, net in (('source', source), ('drain', drain)):
        parity = 0 if role == 'source' else 1
        riser = RISERS[role]
        strip_vias(column, n_left, n_fingers, parity, N_TRACKS[role])
        column.box('Metal2', n_left, N_TRACKS[role][0], -n_left, N_TRACKS[role][1])
        strip_vias(column, p_left, p_fingers, parity, P_TRACKS[role])
        reach = [p_left + strip(index) for index in range(parity, p_fingers + 1, 2)]
        column.box('Metal2', min(reach + [riser[0]]) - 0.15, P_TRACKS[role][0],
                   max(reach + [riser[1]]) + 0.15, P_TRACKS[role][1])
        bus = BUSES[net]
        low = min(N_TRACKS[role][0], bus[0])
        high = max(P_TRACKS[role][1], bus[1])
        column.box('Metal3', riser[0], low, riser[1], high)
        column.vias('Via2', riser[0], N_TRACKS[role][0], riser[1], N_TRACKS[role][1])
        column.vias('Via2', riser[0], P_TRACKS[role][0], riser[1], P_TRACKS[role][1])
        column.box('Metal4', riser[0], bus[0], riser[1], bus[1])
        column.vias('Via3', riser[0], bus[0], riser[1], bus[1])
        riser_ends.setdefault(net, []).extend([column.x(riser[0]), column.x(riser[1])])
    return n_left, p_left


def draw_buffer(drawing, cells, name, side):
    """Draw one two-stage buffer on its side of the axis: PMOS below, NMOS above, poly between."""
    box, vias = drawing.box, drawing.vias
    gate_middle = (GATE[0] + GATE[1]) / 2
    places = {}
    for stage in ('first', 'last'):
        p_height = size(BUFFERS[name][f'{stage}_p'])
        n_height = size(BUFFERS[name][f'{stage}_n'])

        # place the pair with its source strip outwards and its drain towards the axis
        origin = -STAGE_X[stage] if side < 0 else STAGE_X[stage]
        mirror = side > 0
        drawing.place(cells[f'{name}_{stage}_p'], origin, DRIVER_P_TOP - p_height, mirror=mirror)
        drawing.place(cells[f'{name}_{stage}_n'], origin, DRIVER_N_BOTTOM, mirror=mirror)

        def local(u):
            return origin - u if mirror else origin + u

        source = sorted((local(0.07), local(0.23)))
        drain = sorted((local(0.90), local(1.06)))
        gate = sorted((local(GATE[0]), local(GATE[1])))
        middle = local(gate_middle)

        # run one poly line through both gates and contact it in the gap
        box('GatPoly', gate[0], DRIVER_P_TOP, gate[1], DRIVER_N_BOTTOM)
        box('Cont', middle - 0.08, GATE_PAD[0] + 0.1, middle + 0.08, GATE_PAD[0] + 0.26)
        box('Metal1', middle - 0.15, GATE_PAD[0], middle + 0.15, GATE_PAD[1])

        # join the drains across the gap, take the sources to vcc below and vss above
        box('Metal1', drain[0], DRIVER_P_TOP, drain[1], DRIVER_N_BOTTOM)
        box('Metal1', source[0], NTAP + 0.5, source[1], DRIVER_P_TOP - p_height)
        box('Metal1', source[0], DRIVER_N_BOTTOM + n_height, source[1], DRIVER_TAP + 0.25)
        places[stage] = (middle, drain)

    # link the first drain to the last gate on Metal1 across the gap
    middle, drain = places['first']
    last_gate, last_drain = places['last']
    box('Metal1', drain[0] if side < 0 else drain[1], LINK[0], last_gate, LINK[1])

    # bring the input from above on Metal3
    line = sorted((side * INPUT_LINE[0], side * INPUT_LINE[1]))
    vias('Via1', middle - 0.15, GATE_PAD[0], middle + 0.15, GATE_PAD[1])
    box('Metal2', min(line[0], middle - 0.15), GATE_PAD[0], max(line[1], middle + 0.15), GATE_PAD[1])
    vias('Via2', line[0], GATE_PAD[0], line[1], GATE_PAD[1])
    box('Metal3', line[0], GATE_PAD[0], line[1], DRIVER_TAP + 1.2)
    drawing.label('Metal3', name, (line[0] + line[1]) / 2, DRIVER_TAP + 0.9)

    # take the output down to its gate line on Metal3
    inner = last_drain[1] if side < 0 else last_drain[0]
    pad = sorted((inner, inner + 0.3 * (1 if side < 0 else -1)))
    box('Metal1', pad[0], DRAIN_PAD[0], pad[1], DRAIN_PAD[1])
    vias('Via1', pad[0], DRAIN_PAD[0], pad[1], DRAIN_PAD[1])
    line = sorted((side * OUTPUT_LINE[0], side * OUTPUT_LINE[1]))
    box('Metal2', min(line[0], pad[0]), DRAIN_PAD[0], max(line[1], pad[1]), DRAIN_PAD[1])
    vias('Via2', line[0], DRAIN_PAD[0], line[1], DRAIN_PAD[1])
    target = LINES[f'{name}_drive']
    box('Metal3', line[0], target[0], line[1], DRAIN_PAD[1])
    vias('Via2', line[0], target[0], line[1], target[1])


def build():
    drawing = Drawing('cal_switch')
    for name, spec in (('NWell', (31, 0)), ('pSD', (14, 0))):
        drawing.layer[name] = drawing.layout.layer(*spec)
    box = drawing.box

    # make the kit's cells, one of each size
    cells = {'n': pcell(drawing, 'nmosHV', GATE_N), 'p': pcell(drawing, 'pmosHV', GATE_P)}
    for name, sizes in BUFFERS.items():
        for stage in ('first', 'last'):
            cells[f'{name}_{stage}_n'] = pcell(drawing, 'nmosHV', {'w': sizes[f'{stage}_n'], 'l': '0.45u', 'ng': '1'})
            cells[f'{name}_{stage}_p'] = pcell(drawing, 'pmosHV', {'w': sizes[f'{stage}_p'], 'l': '0.45u', 'ng': '1'})

    # draw the gate columns, the ycn side as the mirror image of the ycp side
    riser_ends = {}
    for name in COLUMNS:
        print(f'cal_switch: drawing {name}')
        n_left, p_left = draw_column(drawing, cells, name, riser_ends)
    n_right = max(centre for centre, *_ in COLUMNS.values()) - n_left
    p_right = max(centre for centre, *_ in COLUMNS.values()) - p_left

    # run the gate lines across the channel and the Y buses at the risers' ends
    for y1, y2 in LINES.values():
        box('Metal2', -n_right + 0.34, y1, n_right - 0.34, y2)
    for net, ends in riser_ends.items():
        y1, y2 = BUSES[net]
        box('Metal4', min(ends), y1, max(ends), y2)
        drawing.label('Metal4', net, (min(ends) + max(ends)) / 2, (y1 + y2) / 2)

    # cover each row of devices and its gate bars with thick oxide
    box('ThickGateOx', -n_right - 0.27, -0.52, n_right + 0.27, N_HEIGHT + 0.89)
    box('ThickGateOx', -p_right - 0.62, P_BOTTOM - 0.89, p_right + 0.62, P_BOTTOM + P_HEIGHT + 0.62)

    # put the PMOS row in one well and tie it to vcc along its top
    box('NWell', -p_right - 0.9, WELL[0], p_right + 0.9, WELL[1])
    ntap = pcell(drawing, 'ntap1', {'w': f'{2 * p_right + 0.4:.2f}u', 'l': '1u'})
    drawing.place(ntap, -p_right - 0.2, NTAP)
    drawing.label('Metal1', 'vcc', 0.0, NTAP + 0.5)

    # draw the buffers between the halves, cal on the ycp side, and widen the well over their PMOS
    print('cal_switch: drawing the gate line buffers')
    for name, side in (('cal', -1), ('calb', +1)):
        draw_buffer(drawing, cells, name, side)
    reach = STAGE_X['first'] + 1.13
    tallest = max(size(sizes['last_p']) for sizes in BUFFERS.values())
    box('NWell', -reach - 0.62, WELL[0], reach + 0.62, DRIVER_P_TOP + 0.62)
    box('ThickGateOx', -reach - 0.62, DRIVER_P_TOP - tallest - 0.62, reach + 0.62, DRIVER_N_BOTTOM + 2.52)

    # tap the substrate under the gates and over the buffers, one vss joining both
    for y, width in ((SUBSTRATE, 2 * n_right + 0.4), (DRIVER_TAP, 2 * reach + 0.4)):
        strip_cell = pcell(drawing, 'ptap1', {'w': f'{width:.2f}u', 'l': '0.5u'})
        drawing.place(strip_cell, -width / 2, y)
        drawing.stack('Metal1', 'Metal3', -VSS_LINE, y + 0.12, VSS_LINE, y + 0.38)
    box('Metal3', -VSS_LINE, SUBSTRATE + 0.12, VSS_LINE, DRIVER_TAP + 0.38)
    drawing.label('Metal1', 'vss', -2.0, SUBSTRATE + 0.25)
    return drawing


def main():
    drawing = build()
    drawing.write()


if __name__ == '__main__':
    main()
