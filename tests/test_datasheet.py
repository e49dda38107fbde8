# ---------------------------------------------------------------------------
# test_datasheet.py : datasheet tables and detector curve without a run
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from ishrms import measure  # noqa: E402

EXTRACTED = {"ishrms_squarer": "extracted", "ishrms_averager": "extracted", "ishrms_rooter": "extracted",
             "ishrms_bias": "schematic"}


def table():
    _, rows = datasheet.read_limits(CASES / "datasheet_limits.toml")
    return {line[1]: line for line in datasheet.characteristics(
        rows, datasheet.read_values(CASES / "datasheet_values.csv"),
        datasheet.read_report(CASES / "datasheet_report.json"),
        datasheet.read_pending(CASES / "datasheet_pending.txt"), EXTRACTED)}


# ---------------------------------------------------------------------------
# Electrical characteristics
# ---------------------------------------------------------------------------

def test_minimum_typical_maximum():
    rows = table()
    assert rows["transfer"][2:] == ["0.0567", "0.0567", "0.4534", "\u2264 1", "dB", "extracted core", "met"]
    assert rows["flatness"][2:] == ["\u22120.4506", "\u22120.4506", "\u22120.4236", "\u00b11", "dB",
                                    "extracted core", "met"]


def test_sampled_row_takes_median_of_typical_seeds():
    row = table()["trim_gain"]
    assert row[2:5] == ["\u22120.4503", "1.074", "4.357"]
    assert row[-1] == "pending"


def test_verdicts():
    rows = table()
    assert (rows["model"][-2], rows["model"][-1]) == ("model", "missed")
    assert rows["stability"][2:] == ["none", "none", "none", "\u2265 45", "deg", "none", "no figure"]
    assert rows["range17"][-1] == "met (stretch)"


def test_pending_rows_of_other_names_ignored():
    assert datasheet.read_pending(CASES / "datasheet_pending.txt") == {"trim_gain": "out of reach by analysis"}


def test_schematic_without_extracted_leaves():
    assert datasheet.source_word({"schematic"}, {"ishrms_bias": "schematic"}) == "schematic"


def test_table_rst_has_every_row():
    text = datasheet.characteristics_rst(list(table().values()))
    assert text.count("   * - ") == 7
    assert text.startswith(".. list-table::")


@pytest.mark.parametrize("name, message", [
    ("datasheet_values_garbled.csv", "line 3: value nan is not finite"),
    ("datasheet_sweep.csv", "header is not row,where,value,unit,netlist"),
    ("nofile.csv", "missing"),
])
def test_bad_values_file(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(CASES / name)


# ---------------------------------------------------------------------------
# Sweep record
# ---------------------------------------------------------------------------

def test_sweep_read():
    curves, refused = datasheet.read_sweep(CASES / "datasheet_sweep.csv")
    assert curves["fast_hot"] == [(-14.0, 0.45), (0.0, 0.17)]
    assert refused == [("fast_hot", "16", "no_figure")]


def test_sweep_missing_fails():
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_sweep(CASES / "no_sweep.csv")


def test_sweep_without_every_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="slow_cold, fast_hot"):
        datasheet.read_sweep(CASES / "datasheet_sweep_one_corner.csv")


# ---------------------------------------------------------------------------
# Average-responding detector
# ---------------------------------------------------------------------------

def test_detector_reads_sine_exactly():
    crest, error = datasheet.average_detector(1.0)
    assert crest == pytest.approx(math.sqrt(2), rel=1e-4)
    assert error == pytest.approx(0.0, abs=1e-4)


# Four whole cycles of the twenty in a 5 MHz gate: the edges of 100 ps take
# under 0.01 dB off the whole-cycle figure, 10 log10(0.2) = -6.99 dB.
def test_detector_on_whole_cycles():
    crest, error = datasheet.average_detector(0.2)
    assert crest == pytest.approx(math.sqrt(10), rel=0.01)
    assert error == pytest.approx(measure.average_detector_error_db(0.2), abs=0.01)
    assert error == pytest.approx(-6.99, abs=0.01)


def test_detector_curve_spans_crest_factors():
    crest, error = datasheet.average_detector_curve(points=12)
    assert crest[0] == pytest.approx(math.sqrt(2), rel=1e-3)
    assert crest[-1] > 5.9
    assert error[0] == pytest.approx(0.0, abs=1e-3)
    assert error[-1] < -12


@pytest.mark.parametrize("duty", [0.0, -0.1, 1.5])
def test_detector_bad_duty(duty):
    with pytest.raises(ValueError):
        datasheet.gated_carrier(duty)


# ---------------------------------------------------------------------------
# Bench logs
# ---------------------------------------------------------------------------

def test_bench_log_cases(tmp_path):
    folder = tmp_path / "spec" / "flatness" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        "# case -6.0 dB duty 1.0000 at 100 MHz: reading 26.787 uA, RMS(I_IN) 26.710 uA, error +0.025 dB, "
        "windows differ by +0.0023 dB\n"
        "# case r14_-14.0 dB duty 0.2222 at 1000 MHz: reading 25.433 uA, RMS(I_IN) 26.668 uA, error -0.412 dB\n"
        "error_db = -0.4506\n")
    cases, figures = datasheet.bench_log(tmp_path, "flatness", "tt")
    assert figures == {"error_db": -0.4506}
    assert [(case["level"], case["carrier"], case["error"]) for case in cases] == [(-6.0, 100, 0.025),
                                                                                   (-14.0, 1000, -0.412)]
    assert cases[1]["tag"] == "r14"
    assert cases[1]["duty"] == pytest.approx(0.2222)


def test_trim_runs(tmp_path):
    good = tmp_path / "spec" / "trim" / "tt_sample_1"
    empty = tmp_path / "spec" / "trim" / "tt_sample_2"
    clipped = tmp_path / "spec" / "trim" / "tt_sample_3"
    for folder in (good, empty, clipped):
        folder.mkdir(parents=True)
    (clipped / "command.log").write_text(
        "# R0 1.9270 uA and R16 1.9270 uA from zero-input operating points, R14 1.9270 uA\n"
        "# procedure: code 0, epsilon none LSB, method below_range, trim gain none dB\n")
    (good / "command.log").write_text(
        "# pedestal at code 32 -2794.74 nA, code 0 adds 4118.7 nA, so epsilon -21.713 LSB of 128.71 nA "
        "with AV held at 0.58 V\n"
        "# R0 11.2919 uA and R16 1.9427 uA from zero-input operating points, R14 15.7777 uA\n"
        "# procedure: code 16, epsilon -15.51 LSB, method ratio, trim gain 0.3523 dB\n"
        "margin_lsb = 10.2866\n"
        "gain_error_db = -0.1098\n")
    (empty / "command.log").write_text("")
    runs = datasheet.trim_runs(tmp_path)
    assert runs[("tt", 1)] == {"epsilon": -21.713, "code": 16, "margin": 10.2866, "gain": -0.1098,
                               "clipped": None}
    assert runs[("tt", 2)] == {"epsilon": None, "code": None, "margin": None, "gain": None, "clipped": None}
    assert runs[("tt", 3)]["clipped"] == 1.927
    summary, seeds = datasheet.trim_rst(runs)
    assert "\u221221.71 to \u221221.71" in summary
    assert "1.927 to 1.927" in summary
    assert "no figure" in seeds


RECOVERY_LOG = (
    "# case -0.0 dB duty 1.0000 at 100 MHz: reading 52.015 uA, RMS(I_IN) 51.730 uA, error +0.048 dB\n"
    "# case -14.0 dB duty 1.0000 at 100 MHz: reading 10.773 uA, RMS(I_IN) 10.703 uA, error +0.057 dB\n"
    "recoveryfs_us = 0.9485\n"
    "recovery14_us = 17.1251\n")


RUN_LOG = "zero-input operating point: AV 0.364944 V\nfloor_ua = 2.08687\nrest_v = 0.364944\n"


def test_recovery_runs(tmp_path):
    folder = tmp_path / "spec" / "recovery" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(RECOVERY_LOG)
    (folder / "run.log").write_text(RUN_LOG)
    runs = datasheet.recovery_runs(tmp_path)
    assert list(runs) == ["tt"]
    _, figures, finals = runs["tt"]
    assert figures["recovery14_us"] == 17.1251
    assert finals[-14.0] == 10.773
    text = datasheet.recovery_rst(runs, "a test run")
    assert "17.13" in text and "2.087" in text and "a test run" in text


def test_recovery_figure_missing_fails(tmp_path):
    folder = tmp_path / "spec" / "recovery" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(RECOVERY_LOG.replace("recovery14_us = 17.1251\n", ""))
    (folder / "run.log").write_text(RUN_LOG)
    with pytest.raises(datasheet.DatasheetError, match="recovery14_us missing"):
        datasheet.recovery_runs(tmp_path)


def test_recovery_without_corners_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no corner"):
        datasheet.recovery_runs(tmp_path)


def test_limit_text():
    assert datasheet.limit_text({"min": -0.3, "max": 0.3}) == "\u00b10.3"
    assert datasheet.limit_text({"min": 0}) == "\u2265 0"
    assert datasheet.limit_text({"min": 1, "max": 2}) == "1 to 2"
