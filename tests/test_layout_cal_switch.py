# Calibration switch layout script

import os
import time

from layout_scripts import ROOT, draw, labels

GDS = os.path.join(ROOT, 'build', 'gds', 'cal_switch.gds')
PORTS = ['vcc', 'vss', 'yp', 'yn', 'ycp', 'ycn', 'cal', 'calb']


def test_drawn_cal_switch():
    start = time.time()
    draw('cal_switch')
    assert os.path.exists(GDS) and os.path.getmtime(GDS) >= start - 1.0

    # every port labelled in the top cell, the Y bases mirrored about the axis
    name, found = labels(GDS)
    print(f'cal_switch labels: {found}')
    assert name == 'cal_switch'
    assert sorted(found) == sorted(PORTS)
    assert abs(found['ycp'][0] + found['ycn'][0]) < 1e-3
    assert abs(found['ycp'][1] - found['ycn'][1]) < 1e-3
    assert abs(found['cal'][0] + found['calb'][0]) < 1e-3
