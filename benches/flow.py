#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow: route violations and slack."""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

REPORTS = Path("logs/ihp-sg13g2/calibration_logic/base")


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
