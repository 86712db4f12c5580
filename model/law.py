"""Gain law of the gain cell"""
import math
from dataclasses import dataclass, field, fields, asdict, replace

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
HARMONICS = 9
HEAT_PASSES = 8
SWING_AVERAGE_S = 1e-9
SWING_SUBSTEPS = 4
LOG_SUBSTEPS = 4
LOG_PASSES = 2


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def solve_loop(v, resistance, ideality_vt, current_p, current_n, iterations=60, start=None):
    """Loop current i of a split-tail pair: v = R*i + n*VT*ln((Ip + i)/(In - i)).

    Ip and In are the tail currents of the two sides (I/2 each when matched).
    The right side rises monotonically on (-In, Ip), so Newton steps are kept
    inside that interval by bisection. The loop stops early once every Newton
    step is below 1e-13 of the tail current.
    """
    v, current_p, current_n = np.broadcast_arrays(
        np.asarray(v, dtype=float), np.asarray(current_p, dtype=float), np.asarray(current_n, dtype=float))
    if np.any(current_p <= 0) or np.any(current_n <= 0):
        raise ModelError("tail currents must be positive")
    low = -current_n.copy()
    high = current_p.copy()
    tolerance = 1e-13 * (current_p + current_n)
    loop = np.zeros_like(v)
    if start is not None:
        loop = np.clip(np.broadcast_to(np.asarray(start, dtype=float), v.shape), 0.999 * low, 0.999 * high)
    for _ in range(iterations):
        error = resistance * loop + ideality_vt * np.log((current_p + loop) / (current_n - loop)) - v
        high = np.where(error > 0, loop, high)
        low = np.where(error <= 0, loop, low)
        slope = resistance + ideality_vt * (1 / (current_p + loop) + 1 / (current_n - loop))
        step = loop - error / slope
        settled = np.abs(step - loop) <= tolerance
        inside = ((step > low) & (step < high)) | settled
        loop = np.where(inside, step, (low + high) / 2)
        if np.all(settled):
            break
    return loop


def pair_voltage(current_p, current_n, ohm, ideality_vt):
    """Base-to-base voltage of a pair of arrays: v = n*VT*ln(Ip/In) + r*(Ip - In), r per array."""
    current_p, current_n = np.asarray(current_p, dtype=float), np.asarray(current_n, dtype=float)
    return ideality_vt * np.log(current_p / current_n) + ohm * (current_p - current_n)


def pair_split(v, ohm, ideality_vt, tail, start=None):
    """Side currents (Ip, In) of a pair of arrays on one tail at base-to-base voltage v, r per array."""
    tail = np.asarray(tail, dtype=float)
    loop = solve_loop(v, 2 * ohm, ideality_vt, tail / 2, tail / 2, start=start)
    return tail / 2 + loop, tail / 2 - loop


def lagged(values, frequency, pole_hz):
    """values through one pole at pole_hz; values are one period along the last axis at frequency.

    Without a frequency the values are static and pass whole, as they do
    through a pole at infinity.
    """
    values = np.asarray(values, dtype=float)
    if frequency is None or not np.isfinite(pole_hz):
        return values
    if not pole_hz > 0:
        raise ModelError(f"thermal pole must be positive: {pole_hz:g} Hz")
    points = values.shape[-1]
    orders = np.arange(points // 2 + 1)
    return np.fft.irfft(np.fft.rfft(values, axis=-1) / (1 + 1j * orders * frequency / pole_hz), points, axis=-1)


@dataclass
class Heating:
    """Self-heating of one array pair.

    Every instance's Vbe moves by volt_per_watt times its own dissipated
    power through one pole at pole_hz. count is the instances on one side,
    vce their collector-emitter voltage at the operating point.
    """
    volt_per_watt: float = 0.0
    count: int = 1
    vce: float = 0.0
    pole_hz: float = float("inf")

    def __post_init__(self):
        if not self.count >= 1:
            raise ModelError(f"an array holds at least one instance, not {self.count}")

    @property
    def active(self):
        return self.volt_per_watt != 0.0

    def shift(self, current_p, current_n, vce_p, vce_n, frequency=None):
        """Vbe(p) - Vbe(n) from self-heating, for side currents and Vce (periodic along the last axis)."""
        power = (np.asarray(current_p) * vce_p - np.asarray(current_n) * vce_n) / self.count
        return self.volt_per_watt * lagged(power, frequency, self.pole_hz)


@dataclass
class Converter:
    """Degenerated pair with split tails.

    resistance is emitter to emitter without re: the degeneration and both
    arrays' ohmic resistance, so r per array is resistance/2. The pair's
    self-heating is in heating, and each side's Vce moves against its own
    base by half the input.
    """
    current: float
    resistance: float
    ideality: float
    alpha: float
    beta: float
    heating: Heating = field(default_factory=Heating)

    def _sides(self, v, offset, tail_error, source_ohm):
        # Base current through the source adds 2*Rs/(beta + 1) to the loop.
        resistance = self.resistance + 2 * source_ohm / (self.beta + 1)
        current_p = self.current / 2 * (1 + tail_error[0])
        current_n = self.current / 2 * (1 + tail_error[1])
        return np.asarray(v, dtype=float), resistance, current_p, current_n

    def loop_current(self, v, vt, offset=0.0, tail_error=(0.0, 0.0), source_ohm=0.0):
        """Static loop current at input v, with the self-heating at its full DC value."""
        v, resistance, current_p, current_n = self._sides(v, offset, tail_error, source_ohm)
        drive = v - offset
        heat = self.heating
        if heat.active:
            # The heating is linear in i and v, so the static loop stays in closed form.
            gain = heat.volt_per_watt / heat.count
            drive = v * (1 + gain * (current_p + current_n) / 2) - offset - gain * (current_p - current_n) * heat.vce
            resistance = resistance + 2 * gain * heat.vce
        return solve_loop(drive, resistance, self.ideality * vt, current_p, current_n), current_p, current_n

    def collector_currents(self, v, vt, offset=0.0, tail_error=(0.0, 0.0), source_ohm=0.0):
        loop, current_p, current_n = self.loop_current(v, vt, offset, tail_error, source_ohm)
        return self.alpha * (current_p + loop), self.alpha * (current_n - loop)

    def periodic_collector_currents(self, v, frequency, vt, offset=0.0, tail_error=(0.0, 0.0), source_ohm=0.0,
                                    iterations=HEAT_PASSES):
        """Collector currents over one period of v (uniform samples), with the self-heating lag."""
        loop, current_p, current_n = self.loop_current(v, vt, offset, tail_error, source_ohm)
        heat = self.heating
        if heat.active and np.isfinite(heat.pole_hz):
            v, resistance, current_p, current_n = self._sides(v, offset, tail_error, source_ohm)
            for _ in range(iterations):
                shift = heat.shift(current_p + loop, current_n - loop, heat.vce - v / 2, heat.vce + v / 2, frequency)
                loop = solve_loop(v - offset - shift, resistance, self.ideality * vt, current_p, current_n, start=loop)
        return self.alpha * (current_p + loop), self.alpha * (current_n - loop)


@dataclass
class Core:
    """Diode pairs and quads of the twin half cells.

    Both halves are the same drawing and share these figures. diode_ohm and
    quad_ohm are per array (emitter plus base/beta), so a pair of arrays
    obeys v = n*VT*ln(Ip/In) + r*(Ip - In). base_ohm is Rb from vcc to each
    diode base. Each array pair has its own self-heating, and the diode
    pairs of both halves share theirs. log_capacitance is the capacitance
    from each log node (a diode array's emitter, with its Y collectors and
    quad bases) to AC ground, which the diode's current charges as the node
    follows its Vbe.
    """
    beta: float
    diode_ohm: float
    quad_ohm: float
    ideality: float
    base_ohm: float
    diode_heating: Heating = field(default_factory=Heating)
    quad_a_heating: Heating = field(default_factory=Heating)
    quad_b_heating: Heating = field(default_factory=Heating)
    log_capacitance: float = 0.0

    @property
    def alpha(self):
        return self.beta / (self.beta + 1)


@dataclass
class Load:
    """Collector load and followers, differential; the follower current is one side's."""
    resistance: float
    follower_gain: float
    out_common: float
    conductance: float = 0.0
    follower_current: float = 0.0
    follower_heating: Heating = field(default_factory=Heating)


def _build(cls, data):
    data = dict(data)
    for item in fields(cls):
        if item.type is Heating and item.name in data:
            data[item.name] = Heating(**data[item.name])
    return cls(**data)


ROOT_LISTS = ("poles_hz", "zeros_hz", "input_poles_hz", "input_zeros_hz", "rest_poles_hz", "rest_zeros_hz")


@dataclass
class Params:
    """Every figure the law needs, fitted at one corner.

    y is one Y converter half (its own tail pair and Ry); both halves are the
    same drawing. base_shift holds base_p - base_n of halves A and B with
    both trim codes at 64 and cal low, as the top measured them, and
    dac_step is Rb times the current of one LSB sink.

    poles_hz and zeros_hz are the whole Y response. When the input section
    is fitted, the drive passes through it (source, cal gates and Y bases)
    before the static law, and through the rest after it. swing_tau sets
    the large-signal pole, swing_tau times the Y pair's mean-square
    imbalance averaged over swing_average_s.
    """
    corner: str
    temp_c: float
    x: Converter
    y: Converter
    core: Core
    load: Load
    source_ohm: float = 50.0
    gate_ohm: float = 0.0
    x_gate_ohm: float = 0.0
    base_shift: tuple = (0.0, 0.0)
    dac_step: float = 0.0
    poles_hz: list = field(default_factory=list)
    zeros_hz: list = field(default_factory=list)
    input_poles_hz: list = field(default_factory=list)
    input_zeros_hz: list = field(default_factory=list)
    rest_poles_hz: list = field(default_factory=list)
    rest_zeros_hz: list = field(default_factory=list)
    swing_tau: float = 0.0
    swing_average_s: float = SWING_AVERAGE_S
    response_error: float = float("nan")
    input_noise_nv: float = float("nan")
    sink_gm_over_id: float = float("nan")
    sheet_ohm: float = float("nan")

    def __post_init__(self):
        shift = self.base_shift
        if np.ndim(shift) != 1 or len(shift) != 2:
            raise ModelError(f"base_shift must give halves A and B, not {shift!r}")
        self.base_shift = tuple(float(value) for value in shift)

    @property
    def vt(self):
        return thermal_voltage(self.temp_c)

    def to_dict(self):
        data = asdict(self)
        data["base_shift"] = list(self.base_shift)
        for name in ROOT_LISTS:
            data[name] = [[complex(root).real, complex(root).imag] for root in getattr(self, name)]
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        data["x"] = _build(Converter, data["x"])
        data["y"] = _build(Converter, data["y"])
        data["core"] = _build(Core, data["core"])
        data["load"] = _build(Load, data["load"])
        for name in ROOT_LISTS:
            if name in data:
                data[name] = [complex(*pair) for pair in data[name]]
        return cls(**data)


# Trim DACs

BITS = 7
CODES = 1 << BITS
MIDSCALE = CODES // 2


@dataclass
class Sinks:
    """Relative current errors of one trim DAC's sinks: bits 0 to 6 of each section and each half-step unit."""
    common: tuple = (0.0,) * BITS
    difference: tuple = (0.0,) * BITS
    common_unit: float = 0.0
    difference_unit: float = 0.0


def section_currents(code, errors):
    """Sink current (in LSB) that one 7-bit section steers to its p and its n output at code."""
    code = np.asarray(code)
    if not np.issubdtype(code.dtype, np.integer) or np.any((code < 0) | (code >= CODES)):
        raise ModelError(f"a trim code must be an integer from 0 to {CODES - 1}")
    weights = 2.0 ** np.arange(BITS) * (1 + np.asarray(errors, dtype=float))
    to_p = ((code[..., None] >> np.arange(BITS)) & 1) @ weights
    return to_p, weights.sum() - to_p


def base_currents(common, difference, cal, xcal, sinks):
    """Trim sink current (in LSB) into the bases of both halves: ((base_pa, base_na), (base_pb, base_nb)).

    Each half's DAC takes the common section straight. Half A takes the
    difference section straight and half B crossed, so d moves the halves
    apart. The common section's unit sinks into base_n while cal is high,
    the difference section's into that section's n output while xcal is.
    """
    cal, xcal = np.asarray(cal, dtype=float), np.asarray(xcal, dtype=float)
    halves = []
    for index, errors in enumerate(sinks):
        common_p, common_n = section_currents(common, errors.common)
        difference_p, difference_n = section_currents(difference, errors.difference)
        difference_n = difference_n + xcal * (1 + errors.difference_unit)
        if index == 1:
            difference_p, difference_n = difference_n, difference_p
        halves.append((common_p + difference_p, common_n + cal * (1 + errors.common_unit) + difference_n))
    return tuple(halves)


def base_shifts(params, common=MIDSCALE, difference=MIDSCALE, cal=False, xcal=False, offsets=None):
    """Diode-base shift (base_p - base_n, V) of halves A and B at trim codes c and d.

    Every LSB of sink current on a base drops dac_step across its Rb, so
    shift = -dac_step*((1 + e_p)*I_p - (1 + e_n)*I_n) with each Rb's error e.
    The shift is anchored to the one the top measured at codes 64 with cal
    low, which holds any part the currents alone do not give.
    """
    offsets = NOMINAL if offsets is None else offsets
    nominal = base_currents(MIDSCALE, MIDSCALE, 0.0, 0.0, (Sinks(), Sinks()))
    drawn = base_currents(common, difference, cal, xcal, (offsets.sinks_a, offsets.sinks_b))
    shifts = []
    for measured, (nominal_p, nominal_n), (current_p, current_n), (error_p, error_n) in zip(
            params.base_shift, nominal, drawn, (offsets.bases_a, offsets.bases_b)):
        anchor = measured + params.dac_step * (nominal_p - nominal_n)
        shifts.append(anchor - params.dac_step * ((1 + error_p) * current_p - (1 + error_n) * current_n))
    return tuple(shifts)


@dataclass
class Offsets:
    """Errors of one die; zero is nominal.

    The pair entries are Vbe offsets in volts, p side minus n side, and the
    ones ending in _a and _b belong to half cells A and B. The tail, load,
    base and degeneration entries are fractional errors, the degeneration
    ones of the whole emitter-to-emitter Rx and of each half's Ry, the base
    ones of each half's Rb on base_p and base_n. The sinks are each half's
    trim DAC.
    """
    y_pair_a: float = 0.0
    y_pair_b: float = 0.0
    x_pair: float = 0.0
    diodes_a: float = 0.0
    diodes_b: float = 0.0
    quad_a: float = 0.0
    quad_b: float = 0.0
    followers: float = 0.0
    y_tails_a: tuple = (0.0, 0.0)
    y_tails_b: tuple = (0.0, 0.0)
    x_tails: tuple = (0.0, 0.0)
    loads: tuple = (0.0, 0.0)
    bases_a: tuple = (0.0, 0.0)
    bases_b: tuple = (0.0, 0.0)
    x_degeneration: float = 0.0
    y_degeneration_a: float = 0.0
    y_degeneration_b: float = 0.0
    sinks_a: Sinks = field(default_factory=Sinks)
    sinks_b: Sinks = field(default_factory=Sinks)


NOMINAL = Offsets()


def half_errors(offsets):
    """Each half's Y pair, tails, Ry error, diode, quad and Rb errors, A first."""
    return ((offsets.y_pair_a, offsets.y_tails_a, offsets.y_degeneration_a, offsets.diodes_a, offsets.quad_a,
             offsets.bases_a),
            (offsets.y_pair_b, offsets.y_tails_b, offsets.y_degeneration_b, offsets.diodes_b, offsets.quad_b,
             offsets.bases_b))


def log_node(supply, capacitance, ideality_vt, ohm, step, periodic=False, substeps=LOG_SUBSTEPS):
    """Diode current out of a log node whose capacitance the supply also charges.

    The node sits a diode's Vbe, f(I) = n*VT*ln(I) + r*I, below a fixed base,
    so C * df(I)/dt = supply - I. supply holds samples step apart along the
    last axis. Each substep is a trapezoidal step, f(I1) + h/2C*I1 =
    f(I0) - h/2C*I0 + h/2C*(S0 + S1), solved in closed form with the Wright
    omega function. A record starts from rest at its first sample; a
    periodic one runs LOG_PASSES periods and returns the last.
    """
    from scipy.special import wrightomega

    supply = np.asarray(supply, dtype=float)
    if not capacitance > 0 or step is None:
        return supply
    if not step > 0:
        raise ModelError(f"the log node needs a positive time step, not {step:g} s")
    if np.any(supply <= 0):
        raise ModelError("a diode carries no current")
    small = step / substeps
    conductance = small / (2 * capacitance)
    slope = ohm + conductance
    result = np.empty_like(supply)
    now = supply[..., 0]
    for _ in range(LOG_PASSES if periodic else 1):
        before = supply[..., -1] if periodic else supply[..., 0]
        for index in range(supply.shape[-1]):
            after = supply[..., index]
            for part in range(substeps):
                start = before + (after - before) * part / substeps
                end = before + (after - before) * (part + 1) / substeps
                target = ideality_vt * np.log(now) + (ohm - conductance) * now + conductance * (start + end)
                now = ideality_vt / slope * np.real(wrightomega(target / ideality_vt + np.log(slope / ideality_vt)))
            result[..., index] = now
            before = after
    return result


def log_zero_hz(params):
    """Zero (Hz) that takes the log nodes' small-signal pole back out of the fitted response.

    The fitted poles already hold the pole that the log nodes' capacitance
    sets at the balanced diode current, tau = C * (n*VT/I + r), and the law
    adds it again through log_node; this zero cancels it for small signals,
    so only the large-signal part remains.
    """
    core = params.core
    if not core.log_capacitance > 0:
        return None
    current = params.y.alpha * params.y.current / 2
    tau = core.log_capacitance * (core.ideality * params.vt / current + core.diode_ohm)
    return -1 / (2 * np.pi * tau)


def core_currents(core, vt, y_currents, x_currents, base_shift=(0.0, 0.0), offsets=NOMINAL, iterations=HEAT_PASSES,
                  collector_ohm=(0.0, 0.0), frequency=None, step=None):
    """Collector currents (coll_p, coll_n) from each half's Y collector currents and the quad tails.

    y_currents holds (I1, I2) of halves A and B. Each diode pair carries its
    own half's Y currents and the base currents of its own quad, which
    gives each half Traa's correction ("Effects of Base Currents") with its
    own tail; the loop is iterated until that sharing and the self-heating
    settle. Quad A sits on tail_w and feeds coll_p from its p side, quad B
    on tail_z with its collectors crossed. collector_ohm is the resistance
    from each collector to a fixed level, which moves the quads' Vce with
    the output (zero when the collectors are held). With frequency, the
    inputs are one period along the last axis and every array's heating
    lags through its pole. With step (s between samples along the last
    axis), each diode's current also charges its log node (log_node),
    periodic when frequency is given.
    """
    tails = tuple(np.asarray(value, dtype=float) for value in x_currents)
    supplies = [tuple(np.asarray(value, dtype=float) for value in pair) for pair in y_currents]
    if len(supplies) != 2 or len(base_shift) != 2:
        raise ModelError("the core takes the Y currents and the base shift of two halves")
    nvt = core.ideality * vt
    quads = [(tail / 2, tail / 2) for tail in tails]
    diode_shifts, quad_shifts = [0.0, 0.0], [0.0, 0.0]
    collector = 0.0
    errors = half_errors(offsets)
    quad_heating = (core.quad_a_heating, core.quad_b_heating)
    for _ in range(iterations):
        # each diode pair with its own quad's base currents, all four log nodes charged at once
        diodes = [(current_1 + quad_p / (core.beta + 1), current_2 + quad_n / (core.beta + 1))
                  for (current_1, current_2), (quad_p, quad_n) in zip(supplies, quads)]
        if any(np.any(diode <= 0) for pair in diodes for diode in pair):
            raise ModelError("a diode carries no current")
        if step is not None and core.log_capacitance > 0:
            charged = log_node(np.stack(np.broadcast_arrays(*diodes[0], *diodes[1])), core.log_capacitance, nvt,
                               core.diode_ohm, step, periodic=frequency is not None)
            diodes = [(charged[0], charged[1]), (charged[2], charged[3])]
        for half in (0, 1):
            (quad_p, quad_n), tail, (diode_p, diode_n) = quads[half], tails[half], diodes[half]
            _, _, _, diode_offset, quad_offset, (base_error_p, base_error_n) = errors[half]

            # self-heating from the last pass's currents; quad A's p side is on coll_p, quad B's on coll_n
            heat = core.diode_heating
            if heat.active:
                diode_shifts[half] = heat.shift(diode_p, diode_n, heat.vce, heat.vce, frequency)
            heat = quad_heating[half]
            if heat.active:
                swing = collector / 2 if half == 0 else -collector / 2
                quad_shifts[half] = heat.shift(quad_p, quad_n, heat.vce + swing, heat.vce - swing, frequency)

            # log voltage of the half, then its quad
            base_drop = core.base_ohm * ((1 + base_error_p) * diode_p - (1 + base_error_n) * diode_n) / (core.beta + 1)
            log_voltage = (base_shift[half] - base_drop - pair_voltage(diode_p, diode_n, core.diode_ohm, nvt)
                           - diode_offset - diode_shifts[half])
            quads[half] = pair_split(log_voltage - quad_offset - quad_shifts[half], core.quad_ohm, nvt, tail,
                                     start=(quad_p - quad_n) / 2)
        (quad_ap, quad_an), (quad_bp, quad_bn) = quads
        coll_p, coll_n = core.alpha * (quad_ap + quad_bn), core.alpha * (quad_an + quad_bp)
        collector = collector_ohm[1] * coll_n - collector_ohm[0] * coll_p
    return coll_p, coll_n


def y_halves(params, vy, offsets=NOMINAL, drive_ohm=None, tone_hz=None):
    """Collector currents (I1, I2) of Y converter halves A and B at source voltage vy.

    Both halves draw their base current through the same source and cal
    gate, so each loop sees twice their resistance.
    """
    vt = params.vt
    source = 2 * ((params.source_ohm if drive_ohm is None else drive_ohm) + params.gate_ohm)
    currents = []
    for y_pair, tails, degeneration, *_ in half_errors(offsets):
        y = replace(params.y, resistance=params.y.resistance * (1 + degeneration)) if degeneration else params.y
        if tone_hz is None:
            currents.append(y.collector_currents(vy, vt, y_pair, tails, source))
        else:
            currents.append(y.periodic_collector_currents(vy, tone_hz, vt, y_pair, tails, source))
    return currents


def output(params, vx, vy, base_shift=None, offsets=NOMINAL, drive_ohm=None, tone_hz=None, step=None):
    """DC differential output (V) at source voltages vx and vy (V, differential).

    base_shift gives base_p - base_n of halves A and B; by default both trim
    codes sit at 64 with cal low. drive_ohm is the source resistance of each
    input side; by default the bench's 50 ohm, plus the cal gate on Y and
    on X. Every array's self-heating acts at its static value. With
    tone_hz, vy is one period of a periodic input along its last axis, and
    the heating of the Y pairs, the diodes, the quads and the followers
    lags it. X is DC, so the X pair's heating stays static. step (s between
    samples of vy, set from tone_hz when not given) lets the log nodes'
    charge act; without either, the output is static.
    """
    vt = params.vt
    source = params.source_ohm if drive_ohm is None else drive_ohm
    shift = base_shifts(params, offsets=offsets) if base_shift is None else base_shift
    vx, vy = np.broadcast_arrays(np.asarray(vx, dtype=float), np.asarray(vy, dtype=float))
    x = params.x
    if offsets.x_degeneration:
        x = replace(x, resistance=x.resistance * (1 + offsets.x_degeneration))

    # converters
    x_currents = x.collector_currents(vx, vt, offsets.x_pair, offsets.x_tails, source + params.x_gate_ohm)
    y_currents = y_halves(params, vy, offsets, drive_ohm, tone_hz)

    # core into the loads
    load = params.load
    load_p = load.resistance * (1 + offsets.loads[0])
    load_n = load.resistance * (1 + offsets.loads[1])
    # The core's own output conductance shares the signal current with RL.
    shunt = 1 + load.conductance * load.resistance
    if step is None and tone_hz is not None and vy.ndim and vy.shape[-1] > 1:
        step = 1 / (tone_hz * vy.shape[-1])
    coll_p, coll_n = core_currents(params.core, vt, y_currents, x_currents, shift, offsets,
                                   collector_ohm=(load_p / shunt, load_n / shunt), frequency=tone_hz, step=step)
    collector = (load_n * coll_n - load_p * coll_p) / shunt

    # followers, whose Vce falls as their base rises
    heat = load.follower_heating
    follower_shift = 0.0
    if heat.active:
        follower_shift = heat.shift(load.follower_current, load.follower_current, heat.vce - collector / 2,
                                    heat.vce + collector / 2, tone_hz)
    # outp is the p follower's emitter, so its Vbe comes off the output.
    return load.follower_gain * collector - follower_shift - offsets.followers


def gain(params, vx, amplitude=0.2, **options):
    """Large-signal gain from Y: output step over an input step of +-amplitude."""
    high = output(params, vx, amplitude, **options)
    low = output(params, vx, -amplitude, **options)
    return (high - low) / (2 * amplitude)


def offset(params, vx, base_shift=None, offsets=NOMINAL):
    """Output (V) with Y at zero, at gain control vx, for a die's offsets."""
    return output(params, vx, 0.0, base_shift=base_shift, offsets=offsets)


def rational(poles_hz, zeros_hz, frequency):
    """Response of poles and zeros (Hz) at frequency, one at DC."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = np.ones_like(s)
    for zero in zeros_hz:
        value = value * (1 - s / (2 * np.pi * zero))
    for pole in poles_hz:
        value = value / (1 - s / (2 * np.pi * pole))
    return value


def response(params, frequency):
    """Y response normalised to DC, from the fitted poles and zeros (Hz)."""
    return rational(params.poles_hz, params.zeros_hz, frequency)


def sections(params):
    """Poles and zeros (Hz) before and after the static law: ((input), (rest)).

    The rest carries the zero that cancels the log nodes' small-signal pole
    (log_zero_hz) when the law charges them.
    """
    zero = log_zero_hz(params)
    extra = [] if zero is None else [zero]
    if params.input_poles_hz or params.input_zeros_hz:
        return ((params.input_poles_hz, params.input_zeros_hz),
                (params.rest_poles_hz, list(params.rest_zeros_hz) + extra))
    return ([], []), (params.poles_hz, list(params.zeros_hz) + extra)


def imbalance(params, vy, drive_ohm=None, **options):
    """Y pair loop current of a nominal half over half its tail (0 at balance, 1 with one side off) at source voltage vy."""
    source = 2 * ((params.source_ohm if drive_ohm is None else drive_ohm) + params.gate_ohm)
    loop, current_p, current_n = params.y.loop_current(vy, params.vt, source_ohm=source)
    return loop / ((current_p + current_n) / 2)


def spectrum(params, vx, amplitude, frequency, points=256, **options):
    """Complex harmonic amplitudes 1..HARMONICS of the output for a sine on Y, poles applied."""
    (input_poles, input_zeros), (rest_poles, rest_zeros) = sections(params)
    entry = complex(rational(input_poles, input_zeros, frequency))
    phase = 2 * np.pi * np.arange(points) / points
    vy = amplitude * abs(entry) * np.sin(phase)
    wave = output(params, vx, vy, tone_hz=frequency, **options)

    # The input section delays harmonic n by n times its phase at the tone.
    orders = np.arange(1, HARMONICS + 1)
    lines = period_harmonics(wave) * np.exp(1j * orders * np.angle(entry))
    lines = lines * rational(rest_poles, rest_zeros, orders * frequency)
    if params.swing_tau:
        power = float(np.mean(imbalance(params, vy, **options) ** 2))
        lines = lines / (1 + 2j * np.pi * orders * frequency * params.swing_tau * power)
    return lines


def tone_power(params, amplitude, frequency, points=256, **options):
    """Mean-square Y pair imbalance for a sine of the given peak on Y, after the input section."""
    (input_poles, input_zeros), _ = sections(params)
    entry = abs(complex(rational(input_poles, input_zeros, frequency)))
    phase = 2 * np.pi * np.arange(points) / points
    return float(np.mean(imbalance(params, amplitude * entry * np.sin(phase), **options) ** 2))


def small_signal_gain(params, vx, frequency, amplitude=1e-3, **options):
    """Gain from Y (V/V) for a small tone, with every array's heating lag and the poles."""
    return float(abs(spectrum(params, vx, amplitude, frequency, **options)[0]) / amplitude)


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


def filtered(poles_hz, zeros_hz, values, time):
    """values (uniform steps in time) through poles and zeros of unit DC gain, from rest at the first value."""
    from scipy import signal

    values = np.asarray(values, dtype=float)
    if not poles_hz:
        return values
    zeros = [2 * np.pi * zero for zero in zeros_hz]
    poles = [2 * np.pi * pole for pole in poles_hz]
    scale = np.real(np.prod([-pole for pole in poles]) / np.prod([-zero for zero in zeros])) if zeros else \
        np.real(np.prod([-pole for pole in poles]))
    start = values[0]
    _, result, _ = signal.lsim(signal.ZerosPolesGain(zeros, poles, scale), values - start, time)
    return result + start


def lag_coefficients(step, tau):
    """First-order lag over one step for an input linear between samples: new = E*old + c1*x1 + c0*x0."""
    if not tau > 0:
        return 0.0, 1.0, 0.0
    decay = math.exp(-step / tau)
    late = 1 - tau * (1 - decay) / step
    return decay, late, (1 - decay) - late


def running_mean(values, step, tau, periodic=False):
    """values through a first-order lag tau, from rest at the first value, or settled over one period."""
    from scipy import signal

    values = np.asarray(values, dtype=float)
    decay, late, early = lag_coefficients(step, tau)
    taps, feedback = [late, early], [1.0, -decay]
    state = signal.lfiltic(taps, feedback, [values[0]], [values[0]])
    if periodic:
        # The sample before the first is the last. From zero the period ends at ending, and a start y0
        # adds decay**N * y0 there, so the settled start is ending / (1 - decay**N).
        ending = signal.lfilter(taps, feedback, values, zi=signal.lfiltic(taps, feedback, [0.0], [values[-1]]))[0][-1]
        start = ending / (1 - decay ** values.size)
        state = signal.lfiltic(taps, feedback, [start], [values[-1]])
    return signal.lfilter(taps, feedback, values, zi=state)[0]


def swing_lag(values, step, tau, substeps=SWING_SUBSTEPS):
    """values through a first-order lag whose time constant tau (one per sample) moves along the record."""
    values = np.asarray(values, dtype=float).tolist()
    tau = np.asarray(tau, dtype=float).tolist()
    result = [values[0]]
    now = values[0]
    small = step / substeps
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        for part in range(substeps):
            held = tau[index - 1] + (tau[index] - tau[index - 1]) * (part + 0.5) / substeps
            decay, late, early = lag_coefficients(small, held)
            start = before + (after - before) * part / substeps
            end = before + (after - before) * (part + 1) / substeps
            now = decay * now + late * end + early * start
        result.append(now)
    return np.array(result)


def waveform(params, vx, vy, time, **options):
    """Output in time for Y samples vy at times time (uniform steps), the poles applied.

    The drive passes the input section, the static law, the large-signal
    pole and then the rest of the response. With tone_hz the record is one
    period, and the large-signal pole's power average starts settled.
    """
    time = np.asarray(time, dtype=float)
    vy = np.asarray(vy, dtype=float)
    (input_poles, input_zeros), (rest_poles, rest_zeros) = sections(params)
    entry = filtered(input_poles, input_zeros, vy, time)
    step = float(time[1] - time[0]) if time.size > 1 else None
    static = np.asarray(output(params, vx, entry, step=step, **options), dtype=float)
    if params.swing_tau and static.ndim == 1 and static.size > 1:
        power = running_mean(imbalance(params, entry, **options) ** 2, step, params.swing_average_s,
                             periodic=options.get("tone_hz") is not None)
        static = swing_lag(static, step, params.swing_tau * power)
    return filtered(rest_poles, rest_zeros, static, time)
