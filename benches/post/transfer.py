# ---------------------------------------------------------------------------
# transfer.py : largest deviation from the RMS law over the levels
# ---------------------------------------------------------------------------

from readings import measure, report, reading, run_folder

LEVELS_DB = (0, -6, -10, -14, -17)

folder = run_folder()
items = [reading(folder, case) for case in range(len(LEVELS_DB))]
for item, level in zip(items, LEVELS_DB):
    if abs(item.level_db - level) > 1e-6:
        raise SystemExit(f"case at {item.level_db} dB where {level} dB was expected")
    report(item)

within14 = [item.error_db for item in items if item.level_db >= -14]
print(f"error_db = {abs(measure.worst(within14)):.4f}")
print(f"error17_db = {abs(measure.worst([item.error_db for item in items])):.4f}")
