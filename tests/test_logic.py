"""Tests of the calibration logic bench script."""

import dataclasses
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

MAIN_BENCH = logic.BENCHES[0]
RESET_BENCH = logic.BENCHES[1]
trim = logic.trim

# A short set of trim cases: drawn dies, every range end, and releases at the edge
SHORT_CASES = trim.bench_cases(seeds=range(12), directed=((150.0, -150.0), (-150.0, 150.0), (0.0, 150.0)))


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
    rtl = patched_rtl(tmp_path, "BIT_CYCLES = 6'd14", "BIT_CYCLES = 6'd12")
    top, testbench, figure = MAIN_BENCH
    assert logic.run_bench(top, testbench, figure, rtl=rtl)[0] > 0


def test_common_search_on_the_difference_code_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "assign searched   = in_common ? code_c : code_d;", "assign searched   = code_d;")
    top, testbench, figure = MAIN_BENCH
    assert logic.run_bench(top, testbench, figure, rtl=rtl)[0] > 0


@pytest.mark.parametrize("line", ["      code_d <= MIDSCALE;\n", "      code_c <= MIDSCALE;\n",
                                  "      xcal   <= 1'b0;\n"])
def test_missing_reset_is_counted(tmp_path, line):
    rtl = patched_rtl(tmp_path, line, "")
    top, testbench, figure = RESET_BENCH
    assert logic.run_bench(top, testbench, figure, rtl=rtl)[0] > 0


def test_compile_error_fails(tmp_path):
    rtl = patched_rtl(tmp_path, "endmodule", "")
    top, testbench, figure = MAIN_BENCH
    with pytest.raises(logic.BenchError):
        logic.run_bench(top, testbench, figure, rtl=rtl)


# Settling after xcal

def test_benches_follow_a_tuned_settling_count(tmp_path):
    print("two settling cycles after xcal falls")
    rtl = patched_rtl(tmp_path, "X_SETTLE_CYCLES = 6'd3", "X_SETTLE_CYCLES = 6'd2")
    assert logic.run_bench(*MAIN_BENCH, rtl=rtl)[0] == 0
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] == 0


def test_trim_bench_counts_a_short_settling_after_xcal(tmp_path):
    rtl = patched_rtl(tmp_path, "X_SETTLE_CYCLES = 6'd3", "X_SETTLE_CYCLES = 6'd1")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_a_trim_beyond_a_microsecond(tmp_path):
    rtl = patched_rtl(tmp_path, "X_SETTLE_CYCLES = 6'd3", "X_SETTLE_CYCLES = 6'd20")
    value, log = logic.run_trim_bench(SHORT_CASES, rtl=rtl)
    assert value > 0
    assert "after the release" in log


# Cosimulation wrapper

COSIM_BENCH = """`timescale 1ns / 1ps
module cosim_order_tb;
  logic clk = 1'b0, rst_n, comp = 1'b0;
  logic [17:0] dout;
  int failures = 0;
  calibration_logic_cosim wrapper (.din({comp, rst_n, clk}), .dout(dout));
  always #10 clk = ~clk;
  task automatic expect_outputs(input logic [17:0] value, input string when);
    if (dout !== value) begin
      failures++;
      $display("FAIL %s: dout %b, expected %b", when, dout, value);
    end
  endtask
  initial begin
    rst_n = 1'b0;
    #5 expect_outputs({4'b0000, 7'd64, 7'd64}, "reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 expect_outputs({4'b0011, 7'd64, 7'd64}, "cal and xcal raised");
    repeat (2) @(posedge clk);
    #1 expect_outputs({4'b0111, 7'd64, 7'd64}, "first strobe");
    repeat (14) @(posedge clk);
    #1 expect_outputs({4'b0001, 7'd127, 7'd64}, "difference code resolved, xcal low");
    repeat (60) @(posedge clk);
    #1 expect_outputs({4'b1000, 7'd127, 7'd127}, "done with comp low");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
"""


def test_cosim_vector_order(tmp_path):
    print("{done, strobe, xcal, cal, code_d, code_c} out of the wrapper, MSB first")
    testbench = tmp_path / "cosim_order_tb.sv"
    testbench.write_text(COSIM_BENCH)
    rtl = logic.RTL + [ROOT / "rtl" / "calibration_logic_cosim.sv"]
    assert logic.run_bench("cosim_order_tb", testbench, "failures", rtl=rtl)[0] == 0


# Self-checking bench on the trim model

def test_trim_bench_passes_on_clean_rtl():
    assert logic.run_trim_bench(SHORT_CASES)[0] == 0


def test_trim_bench_counts_an_inverted_decision(tmp_path):
    rtl = patched_rtl(tmp_path, "assign resolved   = comp ?", "assign resolved   = !comp ?")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_cal_falling_with_done(tmp_path):
    rtl = patched_rtl(tmp_path, "cal  <= step < COMMON_LAST;", "cal  <= step < DONE_STEP;")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_xcal_falling_before_the_last_bit(tmp_path):
    rtl = patched_rtl(tmp_path, "xcal <= step < DIFFERENCE_LAST;", "xcal <= step < DIFFERENCE_LAST - 6'd2;")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


def test_trim_bench_counts_xcal_held_through_the_common_search(tmp_path):
    rtl = patched_rtl(tmp_path, "xcal <= step < DIFFERENCE_LAST;", "xcal <= step < COMMON_LAST;")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


@pytest.mark.parametrize("control, last", [("cal ", "COMMON_LAST"), ("xcal", "DIFFERENCE_LAST")])
def test_trim_bench_counts_a_control_set_once(tmp_path, control, last):
    # Raised at step 1 only, as a count that skipped step 0 would leave it
    old = f"{control} <= step < {last};"
    rtl = patched_rtl(tmp_path, old, f"if (step == 6'd1) {control} <= 1'b1; if (step == {last}) {control} <= 1'b0;")
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


@pytest.mark.parametrize("field", ["common", "difference"])
def test_trim_bench_counts_a_wrong_model_code(field):
    case = SHORT_CASES[0]
    wrong = dataclasses.replace(case, **{field: (getattr(case, field) + 1) % 128})
    assert logic.run_trim_bench([wrong])[0] > 0


def test_trim_bench_counts_a_wrong_table():
    # One difference shift far off moves the comparator's input at that code only
    case = SHORT_CASES[0]
    shifts = list(case.shift_d_uv)
    shifts[case.difference] += 50000
    assert logic.run_trim_bench([dataclasses.replace(case, shift_d_uv=tuple(shifts))])[0] > 0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cases ", "kases ", 1),
    lambda text: text.replace("case ", "case x", 1),
    lambda text: text.rsplit(" ", 3)[0] + "\n",
    lambda text: text.replace("\ncase 1 ", "\ncase ", 1),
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


# Planted fault patch

def test_fault_patch_applies_and_is_caught(tmp_path):
    patch = ROOT / "tests" / "faults" / "logic_inverted_decision.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "calibration_logic.sv").write_text((ROOT / "rtl" / "calibration_logic.sv").read_text())
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    rtl = [tmp_path / "rtl" / "calibration_logic.sv"]
    assert logic.run_bench(*MAIN_BENCH, rtl=rtl)[0] > 0
    assert logic.run_trim_bench(SHORT_CASES, rtl=rtl)[0] > 0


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
