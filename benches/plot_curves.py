"""Plot the datasheet curves of one curves run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import curves  # noqa: E402
import extra_report  # noqa: E402
import measure  # noqa: E402

CORNERS = (("tt", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red"))
FULL_SCALE_MV = 400
THD_LIMIT_DBC = -40
SIZE = (7.5, 5)
DPI = 80


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_gain(spec, source, path):
    vx, gain, ideal = curves.read_gain(spec / "gain_x" / "tt" / "gain_x.txt")
    print(f"gain at -FS {gain[0]:.4f}, at +FS {gain[-1]:.4f}")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1000 * vx, ideal, "--", color="gray", label="ideal vx / 200 mV")
    axes.plot(1000 * vx, gain, "o-", color="tab:blue", ms=4, label="simulated")
    axes.set_xlabel("vx (mV differential)")
    axes.set_ylabel("vout / vy (V/V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"DC gain from Y against X, vy = ±20 mV, {source}, tt")
    save(figure, path)


def plot_response(spec, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in CORNERS:
        frequency, gain = curves.read_response(spec / "ac_curve" / corner / "ac_curve.txt")
        edge = curves.edge_3db(frequency, gain)
        print(f"{corner}: -3 dB at {edge / 1e9:.3f} GHz")
        axes.semilogx(frequency, gain, color=colour, label=f"{corner}, -3 dB at {edge / 1e9:.2f} GHz")
        axes.plot(edge, gain[0] - 3, "o", color=colour, ms=6)
        axes.axvline(edge, color=colour, ls=":", lw=0.8)
    axes.set_xlim(1e6, 30e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / vy (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left")
    axes.set_title(f"Y response at +FS X, {source}, tt, slow and fast")
    save(figure, path)


def plot_thd(spec, source, path):
    results = curves.thd_levels(spec / "thd_level" / "tt", curves.LEVELS_MV, 30e-9)
    levels = np.array([level for level, _, _ in results])
    thd = np.array([value for _, value, _ in results])
    for level, value in zip(levels, thd):
        print(f"{level} mVppd: {value:.2f} dBc")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, thd, "o-", color="tab:blue", label="simulated")
    axes.axhline(THD_LIMIT_DBC, color="tab:red", ls="--", label="limit at full scale")
    axes.axvline(FULL_SCALE_MV, color="gray", ls=":", label="full scale")
    axes.set_xlabel("Y input level (mVppd)")
    axes.set_ylabel("THD (dBc)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"THD at 100 MHz against Y level, +FS X, {source}, tt")
    save(figure, path)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUN_FOLDER PLOT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        _, drawn = extra_report.netlist_sources(run / "netlists")
        source = "extracted core" if "core" in drawn else "schematic core"
        out.mkdir(parents=True, exist_ok=True)
        plot_gain(run / "spec", source, out / "gain_x.png")
        plot_response(run / "spec", source, out / "y_response.png")
        plot_thd(run / "spec", source, out / "thd_level.png")
    except (measure.MeasureError, extra_report.ReportError) as error:
        sys.exit(f"plot_curves failed: {error}")


if __name__ == "__main__":
    main()
