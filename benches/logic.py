#!/usr/bin/env python3
"""Calibration logic benches in Icarus."""

import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402

RTL = [ROOT / "rtl" / "calibration_logic.sv"]
TESTBENCHES = ROOT / "tests" / "rtl"
BENCHES = [
    ("calibration_logic_tb", TESTBENCHES / "calibration_logic_tb.sv", "failures"),
    ("calibration_logic_reset_tb", TESTBENCHES / "calibration_logic_reset_tb.sv", "unknown_outputs"),
]
TRIM_BENCH = ("calibration_logic_trim_tb", TESTBENCHES / "calibration_logic_trim_tb.sv", "failures")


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


def run_bench(top, testbench, figure, rtl=RTL, plusargs=()):
    """Compile and run one testbench, and return its figure and log."""
    with tempfile.TemporaryDirectory() as scratch:
        image = Path(scratch) / f"{top}.vvp"
        compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        compile_command += [str(path) for path in rtl] + [str(testbench)]
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"{top} did not compile:\n{compiled.stderr}")

        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
        if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
            raise BenchError(f"{top} stopped with code {ran.returncode}:\n{ran.stdout}{ran.stderr}")
        return parse_figure(ran.stdout, figure), ran.stdout


def run_trim_bench(cases, rtl=RTL):
    """Write the model's cases and run the self-checking bench on them."""
    top, testbench, figure = TRIM_BENCH
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "trim_cases.txt"
        trim.write_cases(path, cases)
        value, log = run_bench(top, testbench, figure, rtl=rtl, plusargs=[f"+cases={path}"])
    ran = parse_figure(log, "cases")
    if ran != len(cases):
        raise BenchError(f"{top} ran {ran} of {len(cases)} cases")
    return value, log


ASYNC_CONTROLS = {"$adff": "ARST", "$adffe": "ARST", "$aldff": "ALOAD", "$aldffe": "ALOAD"}
PLAIN_FLOPS = {"$dff", "$dffe"}


def reset_structure_findings(netlist, top="calibration_logic", reset="rst_n"):
    """Check a Yosys JSON netlist for a two-stage reset synchroniser.

    rst_n may reach the asynchronous control of exactly two flop bits, the
    first loading a constant 1 and the second the first, and every other flop
    bit must take its asynchronous control from the second stage. Returns one
    line for each breach.
    """
    try:
        module = netlist["modules"][top]
        reset_bit = module["ports"][reset]["bits"][0]
        cells = module["cells"].values()
    except (KeyError, IndexError, TypeError, AttributeError):
        raise BenchError(f"netlist has no module {top} with port {reset}") from None

    # Split every flop into bits of (control, D, Q)
    flops = []
    for cell in cells:
        kind = cell.get("type", "")
        if kind in PLAIN_FLOPS:
            connections = cell["connections"]
            flops += [(None, d, q) for d, q in zip(connections["D"], connections["Q"])]
        elif kind in ASYNC_CONTROLS:
            connections = cell["connections"]
            control = connections[ASYNC_CONTROLS[kind]][0]
            flops += [(control, d, q) for d, q in zip(connections["D"], connections["Q"])]
        elif "dff" in kind or "latch" in kind or kind == "$sr":
            raise BenchError(f"unsupported storage cell {kind}")
    if not flops:
        raise BenchError("netlist holds no flops")

    findings = []
    stages = [flop for flop in flops if flop[0] == reset_bit]
    first = [flop for flop in stages if flop[1] == "1"]
    if len(stages) != 2 or len(first) != 1:
        findings.append(f"{reset} drives {len(stages)} flop bits, not a two-stage synchroniser")
        return findings
    second = [flop for flop in stages if flop[1] == first[0][2]]
    if len(second) != 1:
        findings.append("the second synchroniser stage does not load the first")
        return findings
    released = second[0][2]
    for control, _, q in flops:
        if control not in (reset_bit, released):
            findings.append(f"flop bit {q} is not reset by the synchroniser")
    return findings


def check_reset_structure(rtl=RTL):
    """Read the RTL with Yosys and return the synchroniser findings."""
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "calibration_logic.json"
        script = "read_slang " + " ".join(str(source) for source in rtl)
        script += f"; hierarchy -top calibration_logic; proc; opt_clean; write_json {path}"
        ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if ran.returncode != 0 or not path.exists():
            raise BenchError(f"yosys could not read the RTL:\n{ran.stdout}{ran.stderr}")
        try:
            netlist = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"yosys wrote no readable netlist: {error}") from None
    return reset_structure_findings(netlist)


def show_failures(log):
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}")


def main():
    figures = {"failures": 0}
    try:
        for top, testbench, figure in BENCHES:
            print(f"running {top}", flush=True)
            value, log = run_bench(top, testbench, figure)
            show_failures(log)
            figures[figure] = figures.get(figure, 0) + value

        # Check that rst_n reaches only the synchroniser
        # Icarus has no recovery or removal timing, so a release near an edge
        # cannot show the hazard of an unsynchronised reset. The netlist can.
        print("checking the reset synchroniser with yosys", flush=True)
        findings = check_reset_structure()
        for finding in findings:
            print(f"  FAIL reset structure: {finding}")
        figures["failures"] += len(findings)

        # Draw the cases from the trim model
        dac = trim.read_dac()
        if dac.single_table:
            print("the tt trim file holds only the +FS table, read for both the common and the difference code")
        print("drawing trim cases", flush=True)
        cases = trim.bench_cases(dac)
        print(f"running {TRIM_BENCH[0]} on {len(cases)} cases", flush=True)
        value, log = run_trim_bench(cases)
        show_failures(log)
        for line in log.splitlines():
            if line.startswith("longest trim"):
                print(f"  {line}")
        figures["failures"] += value
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the figures last, once each
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
