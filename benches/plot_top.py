"""Plot the trim search and the four-quadrant product of one top-bench run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_top.py TOP_WAVE.txt OUT.png")
    columns = measure.read_columns(sys.argv[1])
    time = columns["time"] * 1e9
    level = columns["v(xdut.cal)"].max()
    if level <= 0:
        sys.exit("plot_top: cal never rose in this run")

    # rebuild both codes from their bits
    codes = {}
    for section in ("c", "d"):
        codes[section] = sum((columns[f"v(xdut.{section}{bit})"] > level / 2).astype(int) << bit
                             for bit in range(7))
    out = 1000 * (columns["v(outp)"] - columns["v(outn)"])
    print(f"plotting {len(time)} samples, final codes c = {codes['c'][-1]}, d = {codes['d'][-1]}")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.step(time, codes["d"], where="post", color="tab:purple", label="difference code")
    upper.step(time, codes["c"], where="post", color="tab:blue", label="common code")
    upper.set_ylabel("trim codes")
    upper.set_ylim(-4, 131)
    upper.grid(alpha=0.3)
    for name, colour in (("cal", "tab:orange"), ("xcal", "tab:brown"), ("strobe", "tab:green")):
        upper.plot(time, 127 * columns[f"v(xdut.{name})"] / level, color=colour, lw=0.8, label=name)
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(time, out, color="tab:red")
    lower.set_ylabel("outp - outn (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.suptitle("apace-quad top bench at tt (schematic): power-up, trim, product")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=80)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
