# ---------------------------------------------------------------------------
# test_logic_bench.py : checks and readings of the trim register bench
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SPEC  = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDDD = bench.VDDD


def levels(code):
    return [VDDD if (code >> bit) & 1 else 0.0 for bit in range(6)]


def reading(code, current, early=None, pins=None):
    return bench.Reading("step", code, bench.expected_current(code), current if early is None else early,
                         current, levels(code) if pins is None else pins)


# ---------------------------------------------------------------------------
# Expected output
# ---------------------------------------------------------------------------

def test_expected_current_known_values():
    assert bench.expected_current(32) == pytest.approx(math.sqrt(100e-6 * 125e-9 * 36), rel=1e-12)
    assert bench.expected_current(32) == pytest.approx(21.2132e-6, rel=1e-5)
    assert bench.expected_current(63) == pytest.approx(7.9057e-6, rel=1e-4)
    assert bench.expected_current(0, scale=2) == pytest.approx(2 * bench.expected_current(0), rel=1e-12)


def test_every_code_clear_of_the_clip():
    assert min(bench.RESIDUAL + bench.CODE_RESET - code for code in range(64)) >= 3


def test_tolerance_separates_neighbouring_codes():
    currents = [bench.expected_current(code) for code in range(64)]
    steps = [abs(high / low - 1) for low, high in zip(currents[1:], currents)]
    assert min(steps) > 2 * bench.TOLERANCE
    assert bench.SETTLED < bench.TOLERANCE


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_word_fails(code):
    with pytest.raises(ValueError, match="outside"):
        bench.expected_current(code)


def test_code_past_the_clip_fails():
    with pytest.raises(ValueError, match="LSB under the root"):
        bench.expected_current(63, residual=30)


# ---------------------------------------------------------------------------
# Checks of one reading
# ---------------------------------------------------------------------------

def test_exact_reading_passes():
    result = reading(21, bench.expected_current(21))
    assert result.failures() == []
    assert result.read_code() == 21


@pytest.mark.parametrize("neighbour", [20, 22])
def test_neighbouring_code_fails(neighbour):
    assert any("off" in problem for problem in reading(21, bench.expected_current(neighbour)).failures())


@pytest.mark.parametrize("factor", [0.5, 2.0, math.nan])
def test_factor_of_two_fails(factor):
    assert reading(32, factor * bench.expected_current(32)).failures()


@pytest.mark.parametrize("early", [0.99, 1.01])
def test_unsettled_reading_fails(early):
    current = bench.expected_current(45)
    problems = reading(45, current, early=early * current).failures()
    assert any("not settled" in problem for problem in problems)


def test_swapped_pin_order_fails():
    result = reading(21, bench.expected_current(21), pins=levels(42))
    assert result.read_code() == 42
    assert any("trim pins read 42" in problem for problem in result.failures())


def test_pin_between_rails_fails():
    pins = levels(63)
    pins[3] = VDDD / 2
    result = reading(63, bench.expected_current(63), pins=pins)
    assert result.read_code() is None
    assert any("trim pins read None" in problem for problem in result.failures())


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def test_schedule_strobes_each_code_once():
    events, steps = bench.schedule()
    assert [code for _, code, _ in steps] == [bench.CODE_RESET, *bench.CODES]
    assert {0, 63}.issubset(bench.CODES) and any(code not in (0, 32, 63) for code in bench.CODES)
    rises = sorted(time for time, signal, level in events if signal == "load" and level == 1)
    assert len(rises) == len(bench.CODES) + 1
    assert rises[0] < bench.RESET_RELEASE
    for (name, code, end), rise in zip(steps[1:], rises[1:]):
        assert end - bench.DWELL < rise < end - 2 * bench.WINDOW


def test_data_is_complemented_while_strobe_is_high():
    events, _ = bench.schedule()
    for index, code in enumerate(bench.CODES, 1):
        start = index * bench.DWELL
        changes = sorted((time, level) for time, signal, level in events
                         if signal == "data" and start - bench.LEAD < time < start + bench.DWELL / 2)
        assert changes == [(pytest.approx(start), code),
                           (pytest.approx(start + bench.LEAD + bench.HOLD), code ^ 0b111111)]
        rise = next(time for time, signal, level in events if signal == "load" and level == 1 and time > start)
        fall = next(time for time, signal, level in events if signal == "load" and level == 0 and time > start)
        assert changes[0][0] < rise < changes[1][0] < fall


def test_pwl_has_rising_times_and_rail_levels():
    waves = bench.waveforms(bench.schedule()[0])
    assert sorted(waves) == ["d0", "d1", "d2", "d3", "d4", "d5", "load", "reset_n"]
    for text in waves.values():
        values = [float(field) for field in text.split()]
        times, volts = values[0::2], values[1::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert set(volts) <= {0.0, VDDD}


def test_reset_is_released_once():
    waves = bench.waveforms(bench.schedule()[0])
    values = [float(field) for field in waves["reset_n"].split()]
    assert values[1::2] == [0.0, 0.0, VDDD]
    assert values[2] == pytest.approx(bench.RESET_RELEASE)


# ---------------------------------------------------------------------------
# Reset test output and logs
# ---------------------------------------------------------------------------

def test_reset_figures_known_log():
    assert bench.reset_figures((CASES / "reset_test.log").read_text()) == {
        "checks": 11, "reset_unknowns": 0, "reset_failures": 0}


@pytest.mark.parametrize("name", ["reset_unknowns", "reset_failures", "checks"])
def test_reset_figure_missing_fails(name):
    text = "\n".join(line for line in (CASES / "reset_test.log").read_text().splitlines()
                     if not line.startswith(name))
    with pytest.raises(bench.BenchError, match=f"printed no {name}"):
        bench.reset_figures(text)


def test_reset_figure_garbled_fails():
    text = (CASES / "reset_test.log").read_text().replace("reset_unknowns = 0", "reset_unknowns = x")
    with pytest.raises(bench.BenchError, match="printed no reset_unknowns"):
        bench.reset_figures(text)


def test_reset_figure_twice_fails():
    text = (CASES / "reset_test.log").read_text() + "reset_unknowns = 0\n"
    with pytest.raises(bench.BenchError, match="twice"):
        bench.reset_figures(text)


def test_reset_test_without_checks_fails():
    text = (CASES / "reset_test.log").read_text().replace("checks = 11", "checks = 0")
    with pytest.raises(bench.BenchError, match="no check"):
        bench.reset_figures(text)


def test_log_failures_found():
    text = "Note: Simulation executed\nError on line 28 or its substitute:\nNo. of Data Rows : 3035\n"
    assert bench.log_failures(text) == ["Error on line 28 or its substitute:"]


# ---------------------------------------------------------------------------
# Readings from a written vector file
# ---------------------------------------------------------------------------

def write_vectors(path, pieces):
    """A wrdata file holding steps of (end, code, current)."""
    rows = []
    start = 0.0
    for end, code, current in pieces:
        for time in np.linspace(start, end, 400, endpoint=False):
            rows.append([time, current] + levels(code))
        start = end
    rows.append([start, pieces[-1][2]] + levels(pieces[-1][1]))
    names = ["time", "i(vmo)"] + [f"v(t{bit})" for bit in range(6)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows))


def test_readings_from_vectors(tmp_path):
    dwell = bench.DWELL
    write_vectors(tmp_path / "trim.txt", [(dwell, 32, bench.expected_current(32)),
                                          (2 * dwell, 0, bench.expected_current(1))])
    results = bench.readings(tmp_path / "trim.txt", [("reset", 32, dwell - 1e-6), ("load 0", 0, 2 * dwell)])
    assert results[0].failures() == []
    assert results[1].read_code() == 0
    assert any("off" in problem for problem in results[1].failures())


def test_readings_missing_vector_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("time i(vmo)\n0 1\n1e-6 1\n2e-6 1\n")
    with pytest.raises(ValueError, match="absent"):
        bench.readings(path, [("reset", 32, 1e-6)])
