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
    rtl = patched_rtl(tmp_path, "LAST_STEP = 5'd18", "LAST_STEP = 5'd16")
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
