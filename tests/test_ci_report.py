"""CI run report tests"""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ci_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ci_report" / "signoff"
SCRIPT = ROOT / "benches" / "ci_report.py"
COMMIT = "0123abc"

EXPECTED_VALUES = """\
configuration,row,where,value,unit,netlist
apace_core,core_bandwidth,tt,11.3759,GHz,layout
apace_core,core_bandwidth,slow,12.5068,GHz,layout
apace_core,core_bandwidth,fast,10.2893,GHz,layout
apace_quad,offset_mismatch,tt sample 1,0.8,mV,configured
apace_quad,offset_mismatch,tt sample 2,3.02,mV,configured
apace_quad,offset_mismatch,tt sample 3,1.1,mV,configured
apace_quad,offset_zero_x,tt sample 1,3.0,mV,configured
apace_quad,offset_zero_x,tt sample 2,-1.0,mV,configured
apace_quad,offset_zero_x,tt sample 3,-5.0,mV,configured
apace_quad,offset_zero_x,tt temp=95 sample 1,9.0,mV,configured
apace_quad,offset_zero_x,tt temp=95 sample 2,-0.5,mV,configured
apace_quad,offset_zero_x,tt temp=95 sample 3,0.5,mV,configured
apace_quad,offset_negative_x,tt sample 1,-5.0,mV,configured
apace_quad,offset_negative_x,tt sample 2,-1.0,mV,configured
apace_quad,offset_negative_x,tt sample 3,3.0,mV,configured
apace_quad,offset_before_trim,"tt, sigma of 3 samples",11.8,mV,configured
apace_quad,gain_cold,tt temp=-40,0.9871,V/V,configured
"""


def run_script(folder, out):
    command = [sys.executable, str(SCRIPT), str(folder), "--commit", COMMIT, "--date", "2026-12-24",
               "--seconds", "903", "--out", str(out / "ci.md"), "--values", str(out / "ci_values.csv")]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("written")
    ran = run_script(CASES, out)
    assert ran.returncode == 0, ran.stderr
    return ran, out


# Known answers

def test_values_of_both_configurations(written):
    print("ci_values.csv of the hand-made tree, line for line")
    ran, out = written
    assert (out / "ci_values.csv").read_text() == EXPECTED_VALUES
    assert "read apace_core: OPEN, 4 checks, 3 rows" in ran.stdout
    assert "read apace_quad: FAIL, 3 checks, 14 rows" in ran.stdout
    assert "extract" not in ran.stdout


def test_verdict_table(written):
    print("verdicts and check counts; pending items are open")
    _, out = written
    lines = (out / "ci.md").read_text().splitlines()
    assert lines[0] == f"# CI run of {COMMIT}"
    assert "`make test` took 903 s" in lines[2]
    assert "2026-12-24" in lines[2]
    start = lines.index("| configuration | verdict | checks passed | failed | open | not applicable | signoff |")
    assert lines[start + 2:start + 4] == ["| apace_core | OPEN | 2 | 0 | 1 | 1 | 1.6c |",
                                          "| apace_quad | FAIL | 0 | 2 | 0 | 1 | 1.6c |"]


def test_items_and_rows_in_the_report(written):
    print("item texts, notes and rows of each configuration")
    _, out = written
    text = (out / "ci.md").read_text()
    assert r"| lvs | core | open | port coll_p \| coll_n swapped (pending: the quads are redrawn) |" in text
    assert "| lef |  | note | no block is handed over with a LEF |" in text
    assert "| faults | dac_msb_both_to_base_p | error | the fault's build failed |" in text
    assert "| offset_zero_x | tt sample 3 | -5.0 | mV | configured |" in text
    assert "| offset_before_trim | tt, sigma of 3 samples | 11.8 | mV | configured |" in text
    assert text.index("## apace_core") < text.index("## apace_quad")


# Reader for the records

@pytest.mark.parametrize("row", ["offset_zero_x", "offset_negative_x"])
def test_sampled_worst_and_rms_in_both_orders(written, row):
    print(f"{row}: worst of -5, -1 and 3 is -5, rms is sqrt(35/3); the samples at 95 C stay out")
    _, out = written
    records = ci_report.read_ci_values(out / "ci_values.csv")
    values = ci_report.sampled(records, "apace_quad", row, "tt", 3)
    assert sorted(values) == [-5.0, -1.0, 3.0]
    worst, rms = ci_report.worst_and_rms(values)
    assert worst == -5.0
    assert rms == pytest.approx(math.sqrt(35 / 3))


def test_sampled_worst_of_positive_values(written):
    print("offset_mismatch: 0.8, 3.02 and 1.1")
    _, out = written
    records = ci_report.read_ci_values(out / "ci_values.csv")
    worst, rms = ci_report.worst_and_rms(ci_report.sampled(records, "apace_quad", "offset_mismatch", "tt", 3))
    assert worst == 3.02
    assert rms == pytest.approx(math.sqrt((0.8 ** 2 + 3.02 ** 2 + 1.1 ** 2) / 3))


@pytest.mark.parametrize("values", [[0.5, -7.0, 4.0, 6.5], [6.5, 4.0, -7.0, 0.5]])
def test_worst_keeps_the_sign(values):
    print(f"values {values}")
    worst, rms = ci_report.worst_and_rms(values)
    assert worst == -7.0
    assert rms == pytest.approx(math.sqrt((0.25 + 49 + 16 + 42.25) / 4))


def test_sampled_refuses_missing_or_doubled_samples(written):
    print("more samples asked for than written, a row that is absent, a sample given twice")
    _, out = written
    records = ci_report.read_ci_values(out / "ci_values.csv")
    with pytest.raises(ci_report.ReportError):
        ci_report.sampled(records, "apace_quad", "offset_zero_x", "tt", 4)
    with pytest.raises(ci_report.ReportError):
        ci_report.sampled(records, "apace_quad", "trim_drift_cold", "tt", 3)
    with pytest.raises(ci_report.ReportError):
        ci_report.sampled(records + records[6:7], "apace_quad", "offset_zero_x", "tt", 3)
    with pytest.raises(ci_report.ReportError):
        ci_report.worst_and_rms([1.0])


def test_commit_from_the_title(written, tmp_path):
    print("commit from the first line of ci.md; a wrong title and a missing file fail")
    _, out = written
    assert ci_report.read_commit(out / "ci.md") == COMMIT
    (tmp_path / "ci.md").write_text("# Some other run\n")
    with pytest.raises(ci_report.ReportError):
        ci_report.read_commit(tmp_path / "ci.md")
    with pytest.raises(ci_report.ReportError):
        ci_report.read_commit(tmp_path / "absent.md")


def test_garbled_ci_values_fail(tmp_path):
    print("a ci_values.csv with a short line")
    path = tmp_path / "ci_values.csv"
    path.write_text(EXPECTED_VALUES + "apace_quad,gain_cold,tt,1.0,V/V\n")
    with pytest.raises(ci_report.ReportError):
        ci_report.read_ci_values(path)


# Missing and garbled input

def remove_quad_values(folder):
    (folder / "apace_quad" / "spec" / "values.csv").unlink()


def keep_only_the_extract(folder):
    shutil.rmtree(folder / "apace_core")
    shutil.rmtree(folder / "apace_quad")


def garble_json(folder):
    path = folder / "apace_core" / "report.json"
    path.write_text(path.read_text()[:-20])


def drop_key(key):
    def change(folder):
        path = folder / "apace_quad" / "report.json"
        report = json.loads(path.read_text())
        del report[key]
        path.write_text(json.dumps(report))
    return change


def append_line(line):
    def change(folder):
        with (folder / "apace_core" / "spec" / "values.csv").open("a") as handle:
            handle.write(line)
    return change


BREAKS = {
    "no report.json at all": keep_only_the_extract,
    "report.json is not JSON": garble_json,
    "report.json lacks verdict": drop_key("verdict"),
    "report.json lacks checks": drop_key("checks"),
    "spec check without values.csv": remove_quad_values,
    "short values line": append_line("core_bandwidth,tt,11.3,GHz\n"),
    "long values line": append_line("core_bandwidth,tt,11.3,GHz,layout,extra\n"),
    "value not a number": append_line("core_bandwidth,tt,fast,GHz,layout\n"),
    "value not finite": append_line("core_bandwidth,tt,nan,GHz,layout\n"),
}


@pytest.mark.parametrize("name", BREAKS)
def test_broken_tree_fails(tmp_path, name):
    print(f"ci_report.py on a tree with {name}")
    folder = tmp_path / "signoff"
    shutil.copytree(CASES, folder)
    BREAKS[name](folder)
    ran = run_script(folder, tmp_path)
    assert ran.returncode != 0
    assert "ci_report: error:" in ran.stderr
    assert not (tmp_path / "ci.md").exists()
    assert not (tmp_path / "ci_values.csv").exists()


def test_missing_folder_fails(tmp_path):
    print("ci_report.py on a folder that does not exist")
    ran = run_script(tmp_path / "absent", tmp_path)
    assert ran.returncode != 0
    assert "absent is missing" in ran.stderr
    assert not (tmp_path / "ci.md").exists()


@pytest.mark.parametrize("commit, date, words", [("HEAD", "2026-12-24", "not a commit hash"),
                                                 (COMMIT, "20261224", "not a date")])
def test_bad_arguments_fail(tmp_path, commit, date, words):
    print(f"commit {commit}, date {date}")
    command = [sys.executable, str(SCRIPT), str(CASES), "--commit", commit, "--date", date,
               "--seconds", "903", "--out", str(tmp_path / "ci.md"), "--values", str(tmp_path / "ci_values.csv")]
    ran = subprocess.run(command, capture_output=True, text=True)
    assert ran.returncode != 0
    assert words in ran.stderr
