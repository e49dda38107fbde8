# ---------------------------------------------------------------------------
# logic_bench.py : trim register against the detector model
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from ishrms import measure, wrdata     # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

REGISTER      = ROOT / "logic" / "ishrms_trim.sv"
PINS          = ROOT / "benches" / "logic" / "ishrms_trim_pins.sv"
RESET_TEST    = ROOT / "benches" / "logic" / "reset_test.sv"
MODEL         = ROOT / "model" / "ishrms.va"

VDD           = 3.0
VDDD          = 1.2
IB            = 100e-6
LSB           = 125e-9
RESIDUAL      = 36
SCALE         = 1.0
CODE_RESET    = 32
CODES         = (0, 63, 21, 42, 45)

DWELL         = 40e-6
WINDOW        = 2e-6
RESET_RELEASE = 1e-6
RESET_STROBE  = 0.5e-6
LEAD          = 40e-9
HOLD          = 10e-9
STROBE_HIGH   = 50e-9
EDGE          = 1e-9
MAX_STEP      = 50e-9
RUN_ON        = 1e-6

# A neighbouring code moves the reading by at least 0.73% (codes 0 and 1,
# 68 and 67 LSB under the root), so 0.2% catches any wrong code and leaves
# room for the settling limit and the solver's tolerance.
TOLERANCE     = 2e-3
SETTLED       = 5e-4
LEVEL_MARGIN  = 0.05

# d_cosim takes a vector's bits MSB first, so pins[7] of the wrapper is reset_n
# and pins[5:0] is the data word.
TESTER_PINS = ("reset_n", "load", "d5", "d4", "d3", "d2", "d1", "d0")

RESET_LINES = {"checks": re.compile(r"^checks = (\d+)$"),
               "reset_unknowns": re.compile(r"^reset_unknowns = (\d+)$"),
               "reset_failures": re.compile(r"^reset_failures = (\d+)$")}
TROUBLE = re.compile(r"error|failed|aborted|not found|cannot|can't|fatal", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Reading:
    name: str
    code: int
    expected: float
    early: float
    late: float
    levels: list

    @property
    def error(self):
        return self.late / self.expected - 1

    @property
    def drift(self):
        return abs(self.late - self.early) / abs(self.late) if self.late else math.inf

    def read_code(self):
        threshold = VDDD / 2
        bits = [level > threshold for level in self.levels]
        if any(min(abs(level), abs(level - VDDD)) > LEVEL_MARGIN * VDDD for level in self.levels):
            return None
        return sum(1 << index for index, bit in enumerate(bits) if bit)

    def failures(self):
        found = []
        if not math.isfinite(self.late) or abs(self.error) > TOLERANCE:
            found.append(f"reading {self.late * 1e6:.4f} uA is {self.error * 100:+.3f}% off")
        if self.drift > SETTLED:
            found.append(f"not settled, last two windows differ by {self.drift * 100:.3f}%")
        if self.read_code() != self.code:
            found.append(f"trim pins read {self.read_code()}")
        return found


# ---------------------------------------------------------------------------
# Expected output
# ---------------------------------------------------------------------------

def expected_current(code, ib=IB, lsb=LSB, residual=RESIDUAL, scale=SCALE):
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside 0 to 63")
    units = residual + CODE_RESET - code
    if units <= 0:
        raise ValueError(f"code {code} leaves {units} LSB under the root")
    return scale * math.sqrt(ib * lsb * units)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def schedule():
    """Tester edges as (time, signal, level), and the reading windows' ends."""
    events = [(0.0, "reset_n", 0), (0.0, "load", 0), (0.0, "data", 0b010101),
              (RESET_STROBE, "load", 1), (RESET_STROBE + STROBE_HIGH, "load", 0),
              (RESET_RELEASE, "reset_n", 1)]
    steps = [("reset", CODE_RESET, DWELL)]
    for index, code in enumerate(CODES, 1):
        start = index * DWELL
        events += [(start, "data", code), (start + LEAD, "load", 1),
                   (start + LEAD + HOLD, "data", code ^ 0b111111),
                   (start + LEAD + STROBE_HIGH, "load", 0)]
        steps.append((f"load {code}", code, (index + 1) * DWELL))
    return events, steps


def pwl(changes):
    """PWL points at VDDD levels with EDGE-long ramps; changes are (time, bit)."""
    points = [(0.0, changes[0][1] * VDDD)]
    for time, bit in changes[1:]:
        level = bit * VDDD
        if level == points[-1][1]:
            continue
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


def waveforms(events):
    changes = {name: [] for name in TESTER_PINS}
    for time, signal, level in sorted(events, key=lambda event: event[0]):
        if signal == "data":
            for bit in range(6):
                changes[f"d{bit}"].append((time, (level >> bit) & 1))
        else:
            changes[signal].append((time, level))
    return {name: pwl(points) for name, points in changes.items()}


def deck(events, stop):
    lines = ["* trim register through d_cosim into the detector model",
             ".control", "pre_osdi ishrms.osdi", ".endc",
             ".option reltol=1e-5",
             "",
             "* ---------------------------------------------------------------- models",
             '.model trim_register d_cosim simulation="ivlng" sim_args=["trim_pins.vvp"]',
             ".model tester_in     adc_bridge in_low=0.36 in_high=0.84 rise_delay=100p fall_delay=100p",
             f".model trim_out      dac_bridge out_low=0 out_high={VDDD} out_undef={VDDD / 2} "
             "t_rise=100p t_fall=100p",
             f".model detector      ishrms_model ib={IB:g} lsb={LSB:g} residual={RESIDUAL:g} scale={SCALE:g}",
             "",
             "* ---------------------------------------------------------------- detector, zero RF input",
             f"VDD     vdd   0    {VDD}",
             f"VDDD    vddd  0    {VDDD}",
             "IREF    0     iref 100u",
             "VRF     rf    0    0",
             "RRFP    rf    rfp  50",
             "RRFN    rf    rfn  50",
             "NDUT    rfp rfn iref iout vdd vddd 0 t0 t1 t2 t3 t4 t5 detector",
             "VMO     iout  out  0",
             "RLOAD   out   0    1k",
             "",
             "* ---------------------------------------------------------------- tester, 50 ohm"]
    points = waveforms(events)
    for name in TESTER_PINS:
        lines += [f"VT{name.upper():<7} s_{name} 0 pwl({points[name]})",
                  f"RT{name.upper():<7} s_{name} p_{name} 50"]
    analog = " ".join(f"p_{name}" for name in TESTER_PINS)
    digital = " ".join(f"g_{name}" for name in TESTER_PINS)
    lines += ["",
              "* ---------------------------------------------------------------- register and trim drivers",
              f"ATESTER [{analog}] [{digital}] tester_in",
              f"AREG    [{digital}] [q5 q4 q3 q2 q1 q0] trim_register",
              "ATRIM   [q5 q4 q3 q2 q1 q0] [b5 b4 b3 b2 b1 b0] trim_out"]
    lines += [f"RTRIM{bit}  b{bit} t{bit} 1k" for bit in range(6)]
    vectors = " ".join(["i(vmo)"] + [f"v(t{bit})" for bit in range(6)])
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 10n {stop:g} 0 {MAX_STEP:g}",
              f"wrdata trim.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def run(command, folder, log_name):
    log_path = folder / log_name
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def log_failures(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def reset_figures(text):
    """Counts printed by the Icarus reset test, each exactly once."""
    found = {}
    for line in text.splitlines():
        for name, pattern in RESET_LINES.items():
            match = pattern.match(line.strip())
            if match:
                if name in found:
                    raise BenchError(f"reset test printed {name} twice")
                found[name] = int(match.group(1))
    missing = [name for name in RESET_LINES if name not in found]
    if missing:
        raise BenchError(f"reset test printed no {', '.join(missing)}")
    if found["checks"] == 0:
        raise BenchError("reset test made no check")
    return found


def readings(path, steps):
    columns = wrdata.read(path, ["i(vmo)"] + [f"v(t{bit})" for bit in range(6)])
    time = next(iter(columns.values()))
    results = []
    for name, code, end in steps:
        early = measure.mean_over(time, columns["i(vmo)"], end - 2 * WINDOW, end - WINDOW)
        late = measure.mean_over(time, columns["i(vmo)"], end - WINDOW, end)
        levels = [float(np.interp(end, time, columns[f"v(t{bit})"])) for bit in range(6)]
        results.append(Reading(name, code, expected_current(code), early, late, levels))
    return results


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of the trim register around the model.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--model", type=Path, default=MODEL, help="Verilog-A model (default: model/ishrms.va)")
    arguments = parser.parse_args()
    folder = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise BenchError("give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (REGISTER, PINS, RESET_TEST, arguments.model):
        if not source.is_file():
            raise BenchError(f"{source}: missing")

    # Icarus reset test
    run(["iverilog", "-g2012", "-o", "reset_test.vvp", str(RESET_TEST), str(REGISTER)], folder, "reset_compile.log")
    reset = reset_figures(run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log"))
    print(f"# reset test: {reset['checks']} checks, {reset['reset_failures']} failed, "
          f"{reset['reset_unknowns']} unknown output bits")

    # Register and model builds
    run(["iverilog", "-g2012", "-o", "trim_pins.vvp", str(PINS), str(REGISTER)], folder, "register_compile.log")
    shutil.copy(arguments.model, folder / "ishrms.va")
    run(["openvaf", "ishrms.va", "-o", "ishrms.osdi"], folder, "model_compile.log")
    print(f"# model {arguments.model}")

    # Strobed codes through d_cosim
    events, steps = schedule()
    (folder / "trim.sp").write_text(deck(events, steps[-1][2] + RUN_ON))
    text = run(["ngspice", "-b", "trim.sp"], folder, "trim.log")
    problems = log_failures(text)
    if problems:
        raise BenchError(f"{folder / 'trim.log'}: " + " | ".join(problems[:4]))
    try:
        results = readings(folder / "trim.txt", steps)
    except ValueError as error:
        raise BenchError(str(error)) from None

    failures = reset["reset_failures"]
    for result in results:
        found = result.failures()
        failures += len(found)
        verdict = "; ".join(found) if found else "pass"
        print(f"# {result.name:<8} code {result.code:2d}: {result.late * 1e6:9.4f} uA against "
              f"{result.expected * 1e6:9.4f} uA ({result.error * 100:+.4f}%), drift {result.drift * 100:.4f}%, "
              f"{verdict}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
