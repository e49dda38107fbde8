# ---------------------------------------------------------------------------
# corner_figures.py : figures that `signoff sim` prints for a bench, by corner
# ---------------------------------------------------------------------------
# `signoff sim` prints one line a corner, "BENCH CORNER: name=value, ...".
# A measure that the deck takes more than once (a meas inside a loop) is
# printed as its range, "least..greatest", and is kept as a pair. Any other
# value that does not parse raises ValueError, so that it cannot pass.

import re
import sys
from pathlib import Path


def figures(text, bench):
    line_form = re.compile(rf"^{re.escape(bench)} (\S+): (.*)$")
    found = {}
    for line in text.splitlines():
        match = line_form.match(line.strip())
        if match is None:
            continue
        values = {}
        for item in match.group(2).split(","):
            name, _, value = item.strip().partition("=")
            values[name] = _value(value)
        found[match.group(1)] = values
    return found


def _value(text):
    least, dots, greatest = text.partition("..")
    if dots:
        return (float(least), float(greatest))
    return float(text)


def missing(found, corners, names):
    """One message for each corner without a line or with figures missing."""
    messages = []
    for corner in corners:
        values = found.get(corner)
        if values is None:
            messages.append(f"{corner}: no figures")
            continue
        absent = [name for name in names if name not in values]
        if absent:
            messages.append(f"{corner}: {', '.join(absent)} missing")
        ranges = [name for name in names if isinstance(values.get(name), tuple)]
        if ranges:
            messages.append(f"{corner}: {', '.join(ranges)} printed as a range, not one figure")
    return messages


def run(arguments, bench, problems, passed):
    """Command-line body of a corner check: usage, read, judge, report, status."""
    if len(arguments) != 1:
        print(f"usage: {bench}_check.py LOG", file=sys.stderr)
        return 2
    try:
        found = figures(Path(arguments[0]).read_text(), bench)
    except (OSError, ValueError) as error:
        print(f"{bench} check: {error}", file=sys.stderr)
        return 1
    messages = problems(found)
    for message in messages:
        print(f"{bench} check: {message}", file=sys.stderr)
    if messages:
        return 1
    print(f"{bench} check: {passed}")
    return 0
