# ---------------------------------------------------------------------------
# test_frontend_post.py : peak input current of the front-end bench
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import frontend  # noqa: E402

CARRIER = 100e6
STEP    = 1 / (40 * CARRIER)


def record(path, peak, bias, cycles=20, early_peak=None):
    """A wrdata file of a sine I_IN on a steady I_B, optionally larger early on."""
    t = np.arange(0, cycles / CARRIER + STEP / 2, STEP)
    iin = peak * np.sin(2 * math.pi * CARRIER * t + 0.3)
    if early_peak is not None:
        iin[t < cycles / CARRIER / 2] *= early_peak / peak
    ib = np.full_like(t, bias)
    lines = ["time iin ib"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, iin, ib)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_ratio(tmp_path):
    ratio, bias = frontend.peak_ratio(record(tmp_path / "frontend", 75e-6, 100e-6))
    assert ratio == pytest.approx(0.75, rel=2e-3)
    assert bias == pytest.approx(100e-6)


def test_only_the_last_cycles_count(tmp_path):
    ratio, _ = frontend.peak_ratio(record(tmp_path / "frontend", 40e-6, 100e-6, early_peak=90e-6))
    assert ratio == pytest.approx(0.40, rel=2e-3)


def test_ratio_scales_with_bias_not_peak_alone(tmp_path):
    low, _ = frontend.peak_ratio(record(tmp_path / "low", 60e-6, 120e-6))
    high, _ = frontend.peak_ratio(record(tmp_path / "high", 60e-6, 60e-6))
    assert low == pytest.approx(0.5, rel=2e-3)
    assert high == pytest.approx(1.0, rel=2e-3)


def test_short_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cycles need"):
        frontend.peak_ratio(record(tmp_path / "frontend", 75e-6, 100e-6, cycles=5))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        frontend.peak_ratio(tmp_path / "absent")


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "frontend", 75e-6, 100e-6)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        frontend.peak_ratio(path)


def test_zero_bias_fails(tmp_path):
    with pytest.raises(ValueError, match="mean I_B"):
        frontend.peak_ratio(record(tmp_path / "frontend", 75e-6, 0.0))
