# ---------------------------------------------------------------------------
# test_gain_temperature.py : reading against temperature from chain runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import gain_temperature  # noqa: E402

CASES = Path(__file__).parent / "cases" / "gain"
VDD   = {"tt": 3.0, "slow_cold": 2.7, "fast_hot": 3.3}
RUN   = {"tt": "tt", "slow_cold": "ss", "fast_hot": "ff"}
TAIL  = {"tt": "", "slow_cold": ", res wcs, cap wcs, hbt wcs", "fast_hot": ", res bcs, cap bcs, hbt bcs"}


def run_folder(root, readings, post="post.log"):
    text = (CASES / post).read_text()
    for (corner, temp), value in readings.items():
        folder = root / "spec" / "chain" / f"{corner}_temp_{temp:.1f}"
        folder.mkdir(parents=True)
        header = f"* run at {RUN[corner]}, {VDD[corner]:g} V, {temp:g} C{TAIL[corner]}"
        (folder / "run.sp").write_text(header + "\n.end\n")
        (folder / "post.log").write_text(text.replace("26.787", f"{value:.3f}"))
    return root


def every(value_at):
    return {(corner, temp): value_at(corner, temp) for corner in VDD for temp in (-20.0, 27.0, 70.0)}


def test_known_answer(tmp_path):
    run = run_folder(tmp_path, every(lambda corner, temp: 20.0 if temp == -20.0 else 10.0))
    drift = gain_temperature.drift_db(gain_temperature.table(run))
    assert drift["tt"][-20.0] == pytest.approx(6.0206, abs=1e-4)
    assert drift["fast_hot"][70.0] == pytest.approx(0.0, abs=1e-9)


def test_sign_of_a_fall(tmp_path):
    run = run_folder(tmp_path, every(lambda corner, temp: 5.0 if temp == 70.0 else 10.0))
    drift = gain_temperature.drift_db(gain_temperature.table(run))
    assert drift["slow_cold"][70.0] == pytest.approx(-6.0206, abs=1e-4)
    assert drift["slow_cold"][-20.0] == pytest.approx(0.0, abs=1e-9)


def test_missing_temperature_fails(tmp_path):
    readings = every(lambda corner, temp: 10.0)
    del readings[("fast_hot", 27.0)]
    with pytest.raises(ValueError, match="fast_hot, 27 C"):
        gain_temperature.table(run_folder(tmp_path, readings))


def test_garbled_reading_fails(tmp_path):
    run = run_folder(tmp_path, every(lambda corner, temp: 10.0), post="post_garbled.log")
    with pytest.raises(ValueError, match="expected one -6 dB reading"):
        gain_temperature.table(run)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no chain runs"):
        gain_temperature.table(tmp_path)
    assert gain_temperature.main([str(tmp_path)]) == 1
