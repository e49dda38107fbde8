# ---------------------------------------------------------------------------
# load_check.py : every corner of the load bench gave its figures
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNERS       = ("tt", "slow_cold", "fast_hot")
FIGURES       = ("strobed_error_db", "held_error_db", "difference_db")
AGREEMENT_DB  = 0.05

LINE = re.compile(r"^load (\S+): (.*)$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match is None:
            continue
        values = {}
        for item in match.group(2).split(","):
            name, _, value = item.strip().partition("=")
            values[name] = float(value)
        found[match.group(1)] = values
    return found


def problems(found):
    messages = []
    for corner in CORNERS:
        values = found.get(corner)
        if values is None:
            messages.append(f"{corner}: no figures")
            continue
        missing = [name for name in FIGURES if name not in values]
        if missing:
            messages.append(f"{corner}: {', '.join(missing)} missing")
        elif not abs(values["difference_db"]) <= AGREEMENT_DB:
            messages.append(f"{corner}: loaded and held words differ by {values['difference_db']} dB")
    return messages


def main(arguments):
    if len(arguments) != 1:
        print("usage: load_check.py LOG", file=sys.stderr)
        return 2
    try:
        found = figures(Path(arguments[0]).read_text())
    except (OSError, ValueError) as error:
        print(f"load check: {error}", file=sys.stderr)
        return 1
    messages = problems(found)
    for message in messages:
        print(f"load check: {message}", file=sys.stderr)
    if messages:
        return 1
    print(f"load check: {len(CORNERS)} corners, loaded word within {AGREEMENT_DB} dB of the held word")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
