"""PAM4 eye figures"""
from dataclasses import dataclass

import numpy as np

PRBS_SEED = 0b101010101
GRAY = np.array([0, 1, 3, 2])
LEAST_SYMBOLS = 16


class EyeError(Exception):
    pass


# Sequence

def prbs9(seed=PRBS_SEED, count=2 * 511):
    """Bits of x^9 + x^5 + 1 from a nonzero 9-bit state."""
    state = seed & 0x1FF
    if not state:
        raise EyeError("a PRBS seed must be nonzero")
    bits = []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1FF
        bits.append(bit)
    return np.array(bits)


def pam4_symbols(bits):
    """Gray-coded PAM4 symbols from bit pairs (00, 01, 11, 10 give 0 to 3)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % 2 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("PAM4 symbols need an even number of bits, each 0 or 1")
    pairs = bits.reshape(-1, 2)
    return GRAY[2 * pairs[:, 0] + pairs[:, 1]]


def pam4_levels(full_scale):
    """Drive levels of symbols 0 to 3 for a differential peak of full_scale."""
    return np.array([-3, -1, 1, 3]) * full_scale / 3


# Drive

def drive_corners(symbols, symbol_rate, ramp, full_scale):
    """Corners (time from the first symbol, volts) of a piecewise-linear PAM4 drive.

    The drive rests at 0 V before the first symbol and ramps linearly over
    ramp (0 to 100 %) into each new level at the start of its symbol.
    """
    symbols = check_symbols(symbols)
    period = 1 / symbol_rate
    if not 0 < ramp < period:
        raise EyeError(f"a ramp of {ramp:g} s does not fit in a symbol of {period:g} s")
    levels = pam4_levels(full_scale)[symbols]
    before = np.concatenate([[0.0], levels[:-1]])
    starts = np.arange(symbols.size) * period

    # Keep a corner only where the level moves, so each one is a true breakpoint
    moves = levels != before
    times = np.column_stack([starts[moves], starts[moves] + ramp]).ravel()
    values = np.column_stack([before[moves], levels[moves]]).ravel()
    times = np.concatenate([[-period], times, [symbols.size * period]])
    values = np.concatenate([[0.0], values, [levels[-1]]])
    return times, values


def model_wave(params, vx, corners, time, lead, **options):
    """Model output at uniform times for the drive's corners, after lead seconds of rest.

    The model treats its input as one period, so the drive is preceded by a
    stretch at rest that lets the Y pair's self-heating and the large-signal
    pole's power average forget the wrap from the end of the record, as the
    transistors rest through their trim. options go to the law, for example
    the base shifts of a trim.
    """
    from . import law

    time = np.asarray(time, dtype=float)
    step = check_uniform(time)
    ahead = int(round(lead / step))
    if ahead < 1:
        raise EyeError("the rest ahead of the drive must span one step or more")
    grid = time[0] + np.arange(-ahead, time.size) * step
    vy = np.interp(grid, *corners, left=0.0)
    wave = law.waveform(params, vx, vy, grid - grid[0], tone_hz=1 / (grid.size * step), **options)
    return np.asarray(wave)[ahead:]


def check_uniform(time):
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise EyeError("a time grid needs two finite points or more")
    steps = np.diff(time)
    if not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise EyeError("the time grid is not uniform")
    return float(steps.mean())


def check_symbols(symbols):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0 or not np.issubdtype(symbols.dtype, np.integer):
        raise EyeError("symbols must be a row of integers")
    if symbols.min() < 0 or symbols.max() > 3:
        raise EyeError("a PAM4 symbol lies outside 0 to 3")
    return symbols


# Figures

def rlm(levels):
    """Ratio of level mismatch of IEEE Std 802.3, Annex 120D, 120D.3.1.2, from the levels of symbols 0 to 3."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)):
        raise EyeError("RLM needs four finite levels")
    middle = (levels[0] + levels[3]) / 2
    if levels[0] == middle:
        raise EyeError("the outer levels coincide")
    inner_low = (levels[1] - middle) / (levels[0] - middle)
    inner_high = (levels[2] - middle) / (levels[3] - middle)
    return float(min(3 * inner_low, 3 * inner_high, 2 - 3 * inner_low, 2 - 3 * inner_high))


@dataclass
class Eye:
    """Inner eyes (bottom first) and mean levels of symbols 0 to 3, read as a rising output."""
    heights: np.ndarray
    levels: np.ndarray
    delay: int
    polarity: int
    symbols: int

    @property
    def height(self):
        return float(self.heights.min())

    @property
    def rlm(self):
        return rlm(self.levels)


def eye_figures(wave, symbols, samples_per_symbol, skip=0, max_delay_symbols=2):
    """Eye of a record that starts with the first symbol, read at the delay that opens its smallest eye most.

    The first skip symbols are left out. Every delay up to max_delay_symbols
    symbols reads the same symbols, so the last max_delay_symbols symbols are
    left out too.
    """
    wave = np.asarray(wave, dtype=float)
    symbols = check_symbols(symbols)
    if samples_per_symbol < 1 or skip < 0 or max_delay_symbols < 1:
        raise EyeError("samples per symbol, skip and delay span must be positive")
    if wave.ndim != 1 or wave.size != symbols.size * samples_per_symbol:
        raise EyeError(f"{wave.size} samples do not hold {symbols.size} symbols of {samples_per_symbol}")
    if not np.all(np.isfinite(wave)):
        raise EyeError("the record holds a value that is not finite")
    read = np.arange(skip, symbols.size - max_delay_symbols)
    if read.size < LEAST_SYMBOLS:
        raise EyeError(f"{read.size} symbols are left to read, fewer than {LEAST_SYMBOLS}")
    taken_symbols = symbols[read]
    groups = [taken_symbols == value for value in range(4)]
    if not all(group.any() for group in groups):
        raise EyeError("the symbols read do not carry all four levels")

    # Find the polarity from the outer levels at every delay
    best = None
    for delay in range(max_delay_symbols * samples_per_symbol):
        taken = wave[read * samples_per_symbol + delay]
        levels = np.array([taken[group].mean() for group in groups])
        polarity = 1 if levels[3] >= levels[0] else -1
        taken, levels = polarity * taken, polarity * levels
        heights = np.array([taken[groups[k + 1]].min() - taken[groups[k]].max() for k in range(3)])
        if best is None or heights.min() > best.heights.min():
            best = Eye(heights=heights, levels=levels, delay=delay, polarity=polarity, symbols=int(read.size))
    if not best.levels[3] > best.levels[0]:
        raise EyeError("the record holds one level")
    return best
