"""Tests of the calibration logic bench script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

MAIN_BENCH = logic.BENCHES[0]
RESET_BENCH = logic.BENCHES[1]
trim = logic.trim

# A short set of trim cases: drawn dies, both range ends, and releases at the edge
SHORT_CASES = trim.bench_cases(seeds=range(12), directed=(150.0, -150.0))


def patched_rtl(tmp_path, old, new):
    source = (ROOT / "rtl" / "calibration_logic.sv").read_text()
    assert old in source
    path = tmp_path / "calibration_logic.sv"
    path.write_text(source.replace(old, new))
    return [path]


# Figure parsing

def test_parse_reads_count():
    assert logic.parse_figure("cases = 3\nfailures = 7\n", "failures") == 7


@pytest.mark.parametrize("text", [
    "",
    "failure = 0\n",
    "failures = \n",
    "failures = 0.5\n",
    "failures = -1\n",
    "failures = x\n",
    "failures = 0 1\n",
    "failures = 0\nfailures = 0\n",
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse_figure(text, "failures")


# Benches on the real RTL

def test_clean_rtl_passes():
    top, testbench, figure = MAIN_BENCH
    assert logic.run_bench(top, testbench, figure)[0] == 0
    top, testbench, figure = RESET_BENCH
    assert logic.run_bench(top, testbench, figure)[0] == 0


# Planted faults

def test_wrong_code_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "assign resolved   = comp ?", "assign resolved   = !comp ?")
    top, testbench, figure = MAIN_BENCH
    assert logic.run_bench(top, testbench, figure, rtl=rtl)[0] > 0


def test_short_search_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "LAST_STEP = 5'd16", "LAST_STEP = 5'd14")
    top, testbench, figure = MAIN_BENCH
    assert logic.run_bench(top, testbench, figure, rtl=rtl)[0] > 0


def test_missing_reset_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "      code   <= MIDSCALE;\n", "")
    top, testbench, figure = RESET_BENCH
    assert logic.run_bench(top, testbench, figure, rtl=rtl)[0] > 0


def test_compile_error_fails(tmp_path):
    rtl = patched_rtl(tmp_path, "endmodule", "")
    top, testbench, figure = MAIN_BENCH
    with pytest.raises(logic.BenchError):
        logic.run_bench(top, testbench, figure, rtl=rtl)


# Self-checking bench on the trim model

def test_trim_bench_passes_on_clean_rtl():
    assert logic.run_trim_bench(SHORT_CASES)[0] == 0


def test_trim_bench_counts_an_inverted_decision(tmp_path):
    rtl = patched_rtl(tmp_path, "assign resolved   = comp ?", "assign resolved   = !comp ?")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_cal_falling_with_done(tmp_path):
    rtl = patched_rtl(tmp_path, "cal <= step < LAST_STEP;", "cal <= step < DONE_STEP;")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_cal_set_once(tmp_path):
    # cal raised at step 1 only, as a count that skipped step 0 would leave it
    rtl = patched_rtl(tmp_path, "cal <= step < LAST_STEP;",
                      "if (step == 5'd1) cal <= 1'b1; if (step == LAST_STEP) cal <= 1'b0;")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_a_wrong_model_code():
    case = SHORT_CASES[0]
    wrong = trim.Case(case.seed, case.phase_ps, case.outputs_uv, case.half_step_uv,
                      case.comparator_uv, (case.sar_code + 1) % 128, case.ideal_code)
    assert logic.run_trim_bench([wrong])[0] > 0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cases ", "kases ", 1),
    lambda text: text.replace("case ", "case x", 1),
    lambda text: text.rsplit(" ", 3)[0] + "\n",
    lambda text: text + "7\n",
    lambda text: "",
])
def test_trim_bench_fails_on_a_garbled_case_file(tmp_path, edit):
    path = tmp_path / "cases.txt"
    trim.write_cases(path, SHORT_CASES[:3])
    path.write_text(edit(path.read_text()))
    with pytest.raises(logic.BenchError):
        logic.run_bench(*logic.TRIM_BENCH, plusargs=[f"+cases={path}"])


def test_trim_bench_fails_on_a_missing_case_file(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_bench(*logic.TRIM_BENCH, plusargs=[f"+cases={tmp_path / 'none.txt'}"])
    with pytest.raises(logic.BenchError):
        logic.run_bench(*logic.TRIM_BENCH)


def test_trim_bench_fails_on_a_generator_error(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise ValueError("no steps")
    monkeypatch.setattr(trim, "bench_cases", broken)
    assert logic.main() == 1


# Reset synchroniser in the netlist

def test_clean_rtl_has_a_synchroniser():
    assert logic.check_reset_structure() == []


def test_unsynchronised_reset_is_found(tmp_path):
    source = (ROOT / "rtl" / "calibration_logic.sv").read_text()
    source = source.replace("negedge search_rst_n", "negedge rst_n")
    source = source.replace("if (!search_rst_n)", "if (!rst_n)")
    path = tmp_path / "calibration_logic.sv"
    path.write_text(source)
    assert logic.check_reset_structure([path])


def test_one_stage_synchroniser_is_found(tmp_path):
    rtl = patched_rtl(tmp_path, "assign search_rst_n = release_stages[1];",
                      "assign search_rst_n = release_stages[0];")
    assert logic.check_reset_structure(rtl)


@pytest.mark.parametrize("netlist", [
    {},
    {"modules": {}},
    {"modules": {"calibration_logic": {"ports": {}, "cells": {}}}},
    {"modules": {"calibration_logic": {"ports": {"rst_n": {"bits": [3]}}, "cells": {}}}},
    {"modules": {"calibration_logic": {"ports": {"rst_n": {"bits": [3]}},
                                       "cells": {"a": {"type": "$dffsr", "connections": {}}}}}},
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(logic.BenchError):
        logic.reset_structure_findings(netlist)


def test_yosys_error_fails(tmp_path):
    rtl = patched_rtl(tmp_path, "endmodule", "")
    with pytest.raises(logic.BenchError):
        logic.check_reset_structure(rtl)
