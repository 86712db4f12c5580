#!/usr/bin/env python3
"""Plot the offset and THD after the trim against X over the mismatch samples."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ci_report  # noqa: E402

SAMPLES = 20
OFFSET_ROWS = {-1.0: "offset_negative_x", 0.0: "offset_zero_x", 1.0: "offset_mismatch"}
THD_ROWS = {0.25: "thd_quarter_x", 0.5: "thd_half_x"}


def samples(records, row, corner, count=SAMPLES):
    """The values of one row's mismatch samples at one corner, in sample order."""
    try:
        return ci_report.sampled(records, None, row, corner, count)
    except ci_report.ReportError as error:
        raise ValueError(str(error)) from None


def offsets_against_x(records, corner):
    """Worst and rms offset (mV) at each X over the samples, X in units of FS."""
    table = {}
    for x, row in OFFSET_ROWS.items():
        values = np.abs(samples(records, row, corner))
        table[x] = (float(values.max()), float(np.sqrt(np.mean(values ** 2))))
    return table


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path}")


def plot_offsets(sources, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (corner, label), records in sources.items():
        table = offsets_against_x(records, corner)
        xs = sorted(table)
        line, = axes.plot(xs, [table[x][0] for x in xs], marker="o", label=f"{label} worst")
        axes.plot(xs, [table[x][1] for x in xs], marker="s", ls="--", color=line.get_color(),
                  label=f"{label} rms")
    axes.axhline(6, color="k", lw=0.8)
    axes.set_xlabel("X after the trim (FS)")
    axes.set_ylabel("|offset| over 20 samples (mV)")
    axes.set_ylim(0, 7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_thd(records_by_x, nominal, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    xs = sorted(records_by_x)
    values = [np.asarray(records_by_x[x]) for x in xs]
    for x, value in zip(xs, values):
        axes.scatter(np.full(value.size, x), value, s=10, color="tab:blue", alpha=0.6)
    axes.plot(xs, [value.max() for value in values], color="tab:red", marker="o", label="worst of 20 samples")
    axes.plot(sorted(nominal), [nominal[x] for x in sorted(nominal)], color="tab:green", marker="s",
              label="nominal die")
    axes.axhline(-40, color="k", lw=0.8)
    axes.set_xlabel("X after the trim (FS)")
    axes.set_ylabel("THD at 100 MHz (dBc)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cal", action="append", default=[], metavar="CORNER=FOLDER",
                        help="signoff folder whose spec/values.csv holds the cal bench's sampled offset rows")
    parser.add_argument("--thd-half", required=True, type=Path, help="run folder of make thd-half-x")
    parser.add_argument("--thd-quarter", required=True, type=Path, help="run folder of make thd-quarter-x")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        sources = {}
        for item in arguments.cal:
            corner, _, folder = item.partition("=")
            if not folder:
                raise ValueError(f"--cal {item!r} is not CORNER=FOLDER")
            print(f"reading the offsets at {corner} from {folder}")
            sources[(corner, corner)] = ci_report.read_values(Path(folder) / "spec" / "values.csv")
        half = ci_report.read_values(arguments.thd_half / "spec" / "values.csv")
        quarter = ci_report.read_values(arguments.thd_quarter / "spec" / "values.csv")
        thd = {0.5: samples(half, "thd_half_x", "tt x_after=0.1"),
               0.25: samples(quarter, "thd_quarter_x", "tt x_after=0.05")}
        nominal = {}
        for x, records, row, where in ((1.0, half, "thd", "tt"), (0.5, half, "thd_half_x", "tt x_after=0.1"),
                                       (0.25, quarter, "thd_quarter_x", "tt x_after=0.05")):
            listed = [float(record["value"]) for record in records
                      if record["row"] == row and record["where"] == where]
            if len(listed) == 1:
                nominal[x] = listed[0]
        if 1.0 not in nominal:
            raise ValueError("no nominal THD at +FS in the thd-half-x run")
    except (ci_report.ReportError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if sources:
        plot_offsets(sources, arguments.out / "offset_against_x.png")
    plot_thd(thd, nominal, arguments.out / "thd_against_x.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
