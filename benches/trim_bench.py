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
from ishrms.bench import BenchError, START, deck, inline, printed_value, setting, simulate  # noqa: E402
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


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def drive(below_db):
    return [f"compose below     values {below_db:g}",
            "compose duties    values 1",
            f"compose carriers  values {CARRIER_HZ:g}",
            f"compose envelopes values {CARRIER_HZ:g}",
            f"compose periods   values {PERIODS}"]


def zero_input(name, code):
    return ([f"alterparam code={code}", f"echo \"bench step {name}\""] + inline(START)
            + [f"echo \"i(vmo) = $&ifree\" > {name}"])


def averager_current():
    """Current from AV into the averager at DC: Q6 collectors and bases, Q7 bases."""
    terms = [f"@q.xdut.xcore.xav.xq6_{unit}.qnpn13g2[{part}]" for unit in range(AVERAGER_UNITS) for part in ("ic", "ib")]
    terms += [f"@q.xdut.xcore.xav.xq7_{unit}.qnpn13g2[ib]" for unit in range(AVERAGER_UNITS)]
    return "+".join(terms)


def held_pedestal(name, code, sweep=True):
    """Zero-input current from the squarer into AV with AV held, signed.

    Without the supply sweep the operating point starts from the hints of
    the last one, which the hold makes a near neighbour.
    """
    start = inline(START) if sweep else ["reset", "op"]
    return ([f"alterparam code={code}", f"echo \"bench step {name}\""] + start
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

    # Zero-input trim readings at 27 C and 3.0 V
    overrides = [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    steps = ["alterparam amp=0"] + zero_input("r0", 0) + zero_input("r16", trim.CODE_RATIO)
    simulate(folder / "trim", deck("zero-input trim readings at 27 C and 3.0 V", header, netlist, overrides, steps,
                                   readings=False))
    r0 = printed_value(folder / "trim" / "r0", "i(vmo)")
    r16 = printed_value(folder / "trim" / "r16", "i(vmo)")

    # The -14 dB reading enters the code only by the fallback, so it is taken
    # only there
    kind = trim.method(r0, r16)
    r14 = None
    if kind == "fallback":
        steps = ["alterparam amp=0", "alterparam code=0", "reset", "echo \"bench step r14\""] + drive(TRIM_BELOW_DB)
        simulate(folder / "level", deck("-14 dB trim reading at 27 C and 3.0 V", header, netlist, overrides, steps))
        level = reading(folder / "level", 0)
        report(level, "r14")
        r14 = level.reading
    print(f"# R0 {r0 * 1e6:.4f} uA and R16 {r16 * 1e6:.4f} uA from zero-input operating points, "
          + (f"R14 {r14 * 1e6:.4f} uA" if r14 is not None else f"R14 not taken by the {kind} method"))

    # Untrimmed pedestal, measured with AV held where the nominal die sits
    # 14 dB below full scale, so that a negative pedestal does not clip
    steps = ["alterparam amp=0"] + held_pedestal("p32", trim.CODE_ZERO) + held_pedestal("p0", 0, sweep=False)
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
