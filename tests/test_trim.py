"""Tests of the trim model and the logic bench's case files."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402

# Ideal binary DACs of 1 mV steps with 0.5 mV half steps
IDEAL_STEPS = tuple(float(1 << bit) for bit in range(7))
IDEAL_SHIFT = tuple(trim.binary_shift(IDEAL_STEPS))
IDEAL = trim.Dac(IDEAL_SHIFT, IDEAL_SHIFT, 0.5, 0.5, 5.0)


def ideal_die(zero_mv, slope_mv=0.0, comparator_mv=0.0):
    return trim.Die(0, zero_mv, slope_mv, IDEAL_SHIFT, IDEAL_SHIFT, 0.5, 0.5, comparator_mv)


def searched_codes(die):
    trimmed = trim.trim_die(die)
    return trimmed.common, trimmed.difference


# Output during the search and after it

def test_search_levels_at_midscale_are_the_offsets():
    die = ideal_die(-7.25, 3.5)
    assert trim.level_zero(die, 64) == pytest.approx(-7.75)
    assert trim.level_full(die, 64, 64) == pytest.approx(-4.25)
    assert trim.level_zero(die, 65) - trim.level_zero(die, 64) == pytest.approx(1.0)
    assert trim.level_full(die, 65, 64) - trim.level_full(die, 64, 64) == pytest.approx(1.0)


def test_common_code_does_not_act_at_zero_x():
    die = ideal_die(2.0, -3.0)
    for common in (0, 64, 127):
        assert trim.output_after(die, common, 70, 0.0) == pytest.approx(8.0)
    assert trim.output_after(die, 70, 64, 1.0) - trim.output_after(die, 64, 64, 1.0) == pytest.approx(6.0)
    assert trim.output_after(die, 70, 64, -1.0) - trim.output_after(die, 64, 64, -1.0) == pytest.approx(-6.0)


# Known codes

def test_known_offsets_give_known_codes():
    print("offset -10.3 mV at X = 0 and slope +4.1 mV on 1 mV steps")
    # At X = 0: -10.3 + (d - 64) - 0.5 <= 0 last at d = 74, leaving -0.3 mV.
    # At +FS: -10.3 + 4.1 + 10 + (c - 64) - 0.5 <= 0 last at c = 60, leaving -0.2 mV.
    trimmed = trim.trim_die(ideal_die(-10.3, 4.1))
    assert (trimmed.common, trimmed.difference) == (60, 74)
    assert trimmed.zero_mv == pytest.approx(-0.3)
    assert trimmed.full_mv == pytest.approx(-0.2)
    assert trimmed.negative_mv == pytest.approx(-0.4)
    assert trim.ideal_codes(ideal_die(-10.3, 4.1)) == (60, 74)


def test_swapped_decision_sign_misses_the_known_codes():
    die = ideal_die(-10.3, 4.1)
    swapped = trim.orthogonal_search(lambda d: -trim.level_zero(die, d), lambda c, d: -trim.level_full(die, c, d))
    assert swapped != (60, 74)


def test_swapped_halves_miss_the_known_codes():
    # The slope belongs to the common search alone, so swapping the offsets moves both codes
    assert searched_codes(ideal_die(4.1, -10.3)) != (60, 74)


def test_slope_leaves_the_difference_code():
    codes = [searched_codes(ideal_die(-10.3, slope)) for slope in (-30.0, 0.0, 30.0)]
    assert [difference for _, difference in codes] == [74, 74, 74]
    assert [common for common, _ in codes] == [94, 64, 34]


def test_positive_offset_lowers_the_difference_code():
    assert searched_codes(ideal_die(10.3)) == (64, 54)


@pytest.mark.parametrize("comparator, expected", [(2.0, (64, 72)), (-2.0, (64, 76)), (0.0, (64, 74))])
def test_comparator_offset_moves_the_difference_code(comparator, expected):
    # A comparator that reads high clears bits sooner and ends lower. The
    # common search sees the same offset less the one the difference code
    # took out, so it stays at midscale.
    assert searched_codes(ideal_die(-10.3, 0.0, comparator)) == expected


# Beyond the difference range the common code takes the rest at +FS
@pytest.mark.parametrize("zero, slope, expected", [
    (64.1, 0.0, (64, 0)), (-63.1, 0.0, (64, 127)), (100.0, 0.0, (28, 0)), (-100.0, 0.0, (101, 127)),
    (0.0, 100.0, (0, 64)), (0.0, -100.0, (127, 64)), (200.0, 200.0, (0, 0)), (-200.0, -200.0, (127, 127)),
])
def test_offsets_beyond_range_end_at_an_end(zero, slope, expected):
    die = ideal_die(zero, slope)
    assert searched_codes(die) == expected
    assert trim.ideal_codes(die) == expected


def test_generic_search_takes_callables_and_returns_common_first():
    calls = []

    def full(common, difference):
        calls.append(difference)
        return common + difference - 100.5

    assert trim.orthogonal_search(lambda difference: (difference - 40.2) ** 3, full) == (60, 40)
    assert set(calls) == {40} and len(calls) == 7


def test_search_brackets_zero_on_a_non_monotonic_dac():
    # An MSB 3 mV short gives a falling step at the carry
    steps = IDEAL_STEPS[:6] + (61.0,)
    shift = tuple(trim.binary_shift(steps))
    die = trim.Die(0, 0.7, 0.0, shift, shift, 0.5, 0.5, 0.0)
    levels = [trim.level_zero(die, code) for code in range(128)]
    assert np.any(np.diff(levels) < 0)
    trimmed = trim.trim_die(die)
    assert trim.brackets_zero(levels, trimmed.difference)
    assert trim.brackets_zero([trim.level_full(die, code, trimmed.difference) for code in range(128)],
                              trimmed.common)


def test_sar_on_a_table():
    assert trim.run_sar(np.arange(128) - 74.5) == 74
    with pytest.raises(ValueError):
        trim.run_sar(np.zeros(127))


@pytest.mark.parametrize("zero, full, negative", [(-3.0, 2.0, 1.0), (2.0, -3.0, 1.0), (1.0, 2.0, -3.0)])
def test_worst_of_the_trimmed_outputs_in_any_order(zero, full, negative):
    assert trim.Trimmed(64, 64, zero, full, negative).worst_mv == 3.0


# Draws

def test_ideal_dac_steps_are_binary():
    assert IDEAL.steps_c_mv == IDEAL_STEPS
    assert IDEAL.steps_d_mv == IDEAL_STEPS
    assert IDEAL.shift_c_mv[64] == 0.0


def test_draws_repeat_by_seed():
    dac = trim.read_dac()
    assert trim.draw_die(17, dac, 0.9) == trim.draw_die(17, dac, 0.9)
    assert trim.draw_die(17, dac, 0.9) != trim.draw_die(18, dac, 0.9)


def test_draw_spreads():
    dac = trim.read_dac()
    sigma = trim.read_comparator_sigma()
    dies = [trim.draw_die(seed, dac, sigma) for seed in range(3000)]
    zeros = np.array([die.zero_mv for die in dies])
    slopes = np.array([die.slope_mv for die in dies])
    comparators = np.array([die.comparator_mv for die in dies])
    assert np.std(zeros) == pytest.approx(trim.ZERO_SIGMA_MV, rel=0.08)
    assert np.std(zeros + slopes) == pytest.approx(trim.FULL_SCALE_SIGMA_MV, rel=0.08)
    assert abs(np.corrcoef(zeros, slopes)[0, 1]) < 0.06
    assert np.std(comparators) == pytest.approx(sigma, rel=0.08)

    # Twice the sigma scales the same draws
    wider = [trim.draw_die(seed, dac, 2 * sigma).comparator_mv for seed in range(5)]
    assert wider == pytest.approx([2 * value for value in comparators[:5]], rel=1e-12)

    # LSB of each section: two sinks, each gm/Id times 7 mV over the root of 11.2 um2
    expected = dac.gm_over_id * 7e-3 / np.sqrt(11.2) / np.sqrt(2)
    for name in ("c", "d"):
        nominal = getattr(dac, f"steps_{name}_mv")
        steps = np.array([trim.table_steps(getattr(die, f"shift_{name}_mv")) for die in dies])
        assert np.all(np.array([getattr(die, f"shift_{name}_mv")[64] for die in dies]) == 0.0)
        assert np.std(steps[:, 0] / nominal[0] - 1) == pytest.approx(expected, rel=0.08)
        # MSB, 64 fingers, eight times tighter
        assert np.std(steps[:, 6] / nominal[6] - 1) == pytest.approx(expected / 8, rel=0.08)

    # Half-step units, one finger each
    halves = np.array([die.half_step_d_mv for die in dies]) / dac.half_step_d_mv - 1
    assert np.std(halves) == pytest.approx(expected * np.sqrt(2), rel=0.08)


def test_trim_over_the_draws_stays_within_the_comparator_offset():
    print("2000 drawn dies on the tt tables")
    dac = trim.read_dac()
    sigma = trim.read_comparator_sigma()
    worst = 0.0
    for seed in range(2000):
        die = trim.draw_die(seed, dac, sigma)
        trimmed = trim.trim_die(die)
        assert 0 < trimmed.common < 127 and 0 < trimmed.difference < 127
        # After the trim the output is the comparator offset within about an LSB at every X
        assert abs(trimmed.zero_mv + die.comparator_mv) < 1.0
        assert abs(trimmed.full_mv + die.comparator_mv) < 1.0
        worst = max(worst, trimmed.worst_mv)
    print(f"worst output after the trim: {worst:.2f} mV")
    assert worst < 6.0


# Measured steps

@pytest.mark.parametrize("corner", trim.CORNERS)
def test_measured_steps_are_binary(corner):
    print(f"the committed DAC tables at {corner}")
    dac = trim.read_dac(trim.params_path(corner))
    for shift, steps, half in ((dac.shift_c_mv, dac.steps_c_mv, dac.half_step_c_mv),
                               (dac.shift_d_mv, dac.steps_d_mv, dac.half_step_d_mv)):
        ratios = np.array(steps[1:]) / np.array(steps[:-1])
        assert np.all(np.abs(ratios - 2) < 0.1)
        assert 0.3 < half / steps[0] < 0.7
        assert np.all(np.diff(shift) > 0)


@pytest.mark.parametrize("corner", trim.CORNERS)
def test_corner_file_names_its_run(corner):
    path = trim.params_path(corner)
    first = path.read_text().splitlines()[0]
    print(first)
    assert first.startswith(f"# generated by python3 benches/trim_params.py --corner {corner} --comparator ")
    assert trim.read_values(path)["comparator_samples"] == 40
    assert 0.3 < trim.read_comparator_sigma(path) < 2.0


def test_unknown_corner_has_no_file():
    with pytest.raises(ValueError):
        trim.params_path("nokit")


def write_csv(tmp_path, text):
    path = tmp_path / "steps.csv"
    path.write_text(text)
    return path


COMMON_HEAD = "# generated by test\nname,value\ncomparator_sigma_mv,1.25\ncomparator_samples,40\ngm_over_id,5\n"
SINGLE_CSV = COMMON_HEAD + "half_step_mv,0.5\n" + "".join(f"output_code_{code}_mv,{code - 60}\n" for code in range(128))
TWO_TABLE_CSV = (COMMON_HEAD + "half_step_c_mv,0.5\nhalf_step_d_mv,0.25\n"
                 + "".join(f"common_code_{code}_mv,{code - 60}\n" for code in range(128))
                 + "".join(f"difference_code_{code}_mv,{2 * code}\n" for code in range(128)))


def test_two_tables_read_back(tmp_path):
    dac = trim.read_dac(write_csv(tmp_path, TWO_TABLE_CSV))
    assert not dac.single_table
    assert dac.shift_c_mv[0] == -64.0 and dac.shift_c_mv[127] == 63.0
    assert dac.shift_d_mv[0] == -128.0 and dac.shift_d_mv[127] == 126.0
    assert dac.steps_c_mv == IDEAL_STEPS
    assert dac.steps_d_mv == tuple(2 * step for step in IDEAL_STEPS)
    assert (dac.half_step_c_mv, dac.half_step_d_mv) == (0.5, 0.25)


def test_two_tables_win_over_the_single_table(tmp_path):
    text = TWO_TABLE_CSV + "half_step_mv,0.9\n" + "".join(f"output_code_{code}_mv,{3 * code}\n" for code in range(128))
    dac = trim.read_dac(write_csv(tmp_path, text))
    assert not dac.single_table
    assert dac.steps_c_mv == IDEAL_STEPS
    assert dac.half_step_c_mv == 0.5


def test_single_table_stands_for_both(tmp_path):
    print("a file with only the +FS table")
    dac = trim.read_dac(write_csv(tmp_path, SINGLE_CSV))
    assert dac.single_table
    assert dac.shift_c_mv == dac.shift_d_mv
    assert dac.steps_c_mv == IDEAL_STEPS
    assert (dac.half_step_c_mv, dac.half_step_d_mv) == (0.5, 0.5)


@pytest.mark.parametrize("text", [
    "",
    SINGLE_CSV.replace("# generated by test\n", ""),
    SINGLE_CSV.replace("name,value", "name;value"),
    SINGLE_CSV.replace("output_code_8_mv,-52\n", ""),
    SINGLE_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,eight"),
    SINGLE_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,nan"),
    SINGLE_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,-70"),
    SINGLE_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,-52,9"),
    SINGLE_CSV.replace("half_step_mv,0.5", "half_step_mv,0"),
    SINGLE_CSV.replace("gm_over_id,5", "gm_over_id,-5"),
    SINGLE_CSV + "half_step_d_mv,0.5\n",
    TWO_TABLE_CSV.replace("difference_code_8_mv,16\n", ""),
    TWO_TABLE_CSV.replace("difference_code_8_mv,16", "difference_code_8_mv,-1"),
    TWO_TABLE_CSV.replace("common_code_8_mv,-52", "common_code_8_mv,inf"),
    TWO_TABLE_CSV.replace("half_step_d_mv,0.25", "half_step_d_mv,-0.25"),
    TWO_TABLE_CSV.replace("half_step_c_mv,0.5\n", ""),
    "".join(line + "\n" for line in TWO_TABLE_CSV.splitlines() if not line.startswith("common_code_")),
])
def test_garbled_steps_fail(tmp_path, text):
    with pytest.raises(ValueError):
        trim.read_dac(write_csv(tmp_path, text))


def test_missing_steps_fail(tmp_path):
    with pytest.raises(OSError):
        trim.read_dac(tmp_path / "none.csv")


def test_comparator_sigma_reads_back(tmp_path):
    assert trim.read_comparator_sigma(write_csv(tmp_path, SINGLE_CSV)) == 1.25
    assert trim.read_comparator_sigma(write_csv(tmp_path, TWO_TABLE_CSV)) == 1.25


@pytest.mark.parametrize("text", [
    SINGLE_CSV.replace("comparator_sigma_mv,1.25\n", ""),
    SINGLE_CSV.replace("comparator_samples,40\n", ""),
    SINGLE_CSV.replace("comparator_sigma_mv,1.25", "comparator_sigma_mv,nan"),
    SINGLE_CSV.replace("comparator_sigma_mv,1.25", "comparator_sigma_mv,0"),
    SINGLE_CSV.replace("comparator_sigma_mv,1.25", "comparator_sigma_mv,-1.25"),
    SINGLE_CSV.replace("comparator_samples,40", "comparator_samples,1"),
    SINGLE_CSV.replace("comparator_samples,40", "comparator_samples,39.5"),
    SINGLE_CSV.replace("comparator_samples,40", "comparator_samples,inf"),
    SINGLE_CSV + "comparator_sigma_mv,1.5\n",
])
def test_garbled_comparator_sigma_fails(tmp_path, text):
    with pytest.raises(ValueError):
        trim.read_comparator_sigma(write_csv(tmp_path, text))


# Case files

def test_cases_round_trip(tmp_path):
    # Offsets beyond both codes' ranges at tt (about 57 mV common and 90 mV difference)
    cases = trim.bench_cases(seeds=range(5), directed=((150.0, 0.0), (0.0, -150.0)))
    path = tmp_path / "cases.txt"
    trim.write_cases(path, cases)
    assert trim.read_cases(path) == cases
    assert cases[-2].difference == 0
    assert cases[-1].common == 127


def test_case_codes_come_from_the_rounded_tables():
    for case in trim.bench_cases(seeds=range(50), directed=()):
        die = case.die()
        assert all(isinstance(value, int) for value in die.shift_c_mv + die.shift_d_mv)
        assert (case.common, case.difference) == searched_codes(die)
        assert trim.brackets_zero([trim.level_zero(die, code) for code in range(128)], case.difference)
        assert trim.brackets_zero([trim.level_full(die, code, case.difference) for code in range(128)],
                                  case.common)


def test_bench_cases_are_fixed_and_enough():
    cases = trim.bench_cases()
    assert len(cases) >= 500
    assert cases == trim.bench_cases()


def test_directed_cases_reach_both_ends_of_both_codes():
    directed = trim.bench_cases(seeds=())
    assert {case.difference for case in directed} >= {0, 127}
    assert {case.common for case in directed} >= {0, 127}
    assert all(case.comparator_uv == 0 for case in directed)


def test_release_phases_cover_the_period_and_the_edge():
    phases = np.array([trim.release_phase(index) for index in range(512)])
    assert np.all((phases >= 0) & (phases < trim.CLOCK_PERIOD_PS))
    before = phases[phases >= trim.CLOCK_PERIOD_PS - 100]
    after = phases[phases <= 100]
    assert before.size >= 20 and after.size >= 20
    assert len(set(phases // 1000)) == 20
    cases = trim.bench_cases()
    assert len({case.phase_ps for case in cases}) == len(cases)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cases ", "kases ", 1),
    lambda text: text.replace("case ", "case x", 1),
    lambda text: text.rsplit(" ", 1)[0],
    lambda text: text + "7\n",
    lambda text: text.replace("\ncase 1 ", "\ncase ", 1),
    lambda text: "",
])
def test_garbled_cases_fail(tmp_path, edit):
    path = tmp_path / "cases.txt"
    trim.write_cases(path, trim.bench_cases(seeds=range(3), directed=()))
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError):
        trim.read_cases(path)


@pytest.mark.parametrize("field, value", [("phase_ps", 20000), ("common", 128), ("difference", -1)])
def test_cases_out_of_range_fail(tmp_path, field, value):
    case = trim.bench_cases(seeds=range(1), directed=())[0]
    path = tmp_path / "cases.txt"
    trim.write_cases(path, [dataclasses.replace(case, **{field: value})])
    with pytest.raises(ValueError):
        trim.read_cases(path)


def test_missing_cases_fail(tmp_path):
    with pytest.raises(OSError):
        trim.read_cases(tmp_path / "none.txt")


# Parameter generator

def load_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("trim_params", ROOT / "benches" / "trim_params.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_log(drop=None, **changes):
    figures = {"half_step_mv": 0.5, "sink_current_ua": 3.6, "gm_over_id": 5.0}
    figures.update(changes)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines.append("v_mid = -7.7e-05 from= 3.0e-08 to= 4.0e-08")
    lines += [f"code_output_mv {code} {code - 64 + 0.25}" for code in range(128) if code != drop]
    return "\n".join(lines) + "\n"


def difference_log(drop=None, half_step_d_mv=0.7):
    lines = [f"half_step_d_mv = {half_step_d_mv}"]
    lines += [f"difference_output_mv {code} {1.5 * (code - 64) - 0.1}" for code in range(128) if code != drop]
    return "\n".join(lines) + "\n"


def test_generator_reads_the_log_and_the_model_reads_its_csv(tmp_path):
    generator = load_generator()
    figures, outputs = generator.parse_log(run_log(half_step_mv=0.45))
    assert figures["half_step_mv"] == 0.45
    assert outputs[0] == -63.75 and outputs[127] == 63.25
    difference = generator.parse_difference_log(difference_log())
    assert difference[0] == 0.7
    assert difference[1][0] == pytest.approx(-96.1) and difference[1][127] == pytest.approx(94.4)
    path = tmp_path / "trim_slow.csv"
    generator.write_csv(figures, outputs, difference, (0.75, 40), path, "test", "slow", "a test")
    dac = trim.read_dac(path)
    assert not dac.single_table
    assert dac.steps_c_mv == IDEAL_STEPS
    assert dac.shift_c_mv[65] == 1.0
    assert dac.half_step_c_mv == 0.45
    assert dac.shift_d_mv[65] == pytest.approx(1.5)
    assert dac.half_step_d_mv == 0.7
    assert trim.read_comparator_sigma(path) == 0.75


@pytest.mark.parametrize("text", [
    "",
    difference_log().replace("half_step_d_mv = 0.7\n", ""),
    difference_log(half_step_d_mv="nan"),
    difference_log(drop=3),
    difference_log() + "difference_output_mv 3 1.0\n",
    difference_log().replace("difference_output_mv 5 ", "difference_output_mv 5 x"),
])
def test_generator_rejects_a_missing_or_garbled_difference_log(text):
    with pytest.raises(ValueError):
        load_generator().parse_difference_log(text)


@pytest.mark.parametrize("text", [
    "",
    run_log().replace("half_step_mv = 0.5\n", ""),
    run_log(gm_over_id="nan5"),
    run_log(gm_over_id="nan"),
    run_log(half_step_mv="inf"),
    run_log() + "half_step_mv = 0.5\n",
    run_log(drop=77),
    run_log() + "code_output_mv 77 13.25\n",
    run_log() + "code_output_mv 128 64.25\n",
    run_log().replace("code_output_mv 5 -58.75", "code_output_mv 5 x"),
])
def test_generator_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        load_generator().parse_log(text)


# Comparator runs

def write_comparator_run(folder, sigma, samples=40, corner="slow"):
    """A signoff sim folder of the comparator bench with the row's printed sigma."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"comparator_offset,\"{corner}, sigma of {samples} samples\",{sigma},mV,schematic\n")
    return folder


def test_comparator_sigma_as_signoff_printed_it(tmp_path):
    print("the row's sigma of 40 samples at slow, read from the run's values")
    sigma, count = load_generator().read_comparator(write_comparator_run(tmp_path, 0.8197), "slow")
    assert sigma == pytest.approx(0.8197, rel=1e-12)
    assert count == 40


@pytest.mark.parametrize("sigma, samples, corner, problem", [
    (0.82, 39, "slow", "39 samples"),
    (0.82, 40, "fast", "a value at another corner only"),
    (-0.1, 40, "slow", "a negative sigma"),
    ("x", 40, "slow", "a garbled value"),
])
def test_comparator_run_without_a_good_value_fails(tmp_path, sigma, samples, corner, problem):
    print(f"a comparator run with {problem}")
    with pytest.raises(ValueError):
        load_generator().read_comparator(write_comparator_run(tmp_path, sigma, samples, corner), "slow")


def test_comparator_run_without_values_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        load_generator().read_comparator(tmp_path, "slow")


def test_comparator_sigma_from_the_ci_values(tmp_path):
    print("the committed CI run's comparator row at tt")
    generator = load_generator()
    sigma, count = generator.read_comparator(ROOT / "doc" / "runs" / "ci_values.csv", "tt")
    assert sigma == pytest.approx(0.8327, abs=1e-4)
    assert count == 40
    path = tmp_path / "ci_values.csv"
    path.write_text("configuration,row,where,value,unit,netlist\n"
                    "apace_quad,comparator_offset,\"tt, sigma of 20 samples\",0.9,mV,schematic\n")
    with pytest.raises(ValueError):
        generator.read_comparator(path, "tt")
    with pytest.raises(ValueError):
        generator.read_comparator(tmp_path / "absent.csv", "tt")
