#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow: route violations and slack."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

REPORTS = Path("logs/ihp-sg13g2/calibration_logic/base")
RESULTS = Path("results/ihp-sg13g2/calibration_logic/base")

# Ports of rtl/calibration_logic.sv as (direction, width)
PORTS = {
    "clk": ("input", 1), "rst_n": ("input", 1), "comp": ("input", 1),
    "code_c": ("output", 7), "code_d": ("output", 7),
    "cal": ("output", 1), "xcal": ("output", 1), "strobe": ("output", 1), "done": ("output", 1),
}


class FlowError(Exception):
    pass


def route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count of route violations (found {value!r})")
    return value


def netlist_ports(text, top="calibration_logic"):
    """Direction and width of every port of one module in a gate-level netlist."""
    found = re.search(rf"^\s*module\s+{re.escape(top)}\b(.*?)^\s*endmodule", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError(f"the netlist has no module {top}")
    ports = {}
    pattern = r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;"
    for direction, high, low, name in re.findall(pattern, found[1], re.MULTILINE):
        if name in ports:
            raise FlowError(f"port {name} is declared twice")
        ports[name] = (direction, abs(int(high) - int(low)) + 1 if high else 1)
    return ports


def port_mismatches(ports, expected=PORTS):
    """One line for each port that is missing, extra, or of another direction or width."""
    lines = [f"port {name} is missing" for name in expected if name not in ports]
    lines += [f"port {name} is not in the RTL" for name in ports if name not in expected]
    lines += [f"port {name} is {ports[name][0]} [{ports[name][1]}], expected {value[0]} [{value[1]}]"
              for name, value in expected.items() if name in ports and ports[name] != value]
    return lines


def corner_slack(text):
    """Worst of setup and hold slack, in ns, from one corner's timing log."""
    return min(measure.printed_number(text, name) for name in ("setup_slack_ns", "hold_slack_ns"))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")) / "flow"
    print(f"running the flow in {work}", flush=True)
    ran = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)])
    if ran.returncode != 0:
        print(f"error: the flow stopped with code {ran.returncode}", file=sys.stderr)
        return 1

    try:
        # Check the routed netlist's ports against the RTL
        mismatches = port_mismatches(netlist_ports((work / RESULTS / "6_final.v").read_text()))
        if mismatches:
            raise FlowError("; ".join(mismatches))
        print(f"routed netlist has the {len(PORTS)} ports of the RTL", flush=True)

        violations = route_violations(work / REPORTS / "5_2_route.json")
        slack = {corner: corner_slack((work / f"slack_{corner}.log").read_text()) for corner in ("slow", "fast")}
    except (FlowError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
