# ---------------------------------------------------------------------------
# core.py : error of the drawn core's -6 dB reading against RMS(I_IN)
# ---------------------------------------------------------------------------

from readings import report, reading, run_folder

item = reading(run_folder(), 0)
report(item)
print(f"error_db = {item.error_db:.4f}")
