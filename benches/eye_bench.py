#!/usr/bin/env python3
"""PAM4 eye bench, transistors against the model"""
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from model import eye, law  # noqa: E402
from model_bench import ERROR_PATTERN, BenchError, write_startup  # noqa: E402

FULL_SCALE = 0.2
SYMBOL_RATE = 10e9
SYMBOLS = 256
# Skip 3.2 ns, about 90 time constants of the slowest fitted pole. Both the transistors and the
# model start the symbols from rest, so the slower self-heating starts alike in both.
SKIP = 32
SAMPLES_PER_SYMBOL = 40
MAX_DELAY_SYMBOLS = 2

# A linear ramp of 40 ps rises from 20 to 80 % in 24 ps.
EDGE_20_80 = 24e-12
RAMP = EDGE_20_80 / 0.6

# The reset is released at 700 ns and the two searches take 36 clock cycles, so
# done rises near 1420 ns; the symbols start 20 ns later, once the output has settled.
START = 1440e-9
RELEASE = 700.1e-9
STEP_GRID = 10e-12
MODEL_REST = 40e-9

CONTROLLER = "build/rtl/calibration_logic.vvp"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# Model

def fit_model(folder):
    """Fit the model with the model bench in its own subfolder at this corner, without its checks, and read it."""
    model_folder = Path(folder) / "model"
    model_folder.mkdir(exist_ok=True)
    print(f"running the model bench in {model_folder}", flush=True)
    before = child_cpu()
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "--fit-only"], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(model_folder)}, capture_output=True, text=True)
    cpu = child_cpu() - before
    (model_folder / "model_bench.log").write_text(ran.stdout + ran.stderr)
    print(f"model bench took {cpu:.1f} s of CPU", flush=True)
    if ran.returncode != 0:
        raise BenchError(f"the model bench stopped with code {ran.returncode}: {ran.stderr.strip()[-400:]}")
    path = model_folder / "model_params.json"
    if not path.is_file():
        raise BenchError(f"the model bench wrote no {path.name}")
    try:
        params = law.Params.from_dict(json.loads(path.read_text()))
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} is not a parameter file: {error}") from None
    return params, cpu


# Transistors

def write_system(folder):
    """Copy the system level with the controller image linked into the run folder.

    The deck names the image by a short relative path, as signoff's own decks do.
    """
    controller = ROOT / CONTROLLER
    if not controller.is_file():
        raise BenchError(f"{controller} is missing")
    link = Path(folder) / "controller"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(controller)
    text = (ROOT / "blocks" / "apace_quad_system.spice").read_text()
    target = f"$ROOT/{CONTROLLER}"
    if text.count(target) != 1:
        raise BenchError(f"the system level does not name {target} once")
    path = Path(folder) / "apace_quad_system.spice"
    path.write_text(text.replace(target, "./controller"))
    return path


def drive_text(corners):
    times, values = corners
    pairs = [f"{START + time:.9e} {value:.9g}" for time, value in zip(times, values)]
    return "\n".join("+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4))


def run_transistors(folder, header, netlist, corners):
    folder = Path(folder).resolve()
    write_startup(folder, header)
    system = write_system(folder)
    stop = START + SYMBOLS / SYMBOL_RATE + 100e-12
    deck = (ROOT / "benches" / "eye.sp").read_text()
    for key, value in {"@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": str(ROOT), "@SYSTEM@": str(system),
                       "@DRIVE@": drive_text(corners), "@START@": f"{START:.9e}", "@GRID@": f"{STEP_GRID:.6e}",
                       "@PERIOD@": f"{4 * STEP_GRID:.6e}", "@STOP@": f"{stop:.9e}"}.items():
        deck = deck.replace(key, value)
    path = folder / "eye.sp"
    path.write_text(deck)
    print(f"running {path.name}", flush=True)
    before = child_cpu()
    ran = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    cpu = child_cpu() - before
    print(f"{path.name} took {cpu:.1f} s of CPU", flush=True)
    log = ran.stdout + ran.stderr
    (folder / "eye.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"ngspice stopped with code {ran.returncode} on {path.name}")
    failure = ERROR_PATTERN.search(log)
    if failure:
        raise BenchError(f"{path.name}: {failure.group(0).strip()}")
    return log, cpu


def transistor_wave(folder, time):
    """Differential output on the uniform grid time (seconds from the first symbol)."""
    columns = measure.read_columns(Path(folder) / "eye_wave.txt")
    missing = [name for name in ("time", "v(outp)", "v(outn)") if name not in columns]
    if missing:
        raise BenchError(f"eye_wave.txt has no column {', '.join(missing)}")
    run_time = columns["time"] - START
    if not np.all(np.diff(run_time) >= 0):
        raise BenchError("eye_wave.txt: time runs backwards")

    # Keep the last of points that print at the same time; ngspice takes steps of a few fs at breakpoints.
    last = np.append(np.diff(run_time) > 0, True)
    run_time = run_time[last]
    if run_time[0] > time[0] or run_time[-1] < time[-1]:
        raise BenchError("eye_wave.txt does not cover every symbol")
    window = (run_time >= time[0]) & (run_time <= time[-1])
    largest = np.diff(run_time[window]).max()
    if largest > 1.5 * STEP_GRID:
        raise BenchError(f"a step of {largest * 1e12:.1f} ps under the symbols, more than the step clock allows")
    wave = (columns["v(outp)"] - columns["v(outn)"])[last]
    if not np.all(np.isfinite(wave)):
        raise BenchError("eye_wave.txt holds a value that is not finite")
    return np.interp(time, run_time, wave)


def trim_codes(log):
    """Common and difference codes that the deck read after done."""
    codes = []
    for name in ("trim_common", "trim_difference"):
        value = measure.printed_number(log, name)
        if value != int(value) or not 0 <= value < law.CODES:
            raise BenchError(f"{name} = {value:g} is not a 7-bit code")
        codes.append(int(value))
    return tuple(codes)


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]

        # Build the sequence and its drive
        symbols = eye.pam4_symbols(eye.prbs9(count=2 * SYMBOLS))
        corners = eye.drive_corners(symbols, SYMBOL_RATE, RAMP, FULL_SCALE)
        time = np.arange(SYMBOLS * SAMPLES_PER_SYMBOL) / (SYMBOL_RATE * SAMPLES_PER_SYMBOL)
        print(f"{SYMBOLS} symbols at {SYMBOL_RATE / 1e9:g} GBd, {EDGE_20_80 * 1e12:g} ps edges (20 to 80 %), "
              f"the first {SKIP} skipped", flush=True)

        # Fit the model, then run the whole circuit
        params, model_cpu = fit_model(folder)
        log, deck_cpu = run_transistors(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corners)
        trim_ns = measure.printed_number(log, "trim_ns")
        codes = trim_codes(log)
        if trim_ns > (START - RELEASE) * 1e9:
            raise BenchError(f"done rose {trim_ns:.1f} ns after the reset release, after the first symbol")

        # Read both eyes with the same function
        print("reading the eyes", flush=True)
        transistor = eye.eye_figures(transistor_wave(folder, time), symbols, SAMPLES_PER_SYMBOL, SKIP,
                                     MAX_DELAY_SYMBOLS)
        # Run the model at the codes that the transistors' trim chose
        shifts = law.base_shifts(params, *codes)
        model = eye.eye_figures(eye.model_wave(params, FULL_SCALE, corners, time, MODEL_REST, base_shift=shifts),
                                symbols, SAMPLES_PER_SYMBOL, SKIP, MAX_DELAY_SYMBOLS)
        if transistor.polarity != model.polarity:
            raise BenchError("the model and the transistors have opposite polarity")
        for name, reading in (("transistors", transistor), ("model", model)):
            print(f"{name}: inner eyes {', '.join(f'{value * 1e3:.2f}' for value in reading.heights)} mV, "
                  f"levels {', '.join(f'{value * 1e3:.2f}' for value in reading.levels)} mV, "
                  f"read {reading.delay / SAMPLES_PER_SYMBOL / SYMBOL_RATE * 1e12:.1f} ps into each symbol",
                  flush=True)
        if not transistor.height > 0:
            raise BenchError(f"the transistors' eye is closed ({transistor.height * 1e3:.2f} mV)")
    except (BenchError, eye.EyeError, law.ModelError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "transistor_eye_height_mv": transistor.height * 1e3,
        "model_eye_height_mv": model.height * 1e3,
        "eye_height_error_pct": abs(model.height / transistor.height - 1) * 100,
        "transistor_rlm": transistor.rlm,
        "model_rlm": model.rlm,
        "rlm_error": abs(model.rlm - transistor.rlm),
        "trim_common": codes[0],
        "trim_difference": codes[1],
        "trim_ns": trim_ns,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print(f"eye deck {deck_cpu:.1f} s and model bench {model_cpu:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
