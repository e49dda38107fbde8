# ---------------------------------------------------------------------------
# model_runs.py : Verilog-A model runs in the detector's fixture
# ---------------------------------------------------------------------------

import math
import re
import subprocess

import numpy as np

from ishrms import measure, model
from ishrms.bench import FIXTURE, ROOT, BenchError, inline

SOURCE          = ROOT / "model" / "ishrms.va"
CORE            = "circuits/ishrms_core.sp"
CHAIN           = "circuits/ishrms_chain.sp"
HINTS           = "benches/hints.inc"
CARD            = "ishrms_rms"
CARRIER_HZ      = 100e6
PERIODS         = 10
MODEL_PERIODS   = 30
BALANCE_LIMIT   = 0.01
CONVERGENCE_DB  = 0.05


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

def table(path, columns):
    """Columns of a wrdata file by name, in the order written (sweeps may run downwards)."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows) - 1} data rows")
    header = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or not finite")
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {missing}")
    return data[:, 0], {name: data[:, header.index(name)] for name in columns}


def numbers(path, count):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    fields = path.read_text().split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{path}: not numbers: {fields}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: {count} finite numbers expected, found {fields}")
    return values


def printed_setting(log, name):
    if not log.is_file():
        raise BenchError(f"{log}: missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{log}: {name} printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{log}: {name} = {value}")
    return value


# ---------------------------------------------------------------------------
# Model decks
# ---------------------------------------------------------------------------

def model_deck(header, osdi, fitted, preset, drive):
    stand_in = [f".subckt ishrms_chain RFP RFN IREF IOUT VDD VDDD VSS T0 T1 T2 T3 T4 T5",
                f"NMODEL  RFP RFN IREF IOUT VDD VDDD VSS T0 T1 T2 T3 T4 T5 {CARD}",
                ".ends ishrms_chain"]
    swap = {CORE: [], CHAIN: stand_in, HINTS: []}
    fixture = [line for line in inline(FIXTURE, swap=swap) if not line.lower().startswith(".ic")]
    period = 1 / CARRIER_HZ
    lines = [f"* model with {drive:.6g} V peak drive per side", f".include {header}", fitted.card(CARD, preset)]
    lines += fixture
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
              "set wr_vecnames",
              f"alterparam amp={drive:.10g}", "reset",
              "save i(vmo) v(n.xdut.nmodel#av)",
              f"tran {period / 40:.6g} {MODEL_PERIODS * period:.6g} 0 {period / 40:.6g}",
              "let iout = i(vmo)", "let vav = v(n.xdut.nmodel#av)", "wrdata reading iout vav", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_reading(folder, fitted, temp_c):
    time, data = table(folder / "reading", ["iout", "vav"])
    output, node = data["iout"], data["vav"]
    period = 1 / CARRIER_HZ
    means = measure.windows(time, output, period, 2, PERIODS)
    settled, delta = measure.converged(means, CONVERGENCE_DB)
    if not settled:
        raise BenchError(f"{folder}: model windows differ by {delta:.3f} dB")

    # C_AV drift over the last window against the diode current it holds
    start = time[-1] - PERIODS * period
    diode = fitted.ib * math.exp(node[-1] / model.thermal_voltage(temp_c))
    drift = fitted.c_av * (node[-1] - float(np.interp(start, time, node))) / (PERIODS * period)
    if diode > model.CLIPPED_A and abs(drift / diode) > BALANCE_LIMIT:
        raise BenchError(f"{folder}: model averager out of balance by {drift / diode:.4f}")
    return float(means[-1])


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ishrms.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if run.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return target
