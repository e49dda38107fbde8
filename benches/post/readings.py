# ---------------------------------------------------------------------------
# readings.py : detector readings from the recorded drive cases
# ---------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from ishrms import measure, wrdata  # noqa: E402,F401

BALANCE_LIMIT     = 0.01
BALANCE_FLOOR_A   = 125e-9
CONVERGENCE_DB    = 0.05


@dataclass
class Reading:
    level_db: float
    duty: float
    carrier_hz: float
    reading: float
    ideal: float
    error_db: float
    delta_db: float
    balance: float
    ripple: float
    ripple_first_order: float
    peak_ratio: float


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def read_numbers(path, count):
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != count:
        raise ValueError(f"{path}: expected {count} fields, found {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}: non-numeric field in {fields}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: NaN or infinite field")
    return values


def read_meta(path):
    return read_numbers(path, 9)


def reading(folder, case):
    level, duty, carrier, envelope, periods, thermal, c_av, _, _ = read_meta(folder / f"meta{case}")
    data = wrdata.read(folder / f"case{case}", ["iout", "iin", "ib", "vav"])
    t = data["time"]
    window = periods / envelope

    # Two whole-period windows ending at the last point
    means = measure.windows(t, data["iout"], 1 / envelope, 2, int(round(periods)))
    ok, delta = measure.converged(means, CONVERGENCE_DB)
    if not ok:
        raise ValueError(f"case {case}: last two windows differ by {delta:.3f} dB")

    stop = t[-1]
    start = stop - window
    ideal = measure.rms_over(t, data["iin"], start, stop)
    bias = measure.mean_over(t, data["ib"], start, stop)

    # C_AV drift over the window against the averager's own current, which
    # the output gives as I_OUT^2/I_B
    mean_isq = means[-1] ** 2 / bias
    v_start = float(_value_at(t, data["vav"], start))
    v_stop = float(_value_at(t, data["vav"], stop))
    # Under one LSB of diode current the rooter's keep-alive sets I_OUT, so
    # the balance is taken against one LSB there.
    balance = measure.averager_balance(c_av, v_start, v_stop, window, max(mean_isq, BALANCE_FLOOR_A))
    if abs(balance) > BALANCE_LIMIT:
        raise ValueError(f"case {case}: averager out of balance by {balance:.4f}")

    tau = c_av * thermal / mean_isq
    first_order = measure.ripple_first_order(2 * math.pi * carrier, tau) if duty >= 0.999 else float("nan")
    peak = max(abs(data["iin"][t >= start]))
    return Reading(level, duty, carrier, means[-1], ideal,
                   measure.error_db(means[-1], ideal), delta, balance,
                   measure.ripple(t, data["iout"], start, stop), first_order, peak / bias)


def _value_at(t, y, when):
    import numpy as np
    return np.interp(when, t, y)


def report(item, name=None):
    tag = f"{name}_" if name else ""
    print(f"# case {tag}{item.level_db:+.1f} dB duty {item.duty:.4f} at {item.carrier_hz / 1e6:.0f} MHz: "
          f"reading {item.reading * 1e6:.3f} uA, RMS(I_IN) {item.ideal * 1e6:.3f} uA, "
          f"error {item.error_db:+.3f} dB, windows differ by {item.delta_db:+.4f} dB, balance {item.balance:+.4f}, "
          f"ripple {100 * item.ripple:.2f}% (first order {100 * item.ripple_first_order:.2f}%), "
          f"peak I_IN {item.peak_ratio:.3f} I_B")
