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
BENCH_COMMAND = ("signoff sim benches/extra.toml model --corner tt,slow,fast,tt_cold,tt_hot --samples 0 -j 2 "
                 "--out build/extra/model")
FULL_SCALE = 0.2
TONE_HZ = 100e6
OFFSET_LIMIT_MV = 6.0
THD_LIMIT_DBC = -40.0
SEEDS = range(500)
SPEC_COMPARATOR_SIGMA_MV = 2.0

# X after the trim at +FS, as fractions of FS; THD at FS/4 is printed and not judged
OFFSET_X_LEVELS = (-1.0, -0.5, 0.0, 0.25, 0.5, 1.0)
THD_X_LEVELS = (0.25, 0.5, 1.0)
THD_X_JUDGED = (0.5, 1.0)

# The mismatch draw starts numpy's generator from the seed, so the comparator
# draws take seeds from here up to keep the two sets of numbers apart.
COMPARATOR_SEED_BASE = 100000

TWO_TONE_HZ = (95e6, 105e6)
TWO_TONE_POINTS = 4000
SYMBOL_RATES = (5e9, 10e9, 20e9)
SAMPLES_PER_SYMBOL = 32
EYE_DELAY_SYMBOLS = 4
LEVELS_V = pam4.pam4_levels(FULL_SCALE)
NOISE_SEED = 1
X_LABELS = {-1.0: "−FS", -0.5: "−FS/2", 0.0: "0", 0.25: "FS/4", 0.5: "FS/2", 1.0: "FS"}
THD_LEVELS_MVPPD = (50, 100, 200, 300, 400, 600)

# Transistor figures from committed runs, not rerun here
CI_RUN = ROOT / "doc" / "runs" / "ci.md"
CI_VALUES = ROOT / "doc" / "runs" / "ci_values.csv"
CI_CONFIGURATION = "apace_quad"
CI_SAMPLES = 20
MISMATCH_THD_RUN = ROOT / "doc" / "runs" / "mismatch_thd.md"
HALF_X_THD_RUN = ROOT / "doc" / "runs" / "mismatch_thd_half_x.md"
QUARTER_X_THD_RUN = ROOT / "doc" / "runs" / "mismatch_thd_quarter_x.md"
THD_ROW = "thd_mismatch"
# THD write-ups over the samples at each X after the trim: path, row, and whether the records need it
THD_RUNS = {1.0: (MISMATCH_THD_RUN, THD_ROW, True), 0.5: (HALF_X_THD_RUN, "thd_half_x", True),
            0.25: (QUARTER_X_THD_RUN, "thd_quarter_x", False)}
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


def thd_samples(path, row=THD_ROW):
    """Worst THD, its count above the limit and its source from a THD write-up over the samples."""
    run = extra_run_samples(path, row)
    values = np.array(run["values"])
    source = (f"thd bench, {values.size} samples at tt, `{run['command']}` of {run['date']}, exit status "
              f"{run['status']}, {run['path']}")
    return {"worst": float(values.max()), "above": int(np.sum(values > THD_LIMIT_DBC)), "count": int(values.size),
            "source": source}


def transistor_figures(values=CI_VALUES, report=CI_RUN, thd_runs=None):
    """Worst (and rms) over the mismatch samples at tt of the committed runs, each with its source.

    thd_runs maps each X level to its THD write-up, its row and whether it
    must be there; a write-up that may be missing gives None.
    """
    thd_runs = THD_RUNS if thd_runs is None else thd_runs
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
    thd_x = {level: thd_samples(path, row) if required or Path(path).is_file() else None
             for level, (path, row, required) in thd_runs.items()}
    samples = f"{CI_SAMPLES} samples"
    return {
        "offset_after_trim_mv": (after, f"cal bench, {samples} at tt, {run}"),
        "thd_x": thd_x,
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

def comparator_draws(seeds):
    """One standard normal draw for each seed's comparator offset, which each sigma then scales."""
    return {seed: float(np.random.default_rng(COMPARATOR_SEED_BASE + seed).standard_normal()) for seed in seeds}


def search_levels(params, offsets, comparator_mv, vx=FULL_SCALE):
    """Comparator inputs (mV) of the two searches on the law, as the controller sees them.

    level_zero(d) is the input at X = 0 with cal and xcal high and the common
    code at 64, and level_full(c, d) the input at the applied X once xcal has
    fallen. Every code of a search is solved at once and kept.
    """
    codes = np.arange(law.CODES)
    zero = law.base_shifts(params, law.MIDSCALE, codes, cal=True, xcal=True, offsets=offsets)
    zero_mv = np.asarray(law.offset(params, 0.0, base_shift=zero, offsets=offsets)) * 1e3 + comparator_mv
    full_mv = {}

    def level_full(common, difference):
        if difference not in full_mv:
            shifts = law.base_shifts(params, codes, difference, cal=True, xcal=False, offsets=offsets)
            full_mv[difference] = np.asarray(law.offset(params, vx, base_shift=shifts, offsets=offsets)) * 1e3 \
                + comparator_mv
        return float(full_mv[difference][common])

    return (lambda difference: float(zero_mv[difference])), level_full


def trim_one(params, seed, offsets, comparator_mv):
    """Trim one die on the law at +FS X and read its offset at every X after the trim (cal and xcal low)."""
    common, difference = trim.orthogonal_search(*search_levels(params, offsets, comparator_mv))
    shifts = law.base_shifts(params, common, difference, offsets=offsets)
    points = np.array(OFFSET_X_LEVELS) * FULL_SCALE
    after = np.asarray(law.offset(params, points, base_shift=shifts, offsets=offsets)) * 1e3
    return {
        "seed": seed, "common": common, "difference": difference, "shifts": shifts, "offsets": offsets,
        "comparator_mv": comparator_mv,
        "before_mv": float(law.offset(params, FULL_SCALE, offsets=offsets)) * 1e3,
        "x_mv": {level: float(value) for level, value in zip(OFFSET_X_LEVELS, after)},
    }


def record_trim(params, draws, comparator_mv, levels=THD_X_LEVELS, known=None):
    """Trim every seed at one corner, with the THD at each X level after it.

    draws maps each seed to its offsets and comparator_mv to its comparator
    offset. known maps (seed, c, d, level) to a THD already computed on the
    same parameters, because a die that ends on the same codes has the same
    THD.
    """
    known = {} if known is None else known
    dies = []
    for index, (seed, offsets) in enumerate(draws.items()):
        die = trim_one(params, seed, offsets, comparator_mv[seed])
        die["thd_x"] = {}
        for level in levels:
            key = (seed, die["common"], die["difference"], level)
            if key not in known:
                known[key] = law.thd_dbc(params, level * FULL_SCALE, FULL_SCALE, TONE_HZ, base_shift=die["shifts"],
                                         offsets=offsets)
            die["thd_x"][level] = known[key]
        dies.append(die)
        if (index + 1) % 100 == 0:
            print(f"  {params.corner}: {index + 1} dies trimmed", flush=True)
    return dies


def worst_offset(die):
    """A die's offset after the trim at the X where its magnitude is largest, with its sign."""
    values = list(die["x_mv"].values())
    return values[int(np.argmax(np.abs(values)))]


def trim_results(dies):
    """Offset before the trim, offset and THD at every X after it, and the dies within both limits."""
    result = {"before": summary([die["before_mv"] for die in dies], OFFSET_LIMIT_MV, magnitude=True),
              "offset": summary([worst_offset(die) for die in dies], OFFSET_LIMIT_MV, magnitude=True),
              "offset_x": {level: summary([die["x_mv"][level] for die in dies], OFFSET_LIMIT_MV, magnitude=True)
                           for level in OFFSET_X_LEVELS},
              "thd_x": thd_against_x(dies), "count": len(dies)}
    judged = [level for level in THD_X_JUDGED if level in dies[0]["thd_x"]]
    good = [abs(worst_offset(die)) <= OFFSET_LIMIT_MV and all(die["thd_x"][level] <= THD_LIMIT_DBC for level in judged)
            for die in dies]
    result["yield"] = int(sum(good))
    ends = (0, law.CODES - 1)
    result["railed"] = int(sum(die["common"] in ends or die["difference"] in ends for die in dies))
    return result


def thd_against_x(dies):
    """Worst, mean and count within the limit of the THD at each X level over the dies."""
    return {level: summary([die["thd_x"][level] for die in dies], THD_LIMIT_DBC) for level in dies[0]["thd_x"]}


def offset_sources(params, dies):
    """Offset sigma (mV) at X = 0 from each group of a die's offsets alone, both codes at 64."""
    from dataclasses import fields

    sigmas = {}
    for name in (field.name for field in fields(law.Offsets)):
        values = [float(law.offset(params, 0.0, offsets=law.Offsets(**{name: getattr(die["offsets"], name)})))
                  for die in dies]
        sigmas[name] = float(np.std(values, ddof=1)) * 1e3
    return sigmas


def record_drift(params_t, dies, layout):
    """Offset at +FS and at X = 0 at another temperature with the tt codes held.

    The same seeds draw the same dies there, and the DAC's shift is its own
    step (Rb times the LSB current) at that temperature.
    """
    values = {1.0: [], 0.0: []}
    for die in dies:
        offsets = mismatch.draw(params_t, die["seed"], layout)
        shifts = law.base_shifts(params_t, die["common"], die["difference"], offsets=offsets)
        for level in values:
            values[level].append(float(law.offset(params_t, level * FULL_SCALE, base_shift=shifts, offsets=offsets)) * 1e3)
    return {level: summary(found, OFFSET_LIMIT_MV, magnitude=True) for level, found in values.items()}


def trim_source(corner):
    """Command that wrote a corner's trim parameter file, from its first line."""
    path = trim.params_path(corner)
    found = re.match(r"# generated by (.+?) \(", path.read_text().splitlines()[0])
    if not found:
        raise RecordError(f"{path}: the first line names no generator command")
    return f"{path.relative_to(ROOT)}, `{found[1]}`"


def dac_figures(params, table):
    """Trim steps of the nominal die: DAC step against Rb times the table's LSB current, and each code's output step."""
    sink_ua = trim.read_values(table).get("sink_current_ua", math.nan)
    if not sink_ua > 0:
        raise RecordError(f"{table} holds no LSB sink current")
    codes = np.array([law.MIDSCALE - 1, law.MIDSCALE])
    common = law.offset(params, FULL_SCALE, base_shift=law.base_shifts(params, codes, law.MIDSCALE))
    difference = law.offset(params, 0.0, base_shift=law.base_shifts(params, law.MIDSCALE, codes))
    return {"step_uv": params.dac_step * 1e6, "unit_uv": params.core.base_ohm * sink_ua,
            "common_mv": float(common[1] - common[0]) * 1e3, "difference_mv": float(difference[1] - difference[0]) * 1e3}


def record_trims(params, layout, figures, seeds=SEEDS):
    """Trim the seeds at every corner on the law, once with its comparator sigma and once with 2 mV.

    Fills figures with the DAC figures at every corner and the results of
    both sigmas, and returns the dies of the corner's own sigma.
    """
    normals = comparator_draws(seeds)
    figures["trim"], figures["comparator"], figures["dac"] = {}, {}, {}
    dies = {}
    for corner in CORNERS:
        table = trim.params_path(corner)
        own = trim.read_comparator_sigma(table)
        figures["comparator"][corner] = own
        figures["dac"][corner] = dac_figures(params[corner], table)
        draws = {seed: mismatch.draw(params[corner], seed, layout) for seed in seeds}
        known, results = {}, {}
        for name, sigma in (("own", own), ("spec", SPEC_COMPARATOR_SIGMA_MV)):
            trimmed = record_trim(params[corner], draws, {seed: sigma * normals[seed] for seed in seeds}, known=known)
            if name == "own":
                dies[corner] = trimmed
            result = results[name] = trim_results(trimmed)
            print(f"  {corner}, comparator sigma {sigma:.2f} mV: offset after {result['offset']['worst']:.2f} mV "
                  f"worst over X, yield {result['yield']} of {result['count']}, {result['railed']} with a code at "
                  "its end", flush=True)
            for level in OFFSET_X_LEVELS:
                found = result["offset_x"][level]
                above = found["count"] - found["passed"]
                print(f"    X = {X_LABELS[level]}: offset worst {found['worst']:.2f} mV, {above} above 6 mV", flush=True)
                if above:
                    figures["misses"].append(f"Offset at X = {X_LABELS[level]} after the trim at {corner} with a "
                                             f"{mv(sigma)} mV comparator sigma: {above} of {found['count']} dies "
                                             f"beyond 6 mV, worst {mv(found['worst'])} mV (model).")
            for level, found in result["thd_x"].items():
                above = found["count"] - found["passed"]
                print(f"    X = {X_LABELS[level]}: THD worst {found['worst']:.2f} dBc, {above} above −40 dBc",
                      flush=True)
                if above and level in THD_X_JUDGED:
                    figures["misses"].append(f"THD at X = {X_LABELS[level]} after the trim at {corner} with a "
                                             f"{mv(sigma)} mV comparator sigma: {above} of {found['count']} dies "
                                             f"above −40 dBc, worst {mv(found['worst'])} dBc (model).")
        figures["trim"][corner] = results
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


def write_report(path, figures, date, status, cpu, command=None):
    corners = corner_names()
    lines = [
        "<!-- Generated by benches/records.py through make records. -->",
        "# Records on the error model",
        "",
        "These records run on the Python error model in model/ alone, with no transistor simulation over "
        f"seeds. The model bench fitted the parameters at each corner from block simulations (`{command or BENCH_COMMAND}`), "
        f"and benches/records.py then read model_params.json of each run on {date}. {status}",
        "",
        "Every figure marked model comes from the model. The transistor figures beside them come from "
        "committed runs and were not rerun. Full scale (FS) is 400 mVppd, and the seeds are fixed.",
        "",
        "| corner | process, supply, temperature | CPU time of the model bench's decks (s) |",
        "|---|---|---|",
    ]
    for corner, seconds in cpu["bench"].items():
        lines.append(f"| {corner} | {corners.get(corner, 'not in the configuration')} | {seconds:.0f} |")
    lines += ["", f"The records themselves took {cpu['records']:.0f} s of CPU.", ""]

    # IM3 and THD against level
    lines += [
        "## Two-tone IM3",
        "",
        f"Two tones at {TWO_TONE_HZ[0] / 1e6:g} and {TWO_TONE_HZ[1] / 1e6:g} MHz of {FULL_SCALE * 1e3 / 2:g} mV peak "
        "each, which together reach 400 mVppd, drive Y with X at +FS and both codes at 64. The model solves one "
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
    transistor = figures["transistor"]
    lines += [
        "## Offset and THD after the trim",
        "",
        f"Each of {figures['seeds']} seeds (0 to {figures['seeds'] - 1}) draws a die's mismatch with model.mismatch: every "
        "array, tail, Ry and Rb of each half cell apart, and the sinks of each half's trim DAC. Its comparator "
        f"offset is one normal draw from seed {COMPARATOR_SEED_BASE} plus the same number, scaled by the sigma. "
        "The orthogonal search of model/trim.py (orthogonal_search) then runs on the law as the controller "
        "does: with cal and xcal high and X at 0 it resolves the difference code d, moving half A's diode "
        "bases one way and half B's the other, and then, with xcal low and X at +FS, it resolves the common "
        "code c, moving both halves together. comp is high when the output plus the comparator offset is above "
        "zero. The offset and the THD at 100 MHz (400 mVppd on Y) are then read with cal and xcal low at the "
        "final codes, with X moved to each level of the tables below.",
        "",
        "The law turns the codes into each half's diode-base shift through the sink currents that each "
        "section steers to base_p or base_n, with the half-step units while cal and xcal are high. One LSB "
        "of sink current drops the DAC step across Rb, and the shift at codes 64 is the one the model bench "
        "measured on the top. Every sink carries its own kit threshold mismatch, and each Rb its own error.",
        "",
        "| corner | DAC step, Rb times one LSB, model bench (µV) | fitted Rb times the table's LSB current (µV) | "
        "output step of one common code at +FS (mV) | output step of one difference code at X = 0 (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner, dac in figures["dac"].items():
        lines.append(f"| {corner} | {mv(dac['step_uv'], 1)} | {mv(dac['unit_uv'], 1)} | {mv(dac['common_mv'], 3)} | "
                     f"{mv(dac['difference_mv'], 3)} |")
    lines += [
        "",
        "Each corner's comparator sigma comes from its own trim parameter file, model/trim_CORNER.csv, which "
        "benches/trim_params.py wrote from the comparator bench's 40 mismatch samples at that corner. Every die "
        "is trimmed twice, with that sigma and with the specification's 2 mV, from the same normal draws.",
        "",
        "| corner | comparator sigma, transistors (mV) | source |",
        "|---|---|---|",
    ]
    for corner in trim_figures:
        lines.append(f"| {corner} | {mv(figures['comparator'][corner], 3)} | {trim_source(corner)} |")
    header = []
    for corner in trim_figures:
        header += [f"{corner}, {mv(figures['comparator'][corner], 2)} mV", f"{corner}, "
                   f"{mv(SPEC_COMPARATOR_SIGMA_MV, 0)} mV"]
    lines += [
        "",
        "| figure | limit | " + " | ".join(header) + " |",
        "|---|---|" + "---|" * len(header),
    ]

    def row(name, limit, cell):
        cells = [cell(trim_figures[corner][sigma]) for corner in trim_figures for sigma in ("own", "spec")]
        return f"| {name} | {limit} | " + " | ".join(cells) + " |"

    lines += [
        row("offset before the trim at +FS, codes 64, sigma (mV)", "", lambda result: mv(result["before"]["sigma"])),
        row("offset after the trim, worst over X (mV)", "≤ 6", lambda result: mv(result["offset"]["worst"])),
        row("offset after the trim, sigma of each die's worst (mV)", "", lambda result: mv(result["offset"]["sigma"], 3)),
        row("dies within 6 mV at every X", "", lambda result: count(result["offset"])),
    ]
    for level in THD_X_LEVELS:
        judged = "≤ −40" if level in THD_X_JUDGED else ""
        lines.append(row(f"THD after the trim at X = {X_LABELS[level]}, worst (dBc)", judged,
                         lambda result, level=level: mv(result["thd_x"][level]["worst"])))
    lines += [
        row("yield, offset at every X and THD at FS/2 and FS", "", lambda result: f"{result['yield']} of "
            f"{result['count']}"),
        row("dies with c or d at 0 or 127", "", lambda result: f"{result['railed']} of {result['count']}"),
        "",
        "![Offset before and after the trim at tt, model](../plots/trim_histogram.png)",
        "",
    ]

    # Against X
    lines += [
        "## Offset and THD against X after the trim",
        "",
        "The codes of each trim above are held and X is set to each level. The first table holds the corner's "
        "own comparator sigma, the second the specification's 2 mV. Each cell gives the worst die and the count "
        "of dies beyond the limit (6 mV, −40 dBc).",
        "",
    ]
    for sigma_name, title in (("own", "the corner's own comparator sigma"),
                              ("spec", f"a {mv(SPEC_COMPARATOR_SIGMA_MV, 0)} mV comparator sigma")):
        lines += [
            f"With {title}:",
            "",
            "| X | " + " | ".join(f"offset, {corner} (mV) | THD, {corner} (dBc)" for corner in trim_figures) + " |",
            "|---|" + "---|---|" * len(trim_figures),
        ]
        for level in OFFSET_X_LEVELS:
            cells = []
            for corner in trim_figures:
                result = trim_figures[corner][sigma_name]
                found = result["offset_x"][level]
                cells.append(f"{mv(found['worst'])}, {found['count'] - found['passed']} above")
                if level in result["thd_x"]:
                    found = result["thd_x"][level]
                    cells.append(f"{mv(found['worst'])}, {found['count'] - found['passed']} above")
                else:
                    cells.append("")
            lines.append(f"| {X_LABELS[level]} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += [
        "THD at FS/4 is printed only. The plan's limit of −40 dBc after the trim applies at FS/2 and above. "
        "What the trim leaves in the second harmonic is constant in X: each Y pair half's current-domain "
        "offset, the output side's offset and the comparator's, so the THD grows as X falls and the fundamental "
        "with it.",
        "",
        "The transistor figures come from the committed write-ups of the thd bench over the 20 mismatch samples "
        "at tt, which trims and then steps X to its x_after parameter once done has risen. Each write-up names "
        "its run and the blocks it simulated.",
        "",
        "| X | THD after the trim, transistors, worst of 20 (dBc) | above −40 dBc | source |",
        "|---|---|---|---|",
    ]
    for level in THD_X_LEVELS:
        found = transistor["thd_x"].get(level)
        if found:
            lines.append(f"| {X_LABELS[level]} | {mv(found['worst'])} | {found['above']} of {found['count']} | "
                         f"{found['source']} |")
        else:
            lines.append(f"| {X_LABELS[level]} | | | no committed run |")
    lines += [
        "",
        "The offset rows of the committed CI run predate the twin half cells and its single trim at +FS: "
        f"{mv(transistor['offset_after_trim_mv'][0])} mV worst at +FS ({transistor['offset_after_trim_mv'][1]}), "
        f"{mv(transistor['offset_x0_mv'][0])} mV at X = 0 and {mv(transistor['offset_minus_fs_mv'][0])} mV at −FS.",
        "",
        "The sigma that each group of a die's offsets gives alone at X = 0 with both codes at 64, over the "
        "same dies at tt, is:",
        "",
        "| offset group | sigma at X = 0, model (mV) |",
        "|---|---|",
    ]
    lines += [f"| {name} | {mv(value)} |" for name, value in figures["sources"].items()]
    lines.append("")

    # Drift
    drift = figures["drift"]
    lines += ["## Trim drift over temperature", ""]
    if drift:
        lines += [
            "The codes of each tt trim are held, and the offset at +FS and at X = 0 is read with the parameters "
            f"fitted at {COLD} and {HOT}. The same seeds draw the same dies there, and the DAC's shift is the "
            "step that the model bench measured at that temperature. The drift bench uses the sign of the output "
            "in place of the comparator, so its figures hold no comparator offset, while these hold the one "
            "that each die was trimmed with.",
            "",
            "| figure | limit | cold (−40 °C), model | hot (95 °C), model | transistors, single core, worst of 20 |",
            "|---|---|---|---|---|",
            f"| offset at +FS, worst (mV) | ≤ 6 | {mv(drift[COLD][1.0]['worst'])} | {mv(drift[HOT][1.0]['worst'])} | "
            f"{mv(transistor['drift_cold_mv'][0])} cold, {mv(transistor['drift_hot_mv'][0])} hot "
            f"({transistor['drift_cold_mv'][1]}) |",
            f"| offset at X = 0, worst (mV) | ≤ 6 | {mv(drift[COLD][0.0]['worst'])} | {mv(drift[HOT][0.0]['worst'])} "
            "| |",
            f"| offset at +FS, sigma (mV) | | {mv(drift[COLD][1.0]['sigma'])} | {mv(drift[HOT][1.0]['sigma'])} | |",
            f"| dies within 6 mV at +FS | | {count(drift[COLD][1.0])} | {count(drift[HOT][1.0])} | |",
            f"| dies within 6 mV at X = 0 | | {count(drift[COLD][0.0])} | {count(drift[HOT][0.0])} | |",
            "",
        ]
    else:
        lines += [f"The run holds no parameters at {COLD} and {HOT}, so the drift was not recorded.", ""]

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
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE)
    top.hist(before, bins=40, color="tab:gray")
    top.set_title(f"Offset at +FS X, codes 64, before the trim ({len(dies)} dies, tt, model)")
    for level, colour in ((1.0, "tab:blue"), (0.0, "tab:orange"), (-1.0, "tab:green")):
        bottom.hist([die["x_mv"][level] for die in dies], bins=40, color=colour, alpha=0.6,
                    label=f"X = {X_LABELS[level]}")
    bottom.set_title("Offset after the trim")
    bottom.legend()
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
    parser.add_argument("--command", default=BENCH_COMMAND, help="the signoff sim command that ran the model bench")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="dies to trim, seeds from 0 up")
    parser.add_argument("--no-drift", action="store_true",
                        help=f"run without the parameters at {COLD} and {HOT} and leave out the drift")
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    try:
        # Load every corner's parameters and the committed transistor figures
        params = {corner: find_params(args.run, corner) for corner in CORNERS + (() if args.no_drift else (COLD, HOT))}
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

        print(f"trim over {args.seeds} seeds", flush=True)
        layout = mismatch.Layout.read()
        figures["seeds"] = args.seeds
        dies = record_trims(params, layout, figures, range(args.seeds))
        plot_histogram(dies["tt"], args.plots / "trim_histogram.png")

        figures["sources"] = offset_sources(params["tt"], dies["tt"])
        for name, value in figures["sources"].items():
            print(f"  X = 0, {name} alone: sigma {value:.2f} mV", flush=True)

        figures["drift"] = {}
        if COLD in params and HOT in params:
            print("trim drift over temperature", flush=True)
            for corner in (COLD, HOT):
                result = figures["drift"][corner] = record_drift(params[corner], dies["tt"], layout)
                for level, found in result.items():
                    print(f"  {corner}, X = {X_LABELS[level]}: worst {found['worst']:.2f} mV, "
                          f"sigma {found['sigma']:.2f} mV", flush=True)
                    if found["passed"] < found["count"]:
                        figures["misses"].append(f"Offset at {corner}, X = {X_LABELS[level]}, with the tt codes "
                                                 f"held: {found['count'] - found['passed']} of {found['count']} dies "
                                                 f"beyond 6 mV, worst {mv(found['worst'])} mV (model).")

        cpu["records"] = resource.getrusage(resource.RUSAGE_SELF).ru_utime
        write_report(args.out, figures, args.date, status, cpu, args.command)
    except (RecordError, law.ModelError, pam4.EyeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"records took {cpu['records']:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
