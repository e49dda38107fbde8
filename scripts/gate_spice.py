# ---------------------------------------------------------------------------
# gate_spice.py : gate-level netlist to a standard-cell SPICE subcircuit
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- port names
# The register's ports by their SPICE names, in subcircuit order
PORTS = [("reset_n", "RESETN"), ("load", "LOAD")]
PORTS += [(f"data[{bit}]", f"D{bit}") for bit in range(6)]
PORTS += [(f"code[{bit}]", f"T{bit}") for bit in range(6)]
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
CONSTANTS = {"1'b1": "VDDD", "1'h1": "VDDD", "1'b0": "VSS", "1'h0": "VSS"}

KIT_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

COMMENTS = re.compile(r"/\*.*?\*/|//[^\n]*", re.DOTALL)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.DOTALL)
STATEMENT = re.compile(r"([^;]*);")
INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\((.*)\)\s*$", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*$")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def cell_pins(spice_text):
    pins = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError("the standard-cell SPICE defines no subcircuit")
    return pins


# ---------------------------------------------------------------------------
# Verilog netlist
# ---------------------------------------------------------------------------

def parse(text, top):
    text = COMMENTS.sub("", text)
    modules = {match.group(1): match.group(3) for match in MODULE.finditer(text)}
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")

    instances = []
    aliases = []
    for match in STATEMENT.finditer(modules[top]):
        statement = " ".join(match.group(1).split())
        if not statement or DECLARATION.match(statement):
            continue
        assign = ASSIGN.match(statement)
        if assign:
            aliases.append((assign.group(1), assign.group(2)))
            continue
        instance = INSTANCE.match(statement)
        if instance is None:
            raise NetlistError(f"cannot read '{statement}'")
        cell, name, body = instance.groups()
        connections = dict(CONNECTION.findall(body))
        if not connections:
            raise NetlistError(f"{name}: no named connections")
        instances.append((cell, name.lstrip("\\"), connections))
    if not instances:
        raise NetlistError(f"module {top} holds no cell")
    return instances, aliases


def net_names(instances, aliases):
    fixed = dict(PORTS)
    fixed.update(CONSTANTS)
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    # A port or a constant wins the name of every net that it is assigned to
    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in fixed and b in fixed and fixed[a] != fixed[b]:
            raise NetlistError(f"assign shorts {left} and {right}")
        if a in fixed:
            parent[b] = a
        else:
            parent[a] = b

    names = {}
    used = set(fixed.values())

    def spice(net):
        top = root(net)
        if top in fixed:
            return fixed[top]
        if top not in names:
            base = "n" + re.sub(r"[^A-Za-z0-9]+", "_", top).strip("_")
            name = base
            while name.upper() in used:
                name += "_"
            used.add(name.upper())
            names[top] = name
        return names[top]

    return spice


def subcircuit(instances, aliases, pins, include):
    spice = net_names(instances, aliases)
    lines = [f".include {include}", "",
             ".subckt ishrms_trim " + " ".join(name for _, name in PORTS) + " VDDD VSS"]
    seen = set()
    for cell, name, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's standard-cell SPICE")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nets = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif connections.get(pin, "") != "":
                nets.append(spice(connections[pin]))
            else:
                nets.append(f"open_{re.sub(r'[^A-Za-z0-9]+', '_', name).strip('_')}_{pin}")
        label = "X" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        if label in seen:
            raise NetlistError(f"instance name {label} appears twice")
        seen.add(label)
        lines.append(f"{label:<8} " + " ".join(nets) + f" {cell}")
    lines.append(".ends ishrms_trim")

    missing = [spice_name for port, spice_name in PORTS
               if not any(spice_name in line.split()[1:-1] for line in lines[3:-1])]
    if missing:
        raise NetlistError(f"ports {', '.join(missing)} reach no cell")
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="synthesized Verilog netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--top", default="ishrms_trim")
    options = parser.parse_args(arguments)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    try:
        if not kit.is_file():
            raise NetlistError(f"{kit}: missing")
        pins = cell_pins(kit.read_text())
        instances, aliases = parse(Path(options.netlist).read_text(), options.top)
        body = subcircuit(instances, aliases, pins, kit)
    except (NetlistError, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1

    banner = ["* " + "-" * 75,
              "* ishrms_trim.sp : trim register on the kit's standard cells",
              "* " + "-" * 75,
              f"* Generated by scripts/gate_spice.py from {options.netlist}.", ""]
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(banner + body) + "\n")
    print(f"{len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
