# ---------------------------------------------------------------------------
# test_trim_bench.py : figures and checks of the trim command bench
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "trim_bench.py"
SPEC = importlib.util.spec_from_file_location("trim_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LSB      = 125e-9
IB       = 100e-6
MS       = (0.75 * IB / math.sqrt(2) * 10 ** (-14 / 20)) ** 2 / IB
RESIDUAL = 2.5e-9


def level_reading(pedestal_lsb, gain=1.0):
    return gain * math.sqrt(IB * max(0.0, MS + pedestal_lsb * LSB))


# ---------------------------------------------------------------------------
# Below-range bound
# ---------------------------------------------------------------------------

def test_bound_from_level():
    assert bench.below_range_bound(RESIDUAL, level_reading(-4.0)) == pytest.approx(-4.0, abs=1e-6)


def test_bound_picks_either_reading():
    r0 = math.sqrt(IB * 0.2 * LSB)
    assert bench.below_range_bound(r0, level_reading(-4.0)) == pytest.approx(-4.0, abs=1e-6)
    assert bench.below_range_bound(r0, level_reading(3.0)) == pytest.approx(0.2, abs=1e-9)


def test_bound_of_clipped_level():
    assert bench.below_range_bound(RESIDUAL, RESIDUAL) == pytest.approx(-MS / LSB, abs=0.01)


@pytest.mark.parametrize("bad", [-1e-6, float("nan"), float("inf"), "2e-5", None, True])
def test_bound_bad_reading(bad):
    with pytest.raises(ValueError):
        bench.below_range_bound(RESIDUAL, bad)
    with pytest.raises(ValueError):
        bench.below_range_bound(bad, level_reading(-4.0))


# ---------------------------------------------------------------------------
# Procedure outcome
# ---------------------------------------------------------------------------

def test_choose_below_range_by_procedure():
    result, note = bench.choose(RESIDUAL, RESIDUAL, level_reading(-4.0))
    assert (result.code, result.method, note) == (0, "below_range", None)


def test_choose_both_clipped_either_order():
    for r0, r14 in ((2 * RESIDUAL, RESIDUAL), (RESIDUAL, RESIDUAL)):
        result, note = bench.choose(r0, RESIDUAL, r14)
        assert (result.code, result.margin_lsb, result.method) == (0, None, "below_range")
        assert "r14" in note


def test_choose_refuses_garbled_pair_above_floor():
    with pytest.raises(ValueError, match="r14"):
        bench.choose(2e-5, 1.5e-5, 1e-5)


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

def test_printed_value(tmp_path):
    path = tmp_path / "r0"
    path.write_text("i(vmo) = 2.1574280000e-05\n")
    assert bench.printed_value(path, "i(vmo)") == 2.157428e-05


@pytest.mark.parametrize("text", ["", "i(vmo) = nan\n", "v(av) = 0.6\n", "i(vmo) = x\n",
                                  "i(vmo) = 1e-5\ni(vmo) = 2e-5\n"])
def test_printed_value_garbled(tmp_path, text):
    path = tmp_path / "r0"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.printed_value(path, "i(vmo)")


def test_printed_value_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.printed_value(tmp_path / "r16", "i(vmo)")


def test_log_failures():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Note: Transient op finished successfully\nError: Transient op failed, timestep too small\n"
            "case 0 did not balance after 8 shots\n")
    assert bench.log_failures(text) == ["Error: Transient op failed, timestep too small",
                                        "case 0 did not balance after 8 shots"]
