# ---------------------------------------------------------------------------
# trim_bench.py : trim one die at 27 C, then read its gain
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from ishrms import trim                 # noqa: E402
from readings import reading, report    # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CONFIG          = ROOT / "signoff" / "ishrms.toml"
FIXTURE         = ROOT / "benches" / "fixture.inc"
READING         = ROOT / "benches" / "reading.inc"
START           = ROOT / "benches" / "start.inc"
AVERAGER_UNITS  = 16
HOLD_V          = 0.58
TRIM_TEMP       = 27
TRIM_VDD        = 3.0
TRIM_BELOW_DB   = -trim.LEVEL_DB
GAIN_BELOW_DB   = 6
CARRIER_HZ      = 100e6
PERIODS         = 10
MAX_DEPTH       = 8

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BENIGN  = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
TROUBLE = re.compile(r"error|failed|aborted|not available|did not balance", re.IGNORECASE)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def inline(path, depth=0):
    if depth > MAX_DEPTH:
        raise BenchError(f"{path}: includes nest deeper than {MAX_DEPTH}")
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match is None:
            lines.append(line)
            continue
        name = Path(next(group for group in match.groups() if group))
        lines += inline(name if name.is_absolute() else ROOT / name, depth + 1)
    return lines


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


def drive(below_db):
    return [f"compose below     values {below_db:g}",
            "compose duties    values 1",
            f"compose carriers  values {CARRIER_HZ:g}",
            f"compose envelopes values {CARRIER_HZ:g}",
            f"compose periods   values {PERIODS}"]


def zero_input(name, code):
    return ([f"alterparam code={code}", f"echo \"bench step {name}\""] + inline(START)
            + [f"echo \"i(vmo) = $&ifree\" > {name}"])


def deck(title, header, netlist, overrides, steps, elements=(), readings=True):
    lines = [f"* {title}", f".include {header}"] + overrides + [f".include {netlist}"]
    lines += leaf_cells(netlist) + inline(FIXTURE) + list(elements)
    lines += [".control", "set num_threads=1", "set numdgt=10"] + steps
    lines += (inline(READING) if readings else []) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def averager_current():
    """Current from AV into the averager at DC: Q6 collectors and bases, Q7 bases."""
    terms = [f"@q.xdut.xcore.xav.xq6_{unit}.qnpn13g2[{part}]" for unit in range(AVERAGER_UNITS) for part in ("ic", "ib")]
    terms += [f"@q.xdut.xcore.xav.xq7_{unit}.qnpn13g2[ib]" for unit in range(AVERAGER_UNITS)]
    return "+".join(terms)


def held_pedestal(name, code):
    """Zero-input current from the squarer into AV with AV held, signed."""
    return ([f"alterparam code={code}", f"echo \"bench step {name}\""] + inline(START)
            + [f"let pedestal = {averager_current()} + @vhold[i]",
               f"echo \"pedestal = $&pedestal\" > {name}"])


def untrimmed(p32, p0):
    """Pedestal error in LSB at code 32 and the trim's own LSB, from currents held at AV."""
    lsb = (p0 - p32) / trim.CODE_ZERO
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"code 0 adds {p0 - p32:.4g} A to code 32, not a positive 32 LSB")
    epsilon = p32 / lsb
    return epsilon, lsb, min(trim.CODE_ZERO + epsilon, trim.CODE_MAX - trim.CODE_ZERO - epsilon)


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


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def figure(value):
    return "none" if value is None else f"{value:.4g}"


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    corner = setting("SIGNOFF_CORNER")
    if not header.is_file():
        raise BenchError(f"{header}: missing")
    print(f"# corner {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"gain read at {setting('SIGNOFF_TEMP')} C and {setting('SIGNOFF_VDD')} V")

    # Trim readings at 27 C and 3.0 V
    steps = (["alterparam amp=0"] + zero_input("r0", 0) + zero_input("r16", trim.CODE_RATIO)
             + ["alterparam code=0", "reset", "echo \"bench step r14\""] + drive(TRIM_BELOW_DB))
    overrides = [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    simulate(folder / "trim", deck("trim readings at 27 C and 3.0 V", header, netlist, overrides, steps))
    r0 = printed_value(folder / "trim" / "r0", "i(vmo)")
    r16 = printed_value(folder / "trim" / "r16", "i(vmo)")
    level = reading(folder / "trim", 0)
    report(level, "r14")
    r14 = level.reading
    print(f"# R0 {r0 * 1e6:.4f} uA and R16 {r16 * 1e6:.4f} uA from zero-input operating points, "
          f"R14 {r14 * 1e6:.4f} uA")

    # Untrimmed pedestal, measured with AV held where the nominal die sits
    # 14 dB below full scale, so that a negative pedestal does not clip
    steps = ["alterparam amp=0"] + held_pedestal("p32", trim.CODE_ZERO) + held_pedestal("p0", 0)
    elements = ["* AV held for the pedestal", f"VHOLD xdut.xcore.av 0 dc {HOLD_V}"]
    simulate(folder / "pedestal", deck("untrimmed pedestal at 27 C and 3.0 V", header, netlist, overrides, steps,
                                       elements, readings=False))
    p32 = printed_value(folder / "pedestal" / "p32", "pedestal")
    p0 = printed_value(folder / "pedestal" / "p0", "pedestal")
    epsilon, lsb, margin = untrimmed(p32, p0)
    print(f"# pedestal at code 32 {p32 * 1e9:.2f} nA, code 0 adds {(p0 - p32) * 1e9:.1f} nA, "
          f"so epsilon {epsilon:.3f} LSB of {lsb * 1e9:.2f} nA with AV held at {HOLD_V} V")

    # Code by the trim procedure
    result = trim.solve(r0, r16, r14)
    print(f"# procedure: code {result.code}, epsilon {figure(result.epsilon_lsb)} LSB, method {result.method}, "
          f"trim gain {figure(result.gain_db)} dB")
    print(f"margin_lsb = {margin:.4f}")

    # Gain at the corner's temperature and supply
    steps = [f"alterparam code={result.code}", "reset", "echo \"bench step gain\""] + drive(GAIN_BELOW_DB)
    simulate(folder / "gain", deck(f"gain at code {result.code}", header, netlist, [], steps))
    gain = reading(folder / "gain", 0)
    report(gain, "gain")
    print(f"gain_error_db = {gain.error_db:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
