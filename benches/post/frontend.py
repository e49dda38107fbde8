# ---------------------------------------------------------------------------
# frontend.py : peak input current at full scale over I_B
# ---------------------------------------------------------------------------

import sys

from readings import run_folder
from ishrms import measure, wrdata

CARRIER_HZ  = 100e6
MEASURED    = 10


def peak_ratio(path, carrier_hz=CARRIER_HZ, cycles=MEASURED):
    """Peak |I_IN| over the last whole cycles against the mean I_B there."""
    data = wrdata.read(path, ["iin", "ib"])
    t = data["time"]
    stop = t[-1]
    start = stop - cycles / carrier_hz
    if start < t[0]:
        raise ValueError(f"{path}: {stop - t[0]:.3g} s recorded, {cycles} cycles need {cycles / carrier_hz:.3g} s")
    bias = measure.mean_over(t, data["ib"], start, stop)
    if bias <= 0:
        raise ValueError(f"{path}: mean I_B of {bias:.3g} A")
    late = t >= start
    return float(max(abs(data["iin"][late]))) / bias, bias


def main():
    try:
        ratio, bias = peak_ratio(run_folder() / "frontend")
    except (OSError, ValueError) as error:
        sys.exit(f"frontend.py: {error}")
    print(f"# I_B {bias * 1e6:.3f} uA, peak I_IN {ratio * bias * 1e6:.3f} uA over the last {MEASURED} cycles")
    print(f"iin_peak_ratio = {ratio:.4f}")


if __name__ == "__main__":
    main()
