"""Error model tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import fit, law, mismatch  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

VT = law.thermal_voltage(27)


def ideal_params(**changes):
    """Ideal twin half cells: X converter of 2.5 mA, Y halves of 1.25 mA on 600 ohm each."""
    converter = dict(current=2.5e-3, resistance=200.0, ideality=1.0, alpha=1.0, beta=1e12)
    x = law.Converter(**converter)
    y = law.Converter(**{**converter, "current": 1.25e-3, "resistance": 600.0})
    core = law.Core(beta=1e12, diode_ohm=0.0, quad_ohm=0.0, ideality=1.0, base_ohm=0.0)
    load = law.Load(resistance=250.0, follower_gain=1.0, out_common=2.0)
    params = law.Params(corner="tt", temp_c=27.0, x=x, y=y, core=core, load=load, source_ohm=0.0)
    for name, value in changes.items():
        setattr(params, name, value)
    return params


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# converter solver

def test_loop_small_signal_slope():
    print("converter slope at zero against R + 4nVT/I")
    resistance, current = 300.0, 2.5e-3
    step = 1e-6
    loop = law.solve_loop(np.array([-step, step]), resistance, VT, current / 2, current / 2)
    slope = (loop[1] - loop[0]) / (2 * step)
    assert slope == pytest.approx(1 / (resistance + 4 * VT / current), rel=1e-6)


def test_loop_large_signal_point():
    print("converter at a known large-signal point, unequal tails")
    resistance, current_p, current_n = 250.0, 1.3e-3, 1.2e-3
    for loop in (0.9e-3, -0.7e-3):
        v = resistance * loop + 1.02 * VT * math.log((current_p + loop) / (current_n - loop))
        solved = law.solve_loop(v, resistance, 1.02 * VT, current_p, current_n)
        assert solved == pytest.approx(loop, rel=1e-9)


def test_loop_tanh_without_resistance():
    print("undegenerated pair against the tanh law")
    v = np.linspace(-0.1, 0.1, 11)
    loop = law.solve_loop(v, 0.0, VT, 1e-3, 1e-3)
    assert np.allclose(loop, 1e-3 * np.tanh(v / (2 * VT)), rtol=1e-9, atol=1e-15)


def test_loop_refuses_dead_tail():
    with pytest.raises(law.ModelError):
        law.solve_loop(0.1, 100.0, VT, 0.0, 1e-3)


# gain law

def test_ideal_core_gives_product():
    print("ideal core against 4*vx*vy/(Rx*Ry*Iy) at small signal, with one half's Ry and Iy")
    params = ideal_params()
    vx, vy = 1e-3, 1e-3
    rx = params.x.resistance + 4 * VT / params.x.current
    ry = params.y.resistance + 4 * VT / params.y.current
    expected = params.load.resistance * 4 * vx * vy / (rx * ry * params.y.current)
    assert law.output(params, vx, vy) == pytest.approx(expected, rel=1e-3)
    assert law.output(params, -vx, vy) == pytest.approx(-expected, rel=1e-3)
    assert law.output(params, vx, -vy) == pytest.approx(-expected, rel=1e-3)


def test_base_currents_lower_gain_as_traa_gives():
    print("base-current loss of twin halves against alpha/((1 + 2*Iw/((beta+1)*Ih))*(1 + 2*Iz/((beta+1)*Ih)))")
    # Each diode pair carries its own quad's base currents, so each half's split
    # is its Y split over 1 + 2*I_tail/((beta + 1)*I_half) (Traa's argument, one half at a time).
    beta = 100.0
    params = ideal_params()
    params.core.beta = beta
    reference = ideal_params()
    for vx in (1e-3, 0.15):
        ratio = law.output(params, vx, 1e-3) / law.output(reference, vx, 1e-3)
        tail_w, tail_z = params.x.collector_currents(vx, VT)
        half = params.y.current
        expected = beta / (beta + 1) / ((1 + 2 * tail_w / ((beta + 1) * half)) * (1 + 2 * tail_z / ((beta + 1) * half)))
        assert ratio == pytest.approx(expected, rel=1e-5)
        assert ratio < 1


def test_base_shift_moves_offset_with_sign():
    print("each half's diode-base shift against the tanh of its log voltage")
    params = ideal_params()
    shift = 2e-3
    tail_w, tail_z = params.x.collector_currents(0.2, VT)
    # A higher base_pa feeds more of quad A's tail into coll_p, so the output falls.
    expected_a = -params.load.resistance * tail_w * math.tanh(shift / (2 * VT))
    # Quad B's collectors are crossed, so a higher base_pb raises the output.
    expected_b = params.load.resistance * tail_z * math.tanh(shift / (2 * VT))
    assert expected_a < 0 < expected_b
    assert law.offset(params, 0.2, base_shift=(shift, 0.0)) == pytest.approx(expected_a, rel=1e-6)
    assert law.offset(params, 0.2, base_shift=(-shift, 0.0)) == pytest.approx(-expected_a, rel=1e-6)
    assert law.offset(params, 0.2, base_shift=(0.0, shift)) == pytest.approx(expected_b, rel=1e-6)

    # Both halves together give the product's share, (Iw - Iz)
    both = law.offset(params, 0.2, base_shift=(shift, shift))
    assert both == pytest.approx(-params.load.resistance * (tail_w - tail_z) * math.tanh(shift / (2 * VT)), rel=1e-6)


# distortion

def test_thd_of_known_cubic():
    print("THD of y = x + a*x^3 for both signs of a")
    amplitude = 0.2
    phase = 2 * np.pi * np.arange(512) / 512
    x = amplitude * np.sin(phase)
    for cubic in (0.5, -0.5):
        lines = law.period_harmonics(x + cubic * x ** 3)
        third = abs(cubic) * amplitude ** 3 / 4
        first = amplitude + 3 * cubic * amplitude ** 3 / 4
        assert law.distortion_dbc(lines) == pytest.approx(20 * math.log10(third / first), abs=1e-6)


def test_thd_falls_with_more_degeneration():
    print("model THD falls as the Y resistance grows")
    low = law.thd_dbc(ideal_params(), amplitude=0.2)
    params = ideal_params()
    params.y.resistance = 1200.0
    assert law.thd_dbc(params, amplitude=0.2) < low - 3


def heated(volt_per_watt=-10.0, count=4, vce=1.3, pole_hz=30e6):
    return law.Heating(volt_per_watt=volt_per_watt, count=count, vce=vce, pole_hz=pole_hz)


def test_lag_of_a_sine_through_one_pole():
    print("one pole on a sampled sine: magnitude and phase")
    points = 64
    phase = 2 * np.pi * np.arange(points) / points
    for ratio in (0.5, 3.0):
        lagged = law.lagged(np.sin(3 * phase), 1e6, 3e6 / ratio)
        gain = 1 / (1 + 1j * ratio)
        assert np.allclose(lagged, abs(gain) * np.sin(3 * phase + np.angle(gain)), atol=1e-12)
    assert np.array_equal(law.lagged(np.sin(phase), None, 1e6), np.sin(phase))
    with pytest.raises(law.ModelError):
        law.lagged(np.sin(phase), 1e6, -1.0)


def test_y_heating_at_dc_against_its_closed_form():
    print("Y pair heating at DC: slope (1 + K*I/2)/(R + 2*K*Vce + 4nVT/I), K per instance over the count")
    params = ideal_params()
    params.y.heating = heated()
    gain_per_count = -10.0 / 4
    current = params.y.current
    step = 1e-6
    loop, _, _ = params.y.loop_current(np.array([-step, step]), VT)
    expected = (1 + gain_per_count * current / 2) / (params.y.resistance + 2 * gain_per_count * 1.3 + 4 * VT / current)
    assert (loop[1] - loop[0]) / (2 * step) == pytest.approx(expected, rel=1e-6)
    # Heating lowers Vbe on the busier side, so the DC gain rises.
    assert law.gain(params, 0.2, 1e-3) > law.gain(ideal_params(), 0.2, 1e-3) * 1.005


def test_y_heating_lags_a_tone():
    print("Y pair heating: whole at a slow tone, gone at a tone far above its pole")
    params = ideal_params()
    params.y.heating = heated(pole_hz=1e6)
    static = law.gain(params, 0.2, 1e-3)
    slow = law.small_signal_gain(params, 0.2, 1e3)
    fast = law.small_signal_gain(params, 0.2, 1e10)
    assert slow == pytest.approx(static, rel=1e-5)
    assert fast == pytest.approx(law.gain(ideal_params(), 0.2, 1e-3), rel=1e-3)


def test_core_heating_at_dc_is_an_ohmic_term():
    print("diode and quad heating with the collectors held: K*Vce/N added to r per array")
    reference = ideal_params()
    reference.core.diode_ohm, reference.core.quad_ohm = 2.0, 3.0
    params = ideal_params()
    params.core.diode_ohm, params.core.quad_ohm = 2.0, 3.0
    params.core.diode_heating = heated(-10.0, 16, 0.9)
    params.core.quad_a_heating = heated(-10.0, 16, 1.3)
    params.core.quad_b_heating = heated(-10.0, 16, 1.3)
    half = params.y.collector_currents(np.linspace(-0.2, 0.2, 5), VT)
    x_currents = params.x.collector_currents(0.2, VT)
    found = law.core_currents(params.core, VT, (half, half), x_currents, iterations=30)
    reference.core.diode_ohm += -10.0 * 0.9 / 16
    reference.core.quad_ohm += -10.0 * 1.3 / 16
    expected = law.core_currents(reference.core, VT, (half, half), x_currents, iterations=30)
    assert np.allclose(found[0] - found[1], expected[0] - expected[1], rtol=1e-9, atol=1e-15)


def test_follower_heating_scales_the_output():
    print("follower heating at DC: output scaled by (G + K*If/N)/G")
    params = ideal_params()
    params.load.follower_gain = 0.98
    params.load.follower_current = 0.6e-3
    params.load.follower_heating = heated(-10.0, 4, 1.3)
    ratio = law.output(params, 0.2, 0.1) / law.output(ideal_params(load=law.Load(250.0, 0.98, 2.0)), 0.2, 0.1)
    assert ratio == pytest.approx((0.98 - 10.0 * 0.6e-3 / 4) / 0.98, rel=1e-9)


def test_slow_tone_matches_static_output():
    print("every array heated: one period of a slow tone against the static output")
    params = ideal_params()
    params.y.heating = heated(-10.0, 4, 1.34)
    params.x.heating = heated(-10.0, 32, 0.7)
    params.core.diode_heating = heated(-10.0, 16, 0.9)
    params.core.quad_a_heating = heated(-10.0, 16, 1.3)
    params.core.quad_b_heating = heated(-10.0, 16, 1.3)
    params.load.follower_current = 0.6e-3
    params.load.follower_heating = heated(-10.0, 4, 1.3)
    vy = 0.2 * np.sin(2 * np.pi * np.arange(64) / 64)
    slow = law.output(params, 0.2, vy, tone_hz=1.0)
    assert np.allclose(slow, law.output(params, 0.2, vy), rtol=1e-6, atol=1e-9)
    fast = law.output(params, 0.2, vy, tone_hz=1e12)
    cold = ideal_params()
    cold.x.heating = params.x.heating
    assert np.allclose(fast, law.output(cold, 0.2, vy), rtol=1e-4, atol=1e-6)


def test_thd_call_is_fast():
    print("thd_dbc with every array heated, under 50 ms a call")
    import time

    params = ideal_params(poles_hz=[-4e9 + 1e9j, -4e9 - 1e9j], zeros_hz=[2e10 + 0j])
    params.y.heating = heated(-10.0, 4, 1.34)
    params.core.diode_heating = heated(-10.0, 16, 0.9)
    params.core.quad_a_heating = heated(-10.0, 16, 1.3)
    params.core.quad_b_heating = heated(-10.0, 16, 1.3)
    law.thd_dbc(params, 0.2, 0.2, 100e6)
    start = time.process_time()
    for _ in range(10):
        law.thd_dbc(params, 0.2, 0.2, 100e6)
    assert (time.process_time() - start) / 10 < 0.05


# array convention

def test_pair_of_arrays_against_its_law():
    print("pair of arrays, r per array: v = n*VT*ln(Ip/In) + r*(Ip - In)")
    ohm, nvt = 2.5, 1.02 * VT
    for current_p, current_n in ((1.6e-3, 0.4e-3), (0.3e-3, 1.7e-3)):
        v = nvt * math.log(current_p / current_n) + ohm * (current_p - current_n)
        found_p, found_n = law.pair_split(v, ohm, nvt, current_p + current_n)
        assert found_p == pytest.approx(current_p, rel=1e-9)
        assert found_n == pytest.approx(current_n, rel=1e-9)
        assert law.pair_voltage(current_p, current_n, ohm, nvt) == pytest.approx(v, rel=1e-12)


def test_diode_pair_in_the_core_against_its_law():
    print("diode arrays in the core, r per array, quads ideal")
    params = ideal_params()
    params.core.diode_ohm = 3.0
    diode_p, diode_n = 1.8e-3, 0.7e-3
    v = -(VT * math.log(diode_p / diode_n) + 3.0 * (diode_p - diode_n))
    tail_w, tail_z = 2.0e-3, 0.5e-3
    coll_p, coll_n = law.core_currents(params.core, VT, ((diode_p, diode_n), (diode_p, diode_n)), (tail_w, tail_z))
    split = math.tanh(v / (2 * VT))
    assert coll_p - coll_n == pytest.approx((tail_w - tail_z) * split, rel=1e-9)

    # The same diode currents in half A alone reach coll_p - coll_n through quad A alone
    coll_p, coll_n = law.core_currents(params.core, VT, ((diode_p, diode_n), (1.25e-3, 1.25e-3)), (tail_w, tail_z))
    assert coll_p - coll_n == pytest.approx(tail_w * split, rel=1e-9)


# offsets

def test_follower_offset_comes_off_the_output():
    print("planted follower offset: the output moves by exactly minus it")
    params = ideal_params()
    params.load.follower_gain = 0.97
    for planted in (3e-3, -1.7e-3):
        moved = law.output(params, 0.2, 0.05, offsets=law.Offsets(followers=planted)) - law.output(params, 0.2, 0.05)
        assert moved == pytest.approx(-planted, rel=1e-12)


def test_degeneration_errors_scale_the_converters():
    print("Rx and Ry errors of the die against converters of scaled resistance")
    params = ideal_params()
    for name, error, names in (("x", 0.02, ["x_degeneration"]), ("y", -0.03, ["y_degeneration_a", "y_degeneration_b"])):
        scaled = ideal_params()
        getattr(scaled, name).resistance *= 1 + error
        offsets = law.Offsets(**{item: error for item in names})
        assert law.output(params, 0.13, 0.07, offsets=offsets) == pytest.approx(law.output(scaled, 0.13, 0.07),
                                                                                  rel=1e-12)
    assert law.output(params, 0.13, 0.07, offsets=law.Offsets(y_degeneration_a=0.05)) < law.output(params, 0.13, 0.07)


# twin half cells

def trimmed_params():
    """Ideal halves with a DAC step of 64 uV and the shifts that codes 64 give: 128 LSB against 126 on half A."""
    return ideal_params(dac_step=64e-6, base_shift=(-128e-6, 0.0))


def exact_null(params, offsets, vx=0.2):
    """Base shifts (gamma + delta, gamma - delta) that null the output at X = 0 and at vx exactly."""
    from scipy import optimize

    def residual(values):
        shift = (values[1] + values[0], values[1] - values[0])
        return [law.offset(params, 0.0, base_shift=shift, offsets=offsets) * 1e3,
                law.offset(params, vx, base_shift=shift, offsets=offsets) * 1e3]

    # Judge the root by its residual, because hybr reports slow progress once it sits at rounding level.
    found = optimize.root(residual, [0.0, 0.0], tol=1e-14)
    assert np.max(np.abs(found.fun)) < 1e-9
    delta, gamma = found.x
    return gamma + delta, gamma - delta


def second_harmonic(params, vx, **options):
    lines = law.spectrum(params, vx, 0.2, 100e6, **options)
    return abs(lines[1]) / abs(lines[0])


def test_ideal_die_has_no_offset_at_any_x():
    print("nominal halves with ohmic terms, finite beta and heating: zero output at Y = 0 for every X")
    params = ideal_params()
    params.core = law.Core(beta=300.0, diode_ohm=5.0, quad_ohm=2.5, ideality=1.02, base_ohm=17.7,
                           diode_heating=heated(-11.0, 8, 0.8), quad_a_heating=heated(-11.5, 16, 1.1),
                           quad_b_heating=heated(-13.0, 16, 1.1))
    params.y.heating = heated(-10.0, 8, 1.3)
    vx = np.linspace(-0.2, 0.2, 9)
    assert np.max(np.abs(law.offset(params, vx))) < 1e-12
    assert np.max(np.abs(law.offset(params, vx, base_shift=(0.0, 0.0)))) < 1e-12


def test_y_offset_of_half_a_shows_at_zero_x():
    print("Y pair A offset of 1 mV at X = 0: RL*Iw*2i/Ih with i the half's loop current at -1 mV")
    params = ideal_params()
    planted = 1e-3
    found = law.offset(params, 0.0, offsets=law.Offsets(y_pair_a=planted))
    loop = law.solve_loop(-planted, params.y.resistance, VT, params.y.current / 2, params.y.current / 2)
    tail_w, _ = params.x.collector_currents(0.0, VT)
    expected = params.load.resistance * tail_w * 2 * loop / params.y.current
    assert expected < 0
    assert found == pytest.approx(expected, rel=1e-9)

    # The same offset in both halves is an input offset, which a multiplier at X = 0 does not pass.
    assert law.offset(params, 0.0, offsets=law.Offsets(y_pair_a=planted, y_pair_b=planted)) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("name_a, name_b, planted", [("y_pair_a", "y_pair_b", 1e-3), ("diodes_a", "diodes_b", 1e-3),
                                                     ("quad_a", "quad_b", -2e-3), ("y_tails_a", "y_tails_b", (0.01, 0))])
def test_swapping_halves_flips_the_sign_at_zero_x(name_a, name_b, planted):
    print(f"{name_a} against {name_b} at X = 0")
    params = ideal_params()
    in_a = law.offset(params, 0.0, offsets=law.Offsets(**{name_a: planted}))
    in_b = law.offset(params, 0.0, offsets=law.Offsets(**{name_b: planted}))
    assert abs(in_a) > 1e-5
    assert in_b == pytest.approx(-in_a, rel=1e-9)


def test_base_shifts_follow_the_codes():
    print("each half's base shift against c, d, cal and xcal, LSB by LSB")
    params = trimmed_params()
    step = params.dac_step
    assert law.base_shifts(params) == pytest.approx((-128e-6, 0.0), abs=1e-15)
    for common, difference in ((65, 64), (64, 65), (0, 127), (127, 0), (100, 31)):
        shift_a, shift_b = law.base_shifts(params, common, difference)
        # One code moves one LSB from base_n to base_p, two LSB of difference.
        assert shift_a == pytest.approx(-128e-6 - 2 * step * ((common - 64) + (difference - 64)), abs=1e-15)
        assert shift_b == pytest.approx(-2 * step * ((common - 64) - (difference - 64)), abs=1e-15)
    cal = np.subtract(law.base_shifts(params, cal=True), law.base_shifts(params))
    xcal = np.subtract(law.base_shifts(params, xcal=True), law.base_shifts(params))
    assert cal == pytest.approx((step, step), abs=1e-15)
    assert xcal == pytest.approx((step, -step), abs=1e-15)

    # arrays of codes
    shifts = law.base_shifts(params, np.arange(128), 64)
    assert np.diff(shifts[0]) == pytest.approx(np.full(127, -2 * step))


def test_difference_code_raises_the_output_at_every_x_and_common_code_with_x():
    print("a higher d raises the output by the same amount at every X; a higher c in proportion to X")
    params = trimmed_params()
    vx = np.array([-0.2, 0.0, 0.2])
    base = law.offset(params, vx)
    difference = law.offset(params, vx, base_shift=law.base_shifts(params, 64, 65)) - base
    common = law.offset(params, vx, base_shift=law.base_shifts(params, 65, 64)) - base
    assert np.all(difference > 0)
    assert difference == pytest.approx(np.full(3, difference[1]), rel=0.03)
    assert common[2] > 0 > common[0]
    assert abs(common[1]) < 0.01 * common[2]


def test_sink_and_rb_errors_move_the_base_shift():
    print("a 1 % error on half A's bit 6 or on its Rb of base_p, at codes 64")
    params = trimmed_params()
    step = params.dac_step
    nominal = law.base_shifts(params)
    sinks = law.Sinks(common=(0.0,) * 6 + (0.01,))
    moved = law.base_shifts(params, offsets=law.Offsets(sinks_a=sinks))
    assert np.subtract(moved, nominal) == pytest.approx((-step * 64 * 0.01, 0.0), abs=1e-15)
    moved = law.base_shifts(params, offsets=law.Offsets(bases_b=(0.01, 0.0)))
    # base_pb carries 64 LSB of the common section and 63 of the crossed difference section
    assert np.subtract(moved, nominal) == pytest.approx((0.0, -step * 127 * 0.01), abs=1e-15)


def test_bad_codes_and_shifts_fail():
    params = trimmed_params()
    for common in (128, -1, 64.5):
        with pytest.raises(law.ModelError):
            law.base_shifts(params, common, 64)
    with pytest.raises(law.ModelError):
        law.Params(corner="tt", temp_c=27.0, x=params.x, y=params.y, core=params.core, load=params.load,
                   base_shift=0.001)


def test_difference_code_nulls_a_y_offset_at_zero_x_but_not_its_second_harmonic():
    print("the orthogonal search on a planted Y pair A offset: offset nulled at X = 0, HD2 left")
    from model import trim

    params = trimmed_params()
    codes = np.arange(128)
    offsets = law.Offsets(y_pair_a=4e-3)
    before = law.offset(params, 0.0, offsets=offsets)
    zero = law.offset(params, 0.0, base_shift=law.base_shifts(params, 64, codes, True, True, offsets), offsets=offsets)

    def level_full(common, difference):
        shift = law.base_shifts(params, common, difference, True, False, offsets)
        return float(law.offset(params, 0.2, base_shift=shift, offsets=offsets))

    common, difference = trim.orthogonal_search(lambda code: float(zero[code]), level_full)
    after = law.offset(params, 0.0, base_shift=law.base_shifts(params, common, difference, offsets=offsets),
                       offsets=offsets)
    half_step = (law.offset(params, 0.0, base_shift=law.base_shifts(params, 64, 65)) - law.offset(params, 0.0)) / 2
    print(f"codes c = {common}, d = {difference}; X = 0: {before * 1e3:.3f} mV before, {after * 1e3:.3f} mV after")
    assert before < -2 * half_step
    assert difference > 64
    assert abs(after) <= half_step * 1.01

    # With the null exact, HD2 is left in proportion to the half's tail, and gone for a log-domain offset
    offsets = law.Offsets(y_pair_a=2e-3)
    shift = exact_null(params, offsets)
    left_a = second_harmonic(params, 0.05, base_shift=shift, offsets=offsets)
    offsets_b = law.Offsets(y_pair_b=2e-3)
    left_b = second_harmonic(params, 0.05, base_shift=exact_null(params, offsets_b), offsets=offsets_b)
    tail_w, tail_z = params.x.collector_currents(0.05, VT)
    loop = law.solve_loop(-2e-3, params.y.resistance, VT, params.y.current / 2, params.y.current / 2)
    swing = law.solve_loop(0.2, params.y.resistance, VT, params.y.current / 2, params.y.current / 2)
    # small-signal estimate: Iw*x0*A/(2*(Iw - Iz)), x0 and A the offset's and the tone's 2i/I
    estimate = tail_w * abs(2 * loop) * (2 * swing) / (2 * (tail_w - tail_z) * params.y.current ** 2)
    print(f"HD2 left at FS/4: {20 * math.log10(left_a):.1f} dBc (A), {20 * math.log10(left_b):.1f} dBc (B), "
          f"estimate {20 * math.log10(estimate):.1f} dBc")
    assert left_a == pytest.approx(estimate, rel=0.25)
    assert left_a / left_b == pytest.approx(tail_w / tail_z, rel=0.03)
    offsets = law.Offsets(quad_a=2e-3)
    assert second_harmonic(params, 0.05, offsets=offsets) > 0.01
    assert second_harmonic(params, 0.05, base_shift=exact_null(params, offsets), offsets=offsets) < 1e-9


def test_dac_step_from_the_shifts_at_codes_64():
    print("the DAC step is half the shift between the halves, and garbled shifts fail")
    assert model_bench.dac_step(-128.4e-6, 0.0) == pytest.approx(64.2e-6)
    assert model_bench.dac_step(-120e-6, 8e-6) == pytest.approx(64e-6)
    for shifts in ((128e-6, 0.0), (-128e-6, 30e-6), (0.0, 0.0)):
        with pytest.raises(model_bench.BenchError):
            model_bench.dac_step(*shifts)


# fits

def test_fit_loop_recovers_resistance_and_ideality():
    print("loop fit on synthetic data")
    current = 2.5e-3
    loop = np.linspace(-0.9, 0.9, 25) * current / 2
    v = 190.0 * loop + 1.02 * VT * np.log((current / 2 + loop) / (current / 2 - loop))
    resistance, ideality = fit.fit_loop(v, loop, current, VT)
    assert resistance == pytest.approx(190.0, rel=1e-9)
    assert ideality == pytest.approx(1.02, rel=1e-9)


def test_fit_xconv_recovers_pair(tmp_path):
    print("X converter fit on a synthetic sweep")
    current, beta, resistance = 2.5e-3, 400.0, 191.0
    loop = np.linspace(-0.8, 0.8, 21) * current / 2
    v = resistance * loop + VT * np.log((current / 2 + loop) / (current / 2 - loop))
    emitter_w, emitter_z = current / 2 + loop, current / 2 - loop
    rows = np.column_stack([v, v, emitter_w / (beta + 1), emitter_z / (beta + 1), emitter_w * beta / (beta + 1),
                            emitter_z * beta / (beta + 1), 1.7 + v / 2, 1.7 - v / 2])
    path = tmp_path / "xconv.txt"
    write_table(path, ["v-sweep", "v(xd)", "i(vbxp)", "i(vbxn)", "i(vcw)", "i(vcz)", "v(xp)", "v(xn)"], rows)
    converter = fit.fit_xconv(measure.read_columns(path), 27)
    assert converter.resistance == pytest.approx(resistance, rel=1e-6)
    assert converter.beta == pytest.approx(beta, rel=1e-6)
    assert converter.current == pytest.approx(current, rel=1e-6)


def test_fit_response_recovers_poles():
    print("pole fit on a synthetic two-pole, one-zero response")
    poles = [-3e9 + 2e9j, -3e9 - 2e9j]
    zero = 12e9
    frequency = np.geomspace(1e6, 30e9, 200)
    s = 2j * np.pi * frequency
    value = (1 - s / (2 * np.pi * zero)) / np.prod([1 - s / (2 * np.pi * pole) for pole in poles], axis=0)
    found_poles, found_zeros = fit.fit_response(frequency, value, bottom_hz=1e6, poles=2, zeros=1)
    assert sorted(found_poles, key=lambda p: p.imag) == pytest.approx(sorted(poles, key=lambda p: p.imag), rel=1e-6)
    assert found_zeros[0].real == pytest.approx(zero, rel=1e-6)
    assert fit.band_edge(frequency, value) == pytest.approx(
        fit.band_edge(frequency, law.response(ideal_params(poles_hz=found_poles, zeros_hz=found_zeros), frequency)),
        rel=1e-3)


def test_fit_band_takes_a_low_doublet():
    print("band fit on a response with a 4 % droop near 100 MHz and three poles in the GHz")
    poles = [-80e6, -10e9, -4e9 + 3.5e9j, -4e9 - 3.5e9j]
    zeros = [-83.3e6, 20e9]
    frequency = np.geomspace(1e6, 30e9, 200)
    value = 0.97 * law.rational(poles, zeros, frequency)
    found_poles, found_zeros, error = fit.fit_band(frequency, value)
    assert error < 1e-3
    inside = frequency <= 8e9
    assert np.allclose(law.rational(found_poles, found_zeros, frequency[inside]), value[inside] / 0.97, rtol=1e-3)
    assert abs(law.rational(found_poles, found_zeros, [200e6])[0]) == pytest.approx(0.963, abs=3e-3)


def test_fit_band_refuses_noise():
    print("band fit on noise must fail")
    frequency = np.geomspace(1e6, 30e9, 200)
    value = 1 + 0.5 * np.random.default_rng(3).standard_normal(200)
    with pytest.raises(fit.FitError):
        fit.fit_band(frequency, value)
    with pytest.raises(fit.FitError):
        fit.fit_band(frequency, np.ones(200), bottom_hz=40e9, top_hz=50e9)


def test_fit_load_recovers_resistance(tmp_path):
    print("load fit on a synthetic sweep")
    current = np.linspace(-1.5e-3, 1.5e-3, 13)
    coll_p, coll_n = 3.0 - 262 * current / 2, 3.0 + 262 * current / 2
    rows = np.column_stack([current, current, coll_p, coll_n, 0.99 * coll_p - 0.8, 0.99 * coll_n - 0.8])
    path = tmp_path / "load.txt"
    write_table(path, ["v-sweep", "v(id)", "v(coll_p)", "v(coll_n)", "v(outp)", "v(outn)"], rows)
    load = fit.fit_load(measure.read_columns(path))
    assert load.resistance == pytest.approx(262, rel=1e-9)
    assert load.follower_gain == pytest.approx(0.99, rel=1e-9)


def core_sweep(path, truth):
    """A core sweep over Y at three X made by the law, both halves alike, the Y tails read at the core's vss."""
    rows = []
    for vx in (-0.2, 0.0, 0.2):
        tails = truth.x.collector_currents(vx, VT)
        for vy in np.linspace(-0.3, 0.3, 13):
            half = truth.y.collector_currents(vy, VT)
            coll_p, coll_n = law.core_currents(truth.core, VT, (half, half), tails)
            loop = half[0] / truth.y.alpha - truth.y.current / 2
            base = [2 * (truth.y.current / 2 + sign * loop) / (truth.y.beta + 1) for sign in (1, -1)]
            rows.append([vy, vy, vx, -tails[0], -tails[1], coll_p, coll_n, base[0], base[1], 1.9 + vy / 2, 1.9 - vy / 2,
                         2 * truth.y.current])
    names = ["v-sweep", "v(yd)", "v(xd)", "i(vtw)", "i(vtz)", "i(vcp)", "i(vcn)", "i(vbyp)", "i(vbyn)", "v(ycp)", "v(ycn)",
             "i(vyt)"]
    write_table(path, names, rows)
    return measure.read_columns(path)


def test_fit_core_recovers_ohmic_terms(tmp_path):
    print("core fit on a sweep made by the law itself, both halves fitted together")
    truth = ideal_params()
    truth.y = law.Converter(current=1.2e-3, resistance=570.0, ideality=1.0, alpha=500 / 501, beta=500.0)
    truth.core = law.Core(beta=500.0, diode_ohm=5.0, quad_ohm=2.5, ideality=1.0, base_ohm=0.0)
    xconv = law.Converter(current=2.5e-3, resistance=200.0, ideality=1.0, alpha=1.0, beta=1e12)
    y, core, rms = fit.fit_core(core_sweep(tmp_path / "core.txt", truth), xconv, 27)
    assert y.current == pytest.approx(1.2e-3, rel=1e-9)
    assert y.beta == pytest.approx(500.0, rel=1e-6)
    assert y.resistance == pytest.approx(570.0, rel=1e-3)
    assert core.diode_ohm == pytest.approx(5.0, abs=0.1)
    assert core.quad_ohm == pytest.approx(2.5, abs=0.1)
    assert rms < 1e-6


def test_fit_core_refuses_a_sweep_without_y_tails(tmp_path):
    print("a core sweep whose Y tail meter reads nothing or the wrong way fails")
    truth = ideal_params()
    table = core_sweep(tmp_path / "core.txt", truth)
    xconv = law.Converter(current=2.5e-3, resistance=200.0, ideality=1.0, alpha=1.0, beta=1e12)
    for bad in ({**table, "i(vyt)": -table["i(vyt)"]}, {**table, "i(vyt)": table["i(vyt)"] * np.linspace(1, 1.1, 39)}):
        with pytest.raises(fit.FitError):
            fit.fit_core(bad, xconv, 27)
    with pytest.raises(KeyError):
        fit.fit_core({key: value for key, value in table.items() if key != "i(vyt)"}, xconv, 27)


def test_fit_sink_recovers_gm_over_id():
    print("sink gm/Id from an exponential reference sweep, 6 and 11 /V")
    current = np.array([45e-6, 50e-6, 55e-6])
    for slope in (6.0, 11.0):
        gate = 0.9 + np.log(current / 50e-6) / slope
        assert fit.fit_sink({"i-sweep": current, "v(nbias0)": gate}) == pytest.approx(slope, rel=1e-9)


def test_fit_sink_refuses_bad_sweeps():
    current = np.array([45e-6, 50e-6, 55e-6])
    gate = np.array([0.90, 0.91, 0.92])
    for table in ({"i-sweep": current, "v(nbias0)": gate[::-1]}, {"i-sweep": current},
                  {"i-sweep": -current, "v(nbias0)": gate}, {"i-sweep": current, "v(nbias0)": [0.9, np.nan, 0.92]},
                  {"i-sweep": current[:2], "v(nbias0)": gate[:2]}):
        with pytest.raises(fit.FitError):
            fit.fit_sink(table)


def trim_table(params, base_ohm, current, half):
    """A sink of current on one half's base_n raises that half's base shift by Rb times it."""
    vt = params.vt
    x_currents = params.x.collector_currents(0.2, vt, source_ohm=params.source_ohm)
    y_currents = params.y.collector_currents(0.0, vt)
    moved = base_ohm * current
    shift = (moved, 0 * moved) if half == "a" else (0 * moved, moved)
    coll_p, coll_n = law.core_currents(params.core, vt, (y_currents, y_currents), x_currents, base_shift=shift)
    return {"i-sweep": current, "i(vcp)": coll_p + 1e-3, "i(vcn)": coll_n + 1e-3}


@pytest.mark.parametrize("half", ["a", "b"])
def test_fit_base_ohm_recovers_rb(half):
    print(f"Rb of half {half} from a synthetic trim sweep, 9 and 18 ohm")
    params = ideal_params()
    params.core.beta = 500.0
    current = np.array([0.0, 0.1e-3, 0.2e-3])
    for base_ohm in (9.0, 18.0):
        table = trim_table(params, base_ohm, current, half)
        assert fit.fit_base_ohm(table, params, half) == pytest.approx(base_ohm, rel=1e-5)


def test_fit_base_ohm_refuses_bad_sweeps():
    params = ideal_params()
    table = trim_table(params, 18.0, np.array([0.0, 0.1e-3, 0.2e-3]), "a")
    # A sink that raised the output instead would need a negative Rb.
    flipped = dict(table, **{"i(vcp)": table["i(vcn)"], "i(vcn)": table["i(vcp)"]})
    for bad in (flipped, {key: value[:1] for key, value in table.items()},
                {key: value for key, value in table.items() if key != "i(vcn)"}):
        with pytest.raises(fit.FitError):
            fit.fit_base_ohm(bad, params, "a")
    # Half A's sweep read as half B's moves the output the wrong way for B
    with pytest.raises(fit.FitError):
        fit.fit_base_ohm(table, params, "b")
    with pytest.raises(fit.FitError):
        fit.fit_base_ohm(table, params, "c")


def test_fit_conductance_recovers_slope():
    print("core output conductance from a synthetic collector swing")
    swing = np.array([-0.2, 0.0, 0.2])
    for conductance in (2e-5, 4e-5):
        table = {"v-sweep": swing, "i(vcp)": 1.2e-3 + conductance * swing / 2, "i(vcn)": 1.2e-3 - conductance * swing / 2}
        assert fit.fit_conductance(table) == pytest.approx(conductance, rel=1e-9)
    for table in ({"v-sweep": swing, "i(vcp)": 1.2e-3 - 2e-5 * swing, "i(vcn)": 1.2e-3 + 0 * swing},
                  {"v-sweep": swing[:1], "i(vcp)": [1e-3], "i(vcn)": [1e-3]}, {"v-sweep": swing, "i(vcp)": swing}):
        with pytest.raises(fit.FitError):
            fit.fit_conductance(table)


def test_fit_heating_from_one_instance():
    print("self-heating from a heated and an unheated instance")
    heating = fit.fit_heating(0.825, 0.829, 300e-6, 1.3, 4)
    assert heating.volt_per_watt == pytest.approx(-0.004 / (300e-6 * 1.3), rel=1e-9)
    assert heating.count == 4 and heating.vce == 1.3
    assert 1 / (2 * math.pi * heating.pole_hz) == pytest.approx(3.26e3 * 4 ** 0.9 * 1.6e-12 * 0.25 ** 0.95, rel=1e-12)
    for arguments in ((0.829, 0.825, 300e-6, 1.3, 4), (0.825, 0.829, 0.0, 1.3, 4), (0.825, math.nan, 300e-6, 1.3, 4),
                      (0.825, 0.829, 300e-6, 1.3, 0), (1.9, 0.829, 300e-6, 1.3, 4)):
        with pytest.raises(fit.FitError):
            fit.fit_heating(*arguments)


def test_unheated_netlist_turns_off_every_hbt(tmp_path):
    print("selft=0 on every npn13G2 line, whatever its case, and nowhere else")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b c vss\nX205 a b c vss npn13g2 nx=1\nXQ2 a b c vss NPN13G2 Nx=1 selft=1\n"
                       "X7 a b vss sg13_hv_nmos w=5u l=2u\n.ends\n")
    path, sizes = model_bench.write_unheated(netlist, tmp_path)
    lines = Path(path).read_text().splitlines()
    assert lines[1] == "X205 a b c vss npn13g2 nx=1 selft=0"
    assert lines[2] == "XQ2 a b c vss NPN13G2 Nx=1 selft=0"
    assert lines[3] == "X7 a b vss sg13_hv_nmos w=5u l=2u"
    assert sizes == {1.0}
    netlist.write_text(".subckt load a b\nX7 a b vss sg13_hv_nmos w=5u l=2u\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.write_unheated(netlist, tmp_path)
    with pytest.raises(OSError):
        model_bench.write_unheated(tmp_path / "absent.spice", tmp_path)


def test_ac_gain_reads_its_point():
    print("AC gain at a point of the sweep and between two points")
    frequency = np.array([1e6, 1e7, 1e9])
    ac = {"frequency": frequency, "vr(outp,outn)": np.array([0.6, 0.5, 0.3]), "vi(outp,outn)": np.array([0.8, 0, -0.4])}
    assert model_bench.ac_gain(ac, 1e6) == pytest.approx(1.0, rel=1e-12)
    assert model_bench.ac_gain(ac, 1e9) == pytest.approx(0.5, rel=1e-12)
    assert model_bench.ac_gain(ac, 1e8) == pytest.approx(abs(0.4 - 0.2j), rel=1e-12)
    for outside in (0.5e6, 2e9):
        with pytest.raises(model_bench.BenchError):
            model_bench.ac_gain(ac, outside)


# bad inputs

def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.table(tmp_path, "absent.txt", ["v(outp)"])
    path = tmp_path / "garbled.txt"
    for text in (" v-sweep v(outp)\n 0.0 1.0\n 0.1 x2\n", " v-sweep v(outp)\n 0.0 1.0\n 0.1\n"):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            model_bench.table(tmp_path, "garbled.txt", ["v(outp)"])


def test_non_finite_table_fails(tmp_path):
    (tmp_path / "nan.txt").write_text(" v-sweep v(outp)\n 0.0 1.0\n 0.1 nan\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "nan.txt", ["v(outp)"])


def test_missing_column_fails(tmp_path):
    (tmp_path / "short.txt").write_text(" v-sweep v(outp)\n 0.0 1.0\n 0.1 1.1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "short.txt", ["v(outn)"])


def test_short_load_sweep_fails(tmp_path):
    (tmp_path / "model_load.txt").write_text(" v-sweep v(outp)\n 0.0 1.0\n 0.1 1.1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "model_load.txt", ["v(outp)"])


def test_printed_value_must_be_single_and_numeric():
    assert measure.printed_number("gate_ohm = 132.5\n", "gate_ohm") == 132.5
    for log in ("", "gate_ohm = 1\ngate_ohm = 2\n", "gate_ohm = abc\n", "gate_ohm = nan\n"):
        with pytest.raises(measure.MeasureError):
            measure.printed_number(log, "gate_ohm")


def test_ngspice_error_is_caught():
    assert model_bench.ERROR_PATTERN.search("Note: ok\nError: Transient op failed, timestep too small\n")
    assert model_bench.ERROR_PATTERN.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert not model_bench.ERROR_PATTERN.search("Warning: singular matrix:  check node n1\nNote: done\n")


# mismatch

def test_pair_sigma_matches_kit_statistics():
    print("dVbe sigma of two single instances near 3.7 mV")
    assert mismatch.pair_vbe_sigma(1, VT) == pytest.approx(3.66e-3, rel=0.01)
    assert mismatch.pair_vbe_sigma(16, VT) == pytest.approx(mismatch.pair_vbe_sigma(1, VT) / 4, rel=1e-9)


def test_draws_repeat_by_seed_and_follow_sigma():
    print("mismatch draws: fixed seeds, sigma of the Y pair over 2000 dies")
    params = ideal_params(sink_gm_over_id=6.0, sheet_ohm=280.0)
    layout = mismatch.Layout.read()
    assert mismatch.draw(params, 7, layout) == mismatch.draw(params, 7, layout)
    assert mismatch.draw(params, 7, layout) != mismatch.draw(params, 8, layout)
    values = [mismatch.draw(params, seed, layout).y_pair_a for seed in range(2000)]
    count = layout.counts["y_pair_a"][0]
    assert np.std(values) == pytest.approx(mismatch.pair_vbe_sigma(count, VT), rel=0.08)


def test_draw_needs_fitted_figures():
    with pytest.raises(law.ModelError):
        mismatch.draw(ideal_params(), 1)


def test_parameter_file_round_trip(tmp_path):
    print("parameters survive the JSON file, and a bad file fails")
    import json
    import model

    params = ideal_params(poles_hz=[-4e9 + 1e9j, -4e9 - 1e9j], zeros_hz=[2e10 + 0j])
    params.y.heating = heated(-9.0, 4, 1.34, 3.2e7)
    params.core.quad_b_heating = heated(-11.0, 16, 1.3, 3.3e7)
    params.load.follower_current = 0.6e-3
    params.load.follower_heating = heated(-10.0, 4, 1.3, 3.1e7)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params.to_dict()))
    again = model.load(path)
    assert law.output(again, 0.1, 0.1) == law.output(params, 0.1, 0.1)
    assert (again.y, again.core, again.load) == (params.y, params.core, params.load)
    assert again.poles_hz == params.poles_hz
    path.write_text("{}")
    with pytest.raises(law.ModelError):
        model.load(path)
    with pytest.raises(law.ModelError):
        model.load(tmp_path / "absent.json")


def test_waveform_settles_to_static_output():
    print("time response through the poles: delayed, then at the static value")
    params = ideal_params(poles_hz=[-3e9 + 2e9j, -3e9 - 2e9j], zeros_hz=[12e9 + 0j])
    time = np.arange(2000) * 1e-12
    vy = np.where(time < 0.2e-9, 0.0, 0.1)
    wave = law.waveform(params, 0.2, vy, time)
    static = law.output(params, 0.2, 0.1)
    assert wave[210] < 0.5 * static
    assert wave[-1] == pytest.approx(static, rel=1e-3)


def test_short_trim_sweep_fails(tmp_path):
    print("a trim sweep cut short must fail")
    write_table(tmp_path / "model_trim_b.txt", ["i-sweep", "i(vcp)", "i(vcn)"], [[0, 1e-3, 1e-3], [1e-4, 1.1e-3, 0.9e-3]])
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "model_trim_b.txt", ["i-sweep", "i(vcp)", "i(vcn)"])


# input section and large-signal pole

def swing_droop(tau, power, frequency):
    return 1 / abs(1 + 2j * np.pi * frequency * tau * power)


def test_swing_fit_recovers_a_known_pole():
    print("swing fit on tones built from a known pole, with a static gain error that must cancel")
    params = ideal_params()
    tau = 2e-10
    tones = {}
    for frequency in (0.5e9, 1.5e9, 2.5e9):
        model = abs(law.spectrum(params, 0.2, 0.2, frequency)[0])
        tones[frequency] = 0.99 * model * swing_droop(tau, law.tone_power(params, 0.2, frequency), frequency)
    found, miss = fit.fit_swing(params, tones, 0.5e9)
    assert found == pytest.approx(tau, rel=1e-4)
    assert miss < 1e-6

    # half the droop gives a smaller pole, not the same one
    half = {}
    for frequency in tones:
        model = abs(law.spectrum(params, 0.2, 0.2, frequency)[0])
        droop = swing_droop(tau, law.tone_power(params, 0.2, frequency), frequency)
        half[frequency] = model * (1 + (droop - 1) / 2)
    assert 0.4 * tau < fit.fit_swing(params, half, 0.5e9)[0] < 0.8 * tau


def test_swing_fit_refuses_garbled_tones():
    print("missing reference, a fundamental that is not a number, and tones that rise with frequency all fail")
    params = ideal_params()
    good = {0.5e9: 0.18, 1.5e9: 0.178, 2.5e9: 0.17}
    with pytest.raises(fit.FitError):
        fit.fit_swing(params, {1.5e9: 0.178, 2.5e9: 0.17}, 0.5e9)
    with pytest.raises(fit.FitError):
        fit.fit_swing(params, {**good, 2.5e9: float("nan")}, 0.5e9)
    with pytest.raises(fit.FitError):
        fit.fit_swing(params, {**good, 2.5e9: -0.17}, 0.5e9)
    with pytest.raises(fit.FitError):
        fit.fit_swing(params, {**good, 2.5e9: 0.19}, 0.5e9)


def test_swing_lag_with_a_fixed_time_constant_is_one_pole():
    print("the moving lag at a fixed time constant against a single pole on the same samples")
    from scipy import signal

    time = np.arange(400) * 1e-12
    values = np.where(time < 50e-12, 0.0, 1.0) + 0.2 * np.sin(2 * np.pi * 3e9 * time)
    tau = 10e-12
    lagged = law.swing_lag(values, 1e-12, np.full(values.size, tau))
    _, expected, _ = signal.lsim(signal.ZerosPolesGain([], [-1 / tau], 1 / tau), values, time)
    assert lagged == pytest.approx(expected, abs=1e-9)
    assert law.swing_lag(values, 1e-12, np.zeros(values.size)) == pytest.approx(values, abs=0)


def test_running_mean_of_a_period():
    print("power average: a constant stays put, and a settled sine squared averages one half")
    step = 1e-12
    assert law.running_mean(np.full(50, 0.3), step, 1e-9) == pytest.approx(np.full(50, 0.3))
    time = np.arange(1000) * step
    square = np.sin(2 * np.pi * 1e10 * time) ** 2
    settled = law.running_mean(square, step, 1e-9, periodic=True)
    assert settled == pytest.approx(np.full(settled.size, 0.5), abs=0.01)
    assert law.running_mean(square, step, 1e-9)[0] == pytest.approx(0.0, abs=1e-12)


def test_swing_pole_in_time_matches_the_spectrum():
    print("a full-scale 2.5 GHz tone droops alike in the time and frequency paths, and a small tone does not")
    # A long power average keeps the pole's ripple at twice the tone out of the comparison.
    params = ideal_params(swing_tau=2e-10, swing_average_s=20e-9)
    frequency, points = 2.5e9, 256
    time = np.arange(points) / (points * frequency)
    for amplitude in (0.2, 1e-3):
        vy = amplitude * np.sin(2 * np.pi * frequency * time)
        # settle the lag's start by running the period three times
        wave = law.waveform(params, 0.2, np.tile(vy, 3), np.arange(3 * points) * time[1], tone_hz=frequency / 3)
        in_time = abs(np.fft.rfft(wave[-points:])[1]) * 2 / points
        in_frequency = abs(law.spectrum(params, 0.2, amplitude, frequency)[0])
        plain = abs(law.spectrum(ideal_params(), 0.2, amplitude, frequency)[0])
        assert in_time == pytest.approx(in_frequency, rel=3e-3)
        expected = swing_droop(2e-10, law.tone_power(params, amplitude, frequency), frequency)
        assert in_frequency / plain == pytest.approx(expected, rel=1e-9)
        if amplitude > 0.1:
            assert in_frequency / plain < 0.97
        else:
            assert in_frequency / plain > 0.99999


def test_input_section_keeps_the_whole_response():
    print("with the response split at the Y bases, the small-signal response is still the whole one")
    input_poles, rest_poles = [-5e9 + 0j], [-8e9 + 3e9j, -8e9 - 3e9j]
    split = ideal_params(poles_hz=input_poles + rest_poles, input_poles_hz=input_poles, rest_poles_hz=rest_poles)
    whole = ideal_params(poles_hz=input_poles + rest_poles)
    for frequency in (1e8, 2e9, 6e9):
        assert law.small_signal_gain(split, 0.2, frequency) == pytest.approx(
            law.small_signal_gain(whole, 0.2, frequency), rel=1e-6)
        assert law.spectrum(split, 0.2, 1e-3, frequency)[0] == pytest.approx(
            law.spectrum(whole, 0.2, 1e-3, frequency)[0], rel=1e-5)
    time = np.arange(3000) * 1e-12
    vy = np.where(time < 0.2e-9, 0.0, 1e-3)
    assert law.waveform(split, 0.2, vy, time) == pytest.approx(law.waveform(whole, 0.2, vy, time), abs=1e-7)

    # at full scale the input section filters ahead of the compression, so the two differ
    big = np.where(time < 0.2e-9, -0.2, 0.2)
    assert np.max(np.abs(law.waveform(split, 0.2, big, time) - law.waveform(whole, 0.2, big, time))) > 2e-4


def test_older_parameter_file_loads_without_the_new_fields():
    print("a parameter file written before the input section and swing pole loads with them off")
    params = ideal_params(poles_hz=[-4e9 + 0j], input_poles_hz=[-5e9 + 0j], rest_poles_hz=[-6e9 + 0j],
                          swing_tau=1e-10)
    data = params.to_dict()
    again = law.Params.from_dict(data)
    assert (again.input_poles_hz, again.rest_poles_hz, again.swing_tau) == ([-5e9 + 0j], [-6e9 + 0j], 1e-10)
    for name in ("input_poles_hz", "input_zeros_hz", "rest_poles_hz", "rest_zeros_hz", "swing_tau",
                 "swing_average_s"):
        data.pop(name)
    older = law.Params.from_dict(data)
    assert older.swing_tau == 0.0 and older.input_poles_hz == [] and older.poles_hz == [-4e9 + 0j]


def test_swing_tones_are_read_from_the_last_cycles(tmp_path):
    print("tone fundamentals read from known records, and a missing record fails")
    for name, frequency in model_bench.SWING_TONES.items():
        time = np.arange(0, 8 / frequency, 1 / (200 * frequency))
        peak = 0.18 if frequency < 1e9 else 0.17
        wave = peak * np.sin(2 * np.pi * frequency * time)
        write_table(tmp_path / name, ["time", "v(outp)", "v(outn)"],
                    np.column_stack([time, 2 + wave / 2, 2 - wave / 2]))
    found = model_bench.swing_tones(tmp_path)
    assert found[0.5e9] == pytest.approx(0.18, rel=1e-3)
    assert found[2.5e9] == pytest.approx(0.17, rel=1e-3)
    (tmp_path / "model_tone_1g5.txt").unlink()
    with pytest.raises((model_bench.BenchError, measure.MeasureError, OSError)):
        model_bench.swing_tones(tmp_path)


# log nodes

def test_log_node_small_signal_is_one_pole():
    print("log node, small tone: one pole at tau = C*(nVT/I + r), magnitude and phase")
    current, capacitance, ohm, frequency, points = 0.6e-3, 400e-15, 2.0, 1e9, 256
    tau = capacitance * (VT / current + ohm)
    phase = 2 * np.pi * np.arange(points) / points
    supply = current * (1 + 1e-4 * np.sin(phase))
    diode = law.log_node(supply, capacitance, VT, ohm, 1 / (frequency * points), periodic=True)
    line = law.period_harmonics((diode - current) / (1e-4 * current))[0]
    expected = 1 / (1 + 2j * np.pi * frequency * tau)
    assert abs(line / -1j - expected) < 2e-3 * abs(expected)


def test_log_node_holds_dc_and_passes_without_charge():
    print("log node: DC passes whole; no capacitance or no step leaves the supply as it is")
    supply = np.full(32, 0.5e-3)
    assert np.allclose(law.log_node(supply, 400e-15, VT, 0.0, 1e-11, periodic=True), supply, rtol=1e-12)
    ramp = np.linspace(0.3e-3, 0.9e-3, 32)
    assert np.array_equal(law.log_node(ramp, 0.0, VT, 0.0, 1e-11), ramp)
    assert np.array_equal(law.log_node(ramp, 400e-15, VT, 0.0, None), ramp)
    with pytest.raises(law.ModelError):
        law.log_node(ramp, 400e-15, VT, 0.0, -1e-11)
    with pytest.raises(law.ModelError):
        law.log_node(-ramp, 400e-15, VT, 0.0, 1e-11)


def test_log_node_step_from_rest_settles_at_its_time_constant():
    print("log node from rest: a small step settles to 1 - 1/e after tau")
    current, capacitance, step = 0.6e-3, 400e-15, 0.1e-12
    tau = capacitance * VT / current
    time = np.arange(4000) * step
    supply = np.where(time < 10e-12, current, current * 1.001)
    diode = law.log_node(supply, capacitance, VT, 0.0, step)
    at_tau = np.interp(10e-12 + tau, time, diode)
    assert (at_tau - current) / (current * 0.001) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert diode[-1] == pytest.approx(current * 1.001, rel=1e-7)


def test_log_nodes_keep_the_small_signal_gain_and_add_third_harmonic():
    print("law with log nodes: the cancelling zero keeps the small-signal gain; full scale at 1 GHz gains H3")
    params = ideal_params()
    plain_gain = law.small_signal_gain(params, 0.2, 1e9)
    plain_thd = law.thd_dbc(params, 0.2, 0.2, 1e9)
    params.core.log_capacitance = 400e-15
    assert law.small_signal_gain(params, 0.2, 1e9) == pytest.approx(plain_gain, rel=1e-4)
    assert law.thd_dbc(params, 0.2, 0.2, 1e9) > plain_thd + 3
    assert law.log_zero_hz(params) < 0
    assert law.thd_dbc(params, 0.2, 0.2, 1e6) == pytest.approx(plain_thd_at(params, 1e6), abs=0.05)


def plain_thd_at(params, frequency):
    plain = ideal_params()
    return law.thd_dbc(plain, 0.2, 0.2, frequency)


def test_fit_log_capacitance_recovers_a_node():
    print("log node capacitance from its voltage for one ampere: C = Im(1/V)/(2 pi f)")
    frequency = np.array([1e8, 2e8, 3e8])
    voltage = 1 / (0.025 + 2j * np.pi * frequency * 470e-15)
    assert fit.fit_log_capacitance(frequency, voltage) == pytest.approx(470e-15, rel=1e-9)
    assert fit.fit_log_capacitance(frequency, 1 / (0.025 + 2j * np.pi * frequency * 235e-15)) == \
        pytest.approx(235e-15, rel=1e-9)


def test_fit_log_capacitance_refuses_bad_sweeps():
    print("log node fit: inductive, empty, uneven or garbled sweeps fail")
    frequency = np.array([1e8, 2e8, 3e8])
    with pytest.raises(fit.FitError):
        fit.fit_log_capacitance(frequency, 1 / (0.025 - 2j * np.pi * frequency * 470e-15))
    with pytest.raises(fit.FitError):
        fit.fit_log_capacitance([], [])
    with pytest.raises(fit.FitError):
        fit.fit_log_capacitance(frequency, np.ones(2, dtype=complex))
    with pytest.raises(fit.FitError):
        fit.fit_log_capacitance(frequency, np.array([1.0, np.nan, 1.0], dtype=complex))
    with pytest.raises(fit.FitError):
        fit.fit_log_capacitance(frequency, np.zeros(3, dtype=complex))


def test_log_capacitance_needs_all_four_probes(tmp_path):
    print("model bench: the log capacitance is the mean of four probes, and a missing probe fails")
    frequency = [1e8, 2e8, 3e8]
    for side, capacitance in zip(model_bench.LOG_NODES, (400e-15, 440e-15, 480e-15, 520e-15)):
        node = f"xdut.xcore.emit_{side}"
        rows = [(f, (1 / (0.025 + 2j * np.pi * f * capacitance)).real, (1 / (0.025 + 2j * np.pi * f * capacitance)).imag)
                for f in frequency]
        write_table(tmp_path / f"model_log_{side}.txt", ["frequency", f"vr({node})", f"vi({node})"], rows)
    assert model_bench.log_capacitance(tmp_path) == pytest.approx(460e-15, rel=1e-9)
    (tmp_path / "model_log_nb.txt").unlink()
    with pytest.raises(measure.MeasureError):
        model_bench.log_capacitance(tmp_path)


def test_swing_thd_reads_the_last_cycles(tmp_path):
    print("model bench: THD of the 0.5 GHz tone from its last two cycles, third harmonic at -40 dBc")
    frequency = 0.5e9
    time = np.arange(0, 8e-9 + 1e-13, 5e-12)
    settle = np.where(time < 3e-9, 0.3, 0.0)
    wave = 0.2 * np.sin(2 * np.pi * frequency * time) + 0.002 * np.sin(6 * np.pi * frequency * time)
    rows = [(t, 1.0 + value / 2 + step, 1.0 - value / 2) for t, value, step in zip(time, wave, settle)]
    write_table(tmp_path / "model_tone_0g5.txt", ["time", "v(outp)", "v(outn)"], rows)
    assert model_bench.swing_thd(tmp_path) == pytest.approx(-40.0, abs=0.01)
    (tmp_path / "model_tone_0g5.txt").write_text("time v(outp)\n1 2\n")
    with pytest.raises((measure.MeasureError, model_bench.BenchError)):
        model_bench.swing_thd(tmp_path)
