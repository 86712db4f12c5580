#!/usr/bin/env python3
"""Report of one CI run"""
import argparse
import csv
import datetime
import io
import json
import math
import re
import sys
from pathlib import Path

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
CHECK_STATES = {"pass": "passed", "fail": "failed", "error": "failed", "open": "open", "n/a": "not applicable"}
ITEM_STATES = ("pass", "fail", "error")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CI_COLUMNS = ["configuration"] + VALUE_COLUMNS
TITLE = re.compile(r"# CI run of ([0-9a-f]{7,40})")


class ReportError(Exception):
    pass


# Readers of signoff's files

def read_values(path):
    """Rows of a spec/values.csv as dicts of text, in file order, every value a finite number."""
    return read_table(path, VALUE_COLUMNS)


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != columns:
        raise ReportError(f"{path}: the header is {','.join(lines[0]) if lines else 'missing'}, "
                          f"expected {','.join(columns)}")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise ReportError(f"{path}, line {number}: {len(line)} columns, expected {len(columns)}")
        record = dict(zip(columns, line))
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: the value {record['value']!r} is not a finite number")
        if not record["row"] or not record["where"]:
            raise ReportError(f"{path}, line {number}: the row or its place is empty")
        records.append(record)
    return records


def read_report(path):
    """report.json of one configuration, with its verdict and every check's status and items checked."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no report")
    if report.get("verdict") not in VERDICTS:
        raise ReportError(f"{path}: the verdict is {report.get('verdict')!r}, expected one of {', '.join(VERDICTS)}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path} lists no checks")
    for name, check in checks.items():
        if not isinstance(check, dict) or check.get("status") not in CHECK_STATES:
            raise ReportError(f"{path}: check {name} has no known status")
        for item in check.get("items", []):
            if not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise ReportError(f"{path}: check {name} has an item without name, status or text")
            if item["status"] not in ITEM_STATES:
                raise ReportError(f"{path}: item {name}/{item['name']} has the unknown status {item['status']!r}")
    return report


def read_configuration(folder):
    """Report and rows of one configuration's folder; a spec check needs its values.csv."""
    folder = Path(folder)
    report = read_report(folder / "report.json")
    values = folder / "spec" / "values.csv"
    if "spec" in report["checks"] and not values.is_file():
        raise ReportError(f"{folder.name} has a spec check but no {values}")
    rows = read_values(values) if values.is_file() else []
    return {"name": folder.name, "report": report, "rows": rows}


def read_run(folder):
    """Every configuration under a build/signoff folder that holds a report.json, by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing")
    configurations = []
    for path in sorted(folder.iterdir()):
        if not (path / "report.json").is_file():
            continue
        configuration = read_configuration(path)
        report = configuration["report"]
        print(f"read {path.name}: {report['verdict']}, {len(report['checks'])} checks, "
              f"{len(configuration['rows'])} rows", flush=True)
        configurations.append(configuration)
    if not configurations:
        raise ReportError(f"no configuration folder under {folder} holds a report.json")
    return configurations


# Readers of the committed copy

def read_ci_values(path):
    """Rows of a written ci_values.csv as dicts of text."""
    return read_table(path, CI_COLUMNS)


def read_commit(path):
    """Commit named in the title of a written ci.md."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = path.read_text().splitlines()
    found = TITLE.fullmatch(lines[0]) if lines else None
    if not found:
        raise ReportError(f"{path}: the first line is not '# CI run of COMMIT'")
    return found[1]


def sampled(records, configuration, row, corner, count):
    """Values of one row's mismatch samples at a corner with no other condition, by sample number.

    configuration None reads a run's own spec/values.csv, whose records name none.
    """
    place = re.compile(rf"{re.escape(corner)} sample (\d+)")
    values = {}
    for record in records:
        if record["row"] != row or configuration not in (None, record.get("configuration")):
            continue
        found = place.fullmatch(record["where"])
        if not found:
            continue
        sample = int(found[1])
        if sample in values:
            raise ReportError(f"{configuration} row {row} has two values at {record['where']}")
        values[sample] = float(record["value"])
    if sorted(values) != list(range(1, count + 1)):
        raise ReportError(f"{configuration} row {row} has {len(values)} of its {count} samples at {corner}")
    return [values[sample] for sample in sorted(values)]


def worst_and_rms(values):
    """Value of largest magnitude, sign kept, and the root mean square."""
    if len(values) < 2:
        raise ReportError("a worst and an rms need two values or more")
    worst = max(values, key=abs)
    return worst, math.sqrt(sum(value * value for value in values) / len(values))


# Write-up

def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(cell(part) for part in line) + " |" for line in lines]


def counts(report):
    found = {word: 0 for word in dict.fromkeys(CHECK_STATES.values())}
    for check in report["checks"].values():
        found[CHECK_STATES[check["status"]]] += 1
    return found


def items_of(name, check):
    lines = []
    for item in check.get("items", []):
        status, text = item["status"], item["text"]
        if "pending" in item:
            status, text = "open", f"{text} (pending: {item['pending']})"
        lines.append([name, item["name"], status, text])
    lines += [[name, "", "note", note] for note in check.get("notes", [])]
    return lines


def write_markdown(configurations, commit, date, seconds, values_path):
    lines = [
        f"# CI run of {commit}",
        "",
        "This report was written by benches/ci_report.py from signoff's report.json and spec/values.csv of each "
        f"configuration, after `.ci/run` on a clean clone of commit {commit} on {date}. `make test` took "
        f"{seconds} s. Every value below is also in {values_path}, one line each, for the scripts that cite them.",
        "",
    ]
    summary = []
    for configuration in configurations:
        report = configuration["report"]
        summary.append([configuration["name"], report["verdict"], *counts(report).values(),
                        report.get("version", "")])
    lines += table(["configuration", "verdict", "checks passed", "failed", "open", "not applicable", "signoff"],
                   summary)

    for configuration in configurations:
        report = configuration["report"]
        lines += ["", f"## {configuration['name']}", ""]
        if report.get("not_run"):
            lines += [f"Checks not run: {', '.join(report['not_run'])}.", ""]
        checks = report["checks"].items()
        lines += table(["check", "status", "seconds", "items passed"],
                       [[name, check["status"], f"{check.get('seconds', 0):.1f}",
                         f"{sum(item['status'] == 'pass' for item in check.get('items', []))} of "
                         f"{len(check.get('items', []))}"] for name, check in checks])
        lines.append("")
        lines += table(["check", "item", "status", "text"],
                       [line for name, check in checks for line in items_of(name, check)])
        lines.append("")
        if configuration["rows"]:
            lines += table(VALUE_COLUMNS, [[record[key] for key in VALUE_COLUMNS] for record in configuration["rows"]])
        else:
            lines.append("This configuration has no rows.")
    return "\n".join(lines) + "\n"


def write_values(configurations):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(CI_COLUMNS)
    for configuration in configurations:
        writer.writerows([configuration["name"]] + [record[key] for key in VALUE_COLUMNS]
                         for record in configuration["rows"])
    return stream.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write up a CI run from signoff's report.json and values.csv.")
    parser.add_argument("folder", type=Path, help="build/signoff folder of the run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True, help="YYYY-MM-DD")
    parser.add_argument("--seconds", required=True, type=int, help="time that make test took")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--values", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        # Check the arguments before reading anything
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise ReportError(f"{args.commit!r} is not a commit hash")
        try:
            datetime.date.fromisoformat(args.date)
            if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", args.date):
                raise ValueError
        except ValueError:
            raise ReportError(f"{args.date!r} is not a date of the form YYYY-MM-DD") from None
        if args.seconds < 0:
            raise ReportError("make test cannot take a negative time")

        # Read every configuration, then write both files
        configurations = read_run(args.folder)
        markdown = write_markdown(configurations, args.commit, args.date, args.seconds, args.values)
        values = write_values(configurations)
        args.out.write_text(markdown)
        print(f"wrote {args.out}", flush=True)
        args.values.write_text(values)
        print(f"wrote {args.values} ({values.count(chr(10)) - 1} values)", flush=True)
    except (ReportError, OSError) as error:
        print(f"ci_report: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
