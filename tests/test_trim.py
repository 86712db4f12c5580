"""Tests of the trim model and the logic bench's case files."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402

# Ideal binary DAC of 1 mV steps with a 0.5 mV half step
IDEAL_STEPS = tuple(float(1 << bit) for bit in range(7))
IDEAL = trim.Dac(tuple(trim.binary_shift(IDEAL_STEPS)), 0.5, 5.0)


def ideal_die(offset_mv, comparator_mv=0.0):
    return trim.Die(0, offset_mv, IDEAL.shift_mv, IDEAL.half_step_mv, comparator_mv)


def searched_code(die):
    outputs = trim.output_table(die)
    return trim.run_sar(trim.decision_levels(outputs, die.half_step_mv, die.comparator_mv))


# Output table

def test_search_output_at_midscale_is_the_offset():
    die = ideal_die(-7.25)
    outputs = trim.output_table(die)
    assert outputs[64] - die.half_step_mv == pytest.approx(-7.25)
    assert outputs[65] - outputs[64] == pytest.approx(1.0)
    assert outputs[64] - outputs[63] == pytest.approx(1.0)


def test_code_raises_the_output():
    outputs = trim.output_table(ideal_die(0.0))
    assert outputs[127] - outputs[0] == pytest.approx(127.0)


# Known codes

def test_known_offset_gives_known_code():
    # During the search the output is -10.3 + (code - 64) mV, last not above zero at 74
    die = ideal_die(-10.3)
    assert searched_code(die) == 74
    assert trim.ideal_code(trim.output_table(die), die.half_step_mv) == 74
    outputs = trim.output_table(die)
    assert outputs[74] == pytest.approx(0.2)


def test_trim_die_leaves_the_residual():
    code, residual = trim.trim_die(ideal_die(-10.3))
    assert code == 74
    assert residual == pytest.approx(0.2)


def test_positive_offset_lowers_the_code():
    assert searched_code(ideal_die(10.3)) == 53


@pytest.mark.parametrize("comparator, expected", [(2.0, 72), (-2.0, 76), (0.0, 74)])
def test_comparator_offset_moves_the_code(comparator, expected):
    # A comparator that reads high clears bits sooner and ends lower
    assert searched_code(ideal_die(-10.3, comparator)) == expected


@pytest.mark.parametrize("offset, expected", [(100.0, 0), (64.1, 0), (-100.0, 127), (-63.1, 127)])
def test_offset_beyond_range_ends_at_an_end(offset, expected):
    die = ideal_die(offset)
    assert searched_code(die) == expected
    assert trim.ideal_code(trim.output_table(die), die.half_step_mv) == expected


def test_search_brackets_zero_on_a_non_monotonic_dac():
    # An MSB 3 mV short gives a falling step at the carry
    steps = IDEAL_STEPS[:6] + (61.0,)
    die = trim.Die(0, 0.7, tuple(trim.binary_shift(steps)), 0.5, 0.0)
    levels = trim.decision_levels(trim.output_table(die), 0.5, 0.0)
    assert np.any(np.diff(levels) < 0)
    code = trim.run_sar(levels)
    assert trim.brackets_zero(levels, code)


def test_sar_rejects_a_short_table():
    with pytest.raises(ValueError):
        trim.run_sar(np.zeros(127))


# Draws

def test_ideal_dac_steps_are_binary():
    assert IDEAL.steps_mv == IDEAL_STEPS
    assert IDEAL.shift_mv[64] == 0.0


def test_draws_repeat_by_seed():
    dac = trim.read_dac()
    assert trim.draw_die(17, dac, 0.9) == trim.draw_die(17, dac, 0.9)
    assert trim.draw_die(17, dac, 0.9) != trim.draw_die(18, dac, 0.9)


def test_draw_spreads():
    dac = trim.read_dac()
    sigma = trim.read_comparator_sigma()
    dies = [trim.draw_die(seed, dac, sigma) for seed in range(3000)]
    offsets = np.array([die.offset_mv for die in dies])
    comparators = np.array([die.comparator_mv for die in dies])
    assert np.std(offsets) == pytest.approx(trim.OFFSET_SIGMA_MV, rel=0.08)
    assert np.std(comparators) == pytest.approx(sigma, rel=0.08)

    # Twice the sigma scales the same draws
    wider = [trim.draw_die(seed, dac, 2 * sigma).comparator_mv for seed in range(5)]
    assert wider == pytest.approx([2 * value for value in comparators[:5]], rel=1e-12)

    # LSB sink: gm/Id times 7 mV over the root of 11.2 um2
    steps = np.array([trim.Dac(die.shift_mv, die.half_step_mv, 1.0).steps_mv for die in dies])
    assert np.all(np.array([die.shift_mv[64] for die in dies]) == 0.0)
    lsb = steps[:, 0] / dac.steps_mv[0] - 1
    expected = dac.gm_over_id * 7e-3 / np.sqrt(11.2)
    assert np.std(lsb) == pytest.approx(expected, rel=0.08)

    # MSB sink, 64 fingers, eight times tighter
    msb = steps[:, 6] / dac.steps_mv[6] - 1
    assert np.std(msb) == pytest.approx(expected / 8, rel=0.08)


# Measured steps

@pytest.mark.parametrize("corner", trim.CORNERS)
def test_measured_steps_are_binary(corner):
    print(f"the committed DAC table at {corner}")
    dac = trim.read_dac(trim.params_path(corner))
    ratios = np.array(dac.steps_mv[1:]) / np.array(dac.steps_mv[:-1])
    assert np.all(np.abs(ratios - 2) < 0.1)
    assert 0.3 < dac.half_step_mv / dac.steps_mv[0] < 0.7
    assert np.all(np.diff(dac.shift_mv) > 0)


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


GOOD_CSV = "# generated by test\nname,value\ncomparator_sigma_mv,1.25\ncomparator_samples,40\nhalf_step_mv,0.5\ngm_over_id,5\n" + "".join(
    f"output_code_{code}_mv,{code - 60}\n" for code in range(128))


def test_steps_read_back(tmp_path):
    dac = trim.read_dac(write_csv(tmp_path, GOOD_CSV))
    assert dac.shift_mv[0] == -64.0 and dac.shift_mv[127] == 63.0
    assert dac.steps_mv == IDEAL_STEPS
    assert dac.half_step_mv == 0.5


@pytest.mark.parametrize("text", [
    "",
    GOOD_CSV.replace("# generated by test\n", ""),
    GOOD_CSV.replace("name,value", "name;value"),
    GOOD_CSV.replace("output_code_8_mv,-52\n", ""),
    GOOD_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,eight"),
    GOOD_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,nan"),
    GOOD_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,-70"),
    GOOD_CSV.replace("output_code_8_mv,-52", "output_code_8_mv,-52,9"),
    GOOD_CSV.replace("half_step_mv,0.5", "half_step_mv,0"),
])
def test_garbled_steps_fail(tmp_path, text):
    with pytest.raises(ValueError):
        trim.read_dac(write_csv(tmp_path, text))


def test_missing_steps_fail(tmp_path):
    with pytest.raises(OSError):
        trim.read_dac(tmp_path / "none.csv")


def test_comparator_sigma_reads_back(tmp_path):
    assert trim.read_comparator_sigma(write_csv(tmp_path, GOOD_CSV)) == 1.25


@pytest.mark.parametrize("text", [
    GOOD_CSV.replace("comparator_sigma_mv,1.25\n", ""),
    GOOD_CSV.replace("comparator_samples,40\n", ""),
    GOOD_CSV.replace("comparator_sigma_mv,1.25", "comparator_sigma_mv,nan"),
    GOOD_CSV.replace("comparator_sigma_mv,1.25", "comparator_sigma_mv,0"),
    GOOD_CSV.replace("comparator_sigma_mv,1.25", "comparator_sigma_mv,-1.25"),
    GOOD_CSV.replace("comparator_samples,40", "comparator_samples,1"),
    GOOD_CSV.replace("comparator_samples,40", "comparator_samples,39.5"),
    GOOD_CSV.replace("comparator_samples,40", "comparator_samples,inf"),
    GOOD_CSV + "comparator_sigma_mv,1.5\n",
])
def test_garbled_comparator_sigma_fails(tmp_path, text):
    with pytest.raises(ValueError):
        trim.read_comparator_sigma(write_csv(tmp_path, text))


# Case files

def test_cases_round_trip(tmp_path):
    cases = trim.bench_cases(seeds=range(5), directed=(80.0,))
    path = tmp_path / "cases.txt"
    trim.write_cases(path, cases)
    assert trim.read_cases(path) == cases
    assert cases[-1].sar_code == 0


def test_case_codes_come_from_the_rounded_table():
    for case in trim.bench_cases(seeds=range(50), directed=()):
        levels = np.array(case.outputs_uv) - case.half_step_uv + case.comparator_uv
        assert case.sar_code == trim.run_sar(levels)
        assert trim.brackets_zero(levels, case.sar_code)


def test_bench_cases_are_fixed_and_enough():
    cases = trim.bench_cases()
    assert len(cases) >= 500
    assert cases == trim.bench_cases()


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
    lambda text: "",
])
def test_garbled_cases_fail(tmp_path, edit):
    path = tmp_path / "cases.txt"
    trim.write_cases(path, trim.bench_cases(seeds=range(3), directed=()))
    path.write_text(edit(path.read_text()))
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


def test_generator_reads_the_log_and_the_model_reads_its_csv(tmp_path):
    generator = load_generator()
    figures, outputs = generator.parse_log(run_log(half_step_mv=0.45))
    assert figures["half_step_mv"] == 0.45
    assert outputs[0] == -63.75 and outputs[127] == 63.25
    path = tmp_path / "trim_slow.csv"
    generator.write_csv(figures, outputs, (0.75, 40), path, "test", "slow", "a test")
    dac = trim.read_dac(path)
    assert dac.steps_mv == IDEAL_STEPS
    assert dac.shift_mv[65] == 1.0
    assert dac.half_step_mv == 0.45
    assert trim.read_comparator_sigma(path) == 0.75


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
    assert sigma == pytest.approx(0.8996, abs=1e-4)
    assert count == 40
    path = tmp_path / "ci_values.csv"
    path.write_text("configuration,row,where,value,unit,netlist\n"
                    "apace_quad,comparator_offset,\"tt, sigma of 20 samples\",0.9,mV,schematic\n")
    with pytest.raises(ValueError):
        generator.read_comparator(path, "tt")
    with pytest.raises(ValueError):
        generator.read_comparator(tmp_path / "absent.csv", "tt")
