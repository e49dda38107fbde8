# ---------------------------------------------------------------------------
# gain_temperature.py : reading at a fixed drive against temperature
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

HEADER  = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(,.*)?$")
READING = re.compile(r"^# case -6\.0 dB duty 1\.0000 at 100 MHz: reading ([-+0-9.eE]+) uA,")
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPS   = (-20.0, 27.0, 70.0)


def one_run(folder):
    """Corner, temperature and -6 dB reading (uA) of one chain run folder."""
    header = (folder / "run.sp").read_text().splitlines()[0] if (folder / "run.sp").is_file() else ""
    found = HEADER.match(header)
    if not found:
        raise ValueError(f"{folder}: no run header in run.sp")
    post = folder / "post.log"
    if not post.is_file():
        raise ValueError(f"{folder}: no post.log")
    readings = [READING.match(line) for line in post.read_text().splitlines()]
    readings = [match for match in readings if match]
    if len(readings) != 1:
        raise ValueError(f"{folder}: expected one -6 dB reading, found {len(readings)}")
    value = float(readings[0].group(1))
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{folder}: reading {value} uA")
    # the header names the process, the folder the corner
    corner = folder.name.split("_temp_")[0]
    return corner, float(found.group(3)), value


def table(run):
    """{corner: {temp: reading}} over every chain run under the folder."""
    folders = sorted(path.parent for path in Path(run).glob("spec/chain/*/run.sp"))
    if not folders:
        raise ValueError(f"{run}: no chain runs")
    readings = {}
    for folder in folders:
        corner, temp, value = one_run(folder)
        if temp in readings.setdefault(corner, {}):
            raise ValueError(f"{folder}: {corner} at {temp:g} C read twice")
        readings[corner][temp] = value
    for corner in CORNERS:
        for temp in TEMPS:
            if temp not in readings.get(corner, {}):
                raise ValueError(f"{run}: no reading at {corner}, {temp:g} C")
    return readings


def drift_db(readings):
    """Each reading in dB against the same corner's reading at 27 C."""
    return {corner: {temp: 20 * math.log10(value / readings[corner][27.0]) for temp, value in row.items()}
            for corner, row in readings.items()}


def rst(readings):
    drift = drift_db(readings)
    rule = "=========  " + "  ".join(["==================="] * len(TEMPS))
    lines = [rule, "Corner     " + "  ".join(f"{temp:g} C (uA, dB)".ljust(19) for temp in TEMPS).rstrip(), rule]
    for corner in CORNERS:
        cells = [f"{readings[corner][temp]:7.3f}, {drift[corner][temp]:+6.2f}".ljust(19) for temp in TEMPS]
        lines.append(f"{corner:<9}  " + "  ".join(cells).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff sim over the corners and temperatures")
    parser.add_argument("--out", help="reStructuredText table to write")
    options = parser.parse_args(arguments)
    try:
        text = rst(table(options.run))
    except (OSError, ValueError) as error:
        print(f"gain_temperature: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
