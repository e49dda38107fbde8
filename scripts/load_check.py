# ---------------------------------------------------------------------------
# load_check.py : every corner of the load bench gave its figures
# ---------------------------------------------------------------------------

import sys

import corner_figures

CORNERS       = ("tt", "slow_cold", "fast_hot")
FIGURES       = ("strobed_error_db", "held_error_db", "difference_db")
AGREEMENT_DB  = 0.05


def figures(text):
    return corner_figures.figures(text, "load")


def problems(found):
    messages = corner_figures.missing(found, CORNERS, FIGURES)
    for corner in CORNERS:
        values = found.get(corner, {})
        difference = values.get("difference_db")
        # a missing figure or one printed as a range is already reported by missing()
        if isinstance(difference, float) and not abs(difference) <= AGREEMENT_DB:
            messages.append(f"{corner}: loaded and held words differ by {difference} dB")
    return messages


def main(arguments):
    return corner_figures.run(arguments, "load", problems,
                              f"{len(CORNERS)} corners, loaded word within {AGREEMENT_DB} dB of the held word")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
