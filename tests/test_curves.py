"""Known-answer tests of the curve readers."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import curves  # noqa: E402
import measure  # noqa: E402


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def write_tone(folder, level, third, swap=False):
    """A 100 MHz record of level/2 V peak out, with the given third harmonic, split over outp and outn."""
    time = np.linspace(0, 71e-9, 4000)
    out = level * 0.5e-3 * np.sin(2 * math.pi * 1e8 * time) + third * np.sin(2 * math.pi * 3e8 * time + 0.4)
    plus, minus = 2.0 + out / 2, 2.0 - out / 2
    if swap:
        plus, minus = minus, plus
    write_columns(folder / f"thd_level_{level}.txt", ["time", "v(outp)", "v(outn)"], np.column_stack([time, plus, minus]))


def test_thd_of_each_level_in_the_order_given(tmp_path):
    print("writing two tones with third harmonics 40 dB and 20 dB down")
    write_tone(tmp_path, 400, 0.002)
    write_tone(tmp_path, 100, 0.005)
    results = curves.thd_levels(tmp_path, [400, 100], 30e-9)
    assert [level for level, _, _ in results] == [400, 100]
    assert results[0][1] == pytest.approx(-40, abs=0.05)
    assert results[1][1] == pytest.approx(-20, abs=0.05)
    assert results[0][2] == pytest.approx(0.2, rel=1e-3)
    assert results[1][2] == pytest.approx(0.05, rel=1e-3)


def test_thd_reads_outp_minus_outn(tmp_path):
    print("swapping the outputs, which must leave THD and the full differential tone")
    write_tone(tmp_path, 200, 0.001, swap=True)
    level, thd, tone = curves.thd_levels(tmp_path, [200], 30e-9)[0]
    assert thd == pytest.approx(-40, abs=0.05)
    assert tone == pytest.approx(0.1, rel=1e-3)


def test_missing_or_garbled_tone_fails(tmp_path):
    print("asking for an absent level, a file without outn and an empty list")
    write_tone(tmp_path, 50, 0.0001)
    with pytest.raises(measure.MeasureError):
        curves.thd_levels(tmp_path, [50, 600], 30e-9)
    write_columns(tmp_path / "thd_level_300.txt", ["time", "v(outp)"], [[0, 1], [1e-9, 1], [2e-9, 1]])
    with pytest.raises(measure.MeasureError):
        curves.thd_levels(tmp_path, [300], 0)
    with pytest.raises(measure.MeasureError):
        curves.thd_levels(tmp_path, [], 30e-9)


def test_edge_of_a_single_pole():
    print("finding the -3 dB point of a 3.2 GHz pole with 1 dB of flat loss")
    frequency = np.logspace(6, math.log10(30e9), 181)
    gain = -1 - 10 * np.log10(1 + (frequency / 3.2e9) ** 2)
    assert curves.edge_3db(frequency, gain) == pytest.approx(3.2e9, rel=0.01)


def test_edge_takes_the_first_fall_below_a_peak():
    print("a response that peaks 2 dB before it falls")
    frequency = np.array([1e6, 1e9, 2e9, 4e9, 8e9])
    gain = np.array([0.0, 2.0, -2.0, -4.0, -10.0])
    assert curves.edge_3db(frequency, gain) == pytest.approx(2e9 * 2 ** 0.5, rel=1e-6)


def test_edge_without_a_fall_or_with_bad_data_fails():
    print("a flat response, a nan and mismatched lengths")
    with pytest.raises(measure.MeasureError):
        curves.edge_3db([1e6, 1e9, 1e10], [0, -1, -2.5])
    with pytest.raises(measure.MeasureError):
        curves.edge_3db([1e6, 1e9, 1e10], [0, float("nan"), -6])
    with pytest.raises(measure.MeasureError):
        curves.edge_3db([1e6, 1e9], [0, -1, -6])


def test_gain_and_response_files_read_back(tmp_path):
    print("reading a gain sweep and a response, then the same without a column")
    gain = write_columns(tmp_path / "gain_x.txt", ["v-sweep", "gain", "ideal"], [[-0.2, -1.02, -1], [0.2, 0.98, 1]])
    vx, measured, ideal = curves.read_gain(gain)
    assert list(vx) == [-0.2, 0.2] and list(measured) == [-1.02, 0.98] and list(ideal) == [-1, 1]
    response = write_columns(tmp_path / "ac.txt", ["frequency", "gain_db"], [[1e6, 0], [1e9, -1]])
    assert list(curves.read_response(response)[1]) == [0, -1]
    with pytest.raises(measure.MeasureError):
        curves.read_gain(write_columns(tmp_path / "bad.txt", ["v-sweep", "gain"], [[0, 0], [1, 1]]))
    with pytest.raises(measure.MeasureError):
        curves.read_response(write_columns(tmp_path / "back.txt", ["frequency", "gain_db"], [[1e9, 0], [1e6, -1]]))


def test_post_step_prints_each_level_and_fails_on_a_missing_one(tmp_path):
    print("running the post step on two levels, then asking for a third")
    write_tone(tmp_path, 100, 0.0005)
    write_tone(tmp_path, 400, 0.02)
    command = [sys.executable, str(ROOT / "benches" / "curves.py"), "--dir", str(tmp_path)]
    done = subprocess.run(command + ["--levels", "100,400"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["thd_100mv_dbc"]) == pytest.approx(-40, abs=0.05)
    assert float(printed["thd_400mv_dbc"]) == pytest.approx(-20, abs=0.05)
    assert float(printed["tone_400mv_mv"]) == pytest.approx(200, rel=1e-3)
    missing = subprocess.run(command + ["--levels", "100,400,600"], capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = subprocess.run(command + ["--levels", "100,four"], capture_output=True, text=True)
    assert garbled.returncode != 0
