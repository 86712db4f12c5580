# Layout script helpers for the tests

import importlib.util
import os
import re
import subprocess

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
