# ---------------------------------------------------------------------------
# flatness.py : 1 GHz reading against the 100 MHz reading
# ---------------------------------------------------------------------------

from readings import measure, report, reading, run_folder

folder = run_folder()
low, high = reading(folder, 0), reading(folder, 1)
report(low)
report(high)
if low.carrier_hz != 100e6 or high.carrier_hz != 1e9:
    raise SystemExit("flatness cases are not 100 MHz and 1 GHz")
print(f"error_db = {measure.error_db(high.reading, low.reading):.4f}")
