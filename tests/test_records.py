"""Record reader tests"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import records  # noqa: E402
from model import law  # noqa: E402


def ideal_params():
    """Ideal twin half cells with a DAC step of 64 uV, 128 LSB against 126 on half A at codes 64."""
    converter = dict(current=2.5e-3, resistance=200.0, ideality=1.0, alpha=1.0, beta=1e12)
    x = law.Converter(**converter)
    y = law.Converter(**{**converter, "current": 1.25e-3, "resistance": 600.0})
    core = law.Core(beta=1e12, diode_ohm=0.0, quad_ohm=0.0, ideality=1.0, base_ohm=17.7)
    load = law.Load(resistance=250.0, follower_gain=1.0, out_common=2.0)
    return law.Params(corner="tt", temp_c=27.0, x=x, y=y, core=core, load=load, source_ohm=0.0,
                      base_shift=(-128e-6, 0.0), dac_step=64e-6, sink_gm_over_id=6.0)


# two-tone IM3

def two_tones(amplitude, cubic, points=4000, low_bin=19, high_bin=21):
    phase = 2 * np.pi * np.arange(points) / points
    x = amplitude * (np.cos(low_bin * phase) + np.cos(high_bin * phase))
    return x + cubic * x ** 3


@pytest.mark.parametrize("cubic", [-0.8, 0.3])
def test_im3_of_a_cubic(cubic):
    print(f"IM3 of y = x + a*x^3 with a = {cubic}")
    amplitude = 0.1
    # Each product is 3aA^3/4, and each tone grows by 3aA^3/4 from itself and 3aA^3/2 from the other.
    product = 3 * cubic * amplitude ** 3 / 4
    tone = amplitude + 9 * cubic * amplitude ** 3 / 4
    expected = 20 * math.log10(abs(product / tone))
    lines = records.period_lines(two_tones(amplitude, cubic))
    assert records.im3_dbc(lines, 19, 21) == pytest.approx(expected, abs=1e-6)


def test_im3_scales_with_the_square_of_the_level():
    print("IM3 rises 6 dB for every 3 dB of level on a weak cubic")
    low = records.im3_dbc(records.period_lines(two_tones(0.01, 0.5)), 19, 21)
    high = records.im3_dbc(records.period_lines(two_tones(0.02, 0.5)), 19, 21)
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_im3_takes_the_larger_product_and_the_smaller_tone(reverse):
    print(f"unequal products and tones, reversed = {reverse}")
    lines = np.zeros(40, dtype=complex)
    tones, products = [1.0, 0.5], [0.01, 0.02]
    if reverse:
        tones, products = tones[::-1], products[::-1]
    lines[[19, 21]] = tones
    lines[[17, 23]] = products
    assert records.im3_dbc(lines, 19, 21) == pytest.approx(20 * math.log10(0.02 / 0.5))


def test_im3_refuses_bad_tones():
    print("tones without room for their products, and a missing tone")
    with pytest.raises(records.RecordError):
        records.im3_dbc(np.ones(23), 19, 21)
    with pytest.raises(records.RecordError):
        records.im3_dbc(np.ones(40), 21, 19)
    lines = np.ones(40)
    lines[19] = 0
    with pytest.raises(records.RecordError):
        records.im3_dbc(lines, 19, 21)


def test_period_lines_refuse_garbled_input():
    print("a short or non-finite period")
    with pytest.raises(records.RecordError):
        records.period_lines(np.zeros(8))
    with pytest.raises(records.RecordError):
        records.period_lines(np.array([0.0] * 20 + [np.nan]))


# PAM4 eye of a repeating record

LEVELS = np.array([-0.3, -0.1, 0.12, 0.3])
SPREAD = 0.01
SAMPLES = 8
DELAY = 3


def four_level_record():
    """Every symbol twice, once SPREAD high and once SPREAD low, with half-way edges, delayed round the period."""
    order = np.random.default_rng(5).permutation(np.repeat(np.arange(4), 20))
    symbols = np.concatenate([order, order])
    spread = np.concatenate([np.full(order.size, SPREAD), np.full(order.size, -SPREAD)])
    values = LEVELS[symbols] + spread
    wave = np.repeat(values, SAMPLES)
    # Put the first sample of each symbol half-way from the one before, so a wrong delay closes the eye
    wave[::SAMPLES] = (values + np.roll(values, 1)) / 2
    return np.roll(wave, DELAY), symbols


def test_periodic_eye_reads_every_symbol_across_the_wrap():
    print("inner eyes, levels and delay of a synthetic repeating four-level record")
    wave, symbols = four_level_record()
    reading = records.periodic_eye(wave, symbols, SAMPLES)
    assert reading.heights == pytest.approx(np.diff(LEVELS) - 2 * SPREAD, abs=1e-12)
    assert reading.levels == pytest.approx(LEVELS, abs=1e-12)
    assert reading.symbols == symbols.size
    assert DELAY < reading.delay < DELAY + SAMPLES


def test_periodic_eye_of_an_inverting_output():
    print("the same record inverted; IEEE RLM of the levels")
    wave, symbols = four_level_record()
    reading = records.periodic_eye(-wave, symbols, SAMPLES)
    assert reading.heights == pytest.approx(np.diff(LEVELS) - 2 * SPREAD, abs=1e-12)
    # Vmid 0, ES1 = 1/3, ES2 = 0.4, so RLM = min(1, 1.2, 1, 0.8)
    assert reading.rlm == pytest.approx(0.8)


def test_periodic_eye_refuses_a_short_record():
    print("a record that does not match its symbols")
    wave, symbols = four_level_record()
    with pytest.raises(records.RecordError):
        records.periodic_eye(wave[:-1], symbols, SAMPLES)
    with pytest.raises(records.pam4.EyeError):
        records.periodic_eye(np.zeros(16), np.array([0, 1]), SAMPLES)


# yield count

@pytest.mark.parametrize("values", [[1.0, -4.0, 2.5, 6.0], [6.0, 2.5, -4.0, 1.0]])
def test_offset_summary_both_orders(values):
    print(f"offsets {values}")
    result = records.summary(values, 3.0, magnitude=True)
    assert result["worst"] == 6.0
    assert result["passed"] == 2
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(1.375)
    assert result["sigma"] == pytest.approx(np.std(values, ddof=1))


@pytest.mark.parametrize("values", [[-45.0, -39.0, -42.0, -40.0], [-40.0, -42.0, -39.0, -45.0]])
def test_thd_summary_both_orders(values):
    print(f"THD {values}")
    result = records.summary(values, -40.0)
    assert result["worst"] == -39.0
    assert result["passed"] == 3


def test_offset_summary_keeps_the_sign_of_the_worst():
    print("a negative worst offset")
    assert records.summary([2.0, -7.0, 5.0], 6.0, magnitude=True)["worst"] == -7.0


def test_summary_refuses_garbled_values():
    print("one value, or a value that is not finite")
    with pytest.raises(records.RecordError):
        records.summary([1.0], 6.0)
    with pytest.raises(records.RecordError):
        records.summary([1.0, float("nan")], 6.0)


# trim on the law

def half_steps(params):
    """Half the output step of one difference code at X = 0 and of one common code at +FS, in mV."""
    figures = records.dac_figures(params, records.trim.params_path("tt"))
    return figures["difference_mv"] / 2, figures["common_mv"] / 2


def test_ideal_die_trims_within_half_a_step_at_every_x():
    print("a die with no mismatch and no comparator offset: within half a step at X = 0 and +FS, and between")
    params = ideal_params()
    die = records.trim_one(params, 0, law.NOMINAL, 0.0)
    difference, common = half_steps(params)
    print(die["common"], die["difference"], die["x_mv"], difference, common)
    assert abs(die["x_mv"][0.0]) <= difference * 1.001
    assert abs(die["x_mv"][1.0]) <= difference * 1.001 + common
    assert die["before_mv"] == pytest.approx(float(law.offset(params, 0.2)) * 1e3, rel=1e-12)
    # The offset after the trim is a straight line in X
    values = [die["x_mv"][level] for level in records.OFFSET_X_LEVELS]
    assert np.polyfit(records.OFFSET_X_LEVELS, values, 1, full=True)[1][0] < 1e-4


@pytest.mark.parametrize("comparator_mv", [3.0, -2.2])
def test_comparator_offset_moves_the_trimmed_output_by_minus_itself(comparator_mv):
    print(f"comparator offset {comparator_mv} mV: the trim ends near -{comparator_mv} mV at X = 0 and +FS")
    params = ideal_params()
    die = records.trim_one(params, 0, law.NOMINAL, comparator_mv)
    difference, common = half_steps(params)
    assert die["x_mv"][0.0] == pytest.approx(-comparator_mv, abs=difference * 1.001)
    assert die["x_mv"][1.0] == pytest.approx(-comparator_mv, abs=difference * 1.001 + common)


def test_planted_offsets_are_trimmed_at_zero_x_and_full_scale():
    print("Y pair A, quad B and the followers planted: the trim nulls each at X = 0 and +FS")
    params = ideal_params()
    difference, common = half_steps(params)
    for name, planted in (("y_pair_a", 3e-3), ("quad_b", -4e-3), ("followers", 5e-3)):
        die = records.trim_one(params, 0, law.Offsets(**{name: planted}), 0.0)
        print(f"{name} {planted * 1e3:g} mV: c = {die['common']}, d = {die['difference']}, after "
              f"{ {key: round(value, 3) for key, value in die['x_mv'].items()} } mV")
        assert abs(die["before_mv"]) > 2 * difference
        assert abs(die["x_mv"][0.0]) <= difference * 1.001
        assert abs(die["x_mv"][1.0]) <= difference * 1.001 + common


def test_search_levels_read_as_the_controller_sees_them():
    print("level_zero at X = 0 with cal, xcal and c = 64; level_full at +FS with cal alone")
    params = ideal_params()
    offsets = law.Offsets(quad_a=1e-3)
    level_zero, level_full = records.search_levels(params, offsets, 0.5)
    shift = law.base_shifts(params, 64, 70, cal=True, xcal=True, offsets=offsets)
    assert level_zero(70) == pytest.approx(float(law.offset(params, 0.0, base_shift=shift, offsets=offsets)) * 1e3 + 0.5)
    shift = law.base_shifts(params, 40, 70, cal=True, xcal=False, offsets=offsets)
    assert level_full(40, 70) == pytest.approx(float(law.offset(params, 0.2, base_shift=shift, offsets=offsets)) * 1e3
                                               + 0.5)
    assert level_zero(65) > level_zero(64)
    assert level_full(65, 64) > level_full(64, 64)


def test_drift_at_the_same_parameters_is_the_trimmed_offset():
    print("the drift record on the tt parameters themselves reads the offsets after the trim")
    params = ideal_params()
    layout = records.mismatch.Layout.read()
    dies = [records.trim_one(params, seed, records.mismatch.draw(params, seed, layout), 0.0) for seed in range(4)]
    result = records.record_drift(params, dies, layout)
    for level in (0.0, 1.0):
        worst = max((die["x_mv"][level] for die in dies), key=abs)
        assert result[level]["worst"] == pytest.approx(worst, rel=1e-9)


# counts after the trim

def synthetic_dies():
    """Three dies: one clean, one 6.5 mV off at -FS with c at 127, one above -40 dBc at FS/4 and FS/2 with d at 0."""
    levels = records.OFFSET_X_LEVELS
    clean = {level: 0.5 for level in levels}
    off = {**clean, -1.0: -6.5}
    return [
        {"before_mv": 10.0, "x_mv": clean, "thd_x": {0.25: -45.0, 0.5: -48.0, 1.0: -50.0}, "common": 64,
         "difference": 70},
        {"before_mv": -20.0, "x_mv": off, "thd_x": {0.25: -41.0, 0.5: -47.0, 1.0: -49.0}, "common": 127,
         "difference": 12},
        {"before_mv": 5.0, "x_mv": clean, "thd_x": {0.25: -35.0, 0.5: -39.0, 1.0: -48.0}, "common": 1,
         "difference": 0},
    ]


def test_trim_counts_of_known_dies():
    print("counts above 6 mV and above -40 dBc at each X, and the yield, in both orders")
    for dies in (synthetic_dies(), synthetic_dies()[::-1]):
        result = records.trim_results(dies)
        assert result["count"] == 3
        assert result["offset"]["worst"] == -6.5 and result["offset"]["passed"] == 2
        assert result["offset_x"][-1.0]["passed"] == 2 and result["offset_x"][0.0]["passed"] == 3
        assert result["thd_x"][0.25]["passed"] == 2 and result["thd_x"][0.5]["passed"] == 2
        assert result["thd_x"][1.0]["worst"] == -48.0
        assert result["before"]["worst"] == -20.0
        # The second die misses on its offset and the third on its THD at FS/2
        assert result["yield"] == 1
        assert result["railed"] == 2


def test_trim_counts_refuse_garbled_dies():
    print("a die whose THD is not a number, and a single die")
    dies = synthetic_dies()
    dies[1]["thd_x"][0.5] = float("nan")
    with pytest.raises(records.RecordError):
        records.trim_results(dies)
    with pytest.raises(records.RecordError):
        records.trim_results(synthetic_dies()[:1])
    dies = synthetic_dies()
    del dies[2]["x_mv"][0.0]
    with pytest.raises(KeyError):
        records.trim_results(dies)


def test_worst_offset_keeps_its_sign():
    assert records.worst_offset({"x_mv": {0.0: 1.0, 1.0: -3.0, -1.0: 2.9}}) == -3.0


def test_dac_figures_of_the_ideal_die():
    print("DAC step against Rb times the table's LSB current, and the output step of each code")
    params = ideal_params()
    figures = records.dac_figures(params, records.trim.params_path("tt"))
    sink_ua = records.trim.read_values(records.trim.params_path("tt"))["sink_current_ua"]
    assert figures["step_uv"] == pytest.approx(64.0)
    assert figures["unit_uv"] == pytest.approx(17.7 * sink_ua)
    # A d step moves both halves apart by 128 uV, a c step moves them together, at X = 0 against (Iw - Iz) at +FS
    tail_w, tail_z = params.x.collector_currents(0.2, params.vt)
    slope = params.load.resistance / (2 * params.vt)
    assert figures["difference_mv"] == pytest.approx(slope * (tail_w + tail_z) * 128e-6 * 1e3, rel=0.01)
    assert figures["common_mv"] == pytest.approx(slope * (tail_w - tail_z) * 128e-6 * 1e3, rel=0.01)


# missing inputs

def test_missing_parameter_file_fails(tmp_path):
    print("no model_params.json in the run folder")
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(records.RecordError):
        records.find_params(tmp_path, "tt")


def test_garbled_parameter_file_fails(tmp_path):
    print("a model_params.json that is not a parameter file")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text('{"corner": "tt"}\n')
    with pytest.raises(law.ModelError):
        records.find_params(tmp_path, "tt")


def test_script_exits_non_zero_without_parameters(tmp_path):
    print("benches/records.py on an empty run folder")
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "records.py"), str(tmp_path), "--date", "today",
                          "--out", str(tmp_path / "records.md"), "--plots", str(tmp_path)],
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert "model_params.json" in ran.stderr
    assert not (tmp_path / "records.md").exists()


def test_curves_run_without_a_row_fails(tmp_path):
    print("a curves write-up that lacks a THD row")
    path = tmp_path / "curves.md"
    path.write_text("| curve_thd_50mv | -84.31 | -84.31 | dBc | schematic | tt -84.31 |\n")
    with pytest.raises(records.RecordError):
        records.curves_thd(path)

    print("a whole curves write-up, and the committed one")
    lines = [f"| curve_thd_{level}mv | -1 | -1 | dBc | schematic | tt {-30 - level / 10:g} |"
             for level in records.THD_LEVELS_MVPPD]
    path.write_text("\n".join(lines) + "\n")
    values = records.curves_thd(path)
    assert values[50] == pytest.approx(-35.0)
    assert values[600] == pytest.approx(-90.0)
    committed = records.curves_thd()
    assert sorted(committed) == sorted(records.THD_LEVELS_MVPPD)
    assert all(-100 < value < -30 for value in committed.values())


# transistor figures of the CI run

CI_ROWS = ("offset_mismatch", "offset_zero_x", "offset_negative_x", "trim_drift_cold", "trim_drift_hot")


def write_ci_run(folder, rows=CI_ROWS, samples=20, reverse=False):
    """A ci.md title and 20 samples at tt of each row, the worst of each row -(2 + index) in sample 7."""
    (folder / "ci.md").write_text("# CI run of 4e5f6a7\n\nwritten for a test\n")
    lines = ["configuration,row,where,value,unit,netlist"]
    for index, row in enumerate(rows):
        values = [1.0] * samples
        values[6] = -(2.0 + index)
        numbered = list(enumerate(values, start=1))
        for sample, value in numbered[::-1] if reverse else numbered:
            lines.append(f"apace_quad,{row},tt sample {sample},{value},mV,configured")
        # Keep a larger value at another temperature and in another configuration out of the figures
        lines.append(f"apace_quad,{row},tt temp=95 sample 1,50.0,mV,configured")
        lines.append(f"apace_core,{row},tt sample 1,60.0,mV,layout")
    (folder / "ci_values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("reverse", [False, True])
def test_transistor_figures_from_the_ci_values(tmp_path, reverse):
    print(f"worst and rms of each row over 20 samples at tt, lines reversed = {reverse}")
    write_ci_run(tmp_path, reverse=reverse)
    runs = {1.0: (THD_CASE, "thd_mismatch", True), 0.5: (THD_CASE, "thd_mismatch", True),
            0.25: (tmp_path / "absent.md", "thd_quarter_x", False)}
    figures = records.transistor_figures(tmp_path / "ci_values.csv", tmp_path / "ci.md", runs)
    assert figures["offset_after_trim_mv"][0] == -2.0
    assert figures["offset_x0_mv"][0] == -3.0
    assert figures["offset_minus_fs_mv"][0] == -4.0
    assert figures["drift_cold_mv"][0] == -5.0
    assert figures["drift_hot_mv"][0] == -6.0
    assert figures["thd_x"][1.0]["worst"] == pytest.approx(-35.25)
    assert "`make thd-half-x` of 2026-01-02, exit status 1" in figures["thd_x"][1.0]["source"]
    assert figures["thd_x"][0.5]["above"] == 2
    assert figures["thd_x"][0.25] is None

    print("a write-up that the records need must be there")
    runs[0.5] = (tmp_path / "absent.md", "thd_half_x", True)
    with pytest.raises(records.RecordError):
        records.transistor_figures(tmp_path / "ci_values.csv", tmp_path / "ci.md", runs)
    rms_x0 = records.mv(math.sqrt((19 + 9) / 20), 1)
    assert figures["offset_x0_mv"][1] == f"{rms_x0} rms, cal bench stretch row, 20 samples at tt, CI run of 4e5f6a7"
    assert figures["drift_hot_mv"][1] == "drift bench, 20 samples, CI run of 4e5f6a7"


def test_transistor_figures_need_every_row_and_sample(tmp_path):
    print("a missing row, a missing sample, a missing values file and a missing title")
    write_ci_run(tmp_path, rows=CI_ROWS[:-1])
    with pytest.raises(records.RecordError, match="trim_drift_hot"):
        records.transistor_figures(tmp_path / "ci_values.csv", tmp_path / "ci.md")
    write_ci_run(tmp_path, samples=19)
    with pytest.raises(records.RecordError):
        records.transistor_figures(tmp_path / "ci_values.csv", tmp_path / "ci.md")
    write_ci_run(tmp_path)
    with pytest.raises(records.RecordError):
        records.transistor_figures(tmp_path / "absent.csv", tmp_path / "ci.md")
    with pytest.raises(records.RecordError):
        records.transistor_figures(tmp_path / "ci_values.csv", tmp_path / "absent.md")


# THD over the transistor samples

THD_CASE = ROOT / "tests" / "cases" / "records" / "thd_samples.md"


def reorder_samples(text):
    """The same write-up with the runs of the thd_mismatch row in reverse order."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("| thd_mismatch |"):
            head, runs, _ = line.rsplit("|", 2)
            lines[index] = f"{head}| {', '.join(reversed(runs.strip().split(', ')))} |"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("reverse", [False, True])
def test_thd_samples_of_a_known_run(tmp_path, reverse):
    print(f"worst THD and count above -40 dBc over 20 samples, runs reversed = {reverse}")
    path = tmp_path / "thd.md"
    text = THD_CASE.read_text()
    path.write_text(reorder_samples(text) if reverse else text)
    run = records.extra_run_samples(path)
    assert run["values"][3] == -39.51 and run["values"][16] == -35.25
    assert run["status"] == 1 and run["command"] == "make thd-half-x" and run["date"] == "2026-01-02"
    result = records.thd_samples(path)
    assert result["worst"] == -35.25
    assert result["above"] == 2
    assert result["count"] == 20


@pytest.mark.parametrize("edit, problem", [
    (lambda text: text.replace("The signoff sim run ended with exit status 1.", ""), "no exit status"),
    (lambda text: text.replace("exit status 1.", "exit status one."), "a garbled exit status"),
    (lambda text: text.replace("Written by", "Typed by"), "no source line"),
    (lambda text: text.replace("| thd_mismatch |", "| thd_other |"), "no thd_mismatch row"),
    (lambda text: text.replace(", tt x_after=0.1 sample 20 -46.5", ""), "19 samples"),
    (lambda text: text.replace("sample 20 -46.5", "sample 19 -46.5"), "a repeated sample"),
    (lambda text: text.replace("sample 7 -47.8", "sample 7 x47.8"), "a value that is not a number"),
    (lambda text: text.replace("sample 7 -47.8", "sample 7 nan"), "a value that is not finite"),
    (lambda text: text.replace("sample 7 -47.8", "sampel 7 -47.8"), "an unreadable run"),
])
def test_garbled_thd_samples_fail(tmp_path, edit, problem):
    print(f"a THD write-up with {problem}")
    path = tmp_path / "thd.md"
    text = THD_CASE.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(records.RecordError):
        records.thd_samples(path)


def test_missing_thd_samples_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.thd_samples(tmp_path / "absent.md")


def test_committed_thd_runs_read():
    print("the committed THD write-ups over the 20 samples at tt")
    full = records.thd_samples(records.MISMATCH_THD_RUN)
    assert full["worst"] == pytest.approx(-45.13)
    assert full["above"] == 0 and full["count"] == 20
    half = records.thd_samples(records.HALF_X_THD_RUN, "thd_half_x")
    assert half["count"] == 20
    assert "make thd-half-x" in half["source"]
    with pytest.raises(records.RecordError):
        records.thd_samples(records.HALF_X_THD_RUN, "thd_mismatch")


# THD against X and the trim at each corner

def test_thd_against_x_summaries():
    print("worst and count above -40 dBc at each X level, in both orders")
    dies = [{"thd_x": {0.25: -38.0, 0.5: -45.0, 1.0: -50.0}}, {"thd_x": {0.25: -42.0, 0.5: -39.5, 1.0: -49.0}},
            {"thd_x": {0.25: -30.0, 0.5: -47.0, 1.0: -48.0}}]
    for order in (dies, dies[::-1]):
        result = records.thd_against_x(order)
        assert result[0.25]["worst"] == -30.0 and result[0.25]["passed"] == 1
        assert result[0.5]["worst"] == -39.5 and result[0.5]["passed"] == 2
        assert result[1.0]["worst"] == -48.0 and result[1.0]["passed"] == 3


def test_trim_source_names_the_command():
    for corner in ("tt", "slow", "fast"):
        source = records.trim_source(corner)
        print(source)
        assert source.startswith(f"model/trim_{corner}.csv, `python3 benches/trim_params.py --corner {corner} ")


def test_trims_at_every_corner_with_both_sigmas():
    print("three seeds trimmed at each corner, with its own comparator sigma and with 2 mV")
    params = {corner: ideal_params() for corner in records.CORNERS}
    figures = {"misses": []}
    layout = records.mismatch.Layout.read()
    dies = records.record_trims(params, layout, figures, seeds=range(3))
    assert sorted(dies) == sorted(records.CORNERS)
    normals = records.comparator_draws(range(3))
    for corner in records.CORNERS:
        own_sigma = records.trim.read_comparator_sigma(records.trim.params_path(corner))
        assert figures["comparator"][corner] == own_sigma
        own, spec = figures["trim"][corner]["own"], figures["trim"][corner]["spec"]
        assert own["count"] == spec["count"] == 3
        assert sorted(own["thd_x"]) == sorted(spec["thd_x"]) == [0.25, 0.5, 1.0]
        assert sorted(own["offset_x"]) == sorted(records.OFFSET_X_LEVELS)
        assert [die["seed"] for die in dies[corner]] == [0, 1, 2]
        assert [die["comparator_mv"] for die in dies[corner]] == pytest.approx([own_sigma * normals[seed]
                                                                                for seed in range(3)])
        assert all(abs(value) < 4.0 for die in dies[corner] for value in die["x_mv"].values())
        assert figures["dac"][corner]["step_uv"] == pytest.approx(64.0)


def test_bench_cpu_adds_every_deck_and_refuses_a_missing_time(tmp_path):
    print("CPU seconds of the model bench's decks from its log")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    lines = ["running model_core.sp", "model_core.sp took 30.5 s of CPU", "running model_top.sp",
             "model_top.sp took 90.25 s of CPU"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    assert records.bench_cpu(tmp_path, "tt") == pytest.approx(120.75)
    (folder / "command.log").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(records.RecordError):
        records.bench_cpu(tmp_path, "tt")
    with pytest.raises(records.RecordError):
        records.bench_cpu(tmp_path, "slow")


EYE_CASE = ROOT / "tests" / "cases" / "records" / "eye.md"


def test_eye_run_reads_each_corner_from_its_column():
    print("eye bench figures of make eye, columns in another order than the corners")
    run = records.eye_run(EYE_CASE)
    assert run["values"]["tt"]["transistor_eye_height_mv"] == 56.5
    assert run["values"]["fast"]["model_eye_height_mv"] == 34.7
    assert run["values"]["slow"]["model_rlm"] == 0.958
    assert (run["command"], run["date"], run["status"]) == ("make eye", "2026-12-24", 1)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("| figure | fast | slow | tt |", "| figure | fast | slow |"),
    lambda text: text.replace("| model_rlm | 0.961 | 0.958 | 0.96 |\n", ""),
    lambda text: text.replace("| 46.8 |", "| x |"),
    lambda text: text.replace("| 0.961 | 0.958 | 0.96 |", "| 0.961 | 0.958 |"),
    lambda text: text.replace("The signoff sim run ended with exit status 1.", ""),
])
def test_eye_run_refuses_a_garbled_write_up(tmp_path, edit):
    path = tmp_path / "eye.md"
    path.write_text(edit(EYE_CASE.read_text()))
    with pytest.raises(records.RecordError):
        records.eye_run(path)
    with pytest.raises(records.RecordError):
        records.eye_run(tmp_path / "absent.md")
