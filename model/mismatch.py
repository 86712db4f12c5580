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


@dataclass(frozen=True)
class ResistorKind:
    """One kit resistor as its r3_cmc subcircuit in resistors_mod_mismatch.lib defines it.

    width_add_um is the subcircuit's weff less w, which the model takes as its
    drawn width, and model_xw_um the model card's xw on top of that. The end
    resistance per contact is rzspec / w. sheet_ohm is the typical sheet,
    used only for the share of the body in the whole resistance.
    """
    sheet_ohm: float
    sheet_sigma_pct: float
    width_sigma_um: float
    length_sigma_um: float
    width_add_um: float
    model_xw_um: float
    rzspec_ohm_m: float


RESISTORS = {
    "rsil": ResistorKind(7.0, 1.2, 0.01, 0.01, 0.01, 0.01, 4.5e-6),
    "rppd": ResistorKind(260.0, 1.5, 0.01, 0.01, 0.006, 0.006, 35e-6),
}

ARRAYS = {
    "y_pair": ("core", "XQyp", "XQyn"),
    "x_pair": ("xconv", "XQxp", "XQxn"),
    "diodes": ("core", "XQdp", "XQdn"),
    "quad_a": ("core", "XQap", "XQan"),
    "quad_b": ("core", "XQbp", "XQbn"),
    "followers": ("load", "XQfp", "XQfn"),
}
TAILS = {"y_tails": ("core", "Xtyp", "Xtyn"), "x_tails": ("xconv", "Xtxp", "Xtxn")}
RESISTOR_PAIRS = {
    "loads": ("load", "Xrlp", "Xrln"),
    "bases": ("core", "Xrbp", "Xrbn"),
    "y_degeneration": ("core", "Xryp", "Xryn"),
    "x_degeneration": ("xconv", "Xrxp", "Xrxn"),
}
DEGENERATIONS = ("x_degeneration", "y_degeneration")


def nmos_vt_sigma(width_um, length_um):
    """Threshold sigma (V) of an sg13_hv NMOS of total gate area W*L."""
    return NMOS_VT_SIGMA_MV_UM * 1e-3 / math.sqrt(width_um * length_um)


@dataclass(frozen=True)
class Resistor:
    """One drawn kit resistor: its kind and drawn w and l (um), b = 0."""
    kind: str
    width_um: float
    length_um: float

    @property
    def card(self):
        if self.kind not in RESISTORS:
            raise ModelError(f"no mismatch statistics for resistor kind {self.kind!r}")
        return RESISTORS[self.kind]

    @property
    def drawn(self):
        """Width and length that r3_cmc sees as drawn (sw_mmgeo = 0), um."""
        return self.width_um + self.card.width_add_um, self.length_um

    @property
    def body_share(self):
        """Share of the whole resistance in the body, the rest being the two end contacts."""
        card = self.card
        width, length = self.drawn
        body = card.sheet_ohm * length / (width + card.model_xw_um)
        return body / (body + 2 * card.rzspec_ohm_m / (self.width_um * 1e-6))

    def sigmas(self):
        """Relative sigmas of the body from the sheet, width and length terms.

        r3_cmc with sw_mman = 1, m = 1 and the drawn w, l of sw_mmgeo = 0:
        rsh is scaled by exp(0.01 * nsmm_rsh * smm_rsh / sqrt(l * w)), weff
        moves by nsmm_w * smm_w / sqrt(l) and leff by nsmm_l * smm_l / sqrt(w),
        and the body is rsh * leff / weff.
        """
        card = self.card
        width, length = self.drawn
        return (card.sheet_sigma_pct / 100 / math.sqrt(width * length),
                card.width_sigma_um / math.sqrt(length) / (width + card.model_xw_um),
                card.length_sigma_um / math.sqrt(width) / length)

    def sigma(self):
        """Relative sigma of the whole resistor, to first order."""
        return self.body_share * math.sqrt(sum(value ** 2 for value in self.sigmas()))

    def draw(self, generator):
        """Fractional error of the whole resistor from three standard normal draws."""
        card = self.card
        width, length = self.drawn
        sheet, size_w, size_l = generator.standard_normal(3)
        electrical = width + card.model_xw_um
        body = (math.exp(0.01 * card.sheet_sigma_pct * sheet / math.sqrt(width * length))
                * (length + card.length_sigma_um * size_l / math.sqrt(width)) / length
                * electrical / (electrical + card.width_sigma_um * size_w / math.sqrt(length)))
        return self.body_share * (body - 1)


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
    resistors: dict

    @classmethod
    def read(cls, folder=ROOT / "blocks"):
        counts, tails, resistors = {}, {}, {}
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
        for name, (block, name_p, name_n) in RESISTOR_PAIRS.items():
            lines = {words[0]: words for words in _block_lines(block, folder)}
            if name_p not in lines or name_n not in lines:
                raise ModelError(f"{block} has no {name_p} or {name_n}")
            resistors[name] = tuple(_resistor(lines[item]) for item in (name_p, name_n))
        return cls(counts=counts, tails=tails, resistors=resistors)


def _resistor(words):
    """Kind and size of a kit resistor line: name, three nets, kind, then w, l and b."""
    if len(words) < 5 or words[4] not in RESISTORS:
        raise ModelError(f"{words[0]} is not one of the kit resistors {', '.join(RESISTORS)}")
    if any(re.fullmatch(r"b=(.*)", word) and word != "b=0" for word in words):
        raise ModelError(f"{words[0]} is bent (b is not 0), which the draw does not cover")
    return Resistor(words[4], _size(words, "w"), _size(words, "l"))


def base_drops(params):
    """Nominal drop (V) across Rbp and Rbn at code 64 with cal low.

    Bit 6 (64 LSB) sinks through Rbp and bits 0 to 5 (63 LSB) through Rbn,
    and the measured base shift at code 64 is Rb times one LSB. Each diode's
    base current flows through its Rb as well.
    """
    one_lsb = -params.base_shift
    diode_emitter = params.y.current / 2 + params.x.current / (2 * (params.core.beta + 1))
    base = params.core.base_ohm * diode_emitter / (params.core.beta + 1)
    return 64 * one_lsb + base, 63 * one_lsb + base


def draw(params, seed, layout=None):
    """Offsets of one die from a fixed seed.

    Every npn13G2 instance gets its own 10% saturation-current error, so an
    array's Vbe offset follows from the sum over its instances. Tail errors
    come from the threshold sigma through the sinks' gm/Id, and every
    resistor's from its kit statistics.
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

    # Draw every resistor pair
    errors = {name: tuple(item.draw(generator) for item in pair) for name, pair in layout.resistors.items()}
    values["loads"] = tuple(float(value) for value in errors["loads"])
    for name in DEGENERATIONS:
        values[name] = float(whole_error(layout.resistors[name], errors[name]))

    # An Rb error moves the diode-base shift, which acts as a diode offset of the opposite sign.
    drop_p, drop_n = base_drops(params)
    values["diodes"] += float(drop_p * errors["bases"][0] - drop_n * errors["bases"][1])
    return Offsets(**values)


def whole_error(halves, errors):
    """Fractional error of two halves in series, emitter to emitter."""
    nominal = [item.card.sheet_ohm * item.drawn[1] / (item.drawn[0] + item.card.model_xw_um) / item.body_share
               for item in halves]
    return sum(value * error for value, error in zip(nominal, errors)) / sum(nominal)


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
