# ---------------------------------------------------------------------------
# test_load_check.py : load bench figures at every corner
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import load_check  # noqa: E402

GOOD = """load tt: strobed_error_db=0.8228, held_error_db=0.8476, difference_db=-0.0246
load slow_cold: strobed_error_db=0.5, held_error_db=0.51, difference_db=-0.01
load fast_hot: strobed_error_db=0.3, held_error_db=0.29, difference_db=0.01
Not a sign-off. Configured netlists; runs in build/load/spec
"""


def test_all_corners_pass():
    assert load_check.problems(load_check.figures(GOOD)) == []


def test_missing_corner_fails():
    text = "\n".join(line for line in GOOD.splitlines() if "fast_hot" not in line)
    assert load_check.problems(load_check.figures(text)) == ["fast_hot: no figures"]


def test_missing_figure_fails():
    text = GOOD.replace(", difference_db=-0.01", "")
    assert load_check.problems(load_check.figures(text)) == ["slow_cold: difference_db missing"]


def test_large_difference_fails():
    text = GOOD.replace("difference_db=0.01", "difference_db=0.2")
    assert "fast_hot: loaded and held words differ by 0.2 dB" in load_check.problems(load_check.figures(text))


def test_empty_log_fails(tmp_path):
    log = tmp_path / "load.log"
    log.write_text("")
    assert load_check.main([str(log)]) == 1


def test_difference_printed_as_range_fails():
    text = GOOD.replace("difference_db=0.01", "difference_db=0.01..0.02")
    assert load_check.problems(load_check.figures(text)) == ["fast_hot: difference_db printed as a range, not one figure"]
