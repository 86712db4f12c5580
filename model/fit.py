"""Parameter fits from block sweeps"""
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from .law import Converter, Core, Load, ModelError, core_currents, solve_loop, thermal_voltage


class FitError(ModelError):
    pass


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
    current, gate = table["i-sweep"], table["v(nbias0)"]
    if np.any(np.diff(gate) <= 0):
        raise FitError("the reference gate does not rise with its current")
    slope = np.polyfit(gate, np.log(current), 1)[0]
    return float(slope)


def fit_core(table, xconv, temp_c, initial_ohm=1.0):
    """Y converter and core from the core's sweep over Y at several X.

    The quad tails are read at the meters, so only the Y pair and the core are
    fitted: Y resistance, and the diode and quad array ohmic resistances.
    """
    vt = thermal_voltage(temp_c)
    tail_w, tail_z = -table["i(vtw)"], -table["i(vtz)"]
    coll_p, coll_n = table["i(vcp)"], table["i(vcn)"]
    base_p, base_n = table["i(vbyp)"], table["i(vbyn)"]
    if np.any(tail_w <= 0) or np.any(tail_z <= 0) or np.any(coll_p <= 0) or np.any(coll_n <= 0):
        raise FitError("core currents flow the wrong way")
    v = table["v(ycp)"] - table["v(ycn)"]
    alpha = float(np.sum(coll_p + coll_n) / np.sum(tail_w + tail_z))
    if not 0.9 < alpha < 1:
        raise FitError(f"core alpha out of range: {alpha:g}")
    beta = alpha / (1 - alpha)
    # The Y tails are the same sinks as the X tails on the same bias.
    current = xconv.current
    y_beta = float(np.sum(current) * len(v) / np.sum(base_p + base_n)) - 1
    measured = coll_p - coll_n

    def build(values):
        resistance, diode_ohm, quad_ohm = values
        y = Converter(current=current, resistance=resistance, ideality=xconv.ideality,
                      alpha=y_beta / (y_beta + 1), beta=y_beta)
        core = Core(beta=beta, diode_ohm=diode_ohm, quad_ohm=quad_ohm, ideality=xconv.ideality, base_ohm=0.0)
        return y, core

    def residual(values):
        y, core = build(values)
        loop = solve_loop(v, y.resistance, y.ideality * vt, current / 2, current / 2)
        y_currents = (y.alpha * (current / 2 + loop), y.alpha * (current / 2 - loop))
        model_p, model_n = core_currents(core, vt, y_currents, (tail_w, tail_z))
        return (model_p - model_n - measured) / current

    # Start the Y resistance from the small-signal slope at the largest X.
    largest = np.abs(tail_w - tail_z) >= np.max(np.abs(tail_w - tail_z)) * 0.99
    slope = np.polyfit(v[largest], measured[largest] / (alpha * (tail_w - tail_z)[largest]), 1)[0]
    start = max(2 / (current * abs(slope)) - 4 * xconv.ideality * vt / current, 10.0)
    result = optimize.least_squares(residual, [start, initial_ohm, initial_ohm],
                                    bounds=([1.0, 0.0, 0.0], [1e4, 50.0, 50.0]), x_scale=[start, 1.0, 1.0],
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise FitError(f"core fit did not converge: {result.message}")
    y, core = build(result.x)
    return y, core, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_base_ohm(table, params):
    """Diode base resistance from the output change under a bench sink on base_n, +FS X, Y at zero."""
    current = table["i-sweep"]
    measured = table["i(vcp)"] - table["i(vcn)"]
    if current.size < 2 or np.ptp(current) <= 0:
        raise FitError("the trim sweep has one point")
    vt = params.vt
    x_currents = params.x.collector_currents(0.2, vt, source_ohm=params.source_ohm)
    y_currents = params.y.collector_currents(0.0, vt)

    def residual(values):
        model_p, model_n = core_currents(params.core, vt, y_currents, x_currents, base_shift=values[0] * current)
        return ((model_p - model_n) - (model_p[0] - model_n[0]) - (measured - measured[0])) / params.x.current

    result = optimize.least_squares(residual, [20.0], bounds=([0.0], [1e3]))
    if not result.success or result.x[0] <= 0:
        raise FitError("no diode base resistance fits the trim sweep")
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
    swing = table["v-sweep"]
    if swing.size < 2 or np.ptp(swing) <= 0:
        raise FitError("the collector sweep has one point")
    conductance = np.polyfit(swing, table["i(vcp)"] - table["i(vcn)"], 1)[0]
    if not 0 <= conductance < 1e-2:
        raise FitError(f"core output conductance out of range: {conductance:g} S")
    return float(conductance)


def fit_thermal(table, step_time, settle=0.5e-9):
    """Self-heating from a Y step: final over initial output step, and the time constant (s).

    The output after the electrical settling is fitted with a + b*exp(-(t - t0)/tau).
    """
    time = table["time"]
    out = table["i(vcp)"] - table["i(vcn)"]
    before = out[time < step_time]
    after = time >= step_time + settle
    if before.size < 2 or after.sum() < 10 or time[-1] < step_time + 20e-9:
        raise FitError("the step record is too short")
    level = before[-1]
    t, y = (time[after] - step_time) * 1e9, out[after] - level
    scale = abs(y[-1])
    if scale <= 0:
        raise FitError("the output does not step")

    def curve(t, final, change, tau):
        return final + change * np.exp(-t / tau)

    try:
        (final, change, tau), _ = optimize.curve_fit(curve, t, y / scale, p0=[y[-1] / scale, (y[0] - y[-1]) / scale, 5.0],
                                                       bounds=([-2, -1, 0.1], [2, 1, 1e3]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"no exponential fits the step: {error}") from None
    initial = final + change
    if initial == 0 or not (0.8 < final / initial < 1.2):
        raise FitError(f"self-heating step out of range: {final / initial:g}")
    return float(final / initial), float(tau) * 1e-9


def fit_response(frequency, value, bottom_hz=200e6, top_hz=20e9, poles=3, zeros=1, passes=6):
    """Poles and zeros (Hz, complex) of a response between bottom_hz and top_hz.

    The points are scaled to unit magnitude at bottom_hz, and a
    Sanathanan-Koerner iteration of Levy's linear fit solves
    H(s)*D(s) = N(s), with N and D of orders zeros and poles and N(0) = D(0) = 1.
    The band starts above the self-heating corner of the HBTs (near 30 MHz),
    whose effect the DC sweeps already carry.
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


def band_edge(frequency, value):
    """First -3 dB frequency of a response against its first point."""
    level = 20 * np.log10(np.abs(np.asarray(value) / value[0]))
    below = np.nonzero(level <= -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response does not cross -3 dB inside the sweep")
    k = below[0]
    fraction = (-3.0103 - level[k - 1]) / (level[k] - level[k - 1])
    return float(math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))))
