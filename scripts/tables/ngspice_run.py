# ---------------------------------------------------------------------------
# ngspice_run.py : batch ngspice runs and wrdata parsing
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


# ngspice often exits with status 0 after a failed analysis, so the log is
# scanned as well and any of these phrases fails the run.
LOG_FAILURES = re.compile(
    r"error|timestep too small|singular matrix|aborted|no convergence"
    r"|not found|unknown|cannot|failed|\bnan\b|gmin stepping",
    re.IGNORECASE,
)


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"kit .spiceinit not found at {path}")
    return path


def run_deck(text, folder, name, tolerate=None):
    """Write the deck into its own folder, run ngspice once and return the folder.

    Log lines that match the regular expression tolerate are not failures.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.cir").write_text(text)

    # The machine default PDK breaks the kit's osdi loads in .spiceinit.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    # Notes on stderr and the models' warnings on buffered stdout land in one
    # file out of order and split each other's lines, so each has its own.
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.err"
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(
            [executable, "-b", f"{name}.cir"],
            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=log, stderr=errors,
        )

    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log_path} and {error_path}")
    for path in (log_path, error_path):
        for line in path.read_text(errors="replace").splitlines():
            if tolerate and re.search(tolerate, line):
                continue
            if LOG_FAILURES.search(line):
                raise SpiceError(f"{name}: ngspice reported '{line.strip()}', see {path}")
    return folder


def read_wrdata(path, names, rows=None):
    """Parse a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale and comes back under the key 'scale'. The
    header must name exactly the vectors asked for, in order.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: output file missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data rows")

    header = lines[0].split()
    if header[1:] != list(names):
        raise SpiceError(f"{path}: header {header} does not name {list(names)}")

    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        table.append(values)

    if rows is not None and len(table) != rows:
        raise SpiceError(f"{path}: {len(table)} data rows, expected {rows}")

    columns = np.array(table).T
    data = {"scale": columns[0]}
    for name, column in zip(names, columns[1:]):
        data[name] = column
    return data
