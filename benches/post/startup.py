# ---------------------------------------------------------------------------
# startup.py : start-up time and npn stress of the supply ramp
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from ishrms import measure, wrdata  # noqa: E402
from readings import read_numbers, run_folder  # noqa: E402

BAND           = 0.01
AGREEMENT      = 0.002
RAMP_S         = 1e-6
OFF_CURRENT_A  = 1e-9

BIAS_PAIRS  = ("vce_qb1", "vce_qb0", "vce_qc", "vce_qg", "vce_qa", "vce_qb")
CHAIN_PAIRS = ("vce_qp", "vce_qn", "vce_q1", "vce_qc1", "vce_q3", "vce_q2", "vce_q4", "vce_q6",
               "vce_q5", "vce_qrp", "vce_qrn", "vce_qr1", "vce_qrc1", "vce_qr3", "vce_qr2", "vce_qr4",
               "vce_qr5", "vce_q7", "vce_q8", "vce_qc8", "vce_q8f", "vce_q9", "vce_q10", "vce_q11",
               "vce_qg10")


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def start_time(t, y, final):
    """Time from zero to stay within BAND of the final value, and whether the run ends inside."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if final <= 0:
        raise ValueError(f"final value {final:.4g} is not positive")
    if abs(y[-1] - final) > BAND * final:
        return float(t[-1] - t[0]), False
    return measure.settle_time(t, y, t[0], final, BAND), True


def largest(columns, names):
    """(name, value) of the largest value in any of the named columns."""
    if not names:
        raise ValueError("no columns to compare")
    peaks = {name: float(np.max(columns[name])) for name in names}
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main():
    folder = run_folder()
    ramp = wrdata.read(folder / "ramp", ["vdd_ramp", "rref_ramp", "vbn_ramp", "vbf_ramp", "st_ramp"])
    bias = wrdata.read(folder / "bias", list(BIAS_PAIRS))
    chain = wrdata.read(folder / "chain", list(CHAIN_PAIRS))
    final_rref, final_vbn, final_ir, final_kick = read_numbers(folder / "final", 4)

    t = ramp["time"]
    if t[-1] < 5 * RAMP_S:
        raise ValueError(f"run ends at {t[-1]:.3g} s, too soon after the ramp")
    if not np.array_equal(t, bias["time"]) or not np.array_equal(t, chain["time"]):
        raise ValueError("the ramp files differ in time")

    # The ramp must end where the supply sweep's operating point is.
    for name, final in (("rref", final_rref), ("vbn", final_vbn)):
        end = ramp[f"{name}_ramp"][-1]
        if abs(end - final) > AGREEMENT * abs(final):
            print(f"# {name} ends the ramp at {end:.6g} V against {final:.6g} V at the operating point")

    time_ir, settled_ir = start_time(t, ramp["rref_ramp"], final_rref)
    time_vbn, settled_vbn = start_time(t, ramp["vbn_ramp"], final_vbn)
    print(f"# I_R {final_ir * 1e6:.3f} uA at the operating point, RREF {final_rref:.5f} V, VBN {final_vbn:.5f} V")
    for name, value, settled in (("I_R", time_ir, settled_ir), ("VBN", time_vbn, settled_vbn)):
        note = "" if settled else ", still outside the band at the end of the run"
        print(f"# {name} within {BAND:.0%} of its final value after {value * 1e6:.3f} us{note}")

    kick = abs(final_kick)
    state = "off" if kick < OFF_CURRENT_A else "still on"
    headroom = ramp["vdd_ramp"][-1] - ramp["st_ramp"][-1]
    print(f"# start-up device {state} at the operating point, {kick * 1e9:.4g} nA,"
          f" ST {headroom * 1e3:.1f} mV under VDD at the end of the ramp")

    bias_name, bias_peak = largest(bias, BIAS_PAIRS)
    chain_name, chain_peak = largest(chain, CHAIN_PAIRS)
    print(f"# largest V_CE in the bias {bias_peak:.4f} V ({bias_name}), in the chain {chain_peak:.4f} V ({chain_name})")

    print(f"time_us = {max(time_ir, time_vbn) * 1e6:.4f}")
    print(f"vce_max_v = {bias_peak:.4f}")
    print(f"vce_chain_max_v = {chain_peak:.4f}")
    print(f"vce_peak_v = {max(bias_peak, chain_peak):.4f}")
    print(f"kick_na = {kick * 1e9:.4g}")


if __name__ == "__main__":
    main()
