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


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def analyses(lines):
    return [line.split()[:2] for line in lines if line.split()[:1] in (["dc"], ["op"], ["tran"])]


def test_reading_start_sweeps_the_supply_once():
    lines = bench.reading_start(20, 6)
    sweeps = [words for words in analyses(lines) if words == ["dc", "vdd"]]
    assert len(sweeps) == 1
    assert ["dc", "vhold"] in analyses(lines)
    assert ["dc", "vpath"] in analyses(lines)


def test_reading_start_stands_in_for_the_start():
    lines = bench.reading_steps(20, 6)
    assert not [line for line in lines if line.lower().startswith(".include")]
    assert len([words for words in analyses(lines) if words == ["dc", "vdd"]]) == 1
    assert "alterparam code=20" in lines


def test_reading_runs_with_the_switch_open():
    lines = [line.strip() for line in bench.reading_start(0, 14)]
    assert lines[-2:] == [f"alterparam path={bench.OPEN_PATH:g}", "let vnow = vfree"]


def test_path_sweep_reads_each_whole_step():
    lines = bench.along(bench.RATIO_PATH)
    sweep = next(line for line in lines if line.startswith("dc vpath"))
    start, stop, step = (float(word) for word in sweep.split()[2:])
    assert start == bench.SHUT_PATH
    assert round((stop - start) / step - 0.5) == round(bench.RATIO_PATH / bench.PATH_STEP)
    assert f"let reading = i(vmo)[{round(1 / bench.PATH_STEP)}]" in lines
    assert f"let reading = i(vmo)[{round(2 / bench.PATH_STEP)}]" in lines


def test_bit_current_raises_the_ratio_code():
    assert 1 << bench.RATIO_BIT == 16
    element = next(line for line in bench.hold_switch() if line.startswith("BBIT"))
    assert element.split()[2] == f"t{bench.RATIO_BIT}"
