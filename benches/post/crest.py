# ---------------------------------------------------------------------------
# crest.py : gated carriers against sines of equal RMS
# ---------------------------------------------------------------------------

from readings import measure, report, reading, run_folder

folder = run_folder()
items = [reading(folder, case) for case in range(4)]
for item in items:
    report(item)

# Each reading is referred to its own RMS(I_IN), so that the pair's small
# difference in RMS between burst and sine drops out.
for name, gated, sine in (("cf3", items[0], items[1]), ("cf5", items[2], items[3])):
    if gated.duty >= 0.999 or sine.duty < 0.999 or gated.level_db != sine.level_db:
        raise SystemExit(f"{name}: cases are not a burst and a sine at one level")
    detector = measure.average_detector_error_db(round(gated.duty * 900) / 900)
    print(f"# {name}: sine-calibrated average detector would read {detector:+.2f} dB")
    print(f"{name}_error_db = {gated.error_db - sine.error_db:.4f}")
