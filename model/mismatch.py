"""Mismatch draws with the kit's statistics"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .law import BITS, ModelError, Offsets, Sinks, offset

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
    "y_pair_a": ("core", "XQypa", "XQyna"),
    "y_pair_b": ("core", "XQypb", "XQynb"),
    "x_pair": ("xconv", "XQxp", "XQxn"),
    "diodes_a": ("core", "XQdpa", "XQdna"),
    "diodes_b": ("core", "XQdpb", "XQdnb"),
    "quad_a": ("core", "XQap", "XQan"),
    "quad_b": ("core", "XQbp", "XQbn"),
    "followers": ("load", "XQfp", "XQfn"),
}
TAILS = {"y_tails_a": ("core", "Xtypa", "Xtyna"), "y_tails_b": ("core", "Xtypb", "Xtynb"),
         "x_tails": ("xconv", "Xtxp", "Xtxn")}
RESISTOR_PAIRS = {
    "loads": ("load", "Xrlp", "Xrln"),
    "bases_a": ("core", "Xrbpa", "Xrbna"),
    "bases_b": ("core", "Xrbpb", "Xrbnb"),
    "y_degeneration_a": ("core", "Xrypa", "Xryna"),
    "y_degeneration_b": ("core", "Xrypb", "Xrynb"),
    "x_degeneration": ("xconv", "Xrxp", "Xrxn"),
}
DEGENERATIONS = ("x_degeneration", "y_degeneration_a", "y_degeneration_b")
BASES = ("bases_a", "bases_b")

# trim DAC sinks, bits 0 to 6 and the half-step unit of each section
SINKS = {
    "common": [f"Xcsink{bit}" for bit in range(BITS)] + ["Xcsinkfix"],
    "difference": [f"Xdsink{bit}" for bit in range(BITS)] + ["Xdsinkfix"],
}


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
    sinks: dict

    @classmethod
    def read(cls, folder=ROOT / "blocks"):
        counts, tails, resistors, sinks = {}, {}, {}, {}
        for name, (block, prefix_p, prefix_n) in ARRAYS.items():
            lines = _block_lines(block, folder)
            sides = [sum(1 for words in lines if re.fullmatch(rf"{prefix}\d+", words[0])) for prefix in (prefix_p, prefix_n)]
            if min(sides) == 0:
                raise ModelError(f"no {prefix_p} or {prefix_n} instances in {block}")
            counts[name] = tuple(sides)
        for name, (block, name_p, name_n) in TAILS.items():
            lines = _named_lines(block, folder, (name_p, name_n))
            tails[name] = tuple((_size(lines[item], "w"), _size(lines[item], "l")) for item in (name_p, name_n))
        for name, (block, name_p, name_n) in RESISTOR_PAIRS.items():
            lines = _named_lines(block, folder, (name_p, name_n))
            resistors[name] = tuple(_resistor(lines[item]) for item in (name_p, name_n))
        for name, names in SINKS.items():
            lines = _named_lines("trim_dac", folder, names)
            sinks[name] = tuple((_size(lines[item], "w"), _size(lines[item], "l")) for item in names)
        return cls(counts=counts, tails=tails, resistors=resistors, sinks=sinks)


def _named_lines(block, folder, names):
    lines = {words[0]: words for words in _block_lines(block, folder)}
    missing = [name for name in names if name not in lines]
    if missing:
        raise ModelError(f"{block} has no {', '.join(missing)}")
    return lines


def _resistor(words):
    """Kind and size of a kit resistor line: name, three nets, kind, then w, l and b."""
    if len(words) < 5 or words[4] not in RESISTORS:
        raise ModelError(f"{words[0]} is not one of the kit resistors {', '.join(RESISTORS)}")
    if any(re.fullmatch(r"b=(.*)", word) and word != "b=0" for word in words):
        raise ModelError(f"{words[0]} is bent (b is not 0), which the draw does not cover")
    return Resistor(words[4], _size(words, "w"), _size(words, "l"))


def draw(params, seed, layout=None):
    """Offsets of one die from a fixed seed.

    Every npn13G2 instance gets its own 10% saturation-current error, so an
    array's Vbe offset follows from the sum over its instances. Tail and
    DAC sink errors come from the threshold sigma through the sinks' gm/Id,
    and every resistor's from its kit statistics. Each half's arrays, tails,
    Ry and Rb are drawn apart, and so is each half's DAC.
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
        values[name] = current_errors(params, sizes, generator)

    # Draw every resistor pair
    errors = {name: tuple(float(item.draw(generator)) for item in pair) for name, pair in layout.resistors.items()}
    values["loads"] = errors["loads"]
    for name in BASES:
        values[name] = errors[name]
    for name in DEGENERATIONS:
        values[name] = float(whole_error(layout.resistors[name], errors[name]))

    # Draw each half's trim DAC
    for name in ("sinks_a", "sinks_b"):
        common = current_errors(params, layout.sinks["common"], generator)
        difference = current_errors(params, layout.sinks["difference"], generator)
        values[name] = Sinks(common[:BITS], difference[:BITS], common[BITS], difference[BITS])
    return Offsets(**values)


def current_errors(params, sizes, generator):
    """Relative current errors of NMOS sinks of the given (W, L) in um, from one normal draw each."""
    # A higher threshold passes less current.
    return tuple(float(-params.sink_gm_over_id * nmos_vt_sigma(*size) * generator.standard_normal())
                 for size in sizes)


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
    """Output offset sigma (V) at gain control vx over the given seeds, both trim codes at 64."""
    layout = layout or Layout.read()
    values = [float(offset(params, vx, offsets=draw(params, seed, layout))) for seed in seeds]
    if len(values) < 2:
        raise ModelError("a sigma needs two draws or more")
    return float(np.std(values, ddof=1))
