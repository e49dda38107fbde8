# ---------------------------------------------------------------------------
# stress.py : peak input current at full scale over I_B
# ---------------------------------------------------------------------------

from readings import report, reading, run_folder

item = reading(run_folder(), 0)
report(item)
if item.level_db != 0:
    raise SystemExit("stress case is not full scale")
print(f"iin_peak_ratio = {item.peak_ratio:.4f}")
