# Load layout script and its wires

import collections
import os

import pytest

from layout_scripts import ROOT, draw, imbalances, labels, load, schematic_instances


drawn = load('load')
wires = load('wires')

GDS = os.path.join(ROOT, 'build', 'gds', 'load.gds')
PORTS = ['vcc', 'vss', 'nbias', 'coll_p', 'coll_n', 'outp', 'outn']

NETLIST = """* load, extracted
.subckt load vcc vss nbias coll_p coll_n outp outn
X1 coll_p top vss rppd l=3.68u w=4u b=0
X2 top coll_n vss rppd
+ l=3.68u w=4u b=0
X3 top vcc vss rppd l=3.58u w=20u b=0
X4 vcc coll_p outp vss npn13g2 nx=1
X5 vcc coll_n outn vss npn13g2 nx=1
C1 top vss 1e-15
.ends
"""


def test_emitter_ohms():
    # 1 ohm of vias each, 1 um steps of 1 um wide Metal3, 0.5 A an emitter
    ohms = drawn.emitter_ohms('typical', [2.0, 1.0], 0.0, 9, 1.0)
    near = 0.5 + 1.0 * 0.088
    far = near + 0.5 * 0.088
    assert ohms == pytest.approx((near + far) / 2)


def test_emitter_ohms_mirrored():
    # the outp half and its mirror image give the same drop to their risers
    outp = drawn.emitter_ohms('high', drawn.follower_xs(-1), -drawn.riser_x(), 12, 4.2)
    outn = drawn.emitter_ohms('high', drawn.follower_xs(+1), drawn.riser_x(), 12, 4.2)
    assert outp == pytest.approx(outn) and outp > 0


def test_followers_match_schematic():
    # each half holds one output's followers, all on that output's collector node
    instances = schematic_instances('load')
    wanted = collections.Counter(nets[2] for nets in instances.values())
    assert wanted == {'outp': drawn.FOLLOWERS, 'outn': drawn.FOLLOWERS}
    for net, base in (('outp', 'coll_p'), ('outn', 'coll_n')):
        assert all(nets == ('vcc', base, net) for nets in instances.values() if nets[2] == net)
    assert drawn.follower_xs(-1) == [-x for x in drawn.follower_xs(+1)]


def test_plate_contacts_inside():
    # Rcm's contacts narrower than the plate leave the mirrored ends balanced
    plate = (-12.0, 0.0, 12.0, 2.6)
    ohms = drawn.plate_ohms('typical', plate, {'a': -7.2, 'b': 7.2}, 10.0, contacts=(-10.0, 10.0))
    assert ohms['a'] == pytest.approx(ohms['b'], abs=1e-9) and ohms['a'] > 0


def test_plate_one_square():
    # one end over one contact slice, a 2 x 2 um plate is one square of Metal1
    ohms = drawn.plate_ohms('typical', (0.0, 0.0, 2.0, 2.0), {'end': 1.0}, 2.0, slices=1)
    assert ohms['end'] == pytest.approx(0.110, rel=1e-4)


def test_plate_mirrored_ends():
    plate = (-10.0, 0.0, 10.0, 2.6)
    forward = drawn.plate_ohms('high', plate, {'a': -3.6, 'b': 3.6}, 4.0)
    backward = drawn.plate_ohms('high', plate, {'b': 3.6, 'a': -3.6}, 4.0)
    assert forward['a'] == pytest.approx(forward['b'], abs=1e-9)
    assert forward == pytest.approx(backward)
    closer = drawn.plate_ohms('high', plate, {'a': -3.6, 'b': 9.0}, 4.0)
    assert closer['b'] > 0 and closer['a'] > 0


def test_insert_terminals_both_orders():
    for first, second in ((0.7, 0.3), (0.3, 0.7)):
        text, resistors = wires.insert_wires({'top/coll_p': first, 'top/coll_n': second}, NETLIST)
        assert resistors == [f'Rwire_top_coll_n top_wire_coll_n top {second}',
                             f'Rwire_top_coll_p top_wire_coll_p top {first}']
        assert 'X1 coll_p top_wire_coll_p vss rppd l=3.68u w=4u b=0' in text
        assert 'X2 top_wire_coll_n coll_n vss rppd l=3.68u w=4u b=0' in text
        assert 'X3 top vcc vss rppd l=3.58u w=20u b=0' in text
        assert 'X4 vcc coll_p outp vss npn13g2 nx=1' in text
        assert text.index('Rwire_') < text.index('.ends')


def test_insert_terminals_and_emitters():
    text, resistors = wires.insert_wires({'outp': 0.25, 'outn': 0.26, 'top/coll_p': 0.09}, NETLIST)
    assert resistors == ['Rwire_outn_coll_n outn_wire_coll_n outn 0.26',
                         'Rwire_outp_coll_p outp_wire_coll_p outp 0.25',
                         'Rwire_top_coll_p top_wire_coll_p top 0.09']
    assert 'X5 vcc coll_n outn_wire_coll_n vss npn13g2 nx=1' in text
    assert 'X2 top coll_n vss rppd l=3.68u w=4u b=0' in text


def test_missing_terminal(tmp_path):
    with pytest.raises(ValueError, match='no resistor between top and coll_q'):
        wires.insert_wires({'top/coll_q': 0.5}, NETLIST)
    with pytest.raises(ValueError, match='no resistor between tip and coll_p'):
        wires.insert_wires({'top/coll_p': 0.5, 'tip/coll_p': 0.5}, NETLIST)
    path = tmp_path / 'wires.txt'
    path.write_text('outp = 0.2443\ntop/coll_p = 0.0935\n')
    assert wires.read_wires(path) == {'outp': 0.2443, 'top/coll_p': 0.0935}
    path.write_text('top/coll_p/vcc = 0.0935\n')
    with pytest.raises(ValueError):
        wires.read_wires(path)


def test_drawn_load():
    result = draw('load')
    imbalance = imbalances(result.stdout)
    assert len(imbalance) == 4 and max(imbalance) <= drawn.IMBALANCE_LIMIT
    values = wires.read_wires(os.path.join(ROOT, 'build', 'gds', 'load_wires.txt'))
    assert sorted(values) == ['outn', 'outp', 'top/coll_n', 'top/coll_p']
    assert values['outp'] > values['top/coll_p'] > 0

    # every port labelled, the collectors mirrored and each output at its riser
    name, found = labels(GDS)
    print(f'load labels: {found}')
    assert name == 'load'
    assert sorted(found) == sorted(PORTS)
    assert found['coll_p'][0] == pytest.approx(-found['coll_n'][0], abs=1e-3)
    assert found['coll_p'][1] == pytest.approx(found['coll_n'][1], abs=1e-3)
    assert found['outp'][0] == pytest.approx(-drawn.riser_x(), abs=1e-3)
    assert found['outn'][0] == pytest.approx(drawn.riser_x(), abs=1e-3)
