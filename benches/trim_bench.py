# ---------------------------------------------------------------------------
# trim_bench.py : trim one die at 27 C, then read its gain
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from ishrms import trim                 # noqa: E402
from ishrms.bench import (BenchError, HINTS_OP, HINTS_SAVE, HINTS_TAKE, READING, START, deck, inline,  # noqa: E402
                          printed_value, setting, simulate)
from ishrms.bench import log_failures   # noqa: E402,F401
from readings import reading, report    # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

AVERAGER_UNITS  = 16
HOLD_V          = 0.58
TRIM_TEMP       = 27
TRIM_VDD        = 3.0
TRIM_BELOW_DB   = -trim.LEVEL_DB
GAIN_BELOW_DB   = 6
CARRIER_HZ      = 100e6
PERIODS         = 10
HOLD_STEP_V     = 0.01
LOWEST_START_V  = 0.5
SHUT_LN_S       = 7
OPEN_LN_S       = -35
PATH_STEP       = 0.0125
SHUT_PATH       = 0
OPEN_PATH       = 1
RATIO_PATH      = 2
RATIO_BIT       = trim.CODE_RATIO.bit_length() - 1


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def drive(below_db):
    return [f"compose below     values {below_db:g}",
            "compose duties    values 1",
            f"compose carriers  values {CARRIER_HZ:g}",
            f"compose envelopes values {CARRIER_HZ:g}",
            f"compose periods   values {PERIODS}"]


# One control voltage, v(path), takes a die from AV held to AV let go and
# then turns on trim bit 4 with the code's own bit source at zero. Between
# 0 and 1 the switch to the hold opens, its conductance falling from
# exp(SHUT) to exp(OPEN) siemens, and between 1 and 2 a current into T4
# raises it by VDDD through the trim word's 1 kohm, which is code 16 from
# code 0. A DC sweep of VPATH moves along that path by continuation.
# Operating points that let AV go or hold it again in one step, started
# from the hints, needed gmin and source stepping at fast_hot and then fell
# back to a transient operating point.
def hold_switch():
    span = SHUT_LN_S - OPEN_LN_S
    return ["* AV held through a switch, and trim bit 4 raised, along one path",
            f".param path = {OPEN_PATH:g}",
            f"VHOLD   hold  0    dc {HOLD_V}",
            "VPATH   path  0    dc {path}",
            f"BHOLD   xdut.xcore.av hold i = exp({SHUT_LN_S:g} - {span:g}*min(max(v(path), 0), 1))"
            "*(v(xdut.xcore.av) - v(hold))",
            f"BBIT    0     t{RATIO_BIT}   i = max(v(path) - 1, 0)*v(vddd)/1e3"]


def averager_current():
    """Current from AV into the averager at DC: Q6 collectors and bases, Q7 bases."""
    terms = [f"@q.xdut.xcore.xav.xq6_{unit}.qnpn13g2[{part}]" for unit in range(AVERAGER_UNITS) for part in ("ic", "ib")]
    terms += [f"@q.xdut.xcore.xav.xq7_{unit}.qnpn13g2[ib]" for unit in range(AVERAGER_UNITS)]
    return "+".join(terms)


def held_start(code):
    """Supply sweep with AV held, at one code.

    The sweep with AV open lost Newton's method near 1.7 V at 27 C, where
    gmin and source stepping took most of a minute, and fell back to a
    transient operating point at fast_hot. Held, the same sweep converges
    point by point.
    """
    return [f"alterparam code={code}", f"alterparam path={SHUT_PATH:g}"] + inline(START)


def held_point(code):
    """Operating point with AV held, from the hints of the last one, which it leaves as the next one's."""
    return ([f"alterparam code={code}", f"alterparam path={SHUT_PATH:g}", "reset"] + inline(HINTS_SAVE)
            + ["save i(vmo)", "op"] + inline(HINTS_OP))


def along(stop):
    """Sweep of the path from AV held at the present code, whose hints it starts from, to stop.

    Leaves the hints of the last point, I_OUT at every whole step of the
    path in reading0, reading1 and so on, and AV at the end in vfree.
    """
    count = round(stop / PATH_STEP)
    lines = ["reset"] + inline(HINTS_SAVE) + ["save i(vmo) v(path)",
             f"dc vpath {SHUT_PATH:g} {stop + PATH_STEP / 2:g} {PATH_STEP:g}",
             "let hintpoint = length(v(path)) - 1"] + inline(HINTS_TAKE)
    lines += ["let vfree = v(xdut.xcore.av)[hintpoint]", "set carry_free = \"$&vfree\"",
              "set carry_points = \"$&hintpoint\""]
    for whole in range(1, round(stop) + 1):
        index = round(whole / PATH_STEP)
        lines += [f"let reading = i(vmo)[{index}]", f"let reached = v(path)[{index}]",
                  f"set carry_reading{whole} = \"$&reading\"", f"set carry_reached{whole} = \"$&reached\""]
    lines += ["destroy all",
              f"if abs($carry_points - {count}) > 0.5",
              f"  echo \"path sweep ended after $carry_points steps, not {count}\"",
              "  quit 1",
              "end"]
    for whole in range(1, round(stop) + 1):
        lines += [f"if abs($carry_reached{whole} - {whole}) > 1e-6",
                  f"  echo \"path sweep stood at $carry_reached{whole}, not {whole}\"",
                  "  quit 1",
                  "end",
                  f"let reading{whole} = $carry_reading{whole}"]
    return lines + ["let vfree = $carry_free"]


def held_pedestal(name):
    """Zero-input current from the squarer into AV with AV held, signed."""
    return [f"let pedestal = {averager_current()} + @vhold[i]", f"echo \"pedestal = $&pedestal\" > {name}"]


def zero_input(name, whole):
    return [f"echo \"i(vmo) = $&reading{whole}\" > {name}"]


def reading_start(code, below_db):
    """Stand-in for the reading's start, reached through AV held.

    The held sweep leaves AV at the hold and the averager's current there.
    A transient of two windows with the case's drive and AV still held then
    gives the squarer's mean output, pedestal and mean square together, as
    the averager's current plus the mean current into the hold over the
    second window. The equilibrium lies where the averager carries that
    mean, V_T ln(mean/averager) from the hold, and the hold is swept there.
    The start then reports that held point as vnow and vfree, with a Q6
    current of 1 A in qfree, so that the reading's first preset,
    vfree + V_T ln(1 + I_MS/qfree), is the point itself and its preset walk
    a single step from exact hints.

    Below 0.5 V an operating point with C_AV held by .ic did not converge
    at fast_hot even from those hints, so a die whose equilibrium lies
    lower, or whose mean output is not positive, is let go at zero input
    and read from its rest, as the reading's own start would leave it.
    """
    window = PERIODS / CARRIER_HZ
    step = 1 / (30 * CARRIER_HZ)
    lines = held_start(code)
    lines += [f"let averager = {averager_current()}",
              "set carry_averager = \"$&averager\"",
              f"let probe = vfs*exp(-ln(10)*{below_db:g}/20)",
              "alterparam amp=$&probe",
              f"alterparam vpre={HOLD_V}",
              "reset",
              "save i(vhold)",
              f"tran {step:.6g} {2 * window:.6g} 0 {step:.6g}",
              f"meas tran diverted avg i(vhold) from={window:.6g} to={2 * window - step / 10:.6g}",
              "let averager = $carry_averager",
              "let carried = averager + diverted",
              "let vguess = 0",
              f"if carried > averager*exp(({LOWEST_START_V} - {HOLD_V})/vtz)",
              f"  let vguess = {HOLD_V} + vtz*ln(carried/averager)",
              "end",
              "echo \"held at $&vfree V with drive: mean output $&carried A, averager $&averager A, "
              "equilibrium estimate $&vguess V\"",
              "set carry_guess = \"$&vguess\"",
              "destroy all",
              "alterparam amp=0",
              "let vguess = $carry_guess"]

    # Hold swept to the estimate
    lines += ["if vguess > 0",
              f"  let holdsteps = ceil(abs(vguess - {HOLD_V})/{HOLD_STEP_V})",
              "  if holdsteps < 1",
              "    let holdsteps = 1",
              "  end",
              f"  let holdstep = (vguess - {HOLD_V})/holdsteps",
              "  if abs(holdstep) < 1e-6",
              "    let holdstep = 1e-6",
              "  end",
              "  let holdstop = vguess + holdstep/2",
              "  reset"] + inline(HINTS_SAVE) + [
              "  save i(vmo)",
              f"  dc vhold {HOLD_V} $&holdstop $&holdstep",
              "  let hintpoint = length(v(xdut.xcore.av)) - 1"] + inline(HINTS_TAKE) + [
              "  let vheld = v(xdut.xcore.av)[hintpoint]",
              "  set carry_held = \"$&vheld\"",
              "  set carry_guess = \"$&vguess\"",
              "  destroy all",
              "  if abs($carry_held - $carry_guess) > 1e-4",
              "    echo \"hold sweep ended at $carry_held V, not $carry_guess V\"",
              "    quit 1",
              "  end",
              "  let vfree = $carry_held",
              "  let qfree = 1",
              "  echo \"reading starts held at the estimate: AV $&vfree V\"",
              "else"]

    # Zero input with AV let go
    lines += along(OPEN_PATH)
    lines += ["  let ifree = reading1",
              "  let qfree = 16*@q.xdut.xcore.xav.xq6_0.qnpn13g2[ic]",
              "  echo \"zero-input operating point with AV let go: AV $&vfree V\"",
              "end",
              f"alterparam path={OPEN_PATH:g}",
              "let vnow = vfree"]
    return lines


def reading_steps(code, below_db):
    """One reading at a code, whose start is reached through AV held."""
    return ([f"alterparam code={code}", "reset"] + drive(below_db)
            + inline(READING, swap={START: reading_start(code, below_db)}))


def untrimmed(p32, p0):
    """Pedestal error in LSB at code 32 and the trim's own LSB, from currents held at AV."""
    lsb = (p0 - p32) / trim.CODE_ZERO
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"code 0 adds {p0 - p32:.4g} A to code 32, not a positive 32 LSB")
    epsilon = p32 / lsb
    return epsilon, lsb, min(trim.CODE_ZERO + epsilon, trim.CODE_MAX - trim.CODE_ZERO - epsilon)


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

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

    # Untrimmed pedestal with AV held where the nominal die sits 14 dB below
    # full scale, so that a negative pedestal does not clip, then the
    # zero-input trim readings with AV let go, each from the last one's hints
    overrides = [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    steps = ["alterparam amp=0", "echo \"bench step p32\""] + held_start(trim.CODE_ZERO) + held_pedestal("p32")
    steps += ["echo \"bench step p0\""] + held_point(0) + held_pedestal("p0")
    steps += ["echo \"bench step r0 and r16\""] + along(RATIO_PATH) + zero_input("r0", 1) + zero_input("r16", 2)
    simulate(folder / "trim", deck("pedestal and zero-input trim readings at 27 C and 3.0 V", header, netlist,
                                   overrides, steps, hold_switch(), readings=False))
    p32 = printed_value(folder / "trim" / "p32", "pedestal")
    p0 = printed_value(folder / "trim" / "p0", "pedestal")
    epsilon, lsb, margin = untrimmed(p32, p0)
    print(f"# pedestal at code 32 {p32 * 1e9:.2f} nA, code 0 adds {(p0 - p32) * 1e9:.1f} nA, "
          f"so epsilon {epsilon:.3f} LSB of {lsb * 1e9:.2f} nA with AV held at {HOLD_V} V")
    print(f"margin_lsb = {margin:.4f}")
    r0 = printed_value(folder / "trim" / "r0", "i(vmo)")
    r16 = printed_value(folder / "trim" / "r16", "i(vmo)")

    # The -14 dB reading enters the code only by the fallback, so it is taken
    # only there
    kind = trim.method(r0, r16)
    r14 = None
    if kind == "fallback":
        steps = ["alterparam amp=0", "echo \"bench step r14\""] + reading_steps(0, TRIM_BELOW_DB)
        simulate(folder / "level", deck("-14 dB trim reading at 27 C and 3.0 V", header, netlist, overrides, steps,
                                        hold_switch(), readings=False))
        level = reading(folder / "level", 0)
        report(level, "r14")
        r14 = level.reading
    print(f"# R0 {r0 * 1e6:.4f} uA and R16 {r16 * 1e6:.4f} uA from zero-input operating points, "
          + (f"R14 {r14 * 1e6:.4f} uA" if r14 is not None else f"R14 not taken by the {kind} method"))

    # Code by the trim procedure
    result = trim.solve(r0, r16, r14)
    print(f"# procedure: code {result.code}, epsilon {figure(result.epsilon_lsb)} LSB, method {result.method}, "
          f"trim gain {figure(result.gain_db)} dB")

    # Gain at the corner's temperature and supply
    steps = ["echo \"bench step gain\""] + reading_steps(result.code, GAIN_BELOW_DB)
    simulate(folder / "gain", deck(f"gain at code {result.code}", header, netlist, [], steps, hold_switch(),
                                   readings=False))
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
