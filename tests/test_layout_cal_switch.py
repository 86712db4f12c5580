# Calibration switch layout script

import os
import subprocess
import time

import klayout.db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    environment = dict(os.environ, KLAYOUT_PATH=kit)
    start = time.time()
    result = subprocess.run(['klayout', '-zz', '-r', 'layout/cal_switch.py'], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert os.path.exists(GDS) and os.path.getmtime(GDS) >= start - 1.0

    # every port labelled in the top cell, the Y bases mirrored about the axis
    name, found = labels(GDS)
    print(f'cal_switch labels: {found}')
    assert name == 'cal_switch'
    assert sorted(found) == sorted(PORTS)
    assert abs(found['ycp'][0] + found['ycn'][0]) < 1e-3
    assert abs(found['ycp'][1] - found['ycn'][1]) < 1e-3
    assert abs(found['cal'][0] + found['calb'][0]) < 1e-3
