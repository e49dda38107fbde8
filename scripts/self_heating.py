#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# self_heating.py : npn13G2 heating and netlists that carry it
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Kit model card, npn13G2: rth = 3.26e3 (4/Nx)^0.9 K/W, cth = 1.6e-12 (Nx/4)^0.95 F
RTH_UNIT    = 3.26e3 * 4**0.9
CTH_UNIT    = 1.6e-12 * 0.25**0.95

LEAVES = {
    "xdut.xbias":     "ishrms_bias",
    "xdut.xpair":     "ishrms_pair",
    "xdut.xcore.xsq": "ishrms_squarer",
    "xdut.xcore.xav": "ishrms_averager",
    "xdut.xcore.xrt": "ishrms_rooter",
}
QUANTITIES = ("ic", "ib", "vbe", "vbc")
HOLD_MATCH = 1e-3
NPN_LINE   = re.compile(r"^\s*(x\S+)\s+(\S+\s+){4}npn13g2\b(.*)$", re.IGNORECASE)
PROBE      = re.compile(r"^\s*@(q\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


class HeatingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def npn_units(folder):
    """{leaf: [instance]} of the npn13G2 units in the extracted netlists."""
    found = {}
    for leaf in LEAVES.values():
        path = Path(folder) / f"{leaf}.spice"
        if not path.is_file():
            raise HeatingError(f"{path}: missing, run make layout")
        found[leaf] = [match.group(1).lower() for match in map(NPN_LINE.match, path.read_text().splitlines())
                       if match]
    if not any(found.values()):
        raise HeatingError(f"{folder}: no npn13G2 units")
    return found


def probes(found):
    """Control lines that print every unit's currents and junction voltages into the file devices."""
    paths = {leaf: parent for parent, leaf in LEAVES.items()}
    lines = []
    for leaf, instances in found.items():
        for instance in instances:
            device = f"@q.{paths[leaf]}.{instance}.qnpn13g2"
            lines.append("print " + " ".join(f"{device}[{quantity}]" for quantity in QUANTITIES) + " >> devices")
    return lines


def devices(text):
    """{device: {quantity: value}} from lines such as '@q.xdut.xpair.xqp_0.qnpn13g2[ic] = 1e-05'."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PROBE.match(line)
        if match is None:
            raise HeatingError(f"'{line.strip()}': not a device quantity")
        device, quantity, value = match.groups()
        found.setdefault(device.lower(), {})[quantity.lower()] = float(value)
    if not found:
        raise HeatingError("no npn13G2 in the operating point")
    for name, values in found.items():
        missing = [quantity for quantity in QUANTITIES if quantity not in values]
        if missing:
            raise HeatingError(f"{name}: {', '.join(missing)} missing")
    return found


def place(device):
    """(leaf, instance) of a device path such as q.xdut.xcore.xsq.xq1_0.qnpn13g2."""
    parts = device.split(".")
    if len(parts) < 4 or parts[0] != "q" or parts[-1] != "qnpn13g2":
        raise HeatingError(f"{device}: not an npn13G2 unit of the chain")
    parent, instance = ".".join(parts[1:-2]), parts[-2]
    if parent not in LEAVES:
        raise HeatingError(f"{device}: {parent} is no leaf of the chain")
    return LEAVES[parent], instance


def heating(found):
    """{leaf: {instance: (power W, rise K)}} from each unit's own dissipation."""
    rises = defaultdict(dict)
    for device, values in found.items():
        leaf, instance = place(device)
        vce = values["vbe"] - values["vbc"]
        power = values["ic"] * vce + values["ib"] * values["vbe"]
        rises[leaf][instance] = (power, RTH_UNIT * power)
    return rises


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def heated_netlist(text, rises, leaf):
    """The leaf's netlist with dtemp on every npn13G2 unit."""
    lines, seen = [], set()
    for line in text.splitlines():
        match = NPN_LINE.match(line)
        if match:
            instance = match.group(1).lower()
            if instance not in rises:
                raise HeatingError(f"{leaf}: {instance} has no operating point")
            if "dtemp" in match.group(3).lower():
                raise HeatingError(f"{leaf}: {instance} already carries dtemp")
            line = f"{line.rstrip()} dtemp={rises[instance][1]:.5f}"
            seen.add(instance)
        lines.append(line)
    left = set(rises) - seen
    if left:
        raise HeatingError(f"{leaf}: {sorted(left)[0]} and {len(left) - 1} more not in the netlist")
    return "\n".join(lines) + "\n"


def groups(rises):
    """Rows of (leaf, device, units, mean power, largest rise) by device name."""
    table = defaultdict(list)
    for leaf, units in rises.items():
        for instance, (power, rise) in units.items():
            table[leaf, re.sub(r"_\d+$", "", instance)].append((power, rise))
    rows = []
    for (leaf, device), values in sorted(table.items()):
        rows.append((leaf, device, len(values), sum(p for p, _ in values) / len(values),
                     max(r for _, r in values)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Heating of every npn13G2 unit from an operating point "
                                                 "of the self-heating bench, and netlists with each unit's dtemp")
    parser.add_argument("run", nargs="?", help="run folder of the self-heating bench at one corner")
    parser.add_argument("--probes", metavar="FILE",
                        help="write the bench's probe lines for every unit to FILE and stop")
    parser.add_argument("--extracted", default="build/extracted/own")
    parser.add_argument("--out", default="build/self_heating/netlists")
    parser.add_argument("--config", default="signoff/ishrms.toml")
    args = parser.parse_args(argv)

    if args.probes:
        try:
            lines = probes(npn_units(args.extracted))
        except HeatingError as error:
            print(f"self_heating: {error}", file=sys.stderr)
            return 1
        Path(args.probes).parent.mkdir(parents=True, exist_ok=True)
        Path(args.probes).write_text("* Generated by scripts/self_heating.py from the extracted netlists.\n"
                                     + "\n".join(lines) + "\n")
        print(f"{len(lines)} npn13G2 units in {args.probes}")
        return 0
    if not args.run:
        parser.error("a run folder or --probes is needed")

    run = Path(args.run)
    try:
        hold = (run / "hold").read_text().split()
        if len(hold) != 3 or abs(float(hold[1]) / float(hold[2]) - 1) > HOLD_MATCH:
            raise HeatingError(f"{run / 'hold'}: Q6 not held at its target: {' '.join(hold)}")
        rises = heating(devices((run / "devices").read_text()))

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for leaf, units in rises.items():
            text = (Path(args.extracted) / f"{leaf}.spice").read_text()
            (out / f"{leaf}.spice").write_text(heated_netlist(text, units, leaf))

        # Same configuration, heated netlists
        config = Path(args.config).read_text()
        for leaf in rises:
            old = f"{args.extracted.rstrip('/')}/{leaf}.spice"
            if old not in config:
                raise HeatingError(f"{args.config}: no {old}")
            config = config.replace(old, f"{out.as_posix()}/{leaf}.spice")
        (out / "heated.toml").write_text(config.replace('include = "', '# heated netlists\ninclude = "', 1))
    except (HeatingError, OSError, ValueError) as error:
        print(f"self_heating: {error}", file=sys.stderr)
        return 1

    print(f"# AV held at {float(hold[0]):.4f} V, Q6 at {float(hold[1]) * 1e6:.4f} uA")
    print(f"# unit rth {RTH_UNIT:.0f} K/W, thermal time constant {RTH_UNIT * CTH_UNIT * 1e9:.2f} ns")
    print(f"{'leaf':<17} {'device':<10} {'units':>5} {'mean uW':>9} {'rise K':>8}")
    for leaf, device, units, power, rise in groups(rises):
        print(f"{leaf:<17} {device:<10} {units:>5} {power * 1e6:>9.2f} {rise:>8.4f}")
    worst = max((rise, leaf, instance) for leaf, units in rises.items() for instance, (_, rise) in units.items())
    print(f"largest_rise_k = {worst[0]:.4f} ({worst[1]} {worst[2]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
