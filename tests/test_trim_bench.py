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
# Pedestal held at AV
# ---------------------------------------------------------------------------

def test_untrimmed_known_die():
    p32 = 8.3 * 0.97 * LSB
    epsilon, lsb, margin = bench.untrimmed(p32, p32 + 32 * 0.97 * LSB)
    assert epsilon == pytest.approx(8.3, abs=1e-9)
    assert lsb == pytest.approx(0.97 * LSB, rel=1e-9)
    assert margin == pytest.approx(63 - 32 - 8.3, abs=1e-9)


def test_untrimmed_negative_pedestal():
    epsilon, _, margin = bench.untrimmed(-40 * LSB, -8 * LSB)
    assert epsilon == pytest.approx(-40.0, abs=1e-9)
    assert margin == pytest.approx(-8.0, abs=1e-9)


def test_untrimmed_swapped_codes_fail():
    with pytest.raises(ValueError, match="code 0"):
        bench.untrimmed(36 * LSB, 4 * LSB)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_untrimmed_garbled(bad):
    with pytest.raises(ValueError):
        bench.untrimmed(4 * LSB, bad)


def test_averager_current_names_every_unit():
    terms = bench.averager_current().split("+")
    assert len(terms) == 48
    assert "@q.xdut.xcore.xav.xq6_15.qnpn13g2[ib]" in terms
    assert "@q.xdut.xcore.xav.xq7_0.qnpn13g2[ib]" in terms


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
