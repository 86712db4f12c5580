# Core layout script and emitter wires

import collections
import os
import re

import pytest

from layout_scripts import ROOT, draw, imbalances, labels, load, schematic_instances


kit = load('kit')
core = load('core')
wires = load('wires')

GDS = os.path.join(ROOT, 'build', 'gds', 'core.gds')
PORTS = ['vcc', 'vss', 'ycp', 'ycn', 'nbias', 'base_pa', 'base_na', 'base_pb', 'base_nb',
         'tail_w', 'tail_z', 'coll_p', 'coll_n']
MIRRORED = [('ycp', 'ycn'), ('base_pa', 'base_na'), ('base_pb', 'base_nb'), ('tail_w', 'tail_z'), ('coll_p', 'coll_n')]

NETLIST = """* core, extracted
.subckt core vcc vss ycp ycn nbias base_pa base_na base_pb base_nb tail_w tail_z coll_p coll_n
X1 vcc base_pa emit_pa vss npn13g2 nx=1
X2 coll_p emit_pa tail_w vss npn13g2
+ nx=1
X3 coll_n emit_na tail_w vss npn13g2 nx=1
X4 emit_pa ycp ydeg_pa vss npn13g2 nx=1
X5 coll_p emit_nb tail_z vss npn13g2 nx=1
C1 emit_pa vss 1e-15
.ends
"""


def test_squares():
    # 10 um of 2 um wide Metal4 is 5 squares
    assert kit.segment_ohms('typical', 'Metal4', 10.0, 2.0) == pytest.approx(5 * 0.088)
    assert kit.segment_ohms('high', 'Metal3', -4.0, 1.0) == pytest.approx(4 * 0.103)


def test_network_series():
    network = kit.Network()
    network.add('a', 'b', 1.0)
    network.add('b', 'c', 2.0)
    volts = network.solve('a', {'c': 1.0})
    assert volts['c'] == pytest.approx(3.0)
    assert volts['b'] == pytest.approx(1.0)
    assert volts['a'] == 0.0


def test_ladder_two_taps():
    # two devices 1 um and 2 um from the tap on 1 um wide Metal4, 0.5 A each
    network = kit.Network()
    kit.ladder(network, 'typical', 'Metal4', 1.0, [('far', 2.0), ('tap', 0.0), ('near', 1.0)])
    volts = network.solve('tap', {'near': 0.5, 'far': 0.5})
    assert volts['near'] == pytest.approx(0.088)
    assert volts['far'] == pytest.approx(0.132)


def test_via_array():
    drawing = kit.Drawing()
    assert drawing.vias('Via2', 0.0, 0.0, 1.0, 1.0) == 4
    assert drawing.vias('TopVia1', 0.0, 0.0, 2.0, 2.0) == 1
    assert drawing.top.shapes(drawing.layer['Via2']).size() == 4
    assert drawing.vias('Via1', 0.0, 0.0, 4.0, 0.26) == 8
    with pytest.raises(ValueError):
        drawing.vias('Via2', 0.0, 0.0, 0.1, 1.0)
    with pytest.raises(ValueError):
        drawing.vias('TopVia1', 0.0, 0.0, 2.0, 1.0)


def test_stub_known_answer():
    # 12 Via2 and 16 Via3 with Metal3 from the emitter to the track middle
    expected = 9.0 / 12 + 9.0 / 16 + 0.088 * 2.3 / 1.85
    assert core.stub_ohms('typical', (12, 16), +1) == pytest.approx(expected)
    outer = 9.0 / 12 + 9.0 / 16 + 0.088 * 5.0 / 1.85
    assert core.stub_ohms('typical', (12, 16), -2) == pytest.approx(outer)
    assert core.track_span(-2) == (-6.1, -3.9)


def test_imbalance_per_half():
    values = {'emit_pa': 0.6, 'emit_na': 0.7, 'emit_pb': 0.5, 'emit_nb': 0.4, 'tail_w': 0.1, 'tail_z': 0.2}
    assert core.imbalances(values) == pytest.approx({'A': 0.6, 'B': 0.3})


def test_groups_match_schematic():
    # every npn13G2 of blocks/core.spice drawn once, in its group, with the same nets
    instances = schematic_instances('core')
    drawn = collections.Counter()
    for groups, _ in core.ARRAY_ROWS + list(core.Y_ROWS.values()):
        drawn.update(groups)
    wanted = collections.Counter()
    for name, nets in instances.items():
        group = re.fullmatch(r'X(Q[a-z]+)\d+', name).group(1)
        assert core.GROUPS[group] == nets, name
        wanted[group] += 1
    print(f'core groups: {dict(drawn)}')
    assert drawn == wanted


def test_rows_common_centroid():
    # each net of a row sits symmetrically about the array axis, and every row has each net's track
    for groups, tracks in core.ARRAY_ROWS + list(core.Y_ROWS.values()):
        assert groups == groups[::-1]
        assert {core.GROUPS[group][2] for group in groups} == set(tracks)

    # both halves' diodes and quads fill the same rows, so their centroids coincide
    rows = collections.defaultdict(list)
    for index, (groups, _) in enumerate(core.ARRAY_ROWS):
        for group in set(groups):
            rows[group].append(index)
    middle = (len(core.ARRAY_ROWS) - 1) / 2
    for group, indices in rows.items():
        assert sum(indices) / len(indices) == pytest.approx(middle), group
    assert rows['Qdpa'] == rows['Qdpb'] and rows['Qap'] == rows['Qbn']

    # half B's diode arrays take the same slot distances from the axis on the same tracks as half A's
    layouts = collections.defaultdict(list)
    for groups, tracks in core.ARRAY_ROWS:
        for slot, group in enumerate(groups):
            if group.startswith('Qd'):
                net = core.GROUPS[group][2]
                layouts[net].append((abs(slot - (len(groups) - 1) / 2), abs(tracks[net])))
    assert sorted(layouts['emit_pa']) == sorted(layouts['emit_pb'])
    assert sorted(layouts['emit_na']) == sorted(layouts['emit_nb'])


def test_insert_both_orders():
    for first, second in ((0.7, 0.3), (0.3, 0.7)):
        text, resistors = wires.insert_wires({'emit_pa': first, 'tail_w': second, 'tail_z': 0.2}, NETLIST)
        assert f'Rwire_emit_pa_base_pa emit_pa_wire_base_pa emit_pa {first}' in resistors
        assert f'Rwire_tail_w_emit_pa tail_w_wire_emit_pa tail_w {second}' in resistors
        assert f'Rwire_tail_w_emit_na tail_w_wire_emit_na tail_w {second}' in resistors
        assert 'Rwire_tail_z_emit_nb tail_z_wire_emit_nb tail_z 0.2' in resistors
        assert len(resistors) == 4
        assert 'X1 vcc base_pa emit_pa_wire_base_pa vss npn13g2 nx=1' in text
        assert 'X3 coll_n emit_na tail_w_wire_emit_na vss npn13g2 nx=1' in text
        assert 'X4 emit_pa ycp ydeg_pa vss npn13g2 nx=1' in text
        assert text.index('Rwire_') < text.index('.ends')


def test_read_wires(tmp_path):
    path = tmp_path / 'wires.txt'
    path.write_text('emit_pa = 0.71\ntail_w = 0.24\n')
    assert wires.read_wires(path) == {'emit_pa': 0.71, 'tail_w': 0.24}


def test_bad_inputs(tmp_path):
    with pytest.raises(FileNotFoundError):
        wires.read_wires(tmp_path / 'missing.txt')
    garbled = tmp_path / 'garbled.txt'
    garbled.write_text('emit_pa 0.71\n')
    with pytest.raises(ValueError):
        wires.read_wires(garbled)
    empty = tmp_path / 'empty.txt'
    empty.write_text('')
    with pytest.raises(ValueError):
        wires.read_wires(empty)
    with pytest.raises(ValueError):
        wires.insert_wires({'emit_q': 0.5}, NETLIST)
    with pytest.raises(ValueError):
        wires.insert_wires({'emit_pa': 0.5}, NETLIST.replace('.ends', ''))


def test_drawn_core():
    result = draw('core')

    # one imbalance a half and sheet, each within the limit
    imbalance = imbalances(result.stdout)
    assert len(imbalance) == 4 and max(imbalance) <= core.IMBALANCE_LIMIT
    assert len(re.findall(r'half [AB] diode minus quad imbalance', result.stdout)) == 4
    values = wires.read_wires(os.path.join(ROOT, 'build', 'gds', 'core_wires.txt'))
    assert sorted(values) == ['emit_na', 'emit_nb', 'emit_pa', 'emit_pb', 'tail_w', 'tail_z']
    assert min(values[net] for net in ('emit_pa', 'emit_na', 'emit_pb', 'emit_nb')) > values['tail_w'] > 0
    printed = dict(re.findall(r'typical emitter (\w+) = ([0-9.]+) ohm', result.stdout))
    assert {net: float(ohms) for net, ohms in printed.items()} == pytest.approx(values, abs=1e-3)

    # every port labelled in the top cell, the paired ports mirrored about the array axis
    name, found = labels(GDS)
    print(f'core labels: {found}')
    assert name == 'core'
    assert sorted(found) == sorted(PORTS)
    axis = (len(core.QUAD_ROW[0]) + 1) * core.PITCH_X / 2
    for left, right in MIRRORED:
        assert found[left][0] + found[right][0] == pytest.approx(2 * axis, abs=1e-3), left
    trunk_labels = [found[net][1] for pair in MIRRORED[1:] for net in pair]
    assert max(trunk_labels) - min(trunk_labels) < 1e-3
