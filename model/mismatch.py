"""Mismatch draws with the kit's statistics"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .law import ModelError, Offsets, offset

ROOT = Path(__file__).resolve().parent.parent

# kit mismatch statistics
HBT_IS_SIGMA = 0.10
NMOS_VT_SIGMA_MV_UM = 7.0
PMOS_VT_SIGMA_MV_UM = 4.5
RPPD_SIGMA_PCT_UM = 1.5

ARRAYS = {
    "y_pair": ("core", "XQyp", "XQyn"),
    "x_pair": ("xconv", "XQxp", "XQxn"),
    "diodes": ("core", "XQdp", "XQdn"),
    "quad_a": ("core", "XQap", "XQan"),
    "quad_b": ("core", "XQbp", "XQbn"),
    "followers": ("load", "XQfp", "XQfn"),
}
TAILS = {"y_tails": ("core", "Xtyp", "Xtyn"), "x_tails": ("xconv", "Xtxp", "Xtxn")}
LOADS = ("load", "Xrlp", "Xrln")


def nmos_vt_sigma(width_um, length_um):
    """Threshold sigma (V) of an sg13_hv NMOS of total gate area W*L."""
    return NMOS_VT_SIGMA_MV_UM * 1e-3 / math.sqrt(width_um * length_um)


def rppd_sigma(width_um, length_um):
    """Relative sigma of an rppd resistor."""
    return RPPD_SIGMA_PCT_UM / 100 / math.sqrt(width_um * length_um)


def pair_vbe_sigma(count, vt):
    """Vbe sigma (V) between two arrays of count npn13G2 instances."""
    return vt * HBT_IS_SIGMA * math.sqrt(2 / count)


def _block_lines(block, folder):
    path = Path(folder) / f"{block}.spice"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def _size(words, key):
    for word in words:
        match = re.fullmatch(rf"{key}=([0-9.]+)u", word, re.IGNORECASE)
        if match:
            return float(match[1])
    raise ModelError(f"{words[0]} has no {key} in microns")


@dataclass
class Layout:
    """Instance counts and device sizes of the matched parts, read from the block netlists."""
    counts: dict
    tails: dict
    loads: tuple

    @classmethod
    def read(cls, folder=ROOT / "blocks"):
        counts, tails = {}, {}
        for name, (block, prefix_p, prefix_n) in ARRAYS.items():
            lines = _block_lines(block, folder)
            sides = [sum(1 for words in lines if re.fullmatch(rf"{prefix}\d+", words[0])) for prefix in (prefix_p, prefix_n)]
            if min(sides) == 0:
                raise ModelError(f"no {prefix_p} or {prefix_n} instances in {block}")
            counts[name] = tuple(sides)
        for name, (block, name_p, name_n) in TAILS.items():
            lines = {words[0]: words for words in _block_lines(block, folder)}
            if name_p not in lines or name_n not in lines:
                raise ModelError(f"{block} has no {name_p} or {name_n}")
            tails[name] = tuple((_size(lines[item], "w"), _size(lines[item], "l")) for item in (name_p, name_n))
        block, name_p, name_n = LOADS
        lines = {words[0]: words for words in _block_lines(block, folder)}
        if name_p not in lines or name_n not in lines:
            raise ModelError(f"{block} has no {name_p} or {name_n}")
        loads = tuple((_size(lines[item], "w"), _size(lines[item], "l")) for item in (name_p, name_n))
        return cls(counts=counts, tails=tails, loads=loads)


def draw(params, seed, layout=None):
    """Offsets of one die from a fixed seed.

    Every npn13G2 instance gets its own 10% saturation-current error, so an
    array's Vbe offset follows from the sum over its instances. Tail errors
    come from the threshold sigma through the sinks' gm/Id, and load errors
    from RL's rppd area.
    """
    layout = layout or Layout.read()
    generator = np.random.default_rng(seed)
    vt = params.vt
    values = {}
    for name, (count_p, count_n) in layout.counts.items():
        saturation_p = np.sum(1 + HBT_IS_SIGMA * generator.standard_normal(count_p))
        saturation_n = np.sum(1 + HBT_IS_SIGMA * generator.standard_normal(count_n))
        # A larger Is needs less Vbe for the same current.
        values[name] = -params.core.ideality * vt * math.log((saturation_p / count_p) / (saturation_n / count_n))
    if not math.isfinite(params.sink_gm_over_id):
        raise ModelError("the parameters hold no sink gm/Id")
    for name, sizes in layout.tails.items():
        values[name] = tuple(float(params.sink_gm_over_id * nmos_vt_sigma(*size) * generator.standard_normal())
                             for size in sizes)
    share = ppd_share(params, layout)
    values["loads"] = tuple(float(share * rppd_sigma(*size) * generator.standard_normal()) for size in layout.loads)
    return Offsets(**values)


def rx_squares(folder=ROOT / "blocks"):
    """Squares of rppd in Rx (both halves), from the X converter's netlist."""
    lines = {words[0]: words for words in _block_lines("xconv", folder)}
    if "Xrxp" not in lines or "Xrxn" not in lines:
        raise ModelError("xconv has no Xrxp or Xrxn")
    return sum(_size(lines[name], "l") / _size(lines[name], "w") for name in ("Xrxp", "Xrxn"))


def offset_sigma(params, vx, seeds, layout=None):
    """Output offset sigma (V) at gain control vx over the given seeds, code held at the measured base shift."""
    layout = layout or Layout.read()
    values = [float(offset(params, vx, offsets=draw(params, seed, layout))) for seed in seeds]
    if len(values) < 2:
        raise ModelError("a sigma needs two draws or more")
    return float(np.std(values, ddof=1))


def ppd_share(params, layout):
    """Share of RL that is rppd, from the sheet resistance that the Rx fit implies."""
    if not math.isfinite(params.sheet_ohm):
        raise ModelError("the parameters hold no rppd sheet resistance")
    width, length = layout.loads[0]
    return min(1.0, params.sheet_ohm * length / width / params.load.resistance)
