# ---------------------------------------------------------------------------
# test_model.py : model fits and model bench decks
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ishrms import model, model_runs
from ishrms.bench import BenchError, inline

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
SPEC  = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

IB    = 96e-6
LSB   = 134e-9
GM    = 98.6e-6
SQUEEZE = 0.184

FITTED = model.Parameters(ib=IB, lsb=LSB, residual=0.4, scale=1.03, floor=2.1e-6, gain=0.95,
                          quartic=0.0, gm=GM, compression=SQUEEZE, c_av=74e-12)


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

def test_pair_ratio_inverts_the_pair_law():
    ratio = np.array([-0.78, -0.3, 0.0, 0.1, 0.5, 0.75])
    drive = (1 - SQUEEZE) * ratio + SQUEEZE * np.arctanh(ratio)
    assert model.pair_ratio(drive, SQUEEZE) == pytest.approx(ratio, abs=1e-12)


def test_pair_ratio_is_linear_without_compression():
    assert model.pair_ratio([0.2, -0.6], 0.0) == pytest.approx([0.2, -0.6], abs=1e-12)


def test_pair_rms_of_small_drive():
    amplitude = 1e-3
    assert model.pair_rms(amplitude, GM, SQUEEZE, IB) == pytest.approx(GM * 2 * amplitude / math.sqrt(2), rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_fit_recovers_known_pair(order):
    drives = np.array([0.3852, 0.2727, 0.1931, 0.1218, 0.0769])[::order]
    rms = [model.pair_rms(drive, GM, SQUEEZE, IB) for drive in drives]
    gm, compression, worst = model.fit_pair(drives, rms, IB)
    assert gm == pytest.approx(GM, rel=1e-6)
    assert compression == pytest.approx(SQUEEZE, abs=1e-6)
    assert worst < 1e-6


def test_pair_fit_sees_a_doubled_transconductance():
    drives = [0.3852, 0.1931, 0.0769]
    gm, _, _ = model.fit_pair(drives, [model.pair_rms(drive, 2 * GM, SQUEEZE, IB) for drive in drives], IB)
    assert gm == pytest.approx(2 * GM, rel=1e-5)


def test_pair_fit_needs_three_drives():
    with pytest.raises(model.FitError):
        model.fit_pair([0.3, 0.1], [20e-6, 7e-6], IB)


def test_pair_fit_rejects_garbled_currents():
    with pytest.raises(model.FitError):
        model.fit_pair([0.3, 0.2, 0.1], [20e-6, float("nan"), 7e-6], IB)
    with pytest.raises(model.FitError):
        model.fit_pair([0.3, 0.2, 0.1], [20e-6, -14e-6, 7e-6], IB)


def test_pair_fit_fails_where_no_pair_fits():
    # the middle drive reads 10% high, which no transconductance and compression explain
    drives = [0.3852, 0.1931, 0.0769]
    rms = [model.pair_rms(drive, GM, SQUEEZE, IB) for drive in drives]
    rms[1] *= 1.1
    with pytest.raises(model.FitError, match="misses"):
        model.fit_pair(drives, rms, IB)


# ---------------------------------------------------------------------------
# Square law and rooter
# ---------------------------------------------------------------------------

def square_law_points(square=0.95 / IB, quartic=0.0, offset=0.02, pedestals=None):
    pedestals = pedestals or {0: 4.3e-6, 32: 0.05e-6}
    codes, currents, outputs = [], [], []
    for code, pedestal in pedestals.items():
        for current in np.linspace(-76e-6, 76e-6, 39):
            codes.append(code)
            currents.append(current)
            outputs.append(square * current**2 + quartic * current**4 + offset * current + pedestal)
    return codes, currents, outputs


def test_square_law_recovers_terms_and_pedestals():
    law = model.fit_square_law(*square_law_points(quartic=2e6))
    assert law.square == pytest.approx(0.95 / IB, rel=1e-6)
    assert law.quartic == pytest.approx(2e6, rel=1e-4)
    assert law.intercepts[0] == pytest.approx(4.3e-6, rel=1e-6)
    assert law.intercepts[32] == pytest.approx(0.05e-6, abs=1e-12)


def test_square_law_leaves_clipped_points_out():
    codes, currents, outputs = square_law_points(pedestals={0: 4.3e-6, 32: -2e-6})
    outputs = [max(value, 1e-12) for value in outputs]
    law = model.fit_square_law(codes, currents, outputs)
    assert law.intercepts[32] == pytest.approx(-2e-6, rel=1e-6)


def test_square_law_needs_code_32():
    codes, currents, outputs = square_law_points(pedestals={0: 4.3e-6, 16: 2.1e-6})
    with pytest.raises(model.FitError, match="code 32"):
        model.fit_square_law(codes, currents, outputs)


def test_square_law_fails_on_a_kinked_transfer():
    codes, currents, outputs = square_law_points()
    outputs = [value * (1.2 if abs(current) > 50e-6 else 1.0) for value, current in zip(outputs, currents)]
    with pytest.raises(model.FitError, match="misses"):
        model.fit_square_law(codes, currents, outputs)


def test_square_law_rejects_garbled_input():
    codes, currents, outputs = square_law_points()
    outputs[5] = float("inf")
    with pytest.raises(model.FitError):
        model.fit_square_law(codes, currents, outputs)
    with pytest.raises(model.FitError):
        model.fit_square_law(codes[:-1], currents, outputs)


def test_mirror_ratio_over_the_means():
    squared = np.linspace(0.5e-6, 60e-6, 30)
    averaged = 0.998 * squared * np.where(squared > 40e-6, 0.95, 1.0)
    ratio, worst = model.fit_mirror(squared, averaged)
    assert ratio == pytest.approx(0.998, rel=1e-12)
    assert worst < 1e-9


def test_mirror_fails_on_a_lost_averager():
    squared = np.linspace(0.5e-6, 30e-6, 10)
    averaged = squared.copy()
    averaged[3] = 1e-10
    with pytest.raises(model.FitError, match="strays"):
        model.fit_mirror(squared, averaged)


def test_rooter_recovers_scale():
    averaged = np.linspace(0.5e-6, 28e-6, 20)
    outputs = np.sqrt(1.03**2 * IB * averaged + 2.1e-6**2)
    scale, worst = model.fit_rooter(averaged, outputs, 2.1e-6, IB)
    assert scale == pytest.approx(1.03, rel=1e-9)
    assert worst < 1e-9


def test_rooter_rejects_a_missing_floor():
    averaged = np.linspace(0.5e-6, 28e-6, 5)
    with pytest.raises(model.FitError):
        model.fit_rooter(averaged, np.sqrt(IB * averaged), 0.0, IB)
    with pytest.raises(model.FitError):
        model.fit_rooter(averaged, np.sqrt(IB * averaged), 40e-6, IB)


# ---------------------------------------------------------------------------
# Averager
# ---------------------------------------------------------------------------

def test_pole_fit_finds_the_averager_time_constant():
    tau = 70e-9
    frequencies = np.logspace(4, 8, 81)
    omega = 2 * math.pi * frequencies
    response = 0.999 / (1 + 1j * omega * tau) / (1 + 1j * omega * 0.2e-9)
    assert model.fit_pole(frequencies, response, 64e-9) == pytest.approx(tau, rel=0.01)


def test_pole_fit_fails_far_from_its_guess():
    frequencies = np.logspace(4, 8, 81)
    response = 1 / (1 + 1j * 2 * math.pi * frequencies * 700e-9)
    with pytest.raises(model.FitError):
        model.fit_pole(frequencies, response, 20e-9)


def test_averaging_capacitance_known_answer():
    temp_c = 27.0
    vt = model.thermal_voltage(temp_c)
    taus = [70e-12 * vt / current for current in (28e-6, 7e-6, 1.1e-6)]
    c_av, spread, _ = model.averaging_capacitance(taus, [28e-6, 7e-6, 1.1e-6], temp_c)
    assert c_av == pytest.approx(70e-12, rel=1e-12)
    assert spread == pytest.approx(0.0, abs=1e-12)


# ---------------------------------------------------------------------------
# Parameters and readings
# ---------------------------------------------------------------------------

def test_parameters_from_block_fits():
    law = model.SquareLaw(square=0.95 / IB, quartic=0.0, intercepts={0: 32 * LSB + 0.01e-6, 32: 0.01e-6},
                          worst_db=0.0, points=60)
    fitted = model.parameters(IB, GM, SQUEEZE, law, 1.0, 1.03, 2.1e-6, 74e-12)
    assert fitted.lsb == pytest.approx(LSB, rel=1e-12)
    assert fitted.gain == pytest.approx(0.95, rel=1e-12)
    assert fitted.residual == pytest.approx((0.01e-6 + fitted.keep_alive) / LSB, rel=1e-12)


def test_parameters_refer_the_squarer_to_the_averager_output():
    law = model.SquareLaw(square=0.95 / IB, quartic=1e6, intercepts={0: 32 * LSB, 32: 0.0}, worst_db=0.0, points=60)
    plain = model.parameters(IB, GM, SQUEEZE, law, 1.0, 1.03, 2.1e-6, 74e-12)
    scaled = model.parameters(IB, GM, SQUEEZE, law, 0.98, 1.03, 2.1e-6, 74e-12)
    assert scaled.gain == pytest.approx(0.98 * plain.gain, rel=1e-12)
    assert scaled.quartic == pytest.approx(0.98 * plain.quartic, rel=1e-12)
    assert scaled.lsb == pytest.approx(0.98 * plain.lsb, rel=1e-12)


def test_parameters_need_a_positive_trim_step():
    law = model.SquareLaw(square=1 / IB, quartic=0.0, intercepts={0: 0.0, 32: 1e-6}, worst_db=0.0, points=60)
    with pytest.raises(model.FitError):
        model.parameters(IB, GM, SQUEEZE, law, 1.0, 1.0, 2e-6, 70e-12)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_zero_input_reading_follows_the_trim_law(code):
    expected = FITTED.scale * math.sqrt(FITTED.ib * FITTED.lsb * (FITTED.residual + 32 - code))
    assert model.reading(FITTED, 0.0, code) == pytest.approx(expected, rel=1e-12)


def test_reading_clips_at_the_floor():
    assert model.reading(FITTED, 0.0, 40) == pytest.approx(FITTED.floor, rel=1e-12)


def test_card_names_every_parameter():
    card = FITTED.card("ishrms_rms", preset=1e-6)
    assert card.startswith(".model ishrms_rms ishrms_model ")
    for name in ("ib=", "lsb=", "residual=", "scale=", " floor=", "gain=", "quartic=", "gm=",
                 "compression=", "c_av=", "preset=1e-06"):
        assert name in card


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_both_orders(order):
    worst, differences = model.worst_difference_db(np.array([1.0, 0.9, 1.02])[::order], np.ones(3))
    assert worst == pytest.approx(-20 * math.log10(0.9), rel=1e-12)
    assert differences[::order][1] < 0


def test_worst_difference_rejects_a_lost_reading():
    with pytest.raises(model.FitError):
        model.worst_difference_db([1.0, 0.0], [1.0, 1.0])
    with pytest.raises(model.FitError):
        model.worst_difference_db([1.0], [1.0, 1.0])


# ---------------------------------------------------------------------------
# Decks and bench files
# ---------------------------------------------------------------------------

def test_metered_core_puts_ammeters_between_the_blocks():
    text = "\n".join(bench.metered_core())
    assert "VSQ AVS AV 0" in text and "VAV IAVS IAV 0" in text
    squarer = next(line for line in text.splitlines() if line.startswith("XSQ"))
    assert squarer.split()[3] == "AVS"


def test_metered_core_refuses_an_unexpected_core(monkeypatch):
    monkeypatch.setattr(bench, "CORE", str((CASES / "core_unmetered.sp").relative_to(ROOT)))
    with pytest.raises(BenchError, match="not AV"):
        bench.metered_core()


def test_block_steps_hold_no_include():
    steps = bench.block_steps(27.0)
    assert not [line for line in steps if line.strip().lower().startswith(".inc")]
    assert sum(line.startswith("dc vctl") for line in steps) == 3
    assert sum(line.startswith("ac dec") for line in steps) == len(bench.TAU_DB)


def test_inline_swaps_a_named_include():
    lines = inline(ROOT / "benches" / "fixture.inc", swap={model_runs.CORE: ["* core swapped"], model_runs.HINTS: []})
    assert "* core swapped" in lines
    assert not [line for line in lines if line.lower().startswith(".nodeset")]


def test_inline_swaps_an_include_named_by_its_path():
    lines = inline(ROOT / "benches" / "reading.inc", swap={ROOT / "benches" / "start.inc": ["* start swapped"]})
    assert "* start swapped" in lines
    assert not [line for line in lines if "supply sweep" in line]


def test_model_deck_replaces_the_chain(tmp_path):
    text = bench.model_deck(tmp_path / "header.spice", tmp_path / "ishrms.osdi", FITTED, 2e-6, 0.193)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert any(line.startswith("NMODEL ") and line.endswith(bench.CARD) for line in lines)
    assert not [line for line in lines if line.lower().startswith((".ic", ".nodeset"))]
    assert not [line for line in lines if line.lower().startswith("xq")]
    assert f"pre_osdi {tmp_path / 'ishrms.osdi'}" in lines
    assert "preset=2e-06" in text
    assert "alterparam amp=0.193" in lines


def test_table_reads_a_downward_sweep():
    scale, data = bench.table(CASES / "sweep_down.txt", ["iin", "iav"])
    assert scale[-1] == pytest.approx(-8e-6)
    assert data["iav"][2] == pytest.approx(4.64e-6)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_ragged.txt", "missing.txt"])
def test_table_rejects_bad_files(name):
    with pytest.raises(BenchError):
        bench.table(CASES / name, ["iin", "iav"])


def test_table_needs_its_columns():
    with pytest.raises(BenchError, match="no column"):
        bench.table(CASES / "sweep_down.txt", ["iin", "iout"])


@pytest.mark.parametrize("name, setting", [("settings_repeated.log", "trim code"),
                                           ("settings_nan.log", "full scale"),
                                           ("settings_nan.log", "trim word")])
def test_printed_setting_fails_on_bad_logs(name, setting):
    with pytest.raises(BenchError):
        bench.printed_setting(CASES / name, setting)


def test_printed_setting_reads_one_value():
    assert bench.printed_setting(CASES / "settings_repeated.log", "full scale") == pytest.approx(0.3852)


# ---------------------------------------------------------------------------
# Sweep record
# ---------------------------------------------------------------------------

SWEEP = importlib.util.spec_from_file_location("sweep", ROOT / "scripts" / "sweep.py")
sweep = importlib.util.module_from_spec(SWEEP)
SWEEP.loader.exec_module(sweep)


def test_sweep_reads_the_fitted_card():
    setting = sweep.fitted_corner(CASES / "fit", "tt")
    assert setting["fitted"].residual == pytest.approx(0.06362677781)
    assert setting["fitted"].floor == pytest.approx(2.0825e-6)
    assert setting["full_scale"] == pytest.approx(0.3852)
    assert setting["code"] == 32
    assert setting["temp"] == 27
    assert setting["leaves"].startswith("ishrms_squarer, ishrms_averager, ishrms_rooter")


def test_sweep_refuses_an_unfinished_fit():
    with pytest.raises(BenchError, match="did not finish"):
        sweep.fitted_corner(CASES / "fit_unfinished", "tt")
    with pytest.raises(BenchError, match="missing"):
        sweep.fitted_corner(CASES / "fit", "fast_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_worst_in_both_orders(order):
    rows = [{"corner": "tt", "below_db": below, "error_db": f"{error}"}
            for below, error in [(0, 0.05), (10, -0.4), (14, 0.2), (18, 1.5)][::order]]
    assert sweep.worst(rows, "tt", 14) == "0.400"
    assert sweep.worst(rows, "tt", 20) == "1.500"


def test_sweep_worst_names_a_failed_point():
    rows = [{"corner": "tt", "below_db": 0, "error_db": "0.1"}, {"corner": "tt", "below_db": 6, "error_db": ""}]
    assert sweep.worst(rows, "tt", 14) == "failed"


# ---------------------------------------------------------------------------
# Model readings
# ---------------------------------------------------------------------------

def write_reading(folder, output, node):
    time = np.arange(0, 300e-9 + 1e-13, 0.25e-9)
    rows = ["time iout vav"] + [f"{t:.6e} {o:.10e} {v:.10e}" for t, o, v in zip(time, output(time), node(time))]
    (folder / "reading").write_text("\n".join(rows) + "\n")


def test_model_reading_of_a_rippled_output(tmp_path):
    write_reading(tmp_path, lambda t: 20e-6 + 1e-6 * np.sin(2 * math.pi * 200e6 * t), lambda t: -0.1 + 0 * t)
    assert bench.model_reading(tmp_path, FITTED, 27) == pytest.approx(20e-6, rel=1e-4)


def test_model_reading_refuses_a_drifting_output(tmp_path):
    write_reading(tmp_path, lambda t: 20e-6 * (1 + 1e5 * t), lambda t: -0.1 + 0 * t)
    with pytest.raises(BenchError, match="windows differ"):
        bench.model_reading(tmp_path, FITTED, 27)


def test_model_reading_refuses_an_unbalanced_averager(tmp_path):
    write_reading(tmp_path, lambda t: 20e-6 + 0 * t, lambda t: -0.1 + 2e4 * t)
    with pytest.raises(BenchError, match="out of balance"):
        bench.model_reading(tmp_path, FITTED, 27)
