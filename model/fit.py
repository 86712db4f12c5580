"""Parameter fits from block sweeps"""
import math
from dataclasses import replace

import numpy as np
from scipy import optimize

from . import law
from .law import Converter, Core, Heating, Load, ModelError, core_currents, thermal_voltage


class FitError(ModelError):
    pass


def columns(table, names):
    """The named columns of a sweep, each finite and of one length."""
    missing = [name for name in names if name not in table]
    if missing:
        raise FitError(f"the sweep has no column {', '.join(missing)}")
    values = [np.asarray(table[name], dtype=float) for name in names]
    if len({value.shape for value in values}) != 1 or values[0].ndim != 1:
        raise FitError("the sweep's columns differ in length")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise FitError("the sweep holds a value that is not finite")
    return values


def fit_loop(v, loop, current, vt):
    """Resistance and ideality of a pair from its loop current: v = R*i + n*VT*ln((I/2 + i)/(I/2 - i))."""
    v, loop = np.asarray(v, dtype=float), np.asarray(loop, dtype=float)
    if v.size < 3 or np.any(np.abs(loop) >= current / 2):
        raise FitError("the loop currents do not fit inside the tail current")
    basis = np.column_stack([loop, vt * np.log((current / 2 + loop) / (current / 2 - loop))])
    (resistance, ideality), *_ = np.linalg.lstsq(basis, v, rcond=None)
    if not (resistance > 0 and 0.8 < ideality < 1.5):
        raise FitError(f"pair fit out of range: R = {resistance:g} ohm, n = {ideality:g}")
    return float(resistance), float(ideality)


def fit_xconv(table, temp_c):
    """X converter from its own sweep, collectors held, bases read at the pins."""
    vt = thermal_voltage(temp_c)
    collector_w, collector_z = table["i(vcw)"], table["i(vcz)"]
    base_p, base_n = table["i(vbxp)"], table["i(vbxn)"]
    if np.any(collector_w <= 0) or np.any(collector_z <= 0) or np.any(base_p <= 0) or np.any(base_n <= 0):
        raise FitError("X converter currents flow the wrong way")
    emitter_w, emitter_z = collector_w + base_p, collector_z + base_n
    current = float(np.mean(emitter_w + emitter_z))
    beta = float(np.sum(collector_w + collector_z) / np.sum(base_p + base_n))
    loop = (emitter_w - emitter_z) / 2
    resistance, ideality = fit_loop(table["v(xp)"] - table["v(xn)"], loop, current, vt)
    return Converter(current=current, resistance=resistance, ideality=ideality,
                     alpha=beta / (beta + 1), beta=beta)


def fit_sink(table):
    """gm/Id of the diode-connected reference, which the sinks copy at the same density."""
    current, gate = columns(table, ["i-sweep", "v(nbias0)"])
    if current.size < 3 or np.any(current <= 0):
        raise FitError("the reference sweep needs three positive currents or more")
    if np.any(np.diff(gate) <= 0):
        raise FitError("the reference gate does not rise with its current")
    slope = np.polyfit(gate, np.log(current), 1)[0]
    return float(slope)


def fit_core(table, xconv, temp_c, initial_ohm=(1.0, 4.0)):
    """Y converter halves and core from the core's sweep over Y at several X.

    The quad tails are read at their meters and the Y tails at the core's
    vss, so only the Y pairs and the core are fitted: Ry of a half, and the
    diode and quad ohmic resistances, each per array. The halves are one
    drawing, so both are fitted together with the same figures. The sweep
    must run without self-heating, which the law adds apart.
    """
    vt = thermal_voltage(temp_c)
    tail_w, tail_z = -table["i(vtw)"], -table["i(vtz)"]
    coll_p, coll_n = table["i(vcp)"], table["i(vcn)"]
    base_p, base_n = table["i(vbyp)"], table["i(vbyn)"]
    y_tails = table["i(vyt)"]
    if np.any(tail_w <= 0) or np.any(tail_z <= 0) or np.any(coll_p <= 0) or np.any(coll_n <= 0) or \
            np.any(y_tails <= 0):
        raise FitError("core currents flow the wrong way")
    v = table["v(ycp)"] - table["v(ycn)"]
    alpha = float(np.sum(coll_p + coll_n) / np.sum(tail_w + tail_z))
    if not 0.9 < alpha < 1:
        raise FitError(f"core alpha out of range: {alpha:g}")
    beta = alpha / (1 - alpha)
    current = float(np.mean(y_tails)) / 2
    if np.ptp(y_tails) > 0.02 * current:
        raise FitError("the Y tails move by more than 1 % over the sweep")
    y_beta = float(np.sum(y_tails) / np.sum(base_p + base_n)) - 1
    if not y_beta > 10:
        raise FitError(f"Y pair beta out of range: {y_beta:g}")
    measured = coll_p - coll_n

    def build(values):
        resistance, diode_ohm, quad_ohm = values
        y = Converter(current=current, resistance=resistance, ideality=xconv.ideality,
                      alpha=y_beta / (y_beta + 1), beta=y_beta)
        core = Core(beta=beta, diode_ohm=diode_ohm, quad_ohm=quad_ohm, ideality=xconv.ideality, base_ohm=0.0)
        return y, core

    def residual(values):
        y, core = build(values)
        half = y.collector_currents(v, vt)
        model_p, model_n = core_currents(core, vt, (half, half), (tail_w, tail_z))
        return (model_p - model_n - measured) / (2 * current)

    # Start Ry from the small-signal slope at the largest X, where (Icp - Icn)/(alpha*(Iw - Iz)) = 2i/I of a half
    largest = np.abs(tail_w - tail_z) >= np.max(np.abs(tail_w - tail_z)) * 0.99
    slope = np.polyfit(v[largest], measured[largest] / (alpha * (tail_w - tail_z)[largest]), 1)[0]
    start = max(2 / (current * abs(slope)) - 4 * xconv.ideality * vt / current, 10.0)
    # Ry and the two ohmic terms trade against each other, and from a single start
    # the fit stopped on the diode term's bound; keep the better of two starts.
    results = [optimize.least_squares(residual, [start, ohm, ohm], bounds=([1.0, 0.0, 0.0], [1e4, 50.0, 50.0]),
                                      x_scale=[start, 1.0, 1.0], xtol=1e-12, ftol=1e-12, gtol=1e-12)
               for ohm in initial_ohm]
    result = min(results, key=lambda item: item.cost)
    if not result.success:
        raise FitError(f"core fit did not converge: {result.message}")
    y, core = build(result.x)
    return y, core, float(np.sqrt(np.mean(result.fun ** 2)))


HALVES = ("a", "b")


def fit_base_ohm(table, params, half):
    """Diode base resistance of half a or b from the output change under a bench sink on its base_n.

    The sweep runs at +FS X with Y at zero. The sink lowers base_n, which
    raises that half's base shift by Rb times its current.
    """
    if half not in HALVES:
        raise FitError(f"no half cell {half!r}")
    current, coll_p, coll_n = columns(table, ["i-sweep", "i(vcp)", "i(vcn)"])
    measured = coll_p - coll_n
    if current.size < 2 or np.ptp(current) <= 0:
        raise FitError("the trim sweep has one point")
    # The trim sweep runs without self-heating, so the law does too.
    vt = params.vt
    x = replace(params.x, heating=Heating())
    y = replace(params.y, heating=Heating())
    core = replace(params.core, diode_heating=Heating(), quad_a_heating=Heating(), quad_b_heating=Heating())
    x_currents = x.collector_currents(0.2, vt, source_ohm=params.source_ohm)
    y_currents = y.collector_currents(0.0, vt)

    def residual(values):
        moved = values[0] * current
        shift = (moved, 0.0 * moved) if half == "a" else (0.0 * moved, moved)
        model_p, model_n = core_currents(core, vt, (y_currents, y_currents), x_currents, base_shift=shift)
        return ((model_p - model_n) - (model_p[0] - model_n[0]) - (measured - measured[0])) / params.x.current

    result = optimize.least_squares(residual, [20.0], bounds=([0.0], [1e3]), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    spread = np.ptp(measured) / params.x.current
    if not result.success or result.x[0] <= 0 or np.sqrt(np.mean(result.fun ** 2)) > 0.1 * spread:
        raise FitError(f"no diode base resistance of half {half} fits the trim sweep")
    return float(result.x[0])


def fit_load(table):
    """Load resistance, follower gain and output common mode from the load's own sweep."""
    current = table["v(id)"]
    collector = table["v(coll_p)"] - table["v(coll_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    resistance = -np.polyfit(current, collector, 1)[0]
    follower_gain = np.polyfit(collector, out, 1)[0]
    if not (resistance > 0 and 0.5 < follower_gain <= 1.01):
        raise FitError(f"load fit out of range: RL = {resistance:g}, follower gain = {follower_gain:g}")
    middle = np.argmin(np.abs(current))
    out_common = (table["v(outp)"][middle] + table["v(outn)"][middle]) / 2
    return Load(resistance=float(resistance), follower_gain=float(follower_gain), out_common=float(out_common))


def fit_conductance(table):
    """Differential output conductance of the core, d(Icp - Icn)/d(Vcp - Vcn)."""
    swing, coll_p, coll_n = columns(table, ["v-sweep", "i(vcp)", "i(vcn)"])
    if swing.size < 2 or np.ptp(swing) <= 0:
        raise FitError("the collector sweep has one point")
    conductance = np.polyfit(swing, coll_p - coll_n, 1)[0]
    if not 0 <= conductance < 1e-2:
        raise FitError(f"core output conductance out of range: {conductance:g} S")
    return float(conductance)


def kit_thermal_pole(nx=1):
    """Thermal pole (Hz) of one npn13G2 instance from the kit's rth and cth (sg13g2_hbt_mod.lib)."""
    rth = 3.26e3 * (4 / nx) ** 0.9
    cth = 1.6e-12 * (nx / 4) ** 0.95
    return 1 / (2 * math.pi * rth * cth)


def fit_heating(vbe_on, vbe_off, current, vce, count, nx=1):
    """Self-heating of an array pair from one instance at its bias, self-heating on and off.

    The instance carries its share of the array's current at the array's
    Vce, so the Vbe change over the power it dissipates is the change for
    every instance of the array.
    """
    values = np.array([vbe_on, vbe_off, current, vce, count], dtype=float)
    if not np.all(np.isfinite(values)) or current <= 0 or vce <= 0 or count < 1:
        raise FitError(f"no self-heating from Vbe {vbe_on!r} and {vbe_off!r} at {current!r} A, {vce!r} V")
    if not (0.4 < vbe_off < 1.2 and 0.4 < vbe_on < 1.2):
        raise FitError(f"Vbe out of range: {vbe_on:g} V heated, {vbe_off:g} V without")
    volt_per_watt = (vbe_on - vbe_off) / (current * vce)
    # A heated npn13G2 needs less Vbe, by about 1 mV/K.
    if not -1e2 < volt_per_watt < 0:
        raise FitError(f"self-heating out of range: {volt_per_watt:g} V/W")
    return Heating(volt_per_watt=float(volt_per_watt), count=int(count), vce=float(vce), pole_hz=kit_thermal_pole(nx))


def fit_response(frequency, value, bottom_hz=1e6, top_hz=8e9, poles=5, zeros=4, passes=6):
    """Poles and zeros (Hz, complex) of a response between bottom_hz and top_hz.

    The points are scaled to unit magnitude at bottom_hz, and a
    Sanathanan-Koerner iteration of Levy's linear fit solves
    H(s)*D(s) = N(s), with N and D of orders zeros and poles and N(0) = D(0) = 1.
    The response must come from a run without self-heating, whose effect the
    law's heating terms carry.
    """
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=complex)
    inside = (frequency >= bottom_hz) & (frequency <= top_hz)
    if inside.sum() < poles + zeros + 2:
        raise FitError("too few response points to fit")
    frequency, value = frequency[inside], value[inside] / abs(value[inside][0])
    scale = 2 * np.pi * 1e9
    s = 2j * np.pi * frequency / scale
    weight = np.ones_like(frequency)
    for _ in range(passes):
        columns = [-(value * s ** order) for order in range(1, poles + 1)]
        columns += [s ** order for order in range(1, zeros + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = (value - 1) * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[:poles]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    numerator = np.concatenate([[1.0], solution[poles:]])
    pole_roots = np.roots(denominator[::-1]) * scale / (2 * np.pi)
    zero_roots = np.roots(numerator[::-1]) * scale / (2 * np.pi) if zeros else np.array([])
    if np.any(pole_roots.real >= 0):
        raise FitError("the response fit has an unstable pole")
    return list(pole_roots), list(zero_roots)


RESPONSE_ORDERS = ((5, 4), (4, 2), (5, 3), (3, 1))


def fit_band(frequency, value, bottom_hz=1e6, top_hz=8e9, orders=RESPONSE_ORDERS, tolerance=0.01):
    """The first stable fit of orders (poles, zeros) within tolerance of every point in the band.

    Returns the poles, the zeros and the largest relative error in the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=complex)
    inside = (frequency >= bottom_hz) & (frequency <= top_hz)
    if not inside.any():
        raise FitError("no response points in the band")
    reference = value[inside] / abs(value[inside][0])
    misses = []
    for poles, zeros in orders:
        try:
            pole_hz, zero_hz = fit_response(frequency, value, bottom_hz, top_hz, poles, zeros)
        except FitError as error:
            misses.append(f"{poles}/{zeros}: {error}")
            continue
        error = float(np.max(np.abs(law.rational(pole_hz, zero_hz, frequency[inside]) / reference - 1)))
        if error <= tolerance:
            return pole_hz, zero_hz, error
        misses.append(f"{poles}/{zeros}: {error:.3g} off")
    raise FitError("no response fit within the band: " + "; ".join(misses))


def band_edge(frequency, value):
    """First -3 dB frequency of a response against its first point."""
    level = 20 * np.log10(np.abs(np.asarray(value) / value[0]))
    below = np.nonzero(level <= -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response does not cross -3 dB inside the sweep")
    k = below[0]
    fraction = (-3.0103 - level[k - 1]) / (level[k] - level[k - 1])
    return float(math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))))


def fit_log_capacitance(frequency, voltage):
    """Capacitance (F) of a node from its voltage for one ampere in: C = Im(1/V) / (2*pi*f), averaged.

    frequency (Hz) and the complex voltage are one AC sweep. The node's
    admittance is the diode's conductance and this capacitance; a sweep
    whose susceptance is not positive at every point is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    if frequency.ndim != 1 or frequency.size == 0 or frequency.shape != voltage.shape:
        raise FitError("the node's AC sweep is empty or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(voltage))) or np.any(frequency <= 0):
        raise FitError("the node's AC sweep holds a value that is not finite or a frequency that is not positive")
    if np.any(voltage == 0):
        raise FitError("the node's AC sweep holds a zero voltage")
    capacitance = np.imag(1 / voltage) / (2 * np.pi * frequency)
    if np.any(capacitance <= 0):
        raise FitError("the node's susceptance is not capacitive across the sweep")
    return float(np.mean(capacitance))


def fit_swing(params, fundamentals, reference_hz, vx=0.2, amplitude=0.2):
    """Large-signal pole (swing_tau, s per unit mean-square imbalance) from full-scale tones on Y.

    fundamentals maps each tone (Hz) to the transistors' fundamental (V).
    Every tone's ratio to the law without the pole is taken against the
    reference tone's, so the static gain error cancels, and swing_tau is
    the least-squares fit of the pole's droop to the remaining ratios.
    Returns swing_tau and the largest miss in those ratios.
    """
    tones = sorted(float(frequency) for frequency in fundamentals)
    values = np.array([fundamentals[frequency] for frequency in fundamentals], dtype=float)
    if reference_hz not in fundamentals or len(tones) < 2:
        raise FitError("the swing fit needs the reference tone and one more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("a tone's fundamental is not a positive number")
    base = replace(params, swing_tau=0.0)
    model = {frequency: abs(law.spectrum(base, vx, amplitude, frequency)[0]) for frequency in tones}
    power = {frequency: law.tone_power(base, amplitude, frequency) for frequency in tones}
    ratio = {frequency: (fundamentals[frequency] / model[frequency]) / (fundamentals[reference_hz] / model[reference_hz])
             for frequency in tones}
    others = [frequency for frequency in tones if frequency != reference_hz]
    if max(ratio[frequency] for frequency in others) > 1.02:
        raise FitError("the transistors' tones gain on the law's with frequency")

    def droop(tau, frequency):
        return abs(1 + 2j * np.pi * reference_hz * tau * power[reference_hz]) / \
            abs(1 + 2j * np.pi * frequency * tau * power[frequency])

    def residual(values):
        return [droop(values[0], frequency) - ratio[frequency] for frequency in others]

    result = optimize.least_squares(residual, [1e-10], bounds=([0.0], [1e-8]), x_scale=[1e-10],
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise FitError(f"swing fit did not converge: {result.message}")
    return float(result.x[0]), float(np.max(np.abs(result.fun)))
