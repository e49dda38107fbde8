# ---------------------------------------------------------------------------
# recovery_check.py : every corner of the recovery bench gave its figures
# ---------------------------------------------------------------------------
# The zero-input floor and the recovery from zero input have no limit in the
# specification. The design review's case R1 asks for them, and this check
# only asks that every corner printed all four.

import sys

import corner_figures

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURES = ("floor_ua", "rest_v", "recoveryfs_us", "recovery14_us")


def problems(found):
    return corner_figures.missing(found, CORNERS, FIGURES)


def main(arguments):
    return corner_figures.run(arguments, "recovery", problems,
                              f"{len(CORNERS)} corners, floor and both recoveries printed")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
