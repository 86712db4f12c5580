"""Datasheet curves from the gain, response and THD runs."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONE = 100e6
LEVELS_MV = (50, 100, 200, 300, 400, 600)


def thd_levels(folder, levels, start, cycles=4):
    """THD (dBc) and output tone (V peak) of each level's record, in the order given."""
    if not levels:
        raise measure.MeasureError("no level to read")
    results = []
    for level in levels:
        columns = measure.read_columns(Path(folder) / f"thd_level_{level}.txt")
        for name in ("time", "v(outp)", "v(outn)"):
            if name not in columns:
                raise measure.MeasureError(f"thd_level_{level}.txt has no column {name}")
        out = columns["v(outp)"] - columns["v(outn)"]
        thd = measure.thd_dbc(columns["time"], out, TONE, start, cycles)
        tone = measure.amplitude(columns["time"], out, TONE, start, cycles)
        results.append((level, thd, tone))
    return results


def read_gain(path):
    """The X sweep of the gain run: vx, measured gain and the ideal law."""
    columns = measure.read_columns(path)
    for name in ("v-sweep", "gain", "ideal"):
        if name not in columns:
            raise measure.MeasureError(f"{path} has no column {name}")
    return columns["v-sweep"], columns["gain"], columns["ideal"]


def read_response(path):
    """Frequency and gain in dB of one response run, frequency rising."""
    columns = measure.read_columns(path)
    for name in ("frequency", "gain_db"):
        if name not in columns:
            raise measure.MeasureError(f"{path} has no column {name}")
    frequency, gain = columns["frequency"], columns["gain_db"]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: frequencies do not rise")
    return frequency, gain


def edge_3db(frequency, gain_db):
    """The first frequency where the gain falls 3 dB below its lowest-frequency value, log-interpolated."""
    frequency, gain_db = np.asarray(frequency, dtype=float), np.asarray(gain_db, dtype=float)
    if frequency.size < 2 or frequency.shape != gain_db.shape or not np.all(np.isfinite(gain_db)):
        raise measure.MeasureError("the response needs matching finite frequency and gain values")
    target = gain_db[0] - 3
    below = np.nonzero(gain_db < target)[0]
    if below.size == 0:
        raise measure.MeasureError(f"the gain never falls 3 dB, down to {gain_db.min():.3f} dB")
    index = below[0]
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    return 10 ** (low + fraction * (high - low))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--levels", default=",".join(str(level) for level in LEVELS_MV), help="mVppd, comma separated")
    parser.add_argument("--start", type=float, default=30e-9, help="first sample time of the 4 cycles read, s")
    arguments = parser.parse_args()
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        levels = [int(word) for word in arguments.levels.split(",")]
        print(f"reading {len(levels)} tones in {folder}", file=sys.stderr)
        for level, thd, tone in thd_levels(folder, levels, arguments.start):
            print(f"thd_{level}mv_dbc = {thd:.3f}")
            print(f"tone_{level}mv_mv = {1000 * tone:.3f}")
    except (measure.MeasureError, ValueError) as error:
        print(f"curves failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
