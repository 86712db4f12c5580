#!/usr/bin/env python3
"""Calibration logic benches in Icarus."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "calibration_logic.sv"]
BENCHES = [
    ("calibration_logic_tb", ROOT / "tests" / "rtl" / "calibration_logic_tb.sv", "failures"),
    ("calibration_logic_reset_tb", ROOT / "tests" / "rtl" / "calibration_logic_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """Return the one integer printed as 'name = N' in text."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


def run_bench(top, testbench, figure, rtl=RTL):
    """Compile and run one testbench, and return its figure."""
    with tempfile.TemporaryDirectory() as scratch:
        image = Path(scratch) / f"{top}.vvp"
        compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        compile_command += [str(path) for path in rtl] + [str(testbench)]
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"{top} did not compile:\n{compiled.stderr}")

        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if ran.returncode != 0:
            raise BenchError(f"{top} stopped with code {ran.returncode}:\n{ran.stderr}")
        return parse_figure(ran.stdout, figure), ran.stdout


def main():
    figures = {}
    for top, testbench, figure in BENCHES:
        print(f"running {top}", flush=True)
        try:
            value, log = run_bench(top, testbench, figure)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"  {line}")
        figures[figure] = value

    # Print the figures last, once each
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
