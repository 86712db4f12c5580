"""Tests of the measurements written into the cal and ac_y decks."""
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+0-9.eE]+"


def control_lines(deck, first, last=None):
    """The .control lines of a bench deck from the line starting with first up to last."""
    text = (ROOT / "benches" / deck).read_text()
    lines = text[text.index(".control"):text.index(".endc")].splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    stop = len(lines)
    if last is not None:
        stop = next(index for index, line in enumerate(lines) if line.startswith(last))
    return lines[start:stop]


def run_deck(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    ran = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", ran.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


# Cal bench: offsets, exit step and settling

def pwl(points):
    return "pwl(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def cal_deck(step_mv, done_rises=True):
    """Known waveforms on the cal bench's timeline.

    The output sits 3 mV high before the trim and 0.5 mV high after it,
    reads 2 mV at X = 0 and -4 mV at -FS. cal falls at 1425.1 ns, done rises
    at 1445.1 ns, and the exit step peaks at step_mv at 1426.5 ns and falls
    back linearly to the trimmed level at 1431 ns.
    """
    after = 0.5e-3
    out = [(0, 3e-3), (699, 3e-3), (700, after), (1426, after), (1426.5, after + step_mv * 1e-3),
           (1431, after), (1471, after), (1472, 2e-3), (1496, 2e-3), (1497, -4e-3), (1521, -4e-3),
           (1671, -4e-3)]
    done = [(0, 0), (1445, 0), (1445.2, 1.2)] if done_rises else [(0, 0), (1671, 0)]
    cal = [(0, 0), (705, 0), (705.2, 1.2), (1425, 1.2), (1425.2, 0)]
    lines = ["cal measurement test",
             f"Voutp outp 0 {pwl(out)}",
             "Voutn outn 0 0",
             "Vlogic vlogic 0 1.2",
             f"Vdone done 0 {pwl(done)}",
             "Xdut vlogic logic",
             ".subckt logic vlogic",
             f"Vcal cal 0 {pwl(cal)}",
             "Rcal cal 0 1k",
             ".ends logic",
             ".control",
             "tran 1n 1671n 0 50p"]
    lines += control_lines("cal.sp", "let vout")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("step_mv", [12.0, -12.0])
def test_cal_exit_step_and_settling(tmp_path, step_mv):
    print(f"running the cal measurements on a {step_mv} mV exit step")
    figures = run_deck(tmp_path, cal_deck(step_mv))
    assert figures["trim_ns"] == pytest.approx(745.0, abs=0.05)
    assert figures["offset_before_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["offset_x0_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["offset_xneg_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["exit_lead_ns"] == pytest.approx(20.0, abs=0.05)
    assert figures["glitch_mv"] == pytest.approx(12.0, abs=0.05)
    # 1 mV is left at 1431 - 4.5/12 ns, 5.525 ns after cal crosses half its swing
    assert figures["settle_ns"] == pytest.approx(5.525, abs=0.06)


def test_cal_step_inside_the_band_settles_at_once(tmp_path):
    figures = run_deck(tmp_path, cal_deck(0.8))
    assert figures["glitch_mv"] == pytest.approx(0.8, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(0.0, abs=1e-6)


def test_cal_without_done_prints_no_trim_time(tmp_path):
    figures = run_deck(tmp_path, cal_deck(12.0, done_rises=False))
    assert "trim_ns" not in figures
    assert "exit_lead_ns" not in figures


# ac_y bench: cal gate resistance

def gate_deck(ohm_p, ohm_n, base_current="2u"):
    lines = ["cal gate measurement test",
             "Vsp ysp 0 2",
             "Vsn ysn 0 2",
             "Rsp ysp ypm 50",
             "Rsn ysn ynm 50",
             "Vbasep ypm yp 0",
             "Vbasen ynm yn 0",
             "Xdut yp yn gates",
             ".subckt gates yp yn",
             f"Rgp yp ycp {ohm_p}",
             f"Rgn yn ycn {ohm_n}",
             f"Ibp ycp 0 {base_current}",
             f"Ibn ycn 0 {base_current}",
             ".ends gates",
             ".control"]
    lines += control_lines("ac_y.sp", "op", "ac ")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("ohm_p, ohm_n", [(150, 300), (300, 150)])
def test_gate_resistance_takes_the_larger_gate(tmp_path, ohm_p, ohm_n):
    print(f"reading gates of {ohm_p} and {ohm_n} ohm")
    figures = run_deck(tmp_path, gate_deck(ohm_p, ohm_n))
    assert figures["cal_switch_ohm"] == pytest.approx(300.0, rel=1e-6)
    assert figures["base_current_ua"] == pytest.approx(2.0, rel=1e-6)


def test_gate_resistance_without_base_current_is_not_a_number(tmp_path):
    figures = run_deck(tmp_path, gate_deck(150, 150, base_current="0"))
    assert "cal_switch_ohm" not in figures


# Post-step windows against the deck timelines

def deck_text(deck):
    """A deck with its continuation lines joined."""
    return re.sub(r"\n\+", " ", (ROOT / "benches" / deck).read_text())


def post_argument(bench, name):
    config = tomllib.loads((ROOT / "signoff" / "apace_quad.toml").read_text())
    post = next(item["post"] for item in config["bench"] if item["name"] == bench).split()
    return float(post[post.index(name) + 1])


SLACK = 1e-12


def seconds(text):
    return float(text.rstrip("n")) * 1e-9


def tone_start_and_stop(text):
    tone = re.search(r"^Vyd .*sin\(0 \{fs\} \{ftone\} (\S+)\)", text, re.MULTILINE)
    stop = re.search(r"^tran \S+ (\S+)", text, re.MULTILINE)
    assert tone and stop, "tone source or tran line not found"
    return seconds(tone.group(1)), seconds(stop.group(1))


def test_thd_window_lies_under_the_settled_tone():
    tone, stop = tone_start_and_stop(deck_text("thd.sp"))
    start = post_argument("thd", "--start")
    print(f"tone from {tone:g} s, read from {start:g} s, run to {stop:g} s")
    assert start - tone >= 20e-9 - SLACK
    assert start + 4 / 100e6 <= stop + SLACK


def test_cal_windows_lie_under_the_tone_at_each_x():
    text = deck_text("cal.sp")
    tone, stop = tone_start_and_stop(text)
    points = re.search(r"^Vxd xd 0 pwl\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    corners = [(seconds(time), level) for time, level in zip(points[0::2], points[1::2])]
    full = post_argument("cal", "--full-start")
    through = post_argument("cal", "--through-start")
    last_plus = max(time for time, level in corners if level == "{fs}")
    zero_from = min(time for time, level in corners if level == "0" and time > last_plus)
    print(f"+FS until {last_plus:g} s, X = 0 from {zero_from:g} s")
    assert full - tone >= 20e-9 - SLACK and full + 4 / 100e6 <= last_plus + SLACK
    assert through - zero_from >= 20e-9 - SLACK and through + 6 / 100e6 <= stop + SLACK
