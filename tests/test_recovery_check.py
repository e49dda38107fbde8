# ---------------------------------------------------------------------------
# test_recovery_check.py : recovery bench figures at every corner
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import recovery_check  # noqa: E402

GOOD = """recovery tt: floor_ua=2.0869, rest_v=0.3649, recoveryfs_us=0.5, recovery14_us=8.0
recovery slow_cold: floor_ua=1.8, rest_v=0.35, recoveryfs_us=0.6, recovery14_us=9.0
recovery fast_hot: floor_ua=2.4, rest_v=0.40, recoveryfs_us=0.4, recovery14_us=7.0
"""


def write(tmp_path, text):
    log = tmp_path / "recovery.log"
    log.write_text(text)
    return str(log)


def test_all_corners_pass(tmp_path):
    assert recovery_check.main([write(tmp_path, GOOD)]) == 0


def test_missing_corner_fails(tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if "slow_cold" not in line)
    assert recovery_check.main([write(tmp_path, text)]) == 1


def test_missing_figure_fails(tmp_path):
    assert recovery_check.main([write(tmp_path, GOOD.replace(", recovery14_us=7.0", ""))]) == 1


def test_unparsed_figure_fails(tmp_path):
    assert recovery_check.main([write(tmp_path, GOOD.replace("rest_v=0.35", "rest_v=nan?"))]) == 1


def test_empty_log_fails(tmp_path):
    assert recovery_check.main([write(tmp_path, "")]) == 1
