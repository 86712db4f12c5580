"""Tests of the resistor mismatch draws against the kit's statistics."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import law, mismatch  # noqa: E402

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib"
SEEDS = 4000


def params(**changes):
    converter = dict(current=2.5e-3, resistance=200.0, ideality=1.0, alpha=1.0, beta=1e12)
    y = law.Converter(**{**converter, "current": 1.25e-3, "resistance": 600.0})
    core = law.Core(beta=1e12, diode_ohm=0.0, quad_ohm=0.0, ideality=1.0, base_ohm=17.7)
    load = law.Load(resistance=250.0, follower_gain=1.0, out_common=2.0)
    result = law.Params(corner="tt", temp_c=27.0, x=law.Converter(**converter), y=y, core=core, load=load,
                        source_ohm=0.0, sink_gm_over_id=6.0, dac_step=64e-6, base_shift=(-128e-6, 0.0))
    for name, value in changes.items():
        setattr(result, name, value)
    return result


def spread(resistor, count=SEEDS):
    generator = np.random.default_rng(11)
    return np.std([resistor.draw(generator) for _ in range(count)], ddof=1)


# Kit statistics

def test_kit_card_matches_the_library():
    print(f"reading {KIT_LIBRARY}")
    text = KIT_LIBRARY.read_text()
    for kind, card in mismatch.RESISTORS.items():
        body = re.search(rf"^\.subckt {kind} .*?^\.ends {kind}", text, re.MULTILINE | re.DOTALL)
        assert body, f"no subcircuit {kind}"
        body = body[0]

        def value(name):
            return float(re.search(rf"^\+\s*{name}\s*=\s*([-0-9.e]+)", body, re.MULTILINE)[1])

        assert value("smm_rsh") == card.sheet_sigma_pct
        assert value("smm_w") == card.width_sigma_um
        assert value("smm_l") == card.length_sigma_um
        assert value("xw") == card.model_xw_um
        assert value("rzspec") == card.rzspec_ohm_m
        assert float(re.search(r"^\+weff=w\+([0-9.e-]+)", body, re.MULTILINE)[1]) * 1e6 == pytest.approx(card.width_add_um)


def test_load_sigma_by_hand():
    print("RL (rppd 4u x 3.58u): sheet, width and length terms by hand")
    load = mismatch.Resistor("rppd", 4.0, 3.58)
    width, length = 4.006, 3.58
    sheet = 0.015 / math.sqrt(width * length)
    size_w = 0.01 / math.sqrt(length) / (width + 0.006)
    size_l = 0.01 / math.sqrt(width) / length
    body = 260 * length / (width + 0.006)
    share = body / (body + 2 * 35e-6 / 4e-6)
    assert load.sigma() == pytest.approx(share * math.sqrt(sheet ** 2 + size_w ** 2 + size_l ** 2), rel=1e-9)
    assert load.sigma() == pytest.approx(4.09e-3, rel=0.01)

    # The size terms add about 11% to the sheet term alone
    assert load.sigma() / (share * sheet) == pytest.approx(1.11, abs=0.01)


def test_base_resistor_sigma_by_hand():
    print("Rb (rsil 8u x 19u): 17.7 ohm, sigma near 0.1%")
    base = mismatch.Resistor("rsil", 8.0, 19.0)
    assert 7.0 * 19.0 / 8.02 / base.body_share == pytest.approx(17.7, abs=0.05)
    assert base.sigma() == pytest.approx(0.965e-3, rel=0.01)


@pytest.mark.parametrize("name", ["loads", "bases_a", "bases_b", "y_degeneration_a", "y_degeneration_b",
                                  "x_degeneration"])
def test_drawn_sigma_follows_the_kit(name):
    resistor = mismatch.Layout.read().resistors[name][0]
    drawn = spread(resistor)
    print(f"{name}: {resistor.kind} {resistor.width_um}u x {resistor.length_um}u, drawn sigma {drawn:.3e}, "
          f"kit {resistor.sigma():.3e}")
    assert drawn == pytest.approx(resistor.sigma(), rel=0.05)


def test_terms_scale_with_size():
    print("twice the width and length: the sheet term halves, the size terms fall by 2.83")
    small, large = mismatch.Resistor("rppd", 2.0, 8.0), mismatch.Resistor("rppd", 4.0, 16.0)
    ratios = np.array(small.sigmas()) / np.array(large.sigmas())
    assert ratios == pytest.approx([2.0, 2 ** 1.5, 2 ** 1.5], rel=0.01)


@pytest.mark.parametrize("line, problem", [
    ("Xrlp top coll_p vss nokit w=4u l=3.58u b=0", "nokit"),
    ("Xrlp top coll_p vss rppd w=4u l=3.58u b=2", "bent"),
    ("Xrlp top coll_p vss rppd l=3.58u b=0", "no w"),
])
def test_odd_resistor_lines_fail(line, problem):
    print(f"a resistor line with {problem} fails")
    with pytest.raises(law.ModelError):
        mismatch._resistor(line.split())


# Layout

def test_layout_reads_every_resistor_pair():
    layout = mismatch.Layout.read()
    kinds = {name: (pair[0].kind, pair[0].width_um, pair[0].length_um) for name, pair in layout.resistors.items()}
    print(kinds)
    assert kinds == {"loads": ("rppd", 10.0, 9.35), "bases_a": ("rsil", 8.0, 19.0), "bases_b": ("rsil", 8.0, 19.0),
                     "y_degeneration_a": ("rppd", 10.0, 10.6), "y_degeneration_b": ("rppd", 10.0, 10.6),
                     "x_degeneration": ("rppd", 10.0, 3.38)}


def test_layout_counts_each_half_apart():
    layout = mismatch.Layout.read()
    print(layout.counts)
    assert sorted(layout.counts) == sorted(["y_pair_a", "y_pair_b", "x_pair", "diodes_a", "diodes_b", "quad_a",
                                            "quad_b", "followers"])
    for name, count in (("y_pair", 8), ("diodes", 8), ("quad", 16)):
        assert layout.counts[f"{name}_a"] == layout.counts[f"{name}_b"] == (count, count)
    assert layout.tails["y_tails_a"] == layout.tails["y_tails_b"] == ((250.0, 2.0), (250.0, 2.0))
    assert [width for width, _ in layout.sinks["common"]] == [2.8 * 2 ** bit for bit in range(7)] + [2.8]
    assert layout.sinks["difference"] == layout.sinks["common"]


def test_missing_pair_fails(tmp_path):
    print("a core without half B's Rb on base_n, and a DAC without its difference unit, both fail")
    for edit in (("core", "Xrbnb ", "Xrbqb "), ("trim_dac", "Xdsinkfix ", "Xdsinkfixed ")):
        for block in ("core", "xconv", "load", "trim_dac"):
            text = (ROOT / "blocks" / f"{block}.spice").read_text()
            if block == edit[0]:
                assert edit[1] in text
                text = text.replace(edit[1], edit[2])
            (tmp_path / f"{block}.spice").write_text(text)
        with pytest.raises(law.ModelError):
            mismatch.Layout.read(tmp_path)


# Draws

def test_draws_repeat_by_seed():
    layout = mismatch.Layout.read()
    print("the same seed gives the same die, another seed another")
    assert mismatch.draw(params(), 5, layout) == mismatch.draw(params(), 5, layout)
    assert mismatch.draw(params(), 5, layout) != mismatch.draw(params(), 6, layout)


def test_drawn_offsets_follow_the_kit():
    layout = mismatch.Layout.read()
    dies = [mismatch.draw(params(), seed, layout) for seed in range(2000)]
    loads = np.array([die.loads for die in dies])
    expected = layout.resistors["loads"][0].sigma()
    print(f"RL sigma {loads.std(ddof=1):.3e} against {expected:.3e}")
    assert loads.std(ddof=1) == pytest.approx(expected, rel=0.06)

    # Two equal halves in series average their errors
    for name in mismatch.DEGENERATIONS:
        values = np.array([getattr(die, name) for die in dies])
        expected = layout.resistors[name][0].sigma() / math.sqrt(2)
        print(f"{name} sigma {values.std(ddof=1):.3e} against {expected:.3e}")
        assert values.std(ddof=1) == pytest.approx(expected, rel=0.06)


def test_halves_are_drawn_apart_with_the_kit_sigma():
    layout = mismatch.Layout.read()
    dies = [mismatch.draw(params(), seed, layout) for seed in range(2000)]
    for name_a, name_b, count in (("y_pair_a", "y_pair_b", 8), ("diodes_a", "diodes_b", 8), ("quad_a", "quad_b", 16)):
        values = np.array([[getattr(die, name_a), getattr(die, name_b)] for die in dies])
        expected = mismatch.pair_vbe_sigma(count, params().vt)
        correlation = np.corrcoef(values.T)[0, 1]
        print(f"{name_a}, {name_b}: sigma {values.std(axis=0, ddof=1) * 1e3} mV against {expected * 1e3:.3f} mV, "
              f"correlation {correlation:.3f}")
        assert values.std(axis=0, ddof=1) == pytest.approx([expected, expected], rel=0.06)
        assert abs(correlation) < 0.08
    tails = np.array([die.y_tails_a + die.y_tails_b for die in dies])
    expected = 6.0 * mismatch.nmos_vt_sigma(250.0, 2.0)
    print(f"Y tails: sigma {tails.std(axis=0, ddof=1)} against {expected:.3e}")
    assert tails.std(axis=0, ddof=1) == pytest.approx([expected] * 4, rel=0.06)


def test_dac_sinks_follow_the_kit():
    print("each DAC sink's current error: gm/Id times 7 mV over the root of its gate area")
    layout = mismatch.Layout.read()
    dies = [mismatch.draw(params(), seed, layout) for seed in range(2000)]
    for half in ("sinks_a", "sinks_b"):
        for section in ("common", "difference"):
            values = np.array([getattr(getattr(die, half), section) for die in dies])
            expected = [6.0 * mismatch.nmos_vt_sigma(2.8 * 2 ** bit, 4.0) for bit in range(7)]
            assert values.std(axis=0, ddof=1) == pytest.approx(expected, rel=0.06)
    units = np.array([[die.sinks_a.common_unit, die.sinks_b.difference_unit] for die in dies])
    assert units.std(axis=0, ddof=1) == pytest.approx([6.0 * mismatch.nmos_vt_sigma(2.8, 4.0)] * 2, rel=0.06)
    assert abs(np.corrcoef([die.sinks_a.common[0] for die in dies], [die.sinks_b.common[0] for die in dies])[0, 1]) < 0.08


def test_base_resistors_move_the_base_shift():
    print("Rb errors times each base's DAC current at codes 64 move each half's shift")
    layout = mismatch.Layout.read()
    die = params()
    step = die.dac_step
    shifts = np.array([law.base_shifts(die, offsets=mismatch.draw(die, seed, layout)) for seed in range(2000)])
    bare = np.array([law.base_shifts(die, offsets=law.Offsets(sinks_a=drawn.sinks_a, sinks_b=drawn.sinks_b))
                     for drawn in (mismatch.draw(die, seed, layout) for seed in range(2000))])
    moved = shifts - bare
    sigma = layout.resistors["bases_a"][0].sigma()
    # half A carries 128 LSB on base_pa and 126 on base_na, half B 127 on each
    expected = [step * math.hypot(128, 126) * sigma, step * math.hypot(127, 127) * sigma]
    print(f"shift from Rb: sigma {moved.std(axis=0, ddof=1) * 1e9} nV against {np.array(expected) * 1e9} nV")
    assert moved.std(axis=0, ddof=1) == pytest.approx(expected, rel=0.06)


def test_diode_offset_acts_as_a_lower_base_shift():
    print("a diode A offset reads as half A's base shift lowered by the same amount")
    die = params()
    drop = 4e-3 * 1e-3
    shift_a, shift_b = law.base_shifts(die)
    lowered = law.offset(die, 0.2, base_shift=(shift_a - drop, shift_b))
    folded = law.offset(die, 0.2, offsets=law.Offsets(diodes_a=drop))
    assert float(folded) == pytest.approx(float(lowered), rel=1e-9)
    assert float(folded) != pytest.approx(float(law.offset(die, 0.2)), rel=1e-6)
