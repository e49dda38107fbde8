# ---------------------------------------------------------------------------
# mos_tables.py : gm/ID sweeps of the sg13_hv transistors
# ---------------------------------------------------------------------------

import numpy as np

from ngspice_run import SpiceError, read_wrdata, run_deck

LENGTHS_UM = (0.45, 0.6, 1.0, 2.0, 4.0)
WIDTH_UM   = 10.0
VDS_V      = 1.0
VGS_STOP_V = 2.0
VGS_STEP_V = 0.005

# Diffusion extension used for as, ad, ps and pd of every sized device
DIFFUSION_UM = 0.29

COLUMNS = (
    "l_um", "vgs_v", "id_per_w_ua_per_um", "gm_over_id_per_v",
    "gm_over_gds", "ft_ghz", "cgg_ff_per_um",
)


def junction_geometry(width_um):
    area = DIFFUSION_UM * width_um * 1e-12
    perimeter = 2.0 * (width_um + DIFFUSION_UM) * 1e-6
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def sweep_points():
    return int(round(VGS_STOP_V / VGS_STEP_V)) + 1


def mos_deck(device, section, temperature):
    sign = -1.0 if device.endswith("pmos") else 1.0
    lines = [
        f"* {device} gm/ID sweep, {section} at {temperature} C",
        f".lib cornerMOShv.lib {section}",
        f".temp {temperature}",
        "VG g 0 DC 0",
    ]
    for k, length in enumerate(LENGTHS_UM):
        lines.append(f"VD{k} d{k} 0 DC {sign * VDS_V:g}")
        lines.append(
            f"XM{k} d{k} g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng=1 "
            + junction_geometry(WIDTH_UM)
        )

    # PSP reports intrinsic cgg and the bias-dependent overlaps on their own.
    # The constant gate-bulk overlap lp_cgbov is added so that Cgg matches
    # the gate admittance of an AC run.
    parts = ("gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov")
    saves, lets, names = [], [], []
    for k in range(len(LENGTHS_UM)):
        instance = f"@n.xm{k}.n{device}"
        saves += [f"{instance}[{part}]" for part in parts] + [f"i(vd{k})"]
        current = f"-i(vd{k})" if sign > 0 else f"i(vd{k})"
        lets += [
            f"let id{k} = {current}",
            f"let gm{k} = {instance}[gm]",
            f"let gds{k} = {instance}[gds]",
            f"let cgg{k} = {instance}[cgg] + {instance}[cgsol]"
            f" + {instance}[cgdol] + {instance}[lp_cgbov]",
        ]
        names += [f"id{k}", f"gm{k}", f"gds{k}", f"cgg{k}"]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"dc VG 0 {sign * VGS_STOP_V:g} {sign * VGS_STEP_V:g}",
        *lets,
        "wrdata sweep.dat " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def sweep_mos(device, section, temperature, work):
    text, names = mos_deck(device, section, temperature)
    folder = run_deck(text, work, f"{device}_{section}")
    data = read_wrdata(folder / "sweep.dat", names, rows=sweep_points())

    curves = {}
    for k, length in enumerate(LENGTHS_UM):
        current = data[f"id{k}"]
        gm = data[f"gm{k}"]
        gds = data[f"gds{k}"]
        cgg = data[f"cgg{k}"]
        for label, values in (("drain current", current), ("gm", gm),
                              ("gds", gds), ("Cgg", cgg)):
            if np.any(values <= 0.0):
                raise SpiceError(f"{device} {section} L={length} um: {label} not positive")
        curves[length] = {
            "vgs_v":              data["scale"],
            "id_per_w_ua_per_um": current / WIDTH_UM * 1e6,
            "gm_over_id_per_v":   gm / current,
            "gm_over_gds":        gm / gds,
            "ft_ghz":             gm / (2.0 * np.pi * cgg) * 1e-9,
            "cgg_ff_per_um":      cgg / WIDTH_UM * 1e15,
        }
    return curves


def table_rows(curves):
    rows = []
    for length, curve in curves.items():
        for i in range(len(curve["vgs_v"])):
            rows.append([length] + [curve[name][i] for name in COLUMNS[1:]])
    return rows


def at_gm_over_id(curve, target):
    """Interpolate a curve at one gm/ID on its falling branch toward strong inversion."""
    efficiency = curve["gm_over_id_per_v"]

    # Cold subthreshold curves can carry a second local peak, so the branch
    # starts at the last maximum rather than the highest one.
    peak = len(efficiency) - 1
    while peak > 0 and efficiency[peak - 1] > efficiency[peak]:
        peak -= 1
    branch = efficiency[peak:]
    if len(branch) < 2:
        raise SpiceError("gm/ID does not fall toward the end of the sweep")
    if not branch[-1] <= target <= branch[0]:
        raise SpiceError(f"gm/ID {target} outside {branch[-1]:.3g} to {branch[0]:.3g}")

    # np.interp needs a rising abscissa
    result = {}
    for name, values in curve.items():
        result[name] = float(np.interp(target, branch[::-1], values[peak:][::-1]))
    return result
