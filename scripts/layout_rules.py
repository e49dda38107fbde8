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
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            report = rules.check(path, nplus=Path(path).stem not in args.without_nplus)
        except rules.LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue

        if report.tie:
            print(f"{report.cell}.lub_max_um = {report.tie.worst:.3f}")
        else:
            print(f"{report.cell}: no N+ area outside NWell, so LU.b has nothing to measure")
        print(f"{report.cell}.wide_space_min_um = {report.wide_space.worst:.3f}")
        for violation in report.violations:
            print(f"{report.cell}: {violation}")
        failed = failed or bool(report.violations)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
