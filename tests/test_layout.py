# Core layout script and emitter wires

import os

import pytest

from layout_scripts import ROOT, draw, imbalances, load


kit = load('kit')
core = load('core')
wires = load('wires')

NETLIST = """* core, extracted
.subckt core vcc vss ycp ycn nbias base_p base_n tail_w tail_z coll_p coll_n
X1 vcc base_p emit_p vss npn13g2 nx=1
X2 coll_p emit_p tail_w vss npn13g2
+ nx=1
X3 coll_n emit_n tail_w vss npn13g2 nx=1
X4 emit_p ycp ydeg_p vss npn13g2 nx=1
C1 emit_p vss 1e-15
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


def test_insert_both_orders():
    for first, second in ((0.7, 0.3), (0.3, 0.7)):
        text, resistors = wires.insert_wires({'emit_p': first, 'tail_w': second}, NETLIST)
        assert f'Rwire_emit_p_base_p emit_p_wire_base_p emit_p {first}' in resistors
        assert f'Rwire_tail_w_emit_p tail_w_wire_emit_p tail_w {second}' in resistors
        assert f'Rwire_tail_w_emit_n tail_w_wire_emit_n tail_w {second}' in resistors
        assert len(resistors) == 3
        assert 'X1 vcc base_p emit_p_wire_base_p vss npn13g2 nx=1' in text
        assert 'X3 coll_n emit_n tail_w_wire_emit_n vss npn13g2 nx=1' in text
        assert 'X4 emit_p ycp ydeg_p vss npn13g2 nx=1' in text
        assert text.index('Rwire_') < text.index('.ends')


def test_read_wires(tmp_path):
    path = tmp_path / 'wires.txt'
    path.write_text('emit_p = 0.71\ntail_w = 0.24\n')
    assert wires.read_wires(path) == {'emit_p': 0.71, 'tail_w': 0.24}


def test_bad_inputs(tmp_path):
    with pytest.raises(FileNotFoundError):
        wires.read_wires(tmp_path / 'missing.txt')
    garbled = tmp_path / 'garbled.txt'
    garbled.write_text('emit_p 0.71\n')
    with pytest.raises(ValueError):
        wires.read_wires(garbled)
    empty = tmp_path / 'empty.txt'
    empty.write_text('')
    with pytest.raises(ValueError):
        wires.read_wires(empty)
    with pytest.raises(ValueError):
        wires.insert_wires({'emit_q': 0.5}, NETLIST)
    with pytest.raises(ValueError):
        wires.insert_wires({'emit_p': 0.5}, NETLIST.replace('.ends', ''))


def test_drawn_core():
    result = draw('core')
    imbalance = imbalances(result.stdout)
    assert len(imbalance) == 2 and max(imbalance) <= core.IMBALANCE_LIMIT
    values = wires.read_wires(os.path.join(ROOT, 'build', 'gds', 'core_wires.txt'))
    assert sorted(values) == ['emit_n', 'emit_p', 'tail_w', 'tail_z']
    assert values['emit_p'] > values['tail_w'] > 0
