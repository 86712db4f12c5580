"""Waveform and netlist readers shared by the bench post steps."""
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def printed_number(text, name):
    """The one finite number that a log prints as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"expected one '{name} = ' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"'{name}' is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' is not finite: {values[0]!r}")
    return value


def read_raw(path):
    """Read an ascii ngspice raw file; return the vectors of its first plot by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    header = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not header or "\nVariables:" not in text or "\nValues:" not in text:
        raise MeasureError(f"{path} is not an ascii raw file")
    count, points = int(header[1]), int(header[2])
    variables = text.split("\nVariables:", 1)[1].split("\nValues:", 1)[0].strip().splitlines()
    names = [line.split()[1].lower() for line in variables[:count]]
    words = text.split("\nValues:", 1)[1].split()
    per_point = count + 1
    if len(names) != count or len(words) < points * per_point:
        raise MeasureError(f"{path} is cut short")
    try:
        table = np.array([float(word.split(",")[0]) for word in words[:points * per_point]]).reshape(points, per_point)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def node(vectors, name):
    """A node voltage from read_raw's vectors; ground reads as zeros."""
    name = name.lower()
    if name in ("0", "gnd"):
        return np.zeros(len(next(iter(vectors.values()))))
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"node {name} is not in the simulation output")


def window(time, value, start, stop):
    """The samples of value within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return value[inside]


def harmonics(time, value, frequency, start, cycles, count=9, per_cycle=256):
    """Peak amplitudes of harmonics 1..count over a whole number of cycles from start."""
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record does not span {start:g} s to {stop:g} s")
    samples = cycles * per_cycle
    grid = start + np.arange(samples) / (per_cycle * frequency)
    uniform = np.interp(grid, time, value)
    spectrum = np.fft.rfft(uniform) * 2 / samples
    return np.abs(spectrum[[cycles * order for order in range(1, count + 1)]])


def amplitude(time, value, frequency, start, cycles):
    return harmonics(time, value, frequency, start, cycles, count=1)[0]


def thd_dbc(time, value, frequency, start, cycles, count=9):
    """Total harmonic distortion (harmonics 2..count) below the fundamental, in dBc."""
    peaks = harmonics(time, value, frequency, start, cycles, count)
    if peaks[0] <= 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(math.sqrt(np.sum(peaks[1:] ** 2)) / peaks[0])


def fit_product(x, y, out):
    """Best-fit K for out = K*x*y; return K and the residuals."""
    x, y, out = (np.asarray(item, dtype=float) for item in (x, y, out))
    if not (x.shape == y.shape == out.shape) or x.size < 2:
        raise MeasureError("the grid needs matching x, y and output values")
    basis = x * y
    if not np.any(basis):
        raise MeasureError("the grid has no point with both inputs nonzero")
    gain = float(basis @ out / (basis @ basis))
    return gain, out - gain * basis


def worst(values):
    """The value of largest magnitude, whatever the order given."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder):
    """The subcircuits of every .spice file in folder: name -> (ports, instance lines)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in _logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() == "x":
                found[current][1].append(line)
    if not found:
        raise MeasureError(f"no subcircuit in {folder}")
    return found


def _instance(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def devices(subcircuits, line, kind, path=""):
    """Every instance of the kit subcircuit kind below an instance line, with its flat node names."""
    name, nodes, cell = _instance(line)
    here = f"{path}{name}"
    if cell == kind.lower():
        return [(here, nodes)]
    if cell not in subcircuits:
        return []
    ports, children = subcircuits[cell]
    if len(ports) != len(nodes):
        raise MeasureError(f"{here} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))
    found = []
    for child in children:
        child_name, child_nodes, child_cell = _instance(child)
        flat = [mapping.get(item, item if item in ("0", "gnd") else f"{here}.{item}") for item in child_nodes]
        found += devices(subcircuits, " ".join([child_name, *flat, child_cell]), kind, f"{here}.")
    return found
