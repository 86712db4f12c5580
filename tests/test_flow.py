"""Readers of the controller's flow results."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
import measure  # noqa: E402


def write_metrics(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


def test_route_violations_reads_final_count(tmp_path):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors__iter:0": 55, "detailedroute__route__drc_errors": 3})
    assert flow.route_violations(path) == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"}, {"detailedroute__route__drc_errors": -1}])
def test_route_violations_rejects_missing_count(tmp_path, metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(write_metrics(tmp_path, metrics))


def test_route_violations_rejects_missing_and_garbled_file(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{detailedroute")
    with pytest.raises(flow.FlowError):
        flow.route_violations(garbled)


@pytest.mark.parametrize("setup, hold", [(15.1342, -0.25), (-0.25, 15.1342)])
def test_corner_slack_takes_the_worse_in_either_order(setup, hold):
    text = f"corner = slow\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    assert flow.corner_slack(text) == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = INF?\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.5\n",
])
def test_corner_slack_rejects_garbled_logs(text):
    with pytest.raises(measure.MeasureError):
        flow.corner_slack(text)


NETLIST = """module calibration_logic (cal,
    clk,
    comp,
    done,
    rst_n,
    strobe,
    xcal,
    code_c,
    code_d);
 output cal;
 input clk;
 input comp;
 output done;
 input rst_n;
 output strobe;
 output xcal;
 output [6:0] code_c;
 output [6:0] code_d;

 wire _000_;
 sg13g2_buf_1 output1 (.A(net1), .X(cal));
endmodule
"""


def test_netlist_ports_match_the_rtl():
    print("the routed netlist's port list as OpenROAD writes it")
    ports = flow.netlist_ports(NETLIST)
    assert ports["code_d"] == ("output", 7)
    assert ports["comp"] == ("input", 1)
    assert flow.port_mismatches(ports) == []


@pytest.mark.parametrize("edit, problem", [
    (lambda text: text.replace(" output xcal;\n", ""), "port xcal is missing"),
    (lambda text: text.replace("output [6:0] code_c;", "output [5:0] code_c;"), "port code_c is output [6]"),
    (lambda text: text.replace(" output [6:0] code_d;", " output [6:0] code_d;\n output [6:0] code;"),
     "port code is not in the RTL"),
    (lambda text: text.replace(" input comp;", " output comp;"), "port comp is output [1]"),
])
def test_netlist_port_mismatches_are_named(edit, problem):
    lines = flow.port_mismatches(flow.netlist_ports(edit(NETLIST)))
    assert len(lines) == 1 and lines[0].startswith(problem)


@pytest.mark.parametrize("text", [
    "",
    NETLIST.replace("module calibration_logic", "module other"),
    NETLIST.replace("endmodule", ""),
    NETLIST.replace(" output cal;", " output cal;\n output cal;"),
])
def test_netlist_without_one_good_module_fails(text):
    with pytest.raises(flow.FlowError):
        flow.netlist_ports(text)
