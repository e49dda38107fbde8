# ---------------------------------------------------------------------------
# recovery.py : zero-input floor and the time to recover from zero input
# ---------------------------------------------------------------------------
# The floor and C_AV's rest come from the deck's echo. Each step run is
# smoothed by a running mean over one carrier period, which takes out the
# 200 MHz ripple, and its recovery is the time after the step to stay within
# 10% of the settled reading of its level.

import numpy as np

from readings import measure, report, reading, run_folder, wrdata

STEP_S     = 50e-9
CARRIER_HZ = 100e6
BAND       = 0.10


def smoothed(path):
    data = wrdata.read(path, ["iout"])
    t, y = data["time"], data["iout"]
    grid = np.arange(t[0], t[-1], 1 / (40 * CARRIER_HZ))
    samples = np.interp(grid, t, y)
    width = 40
    return grid[width - 1:], np.convolve(samples, np.ones(width) / width, mode="valid")


def recovery(path, final):
    """Time to stay within the band, or the run's length with a flag where it ends outside."""
    times, smooth = smoothed(path)
    upper, lower = final * (1 + BAND), final * (1 - BAND)
    if lower <= smooth[-1] <= upper:
        return measure.settle_time(times, smooth, STEP_S, final, BAND), True
    return times[-1] - STEP_S, False


folder = run_folder()
full, low = reading(folder, 0), reading(folder, 1)
report(full)
report(low)
if full.level_db != 0 or low.level_db != -14:
    raise SystemExit("recovery cases are not full scale and -14 dB")

for name, path, final in (("fs", folder / "stepfs", full.reading), ("14", folder / "step14", low.reading)):
    time, inside = recovery(path, final)
    if not inside:
        print(f"# the step to {name} ends outside the band: the recovery is longer than the run")
    print(f"# step from zero input to {name}: settled reading {final * 1e6:.3f} uA")
    print(f"recovery{name}_us = {time * 1e6:.4f}")
