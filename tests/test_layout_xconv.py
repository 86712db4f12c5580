# X converter layout script and emitter wires

import os
import re

import pytest

from layout_scripts import ROOT, draw, imbalances, load


xconv = load('xconv')
wires = load('wires')

# stub of 4 Via2 and 8 Via3 with 2.2 um of 1 um wide Metal3, typical sheet
STUB = 9.0 / 4 + 9.0 / 8 + 0.088 * 2.2


def test_side_two_emitters_tapped_between():
    # 0.5 A each through its stub and 5 um of 2.2 um wide Metal4 to the join
    wiring = {'stub': (4, 8), 'tracks': {2.3: ([0.0, 10.0], [('join', 5.0)])}}
    expected = 0.5 * STUB + 0.5 * 0.088 * 5.0 / 2.2
    assert xconv.side_ohms('typical', wiring) == pytest.approx(expected, rel=1e-6)


def test_side_through_riser_and_vias():
    # one emitter, 10 vias down to a 20 um riser of 2 um Metal5, 10 vias to the join
    wiring = {
        'stub': (4, 8),
        'tracks': {2.3: ([0.0], [('far', 0.0)])},
        'vias': [('far', 'riser_far', 10), ('riser_near', 'join', 10)],
        'riser': (2.0, [('riser_far', 0.0), ('riser_near', 20.0)]),
    }
    expected = STUB + 9.0 / 10 + 0.088 * 20.0 / 2.0 + 9.0 / 10
    assert xconv.side_ohms('typical', wiring) == pytest.approx(expected, rel=1e-6)


def test_drawn_xconv():
    result = draw('xconv')
    imbalance = imbalances(result.stdout)
    assert len(imbalance) == 2 and max(imbalance) <= xconv.IMBALANCE_LIMIT
    values = wires.read_wires(os.path.join(ROOT, 'build', 'gds', 'xconv_wires.txt'))
    assert sorted(values) == ['xdeg_n', 'xdeg_p']
    assert min(values.values()) > 0
    printed = dict(re.findall(r'typical emitter (\w+) = ([0-9.]+) ohm', result.stdout))
    assert {net: float(ohms) for net, ohms in printed.items()} == pytest.approx(values, abs=1e-3)
