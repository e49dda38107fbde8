# ---------------------------------------------------------------------------
# test_trim_dies.py : production trim script on tester files
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from ishrms import production, trim

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "trim_dies.py"


def run(name, tmp_path):
    out = tmp_path / "codes.txt"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), "--out", str(out)],
                          capture_output=True, text=True)
    rows = {}
    if out.is_file():
        lines = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
        assert tuple(lines[0]) == production.COLUMNS
        for fields in lines[1:]:
            rows.setdefault(fields[0], []).append(dict(zip(production.COLUMNS, fields)))
    return done.returncode, done.stderr, rows


def errors(stderr):
    return [line for line in stderr.splitlines() if " dies, " not in line]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# D01: r16^2/r0^2 = 0.25, so epsilon = (32 x 0.25 - 16)/0.75 = -10.667 LSB and
# the code is round(21.333) = 21. D02: ratio 0.64, epsilon = 4.48/0.36 =
# +12.444 LSB, code 44. r14^2 - r0^2 equals I_B times the nominal -14 dB mean
# square, so the gain is 0 dB and the two readings alone give
# epsilon = r0^2/(I_B LSB) - 32 = 8 - 32 = -24 LSB, code 8.
def test_known_answer(tmp_path):
    status, stderr, rows = run("dies_known.txt", tmp_path)
    assert status == 0
    assert errors(stderr) == []
    first, second = rows["D01"][0], rows["D02"][0]
    assert (first["code"], first["two_reading_code"], first["status"]) == ("21", "8", "trimmed")
    assert float(first["pedestal_lsb"]) == pytest.approx(-10.667, abs=0.002)
    assert float(first["gain_db"]) == pytest.approx(0.0, abs=0.002)
    assert (second["code"], second["two_reading_code"], second["status"]) == ("44", "8", "trimmed")
    assert float(second["pedestal_lsb"]) == pytest.approx(12.444, abs=0.002)


def test_two_readings_alone():
    result = trim.solve_two(1.0e-5, 1.45591e-5)
    assert (result.code, result.method) == (8, "fallback")
    assert result.epsilon_lsb == pytest.approx(-24.0, abs=0.002)
    assert result.gain_db == pytest.approx(0.0, abs=0.002)


def test_two_readings_match_the_fallback():
    fallback = trim.solve(1.0e-5, 0.5e-6, 1.45591e-5)
    alone = trim.solve_two(1.0e-5, 1.45591e-5)
    assert fallback.method == "fallback"
    assert (alone.code, alone.epsilon_lsb, alone.gain_db) == (fallback.code, fallback.epsilon_lsb, fallback.gain_db)


def test_two_readings_of_a_clipped_die():
    assert trim.solve_two(1.0e-6, 5.0e-6).method == "below_range"
    with pytest.raises(ValueError, match="r14"):
        trim.solve_two(1.9e-6, 1.9e-6)


# ---------------------------------------------------------------------------
# Order of the zero-input readings
# ---------------------------------------------------------------------------

def test_unequal_readings_both_orders(tmp_path):
    status, stderr, rows = run("dies_order.txt", tmp_path)
    assert status == 2
    assert rows["D10"][0]["code"] == "21"
    assert rows["D12"][0]["code"] == "21"
    assert rows["D11"][0]["status"] == "error"
    assert errors(stderr) == [f"trim_dies: {CASES / 'dies_order.txt'}: line 3, die D11: "
                              "r16 = 1e-05 is not below r0 = 5e-06"]


# ---------------------------------------------------------------------------
# Trim range
# ---------------------------------------------------------------------------

# D21: ratio 0.9604, epsilon = (30.7328 - 16)/0.0396 = +372.04 LSB, far above
# code 63. D22 reads the rooter's keep-alive at both codes.
def test_outside_trim_range(tmp_path):
    status, stderr, rows = run("dies_range.txt", tmp_path)
    assert status == 1
    assert errors(stderr) == []
    assert rows["D20"][0]["status"] == "trimmed"
    above, clipped = rows["D21"][0], rows["D22"][0]
    assert (above["code"], above["status"]) == ("above", "out_of_range")
    assert float(above["pedestal_lsb"]) == pytest.approx(372.04, abs=0.01)
    assert (clipped["code"], clipped["pedestal_lsb"], clipped["status"]) == ("clipped", "none", "clipped")


def test_below_range_word():
    result = trim.Trim(code=0, epsilon_lsb=-33.0, gain_db=0.0, margin_lsb=-1.0, method="ratio")
    assert production._word(result) == ("out_of_range", "below")


# ---------------------------------------------------------------------------
# Missing, garbled, empty and repeated input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, good, messages", [
    ("dies_missing.txt", {"D30": "21", "D33": "44"}, [
        "line 3, die D31: 3 readings needed after the die, found 2",
        "line 4: die identifier missing, the line starts with a number"]),
    ("dies_garbled.txt", {"D40": "21", "D44": "44"}, [
        "line 2, die D41: r16 = '5.0x00e-06' is not a number",
        "line 3, die D42: r0 = nan is not a finite non-negative reading",
        "line 4, die D43: r16 = -5e-06 is not a finite non-negative reading"]),
    ("dies_blank_line.txt", {"D50": "21", "D51": "44"}, [
        "line 2: empty line between entries"]),
    ("dies_repeated.txt", {"D61": "44"}, [
        "line 1, die D60: die repeated on line 3",
        "line 3, die D60: die repeated on line 1"]),
    ("dies_commas.txt", {"D70": "21"}, [
        "line 3, die D71: 3 readings needed after the die, found 2"]),
])
def test_bad_lines(name, good, messages, tmp_path):
    status, stderr, rows = run(name, tmp_path)
    assert status == 2
    assert errors(stderr) == [f"trim_dies: {CASES / name}: {message}" for message in messages]
    for die, code in good.items():
        assert rows[die][0]["code"] == code
    refused = [die for die, entries in rows.items() if die not in good]
    assert all(entry["status"] == "error" for die in refused for entry in rows[die])


@pytest.mark.parametrize("name", ["dies_empty.txt", "dies_comments_only.txt"])
def test_no_dies(name, tmp_path):
    status, stderr, rows = run(name, tmp_path)
    assert status == 2
    assert errors(stderr) == [f"trim_dies: {CASES / name}: no die readings"]
    assert rows == {}


def test_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nofile.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "cannot read" in done.stderr


def test_wrong_header():
    results, problems = production.trim_file("die r0 r16 r14\nD01 1e-5 5e-6 1.45591e-5\n")
    assert [str(problem) for problem in problems] == ["line 1: header must read 'die r0_a r16_a r14_a'"]
    assert results[0].code == "21"


def test_trailing_blank_lines_allowed():
    results, problems = production.trim_file("D01 1e-5 5e-6 1.45591e-5\n\n\n")
    assert problems == []
    assert production.exit_status(results, problems) == 0
