"""Tests of the write-up of runs outside CI."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import extra_report  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_values_keep_each_place_and_pick_the_extremes_in_either_order(tmp_path):
    print("reading two rows, each with its values in rising and falling order")
    path = write(tmp_path, "values.csv", HEADER + "bandwidth,res_bcs,3.5,GHz,schematic\n"
                 "bandwidth,slow_cold_low,2.25,GHz,schematic\n"
                 "trim_range,res_bcs,38.2,mV,schematic\ntrim_range,res_wcs,52.9,mV,schematic\n")
    values = extra_report.read_values(path)
    assert values["bandwidth"] == [("res_bcs", 3.5, "GHz", "schematic"), ("slow_cold_low", 2.25, "GHz", "schematic")]
    lines = extra_report.per_place(values)
    assert "| bandwidth | 2.25 | 3.5 | GHz |" in lines[2]
    assert "| trim_range | 38.2 | 52.9 | mV |" in lines[3]


def test_missing_or_garbled_values_fail(tmp_path):
    print("feeding a missing file, wrong columns, a bad number and an empty table")
    with pytest.raises(extra_report.ReportError):
        extra_report.read_values(tmp_path / "absent.csv")
    with pytest.raises(extra_report.ReportError):
        extra_report.read_values(write(tmp_path, "a.csv", "row,value\nbandwidth,3\n"))
    with pytest.raises(extra_report.ReportError):
        extra_report.read_values(write(tmp_path, "b.csv", HEADER + "bandwidth,tt,fast,GHz,schematic\n"))
    with pytest.raises(extra_report.ReportError):
        extra_report.read_values(write(tmp_path, "c.csv", HEADER))


def test_table_needs_its_header_and_a_row(tmp_path):
    with pytest.raises(extra_report.ReportError):
        extra_report.read_table(write(tmp_path, "t.md", "no table here\n"))
    good = "| Row | Limit |\n|---|---|\n| bandwidth | at least 2 |\n"
    assert len(extra_report.read_table(write(tmp_path, "u.md", good))) == 3


def test_netlists_are_split_into_schematic_and_layout(tmp_path):
    print("reading a netlists folder with two schematics and one extracted cell")
    for name in ("core.spice", "load.schematic.spice", "bias.schematic.spice"):
        write(tmp_path, name, "* netlist\n")
    assert extra_report.netlist_sources(tmp_path) == (["bias", "load"], ["core"])


def test_missing_or_empty_netlists_fail(tmp_path):
    print("reading a missing and an empty netlists folder")
    with pytest.raises(extra_report.ReportError):
        extra_report.netlist_sources(tmp_path / "absent")
    with pytest.raises(extra_report.ReportError):
        extra_report.netlist_sources(tmp_path)


def test_printed_figures_of_each_run(tmp_path):
    print("figures printed by two runs, a command log and a deck log")
    (tmp_path / "tt").mkdir()
    (tmp_path / "slow").mkdir()
    write(tmp_path / "tt", "command.log", "running eye.sp\nmodel_eye_height_mv = 46.84\nrlm_error = 0.035\n")
    write(tmp_path / "slow", "run.log", "model_eye_height_mv = -58.5\nspeed = fast\n")
    with pytest.raises(extra_report.ReportError):
        extra_report.printed_figures(tmp_path)
    write(tmp_path / "slow", "run.log", "model_eye_height_mv = -58.5\n")
    runs = extra_report.printed_figures(tmp_path)
    assert list(runs) == ["slow", "tt"]
    assert runs["tt"] == {"model_eye_height_mv": 46.84, "rlm_error": 0.035}
    assert runs["slow"]["model_eye_height_mv"] == -58.5
    table = extra_report.figure_table(runs)
    assert table[0] == "| figure | slow | tt |"
    assert "| model_eye_height_mv | -58.5 | 46.84 |" in table
    assert "| rlm_error |  | 0.035 |" in table


def test_printed_figures_need_runs_logs_and_figures(tmp_path):
    with pytest.raises(extra_report.ReportError):
        extra_report.printed_figures(tmp_path / "absent")
    with pytest.raises(extra_report.ReportError):
        extra_report.printed_figures(tmp_path)
    (tmp_path / "tt").mkdir()
    with pytest.raises(extra_report.ReportError):
        extra_report.printed_figures(tmp_path)
    write(tmp_path / "tt", "command.log", "running eye.sp\n")
    with pytest.raises(extra_report.ReportError):
        extra_report.printed_figures(tmp_path)
