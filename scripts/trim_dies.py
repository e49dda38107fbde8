#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_dies.py : production trim codes from tester readings
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ishrms import production  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Trim code of each die from its three zero-input and -14 dB readings.")
    parser.add_argument("readings", type=Path, help="file of readings, one die a line")
    parser.add_argument("--out", type=Path, help="table of codes (default: standard output)")
    options = parser.parse_args(arguments)

    try:
        text = options.readings.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        print(f"trim_dies: {options.readings}: cannot read ({error})", file=sys.stderr)
        return 2

    results, problems = production.trim_file(text)
    for problem in problems:
        print(f"trim_dies: {options.readings}: {problem}", file=sys.stderr)

    # Codes
    if results:
        output = f"# trim codes of {options.readings.name}, written by trim_dies.py\n" + production.table(results)
        if options.out:
            options.out.parent.mkdir(parents=True, exist_ok=True)
            options.out.write_text(output)
        else:
            sys.stdout.write(output)

    # Summary
    counts = {status: sum(item.status == status for item in results)
              for status in (production.STATUS_TRIMMED, production.STATUS_RANGE,
                             production.STATUS_CLIPPED, production.STATUS_ERROR)}
    print(f"trim_dies: {len(results)} dies, {counts['trimmed']} trimmed, "
          f"{counts['out_of_range']} out of range, {counts['clipped']} clipped, "
          f"{counts['error']} refused, {len(problems)} errors", file=sys.stderr)
    return production.exit_status(results, problems)


if __name__ == "__main__":
    sys.exit(main())
