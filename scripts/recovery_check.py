# ---------------------------------------------------------------------------
# recovery_check.py : every corner of the recovery bench gave its figures
# ---------------------------------------------------------------------------
# The zero-input floor and the recovery from zero input have no limit in the
# specification. The design review's case R1 asks for them, and this check
# only asks that every corner printed all four.

import sys
from pathlib import Path

import corner_figures

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURES = ("floor_ua", "rest_v", "recoveryfs_us", "recovery14_us")


def main(arguments):
    if len(arguments) != 1:
        print("usage: recovery_check.py LOG", file=sys.stderr)
        return 2
    try:
        found = corner_figures.figures(Path(arguments[0]).read_text(), "recovery")
    except (OSError, ValueError) as error:
        print(f"recovery check: {error}", file=sys.stderr)
        return 1
    messages = corner_figures.missing(found, CORNERS, FIGURES)
    for message in messages:
        print(f"recovery check: {message}", file=sys.stderr)
    if messages:
        return 1
    print(f"recovery check: {len(CORNERS)} corners, floor and both recoveries printed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
