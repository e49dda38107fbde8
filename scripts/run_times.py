# ---------------------------------------------------------------------------
# run_times.py : minutes of each bench run of a sign-off run
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")


def span(folder):
    """Minutes from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files")
    return (max(times) - min(times)) / 60


def runs(spec):
    """(bench, corner, minutes) for every run folder under spec/BENCH/CORNER."""
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = SAMPLE.match(run.name)
            corner = match["corner"] if match else run.name
            found.append((bench.name, corner, span(run)))
    return found


def table(found, cores):
    corners = sorted({corner for _, corner, _ in found})
    by_bench = defaultdict(lambda: defaultdict(list))
    for bench, corner, minutes in found:
        by_bench[bench][corner].append(minutes)

    # longest run of a bench at each corner, then its total over every run
    header = ["Bench", "Runs"] + corners + ["Total"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for bench, cells in sorted(by_bench.items()):
        count = sum(len(values) for values in cells.values())
        total = sum(sum(values) for values in cells.values())
        row = [bench, str(count)]
        row += [f"{max(cells[corner]):.1f}" if corner in cells else "" for corner in corners]
        row.append(f"{total:.1f}")
        lines.append("| " + " | ".join(row) + " |")

    total = sum(minutes for _, _, minutes in found)
    longest = max(found, key=lambda run: run[2])
    lines += ["", f"{len(found)} runs, {total:.1f} minutes in all, {total / cores:.1f} minutes on {cores} cores; "
              f"longest run {longest[0]} at {longest[1]}, {longest[2]:.1f} minutes"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="run folders, each holding spec/BENCH/CORNER")
    parser.add_argument("--cores", type=int, default=8)
    arguments = parser.parse_args()

    for folder in arguments.runs:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            print(f"{spec}: missing", file=sys.stderr)
            return 1
        print(f"{folder}\n")
        print(table(runs(spec), arguments.cores))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
