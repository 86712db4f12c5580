# Layout script helpers for the tests

import importlib.util
import os
import re
import subprocess

import klayout.db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    """Import layout/NAME.py as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, 'layout', f'{name}.py'))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(name):
    """Run layout/NAME.py in KLayout with the kit's PCells and return the finished process."""
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    result = subprocess.run(['klayout', '-zz', '-r', f'layout/{name}.py'], cwd=ROOT,
                            env=dict(os.environ, KLAYOUT_PATH=kit), capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result


def imbalances(output):
    """Every `imbalance = N ohm` figure that a script printed."""
    return [float(value) for value in re.findall(r'imbalance = ([0-9.]+) ohm', output)]


def labels(path):
    """Read the top cell's name and the position of every text on the metal label layers."""
    layout = klayout.db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in (8, 10, 30, 50, 67):
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
    return top.name, found


def schematic_instances(block):
    """Instance name and nets of every npn13G2 in blocks/BLOCK.spice."""
    instances = {}
    with open(os.path.join(ROOT, 'blocks', f'{block}.spice')) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 6 and fields[0].startswith('X') and fields[5] == 'npn13G2':
                instances[fields[0]] = tuple(fields[1:4])
    return instances
