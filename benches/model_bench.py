# ---------------------------------------------------------------------------
# model_bench.py : fit the Verilog-A model and compare its transfer
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from ishrms import measure, model                           # noqa: E402
from ishrms.bench import BenchError, START, deck, inline, netlist_cells, setting, simulate  # noqa: E402
from ishrms.model_runs import (CARD, CARRIER_HZ, CORE, PERIODS, compile_model,  # noqa: E402,F401
                               model_deck, model_reading, numbers, printed_setting, table)
from readings import reading, report                        # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

DRAWN           = ("ishrms_squarer", "ishrms_averager", "ishrms_rooter")

TRANSFER_DB     = (0, 6, 10, 14)
PAIR_DB         = (0, 3, 6, 10, 14)
TAU_DB          = (0, 6, 14)
PAIR_PERIODS    = 20
SWEEP_PEAK_A    = 76e-6
SWEEP_STEP_A    = 4e-6
TRIM_STOP_A     = 12e-6
WALK_RATIO      = 1.25
AC_POINTS       = 20
FLOOR_CODE      = 63
NOMINAL_IB      = 100e-6
NOMINAL_CAV     = 60e-12
FS_PEAK         = 0.75

FALLBACK = re.compile(r"transient op", re.IGNORECASE)

PAIR_PROBES = [f"@q.xdut.xpair.xq{side}_{unit}.qnpn13g2[ic]" for side in "pn" for unit in range(4)]


def included(name):
    return inline(ROOT / "benches" / name)


def pair_sums():
    positive = "+".join(PAIR_PROBES[:4])
    negative = "+".join(PAIR_PROBES[4:])
    return [f"let icp = {positive}", f"let icn = {negative}", "let ib = (icp + icn)/2"]


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def metered_core():
    """The drawn core with ammeters at the squarer's and the averager's outputs."""
    lines = (ROOT / CORE).read_text().splitlines()
    squarer = [index for index, line in enumerate(lines) if line.split()[:1] == ["XSQ"]]
    averager = [index for index, line in enumerate(lines) if line.split()[:1] == ["XAV"]]
    if len(squarer) != 1 or len(averager) != 1:
        raise BenchError(f"{CORE}: no single XSQ and XAV instance to meter")
    words = lines[squarer[0]].split()
    if words[3] != "AV":
        raise BenchError(f"{CORE}: XSQ drives {words[3]}, not AV")
    words[3] = "AVS"
    lines[squarer[0]] = " ".join(words) + "\nVSQ AVS AV 0"
    words = lines[averager[0]].split()
    if words[1:3] != ["AV", "IAV"]:
        raise BenchError(f"{CORE}: XAV does not run from AV to IAV")
    words[2] = "IAVS"
    lines[averager[0]] = " ".join(words) + "\nVAV IAVS IAV 0"
    return lines


INJECTION = ["* DC and AC input current between the pair's collectors",
             ".param idc = 0",
             "VCTL    ctl   0    dc {idc} ac 1",
             "GINJ    xdut.cp xdut.cn ctl 0 1"]

METERS = ["i(v.xdut.xcore.vsq)", "i(v.xdut.xcore.vav)", "i(vmo)", "v(xdut.xcore.av)", "v(ctl)"]


def sweep(name, start, stop, step):
    return ([f"echo \"bench step {name}\"", "reset"] + included("hints_save.inc")
            + ["save " + " ".join(METERS + PAIR_PROBES),
             f"dc vctl {start:.6g} {stop:.6g} {step:.6g}"] + pair_sums()
            + ["let isq = i(v.xdut.xcore.vsq)", "let iav = i(v.xdut.xcore.vav)", "let iout = i(vmo)",
               "let iin = (icp - icn)/2 + v(ctl)", f"wrdata {name} iin ib isq iav iout"])


def walk(start, stop):
    """Operating points from one input current to another, each from the hints of the last."""
    steps = max(1, math.ceil(abs(math.log(stop / start)) / math.log(WALK_RATIO)))
    currents = [start * (stop / start) ** (k / steps) for k in range(1, steps + 1)]
    lines = []
    for current in currents:
        lines += [f"alterparam idc={current:.6g}", "reset", "op"] + included("hints_op.inc")
    return lines


def block_steps(temp_c):
    lines = ["set wr_singlescale", "set wr_vecnames", "set strict_errorhandling"]

    # Zero input at code 0
    lines += ["alterparam amp=0", "alterparam code=0", "alterparam idc=0", "echo \"bench step zero\""]
    lines += inline(START) + ["alterparam vpre=$&vfree"]

    # Pair at 100 MHz, C_AV held at its zero-input voltage
    period = 1 / CARRIER_HZ
    for k, below in enumerate(PAIR_DB):
        lines += [f"echo \"bench step pair{k}\"", f"let drive = vfs*exp(-ln(10)*{below}/20)",
                  "alterparam amp=$&drive", "reset", "save " + " ".join(PAIR_PROBES),
                  f"tran {period / 40:.6g} {PAIR_PERIODS * period:.6g} 0 {period / 40:.6g}"] + pair_sums()
        lines += ["let iin = (icp - icn)/2", f"wrdata pair{k} iin ib", f"echo \"$&drive\" > drive{k}", "destroy all"]
    lines += ["alterparam amp=0"]

    # Square law at code 0 both ways, then at code 32 down from the top, where
    # the averager is furthest from clipping
    lines += sweep("sweep_negative", 0, -SWEEP_PEAK_A, -SWEEP_STEP_A) + ["destroy all"]
    lines += sweep("sweep_positive", 0, SWEEP_PEAK_A, SWEEP_STEP_A)
    lines += ["let hintpoint = length(v(ctl)) - 1"] + included("hints_take.inc") + ["destroy all"]
    lines += [f"alterparam code={model.CODE_ZERO}"]
    lines += sweep("sweep_trim", SWEEP_PEAK_A, TRIM_STOP_A, -SWEEP_STEP_A)
    lines += ["let hintpoint = 0"] + included("hints_take.inc") + ["destroy all"]

    # Averager poles at code 32, walking down from the top of its sweep
    now = SWEEP_PEAK_A
    for k, below in enumerate(TAU_DB):
        target = FS_PEAK * NOMINAL_IB / math.sqrt(2) * 10 ** (-below / 20)
        guess = NOMINAL_CAV * model.thermal_voltage(temp_c) / (target**2 / NOMINAL_IB)
        pole = 1 / (2 * math.pi * guess)
        lines += [f"echo \"bench step ac{k}\""] + walk(now, target)
        lines += ["save " + " ".join(METERS), "reset", "op",
                  "let isq = i(v.xdut.xcore.vsq)", "let iav = i(v.xdut.xcore.vav)", "let iout = i(vmo)",
                  f"echo \"$&isq $&iav $&iout {guess:.6g}\" > point{k}", "destroy all",
                  f"ac dec {AC_POINTS} {pole / 100:.6g} {pole * 10:.6g}",
                  "let response = i(v.xdut.xcore.vav)/i(v.xdut.xcore.vsq)",
                  "let hre = real(response)", "let him = imag(response)", f"wrdata ac{k} hre him", "destroy all"]
        now = target

    # Floor with the averager clipped
    lines += ["alterparam idc=0", f"alterparam code={FLOOR_CODE}", "echo \"bench step floor\""]
    lines += inline(START) + ["echo \"$&ifree\" > floor"]
    return lines


def fit_blocks(folder, temp_c):
    # Pair
    drives, rms, biases = [], [], []
    period = 1 / CARRIER_HZ
    for k in range(len(PAIR_DB)):
        time, data = table(folder / f"pair{k}", ["iin", "ib"])
        start = time[-1] - PERIODS * period
        drives.append(numbers(folder / f"drive{k}", 1)[0])
        rms.append(measure.rms_over(time, data["iin"], start, time[-1]))
        biases.append(measure.mean_over(time, data["ib"], start, time[-1]))
    ib = float(np.mean(biases))
    gm, compression, pair_db = model.fit_pair(drives, rms, ib)

    # Squarer over the whole sweep, averager and rooter over the means
    codes, currents, squared, averaged, outputs = [], [], [], [], []
    for name, code in (("sweep_negative", 0), ("sweep_positive", 0), ("sweep_trim", model.CODE_ZERO)):
        _, data = table(folder / name, ["iin", "ib", "isq", "iav", "iout"])
        codes += [code] * len(data["iin"])
        currents += list(data["iin"])
        squared += list(data["isq"])
        averaged += list(data["iav"])
        outputs += list(data["iout"])
    law = model.fit_square_law(codes, currents, squared)
    mirror, mirror_db = model.fit_mirror(squared, averaged)
    floor = numbers(folder / "floor", 1)[0]
    scale, rooter_db = model.fit_rooter(averaged, outputs, floor, ib)

    # Averager
    taus, levels = [], []
    for k in range(len(TAU_DB)):
        _, average, _, guess = numbers(folder / f"point{k}", 4)
        frequency, data = table(folder / f"ac{k}", ["hre", "him"])
        taus.append(model.fit_pole(frequency, data["hre"] + 1j * data["him"], guess))
        levels.append(average)
    c_av, spread, _ = model.averaging_capacitance(taus, levels, temp_c)

    fitted = model.parameters(ib, gm, compression, law, mirror, scale, floor, c_av)
    figures = {"pair_fit_db": pair_db, "squarer_fit_db": law.worst_db, "mirror_fit_db": mirror_db,
               "rooter_fit_db": rooter_db, "c_av_spread": spread, "mirror_ratio": mirror,
               "tau_fs_ns": taus[0] * 1e9}
    return fitted, figures


# ---------------------------------------------------------------------------
# Transistor and model transfers
# ---------------------------------------------------------------------------

def transfer_steps():
    count = len(TRANSFER_DB)
    return ["compose below     values " + " ".join(f"{level:g}" for level in TRANSFER_DB),
            "compose duties    values " + " ".join(["1"] * count),
            "compose carriers  values " + " ".join([f"{CARRIER_HZ:g}"] * count),
            "compose envelopes values " + " ".join([f"{CARRIER_HZ:g}"] * count),
            "compose periods   values " + " ".join([str(PERIODS)] * count)]


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    corner = setting("SIGNOFF_CORNER")
    temp_c = float(setting("SIGNOFF_TEMP"))
    if not header.is_file():
        raise BenchError(f"{header}: missing")
    drawn = [cell for cell in DRAWN if cell in netlist_cells(netlist)]
    schematic = [cell for cell in DRAWN if cell not in drawn]
    print(f"# corner {corner}: {', '.join(drawn) or 'no leaf'} from the bench's netlist, "
          f"{', '.join(schematic) or 'no leaf'} from schematics")
    osdi = compile_model(folder / "osdi")

    # Block runs and fit
    simulate(folder / "blocks", deck("block runs for the model", header, netlist, [], block_steps(temp_c),
                                     INJECTION, readings=False, swap={CORE: metered_core()}))
    if FALLBACK.search((folder / "blocks" / "blocks.log").read_text(errors="replace")):
        raise BenchError(f"{folder}/blocks/blocks.log: an operating point fell back to a transient")
    fitted, checks = fit_blocks(folder / "blocks", temp_c)
    print(f"# fit: pair {checks['pair_fit_db']:.4f} dB, squarer {checks['squarer_fit_db']:.4f} dB, "
          f"averager {checks['mirror_fit_db']:.4f} dB, rooter {checks['rooter_fit_db']:.4f} dB worst, C_AV spread {100 * checks['c_av_spread']:.1f}% "
          f"over {len(TAU_DB)} levels, averager ratio {checks['mirror_ratio']:.4f}")
    print(f"# {fitted.card(CARD)}")

    # Transistor transfer
    steps = ["echo \"trim code = $&trimword\"", "echo \"full scale = $&vfs\""] + transfer_steps()
    simulate(folder / "chain", deck("transistor transfer", header, netlist, [], steps, [".csparam trimword = {code}"]))
    log = folder / "chain" / "chain.log"
    code, full_scale = printed_setting(log, "trim code"), printed_setting(log, "full scale")
    transistors = []
    for case in range(len(TRANSFER_DB)):
        item = reading(folder / "chain", case)
        report(item, "transistors")
        transistors.append(item.reading)

    # Model transfer, C_AV preset at the model's own mean
    readings = []
    for below in TRANSFER_DB:
        run = folder / f"model{below:g}"
        drive = full_scale * 10 ** (-below / 20)
        preset = max(model.mean_square_current(fitted, drive, code), 0.0)
        simulate(run, model_deck(header, osdi, fitted, preset, drive))
        value = model_reading(run, fitted, temp_c)
        readings.append(value)
        print(f"# case model_-{below:g} dB: reading {value * 1e6:.3f} uA, preset {preset * 1e9:.1f} nA, "
              f"settled estimate {model.reading(fitted, drive, code) * 1e6:.3f} uA")

    worst, differences = model.worst_difference_db(readings, transistors)
    for below, difference in zip(TRANSFER_DB, differences):
        print(f"# -{below:g} dB: model {difference:+.4f} dB against the transistors")
    print(f"agreement_db = {worst:.4f}")
    print(f"scale = {fitted.scale:.6g}")
    print(f"residual_lsb = {fitted.residual:.4f}")
    print(f"lsb_na = {fitted.lsb * 1e9:.4f}")
    print(f"ib_ua = {fitted.ib * 1e6:.4f}")
    print(f"floor_ua = {fitted.floor * 1e6:.4f}")
    print(f"gain = {fitted.gain:.6g}")
    print(f"quartic = {fitted.quartic:.6g}")
    print(f"gm_us = {fitted.gm * 1e6:.4f}")
    print(f"compression = {fitted.compression:.5f}")
    print(f"c_av_pf = {fitted.c_av * 1e12:.4f}")
    print(f"tau_fs_ns = {checks['tau_fs_ns']:.3f}")
    print(f"full_scale_v = {full_scale:.6g}")
    print(f"trim_code = {code:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.FitError, ValueError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
