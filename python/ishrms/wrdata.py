# ---------------------------------------------------------------------------
# wrdata.py : reader for ngspice wrdata vector files
# ---------------------------------------------------------------------------

import math

import numpy as np


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _fail(path, message):
    raise ValueError(f"{path}: {message}")


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read(path, names=None):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        _fail(path, f"cannot read ({error})")

    # Header line
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        _fail(path, "empty file")
    header_number, header = lines[0]
    if any(_is_number(field) for field in header):
        _fail(path, f"line {header_number} is not a header of vector names")
    header = [field.lower() for field in header]
    if len(set(header)) != len(header):
        _fail(path, f"repeated vector name in header {header}")

    # Data rows
    rows = lines[1:]
    if len(rows) < 3:
        _fail(path, f"{len(rows)} data rows, at least 3 needed")
    for number, fields in rows:
        if len(fields) != len(header):
            _fail(path, f"line {number} has {len(fields)} fields, header has {len(header)}")
    values = []
    for number, fields in rows:
        try:
            row = [float(field) for field in fields]
        except ValueError:
            _fail(path, f"line {number} has a non-numeric field")
        if not all(math.isfinite(value) for value in row):
            _fail(path, f"line {number} has a NaN or infinite field")
        values.append(row)
    table = np.array(values)

    # Scale column
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = rows[int(np.argmax(steps <= 0)) + 1][0]
        _fail(path, f"{header[0]} is not strictly increasing at line {bad}")

    # Requested vectors
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        _fail(path, f"vectors {missing} absent, header has {header}")
    return {name: columns[name] for name in [header[0]] + wanted}
