# ---------------------------------------------------------------------------
# test_trim.py : trim code from synthesised tester readings
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ishrms import trim

LSB = 125e-9
IB  = 100e-6
MS  = (0.75 * IB / math.sqrt(2) * 10 ** (-14 / 20)) ** 2 / IB


def readings(epsilon_lsb, gain, ms=MS):
    def reading(code, square):
        return gain * math.sqrt(IB * max(0.0, square + (epsilon_lsb + 32 - code) * LSB))
    return reading(0, 0.0), reading(16, 0.0), reading(0, ms)


# ---------------------------------------------------------------------------
# Known dies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [0.9, 1.1])
@pytest.mark.parametrize("epsilon, code, method", [
    (8.3,   40, "ratio"),
    (-20.6, 11, "fallback"),
])
def test_code_recovered(epsilon, code, method, gain):
    result = trim.solve(*readings(epsilon, gain))
    assert result.code == code
    assert result.method == method
    assert result.epsilon_lsb == pytest.approx(epsilon, abs=1e-9)
    assert result.gain_db == pytest.approx(20 * math.log10(gain), abs=1e-9)
    assert result.margin_lsb == pytest.approx(min(32 + epsilon, 31 - epsilon), abs=1e-9)


def test_nominal_mean_square():
    assert MS == pytest.approx(1.12e-6, rel=0.01)
    assert trim.nominal_ms() == pytest.approx(MS, rel=1e-12)


def test_ratio_ignores_input_level():
    result = trim.solve(*readings(8.3, 1.0, ms=2 * MS))
    assert result.epsilon_lsb == pytest.approx(8.3, abs=1e-9)
    assert result.gain_db == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_below_range():
    result = trim.solve(*readings(-35.0, 1.0))
    assert (result.code, result.epsilon_lsb, result.margin_lsb, result.method) \
        == (0, None, None, "below_range")


def test_residuals_below_floor():
    residual = 0.4 * math.sqrt(IB * LSB)
    r0, r16, r14 = readings(-20.6, 1.0)
    result = trim.solve(r0, residual, r14)
    assert (result.code, result.method) == (11, "fallback")
    assert result.epsilon_lsb == pytest.approx(-20.6, abs=1e-9)
    r0, r16, r14 = readings(-35.0, 1.0)
    assert trim.solve(residual, 0.5 * residual, r14).method == "below_range"


@pytest.mark.parametrize("epsilon, code, margin", [(33.4, 63, -2.4), (-31.4, 1, 0.6)])
def test_range_ends(epsilon, code, margin):
    result = trim.solve(*readings(epsilon, 1.0))
    assert result.code == code
    assert result.margin_lsb == pytest.approx(margin, abs=1e-9)


# ---------------------------------------------------------------------------
# Zero-input readings alone
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("epsilon, kind", [(8.3, "ratio"), (-20.6, "fallback"), (-35.0, "below_range")])
def test_method(epsilon, kind):
    r0, r16, _ = readings(epsilon, 1.0)
    assert trim.method(r0, r16) == kind


@pytest.mark.parametrize("epsilon", [8.3, -12.0, 33.4, -35.0])
def test_level_reading_left_out(epsilon):
    r0, r16, r14 = readings(epsilon, 1.1)
    full = trim.solve(r0, r16, r14)
    short = trim.solve(r0, r16, None)
    assert (short.code, short.epsilon_lsb, short.margin_lsb, short.method) \
        == (full.code, full.epsilon_lsb, full.margin_lsb, full.method)
    assert short.gain_db is None


def test_fallback_needs_level_reading():
    r0, r16, _ = readings(-20.6, 1.0)
    with pytest.raises(ValueError, match="r14"):
        trim.solve(r0, r16, None)


def test_method_r16_not_below_r0():
    r0, r16, _ = readings(8.3, 1.0)
    with pytest.raises(ValueError, match="r16"):
        trim.method(r16, r0)


# ---------------------------------------------------------------------------
# Impossible and garbled readings
# ---------------------------------------------------------------------------

def test_r14_against_r0_both_ways():
    r0, r16, r14 = readings(8.3, 1.0)
    assert trim.solve(r0, r16, r14).code == 40
    with pytest.raises(ValueError, match="r14"):
        trim.solve(r14, r16, r0)
    with pytest.raises(ValueError, match="r14"):
        trim.solve(r0, r16, r0)


def test_clipped_readings_either_order():
    keep_alive = 0.6 * math.sqrt(IB * LSB)
    for r16, r14 in ((keep_alive * (1 - 1e-6), keep_alive * (1 + 1e-6)),
                     (keep_alive * (1 + 1e-6), keep_alive * (1 - 1e-6))):
        result = trim.solve(keep_alive, r16, r14)
        assert (result.code, result.method) == (0, "below_range")


def test_equal_readings_above_clip_level_fail():
    level = 3 * math.sqrt(IB * LSB)
    with pytest.raises(ValueError, match="r16"):
        trim.solve(level, level, level)


def test_clipped_zero_with_live_level():
    keep_alive = 0.6 * math.sqrt(IB * LSB)
    assert trim.solve(keep_alive, keep_alive, 2 * keep_alive).method == "below_range"


def test_r16_far_from_clipped_r0_fails():
    keep_alive = 0.6 * math.sqrt(IB * LSB)
    with pytest.raises(ValueError, match="r16"):
        trim.solve(keep_alive, 1.1 * keep_alive, 2 * keep_alive)


def test_r16_not_below_r0():
    r0, r16, r14 = readings(8.3, 1.0)
    with pytest.raises(ValueError, match="r16"):
        trim.solve(r16, r0, r14)
    with pytest.raises(ValueError, match="r16"):
        trim.solve(r0, r0, r14)


@pytest.mark.parametrize("bad", [-1e-6, float("nan"), float("inf"), "4e-6", None, True])
def test_bad_reading(bad):
    r0, r16, r14 = readings(8.3, 1.0)
    with pytest.raises(ValueError):
        trim.solve(r0, bad, r14)


@pytest.mark.parametrize("keyword", ["lsb", "ib"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_bad_scale(keyword, value):
    with pytest.raises(ValueError, match=keyword):
        trim.solve(*readings(8.3, 1.0), **{keyword: value})


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_line(capsys):
    arguments = [repr(value) for value in readings(8.3, 0.9)]
    assert trim.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "code = 40"
    assert float(lines[1].split(" = ")[1]) == pytest.approx(8.3, abs=1e-4)
    assert float(lines[2].split(" = ")[1]) == pytest.approx(20 * math.log10(0.9), abs=1e-4)
    assert lines[3] == "method = ratio"


@pytest.mark.parametrize("arguments", [["1e-5", "2e-6"], ["1e-5", "x", "2e-5"], ["1e-5", "2e-6", "5e-6"]])
def test_command_line_bad_input(arguments, capsys):
    assert trim.main(arguments) == 2
    assert capsys.readouterr().err


def test_module_entry():
    environment = dict(os.environ, PYTHONPATH=str(Path(trim.__file__).parents[1]))
    run = subprocess.run([sys.executable, "-m", "ishrms.trim", "1e-5", "oops", "2e-5"],
                         capture_output=True, text=True, env=environment)
    assert run.returncode == 2
    assert "oops" in run.stderr
