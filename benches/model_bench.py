#!/usr/bin/env python3
"""Error model bench"""
import argparse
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

UNHEATED_DECKS = ["bias_x", "core", "load", "ac"]
LOG_NODES = ("pa", "na", "pb", "nb")
BASE_OHM_MATCH = 0.01
OFFSET_SEEDS = 200
FULL_SCALE = 0.2
TONE_HZ = 100e6
TONE_LOW_HZ = 20e6
SWING_TONES = {"model_tone_0g5.txt": 0.5e9, "model_tone_1g5.txt": 1.5e9, "model_tone_2g5.txt": 2.5e9}
SWING_REFERENCE_HZ = 0.5e9
SWING_CYCLES = 2
ARRAYS = ["y_pair", "diodes", "quad_a", "quad_b", "x_pair", "followers"]
HEATING_ARRAYS = {"y_pair": "y_pair_a", "diodes": "diodes_a"}
SETTLE_CYCLES = 3
MEASURE_CYCLES = 4
LOW_SETTLE_CYCLES = 2
LOW_MEASURE_CYCLES = 3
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


def write_unheated(netlist, folder):
    """Copy of the netlist with selft=0 on every npn13G2 instance; returns its path and the instances' Nx."""
    lines, count, sizes = [], 0, set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if any(word.lower() == "npn13g2" for word in words):
            if not words[0].lower().startswith("x"):
                raise BenchError(f"npn13G2 outside an instance line: {line.strip()}")
            sizes.update(float(match) for match in re.findall(r"\bnx\s*=\s*([0-9.]+)", line, re.IGNORECASE))
            line = re.sub(r"\s+selft\s*=\s*\S+", "", line, flags=re.IGNORECASE) + " selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError(f"{netlist} holds no npn13G2 instance")
    path = Path(folder) / "unheated.spice"
    path.write_text("\n".join(lines) + "\n")
    print(f"self-heating off on {count} npn13G2 instances in {path.name}", flush=True)
    return str(path), sizes


def run_deck(name, folder, header, netlist, values=None):
    template = (ROOT / "benches" / f"model_{name}.sp").read_text()
    deck = template.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", str(ROOT))
    for key, value in (values or {}).items():
        deck = deck.replace(f"@{key}@", f"{value:.9g}")
    left = re.search(r"@[A-Z_]+@", deck)
    if left:
        raise BenchError(f"model_{name}.sp: nothing given for {left.group(0)}")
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


ROWS = {"model_bias.txt": 3, "model_xconv.txt": 25, "model_core.txt": 39, "model_trim_a.txt": 3, "model_trim_b.txt": 3,
        "model_swing.txt": 3, "model_load.txt": 13, "model_top_dc.txt": 9,
        "model_top_slope.txt": 3, "model_log_pa.txt": 3, "model_log_na.txt": 3, "model_log_pb.txt": 3,
        "model_log_nb.txt": 3}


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
    """Every model parameter from the block runs of this corner, without self-heating."""
    folder = Path(folder)
    x = fit.fit_xconv(table(folder, "model_xconv.txt", ["i(vcw)", "i(vcz)", "i(vbxp)", "i(vbxn)", "v(xp)", "v(xn)"]), temp_c)
    sink = fit.fit_sink(table(folder, "model_bias.txt", ["i-sweep", "v(nbias0)"]))
    core_table = table(folder, "model_core.txt", ["i(vtw)", "i(vtz)", "i(vcp)", "i(vcn)", "i(vbyp)", "i(vbyn)", "v(ycp)",
                                                  "v(ycn)", "i(vyt)"])
    y, core, core_rms = fit.fit_core(core_table, x, temp_c)
    load = fit.fit_load(table(folder, "model_load.txt", ["v(id)", "v(coll_p)", "v(coll_n)", "v(outp)", "v(outn)"]))
    load.conductance = fit.fit_conductance(table(folder, "model_swing.txt", ["v-sweep", "i(vcp)", "i(vcn)"]))
    printed = {name: measure.printed_number(top_log, name)
               for name in ("gate_ohm", "x_gate_ohm", "base_shift_a", "base_shift_b", "input_nv")}
    params = law.Params(corner=corner, temp_c=temp_c, x=x, y=y, core=core, load=load,
                        gate_ohm=printed["gate_ohm"], x_gate_ohm=printed["x_gate_ohm"],
                        base_shift=(printed["base_shift_a"], printed["base_shift_b"]),
                        input_noise_nv=printed["input_nv"], sink_gm_over_id=sink)
    params.dac_step = dac_step(*params.base_shift)
    # The Rx fit also holds the pair's own ohmic share, a few ohm in 190.
    params.sheet_ohm = x.resistance / mismatch.rx_squares()

    # Fit Rb on each half's own sweep; the halves are one drawing, so they must agree
    base_ohm = {half: fit.fit_base_ohm(table(folder, f"model_trim_{half}.txt", ["i-sweep", "i(vcp)", "i(vcn)"]),
                                       params, half) for half in fit.HALVES}
    if abs(base_ohm["a"] / base_ohm["b"] - 1) > BASE_OHM_MATCH:
        raise BenchError(f"Rb of the halves differs: {base_ohm['a']:.3f} and {base_ohm['b']:.3f} ohm")
    params.core.base_ohm = (base_ohm["a"] + base_ohm["b"]) / 2

    ac = table(folder, "model_top_ac.txt", ["frequency", "vr(outp,outn)", "vi(outp,outn)"])
    response = ac["vr(outp,outn)"] + 1j * ac["vi(outp,outn)"]
    params.poles_hz, params.zeros_hz, params.response_error = fit.fit_band(ac["frequency"], response)
    bandwidth = fit.band_edge(ac["frequency"], response)

    # Split the response at the Y bases, so the input section acts ahead of the law
    nodes = table(folder, "model_top_ac_nodes.txt", ["frequency", "vr(xdut.ycp,xdut.ycn)", "vi(xdut.ycp,xdut.ycn)"])
    if not np.allclose(nodes["frequency"], ac["frequency"]):
        raise BenchError("the AC runs of the output and of the Y bases differ in frequency")
    entry = nodes["vr(xdut.ycp,xdut.ycn)"] + 1j * nodes["vi(xdut.ycp,xdut.ycn)"]
    params.input_poles_hz, params.input_zeros_hz, input_error = fit.fit_band(ac["frequency"], entry)
    rest = response / law.rational(params.input_poles_hz, params.input_zeros_hz, ac["frequency"])
    params.rest_poles_hz, params.rest_zeros_hz, rest_error = fit.fit_band(ac["frequency"], rest)
    params.response_error = max(params.response_error, input_error, rest_error)
    params.core.log_capacitance = log_capacitance(folder)
    return params, core_rms, bandwidth, base_ohm


def log_capacitance(folder):
    """Mean capacitance (F) of the four log nodes from their AC probes."""
    values = []
    for side in LOG_NODES:
        node = f"xdut.xcore.emit_{side}"
        probe = table(folder, f"model_log_{side}.txt", ["frequency", f"vr({node})", f"vi({node})"])
        values.append(fit.fit_log_capacitance(probe["frequency"], probe[f"vr({node})"] + 1j * probe[f"vi({node})"]))
    return float(np.mean(values))


def dac_step(shift_a, shift_b):
    """Rb times one LSB sink current from the base shifts at codes 64, cal low.

    Half A then sinks 128 LSB on base_pa and 126 on base_na, and half B 127
    on each, so A reads twice the step below B.
    """
    step = (shift_b - shift_a) / 2
    if not step > 0 or abs(shift_b) > 0.2 * step:
        raise BenchError(f"the base shifts at codes 64 ({shift_a * 1e6:.1f} and {shift_b * 1e6:.1f} uV) do not "
                         "show one DAC step between the halves")
    return step


def swing_record(folder, name):
    """Time, differential output and start of the last SWING_CYCLES of one full-scale tone."""
    tran = table(folder, name, ["time", "v(outp)", "v(outn)"])
    return tran["time"], tran["v(outp)"] - tran["v(outn)"], tran["time"][-1] - SWING_CYCLES / SWING_TONES[name]


def swing_tones(folder):
    """Transistor fundamental (V) of every full-scale tone, by frequency."""
    found = {}
    for name, frequency in SWING_TONES.items():
        time, wave, start = swing_record(folder, name)
        found[frequency] = measure.amplitude(time, wave, frequency, start, SWING_CYCLES)
    return found


def swing_thd(folder, name="model_tone_0g5.txt"):
    """Transistor THD (dBc) of one full-scale tone over its last cycles."""
    time, wave, start = swing_record(folder, name)
    return measure.thd_dbc(time, wave, SWING_TONES[name], start, SWING_CYCLES)


def instance_bias(params, follower_current, layout):
    """Current (A) of one instance of each array at +FS X and zero Y, and the instances on a side.

    The Y pairs and the diodes of both halves share one heating term, read
    on half A's arrays; each diode carries the mean of both quads' base
    currents.
    """
    counts = {}
    for name in ARRAYS:
        count_p, count_n = layout.counts[HEATING_ARRAYS.get(name, name)]
        if count_p != count_n:
            raise BenchError(f"the {name} sides hold {count_p} and {count_n} instances")
        counts[name] = count_p
    tail_w, tail_z = params.x.collector_currents(FULL_SCALE, params.vt, source_ohm=params.source_ohm)
    quad_base = (tail_w + tail_z) / (4 * (params.core.beta + 1))
    currents = {
        "y_pair": params.y.current / 2,
        "diodes": params.y.alpha * params.y.current / 2 + quad_base,
        "quad_a": tail_w / 2,
        "quad_b": tail_z / 2,
        "x_pair": params.x.current / 2,
        "followers": follower_current,
    }
    return {name: float(currents[name]) / counts[name] for name in ARRAYS}, counts


def add_heating(params, log, currents, vces, counts, nx):
    """Each array's self-heating from the heat deck's single instances."""
    heating = {}
    for name in ARRAYS:
        vbe_on = measure.printed_number(log, f"{name}_heated")
        vbe_off = measure.printed_number(log, f"{name}_unheated")
        heating[name] = fit.fit_heating(vbe_on, vbe_off, currents[name], vces[name], counts[name], nx)
    params.y.heating = heating["y_pair"]
    params.x.heating = heating["x_pair"]
    params.core.diode_heating = heating["diodes"]
    params.core.quad_a_heating = heating["quad_a"]
    params.core.quad_b_heating = heating["quad_b"]
    params.load.follower_heating = heating["followers"]


def ac_gain(ac, frequency):
    """Gain of the AC run at a frequency inside it, interpolated on log frequency."""
    sweep = ac["frequency"]
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0) or not sweep[0] <= frequency <= sweep[-1]:
        raise BenchError(f"the AC run does not span {frequency:g} Hz")
    value = ac["vr(outp,outn)"] + 1j * ac["vi(outp,outn)"]
    position = np.log(frequency)
    return float(abs(np.interp(position, np.log(sweep), value.real) + 1j * np.interp(position, np.log(sweep), value.imag)))


def tone(folder, name, frequency, settle=SETTLE_CYCLES, cycles=MEASURE_CYCLES):
    """THD (dBc) and fundamental (V) of a transistor tone, read after the settling cycles."""
    tran = table(folder, name, ["time", "v(outp)", "v(outn)"])
    start = settle / frequency
    wave = tran["v(outp)"] - tran["v(outn)"]
    thd = measure.thd_dbc(tran["time"], wave, frequency, start, cycles)
    return thd, measure.amplitude(tran["time"], wave, frequency, start, cycles)


def slope_gain(folder):
    """Gain at Y = 0 from the three-point DC sweep over +-10 mV."""
    dc = table(folder, "model_top_slope.txt", ["v-sweep", "v(outp)", "v(outn)"])
    sweep = dc["v-sweep"]
    if not (np.isclose(sweep[0], -0.01) and np.isclose(sweep[-1], 0.01)):
        raise BenchError("the slope sweep does not span +-10 mV")
    out = dc["v(outp)"] - dc["v(outn)"]
    return float((out[-1] - out[0]) / (sweep[-1] - sweep[0]))


def transistor_figures(folder):
    folder = Path(folder)
    dc = table(folder, "model_top_dc.txt", ["v-sweep", "v(outp)", "v(outn)"])
    sweep = dc["v-sweep"]
    if not (np.isclose(sweep[0], -FULL_SCALE) and np.isclose(sweep[-1], FULL_SCALE)):
        raise BenchError("the top's DC sweep does not span full scale")
    out = dc["v(outp)"] - dc["v(outn)"]
    gain = (out[-1] - out[0]) / (2 * FULL_SCALE)

    thd, fundamental = tone(folder, "model_top_tran.txt", TONE_HZ)
    thd_low, _ = tone(folder, "model_top_low.txt", TONE_LOW_HZ, LOW_SETTLE_CYCLES, LOW_MEASURE_CYCLES)
    ac = table(folder, "model_top_ac.txt", ["frequency", "vr(outp,outn)", "vi(outp,outn)"])

    # Take 1 MHz from the DC slope, because 1 MHz lies far below the thermal pole
    return {"gain": gain, "thd": thd, "fundamental": fundamental, "thd_low": thd_low,
            "gain_1mhz": slope_gain(folder), "unheated_gain_1mhz": ac_gain(ac, 1e6), "gain_1ghz": ac_gain(ac, 1e9)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the error model at the corner that signoff sets, and check it.")
    parser.add_argument("--fit-only", action="store_true",
                        help="write the parameters and skip the transistor tones and the checks")
    fit_only = parser.parse_args(arguments).fit_only
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        temp_c = float(env["SIGNOFF_TEMP"])
        header = env["SIGNOFF_HEADER"]
        write_startup(folder, header)

        # DC fits without self-heating, transistor reference with it
        unheated, sizes = write_unheated(env["SIGNOFF_NETLIST"], folder)
        if len(sizes) != 1:
            raise BenchError(f"npn13G2 instances of Nx {sorted(sizes)}; the thermal pole needs one size")
        logs = {name: run_deck(name, folder, header, unheated) for name in UNHEATED_DECKS}
        logs["top"] = run_deck("top", folder, header, env["SIGNOFF_NETLIST"])

        print("fitting the model", flush=True)
        params, core_rms, bandwidth, base_ohm = fit_params(folder, env["SIGNOFF_CORNER"], temp_c, logs["top"])
        layout = mismatch.Layout.read()
        params.load.follower_current = measure.printed_number(logs["load"], "follower_current")
        currents, counts = instance_bias(params, params.load.follower_current, layout)
        vces = {name: measure.printed_number(logs["top"], f"{name}_vce") for name in ARRAYS}
        values = {f"{name.upper()}_{kind}": source[name] for name in ARRAYS
                  for kind, source in (("AMPS", currents), ("VCE", vces))}
        logs["heat"] = run_deck("heat", folder, header, env["SIGNOFF_NETLIST"], values)
        add_heating(params, logs["heat"], currents, vces, counts, sizes.pop())
        tones = swing_tones(folder)
        params.swing_tau, swing_miss = fit.fit_swing(params, tones, SWING_REFERENCE_HZ, FULL_SCALE, FULL_SCALE)
        (Path(folder) / "model_params.json").write_text(json.dumps(params.to_dict(), indent=1) + "\n")
        if fit_only:
            print("parameters written; the transistor tones and the checks against them were not run (--fit-only)")
            return 0

        logs["tones"] = run_deck("tones", folder, header, env["SIGNOFF_NETLIST"])
        transistor = transistor_figures(folder)

        print("running the law", flush=True)
        model_gain = float(law.gain(params, FULL_SCALE, FULL_SCALE))
        model_thd = float(law.thd_dbc(params, FULL_SCALE, FULL_SCALE, TONE_HZ))
        model_thd_low = float(law.thd_dbc(params, FULL_SCALE, FULL_SCALE, TONE_LOW_HZ))
        model_thd_0g5 = float(law.thd_dbc(params, FULL_SCALE, FULL_SCALE, SWING_REFERENCE_HZ))
        transistor_thd_0g5 = swing_thd(folder)
        model_fundamental = float(np.abs(law.spectrum(params, FULL_SCALE, FULL_SCALE, TONE_HZ)[0]))
        model_gain_1mhz = law.small_signal_gain(params, FULL_SCALE, 1e6)
        model_gain_1ghz = law.small_signal_gain(params, FULL_SCALE, 1e9)
        offset_sigma = mismatch.offset_sigma(params, FULL_SCALE, range(OFFSET_SEEDS), layout)
        model_bandwidth = fit.band_edge(np.geomspace(1e6, 30e9, 600), law.response(params, np.geomspace(1e6, 30e9, 600)))
        swing_pole = params.swing_tau * law.tone_power(params, FULL_SCALE, 2.5e9)
        droops = {}
        for frequency in (1.5e9, 2.5e9):
            model_ratio = (abs(law.spectrum(params, FULL_SCALE, FULL_SCALE, frequency)[0])
                           / abs(law.spectrum(params, FULL_SCALE, FULL_SCALE, SWING_REFERENCE_HZ)[0]))
            droops[frequency] = (model_ratio, tones[frequency] / tones[SWING_REFERENCE_HZ])
    except (BenchError, law.ModelError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "thd_error_db": abs(model_thd - transistor["thd"]),
        "thd_error_low_db": abs(model_thd_low - transistor["thd_low"]),
        "gain_error_pct": abs(model_gain / transistor["gain"] - 1) * 100,
        "model_gain_law_pct": abs(model_gain - 1) * 100,
        "model_thd_dbc": model_thd,
        "transistor_thd_dbc": transistor["thd"],
        "tone_low_mhz": TONE_LOW_HZ / 1e6,
        "model_thd_low_dbc": model_thd_low,
        "transistor_thd_low_dbc": transistor["thd_low"],
        "model_gain": model_gain,
        "transistor_gain": transistor["gain"],
        "model_gain_1mhz": model_gain_1mhz,
        "transistor_gain_1mhz": transistor["gain_1mhz"],
        "transistor_unheated_gain_1mhz": transistor["unheated_gain_1mhz"],
        "model_gain_1ghz": model_gain_1ghz,
        "transistor_gain_1ghz": transistor["gain_1ghz"],
        "model_tone_mv": model_fundamental * 1e3,
        "transistor_tone_mv": transistor["fundamental"] * 1e3,
        "core_fit_rms_pct": core_rms * 100,
        "bandwidth_ghz": bandwidth / 1e9,
        "model_bandwidth_ghz": model_bandwidth / 1e9,
        "input_noise_nv": params.input_noise_nv,
        "offset_sigma_mv": offset_sigma * 1e3,
        "swing_pole_ps": swing_pole * 1e12,
        "swing_fit_miss_pct": swing_miss * 100,
        "model_tone_1g5_over_0g5": droops[1.5e9][0],
        "transistor_tone_1g5_over_0g5": droops[1.5e9][1],
        "model_tone_2g5_over_0g5": droops[2.5e9][0],
        "transistor_tone_2g5_over_0g5": droops[2.5e9][1],
        "x_resistance_ohm": params.x.resistance,
        "y_resistance_ohm": params.y.resistance,
        "base_ohm_a": base_ohm["a"],
        "base_ohm_b": base_ohm["b"],
        "log_capacitance_ff": params.core.log_capacitance * 1e15,
        "model_thd_0g5_dbc": model_thd_0g5,
        "transistor_thd_0g5_dbc": transistor_thd_0g5,
        "dac_step_uv": params.dac_step * 1e6,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
