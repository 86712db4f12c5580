# Calibration switch layout script

import os
import time

import klayout.db

from layout_scripts import ROOT, draw

GDS = os.path.join(ROOT, 'build', 'gds', 'cal_switch.gds')
PORTS = ['vcc', 'vss', 'yp', 'yn', 'ycp', 'ycn', 'cal', 'calb']
TEXT_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}


def labels(path):
    """Read the top cell's name and the text on the metal label layers."""
    layout = klayout.db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in TEXT_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
    return top.name, found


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
