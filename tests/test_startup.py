# ---------------------------------------------------------------------------
# test_startup.py : start-up time and stress of the supply-ramp bench
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

import startup  # noqa: E402

TAU = 0.5e-6
END = 20e-6


def first_order(t, final, delay):
    return np.where(t < delay, 0.0, final * (1 - np.exp(-(t - delay) / TAU)))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_first_order_rise_settles_at_tau_ln_100():
    t = np.linspace(0, END, 200001)
    time, settled = startup.start_time(t, first_order(t, 0.24, 1e-6), 0.24)
    assert settled
    assert time == pytest.approx(1e-6 + TAU * math.log(100), rel=1e-3)


def test_overshoot_counts_until_the_last_exit():
    t = np.linspace(0, END, 200001)
    ringing = 0.24 * (1 - np.exp(-t / TAU) * np.cos(2 * math.pi * t / 2e-6))
    time, settled = startup.start_time(t, ringing, 0.24)
    assert settled
    assert TAU * math.log(100) - 1e-6 < time < TAU * math.log(100) + 1e-6
    outside = np.abs(ringing - 0.24) > 0.01 * 0.24
    assert time == pytest.approx(t[np.flatnonzero(outside)[-1]], abs=2 * (t[1] - t[0]))


def test_run_ending_outside_the_band_gives_its_length():
    t = np.linspace(0, END, 2001)
    time, settled = startup.start_time(t, first_order(t, 0.20, 0.0), 0.24)
    assert not settled
    assert time == pytest.approx(END)


def test_zero_final_value_raises():
    t = np.linspace(0, END, 201)
    with pytest.raises(ValueError, match="not positive"):
        startup.start_time(t, np.zeros_like(t), 0.0)


@pytest.mark.parametrize("order", [("vce_qa", "vce_qb"), ("vce_qb", "vce_qa")])
def test_largest_in_both_orders(order):
    columns = {"vce_qa": np.array([0.1, 0.72, 0.5]), "vce_qb": np.array([0.3, 0.69, 0.91])}
    assert startup.largest(columns, order) == ("vce_qb", pytest.approx(0.91))


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def write_columns(path, t, columns):
    rows = [" time " + " ".join(columns)]
    for index, value in enumerate(t):
        rows.append(" ".join(f"{field:.10e}" for field in [value] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(rows) + "\n")


def write_folder(folder, final=0.24, bias_peak=0.85):
    t = np.linspace(0, END, 2001)
    rref = first_order(t, final, 1e-6)
    write_columns(folder / "ramp", t, {"vdd_ramp": np.minimum(t / 1e-6, 1) * 3.0, "rref_ramp": rref,
                                       "vbn_ramp": rref * 0.93 / final, "vbf_ramp": np.full_like(t, 1.9),
                                       "st_ramp": np.minimum(t / 1e-6, 1) * 3.0 - 0.012})
    bias = {name: np.full_like(t, 0.6) for name in startup.BIAS_PAIRS}
    bias["vce_qa"] = np.minimum(t / 1e-6, 1) * bias_peak
    write_columns(folder / "bias", t, bias)
    write_columns(folder / "chain", t, {name: np.full_like(t, 1.0) for name in startup.CHAIN_PAIRS})
    (folder / "final").write_text(f"{final} 0.93 1.25e-05 -1e-13\n")


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line and not line.startswith("#"))


def test_folder_figures(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    values = figures(capsys.readouterr().out)
    assert float(values["time_us"]) == pytest.approx(1 + 0.5 * math.log(100), rel=2e-3)
    assert float(values["vce_max_v"]) == pytest.approx(0.85)
    assert float(values["vce_chain_max_v"]) == pytest.approx(1.0)
    assert float(values["kick_na"]) == pytest.approx(1e-4)


@pytest.mark.parametrize("bias_peak, peak", [(0.85, 1.0), (1.2, 1.2)])
def test_peak_over_bias_and_chain_in_both_orders(tmp_path, monkeypatch, capsys, bias_peak, peak):
    write_folder(tmp_path, bias_peak=bias_peak)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    assert float(figures(capsys.readouterr().out)["vce_peak_v"]) == pytest.approx(peak)


def test_missing_final_point_raises(tmp_path, monkeypatch):
    write_folder(tmp_path)
    (tmp_path / "final").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="final: missing"):
        startup.main()


def test_garbled_ramp_raises(tmp_path, monkeypatch):
    write_folder(tmp_path)
    path = tmp_path / "ramp"
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="non-numeric"):
        startup.main()


def test_short_run_raises(tmp_path, monkeypatch):
    write_folder(tmp_path)
    t = np.linspace(0, 3e-6, 301)
    write_columns(tmp_path / "ramp", t, {name: np.ones_like(t) for name in ("vdd_ramp", "rref_ramp", "vbn_ramp", "vbf_ramp", "st_ramp")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="too soon"):
        startup.main()
