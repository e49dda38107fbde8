# ---------------------------------------------------------------------------
# npn_tables.py : delay tables of the unit npn13G2
# ---------------------------------------------------------------------------

import numpy as np

from ngspice_run import SpiceError, read_wrdata, run_deck

VCE_V           = 1.0
SWEEP_START_A   = 0.5e-6
SWEEP_STOP_A    = 300e-6
SWEEP_POINTS    = 25
CITED_CURRENTS  = (4e-6, 6e-6, 10e-6, 12e-6, 25e-6, 50e-6)

AC_START_HZ     = 1e5
AC_STOP_HZ      = 1e12
AC_PER_DECADE   = 20
CAPACITANCE_HZ  = 1e9

# Self-heating resistance of the unit device in the model card
THERMAL_K_PER_W = 11.35e3

COLUMNS = (
    "ic_ua", "vbe_v", "gm_ms", "gm_over_ic_per_v", "beta",
    "ft_ghz", "ft_cap_ghz", "cbe_ff", "cbc_ff", "ccs_ff",
)


def sweep_currents():
    grid = np.geomspace(SWEEP_START_A, SWEEP_STOP_A, SWEEP_POINTS)
    return np.unique(np.round(np.concatenate([grid, CITED_CURRENTS]), 12))


def ac_points():
    decades = np.log10(AC_STOP_HZ / AC_START_HZ)
    return int(round(decades * AC_PER_DECADE)) + 1


def estimated_vbe(current, temperature):
    """Rough V_BE of the unit device, close enough to start Newton."""
    return 0.7265 + 0.0259 * np.log(current / 10e-6) - 0.0018 * (temperature - 27.0)


def npn_deck(section, temperature, currents):
    lines = [
        f"* npn13G2 unit delay table, {section} at {temperature} C",
        f".lib cornerHBT.lib {section}",
        f".temp {temperature}",
    ]

    # Each current gets two identical transistors, one driven at the base
    # and one at the collector, which together give the Y matrix. The
    # emitter source adds the base current, so the collector current is
    # exact, and one farad holds the emitter at AC ground. Collector and
    # substrate follow the emitter as in a grounded-emitter device.
    #
    # Newton starts each emitter and thermal node near its solution. With the
    # thermal node left at zero, the 70 C runs hit a NaN in the self-heating
    # limiter and fall back on gmin stepping.
    for k, current in enumerate(currents):
        for port in ("a", "b"):
            name = f"{k}{port}"
            base_ac = 1 if port == "a" else 0
            collector_ac = 1 if port == "b" else 0
            lines += [
                f"VB{name} b{name} 0 DC 0 AC {base_ac}",
                f"VC{name} c{name} cx{name} DC {VCE_V:g} AC {collector_ac}",
                f"EC{name} cx{name} 0 e{name} 0 1",
                f"VS{name} s{name} sx{name} DC 0 AC 0",
                f"ES{name} sx{name} 0 e{name} 0 1",
                f"BE{name} e{name} 0 I = {current:.6g} - i(VB{name})",
                f"CE{name} e{name} 0 1",
                f"XQ{name} c{name} b{name} e{name} s{name} npn13G2 Nx=1",
                f".nodeset v(e{name})={-estimated_vbe(current, temperature):.4f}"
                f" v(xq{name}.t)={THERMAL_K_PER_W * current * VCE_V:.4g}",
            ]

    op_names, ac_names, lets_op, lets_ac = [], [], [], []
    for k in range(len(currents)):
        lets_op += [
            f"let vbe{k} = v(b{k}a) - v(e{k}a)",
            f"let ic{k} = -i(VC{k}a)",
            f"let ib{k} = -i(VB{k}a)",
        ]
        op_names += [f"vbe{k}", f"ic{k}", f"ib{k}"]

        # Terminal currents into the device per volt of drive
        lets_ac += [
            f"let y11_{k} = -i(VB{k}a)",
            f"let y21_{k} = -i(VC{k}a)",
            f"let y12_{k} = -i(VB{k}b)",
            f"let ysc_{k} = -i(VS{k}b)",
            f"let h21_{k} = mag(y21_{k} / y11_{k})",
            f"let gm{k} = real(y21_{k})",
            f"let cbe{k} = imag(y11_{k} + y12_{k}) / omega",
            f"let cbc{k} = -imag(y12_{k}) / omega",
            f"let ccs{k} = -imag(ysc_{k}) / omega",
        ]
        ac_names += [f"h21_{k}", f"gm{k}", f"cbe{k}", f"cbc{k}", f"ccs{k}"]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
        *lets_op,
        "wrdata op.dat " + " ".join(op_names),
        f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let omega = 2 * pi * real(frequency)",
        *lets_ac,
        "wrdata ac.dat " + " ".join(ac_names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", op_names, ac_names


def transit_frequency(frequency, h21, beta):
    """Extrapolate fT = f |h21| where |h21| first falls to min(10, beta/10)."""
    target = min(10.0, beta / 10.0)
    below = np.nonzero(h21 <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise SpiceError(f"|h21| never crosses {target:.3g} inside the AC sweep")
    i = below[0]
    slope = np.log(h21[i] / h21[i - 1]) / np.log(frequency[i] / frequency[i - 1])
    if not -1.3 < slope < -0.7:
        raise SpiceError(f"|h21| falls with slope {slope:.2f} at {frequency[i]:.3g} Hz, not -1")
    crossing = frequency[i - 1] * (target / h21[i - 1]) ** (1.0 / slope)
    return crossing * target


def sweep_npn(section, temperature, work, currents=None):
    currents = sweep_currents() if currents is None else np.asarray(currents, dtype=float)
    text, op_names, ac_names = npn_deck(section, temperature, currents)
    folder = run_deck(text, work, f"npn13G2_{section}")
    op = read_wrdata(folder / "op.dat", op_names, rows=1)
    ac = read_wrdata(folder / "ac.dat", ac_names, rows=ac_points())

    frequency = ac["scale"]
    near = int(np.argmin(np.abs(np.log(frequency / CAPACITANCE_HZ))))
    if abs(frequency[near] / CAPACITANCE_HZ - 1.0) > 1e-3:
        raise SpiceError(f"no AC point at {CAPACITANCE_HZ:g} Hz")

    rows = []
    for k, current in enumerate(currents):
        collector = op[f"ic{k}"][0]
        base = op[f"ib{k}"][0]
        if abs(collector / current - 1.0) > 1e-3:
            raise SpiceError(f"collector current {collector:.4g} A, asked for {current:.4g} A")
        if base <= 0.0:
            raise SpiceError(f"base current {base:.4g} A at {current:.4g} A is not positive")
        beta = collector / base

        gm = ac[f"gm{k}"][0]
        cbe = ac[f"cbe{k}"][near]
        cbc = ac[f"cbc{k}"][near]
        ccs = ac[f"ccs{k}"][near]
        for label, value in (("gm", gm), ("Cbe", cbe), ("Cbc", cbc), ("Ccs", ccs)):
            if value <= 0.0:
                raise SpiceError(f"{label} at {current:.4g} A is not positive")

        ft = transit_frequency(frequency, ac[f"h21_{k}"], beta)
        ft_cap = gm / (2.0 * np.pi * (cbe + cbc))
        rows.append([
            collector * 1e6, op[f"vbe{k}"][0], gm * 1e3, gm / collector, beta,
            ft * 1e-9, ft_cap * 1e-9, cbe * 1e15, cbc * 1e15, ccs * 1e15,
        ])
    return np.array(rows)
