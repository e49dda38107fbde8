# ---------------------------------------------------------------------------
# test_wrdata.py : reader of ngspice wrdata files
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ishrms import wrdata

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Good file
# ---------------------------------------------------------------------------

def test_columns_and_values():
    data = wrdata.read(CASES / "rc_tran.txt")
    assert list(data) == ["time", "v(out)", "i(v1)", "v(in)"]
    assert len(data["time"]) == 11
    assert data["time"][-1] == pytest.approx(3.28e-8, rel=1e-12)
    assert data["i(v1)"][1] == pytest.approx(-6.28255664e-07, rel=1e-12)


def test_requested_names_any_case():
    data = wrdata.read(CASES / "rc_tran.txt", names=["I(V1)"])
    assert list(data) == ["time", "i(v1)"]


def test_absent_name():
    with pytest.raises(ValueError, match="rc_tran.txt.*v\\(mid\\)"):
        wrdata.read(CASES / "rc_tran.txt", names=["v(out)", "v(mid)"])


# ---------------------------------------------------------------------------
# Broken files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing.txt",         "cannot read"),
    ("empty.txt",           "empty"),
    ("no_header.txt",       "not a header"),
    ("truncated_row.txt",   "line 9 has 3 fields"),
    ("text_field.txt",      "line 7 has a non-numeric"),
    ("nan_field.txt",       "line 6 has a NaN"),
    ("time_backwards.txt",  "not strictly increasing at line 5"),
    ("repeated_time.txt",   "not strictly increasing at line 6"),
    ("two_rows.txt",        "2 data rows"),
    ("no_single_scale.txt", "repeated vector name"),
])
def test_broken_file_raises(name, message):
    with pytest.raises(ValueError, match=message) as caught:
        wrdata.read(CASES / name)
    assert name in str(caught.value)
