"""Post steps of the benches: each reads the waveforms of one run and prints its figures."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 0.2
TONE = 100e6
# Below 1 nV a tone is taken as absent, because a flat window reads about 1e-17 V.
TONE_FLOOR = 1e-9


def run_folder(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    return Path(folder)


def differential(columns, plus, minus):
    for name in (plus, minus):
        if name not in columns:
            raise measure.MeasureError(f"column {name} is missing")
    return columns[plus] - columns[minus]


def thd(arguments):
    columns = measure.read_columns(run_folder(arguments) / "thd_wave.txt")
    out = differential(columns, "v(outp)", "v(outn)")
    print("reading the last 4 cycles of the 100 MHz output", file=sys.stderr)
    value = measure.thd_dbc(columns["time"], out, TONE, arguments.start, 4)
    print(f"thd_dbc = {value:.3f}")
    print(f"tone_mv = {1000 * measure.amplitude(columns['time'], out, TONE, arguments.start, 4):.3f}")


def headroom(arguments):
    folder = run_folder(arguments)
    deck = Path(arguments.deck)
    top = [line for line in measure._logical_lines(deck.read_text()) if line.lower().startswith("xdut ")]
    if len(top) != 1:
        raise measure.MeasureError(f"{deck} needs exactly one Xdut instance")
    transistors = measure.devices(measure.read_subcircuits(arguments.blocks), top[0], "npn13G2")
    if not transistors:
        raise measure.MeasureError("no npn13G2 found below Xdut")
    print(f"checking {len(transistors)} npn13G2 instances", file=sys.stderr)
    vce_max, vbc_max, where = -np.inf, -np.inf, ("", "")
    for name in ("headroom_xpos.raw", "headroom_xneg.raw"):
        vectors = measure.read_raw(folder / name)
        drive = measure.node(vectors, "yctl")
        full_scale = np.abs(drive) <= FULL_SCALE + 1e-9
        for instance, (collector, base, emitter, *_) in transistors:
            vc, vb, ve = (measure.node(vectors, item) for item in (collector, base, emitter))
            if (vc - ve).max() > vce_max:
                vce_max, where = (vc - ve).max(), (instance, where[1])
            if (vb - vc)[full_scale].max() > vbc_max:
                vbc_max, where = (vb - vc)[full_scale].max(), (where[0], instance)
    print(f"largest Vce at {where[0]}, largest Vbc at {where[1]}", file=sys.stderr)
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"vbc_max_v = {vbc_max:.4f}")


def grid(arguments):
    columns = measure.read_columns(run_folder(arguments) / "grid_wave.txt")
    time = columns["time"]
    out = differential(columns, "v(outp)", "v(outn)")
    x = differential(columns, "v(xp)", "v(xn)")
    y = differential(columns, "v(yp)", "v(yn)")
    settled = arguments.dwell / 4
    points = []
    for index in range(arguments.points):
        stop = arguments.start + (index + 1) * arguments.dwell
        points.append([measure.window(time, signal, stop - settled, stop - settled / 3).mean() for signal in (x, y, out)])
    points = np.array(points)
    gain, residual = measure.fit_product(points[:, 0], points[:, 1], points[:, 2])
    print(f"fitted K = {gain:.4f} 1/V over {len(points)} points", file=sys.stderr)
    print(f"grid_gain_per_v = {gain:.4f}")
    print(f"nonlinearity_pct = {100 * np.abs(residual).max() / FULL_SCALE:.4f}")


def cal(arguments):
    columns = measure.read_columns(run_folder(arguments) / "cal_wave.txt")
    time = columns["time"]
    out = differential(columns, "v(outp)", "v(outn)")
    full = measure.amplitude(time, out, TONE, arguments.full_start, 4)
    through = measure.amplitude(time, out, TONE, arguments.through_start, 6)
    for window, value in (("+FS X", full), ("X = 0", through)):
        if not np.isfinite(value) or value < TONE_FLOOR:
            raise measure.MeasureError(f"no 100 MHz tone in the {window} window ({value:g} V)")
    print(f"output tone {1000 * full:.2f} mV at +FS X and {1000 * through:.4f} mV at X = 0", file=sys.stderr)
    print(f"full_gain_mv = {1000 * full:.3f}")
    print(f"feedthrough_db = {20 * np.log10(full / through):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["thd", "headroom", "grid", "cal"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--deck", default=str(ROOT / "benches/headroom.sp"))
    parser.add_argument("--blocks", default=str(ROOT / "blocks"))
    parser.add_argument("--start", type=float, default=30e-9, help="first sample time, s")
    parser.add_argument("--dwell", type=float, default=20e-9, help="grid point length, s")
    parser.add_argument("--points", type=int, default=25)
    parser.add_argument("--full-start", type=float, default=0.0)
    parser.add_argument("--through-start", type=float, default=0.0)
    arguments = parser.parse_args()
    try:
        {"thd": thd, "headroom": headroom, "grid": grid, "cal": cal}[arguments.step](arguments)
    except measure.MeasureError as error:
        print(f"post {arguments.step} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
