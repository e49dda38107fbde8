# ---------------------------------------------------------------------------
# test_measure.py : known answers for the bench measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ishrms import measure

PERIOD = 10e-9
OMEGA  = 2 * math.pi / PERIOD


def grid(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


# ---------------------------------------------------------------------------
# Window averages
# ---------------------------------------------------------------------------

def test_mean_of_ramp_with_edges_off_grid():
    t = grid(10.0, 200)
    assert measure.mean_over(t, t, 2.013, 7.291) == pytest.approx((2.013 + 7.291) / 2, rel=1e-12)


def test_mean_of_sine_over_whole_periods():
    t = grid(5 * PERIOD, 4000)
    y = 0.3 + 2.0 * np.sin(OMEGA * t + 0.7)
    assert measure.mean_over(t, y, 1.37 * PERIOD, 4.37 * PERIOD) == pytest.approx(0.3, abs=1e-4)


def test_rms_of_sine_and_negative_constant():
    t = grid(5 * PERIOD, 4000)
    y = 3.0 * np.sin(OMEGA * t)
    assert measure.rms_over(t, y, PERIOD, 4 * PERIOD) == pytest.approx(3.0 / math.sqrt(2), rel=1e-4)
    assert measure.rms_over(t, np.full_like(t, -2.0), PERIOD, 4 * PERIOD) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop, message", [
    (-0.5,  5.0,  "outside"),
    (5.0,   10.5, "outside"),
    (5.0,   5.0,  "empty"),
    (6.0,   5.0,  "empty"),
    (5.0,   5.6,  "7 samples"),
])
def test_bad_window(start, stop, message):
    t = np.arange(101) / 10
    with pytest.raises(ValueError, match=message):
        measure.mean_over(t, t, start, stop)


def test_eight_samples_suffice():
    t = np.arange(101) / 10
    assert measure.mean_over(t, t, 5.0, 5.7) == pytest.approx(5.35)


def test_garbled_series():
    t = np.linspace(0.0, 1.0, 50)
    y = np.ones(50)
    y[20] = np.nan
    with pytest.raises(ValueError):
        measure.mean_over(t, y, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.mean_over(t, np.ones(49), 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.mean_over(t[::-1], np.ones(50), 0.0, 1.0)


def test_windows_oldest_first():
    t = grid(10.0, 500)
    assert measure.windows(t, t, 1.0, 3, 2) == pytest.approx([5.0, 7.0, 9.0], rel=1e-12)
    assert measure.windows(t, t, 1.0, 2, 1, stop=6.0) == pytest.approx([4.5, 5.5], rel=1e-12)


def test_windows_span_whole_record():
    t = grid(5 * PERIOD, 4000)
    y = 0.3 + 2.0 * np.sin(OMEGA * t)
    assert measure.windows(t, y, PERIOD, 5, 1) == pytest.approx([0.3] * 5, abs=1e-3)


def test_windows_do_not_fit():
    t = grid(10.0, 500)
    with pytest.raises(ValueError, match="do not fit"):
        measure.windows(t, t, 1.0, 6, 2)
    with pytest.raises(ValueError):
        measure.windows(t, t, 1.0, 2, 1.5)


def test_ripple():
    t = grid(4 * PERIOD, 40000)
    sine = 2.0 + 0.5 * np.sin(OMEGA * t)
    assert measure.ripple(t, sine, PERIOD, 3 * PERIOD) == pytest.approx(0.25, rel=1e-3)
    square = np.where(np.sin(OMEGA * t) >= 0, 3.0, 1.0)
    assert measure.ripple(t, square, PERIOD, 3 * PERIOD) == pytest.approx(0.5, rel=1e-3)


# ---------------------------------------------------------------------------
# Decibels and acceptance
# ---------------------------------------------------------------------------

def test_decibels():
    assert measure.to_db(10.0) == pytest.approx(20.0)
    assert measure.to_db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.error_db(0.9, 1.0) == pytest.approx(-0.9151, abs=1e-4)
    assert measure.error_db(1.0, 0.9) == pytest.approx(0.9151, abs=1e-4)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            measure.to_db(bad)
    with pytest.raises(ValueError):
        measure.error_db(1.0, 0.0)


def test_converged_both_orders():
    ok, delta = measure.converged([1.0, 1.01])
    assert not ok and delta == pytest.approx(0.0864, abs=1e-4)
    ok, delta = measure.converged([1.01, 1.0])
    assert not ok and delta == pytest.approx(-0.0864, abs=1e-4)
    ok, delta = measure.converged([5.0, 1.0, 1.004])
    assert ok and delta == pytest.approx(0.0347, abs=1e-4)


@pytest.mark.parametrize("means", [[1.0], [], [1.0, 0.0], [-1.0, 1.0]])
def test_converged_bad(means):
    with pytest.raises(ValueError):
        measure.converged(means)


def test_averager_balance():
    assert measure.averager_balance(100e-12, 0.80, 0.81, 1e-6, 100e-6) == pytest.approx(0.01)
    assert measure.averager_balance(100e-12, 0.81, 0.80, 1e-6, 100e-6) == pytest.approx(-0.01)
    for bad in ([0.0, 0.8, 0.81, 1e-6, 1e-4], [1e-10, 0.8, 0.81, 0.0, 1e-4],
                [1e-10, 0.8, 0.81, 1e-6, -1e-4]):
        with pytest.raises(ValueError):
            measure.averager_balance(*bad)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([-3, 2]) == -3
    assert measure.worst([2, -3]) == -3
    assert measure.worst([3.0, -2.0]) == 3.0
    for bad in ([], [float("nan"), 1.0], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            measure.worst(bad)


# ---------------------------------------------------------------------------
# First-order averaging
# ---------------------------------------------------------------------------

def test_first_order_against_filtered_square():
    tau = 3.0 / OMEGA
    steps = 2000
    dt = PERIOD / steps
    t = np.arange(14 * steps + 1) * dt
    square = 1 - np.cos(2 * OMEGA * t)

    # Bilinear first-order lowpass of the squared sine
    k = dt / (2 * tau)
    state = np.empty_like(t)
    state[0] = 1.0
    for n in range(len(t) - 1):
        state[n + 1] = (state[n] * (1 - k) + k * (square[n] + square[n + 1])) / (1 + k)
    root = np.sqrt(state)

    start, stop = 12 * PERIOD, 14 * PERIOD
    assert measure.ripple(t, root, start, stop) == pytest.approx(
        measure.ripple_first_order(OMEGA, tau), rel=0.02)
    assert 1 - measure.mean_over(t, root, start, stop) == pytest.approx(
        measure.dc_error_first_order(OMEGA, tau), rel=0.02)


def test_first_order_values():
    assert measure.ripple_first_order(OMEGA, 3.0 / OMEGA) == pytest.approx(0.5 / math.sqrt(37))
    assert measure.dc_error_first_order(OMEGA, 3.0 / OMEGA) == pytest.approx(1 / 592)
    with pytest.raises(ValueError):
        measure.ripple_first_order(-1.0, 1e-9)


def test_averager_tau():
    assert measure.averager_tau(70e-12, 28e-6, 27.0) == pytest.approx(64.66e-9, rel=1e-3)
    hot = measure.averager_tau(70e-12, 28e-6, 100.0)
    cold = measure.averager_tau(70e-12, 28e-6, 0.0)
    assert hot / cold == pytest.approx(373.15 / 273.15, rel=1e-9)
    with pytest.raises(ValueError):
        measure.averager_tau(70e-12, 0.0, 27.0)


# ---------------------------------------------------------------------------
# Settling and drive
# ---------------------------------------------------------------------------

def test_settle_rising_and_falling():
    tau = 1e-7
    t = grid(2e-6, 20000)
    after = np.clip(t - 1e-7, 0, None)
    rising = np.where(t < 1e-7, 0.0, 2.0 * (1 - np.exp(-after / tau)))
    falling = np.where(t < 1e-7, 2.6, 2.0 * (1 + 0.3 * np.exp(-after / tau)))
    assert measure.settle_time(t, rising, 1e-7, 2.0) == pytest.approx(tau * math.log(10), rel=1e-3)
    assert measure.settle_time(t, falling, 1e-7, 2.0) == pytest.approx(tau * math.log(3), rel=1e-3)


def test_settle_counts_last_exit():
    t = np.array([0.0, 1.0, 2.0, 3.0, 3.2, 3.4, 5.0, 6.0])
    y = np.array([0.0, 1.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0])
    assert measure.settle_time(t, y, 0.0, 1.0) == pytest.approx(3.2 + 0.2 * 0.4 / 0.5)


def test_settle_raises():
    t = np.linspace(0.0, 1.0, 50)
    with pytest.raises(ValueError, match="never enters"):
        measure.settle_time(t, np.full(50, 0.5), 0.0, 1.0)
    with pytest.raises(ValueError, match="ends outside"):
        measure.settle_time(t, np.where(t < 0.9, 1.0, 1.2), 0.0, 1.0)


def test_fs_drive():
    assert measure.fs_drive(1.0e-3, 0.80) == pytest.approx(0.9375e-3)
    assert measure.fs_drive(1.0e-3, 0.60) == pytest.approx(1.25e-3)
    for bad in (0.0, -0.75):
        with pytest.raises(ValueError):
            measure.fs_drive(1.0e-3, bad)


# ---------------------------------------------------------------------------
# Average-responding detector
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [1.0, 0.5, 2 / 9, 0.1, 0.01])
def test_average_detector_closed_form(duty):
    assert measure.average_detector_error_db(duty) == pytest.approx(10 * math.log10(duty), abs=1e-4)


@pytest.mark.parametrize("duty", [0.0, 1.5, math.pi / 10])
def test_average_detector_bad_duty(duty):
    with pytest.raises(ValueError):
        measure.average_detector_error_db(duty)
