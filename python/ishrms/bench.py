# ---------------------------------------------------------------------------
# bench.py : deck building and ngspice runs for command benches
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CONFIG      = ROOT / "signoff" / "ishrms.toml"
FIXTURE     = ROOT / "benches" / "fixture.inc"
READING     = ROOT / "benches" / "reading.inc"
START       = ROOT / "benches" / "start.inc"
HINTS_SAVE  = ROOT / "benches" / "hints_save.inc"
HINTS_OP    = ROOT / "benches" / "hints_op.inc"
HINTS_TAKE  = ROOT / "benches" / "hints_take.inc"
MAX_DEPTH   = 8

# Hints on the nets of the extracted leaves, which a command bench's netlist
# holds only in part, so its decks leave them out.
DRAWN_HINTS = [f"benches/hints_drawn{kind}.inc" for kind in ("", "_save", "_take", "_op", "_clear")]

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BENIGN  = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
TROUBLE = re.compile(r"error|failed|aborted|not available|did not balance", re.IGNORECASE)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def inline(path, depth=0, swap=None):
    """Lines of a deck with its includes in place.

    swap maps an included file, relative to the project's root or absolute,
    to the lines that stand in its place.
    """
    if depth > MAX_DEPTH:
        raise BenchError(f"{path}: includes nest deeper than {MAX_DEPTH}")
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    given = {**{name: [] for name in DRAWN_HINTS}, **(swap or {})}
    swap = {_relative(ROOT / key): value for key, value in given.items()}
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match is None:
            lines.append(line)
            continue
        name = Path(next(group for group in match.groups() if group))
        target = name if name.is_absolute() else ROOT / name
        key = _relative(target)
        if key in swap:
            lines += list(swap[key])
        else:
            lines += inline(target, depth + 1, swap)
    return lines


def _relative(path):
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def leaf_cells(netlist):
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing")
    defined = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    if not defined:
        raise BenchError(f"{netlist}: defines no subcircuit")
    library = tomllib.loads(CONFIG.read_text())["library"]

    # Cells that the bench does not name come from their schematics
    lines = []
    for cell in library["cells"]:
        if cell.lower() not in defined:
            lines += inline(ROOT / library["schematic"].format(cell=cell))
    return lines


def netlist_cells(netlist):
    """Names of the subcircuits that the bench's netlist defines, in lower case."""
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing")
    return {name.lower() for name in SUBCKT.findall(netlist.read_text())}


def deck(title, header, netlist, overrides, steps, elements=(), readings=True, swap=None):
    lines = [f"* {title}", f".include {header}"] + overrides + [f".include {netlist}"]
    lines += leaf_cells(netlist) + inline(FIXTURE, swap=swap) + list(elements)
    lines += [".control", "set num_threads=1", "set numdgt=10"] + steps
    lines += (inline(READING) if readings else []) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def log_failures(text):
    return [line.strip() for line in text.splitlines()
            if TROUBLE.search(line) and not BENIGN.search(line)]


def printed_value(path, name):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"{path}: {len(lines)} lines, one expected")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", lines[0])
    if match is None:
        raise BenchError(f"{path}: '{lines[0]}' does not give {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{path}: '{match.group(1)}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} = {value}")
    return value


def simulate(folder, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    deck_path = folder / f"{folder.name}.sp"
    log_path = folder / f"{folder.name}.log"
    deck_path.write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log_path, "w") as log:
        run = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT, env=environment)
    log_text = log_path.read_text(errors="replace")
    problems = log_failures(log_text)
    if run.returncode != 0:
        problems.insert(0, f"ngspice exited with {run.returncode}")
    if problems:
        raise BenchError(f"{log_path}: " + " | ".join(problems[:4]))
    return log_text


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value
