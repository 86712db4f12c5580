"""PAM4 eye tests"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import eye_bench  # noqa: E402
from model import eye, law  # noqa: E402
from test_model import ideal_params  # noqa: E402

LEVELS = np.array([-0.3, -0.1, 0.1, 0.3])
SAMPLES = 8
DELAY = 11
SPREAD = 0.01


def record(levels=LEVELS, delay=DELAY, spread=0.0, count=200):
    """Flat symbols from the PRBS, delayed, each first sample half-way from the one before."""
    symbols = eye.pam4_symbols(eye.prbs9(count=2 * count))
    values = np.asarray(levels, dtype=float)[symbols]
    values = values + spread * np.where(np.arange(count) % 2, 1.0, -1.0)
    wave = np.repeat(values, SAMPLES)
    wave[::SAMPLES] = (values + np.concatenate([[0.0], values[:-1]])) / 2
    wave = np.concatenate([np.zeros(delay), wave[:-delay]])
    return wave, symbols


# IEEE level mismatch

def test_rlm_of_an_ideal_eye_is_one():
    print("equal spacing gives RLM 1 at any offset and scale")
    assert eye.rlm(LEVELS) == pytest.approx(1.0, abs=1e-12)
    assert eye.rlm(5 + 0.02 * LEVELS) == pytest.approx(1.0, abs=1e-12)


def test_rlm_of_known_levels():
    print("RLM of a lowered second level, by hand")
    # Vmid = 0, ES1 = 1.2/3 = 0.4, ES2 = 1/3, so the terms are 1.2, 1, 0.8 and 1.
    assert eye.rlm([-3.0, -1.2, 1.0, 3.0]) == pytest.approx(0.8, abs=1e-12)

    # The records' smallest spacing over mean spacing reads 0.9 on the same levels.
    assert eye.rlm([-3.0, -1.2, 1.0, 3.0]) != pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("levels, expected", [([-3.0, -1.0, 1.3, 3.0], 0.7), ([-3.0, -1.3, 1.0, 3.0], 0.7),
                                              ([-3.0, -0.9, 1.0, 3.0], 0.9), ([-3.0, -1.0, 0.9, 3.0], 0.9)])
def test_rlm_takes_the_worst_inner_level_either_side(levels, expected):
    print(f"RLM of {levels}")
    assert eye.rlm(levels) == pytest.approx(expected, abs=1e-12)


def test_rlm_of_a_compressed_top_level():
    print("top level 0.3 low: Vmid = -0.15, RLM = 2 - 3*1.15/2.85")
    assert eye.rlm([-3.0, -1.0, 1.0, 2.7]) == pytest.approx(2.25 / 2.85, abs=1e-12)
    assert eye.rlm([-3.0, -1.0, 1.0, 2.7]) == pytest.approx(0.789474, abs=1e-6)


def test_rlm_of_an_inverted_level_set():
    print("negated levels give the same RLM")
    assert eye.rlm([3.0, 1.2, -1.0, -3.0]) == pytest.approx(0.8, abs=1e-12)


def test_rlm_refuses_bad_levels():
    print("three levels, a nan and coinciding outer levels fail")
    for levels in ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0, 3.0], [1.0, 0.5, 0.7, 1.0]):
        with pytest.raises(eye.EyeError):
            eye.rlm(levels)


# Eye figures

def test_eye_of_an_ideal_record():
    print("flat levels: inner eyes equal the spacing, RLM 1, read after the delay")
    wave, symbols = record()
    reading = eye.eye_figures(wave, symbols, SAMPLES, skip=8)
    assert reading.heights == pytest.approx([0.2, 0.2, 0.2], abs=1e-12)
    assert reading.height == pytest.approx(0.2, abs=1e-12)
    assert reading.levels == pytest.approx(LEVELS, abs=1e-12)
    assert reading.rlm == pytest.approx(1.0, abs=1e-12)
    assert reading.polarity == 1
    assert DELAY < reading.delay < DELAY + SAMPLES
    assert reading.symbols == 200 - 8 - 2


def test_eye_height_of_a_spread_record():
    print("levels spread by +-10 mV close each inner eye by 20 mV")
    wave, symbols = record(spread=SPREAD)
    reading = eye.eye_figures(wave, symbols, SAMPLES, skip=8)
    assert reading.heights == pytest.approx(np.diff(LEVELS) - 2 * SPREAD, abs=1e-12)


@pytest.mark.parametrize("levels, smallest", [([-0.3, -0.15, 0.1, 0.3], 0), ([-0.3, -0.1, 0.15, 0.3], 2),
                                              ([-0.3, -0.05, 0.05, 0.3], 1)])
def test_eye_height_is_the_smallest_inner_eye(levels, smallest):
    print(f"levels {levels}: eye {smallest} is the smallest")
    wave, symbols = record(levels=levels)
    reading = eye.eye_figures(wave, symbols, SAMPLES, skip=8)
    assert reading.heights == pytest.approx(np.diff(levels), abs=1e-12)
    assert reading.height == pytest.approx(np.diff(levels)[smallest], abs=1e-12)


def test_eye_of_a_compressed_top_level():
    print("a compressed top level lowers the top eye and the RLM")
    levels = [-0.3, -0.1, 0.1, 0.27]
    wave, symbols = record(levels=levels)
    reading = eye.eye_figures(wave, symbols, SAMPLES, skip=8)
    assert reading.height == pytest.approx(0.17, abs=1e-12)
    assert reading.rlm == pytest.approx(2.25 / 2.85, abs=1e-12)


def test_eye_of_an_inverting_output():
    print("the same record inverted reads the same eye, polarity -1")
    wave, symbols = record(levels=[-0.3, -0.12, 0.1, 0.3])
    rising = eye.eye_figures(wave, symbols, SAMPLES, skip=8)
    falling = eye.eye_figures(-wave, symbols, SAMPLES, skip=8)
    assert falling.polarity == -1
    assert falling.heights == pytest.approx(rising.heights, abs=1e-12)
    assert falling.levels == pytest.approx(rising.levels, abs=1e-12)
    assert falling.rlm == pytest.approx(rising.rlm, abs=1e-12)
    assert falling.rlm == pytest.approx(0.8, abs=1e-12)


def test_eye_skips_the_first_symbols():
    print("a wrecked start is read only when it is not skipped")
    wave, symbols = record()
    wave[:10 * SAMPLES] = 0.0
    assert eye.eye_figures(wave, symbols, SAMPLES, skip=12).height == pytest.approx(0.2, abs=1e-12)
    assert eye.eye_figures(wave, symbols, SAMPLES, skip=0).height < 0


def test_eye_refuses_short_garbled_and_single_level_records():
    print("short, garbled and single-level records fail")
    wave, symbols = record()
    with pytest.raises(eye.EyeError):
        eye.eye_figures(wave[:-1], symbols, SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.eye_figures(wave[:20 * SAMPLES], symbols[:20], SAMPLES, skip=8)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(eye.EyeError):
        eye.eye_figures(garbled, symbols, SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.eye_figures(wave, np.where(symbols == 3, 4, symbols), SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.eye_figures(wave, symbols.astype(float), SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.eye_figures(np.full(wave.size, 0.1), symbols, SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.eye_figures(wave, np.full(symbols.size, 2), SAMPLES)


# Sequence and drive

def test_sequence_repeats_by_seed():
    print("PRBS9: same seed same bits, period 511, x^9 + x^5 + 1 recurrence")
    bits = eye.prbs9(count=1022)
    assert np.array_equal(bits, eye.prbs9(count=1022))
    assert np.array_equal(bits[:511], bits[511:])
    assert bits[:511].sum() == 256
    assert np.array_equal(bits[9:], bits[:-9] ^ bits[4:-5])
    assert not np.array_equal(eye.prbs9(seed=0b1, count=64), bits[:64])
    with pytest.raises(eye.EyeError):
        eye.prbs9(seed=0)


def test_gray_code():
    print("00, 01, 11, 10 give 0, 1, 2, 3; odd or non-binary bits fail")
    assert list(eye.pam4_symbols([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    with pytest.raises(eye.EyeError):
        eye.pam4_symbols([0, 1, 1])
    with pytest.raises(eye.EyeError):
        eye.pam4_symbols([0, 2])


def test_drive_corners():
    print("drive rests at 0 V, ramps 40 ps into each new level, 20 to 80 % in 24 ps")
    symbols = np.array([3, 3, 0, 1])
    times, values = eye.drive_corners(symbols, 10e9, 40e-12, 0.2)
    assert np.all(np.diff(times) > 0)
    level = eye.pam4_levels(0.2)
    assert level == pytest.approx([-0.2, -0.2 / 3, 0.2 / 3, 0.2])
    assert np.interp(-1e-12, times, values) == 0.0
    assert np.interp([40e-12, 150e-12, 240e-12, 390e-12], times, values) == pytest.approx(level[[3, 3, 0, 1]])
    assert np.interp(220e-12, times, values) == pytest.approx((level[3] + level[0]) / 2)

    # Read the 20 to 80 % time of the fall from 3 to 0
    fine = np.linspace(200e-12, 300e-12, 100001)
    wave = np.interp(fine, times, values)
    swing = level[0] - level[3]
    at_20 = fine[np.argmax(wave <= level[3] + 0.2 * swing)]
    at_80 = fine[np.argmax(wave <= level[3] + 0.8 * swing)]
    assert at_80 - at_20 == pytest.approx(24e-12, abs=0.01e-12)
    with pytest.raises(eye.EyeError):
        eye.drive_corners(symbols, 10e9, 100e-12, 0.2)


def test_model_wave_follows_the_static_law():
    print("without poles the model's wave is its DC output of the drive")
    params = ideal_params()
    symbols = eye.pam4_symbols(eye.prbs9(count=64))
    corners = eye.drive_corners(symbols, 10e9, 40e-12, 0.2)
    time = np.arange(symbols.size * SAMPLES) * 1e-10 / SAMPLES
    wave = eye.model_wave(params, 0.2, corners, time, 5e-9)
    expected = law.output(params, 0.2, np.interp(time, *corners))
    assert wave == pytest.approx(expected, abs=1e-9)
    reading = eye.eye_figures(wave, symbols, SAMPLES, skip=2)
    assert reading.polarity == 1
    with pytest.raises(eye.EyeError):
        eye.model_wave(params, 0.2, corners, time ** 1.01, 5e-9)


def test_model_wave_at_trimmed_codes():
    print("the model's wave at the codes of a trim: its DC output at those base shifts")
    params = ideal_params(dac_step=64e-6, base_shift=(-128e-6, 0.0))
    symbols = eye.pam4_symbols(eye.prbs9(count=64))
    corners = eye.drive_corners(symbols, 10e9, 40e-12, 0.2)
    time = np.arange(symbols.size * SAMPLES) * 1e-10 / SAMPLES
    shifts = law.base_shifts(params, 40, 90)
    wave = eye.model_wave(params, 0.2, corners, time, 5e-9, base_shift=shifts)
    expected = law.output(params, 0.2, np.interp(time, *corners), base_shift=shifts)
    assert wave == pytest.approx(expected, abs=1e-9)
    assert np.max(np.abs(wave - eye.model_wave(params, 0.2, corners, time, 5e-9))) > 1e-3


def test_model_wave_closes_with_the_large_signal_pole_at_full_scale_only():
    print("the large-signal pole closes the full-scale eye and leaves the eye at FS/8 alone")
    symbols = eye.pam4_symbols(eye.prbs9(count=128))
    time = np.arange(symbols.size * SAMPLES) * 1e-10 / SAMPLES
    heights = {}
    for swing_tau in (0.0, 2e-10):
        params = ideal_params()
        params.poles_hz = [-5e9 + 0j]
        params.swing_tau = swing_tau
        for scale in (1, 8):
            corners = eye.drive_corners(symbols, 10e9, 40e-12, 0.2 / scale)
            wave = eye.model_wave(params, 0.2, corners, time, 5e-9) * scale
            heights[swing_tau, scale] = eye.eye_figures(wave, symbols, SAMPLES, skip=16).height
    print(heights)
    assert heights[2e-10, 1] < 0.9 * heights[0.0, 1]
    assert heights[2e-10, 8] == pytest.approx(heights[0.0, 8], rel=0.01)


# Bench readers

def test_transistor_wave_refuses_a_missing_or_short_file(tmp_path):
    print("a missing wave file and one that stops early both fail")
    time = np.arange(400) * 2.5e-12
    with pytest.raises(eye_bench.measure.MeasureError):
        eye_bench.transistor_wave(tmp_path, time)
    rows = ["time v(outp) v(outn)"] + [f"{eye_bench.START + k * 2e-12:.9e} 2.1 2.0" for k in range(300)]
    (tmp_path / "eye_wave.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(eye_bench.BenchError):
        eye_bench.transistor_wave(tmp_path, time)


def test_transistor_wave_on_a_known_record(tmp_path):
    print("a ramp written by ngspice's wrdata reads back on the grid")
    time = np.arange(400) * 2.5e-12
    rows = ["time v(outp) v(outn)"] + [f"{eye_bench.START + k * 4e-12:.9e} {2 + k * 1e-3:.9g} 2.0"
                                       for k in range(-10, 300)]
    (tmp_path / "eye_wave.txt").write_text("\n".join(rows) + "\n")
    assert eye_bench.transistor_wave(tmp_path, time) == pytest.approx(time / 4e-12 * 1e-3, abs=1e-9)


def test_trim_codes_read_from_the_log():
    print("both codes read after done, and codes that are not 7-bit integers")
    log = "trim_ns = 718.2\ntrim_common = 61\ntrim_difference = 70\n"
    assert eye_bench.trim_codes(log) == (61, 70)
    for bad in ("trim_common = 61\n", "trim_common = 61\ntrim_difference = 70.5\n",
                "trim_common = 128\ntrim_difference = 70\n", "trim_common = -1\ntrim_difference = 70\n",
                "trim_common = 61\ntrim_difference = 70\ntrim_difference = 71\n"):
        with pytest.raises((eye_bench.BenchError, eye_bench.measure.MeasureError)):
            eye_bench.trim_codes(bad)


def test_bench_fails_without_its_environment(tmp_path):
    print("the bench exits non-zero when signoff's variables are missing")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "eye_bench.py")], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert "SIGNOFF_DIR" in ran.stderr
