# ---------------------------------------------------------------------------
# settle.py : time to stay within 10% of the full-scale reading
# ---------------------------------------------------------------------------

import numpy as np

from readings import measure, report, reading, run_folder, wrdata

STEP_S     = 50e-9
CARRIER_HZ = 100e6

folder = run_folder()
full, low = reading(folder, 0), reading(folder, 1)
report(full)
report(low)
if full.level_db != 0 or low.level_db != -14:
    raise SystemExit("settle cases are not full scale and -14 dB")

# One carrier period of running mean takes out the 200 MHz ripple.
data = wrdata.read(folder / "step", ["iout"])
t, y = data["time"], data["iout"]
grid = np.arange(t[0], t[-1], 1 / (40 * CARRIER_HZ))
samples = np.interp(grid, t, y)
width = 40
smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
times = grid[width - 1:]

settle = measure.settle_time(times, smooth, STEP_S, full.reading, 0.10)
print(f"# final reading {full.reading * 1e6:.3f} uA, -14 dB reading {low.reading * 1e6:.3f} uA")
print(f"time_us = {settle * 1e6:.4f}")
