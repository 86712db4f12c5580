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
    converter = dict(current=2.5e-3, resistance=300.0, ideality=1.0, alpha=1.0, beta=1e12)
    x = law.Converter(**{**converter, "resistance": 200.0})
    y = law.Converter(**converter)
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
    print("ideal core against 4*vx*vy/(Rx*Ry*Iy) at small signal")
    params = ideal_params()
    vx, vy = 1e-3, 1e-3
    rx = params.x.resistance + 4 * VT / params.x.current
    ry = params.y.resistance + 4 * VT / params.y.current
    expected = params.load.resistance * 4 * vx * vy / (rx * ry * params.y.current)
    assert law.output(params, vx, vy) == pytest.approx(expected, rel=1e-3)
    assert law.output(params, -vx, vy) == pytest.approx(-expected, rel=1e-3)
    assert law.output(params, vx, -vy) == pytest.approx(-expected, rel=1e-3)


def test_base_currents_lower_gain_as_traa_gives():
    print("base-current loss against (1 - e)/(1 + e), e = Ix/(beta*Iy)")
    beta = 100.0
    params = ideal_params()
    params.core.beta = beta
    reference = ideal_params()
    ratio = law.output(params, 1e-3, 1e-3) / law.output(reference, 1e-3, 1e-3)
    error = 1 / beta
    expected = beta / (beta + 1) * (1 - error) / (1 + error)
    assert ratio == pytest.approx(expected, rel=2e-3)
    assert ratio < 1


def test_base_shift_moves_offset_with_sign():
    print("diode-base shift against the tanh of the log voltage")
    params = ideal_params()
    shift = 2e-3
    high = law.offset(params, 0.2, base_shift=shift)
    low = law.offset(params, 0.2, base_shift=-shift)
    assert high == pytest.approx(-low, rel=1e-6)
    assert abs(high) > 0
    tails = params.x.collector_currents(0.2, VT)
    expected = params.load.resistance * (tails[0] - tails[1]) * math.tanh(shift / (2 * VT))
    assert abs(high) == pytest.approx(expected, rel=1e-6)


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
    params.y.resistance = 600.0
    assert law.thd_dbc(params, amplitude=0.2) < low - 3


def test_thermal_lag_lowers_the_tone():
    print("self-heating: static gain at DC, less of it at a tone far above its pole")
    params = ideal_params()
    params.y.thermal_ohm = 10.0
    params.y.thermal_hz = 1e6
    static = law.gain(params, 0.2, 1e-3)
    reference = ideal_params()
    assert static == pytest.approx(law.gain(reference, 0.2, 1e-3), rel=1e-9)
    tone = abs(law.spectrum(params, 0.2, 1e-3, 1e9)[0]) / 1e-3
    assert tone < static * 0.98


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


def test_fit_thermal_recovers_step(tmp_path):
    print("self-heating fit on a synthetic step, rising and falling")
    time = np.linspace(0, 80e-9, 801)
    for ratio in (1.03, 0.97):
        initial = -2e-4
        out = np.where(time < 1e-9, 0.0, initial * (ratio - (ratio - 1) * np.exp(-(time - 1e-9) / 12e-9)))
        path = tmp_path / "step.txt"
        write_table(path, ["time", "i(vcp)", "i(vcn)"], np.column_stack([time, out, np.zeros_like(out)]))
        found_ratio, tau = fit.fit_thermal(measure.read_columns(path), 1e-9)
        assert found_ratio == pytest.approx(ratio, rel=1e-6)
        assert tau == pytest.approx(12e-9, rel=1e-4)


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


def test_fit_core_recovers_ohmic_terms(tmp_path):
    print("core fit on a sweep made by the law itself")
    truth = ideal_params()
    truth.y = law.Converter(current=2.5e-3, resistance=290.0, ideality=1.0, alpha=0.998, beta=500.0)
    truth.core = law.Core(beta=500.0, diode_ohm=2.0, quad_ohm=4.0, ideality=1.0, base_ohm=0.0)
    rows = []
    for vx in (-0.2, 0.0, 0.2):
        tails = truth.x.collector_currents(vx, VT)
        for vy in np.linspace(-0.3, 0.3, 13):
            y_currents = truth.y.collector_currents(vy, VT)
            coll_p, coll_n = law.core_currents(truth.core, VT, y_currents, tails)
            loop = y_currents[0] / truth.y.alpha - truth.y.current / 2
            base = (truth.y.current / 2 + loop) / (truth.y.beta + 1), (truth.y.current / 2 - loop) / (truth.y.beta + 1)
            rows.append([vy, vy, vx, -tails[0], -tails[1], coll_p, coll_n, base[0], base[1], 1.9 + vy / 2, 1.9 - vy / 2])
    path = tmp_path / "core.txt"
    names = ["v-sweep", "v(yd)", "v(xd)", "i(vtw)", "i(vtz)", "i(vcp)", "i(vcn)", "i(vbyp)", "i(vbyn)", "v(ycp)", "v(ycn)"]
    write_table(path, names, rows)
    xconv = law.Converter(current=2.5e-3, resistance=200.0, ideality=1.0, alpha=1.0, beta=1e12)
    y, core, rms = fit.fit_core(measure.read_columns(path), xconv, 27)
    assert y.resistance == pytest.approx(290.0, rel=1e-3)
    assert core.diode_ohm == pytest.approx(2.0, abs=0.1)
    assert core.quad_ohm == pytest.approx(4.0, abs=0.1)
    assert rms < 1e-6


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


def test_short_sweep_fails(tmp_path):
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
    values = [mismatch.draw(params, seed, layout).y_pair for seed in range(2000)]
    count = layout.counts["y_pair"][0]
    assert np.std(values) == pytest.approx(mismatch.pair_vbe_sigma(count, VT), rel=0.08)


def test_draw_needs_fitted_figures():
    with pytest.raises(law.ModelError):
        mismatch.draw(ideal_params(), 1)


def test_parameter_file_round_trip(tmp_path):
    print("parameters survive the JSON file, and a bad file fails")
    import json
    import model

    params = ideal_params(poles_hz=[-4e9 + 1e9j, -4e9 - 1e9j], zeros_hz=[2e10 + 0j])
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params.to_dict()))
    again = model.load(path)
    assert law.output(again, 0.1, 0.1) == law.output(params, 0.1, 0.1)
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


def test_short_sweep_fails(tmp_path):
    print("a sweep cut short must fail")
    write_table(tmp_path / "model_trim.txt", ["i-sweep", "i(vcp)", "i(vcn)"], [[0, 1e-3, 1e-3], [1e-4, 1.1e-3, 0.9e-3]])
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "model_trim.txt", ["i-sweep", "i(vcp)", "i(vcn)"])
