#!/usr/bin/env python3
"""Runs outside CI, written up from signoff sim's tables."""
import argparse
import csv
import re
import sys
from collections import OrderedDict
from pathlib import Path


class ReportError(Exception):
    pass


def read_values(path):
    """Read spec/values.csv into {row: [(where, value, unit, netlist)]}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{path}: unexpected columns {reader.fieldnames}")
        rows = OrderedDict()
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: unreadable value {record['value']!r} in row {record['row']}") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise ReportError(f"{path} holds no values")
    return rows


def read_table(path):
    """Return the lines of spec/table.md, which must hold a header and at least one row."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ReportError(f"{path} is not a row table")
    return lines


def netlist_sources(folder):
    """Split the run's netlists into (schematic cells, cells from a layout)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing")
    schematic, drawn = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[: -len(".schematic.spice")])
        else:
            drawn.append(path.name[: -len(".spice")])
    if not schematic and not drawn:
        raise ReportError(f"{folder} holds no netlist")
    return schematic, drawn


def per_place(values):
    """Lines of 'where: value unit' for each row, with the largest and smallest value of each."""
    lines = []
    for row, entries in values.items():
        unit = entries[0][2]
        numbers = [value for _, value, _, _ in entries]
        places = ", ".join(f"{where} {value:.4g}" for where, value, _, _ in entries)
        lines.append(f"| {row} | {min(numbers):.4g} | {max(numbers):.4g} | {unit} | {entries[0][3]} | {places} |")
    return ["| row | least | greatest | unit | netlist | each run |", "|---|---|---|---|---|---|"] + lines


FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def printed_figures(folder):
    """Every 'name = number' line of each run of one bench, {run: {name: value}}, runs in name order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing")
    runs = OrderedDict()
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        logs = [run / name for name in ("command.log", "run.log") if (run / name).is_file()]
        if not logs:
            raise ReportError(f"{run} holds no log")
        figures = OrderedDict()
        for name, text in FIGURE.findall(logs[0].read_text()):
            try:
                figures[name] = float(text)
            except ValueError:
                raise ReportError(f"{logs[0]}: {name} is not a number: {text!r}") from None
        if not figures:
            raise ReportError(f"{logs[0]} prints no figure")
        runs[run.name] = figures
    if not runs:
        raise ReportError(f"{folder} holds no run")
    return runs


def figure_table(runs):
    """One column for each run, one line for each figure that any run printed."""
    names = list(OrderedDict.fromkeys(name for figures in runs.values() for name in figures))
    lines = ["| figure | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for name in names:
        cells = [f"{figures[name]:.6g}" if name in figures else "" for figures in runs.values()]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--date", required=True)
    parser.add_argument("--figures", metavar="BENCH", help="also list every figure that each run of BENCH printed")
    arguments = parser.parse_args()

    print(f"reading {arguments.out}/spec", file=sys.stderr)
    try:
        spec = Path(arguments.out) / "spec"
        table = read_table(spec / "table.md")
        values = read_values(spec / "values.csv")
        schematic, drawn = netlist_sources(Path(arguments.out) / "netlists")
        runs = printed_figures(spec / arguments.figures) if arguments.figures else None
    except ReportError as error:
        print(f"extra_report failed: {error}", file=sys.stderr)
        return 1

    print(f"# {arguments.title}\n")
    print(f"Written by benches/extra_report.py from the run `{arguments.command}` of {arguments.date}. "
          "Rows that are not met are printed as such.")
    if drawn:
        print(f"Simulated from the extracted layout: {', '.join(drawn)}. From the schematic: {', '.join(schematic)}. "
              "The status column says 'on the schematic' whenever any block is a schematic.")
    print()
    print("\n".join(table))
    print()
    print("\n".join(per_place(values)))
    if runs:
        print()
        print(f"Every figure that the {arguments.figures} bench printed, one column for each run:")
        print()
        print("\n".join(figure_table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
