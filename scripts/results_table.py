# ---------------------------------------------------------------------------
# results_table.py : per-corner figures of a sign-off run, as markdown
# ---------------------------------------------------------------------------

import argparse
import re
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")

# Row, figure, limit, unit, corners where the lock or the configuration judges it
ROWS = (
    ("function",   "chain.error_db",          "within +-1",   "dB",  CORNERS),
    ("transfer",   "transfer.error_db",       "at most 1",    "dB",  CORNERS),
    ("range17",    "transfer.error17_db",     "at most 1",    "dB",  CORNERS),
    ("crest3",     "crest.cf3_error_db",      "within +-0.3", "dB",  CORNERS),
    ("crest5",     "crest.cf5_error_db",      "within +-0.5", "dB",  CORNERS),
    ("flatness",   "flatness.error_db",       "within +-1",   "dB",  CORNERS),
    ("settle",     "settle.time_us",          "at most 0.5",  "us",  CORNERS),
    ("supply",     "supply.idd_ua",           "at most 1200", "uA",  ("tt",)),
    ("vce",        "stress.vce_max_v",        "at most 1.4",  "V",   CORNERS),
    ("input_peak", "stress.iin_peak_ratio",   "at most 0.8",  "I_B", CORNERS),
    ("stability",  "stability.phase_margin_deg", "at least 45", "deg", CORNERS),
    ("model",      "model.agreement_db",      "at most 0.2",  "dB",  CORNERS),
    ("startup",    "startup.time_us",         "at most 10",   "us",  CORNERS),
    ("vce_power_up", "startup.vce_peak_v",    "at most 1.4",  "V",   CORNERS),
    ("pedestal",   "pedestal.lsb",            "within +-1",   "LSB", CORNERS),
    ("load",       "load.difference_db",      "within +-0.05", "dB", CORNERS),
)

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.eE+-]+)\s*$")


def figures(folder):
    # signoff voids a run on any ngspice error, so such a run gives nothing
    log = folder / "run.log"
    if log.is_file() and any(line.startswith("Error") for line in log.read_text(errors="replace").splitlines()):
        return {}
    found = {}
    # command benches (model) print their figures into command.log
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="build/signoff/ishrms of a whole run")
    arguments = parser.parse_args()
    spec = Path(arguments.run) / "spec"

    print("| Row | Figure | Limit | tt | slow_cold | fast_hot |")
    print("|---|---|---|---|---|---|")
    for row, figure, limit, unit, corners in ROWS:
        bench, name = figure.split(".")
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("not judged")
                continue
            value = figures(spec / bench / corner).get(name)
            cells.append("no figure" if value is None else f"{value:.4g} {unit}")
        print(f"| {row} | {figure} | {limit} {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
