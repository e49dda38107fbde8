# ---------------------------------------------------------------------------
# trim.py : production trim code from three tester readings
# ---------------------------------------------------------------------------

import math
import numbers
import sys
from dataclasses import dataclass


# ---------------------------------------------------------------------------
# Trim word
# ---------------------------------------------------------------------------

LSB         = 125e-9
IB          = 100e-6
FS_PEAK     = 0.75
LEVEL_DB    = -14.0
CODE_ZERO   = 32
CODE_MAX    = 63
CODE_RATIO  = 16

# Readings under that of a quarter LSB in the averager count as clipped.
# A die whose pedestal is negative reads the rooter's keep-alive instead,
# 1.8 to 2.5 uA, at both codes. Codes 0 and 16 differ by 16 LSB on any
# other die, so zero-input readings within 1% of each other under that of
# 4 LSB count as clipped too.
FLOOR_LSB   = 0.25
CLIP_LSB    = 4.0
CLIP_SPREAD = 0.01


@dataclass(frozen=True)
class Trim:
    code:        int
    epsilon_lsb: float | None
    gain_db:     float | None
    margin_lsb:  float | None
    method:      str


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _reading(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} = {value} is not a finite non-negative reading")
    return value


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value} must be positive")
    return value


def nominal_ms(ib=IB):
    rms = FS_PEAK * ib / math.sqrt(2) * 10 ** (LEVEL_DB / 20)
    return rms**2 / ib


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

def method(r0, r16, lsb=LSB, ib=IB, floor=None):
    """How the code follows from the zero-input readings: below_range, ratio or fallback.

    Only the fallback takes the pedestal from the -14 dB reading.
    """
    r0 = _reading("r0", r0)
    r16 = _reading("r16", r16)
    lsb = _positive("lsb", lsb)
    ib = _positive("ib", ib)
    floor = math.sqrt(FLOOR_LSB * ib * lsb) if floor is None else _positive("floor", floor)

    clipped = r0 < math.sqrt(CLIP_LSB * ib * lsb) and abs(r16 - r0) <= CLIP_SPREAD * r0
    if r16 >= floor and r16 >= r0 and not clipped:
        raise ValueError(f"r16 = {r16:.6g} is not below r0 = {r0:.6g}")
    if r0 < floor or clipped:
        return "below_range"
    return "ratio" if r16 >= floor else "fallback"


def solve(r0, r16, r14, lsb=LSB, ib=IB, ms=None, floor=None):
    """Code from the three readings.

    r14 may be None where the method leaves it out of the code, and the gain
    is then not given.
    """
    r0 = _reading("r0", r0)
    r16 = _reading("r16", r16)
    r14 = None if r14 is None else _reading("r14", r14)
    lsb = _positive("lsb", lsb)
    ib = _positive("ib", ib)
    ms = nominal_ms(ib) if ms is None else _positive("ms", ms)
    floor = math.sqrt(FLOOR_LSB * ib * lsb) if floor is None else _positive("floor", floor)
    kind = method(r0, r16, lsb, ib, floor)

    # The zero-input reading is clipped, so R14^2 - R0^2 no longer isolates
    # the gain and none is reported.
    if kind == "below_range":
        return Trim(code=0, epsilon_lsb=None, gain_db=None, margin_lsb=None,
                    method="below_range")
    if r14 is None and kind == "fallback":
        raise ValueError("r14 is needed where r16 is below the floor")
    if r14 is not None and r14 <= r0:
        raise ValueError(f"r14 = {r14:.6g} is not above r0 = {r0:.6g}")
    gain_sq = None if r14 is None else (r14**2 - r0**2) / (ib * ms)

    # Pedestal from the code 0 and code 16 readings
    if kind == "ratio":
        rho = r16**2 / r0**2
        epsilon = (2 * CODE_RATIO * rho - CODE_RATIO) / (1 - rho)
    else:
        epsilon = r0**2 / (gain_sq * ib * lsb) - CODE_ZERO

    # Code and margin
    needed = CODE_ZERO + epsilon
    code = min(max(math.floor(needed + 0.5), 0), CODE_MAX)
    margin = min(CODE_ZERO + epsilon, CODE_MAX - CODE_ZERO - epsilon)
    gain_db = None if gain_sq is None else 10 * math.log10(gain_sq)
    return Trim(code=code, epsilon_lsb=epsilon, gain_db=gain_db, margin_lsb=margin, method=kind)


# Zero-input reading at code 0 and the -14 dB reading alone. With no code 16
# reading the solver takes its fallback path, which holds the nominal LSB.
def solve_two(r0, r14, lsb=LSB, ib=IB, ms=None, floor=None):
    return solve(r0, 0.0, r14, lsb=lsb, ib=ib, ms=ms, floor=floor)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _figure(value):
    return "none" if value is None else f"{value:.6g}"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m ishrms.trim R0 R16 R14", file=sys.stderr)
        return 2
    try:
        readings = [float(argument) for argument in arguments]
        result = solve(*readings)
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    print(f"code = {result.code}")
    print(f"epsilon_lsb = {_figure(result.epsilon_lsb)}")
    print(f"gain_db = {_figure(result.gain_db)}")
    print(f"method = {result.method}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
