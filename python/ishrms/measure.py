# ---------------------------------------------------------------------------
# measure.py : whole-period readings of detector benches
# ---------------------------------------------------------------------------

import math
import numbers
import operator
from fractions import Fraction

import numpy as np


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

BOLTZMANN       = 1.380649e-23
CHARGE          = 1.602176634e-19
KELVIN_OFFSET   = 273.15
BALANCE_LIMIT   = 0.01
MIN_SAMPLES     = 8
EDGE_SLACK      = 1e-9
CYCLE_SAMPLES   = 1024


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not finite")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise ValueError(f"{name} = {value} must be positive")
    return value


def _count(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} = {value!r} is not a whole number")
    try:
        value = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} = {value!r} is not a whole number") from None
    if value < 1:
        raise ValueError(f"{name} = {value} must be at least 1")
    return value


def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(f"time and signal shapes {t.shape} and {y.shape} differ")
    if t.size < 2:
        raise ValueError("fewer than 2 time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or signal holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, y


def _window(t, y, start, stop):
    t, y = _series(t, y)
    start = _real("start", start)
    stop = _real("stop", stop)
    if stop <= start:
        raise ValueError(f"empty window [{start:.6g}, {stop:.6g}]")

    # A window built from whole periods back from the last point can land a
    # rounding error outside the data, so edges that close are clamped.
    slack = EDGE_SLACK * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"window [{start:.6g}, {stop:.6g}] outside data [{t[0]:.6g}, {t[-1]:.6g}]")
    start = max(start, t[0])
    stop = min(stop, t[-1])

    inside = (t > start) & (t < stop)
    samples = np.count_nonzero((t >= start) & (t <= stop))
    if samples < MIN_SAMPLES:
        raise ValueError(
            f"window [{start:.6g}, {stop:.6g}] holds {samples} samples, "
            f"at least {MIN_SAMPLES} needed")
    edges = np.interp([start, stop], t, y)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([edges[0]], y[inside], [edges[1]]))
    return times, values


# ---------------------------------------------------------------------------
# Window averages
# ---------------------------------------------------------------------------

def mean_over(t, y, start, stop):
    times, values = _window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def rms_over(t, y, start, stop):
    t, y = _series(t, y)
    return math.sqrt(mean_over(t, y * y, start, stop))


def windows(t, y, period, count, periods_per_window, stop=None):
    t, y = _series(t, y)
    period = _positive("period", period)
    count = _count("count", count)
    periods_per_window = _count("periods_per_window", periods_per_window)
    stop = t[-1] if stop is None else _real("stop", stop)
    length = period * periods_per_window

    slack = EDGE_SLACK * length
    if stop - count * length < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"{count} windows of {length:.6g} ending at {stop:.6g} "
            f"do not fit in data [{t[0]:.6g}, {t[-1]:.6g}]")

    means = []
    for k in range(count):
        means.append(mean_over(t, y, stop - (count - k) * length,
                               stop - (count - k - 1) * length))
    return means


def ripple(t, y, start, stop):
    times, values = _window(t, y, start, stop)
    mean = mean_over(t, y, start, stop)
    if mean <= 0:
        raise ValueError(f"window mean {mean:.6g} is not positive")
    return float((values.max() - values.min()) / 2 / mean)


# ---------------------------------------------------------------------------
# Decibels and acceptance
# ---------------------------------------------------------------------------

def to_db(ratio):
    return 20 * math.log10(_positive("ratio", ratio))


def error_db(reading, ideal):
    return to_db(_positive("reading", reading) / _positive("ideal", ideal))


def converged(means, tolerance_db=0.05):
    means = list(means)
    if len(means) < 2:
        raise ValueError(f"{len(means)} window means, at least 2 needed")
    for k, mean in enumerate(means):
        _positive(f"means[{k}]", mean)
    delta_db = to_db(means[-1] / means[-2])
    return abs(delta_db) <= tolerance_db, delta_db


def averager_balance(c_av, v_start, v_stop, window, mean_isq):
    c_av = _positive("c_av", c_av)
    window = _positive("window", window)
    mean_isq = _positive("mean_isq", mean_isq)
    charge = c_av * (_real("v_stop", v_stop) - _real("v_start", v_start))
    return charge / window / mean_isq


def worst(values):
    values = [_real(f"values[{k}]", value) for k, value in enumerate(values)]
    if not values:
        raise ValueError("no values")

    # Of equal magnitudes the first one listed is kept.
    return max(values, key=abs)


# ---------------------------------------------------------------------------
# First-order averaging
# ---------------------------------------------------------------------------

def ripple_first_order(omega, tau):
    omega = _real("omega", omega)
    tau = _real("tau", tau)
    if omega < 0 or tau < 0:
        raise ValueError(f"omega = {omega} and tau = {tau} must not be negative")
    return 1 / (2 * math.sqrt(1 + 4 * omega**2 * tau**2))


def dc_error_first_order(omega, tau):
    omega = _real("omega", omega)
    tau = _real("tau", tau)
    if omega < 0 or tau < 0:
        raise ValueError(f"omega = {omega} and tau = {tau} must not be negative")
    return 1 / (16 * (1 + 4 * omega**2 * tau**2))


def averager_tau(c_av, mean_isq, temp_c):
    kelvin = _real("temp_c", temp_c) + KELVIN_OFFSET
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    return _positive("c_av", c_av) * thermal_voltage / _positive("mean_isq", mean_isq)


# ---------------------------------------------------------------------------
# Settling and drive
# ---------------------------------------------------------------------------

def settle_time(t, y, t_step, final, band=0.10):
    t, y = _series(t, y)
    t_step = _real("t_step", t_step)
    final = _real("final", final)
    band = _positive("band", band)
    if final == 0:
        raise ValueError("final value is zero, the band has no width")
    if t_step < t[0] or t_step >= t[-1]:
        raise ValueError(f"step at {t_step:.6g} outside data [{t[0]:.6g}, {t[-1]:.6g}]")

    # Band test after the step
    after = t >= t_step
    times = t[after]
    values = y[after]
    upper = final + band * abs(final)
    lower = final - band * abs(final)
    inside = (values >= lower) & (values <= upper)
    if not inside.any():
        raise ValueError("signal never enters the settling band")
    if not inside[-1]:
        raise ValueError("signal ends outside the settling band")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0

    # Last crossing into the band
    k = outside[-1]
    edge = upper if values[k] > upper else lower
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + share * (times[k + 1] - times[k]) - t_step)


def fs_drive(amplitude, peak_ratio, target=0.75):
    amplitude = _positive("amplitude", amplitude)
    peak_ratio = _positive("peak_ratio", peak_ratio)
    return amplitude * _positive("target", target) / peak_ratio


# ---------------------------------------------------------------------------
# Average-responding detector
# ---------------------------------------------------------------------------

def average_detector_error_db(duty):
    duty = _positive("duty", duty)
    if duty > 1:
        raise ValueError(f"duty {duty} above 1")

    # The burst must hold whole carrier cycles, so the duty is taken as a
    # fraction on cycles and the record is one gating period of that many.
    fraction = Fraction(duty).limit_denominator(1000)
    if abs(float(fraction) - duty) > 1e-9:
        raise ValueError(f"duty {duty} is not a ratio of at most 1000 carrier cycles")
    cycles_on = fraction.numerator
    cycles_gate = fraction.denominator

    # Sampled gated sine
    samples = cycles_gate * CYCLE_SAMPLES
    phase = 2 * np.pi * (np.arange(samples) + 0.5) / CYCLE_SAMPLES
    carrier = np.sin(phase)
    carrier[cycles_on * CYCLE_SAMPLES:] = 0.0

    # Sine-calibrated mean of |x| against true RMS
    reading = np.mean(np.abs(carrier)) * np.pi / (2 * math.sqrt(2))
    true_rms = math.sqrt(np.mean(carrier**2))
    return to_db(reading / true_rms)
