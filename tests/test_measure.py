"""Known-answer tests of the bench post steps."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def tone(amplitudes, frequency=100e6, cycles=6, points=3000, phase=0.3):
    time = np.linspace(0, cycles / frequency, points)
    value = sum(peak * np.sin(2 * math.pi * order * frequency * time + order * phase)
                for order, peak in enumerate(amplitudes, start=1))
    return time, value + 0.05


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


# Node voltages of the headroom case, one row per sweep point:
# v-sweep, yctl, vcc, outnode, xdut.xa.mid, xdut.inner
HEADROOM_NAMES = ["v-sweep", "yctl", "vcc", "outnode", "xdut.xa.mid", "xdut.inner"]
HEADROOM_POINTS = {
    "headroom_xpos.raw": [[-0.4, -0.4, 3.6, 2.0, 3.0, 0.5],
                          [0.0, 0.0, 3.6, 2.2, 2.5, 0.9],
                          [0.2, 0.2, 3.6, 2.4, 3.7, 0.8]],
    "headroom_xneg.raw": [[-0.4, -0.4, 3.6, 1.5, 3.0, 0.2],
                          [0.0, 0.0, 3.6, 2.05, 3.0, 0.6],
                          [0.2, 0.2, 3.6, 2.05, 3.0, 0.6]],
}


def write_raw(path, names, rows):
    """Write an ascii raw file of one DC plot, as ngspice does."""
    lines = ["Title: headroom case", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def headroom_case(folder):
    for name, rows in HEADROOM_POINTS.items():
        write_raw(folder / name, HEADROOM_NAMES, rows)
    return folder


# harmonic reader
def test_thd_of_known_third_harmonic():
    time, value = tone([0.2, 0.0, 0.002])
    assert measure.thd_dbc(time, value, 100e6, 10e-9, 4) == pytest.approx(-40.0, abs=0.05)


def test_thd_doubles_with_twice_the_harmonic():
    time, value = tone([0.2, 0.004, 0.0])
    assert measure.thd_dbc(time, value, 100e6, 10e-9, 4) == pytest.approx(-33.98, abs=0.05)


def test_amplitude_ignores_phase_and_offset():
    time, value = tone([0.137], phase=1.2)
    assert measure.amplitude(time, value, 100e6, 5e-9, 4) == pytest.approx(0.137, rel=1e-3)


def test_short_record_fails():
    time, value = tone([0.2], cycles=3)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, value, 100e6, 10e-9, 4)


# grid fit
def test_fit_recovers_gain_and_planted_error():
    levels = np.array([-0.16, -0.08, 0.0, 0.08, 0.16])
    x, y = (axis.ravel() for axis in np.meshgrid(levels, levels))
    out = 5.0 * x * y
    gain, residual = measure.fit_product(x, y, out)
    assert gain == pytest.approx(5.0)
    assert np.abs(residual).max() < 1e-12
    out[3] += 0.002
    gain, residual = measure.fit_product(x, y, out)
    assert np.argmax(np.abs(residual)) == 3
    assert np.abs(residual).max() == pytest.approx(0.002, rel=0.05)


def test_fit_rejects_empty_grid():
    with pytest.raises(measure.MeasureError):
        measure.fit_product([0, 0], [0.1, 0.2], [0.0, 0.0])


def test_worst_in_either_order():
    assert measure.worst([0.5, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 0.5]) == -3.0
    assert measure.worst([-0.5, 3.0]) == 3.0


# file readers
def test_columns_read_back(tmp_path):
    write_columns(tmp_path / "wave.txt", ["time", "v(outp)"], [[0, 1.5], [1e-9, 1.6]])
    columns = measure.read_columns(tmp_path / "wave.txt")
    assert columns["v(outp)"][1] == pytest.approx(1.6)


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt")


def test_garbled_columns_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(outp)\n0 1.5\n1e-9 1.6x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "wave.txt")
    (tmp_path / "wave.txt").write_text("time v(outp)\n0 1.5\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "wave.txt")


def test_raw_file_reads_back(tmp_path):
    vectors = measure.read_raw(headroom_case(tmp_path) / "headroom_xpos.raw")
    assert list(vectors["xdut.xa.mid"]) == [3.0, 2.5, 3.7]
    assert list(measure.node(vectors, "0")) == [0.0, 0.0, 0.0]


def test_cut_raw_file_fails(tmp_path):
    text = (headroom_case(tmp_path) / "headroom_xpos.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "cut.raw")


def test_flat_nodes_of_nested_instances():
    found = dict(measure.devices(measure.read_subcircuits(CASES / "headroom" / "blocks"),
                                 "Xdut vcc 0 outnode stack", "npn13G2"))
    assert found == {"xdut.xa.xq1": ["vcc", "xdut.xa.mid", "outnode", "0"],
                     "xdut.xq2": ["outnode", "vcc", "xdut.inner", "0"]}


# post steps
def post(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), *arguments],
                          capture_output=True, text=True)


def test_headroom_picks_worst_device_and_full_scale_window(tmp_path):
    case = CASES / "headroom"
    done = post("headroom", "--dir", str(headroom_case(tmp_path)), "--deck", str(case / "deck.sp"),
                "--blocks", str(case / "blocks"))
    assert done.returncode == 0, done.stderr
    assert "vce_max_v = 2.1000" in done.stdout
    assert "vbc_max_v = 1.5500" in done.stdout


def test_headroom_without_raw_files_fails(tmp_path):
    case = CASES / "headroom"
    done = post("headroom", "--dir", str(tmp_path), "--deck", str(case / "deck.sp"), "--blocks", str(case / "blocks"))
    assert done.returncode != 0


def test_thd_step_reads_differential(tmp_path):
    time, plus = tone([0.1, 0.0, 0.001], cycles=8, points=8000)
    write_columns(tmp_path / "thd_wave.txt", ["time", "v(outp)", "v(outn)"],
                  np.column_stack([time, 2.0 + plus, 2.0 - plus]))
    done = post("thd", "--dir", str(tmp_path), "--start", "30e-9")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["thd_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(figures["tone_mv"]) == pytest.approx(200.0, rel=1e-3)


def test_grid_step_on_planted_error(tmp_path):
    levels = [-0.16, -0.08, 0.0, 0.08, 0.16]
    points = [(x, y) for x in levels for y in levels]
    time = np.arange(0, 25 * 20e-9 + 1e-12, 0.5e-9)
    index = np.clip((time // 20e-9).astype(int), 0, 24)
    x = np.array([points[i][0] for i in index])
    y = np.array([points[i][1] for i in index])
    out = 6.25 * x * y
    out[index == 7] += 0.004
    write_columns(tmp_path / "grid_wave.txt", ["time", "v(outp)", "v(outn)", "v(xp)", "v(xn)", "v(yp)", "v(yn)"],
                  np.column_stack([time, 2 + out / 2, 2 - out / 2, 1.7 + x / 2, 1.7 - x / 2, 2.1 + y / 2, 2.1 - y / 2]))
    done = post("grid", "--dir", str(tmp_path), "--start", "0", "--dwell", "20e-9", "--points", "25")
    assert done.returncode == 0, done.stderr
    figure = float(done.stdout.split("nonlinearity_pct = ")[1].split()[0])
    assert figure == pytest.approx(2.0, rel=0.05)


def cal_case(folder, full_amplitude, through_amplitude, switch=65e-9):
    """A 100 MHz output tone of one amplitude up to switch and another after it."""
    time = np.linspace(0, 200e-9, 20001)
    peak = np.where(time < switch, full_amplitude, through_amplitude)
    out = peak * np.sin(2 * math.pi * 100e6 * time + 0.4)
    write_columns(folder / "cal_wave.txt", ["time", "v(outp)", "v(outn)"],
                  np.column_stack([time, 2.0 + out / 2, 2.0 - out / 2]))
    return folder


def cal_figures(folder, full_start="10e-9", through_start="70e-9"):
    done = post("cal", "--dir", str(folder), "--full-start", full_start, "--through-start", through_start)
    print(done.stderr.strip())
    return done, dict(line.split(" = ") for line in done.stdout.splitlines())


def test_cal_step_gives_known_feedthrough(tmp_path):
    done, figures = cal_figures(cal_case(tmp_path, 0.2, 0.002))
    assert done.returncode == 0, done.stderr
    assert float(figures["feedthrough_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["full_gain_mv"]) == pytest.approx(200.0, rel=1e-3)


def test_cal_step_with_swapped_windows_is_negative(tmp_path):
    done, figures = cal_figures(cal_case(tmp_path, 0.002, 0.2))
    assert done.returncode == 0, done.stderr
    assert float(figures["feedthrough_db"]) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("full, through", [(0.2, 0.0), (0.0, 0.002), (0.2, math.nan), (math.inf, 0.002)])
def test_cal_step_without_a_finite_tone_fails(tmp_path, full, through):
    done, figures = cal_figures(cal_case(tmp_path, full, through))
    assert done.returncode != 0
    assert "feedthrough_db" not in figures


def test_cal_step_without_wave_file_fails(tmp_path):
    done, _ = cal_figures(tmp_path)
    assert done.returncode != 0


def test_headroom_worst_in_the_first_file(tmp_path):
    print("swapping the two raw files so that both worsts sit in the first one read")
    swapped = dict(zip(HEADROOM_POINTS, reversed(list(HEADROOM_POINTS.values()))))
    for name, rows in swapped.items():
        write_raw(tmp_path / name, HEADROOM_NAMES, rows)
    case = CASES / "headroom"
    done = post("headroom", "--dir", str(tmp_path), "--deck", str(case / "deck.sp"), "--blocks", str(case / "blocks"))
    assert done.returncode == 0, done.stderr
    assert "vce_max_v = 2.1000" in done.stdout
    assert "vbc_max_v = 1.5500" in done.stdout
