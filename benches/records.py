#!/usr/bin/env python3
"""Long records on the error model"""
import argparse
import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import model  # noqa: E402
from model import eye as pam4  # noqa: E402
from model import law, mismatch, trim  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ci_report  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLD, HOT = "tt_cold", "tt_hot"
FULL_SCALE = 0.2
TONE_HZ = 100e6
OFFSET_LIMIT_MV = 6.0
THD_LIMIT_DBC = -40.0
SEEDS = range(500)
SPEC_COMPARATOR_SIGMA_MV = 2.0

# X after the +FS trim for THD against X, as fractions of FS; FS/4 is printed and not judged
THD_X_LEVELS = (0.25, 0.5, 1.0)
THD_X_LABELS = {0.25: "FS/4", 0.5: "FS/2", 1.0: "FS"}
THD_X_JUDGED = (0.5, 1.0)

# The trim model starts numpy's generator from the seed just as the mismatch draw does, so
# its DAC and comparator draws take seeds from here up to keep the two sets of numbers apart.
DAC_SEED_BASE = 100000

TWO_TONE_HZ = (95e6, 105e6)
TWO_TONE_POINTS = 4000
SYMBOL_RATES = (5e9, 10e9, 20e9)
SAMPLES_PER_SYMBOL = 32
EYE_DELAY_SYMBOLS = 4
LEVELS_V = pam4.pam4_levels(FULL_SCALE)
NOISE_SEED = 1
X_POINTS = (-1.0, -0.5, 0.0, 0.5, 1.0)
X_LABELS = {-1.0: "−FS", -0.5: "−FS/2", 0.0: "0", 0.5: "+FS/2", 1.0: "+FS"}
THD_LEVELS_MVPPD = (50, 100, 200, 300, 400, 600)

# Transistor figures from committed runs, not rerun here
CI_RUN = ROOT / "doc" / "runs" / "ci.md"
CI_VALUES = ROOT / "doc" / "runs" / "ci_values.csv"
CI_CONFIGURATION = "apace_quad"
CI_SAMPLES = 20
MISMATCH_THD_RUN = ROOT / "doc" / "runs" / "mismatch_thd.md"
HALF_X_THD_RUN = ROOT / "doc" / "runs" / "mismatch_thd_half_x.md"
THD_ROW = "thd_mismatch"
CURVES_RUN = ROOT / "doc" / "runs" / "curves.md"
EYE_RUN = ROOT / "doc" / "runs" / "eye.md"
EYE_FIGURES = ("transistor_eye_height_mv", "model_eye_height_mv", "transistor_rlm", "model_rlm")


class RecordError(Exception):
    pass


# Readers

def period_lines(wave):
    """Complex amplitude of every bin of one period of uniform samples."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 16 or not np.all(np.isfinite(wave)):
        raise RecordError("a period needs 16 finite samples or more")
    return np.fft.rfft(wave) * 2 / wave.size


def im3_dbc(lines, low_bin, high_bin):
    """Larger third-order product (2f1 - f2 or 2f2 - f1) against the smaller tone, dBc."""
    lines = np.abs(np.asarray(lines))
    if not 0 < 2 * low_bin - high_bin < low_bin < high_bin or 2 * high_bin - low_bin >= lines.size:
        raise RecordError(f"tones in bins {low_bin} and {high_bin} leave no room for their products")
    tone = min(lines[low_bin], lines[high_bin])
    if not tone > 0:
        raise RecordError("a tone is missing from the output")
    product = max(lines[2 * low_bin - high_bin], lines[2 * high_bin - low_bin])
    return float(20 * np.log10(product / tone))


def summary(values, limit, magnitude=False):
    """Worst, mean, sigma and the count within limit; magnitude judges |value| against limit."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RecordError("a summary needs two finite values or more")
    judged = np.abs(values) if magnitude else values
    worst = values[int(np.argmax(judged))]
    return {"worst": float(worst), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "passed": int(np.sum(judged <= limit)), "count": int(values.size)}


def curves_thd(path=CURVES_RUN):
    """Transistor THD at tt against the Y level (mVppd) from the curves run's write-up."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text()
    values = {}
    for level in THD_LEVELS_MVPPD:
        found = re.findall(rf"^\| curve_thd_{level}mv \|.*\| tt (\S+) \|\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{path}: expected one curve_thd_{level}mv row")
        values[level] = float(found[0])
    return values


def write_up(path):
    """Text of an extra run's write-up and its source: the run's command, date, exit status and path."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text()
    run = re.findall(r"^Written by benches/extra_report\.py from the run `([^`]+)` of (\S+)\. ", text, re.MULTILINE)
    status = re.findall(r"^The signoff sim run ended with exit status (\d+)\.$", text, re.MULTILINE)
    if len(run) != 1 or len(status) != 1:
        raise RecordError(f"{path}: expected one 'Written by' line and one exit status line")
    return text, {"command": run[0][0], "date": run[0][1], "status": int(status[0]),
                  "path": path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}


def extra_run_samples(path, row=THD_ROW, count=CI_SAMPLES):
    """Every sample's value of one row in an extra run's write-up, with the run's command, date and exit status."""
    text, source = write_up(path)
    found = re.findall(rf"^\| {re.escape(row)} \|[^|]*\|[^|]*\|[^|]*\|[^|]*\| (.*) \|\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{path}: expected one '{row}' row in the table of each run, found {len(found)}")
    values = {}
    for place in found[0].split(", "):
        match = re.fullmatch(r"\S+(?: \S+=\S+)* sample (\d+) (\S+)", place)
        if not match:
            raise RecordError(f"{path}: unreadable run {place!r} in row {row}")
        sample = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{path}: sample {sample} of row {row} is not a number: {match[2]!r}") from None
        if sample in values or not math.isfinite(value):
            raise RecordError(f"{path}: sample {sample} of row {row} is repeated or not finite")
        values[sample] = value
    if sorted(values) != list(range(1, count + 1)):
        raise RecordError(f"{path}: row {row} holds {len(values)} of its {count} samples")
    return {"values": [values[sample] for sample in sorted(values)], **source}


def eye_run(path=EYE_RUN, corners=CORNERS):
    """The eye bench's figures at every corner from the write-up of make eye, with its command, date and exit status."""
    text, source = write_up(path)
    header = re.findall(r"^\| figure \| (.*) \|$", text, re.MULTILINE)
    if len(header) != 1:
        raise RecordError(f"{path}: expected one figure table")
    runs = header[0].split(" | ")
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise RecordError(f"{path}: the figure table has no run at {', '.join(missing)}")
    values = {corner: {} for corner in corners}
    for name in EYE_FIGURES:
        found = re.findall(rf"^\| {name} \| (.*) \|$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{path}: expected one line of {name}, found {len(found)}")
        cells = found[0].split(" | ")
        if len(cells) != len(runs):
            raise RecordError(f"{path}: the line of {name} has {len(cells)} cells for {len(runs)} runs")
        for corner in corners:
            try:
                values[corner][name] = float(cells[runs.index(corner)])
            except ValueError:
                raise RecordError(f"{path}: {name} at {corner} is not a number: {cells[runs.index(corner)]!r}") from None
    return {"values": values, **source}


def thd_samples(path):
    """Worst THD, its count above the limit and its source from a THD write-up over the samples."""
    run = extra_run_samples(path)
    values = np.array(run["values"])
    source = (f"thd bench, {values.size} samples at tt, `{run['command']}` of {run['date']}, exit status "
              f"{run['status']}, {run['path']}")
    return {"worst": float(values.max()), "above": int(np.sum(values > THD_LIMIT_DBC)), "count": int(values.size),
            "source": source}


def transistor_figures(values=CI_VALUES, report=CI_RUN, thd_full=MISMATCH_THD_RUN, thd_half=HALF_X_THD_RUN):
    """Worst (and rms) over the mismatch samples at tt of the committed CI run, each with its source."""
    try:
        run = f"CI run of {ci_report.read_commit(report)}"
        records = ci_report.read_ci_values(values)

        def worst(row):
            return ci_report.worst_and_rms(ci_report.sampled(records, CI_CONFIGURATION, row, "tt", CI_SAMPLES))

        after, _ = worst("offset_mismatch")
        zero, zero_rms = worst("offset_zero_x")
        minus, minus_rms = worst("offset_negative_x")
        cold, _ = worst("trim_drift_cold")
        hot, _ = worst("trim_drift_hot")
    except ci_report.ReportError as error:
        raise RecordError(str(error)) from None
    thd = thd_samples(thd_full)
    samples = f"{CI_SAMPLES} samples"
    return {
        "offset_after_trim_mv": (after, f"cal bench, {samples} at tt, {run}"),
        "thd_after_trim_dbc": (thd["worst"], thd["source"]),
        "thd_full_x": thd,
        "thd_half_x": thd_samples(thd_half),
        "offset_x0_mv": (zero, f"{mv(zero_rms, 1)} rms, cal bench stretch row, {samples} at tt, {run}"),
        "offset_minus_fs_mv": (minus, f"{mv(minus_rms, 1)} rms, cal bench stretch row, {samples} at tt, {run}"),
        "drift_cold_mv": (cold, f"drift bench, {samples}, {run}"),
        "drift_hot_mv": (hot, f"drift bench, {samples}, {run}"),
    }


# Parameters

def find_params(folder, corner):
    """model_params.json of one corner of a model bench run."""
    found = sorted(Path(folder).glob(f"**/{corner}/model_params.json"))
    if len(found) != 1:
        raise RecordError(f"expected one model_params.json for {corner} under {folder}, found {len(found)}")
    return model.load(found[0])


def bench_cpu(folder, corner):
    """CPU seconds that the model bench's decks took at one corner, from its log."""
    found = sorted(Path(folder).glob(f"**/model/{corner}/command.log"))
    if len(found) != 1:
        raise RecordError(f"expected one model bench log for {corner}, found {len(found)}")
    text = found[0].read_text()
    times = re.findall(r"took ([0-9.]+) s of CPU", text)
    decks = re.findall(r"^running model_\w+\.sp", text, re.MULTILINE)
    if not decks or len(times) != len(decks):
        raise RecordError(f"{found[0]}: {len(decks)} decks ran and {len(times)} gave their time")
    return sum(float(value) for value in times)


# Two-tone IM3

def two_tone_lines(params, vx, amplitude, low_hz, high_hz, points=TWO_TONE_POINTS):
    """Output lines over one common period of two tones of the given peak each, poles applied."""
    base = math.gcd(int(low_hz), int(high_hz))
    time = np.arange(points) / (points * base)
    vy = amplitude * (np.sin(2 * np.pi * low_hz * time) + np.sin(2 * np.pi * high_hz * time))
    wave = law.output(params, vx, vy, tone_hz=base)
    lines = period_lines(wave)
    return lines * law.response(params, np.arange(lines.size) * base), int(low_hz // base), int(high_hz // base)


def record_im3(params):
    lines, low_bin, high_bin = two_tone_lines(params, FULL_SCALE, FULL_SCALE / 2, *TWO_TONE_HZ)
    return im3_dbc(lines, low_bin, high_bin)


# PAM4 eyes

def pam4_record(params, symbol_rate, symbols, noise_seed=NOISE_SEED):
    """One settled period of the output for a repeating symbol pattern, with the input noise."""
    step = 1 / (symbol_rate * SAMPLES_PER_SYMBOL)
    vy = np.tile(np.repeat(LEVELS_V[symbols], SAMPLES_PER_SYMBOL), 2)
    time = np.arange(vy.size) * step

    # Add the input noise flat up to the sampling Nyquist frequency
    if math.isfinite(params.input_noise_nv):
        sigma = params.input_noise_nv * 1e-9 * math.sqrt(1 / (2 * step))
        vy = vy + np.random.default_rng(noise_seed).normal(0.0, sigma, vy.size)

    # Run two periods and keep the second, after the poles have forgotten the start
    wave = law.waveform(params, FULL_SCALE, vy, time, tone_hz=1 / (vy.size * step))
    return wave[vy.size // 2:]


def periodic_eye(wave, symbols, samples_per_symbol=SAMPLES_PER_SYMBOL, max_delay_symbols=EYE_DELAY_SYMBOLS):
    """Eye of one period of a repeating record, every symbol read once at every delay."""
    symbols = np.asarray(symbols)
    wave = np.asarray(wave, dtype=float)
    if wave.size != symbols.size * samples_per_symbol:
        raise RecordError(f"{wave.size} samples do not hold {symbols.size} symbols of {samples_per_symbol}")

    # Append the first symbols again, because the period wraps round
    wrapped = np.concatenate([wave, wave[:max_delay_symbols * samples_per_symbol]])
    return pam4.eye_figures(wrapped, np.concatenate([symbols, symbols[:max_delay_symbols]]), samples_per_symbol,
                           0, max_delay_symbols)


def record_eye(params, symbol_rate, symbols):
    wave = pam4_record(params, symbol_rate, symbols)
    reading = periodic_eye(wave, symbols)
    return {"height_mv": reading.height * 1e3, "rlm": reading.rlm, "delay": reading.delay,
            "wave": wave, "levels": reading.levels}


# Trim

class Transfer:
    """The nominal die's output at +FS X against the diode-base shift, and its inverse."""

    def __init__(self, params, span=0.015, points=6001):
        self.params = params
        self.middle = params.base_shift
        self.shifts = self.middle + np.linspace(-span, span, points)
        self.outputs = np.asarray(law.offset(params, FULL_SCALE, base_shift=self.shifts))
        if not np.all(np.diff(self.outputs) < 0):
            raise RecordError("the output does not fall steadily with the base shift")
        self.at_middle = float(law.offset(params, FULL_SCALE, base_shift=self.middle))

    def shift_for(self, change_v):
        """Shift that moves the nominal output by change_v from its value at code 64."""
        target = self.at_middle + np.asarray(change_v, dtype=float)
        if np.any(target > self.outputs[0]) or np.any(target < self.outputs[-1]):
            raise RecordError("a DAC output lies outside the shift grid")
        return np.interp(target, self.outputs[::-1], self.shifts[::-1])

    def slope(self, step=1e-4):
        """Output change per volt of shift at code 64."""
        ends = law.offset(self.params, FULL_SCALE, base_shift=self.middle + np.array([-step, step]))
        return float((ends[1] - ends[0]) / (2 * step))


def dac_shifts(transfer, die):
    """Base shift at every code after the trim (cal low), and the shift that the cal unit adds."""
    after = transfer.shift_for(np.asarray(die.shift_mv) * 1e-3)
    unit = float(transfer.shift_for(-die.half_step_mv * 1e-3)) - transfer.middle
    return after, unit


def trim_one(params, shifts, seed, layout):
    """Trim one die on the model and read it after the trim; shifts holds each die's DAC shifts and cal unit."""
    offsets = mismatch.draw(params, seed, layout)
    after, unit, comparator_mv = shifts
    levels = np.asarray(law.offset(params, FULL_SCALE, base_shift=after + unit, offsets=offsets)) * 1e3 + comparator_mv
    code = trim.run_sar(levels)
    shift = float(after[code])
    return {
        "seed": seed, "code": code, "shift": shift, "offsets": offsets,
        "before_mv": float(law.offset(params, FULL_SCALE, base_shift=params.base_shift, offsets=offsets)) * 1e3,
        "after_mv": float(law.offset(params, FULL_SCALE, base_shift=shift, offsets=offsets)) * 1e3,
    }


def die_shifts(transfer, dac, seeds, comparator_sigma_mv):
    """DAC shifts of every seed's drawn DAC on one corner's transfer, with its comparator offset."""
    values = {}
    for seed in seeds:
        die = trim.draw_die(DAC_SEED_BASE + seed, dac, comparator_sigma_mv)
        after, unit = dac_shifts(transfer, die)
        values[seed] = (after, unit, die.comparator_mv)
    return values


def record_trim(params, shifts, layout, levels=(1.0,), against_x=False, known=None):
    """Trim every seed at one corner on that corner's own DAC shifts, with THD at each X level after it.

    known maps (seed, code, level) to a THD already computed on the same
    parameters, because a die that ends on the same code has the same THD.
    """
    known = {} if known is None else known
    dies = []
    for index, (seed, die_shift) in enumerate(shifts.items()):
        die = trim_one(params, die_shift, seed, layout)
        die["thd_x"] = {}
        for level in levels:
            key = (seed, die["code"], level)
            if key not in known:
                known[key] = law.thd_dbc(params, level * FULL_SCALE, FULL_SCALE, TONE_HZ, base_shift=die["shift"],
                                         offsets=die["offsets"])
            die["thd_x"][level] = known[key]
        if 1.0 in die["thd_x"]:
            die["thd_dbc"] = die["thd_x"][1.0]
        if against_x:
            vx = np.array(X_POINTS) * FULL_SCALE
            die["x_mv"] = np.asarray(law.offset(params, vx, base_shift=die["shift"], offsets=die["offsets"])) * 1e3
        dies.append(die)
        if (index + 1) % 100 == 0:
            print(f"  {params.corner}: {index + 1} dies trimmed", flush=True)
    return dies


def trim_results(dies):
    offsets = summary([die["after_mv"] for die in dies], OFFSET_LIMIT_MV, magnitude=True)
    before = summary([die["before_mv"] for die in dies], OFFSET_LIMIT_MV, magnitude=True)
    result = {"offset": offsets, "before": before, "count": len(dies)}
    if "thd_dbc" in dies[0]:
        result["thd"] = summary([die["thd_dbc"] for die in dies], THD_LIMIT_DBC)
        good = [abs(die["after_mv"]) <= OFFSET_LIMIT_MV and die["thd_dbc"] <= THD_LIMIT_DBC for die in dies]
        result["yield"] = int(sum(good))
    return result


def thd_against_x(dies):
    """Worst, mean and count within the limit of the THD at each X level over the dies."""
    return {level: summary([die["thd_x"][level] for die in dies], THD_LIMIT_DBC) for level in dies[0]["thd_x"]}


def offset_sources(params, dies):
    """Offset sigma (mV) at X = 0 from each group of a die's offsets alone; the trim has no hold there."""
    from dataclasses import fields

    sigmas = {}
    for name in (field.name for field in fields(law.Offsets)):
        values = [float(law.offset(params, 0.0, offsets=law.Offsets(**{name: getattr(die["offsets"], name)})))
                  for die in dies]
        sigmas[name] = float(np.std(values, ddof=1)) * 1e3
    return sigmas


def record_drift(params_tt, params_t, dies, layout):
    """Offset at another temperature with the tt code held; the DAC's shift scales as Rb times its current."""
    scale = params_t.base_shift / params_tt.base_shift
    values = [float(law.offset(params_t, FULL_SCALE, base_shift=die["shift"] * scale,
                               offsets=mismatch.draw(params_t, die["seed"], layout))) * 1e3 for die in dies]
    return summary(values, OFFSET_LIMIT_MV, magnitude=True), scale


def trim_source(corner):
    """Command that wrote a corner's trim parameter file, from its first line."""
    path = trim.params_path(corner)
    found = re.match(r"# generated by (.+?) \(", path.read_text().splitlines()[0])
    if not found:
        raise RecordError(f"{path}: the first line names no generator command")
    return f"{path.relative_to(ROOT)}, `{found[1]}`"


def record_trims(params, layout, figures, seeds=SEEDS):
    """Trim the seeds at every corner with its own DAC table, once with its comparator sigma and once with 2 mV.

    Fills figures with the DAC figures at tt, the trim results and the THD
    against X, and returns the dies of the corner's own sigma.
    """
    tables = {corner: trim.params_path(corner) for corner in CORNERS}
    transfer = Transfer(params["tt"])
    dac = trim.read_dac(tables["tt"])
    nominal = dac_shifts(transfer, trim.Die(0, 0.0, dac.shift_mv, dac.half_step_mv, 0.0))[0]
    sink_ua = trim.read_values(tables["tt"]).get("sink_current_ua", math.nan)
    if not sink_ua > 0:
        raise RecordError(f"{tables['tt']} holds no LSB sink current")
    figures["dac"] = {"slope": transfer.slope(), "code_uv": float(nominal[0] - nominal[-1]) / 127 * 1e6,
                      "unit_uv": params["tt"].core.base_ohm * sink_ua}
    figures["trim"], figures["thd_x"], figures["comparator"] = {}, {}, {}
    dies = {}
    for corner in CORNERS:
        dac = trim.read_dac(tables[corner])
        own = trim.read_comparator_sigma(tables[corner])
        figures["comparator"][corner] = own
        transfer = Transfer(params[corner])
        known = {}
        results = {}
        for name, sigma in (("own", own), ("spec", SPEC_COMPARATOR_SIGMA_MV)):
            shifts = die_shifts(transfer, dac, seeds, sigma)
            levels = THD_X_LEVELS if name == "own" else (1.0,)
            trimmed = record_trim(params[corner], shifts, layout, levels, against_x=corner == "tt" and name == "own",
                                  known=known)
            if name == "own":
                dies[corner] = trimmed
                figures["thd_x"][corner] = thd_against_x(trimmed)
            result = results[name] = trim_results(trimmed)
            print(f"  {corner}, comparator sigma {sigma:.2f} mV: offset after {result['offset']['worst']:.2f} mV "
                  f"worst, sigma {result['offset']['sigma']:.3f} mV; THD {result['thd']['worst']:.2f} dBc worst; "
                  f"yield {result['yield']} of {result['count']}", flush=True)
            if result["yield"] < result["count"]:
                figures["misses"].append(f"Trim yield at {corner} with a {mv(sigma)} mV comparator sigma: "
                                         f"{result['count'] - result['yield']} of {result['count']} dies miss 6 mV "
                                         "or −40 dBc after the trim (model).")
        figures["trim"][corner] = results
        for level, result in figures["thd_x"][corner].items():
            above = result["count"] - result["passed"]
            print(f"  {corner}, X = {THD_X_LABELS[level]}: THD worst {result['worst']:.2f} dBc, "
                  f"{above} of {result['count']} above −40 dBc", flush=True)
            if above and level in THD_X_JUDGED:
                figures["misses"].append(f"THD at X = {THD_X_LABELS[level]} after the +FS trim at {corner}: {above} of "
                                         f"{result['count']} dies above −40 dBc, worst {mv(result['worst'])} dBc (model).")
    return dies


# Write-up

def corner_names(root=ROOT):
    """Process, supply and temperature of every corner that the model bench can run."""
    import tomllib

    names = {}
    for path in (root / "signoff" / "apace_quad.limits.toml", root / "benches" / "extra.toml"):
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            names[corner["name"]] = f"{corner['process']}, {corner['vdd']:g} V, {mv(corner['temp'], 0)} °C"
    return names


def mv(value, digits=2):
    return f"{value:.{digits}f}".replace("-", "−")


def count(result, what="passed"):
    return f"{result[what]} of {result['count']}"


def write_report(path, figures, date, status, cpu):
    corners = corner_names()
    lines = [
        "<!-- Generated by benches/records.py through make records. -->",
        "# Records on the error model",
        "",
        "These records run on the Python error model in model/ alone, with no transistor simulation over "
        f"seeds. The model bench fitted the parameters at each corner from block simulations (`signoff sim "
        f"benches/extra.toml model --corner {','.join(CORNERS + (COLD, HOT))} --samples 0 -j 2 --out "
        f"build/extra/model`), and benches/records.py then read model_params.json of each run. `make records` "
        f"was run on {date}. {status}",
        "",
        "Every figure marked model comes from the model. The transistor figures beside them come from "
        "committed runs and were not rerun. Full scale (FS) is 400 mVppd, and the seeds are fixed.",
        "",
        "| corner | process, supply, temperature | CPU time of the model bench's decks (s) |",
        "|---|---|---|",
    ]
    for corner in CORNERS + (COLD, HOT):
        lines.append(f"| {corner} | {corners.get(corner, 'not in the configuration')} | {cpu['bench'][corner]:.0f} |")
    lines += ["", f"The records themselves took {cpu['records']:.0f} s of CPU.", ""]

    # IM3 and THD against level
    lines += [
        "## Two-tone IM3",
        "",
        f"Two tones at {TWO_TONE_HZ[0] / 1e6:g} and {TWO_TONE_HZ[1] / 1e6:g} MHz of {FULL_SCALE * 1e3 / 2:g} mV peak "
        "each, which together reach 400 mVppd, drive Y with X at +FS and the code at 64. The model solves one "
        "common period with the Y pair's self-heating lag and applies its poles to every line. IM3 is the larger "
        "product at 2f1 − f2 or 2f2 − f1 against the smaller tone.",
        "",
        "| corner | IM3, model (dBc) |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {mv(figures['im3'][corner], 1)} |" for corner in CORNERS]
    lines += [
        "",
        "No transistor run gives IM3. For a cubic law, IM3 lies 9.5 dB above the third harmonic of one tone of "
        f"the same amplitude. The transistor THD at 200 mVppd below ({mv(figures['thd_level'][200][1], 1)} dBc) "
        "also holds the second harmonic, so for a cubic law the transistors' IM3 at tt would be at most "
        f"{mv(figures['thd_level'][200][1] + 20 * math.log10(3), 1)} dBc.",
        "",
        "| Y level (mVppd) | THD at tt, model (dBc) | THD at tt, transistors (dBc) | difference (dB) |",
        "|---|---|---|---|",
    ]
    for level, (model_thd, transistor_thd) in figures["thd_level"].items():
        lines.append(f"| {level} | {mv(model_thd, 1)} | {mv(transistor_thd, 1)} | {mv(model_thd - transistor_thd, 1)} |")
    lines += ["", "The transistor column is the curves run (doc/runs/curves.md), X at +FS and the code at 64.", ""]

    # PAM4 eyes
    noise = figures["noise"]
    lines += [
        "## PAM4 eyes",
        "",
        f"A PRBS9 (x^9 + x^5 + 1, seed state {pam4.PRBS_SEED:#05x}) is Gray-coded into {figures['symbols']} PAM4 "
        "symbols at 400 mVppd on Y (levels ±200 and ±66.7 mV), with X at +FS. The symbols are ideal steps "
        f"sampled {SAMPLES_PER_SYMBOL} times per symbol. The pattern is repeated twice through the static law "
        "with the self-heating lag and through the fitted poles (model.law.waveform), and the second period is "
        f"read. {noise} Every eye is read at the one sampling delay that opens the smallest eye most. "
        "The inner eye height is the lowest sample of the upper level less the highest sample of the lower "
        "level, and a negative height means a closed eye. RLM is the ratio of level mismatch of IEEE Std 802.3, "
        "Annex 120D, 120D.3.1.2, from the four mean levels (1 for equal spacing).",
        "",
        "| symbol rate (GBd) | " + " | ".join(f"eye height, {corner} (mV) | RLM, {corner}" for corner in CORNERS) + " |",
        "|---|" + "---|---|" * len(CORNERS),
    ]
    for rate in SYMBOL_RATES:
        cells = []
        for corner in CORNERS:
            eye = figures["eyes"][corner][rate]
            cells += [mv(eye["height_mv"], 1), f"{eye['rlm']:.3f}"]
        lines.append(f"| {rate / 1e9:g} | " + " | ".join(cells) + " |")
    for rate in SYMBOL_RATES:
        closed = [corner for corner in CORNERS if figures["eyes"][corner][rate]["height_mv"] <= 0]
        if closed:
            where = closed[0] if len(closed) == 1 else f"{', '.join(closed[:-1])} and {closed[-1]}"
            lines += ["", f"The eye is closed at {rate / 1e9:g} GBd at {where}."]
    eye_bench = figures["eye_bench"]
    lines += [
        "",
        "The eye bench runs the whole circuit on transistors after its trim, with the first 256 symbols of the same "
        "sequence at 10 GBd and 24 ps edges (20 to 80 %), 100 fF on each output, and reads the model fitted at the "
        "same corner with the same drive. It starts from rest rather than from a repeating pattern and carries no "
        "noise, so its model figures differ from the table above. Its figures come from "
        f"`{eye_bench['command']}` of {eye_bench['date']} (exit status {eye_bench['status']}, {eye_bench['path']}); "
        "CI judges the two differences at tt as rows of the project's own (10 % and 0.01).",
        "",
        "| figure at 10 GBd, eye bench | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for label, name, digits in (("eye height, transistors (mV)", "transistor_eye_height_mv", 1),
                                ("eye height, model (mV)", "model_eye_height_mv", 1),
                                ("RLM, transistors", "transistor_rlm", 3), ("RLM, model", "model_rlm", 3)):
        lines.append(f"| {label} | " + " | ".join(mv(eye_bench["values"][corner][name], digits) for corner in CORNERS)
                     + " |")
    lines += ["", "![PAM4 eye at 10 GBd, tt, model](../plots/pam4_eye.png)", ""]

    # Trim
    trim_figures = figures["trim"]
    dac = figures["dac"]
    lines += [
        "## Offset and THD after the trim",
        "",
        f"Each of {len(SEEDS)} seeds (0 to {len(SEEDS) - 1}) draws a die's mismatch with model.mismatch. Its trim "
        f"DAC and comparator offset are drawn by model/trim.py from seed {DAC_SEED_BASE} plus the same number, "
        "because both draws start numpy's generator from their seed. The SAR of model/trim.py then runs on the "
        "model's output at +FS X with cal high, and the offset and the THD at 100 MHz (400 mVppd on Y, +FS X) "
        "are read with cal low at the final code.",
        "",
        "Each corner's trim parameters come from its own file, model/trim_CORNER.csv, which "
        "benches/trim_params.py wrote from that corner's transistor runs: the DAC table of benches/dac_codes.sp "
        "and the comparator's input offset sigma over the comparator bench's 40 mismatch samples. Every die is "
        "trimmed twice, with that sigma and with the specification's 2 mV, from the same normal draws.",
        "",
        "| corner | comparator sigma, transistors (mV) | source |",
        "|---|---|---|",
    ]
    for corner in trim_figures:
        lines.append(f"| {corner} | {mv(figures['comparator'][corner], 3)} | {trim_source(corner)} |")
    lines += [
        "",
        "The DAC table gives the output at +FS X at every code, against code 64. The model needs the "
        "diode-base shift (base_p − base_n) instead. The nominal die's output at +FS X at the corner is "
        "computed against the shift, around the shift that the model bench measured at code 64 with cal low, "
        "and each code's shift is the one at which that output has moved by the corner's table value. The cal "
        "unit's shift is found the same way from the half step, and is added during the search. The table's "
        "nonlinearity and each die's sink errors are carried over. At tt the model's output falls by "
        f"{mv(-dac['slope'], 3)} V per volt of shift at code 64, and one code moves the shift by "
        f"{mv(dac['code_uv'], 1)} µV on average. As a check, one code moves one LSB sink current of the trim "
        "DAC's subcircuit from base_n to base_p, which changes the shift by twice Rb times that current. The "
        f"fitted Rb times the DAC table's LSB sink current is {mv(dac['unit_uv'], 1)} µV, and twice that lies "
        f"{mv(abs(dac['code_uv'] / (2 * dac['unit_uv']) - 1) * 100, 1)} % "
        "from the converted step.",
        "",
    ]
    header = []
    for corner in trim_figures:
        header += [f"{corner}, model, {mv(figures['comparator'][corner], 2)} mV",
                   f"{corner}, model, {mv(SPEC_COMPARATOR_SIGMA_MV, 0)} mV"]
    lines += [
        "| figure | limit | " + " | ".join(header) + " | transistors |",
        "|---|---|" + "---|" * len(header) + "---|",
    ]

    def row(name, limit, cell, reference=""):
        cells = [cell(trim_figures[corner][sigma]) for corner in trim_figures for sigma in ("own", "spec")]
        return f"| {name} | {limit} | " + " | ".join(cells) + f" | {reference} |"

    transistor = figures["transistor"]
    offset_reference, offset_source = transistor["offset_after_trim_mv"]
    thd_reference, thd_source = transistor["thd_after_trim_dbc"]
    lines += [
        row("offset before the trim, code 64, sigma (mV)", "", lambda result: mv(result["before"]["sigma"])),
        row("offset after the trim, worst (mV)", "≤ 6", lambda result: mv(result["offset"]["worst"]),
            f"{mv(offset_reference)} worst of 20 ({offset_source})"),
        row("offset after the trim, mean (mV)", "", lambda result: mv(result["offset"]["mean"], 3)),
        row("offset after the trim, sigma (mV)", "", lambda result: mv(result["offset"]["sigma"], 3)),
        row("dies within 6 mV", "", lambda result: count(result["offset"])),
        row("THD after the trim, worst (dBc)", "≤ −40", lambda result: mv(result["thd"]["worst"]),
            f"{mv(thd_reference, 1)} worst of 20 ({thd_source})"),
        row("THD after the trim, mean (dBc)", "", lambda result: mv(result["thd"]["mean"])),
        row("THD after the trim, sigma (dB)", "", lambda result: mv(result["thd"]["sigma"], 3)),
        row("dies within −40 dBc", "", lambda result: count(result["thd"])),
        row("yield, both limits", "", lambda result: f"{result['yield']} of {result['count']}"),
        "",
        "![Offset before and after the trim at tt, model](../plots/trim_histogram.png)",
        "",
    ]

    # THD against X
    half = figures["transistor"]["thd_half_x"]
    lines += [
        "## THD against X after the +FS trim",
        "",
        "The code of each trim above (the corner's own comparator sigma) is held, X is set to FS/4, FS/2 or FS, "
        "and the THD at 100 MHz is read with 400 mVppd on Y. The quads' mutual mismatch that the +FS trim "
        "leaves makes second harmonic that does not fall with X, while the fundamental does. The transistor "
        "figures come from the thd bench, which trims at +FS and then steps X to its x_after parameter once "
        "done has risen.",
        "",
        "| X | " + " | ".join(f"worst, {corner}, model (dBc) | above −40 dBc, {corner}, model" for corner in
                              figures["thd_x"]) + " | transistors, 20 samples at tt |",
        "|---|" + "---|---|" * len(figures["thd_x"]) + "---|",
    ]
    references = {0.5: half, 1.0: transistor["thd_full_x"]}
    for level in THD_X_LEVELS:
        cells = []
        for corner, results in figures["thd_x"].items():
            result = results[level]
            cells += [mv(result["worst"]), f"{result['count'] - result['passed']} of {result['count']}"]
        reference = references.get(level)
        text = (f"worst {mv(reference['worst'])} dBc, {reference['above']} of {reference['count']} above −40 dBc "
                f"({reference['source']})") if reference else ""
        lines.append(f"| {THD_X_LABELS[level]} | " + " | ".join(cells) + f" | {text} |")
    lines += [
        "",
        "THD at FS/4 is printed only. The plan's limit of −40 dBc after the trim applies at FS/2 and above.",
        "",
    ]

    # Offset against X
    lines += [
        "## Offset against X after the +FS trim",
        "",
        "The code of each tt trim above is held and the offset is read at five X points over the same dies.",
        "",
        "| X | worst, model (mV) | mean, model (mV) | sigma, model (mV) | dies within 6 mV, model | "
        "transistors, worst of 20 (mV) |",
        "|---|---|---|---|---|---|",
    ]
    references = {-1.0: transistor["offset_minus_fs_mv"], 0.0: transistor["offset_x0_mv"],
                  1.0: transistor["offset_after_trim_mv"]}
    for point, result in zip(X_POINTS, figures["against_x"]):
        reference = references.get(point)
        text = f"{mv(reference[0])} ({reference[1]})" if reference else ""
        lines.append(f"| {X_LABELS[point]} | {mv(result['worst'])} | {mv(result['mean'])} | {mv(result['sigma'])} | "
                     f"{count(result)} | {text} |")
    lines += [
        "",
        "At X = 0 the quad tails are equal, so the diode-base shift hardly reaches the output and the offset "
        "there is nearly the same before and after the trim. The sigma that each group of a die's offsets gives alone "
        "at X = 0, over the same dies at tt, is:",
        "",
        "| offset group | sigma at X = 0, model (mV) |",
        "|---|---|",
    ]
    lines += [f"| {name} | {mv(value)} |" for name, value in figures["sources"].items()]
    lines.append("")

    # Drift
    drift = figures["drift"]
    lines += [
        "## Trim drift over temperature",
        "",
        "The code of each tt trim is held, and the offset at +FS X is read with the parameters fitted at "
        f"{COLD} and {HOT}. The same seeds draw the same dies there. The DAC's shift is Rb times its sink "
        "current, so each code's tt shift is scaled by the ratio of the shifts at code 64 that the model bench "
        "measured at the two temperatures. The drift bench uses the sign of the output in place of the "
        "comparator, so its figures hold no comparator offset, while these hold the one that each die was "
        "trimmed with.",
        "",
        "| figure | limit | cold (−40 °C), model | hot (95 °C), model | transistors, worst of 20 |",
        "|---|---|---|---|---|",
        f"| offset worst (mV) | ≤ 6 | {mv(drift[COLD][0]['worst'])} | {mv(drift[HOT][0]['worst'])} | "
        f"{mv(transistor['drift_cold_mv'][0])} cold, {mv(transistor['drift_hot_mv'][0])} hot "
        f"({transistor['drift_cold_mv'][1]}) |",
        f"| offset sigma (mV) | | {mv(drift[COLD][0]['sigma'])} | {mv(drift[HOT][0]['sigma'])} | |",
        f"| dies within 6 mV | | {count(drift[COLD][0])} | {count(drift[HOT][0])} | |",
        f"| shift scale against tt | | {drift[COLD][1]:.4f} | {drift[HOT][1]:.4f} | |",
        "",
    ]

    # Misses
    misses = figures["misses"]
    lines += ["## Misses", ""]
    if misses:
        lines += ["These records miss a limit and are kept as misses.", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("No record misses a limit.")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


# Plots

SIZE = (7.5, 5)
DPI = 80


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_histogram(dies, path):
    import matplotlib.pyplot as plt

    before = np.array([die["before_mv"] for die in dies])
    after = np.array([die["after_mv"] for die in dies])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE)
    top.hist(before, bins=40, color="tab:gray")
    top.set_title(f"Offset at +FS X, code 64, before the trim ({len(dies)} dies, tt, model)")
    bottom.hist(after, bins=40, color="tab:blue")
    bottom.set_title("Offset at +FS X after the trim")
    for axes in (top, bottom):
        for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
            axes.axvline(edge, color="tab:red", ls="--", lw=1)
        axes.set_ylabel("dies")
        axes.grid(alpha=0.3)
    bottom.set_xlabel("output offset (mV)")
    save(figure, path)


def plot_eye(eye, symbol_rate, path):
    import matplotlib.pyplot as plt

    wave = np.roll(eye["wave"], -eye["delay"] + SAMPLES_PER_SYMBOL)
    span = 2 * SAMPLES_PER_SYMBOL
    traces = wave[: wave.size // span * span].reshape(-1, span)
    unit_ps = 1e12 / symbol_rate
    time = (np.arange(span) - SAMPLES_PER_SYMBOL) * unit_ps / SAMPLES_PER_SYMBOL
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, 1e3 * traces.T, color="tab:blue", lw=0.5, antialiased=False)
    axes.axvline(0, color="tab:red", ls=":", lw=1)
    axes.set_xlabel("time from the sampling point (ps)")
    axes.set_ylabel("vout (mV differential)")
    axes.set_title(f"PAM4 eye at {symbol_rate / 1e9:g} GBd, +FS X, tt, model: inner height {eye['height_mv']:.1f} mV")
    axes.grid(alpha=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Run the long records on the error model.")
    parser.add_argument("run", type=Path, help="folder of the model bench run")
    parser.add_argument("--date", required=True)
    parser.add_argument("--status", type=Path, help="file holding the exit status of the model bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "runs" / "records.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    try:
        # Load every corner's parameters and the committed transistor figures
        params = {corner: find_params(args.run, corner) for corner in CORNERS + (COLD, HOT)}
        cpu = {"bench": {corner: bench_cpu(args.run, corner) for corner in params}}
        transistor_thd = curves_thd()
        transistor = transistor_figures()
        eye_bench = eye_run()
        status = "The model bench run's exit status was not given."
        if args.status:
            code = args.status.read_text().strip()
            if not re.fullmatch(r"\d+", code):
                raise RecordError(f"{args.status} holds no exit status")
            status = f"The model bench run ended with exit status {code}."
        figures = {"misses": [], "transistor": transistor}

        print("two-tone IM3", flush=True)
        figures["im3"] = {corner: record_im3(params[corner]) for corner in CORNERS}
        for corner in CORNERS:
            print(f"  {corner}: IM3 {figures['im3'][corner]:.2f} dBc", flush=True)

        print("THD against level at tt", flush=True)
        figures["thd_level"] = {}
        for level in THD_LEVELS_MVPPD:
            value = law.thd_dbc(params["tt"], FULL_SCALE, level * 1e-3 / 2, TONE_HZ)
            figures["thd_level"][level] = (value, transistor_thd[level])
            print(f"  {level} mVppd: model {value:.2f} dBc, transistors {transistor_thd[level]:.2f} dBc", flush=True)

        print("PAM4 eyes", flush=True)
        symbols = pam4.pam4_symbols(pam4.prbs9())
        figures["symbols"] = symbols.size
        if math.isfinite(params["tt"].input_noise_nv):
            figures["noise"] = ("The model's input noise at each corner (tt "
                                f"{params['tt'].input_noise_nv:.1f} nV/√Hz, one .noise point at 100 MHz) is added "
                                "to Y as white noise up to the sampling Nyquist frequency, from a fixed seed.")
        else:
            figures["noise"] = "The parameters carry no input noise, so the eyes are noiseless."
        figures["eyes"] = {}
        figures["eye_bench"] = eye_bench
        for corner in CORNERS:
            figures["eyes"][corner] = {}
            for rate in SYMBOL_RATES:
                eye = record_eye(params[corner], rate, symbols)
                figures["eyes"][corner][rate] = eye
                print(f"  {corner} {rate / 1e9:g} GBd: inner eye {eye['height_mv']:.1f} mV, RLM {eye['rlm']:.3f}",
                      flush=True)
        plot_eye(figures["eyes"]["tt"][10e9], 10e9, args.plots / "pam4_eye.png")

        print(f"trim over {len(SEEDS)} seeds", flush=True)
        layout = mismatch.Layout.read()
        dies = record_trims(params, layout, figures)
        plot_histogram(dies["tt"], args.plots / "trim_histogram.png")

        print("offset against X after the +FS trim at tt", flush=True)
        values = np.array([die["x_mv"] for die in dies["tt"]])
        figures["against_x"] = [summary(values[:, index], OFFSET_LIMIT_MV, magnitude=True)
                                for index in range(len(X_POINTS))]
        for point, result in zip(X_POINTS, figures["against_x"]):
            print(f"  X = {X_LABELS[point]}: worst {result['worst']:.2f} mV, sigma {result['sigma']:.2f} mV", flush=True)
            if result["passed"] < result["count"]:
                figures["misses"].append(f"Offset at X = {X_LABELS[point]} after the +FS trim: "
                                         f"{result['count'] - result['passed']} of {result['count']} dies beyond "
                                         f"6 mV, worst {mv(result['worst'])} mV (model).")

        figures["sources"] = offset_sources(params["tt"], dies["tt"])
        for name, value in figures["sources"].items():
            print(f"  X = 0, {name} alone: sigma {value:.2f} mV", flush=True)

        print("trim drift over temperature", flush=True)
        figures["drift"] = {}
        for corner in (COLD, HOT):
            result, scale = record_drift(params["tt"], params[corner], dies["tt"], layout)
            figures["drift"][corner] = (result, scale)
            print(f"  {corner}: worst {result['worst']:.2f} mV, sigma {result['sigma']:.2f} mV", flush=True)
            if result["passed"] < result["count"]:
                figures["misses"].append(f"Offset at {corner} with the tt code held: "
                                         f"{result['count'] - result['passed']} of {result['count']} dies beyond "
                                         f"6 mV, worst {mv(result['worst'])} mV (model).")

        cpu["records"] = resource.getrusage(resource.RUSAGE_SELF).ru_utime
        write_report(args.out, figures, args.date, status, cpu)
    except (RecordError, law.ModelError, pam4.EyeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"records took {cpu['records']:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
