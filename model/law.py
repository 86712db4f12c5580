"""Gain law of the gain cell"""
from dataclasses import dataclass, field, asdict

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
HARMONICS = 9


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def solve_loop(v, resistance, ideality_vt, current_p, current_n, iterations=60):
    """Loop current i of a split-tail pair: v = R*i + n*VT*ln((Ip + i)/(In - i)).

    Ip and In are the tail currents of the two sides (I/2 each when matched).
    The right side rises monotonically on (-In, Ip), so Newton steps are kept
    inside that interval by bisection.
    """
    v, current_p, current_n = np.broadcast_arrays(
        np.asarray(v, dtype=float), np.asarray(current_p, dtype=float), np.asarray(current_n, dtype=float))
    if np.any(current_p <= 0) or np.any(current_n <= 0):
        raise ModelError("tail currents must be positive")
    low = -current_n.copy()
    high = current_p.copy()
    loop = np.zeros_like(v)
    for _ in range(iterations):
        error = resistance * loop + ideality_vt * np.log((current_p + loop) / (current_n - loop)) - v
        high = np.where(error > 0, loop, high)
        low = np.where(error <= 0, loop, low)
        slope = resistance + ideality_vt * (1 / (current_p + loop) + 1 / (current_n - loop))
        step = loop - error / slope
        inside = (step > low) & (step < high)
        loop = np.where(inside, step, (low + high) / 2)
    return loop


@dataclass
class Converter:
    """Degenerated pair with split tails; resistance is emitter to emitter without re."""
    current: float
    resistance: float
    ideality: float
    alpha: float
    beta: float
    thermal_ohm: float = 0.0
    thermal_hz: float = float("inf")

    def loop_current(self, v, vt, offset=0.0, tail_error=(0.0, 0.0), source_ohm=0.0, heating=None):
        """Loop current at input v; heating is the low-passed loop current that sets the self-heating.

        resistance holds the static value, with the self-heating that a DC
        sweep sees. Without heating the loop is static.
        """
        # Base current through the source adds 2*Rs/(beta + 1) to the loop.
        resistance = self.resistance + 2 * source_ohm / (self.beta + 1)
        current_p = self.current / 2 * (1 + tail_error[0])
        current_n = self.current / 2 * (1 + tail_error[1])
        drive = np.asarray(v, dtype=float) - offset
        if heating is not None:
            resistance = resistance + self.thermal_ohm
            drive = drive + self.thermal_ohm * heating
        return solve_loop(drive, resistance, self.ideality * vt, current_p, current_n), current_p, current_n

    def collector_currents(self, v, vt, offset=0.0, tail_error=(0.0, 0.0), source_ohm=0.0):
        loop, current_p, current_n = self.loop_current(v, vt, offset, tail_error, source_ohm)
        return self.alpha * (current_p + loop), self.alpha * (current_n - loop)

    def periodic_collector_currents(self, v, frequency, vt, offset=0.0, tail_error=(0.0, 0.0), source_ohm=0.0,
                                    iterations=30):
        """Collector currents over one period of v (uniform samples), with the self-heating lag.

        The die temperature follows the loop current through one pole at
        thermal_hz, so at 100 MHz most of the static self-heating is gone.
        """
        loop, current_p, current_n = self.loop_current(v, vt, offset, tail_error, source_ohm)
        if self.thermal_ohm:
            orders = np.arange(len(loop) // 2 + 1)
            lag = 1 / (1 + 1j * orders * frequency / self.thermal_hz)
            for _ in range(iterations):
                heating = np.fft.irfft(np.fft.rfft(loop) * lag, len(loop))
                loop, current_p, current_n = self.loop_current(v, vt, offset, tail_error, source_ohm, heating)
        return self.alpha * (current_p + loop), self.alpha * (current_n - loop)


@dataclass
class Core:
    """Diode pair and quads; ohmic resistances are per array (emitter plus base/beta)."""
    beta: float
    diode_ohm: float
    quad_ohm: float
    ideality: float
    base_ohm: float

    @property
    def alpha(self):
        return self.beta / (self.beta + 1)


@dataclass
class Load:
    """Collector load and followers, differential."""
    resistance: float
    follower_gain: float
    out_common: float
    conductance: float = 0.0


@dataclass
class Params:
    """Every figure the law needs, fitted at one corner."""
    corner: str
    temp_c: float
    x: Converter
    y: Converter
    core: Core
    load: Load
    source_ohm: float = 50.0
    gate_ohm: float = 0.0
    base_shift: float = 0.0
    poles_hz: list = field(default_factory=list)
    zeros_hz: list = field(default_factory=list)
    input_noise_nv: float = float("nan")
    sink_gm_over_id: float = float("nan")
    sheet_ohm: float = float("nan")

    @property
    def vt(self):
        return thermal_voltage(self.temp_c)

    def to_dict(self):
        data = asdict(self)
        data["poles_hz"] = [[complex(p).real, complex(p).imag] for p in self.poles_hz]
        data["zeros_hz"] = [[complex(z).real, complex(z).imag] for z in self.zeros_hz]
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        data["x"] = Converter(**data["x"])
        data["y"] = Converter(**data["y"])
        data["core"] = Core(**data["core"])
        data["load"] = Load(**data["load"])
        data["poles_hz"] = [complex(*pair) for pair in data["poles_hz"]]
        data["zeros_hz"] = [complex(*pair) for pair in data["zeros_hz"]]
        return cls(**data)


@dataclass
class Offsets:
    """Vbe offsets (V, p side minus n side) and fractional errors of one die; zero is nominal."""
    y_pair: float = 0.0
    x_pair: float = 0.0
    diodes: float = 0.0
    quad_a: float = 0.0
    quad_b: float = 0.0
    followers: float = 0.0
    y_tails: tuple = (0.0, 0.0)
    x_tails: tuple = (0.0, 0.0)
    loads: tuple = (0.0, 0.0)


NOMINAL = Offsets()


def core_currents(core, vt, y_currents, x_currents, base_shift=0.0, offsets=NOMINAL, iterations=8):
    """Collector currents (coll_p, coll_n) from the Y collector currents and the quad tails.

    The quad base currents are drawn from the diode emitters, so each diode
    carries its Y current plus them (Traa, "Effects of Base Currents"); the
    loop is iterated until that sharing settles.
    """
    current_1, current_2 = (np.asarray(value, dtype=float) for value in y_currents)
    tail_w, tail_z = (np.asarray(value, dtype=float) for value in x_currents)
    nvt = core.ideality * vt
    quad_base_p = quad_base_n = (tail_w + tail_z) / (2 * (core.beta + 1))
    for _ in range(iterations):
        diode_p = current_1 + quad_base_p
        diode_n = current_2 + quad_base_n
        if np.any(diode_p <= 0) or np.any(diode_n <= 0):
            raise ModelError("a diode carries no current")
        base_drop = core.base_ohm * (diode_p - diode_n) / (core.beta + 1)
        log_voltage = (base_shift - base_drop - nvt * np.log(diode_p / diode_n)
                       - core.diode_ohm * (diode_p - diode_n) - offsets.diodes)
        loop_a = solve_loop(log_voltage - offsets.quad_a, core.quad_ohm, nvt, tail_w / 2, tail_w / 2)
        loop_b = solve_loop(log_voltage - offsets.quad_b, core.quad_ohm, nvt, tail_z / 2, tail_z / 2)
        quad_ap, quad_an = tail_w / 2 + loop_a, tail_w / 2 - loop_a
        quad_bp, quad_bn = tail_z / 2 + loop_b, tail_z / 2 - loop_b
        quad_base_p = (quad_ap + quad_bp) / (core.beta + 1)
        quad_base_n = (quad_an + quad_bn) / (core.beta + 1)
    return core.alpha * (quad_ap + quad_bn), core.alpha * (quad_an + quad_bp)


def output(params, vx, vy, base_shift=None, offsets=NOMINAL, drive_ohm=None, tone_hz=None):
    """DC differential output (V) at source voltages vx and vy (V, differential).

    drive_ohm is the source resistance of each input side; by default the
    bench's 50 ohm, plus the cal gate on Y. With tone_hz, vy is one period
    of a periodic input and the Y pair's self-heating lags it.
    """
    vt = params.vt
    source = params.source_ohm if drive_ohm is None else drive_ohm
    shift = params.base_shift if base_shift is None else base_shift
    vx, vy = np.broadcast_arrays(np.asarray(vx, dtype=float), np.asarray(vy, dtype=float))
    x_currents = params.x.collector_currents(vx, vt, offsets.x_pair, offsets.x_tails, source)
    if tone_hz is None:
        y_currents = params.y.collector_currents(vy, vt, offsets.y_pair, offsets.y_tails, source + params.gate_ohm)
    else:
        y_currents = params.y.periodic_collector_currents(vy, tone_hz, vt, offsets.y_pair, offsets.y_tails,
                                                          source + params.gate_ohm)
    coll_p, coll_n = core_currents(params.core, vt, y_currents, x_currents, shift, offsets)
    load_p = params.load.resistance * (1 + offsets.loads[0])
    load_n = params.load.resistance * (1 + offsets.loads[1])
    # The core's own output conductance shares the signal current with RL.
    shunt = 1 + params.load.conductance * params.load.resistance
    return params.load.follower_gain * (load_n * coll_n - load_p * coll_p) / shunt + offsets.followers


def gain(params, vx, amplitude=0.2, **options):
    """Large-signal gain from Y: output step over an input step of +-amplitude."""
    high = output(params, vx, amplitude, **options)
    low = output(params, vx, -amplitude, **options)
    return (high - low) / (2 * amplitude)


def offset(params, vx, base_shift=None, offsets=NOMINAL):
    """Output (V) with Y at zero, at gain control vx, for a die's offsets."""
    return output(params, vx, 0.0, base_shift=base_shift, offsets=offsets)


def response(params, frequency):
    """Y response normalised to DC, from the fitted poles and zeros (Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = np.ones_like(s)
    for zero in params.zeros_hz:
        value = value * (1 - s / (2 * np.pi * zero))
    for pole in params.poles_hz:
        value = value / (1 - s / (2 * np.pi * pole))
    return value


def spectrum(params, vx, amplitude, frequency, points=512, **options):
    """Complex harmonic amplitudes 1..HARMONICS of the output for a sine on Y, poles applied."""
    phase = 2 * np.pi * np.arange(points) / points
    wave = output(params, vx, amplitude * np.sin(phase), tone_hz=frequency, **options)
    orders = np.arange(1, HARMONICS + 1)
    return period_harmonics(wave) * response(params, orders * frequency)


def distortion_dbc(lines):
    """THD in dBc from harmonic amplitudes, fundamental first."""
    lines = np.abs(np.asarray(lines))
    if lines.size < 2 or not lines[0] > 0:
        raise ModelError("no fundamental at the output")
    return float(20 * np.log10(np.sqrt(np.sum(lines[1:] ** 2)) / lines[0]))


def period_harmonics(wave):
    """Complex amplitudes of harmonics 1..HARMONICS of one period of uniform samples."""
    wave = np.asarray(wave, dtype=float)
    if wave.size < 2 * HARMONICS + 2:
        raise ModelError("too few samples in the period")
    return (np.fft.rfft(wave) * 2 / wave.size)[1:HARMONICS + 1]


def thd_dbc(params, vx=0.2, amplitude=0.2, frequency=100e6, **options):
    """THD (harmonics 2..9) below the fundamental, dBc, for a sine of the given peak on Y."""
    return distortion_dbc(spectrum(params, vx, amplitude, frequency, **options))


def waveform(params, vx, vy, time, **options):
    """Output in time for Y samples vy at times time (uniform steps), the poles applied."""
    from scipy import signal

    time = np.asarray(time, dtype=float)
    static = output(params, vx, vy, **options)
    if not params.poles_hz:
        return static
    zeros = [2 * np.pi * zero for zero in params.zeros_hz]
    poles = [2 * np.pi * pole for pole in params.poles_hz]
    scale = np.real(np.prod([-pole for pole in poles]) / np.prod([-zero for zero in zeros])) if zeros else \
        np.real(np.prod([-pole for pole in poles]))
    system = signal.ZerosPolesGain(zeros, poles, scale)
    start = static[0]
    _, filtered, _ = signal.lsim(system, static - start, time)
    return filtered + start
