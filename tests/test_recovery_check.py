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


# The form that `signoff sim` printed in the clean-clone CI run of 7d38523:
# the reading include's meas statements come out as ranges beside the figures.
PRINTED = """recovery tt: floor_ua=2.0869, rest_v=0.36494, iom=9.9872e-06..5.2017e-05, va0=0.59025..0.67901, va1=0.59047..0.67902, recoveryfs_us=0.9485, recovery14_us=17.377
recovery slow_cold: floor_ua=2.0647, rest_v=0.34035, iom=9.7889e-06..5.4001e-05, va0=0.67362..0.75048, va1=0.67395..0.75048, recoveryfs_us=1.1822, recovery14_us=24.404
recovery fast_hot: floor_ua=3.1067, rest_v=0.42118, iom=1.0777e-05..5.2068e-05, va0=0.51448..0.6119, va1=0.51461..0.61191, recoveryfs_us=0.5858, recovery14_us=7.7176
"""


def test_printed_ranges_pass(tmp_path):
    assert recovery_check.main([write(tmp_path, PRINTED)]) == 0


def test_figure_printed_as_range_fails(tmp_path):
    text = PRINTED.replace("recovery14_us=7.7176", "recovery14_us=7.1..7.7")
    assert recovery_check.main([write(tmp_path, text)]) == 1


def test_garbled_range_fails(tmp_path):
    text = PRINTED.replace("va0=0.59025..0.67901", "va0=0.59025..")
    assert recovery_check.main([write(tmp_path, text)]) == 1


def test_empty_log_fails(tmp_path):
    assert recovery_check.main([write(tmp_path, "")]) == 1
