#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_tables.py : gm/ID and npn delay tables at every corner
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import mos_tables
import npn_tables
from ngspice_run import SpiceError

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

CORNERS = (
    # name        MOS       HBT        temperature
    ("tt",        "mos_tt", "hbt_typ",  27),
    ("slow_cold", "mos_ss", "hbt_wcs", -20),
    ("fast_hot",  "mos_ff", "hbt_bcs",  70),
)

MOS_DEVICES      = ("sg13_hv_nmos", "sg13_hv_pmos")
CITED_LENGTHS_UM = (1.0, 2.0)
CITED_GM_OVER_ID = (8.0, 10.0, 12.0)
CITED_NPN_UA     = (4.0, 6.0, 12.0, 25.0, 50.0)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------


def write_csv(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def npn_summary(rows):
    column = {name: i for i, name in enumerate(npn_tables.COLUMNS)}
    lines = [
        f"  npn13G2 unit (Nx=1), V_CE = {npn_tables.VCE_V:.1f} V",
        "    Ic [uA]  V_BE [V]  gm [mS]   beta  fT [GHz]  Cbe [fF]  Cbc [fF]  Ccs [fF]",
    ]
    for current in CITED_NPN_UA:
        matches = [row for row in rows if abs(row[column["ic_ua"]] / current - 1.0) < 1e-3]
        if len(matches) != 1:
            raise SpiceError(f"npn table has no single row at {current} uA")
        row = matches[0]
        lines.append(
            f"    {current:7.1f}  {row[column['vbe_v']]:8.4f}  {row[column['gm_ms']]:7.4f}"
            f"  {row[column['beta']]:5.0f}  {row[column['ft_ghz']]:8.2f}"
            f"  {row[column['cbe_ff']]:8.3f}  {row[column['cbc_ff']]:8.3f}"
            f"  {row[column['ccs_ff']]:8.3f}"
        )
    return lines


def mos_summary(device, curves):
    lines = [
        f"  {device}, |V_DS| = {mos_tables.VDS_V:.1f} V, W = {mos_tables.WIDTH_UM:g} um",
        "    L [um]  gm/ID [1/V]  ID/W [uA/um]  |V_GS| [V]  gm/gds  fT [GHz]",
    ]
    for length in CITED_LENGTHS_UM:
        for target in CITED_GM_OVER_ID:
            point = mos_tables.at_gm_over_id(curves[length], target)
            lines.append(
                f"    {length:6.2f}  {target:11.1f}  {point['id_per_w_ua_per_um']:12.4f}"
                f"  {abs(point['vgs_v']):10.4f}  {point['gm_over_gds']:6.0f}"
                f"  {point['ft_ghz']:8.3f}"
            )
    return lines


HEADER = f"""\
Sizing tables of the IHP SG13G2 devices, from ngspice sweeps

MOS devices are single-finger, W = {mos_tables.WIDTH_UM:g} um, source and bulk
together, with as = ad = {mos_tables.DIFFUSION_UM:g} um x W and ps = pd = 2 (W + {mos_tables.DIFFUSION_UM:g} um).
gm, gds and Cgg come from the PSP operating point. Cgg includes the
overlap and fringe capacitances, and fT = gm / (2 pi Cgg). The gm/ID rows
are interpolated on the falling branch toward strong inversion.

The npn collector current is forced exactly and the substrate is tied to
the emitter. gm is Re(Y21) at {npn_tables.AC_START_HZ / 1e3:g} kHz and includes self-heating
and the emitter resistance. fT is f |h21| where |h21| first falls to
min(10, beta / 10). Cbe, Cbc and Ccs come from the terminal admittances at
{npn_tables.CAPACITANCE_HZ / 1e9:g} GHz, so Cbe includes the diffusion capacitance.
"""


def main():
    parser = argparse.ArgumentParser(description="device sizing tables")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--work", default="build/tables/work", type=Path)
    arguments = parser.parse_args()

    tables = {}
    summary = [HEADER]
    try:
        for corner, mos_section, hbt_section, temperature in CORNERS:
            title = f"Corner {corner}: {mos_section}, {hbt_section}, {temperature} C"
            summary += ["", title, "-" * len(title), ""]

            print(f"npn13G2 {hbt_section} {temperature} C", flush=True)
            rows = npn_tables.sweep_npn(hbt_section, temperature, arguments.work)
            tables[f"npn13G2_{corner}.csv"] = (npn_tables.COLUMNS, rows)
            summary += npn_summary(rows)

            for device in MOS_DEVICES:
                print(f"{device} {mos_section} {temperature} C", flush=True)
                curves = mos_tables.sweep_mos(device, mos_section, temperature, arguments.work)
                tables[f"{device}_{corner}.csv"] = (mos_tables.COLUMNS, mos_tables.table_rows(curves))
                summary += [""] + mos_summary(device, curves)
    except SpiceError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, (columns, rows) in tables.items():
        write_csv(arguments.out / name, columns, rows)
    (arguments.out / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"wrote {len(tables)} tables and summary.txt to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
