#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py : LU.b and wide-line space of drawn cells
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ishrms import rules


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line space on GDS cells "
                                                 "whose top cell is named after the file.")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--without-nplus", action="append", default=[], metavar="CELL",
                        help="a cell of passives that must hold no N+ area outside NWell")
    parser.add_argument("--figures", action="store_true",
                        help="print the worst figures over all cells for sign-off to judge, and fail "
                             "only when a cell cannot be measured")
    args = parser.parse_args(argv)

    failed = False
    unread = False
    ties, spaces, counts = [], [], {"LU.b": 0, "space": 0}
    for path in args.gds:
        try:
            report = rules.check(path, nplus=Path(path).stem not in args.without_nplus)
        except rules.LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            unread = True
            continue

        marker = "# " if args.figures else ""
        if report.tie:
            print(f"{marker}{report.cell}.lub_max_um = {report.tie.worst:.3f}")
            ties.append(report.tie.worst)
        else:
            print(f"{marker}{report.cell}: no N+ area outside NWell, so LU.b has nothing to measure")
        print(f"{marker}{report.cell}.wide_space_min_um = {report.wide_space.worst:.3f}")
        spaces.append(report.wide_space.worst)
        for violation in report.violations:
            print(f"{marker}{report.cell}: {violation}")
            counts["LU.b" if violation.rule == "LU.b" else "space"] += 1
        failed = failed or bool(report.violations)

    # Worst over the cells
    if args.figures:
        if unread or not ties or not spaces:
            return 1
        print(f"lub_max_um = {max(ties):.3f}")
        print(f"lub_violations = {counts['LU.b']}")
        print(f"wide_space_min_um = {min(spaces):.3f}")
        print(f"wide_space_violations = {counts['space']}")
        return 0
    return 1 if failed or unread else 0


if __name__ == "__main__":
    sys.exit(main())
