#!/usr/bin/env python3
"""Error model bench"""
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from model import fit, law, mismatch  # noqa: E402

DECKS = ["bias_x", "core", "step", "load", "top"]
STEP_START = 1e-9
OFFSET_SEEDS = 200
FULL_SCALE = 0.2
TONE_HZ = 100e6
SETTLE_CYCLES = 3
MEASURE_CYCLES = 4
ERROR_PATTERN = re.compile(r"^\s*(error|.*simulation interrupted|.*timestep too small)",
                           re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_startup(folder, header):
    """Give ngspice one thread and the kit's compiled models, found beside the header's model libraries."""
    libraries = re.findall(r"^\.lib\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not libraries:
        raise BenchError(f"{header} names no model library")
    osdi = Path(libraries[0]).parent.parent / "osdi"
    modules = sorted(osdi.glob("*.osdi"))
    if not modules:
        raise BenchError(f"no compiled models in {osdi}")
    lines = ["set num_threads=1", "set ngbehavior=hsa"] + [f"osdi '{module}'" for module in modules]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, folder, header, netlist):
    template = (ROOT / "benches" / f"model_{name}.sp").read_text()
    deck = template.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", str(ROOT))
    path = Path(folder) / f"model_{name}.sp"
    path.write_text(deck)
    print(f"running {path.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ran = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    print(f"{path.name} took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s of CPU", flush=True)
    log = ran.stdout + ran.stderr
    (Path(folder) / f"model_{name}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"ngspice stopped with code {ran.returncode} on {path.name}")
    failure = ERROR_PATTERN.search(log)
    if failure:
        raise BenchError(f"{path.name}: {failure.group(0).strip()}")
    return log


ROWS = {"model_bias.txt": 3, "model_xconv.txt": 25, "model_core.txt": 39, "model_trim.txt": 3,
        "model_swing.txt": 3, "model_load.txt": 13, "model_top_dc.txt": 9}


def table(folder, name, columns):
    """One sweep's columns, which must hold every point that its deck asks for."""
    path = Path(folder) / name
    values = measure.read_columns(path)
    missing = [column for column in columns if column not in values]
    if missing:
        raise BenchError(f"{name} has no column {', '.join(missing)}")
    if not all(np.all(np.isfinite(column)) for column in values.values()):
        raise BenchError(f"{name}: a value is not finite")
    points = len(next(iter(values.values())))
    if name in ROWS and points != ROWS[name]:
        raise BenchError(f"{name} holds {points} points, not {ROWS[name]}")
    return values


def fit_params(folder, corner, temp_c, top_log):
    """Every model parameter from the block runs of this corner."""
    folder = Path(folder)
    x = fit.fit_xconv(table(folder, "model_xconv.txt", ["i(vcw)", "i(vcz)", "i(vbxp)", "i(vbxn)", "v(xp)", "v(xn)"]), temp_c)
    sink = fit.fit_sink(table(folder, "model_bias.txt", ["i-sweep", "v(nbias0)"]))
    core_table = table(folder, "model_core.txt", ["i(vtw)", "i(vtz)", "i(vcp)", "i(vcn)", "i(vbyp)", "i(vbyn)", "v(ycp)", "v(ycn)"])
    y, core, core_rms = fit.fit_core(core_table, x, temp_c)
    load = fit.fit_load(table(folder, "model_load.txt", ["v(id)", "v(coll_p)", "v(coll_n)", "v(outp)", "v(outn)"]))
    load.conductance = fit.fit_conductance(table(folder, "model_swing.txt", ["v-sweep", "i(vcp)", "i(vcn)"]))
    printed = {name: measure.printed_number(top_log, name) for name in ("gate_ohm", "base_shift", "input_nv")}
    params = law.Params(corner=corner, temp_c=temp_c, x=x, y=y, core=core, load=load,
                        gate_ohm=printed["gate_ohm"], base_shift=printed["base_shift"],
                        input_noise_nv=printed["input_nv"], sink_gm_over_id=sink)
    # The Rx fit also holds the pair's own ohmic share, a few ohm in 190.
    params.sheet_ohm = x.resistance / mismatch.rx_squares()
    ratio, tau = fit.fit_thermal(table(folder, "model_step.txt", ["time", "i(vcp)", "i(vcn)"]), STEP_START)
    loop_ohm = y.resistance + 4 * y.ideality * params.vt / y.current + 2 * params.source_ohm / (y.beta + 1)
    params.y.thermal_ohm = loop_ohm * (ratio - 1)
    params.y.thermal_hz = 1 / (2 * math.pi * tau)
    params.core.base_ohm = fit.fit_base_ohm(table(folder, "model_trim.txt", ["i-sweep", "i(vcp)", "i(vcn)"]),
                                            params)

    ac = table(folder, "model_top_ac.txt", ["frequency", "vr(outp,outn)", "vi(outp,outn)"])
    response = ac["vr(outp,outn)"] + 1j * ac["vi(outp,outn)"]
    params.poles_hz, params.zeros_hz = fit.fit_response(ac["frequency"], response)
    bandwidth = fit.band_edge(ac["frequency"], response)
    return params, core_rms, bandwidth


def transistor_figures(folder):
    folder = Path(folder)
    dc = table(folder, "model_top_dc.txt", ["v-sweep", "v(outp)", "v(outn)"])
    sweep = dc["v-sweep"]
    if not (np.isclose(sweep[0], -FULL_SCALE) and np.isclose(sweep[-1], FULL_SCALE)):
        raise BenchError("the top's DC sweep does not span full scale")
    out = dc["v(outp)"] - dc["v(outn)"]
    gain = (out[-1] - out[0]) / (2 * FULL_SCALE)

    tran = table(folder, "model_top_tran.txt", ["time", "v(outp)", "v(outn)"])
    start = SETTLE_CYCLES / TONE_HZ
    wave = tran["v(outp)"] - tran["v(outn)"]
    thd = measure.thd_dbc(tran["time"], wave, TONE_HZ, start, MEASURE_CYCLES)
    fundamental = measure.amplitude(tran["time"], wave, TONE_HZ, start, MEASURE_CYCLES)
    return gain, thd, fundamental


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        temp_c = float(env["SIGNOFF_TEMP"])
        write_startup(folder, env["SIGNOFF_HEADER"])
        logs = {name: run_deck(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]) for name in DECKS}

        print("fitting the model", flush=True)
        params, core_rms, bandwidth = fit_params(folder, env["SIGNOFF_CORNER"], temp_c, logs["top"])
        transistor_gain, transistor_thd, transistor_fundamental = transistor_figures(folder)

        model_gain = float(law.gain(params, FULL_SCALE, FULL_SCALE))
        model_thd = float(law.thd_dbc(params, FULL_SCALE, FULL_SCALE, TONE_HZ))
        model_fundamental = float(np.abs(law.spectrum(params, FULL_SCALE, FULL_SCALE, TONE_HZ)[0]))
        offset_sigma = mismatch.offset_sigma(params, FULL_SCALE, range(OFFSET_SEEDS))
        model_bandwidth = fit.band_edge(np.geomspace(1e6, 30e9, 600), law.response(params, np.geomspace(1e6, 30e9, 600)))
    except (BenchError, law.ModelError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (Path(folder) / "model_params.json").write_text(json.dumps(params.to_dict(), indent=1) + "\n")
    figures = {
        "thd_error_db": abs(model_thd - transistor_thd),
        "gain_error_pct": abs(model_gain / transistor_gain - 1) * 100,
        "model_gain_law_pct": abs(model_gain - 1) * 100,
        "model_thd_dbc": model_thd,
        "transistor_thd_dbc": transistor_thd,
        "model_gain": model_gain,
        "transistor_gain": transistor_gain,
        "model_tone_mv": model_fundamental * 1e3,
        "transistor_tone_mv": transistor_fundamental * 1e3,
        "core_fit_rms_pct": core_rms * 100,
        "bandwidth_ghz": bandwidth / 1e9,
        "model_bandwidth_ghz": model_bandwidth / 1e9,
        "input_noise_nv": params.input_noise_nv,
        "offset_sigma_mv": offset_sigma * 1e3,
        "x_resistance_ohm": params.x.resistance,
        "y_resistance_ohm": params.y.resistance,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
