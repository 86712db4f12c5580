# Shared drawing helpers

import os
import sys

import numpy

try:
    import pya
except ImportError:
    import klayout.db as pya

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
    'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'ThickGateOx': (44, 0),
}
TEXT = {'Metal1': (8, 25), 'Metal2': (10, 25), 'Metal3': (30, 25), 'Metal4': (50, 25), 'Metal5': (67, 25)}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
VIAS = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']

# sheet resistance in ohm per square and ohm per via, typical and high corner
# SG13G2 Magic extraction technology, section extract, styles () and (hrhc)
SHEET = {
    'typical': {'Metal1': 0.110, 'Metal2': 0.088, 'Metal3': 0.088, 'Metal4': 0.088, 'Metal5': 0.088, 'TopMetal1': 0.018, 'via': 9.0},
    'high': {'Metal1': 0.135, 'Metal2': 0.103, 'Metal3': 0.103, 'Metal4': 0.103, 'Metal5': 0.103, 'TopMetal1': 0.021, 'via': 20.0},
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, 'build', 'gds')


class Drawing:
    def __init__(self, name='core'):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell(name)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: self.layout.layer(*spec) for name, spec in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, name, x, y):
        self.top.shapes(self.text[metal]).insert(pya.DText(name, pya.DTrans(x, y)))

    def place(self, cell, x, y, mirror=False):
        """Place a cell, mirrored about the y axis when asked."""
        rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))

    def vias(self, via, x1, y1, x2, y2):
        """Fill a box with a via array and return the via count."""
        size, space, inset = (0.42, 0.42, 0.45) if via == 'TopVia1' else (0.19, 0.29, 0.06)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        counts = []
        for low, high in ((x1, x2), (y1, y2)):
            span = high - low - 2 * inset
            counts.append(int((span - size) // (size + space)) + 1 if span >= size else 0)

        # a narrow strip keeps only the side enclosure, with endcaps along it
        if counts.count(0) == 1 and via != 'TopVia1' and min(x2 - x1, y2 - y1) >= size + 0.02:
            counts[counts.index(0)] = 1
        if 0 in counts:
            raise ValueError(f'no room for {via} in ({x1}, {y1}; {x2}, {y2})')
        width = counts[0] * size + (counts[0] - 1) * space
        height = counts[1] * size + (counts[1] - 1) * space
        x0 = round((x1 + x2 - width) / 2, 3)
        y0 = round((y1 + y2 - height) / 2, 3)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(via, x, y, x + size, y + size)
        return counts[0] * counts[1]

    def stack(self, low, high, x1, y1, x2, y2):
        """Connect two metals through every layer between them over one box."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.box(METALS[index], x1, y1, x2, y2)
        for index in range(first, last):
            self.vias(VIAS[index], x1, y1, x2, y2)

    def write(self):
        """Write build/gds/NAME.gds and print its size."""
        os.makedirs(OUT, exist_ok=True)
        name = self.top.name
        path = os.path.join(OUT, f'{name}.gds')
        self.layout.write(path)
        box = self.top.dbbox()
        print(f'{name}: wrote {path}, {box.width():.1f} x {box.height():.1f} um')
        return path


class Network:
    """Resistor graph of one net, solved by nodal analysis."""

    def __init__(self):
        self.nodes = {}
        self.edges = []

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def add(self, a, b, ohms):
        self.edges.append((self.node(a), self.node(b), ohms))

    def solve(self, reference, currents):
        size = len(self.nodes)
        matrix = numpy.zeros((size, size))
        for a, b, ohms in self.edges:
            g = 1.0 / ohms
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        source = numpy.zeros(size)
        for name, amps in currents.items():
            source[self.nodes[name]] += amps
        keep = [i for i in range(size) if i != self.nodes[reference]]
        volts = numpy.zeros(size)
        volts[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], source[keep])
        return {name: volts[index] for name, index in self.nodes.items()}


def segment_ohms(sheet, metal, length, width):
    return SHEET[sheet][metal] * abs(length) / width


def ladder(network, sheet, metal, width, points):
    """Join named points along one straight wire: (name, position)."""
    points = sorted(points, key=lambda point: point[1])
    for (a, pa), (b, pb) in zip(points, points[1:]):
        if pb - pa > 1e-6:
            network.add(a, b, segment_ohms(sheet, metal, pb - pa, width))
        else:
            network.add(a, b, 1e-6)


def load_npn(drawing):
    """Copy the kit's fixed npn13G2 cell, which passes the DRC deck."""
    source = pya.Layout()
    source.read(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.ref', 'sg13g2_pr', 'gds', 'sg13g2_pr.gds'))
    cell = drawing.layout.create_cell('npn13G2')
    cell.copy_tree(source.cell('npn13G2'))
    return cell


def pcell(drawing, name, params):
    cell = drawing.layout.create_cell(name, 'SG13_dev', params)
    if cell is None:
        sys.exit(f'{drawing.top.name}: PCell {name} not found, is KLAYOUT_PATH set to the kit?')
    return cell


def write_wires(name, values):
    """Write `net = ohms` lines for layout/wires.py."""
    path = os.path.join(OUT, f'{name}_wires.txt')
    with open(path, 'w') as handle:
        for net, ohms in sorted(values.items()):
            handle.write(f'{net} = {ohms:.4f}\n')
    return path
