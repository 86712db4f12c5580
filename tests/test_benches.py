"""Tests of the bench generators and of the decks' control blocks."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_grid_deck_holds_the_generated_staircases():
    print("comparing benches/grid.sp with benches/grid_pwl.py")
    generated = subprocess.run([sys.executable, str(ROOT / "benches" / "grid_pwl.py")],
                               capture_output=True, text=True, check=True).stdout
    assert generated.count("pwl(") == 2
    assert generated in (ROOT / "benches" / "grid.sp").read_text()


def test_grid_staircase_has_25_points_per_input():
    generated = subprocess.run([sys.executable, str(ROOT / "benches" / "grid_pwl.py"), "--dwell", "40e-9"],
                               capture_output=True, text=True, check=True).stdout
    x_source = generated.split("Vyd")[0]
    # two corners per level plus the two of the trim hold
    assert len(re.findall(r"[\d.]+n -?[\d.]+", x_source)) == 2 * 25 + 2
    assert "2480n 0.16" in x_source


def test_grid_post_step_reads_the_generated_timing():
    sys.path.insert(0, str(ROOT / "benches"))
    import grid_pwl
    config = tomllib.loads((ROOT / "signoff" / "apace_quad.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "grid").split()
    defaults = grid_pwl.parser().parse_args([])
    assert float(post[post.index("--start") + 1]) == defaults.start
    assert float(post[post.index("--dwell") + 1]) == defaults.dwell
    assert int(post[post.index("--points") + 1]) == len(grid_pwl.LEVELS) ** 2


# control blocks of the benches around stand-in circuits
def stand_in(tmp_path, deck, drop, lines, must_run=True):
    """Run a bench deck with its cells and the named lines replaced by ideal stand-ins."""
    text = (ROOT / "benches" / deck).read_text().splitlines()
    kept = [text[0], ".param vdd=3.3 vlogic=1.2"]
    dropping = False
    for line in text[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == "+" or word.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = word == ".include" or word.startswith("x") or word in drop
        if dropping:
            continue
        if word == ".control":
            kept += lines
        kept.append(line)
    (tmp_path / "stand_in.sp").write_text("\n".join(kept) + "\n")
    print(f"running the control block of {deck} on a stand-in")
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True)
    failed = done.returncode != 0 or "error" in (done.stdout + done.stderr).lower()
    if must_run:
        assert not failed, done.stdout + done.stderr
    elif not failed:
        return None
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


# carry: extra output step at the MSB carry; range, low shift, mean step, residual
DAC_CASES = [(0.3, 50.4, 51.5, 101.9 / 127, 0.8), (-1.0, 50.2, 50.2, 100.6 / 127, 100.6 / 127 - 0.3)]


@pytest.mark.parametrize("carry, range_mv, low_shift_mv, lsb_mv, residual_mv", DAC_CASES)
def test_dac_bench_reads_range_steps_and_residual(tmp_path, carry, range_mv, low_shift_mv, lsb_mv, residual_mv):
    # 0.8 mV steps, the carry step added at the MSB, cal lowering the output by 0.3 mV
    code = "(63 * v(code_lo) + 64 * v(code6)) / 1.2"
    figures = stand_in(tmp_path, "dac.sp", [], [
        f"Bout outp 0 v = 2 + 0.8m * ({code} - 64) + {carry}m * v(code6) / 1.2 - 0.3m * v(cal) / 1.2",
        "Voutn outn 0 2"])
    assert figures["range_mv"] == pytest.approx(range_mv, abs=0.01)
    assert figures["low_shift_mv"] == pytest.approx(low_shift_mv, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(lsb_mv, abs=1e-3)
    assert figures["carry_step_mv"] == pytest.approx(0.8 + carry, abs=1e-3)
    assert figures["half_step_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(residual_mv, abs=1e-3)


def test_drift_bench_search_and_temperatures(tmp_path):
    # 1 mV per code of either section; the common code acts only with xcal low (X at +FS)
    # Zero at d = 70.3 at X = 0, then at c = 74.3 with d = 70, each half a step lower
    # while its cal line is high; outn rising 1 mV/K.
    common = " + ".join(f"{2 ** bit} * v(c{bit}) / 1.2" for bit in range(7))
    difference = " + ".join(f"{2 ** bit} * v(d{bit}) / 1.2" for bit in range(7))
    figures = stand_in(tmp_path, "drift.sp", ["iref"], [
        f"Bout outp 0 v = 1 + 1m * ({difference} - 70.3 + (1 - v(xcal) / 1.2) * ({common} - 74)"
        " - 0.5 * v(cal) / 1.2)",
        "Iout 0 outn 1m",
        "Rtemp outn 0 1k tc1=1e-3"])
    assert figures["code_d"] == 70
    assert figures["code_c"] == 74
    assert figures["offset_before_mv"] == pytest.approx(16.3, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["drift_cold_mv"] == pytest.approx(66.7, abs=1e-3)
    assert figures["drift_hot_mv"] == pytest.approx(68.3, abs=1e-3)
    assert figures["offset_return_mv"] == pytest.approx(0.3, abs=1e-3)


COMPARATOR_DROP = ["iref", "icollp", "icolln"]
COMPARATOR_REFERENCE = ["Vrefp refp 0 2", "Vrefn refn 0 2"]


def test_comparator_bench_reads_at_the_deciding_strobe(tmp_path):
    # The input crosses 1.23 mV at 1086 ns, strobe 53 rises at 1090.1 ns and comp 9.6 ns later.
    # The strobes at 1070.1 and 1090.1 ns saw 1.1005 and 1.3005 mV.
    figures = stand_in(tmp_path, "comparator.sp", COMPARATOR_DROP, COMPARATOR_REFERENCE + [
        "Vcomp comp 0 pwl(0 0 1099.7n 0 1099.9n 3.3)"])
    assert figures["step_mv"] == pytest.approx(0.1, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(1.2005, abs=2e-3)
    assert figures["cm_below_vcc_v"] == pytest.approx(1.3, abs=1e-6)


def test_comparator_bench_without_a_trip_fails(tmp_path):
    figures = stand_in(tmp_path, "comparator.sp", COMPARATOR_DROP, COMPARATOR_REFERENCE + ["Vcomp comp 0 0"],
                       must_run=False)
    assert figures is not None and "offset_mv" not in figures


def alternating_comp(wrong):
    """A comp waveform that follows the alternating input except at the strobes in wrong."""
    points = ["0 0"]
    for strobe in range(1, 42):
        level = (strobe % 2) ^ (strobe in wrong)
        start = 30 + 20 * strobe + 2
        points += [f"{start}n {3.3 * level}", f"{start + 19.8}n {3.3 * level}"]
    return "Vcomp comp 0 pwl(" + " ".join(points) + ")"


@pytest.mark.parametrize("wrong", [set(), {5, 6, 30}, {1, 40}])
def test_alternating_bench_counts_wrong_decisions(tmp_path, wrong):
    figures = stand_in(tmp_path, "alternating.sp", COMPARATOR_DROP, COMPARATOR_REFERENCE + [alternating_comp(wrong)])
    assert figures["strobes_counted"] == 40
    assert figures["wrong_decisions"] == len(wrong)
