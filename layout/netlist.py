# ---------------------------------------------------------------------------
# netlist.py : extracted netlists with the schematic's npn13G2 settings
# ---------------------------------------------------------------------------
# Magic's netlist gives each npn13G2 its Nx alone, so the kit's default of
# self-heating on comes back, and the operating point of the detector fails
# with NaN in the temperature limiter. Each unit gets the schematic's selft
# again, and what that leaves out is bounded in the design notes
# (Self-heating of the npn13G2 units). Magic also numbers the devices, and the benches probe a unit's
# current by its schematic name, so each unit takes the name of a schematic
# unit on the same four nets, and a MOS device that is alone on its nets in
# both takes its schematic name too. Nothing else is changed. A cell built
# from other cells (the analog chain) is extracted flat, so its units take
# the flat names of its flattened schematic.

import argparse
import re
import sys
from pathlib import Path

NPN = re.compile(r"^\s*x\S*\s+(\S+\s+){4}npn13g2\b", re.IGNORECASE)
MOS = re.compile(r"^\s*x\S*\s+(\S+\s+){4}(sg13_\w+_[np]mos)\b", re.IGNORECASE)
SELFT = re.compile(r"\bselft\s*=\s*(\S+)", re.IGNORECASE)


def schematic_units(path):
    """The one selft value of the schematic's npn13G2 units, and their names by nets.

    A cell without npn13G2 (the attenuator) gives no value and a count of zero.
    """
    values, names = [], {}
    for line in Path(path).read_text().splitlines():
        if NPN.match(line):
            found = SELFT.search(line)
            values.append(found.group(1) if found else None)
            words = line.split()
            names.setdefault(tuple(net.lower() for net in words[1:5]), []).append(words[0])
    if not values:
        return None, 0, names
    if len(set(values)) != 1 or values[0] is None:
        raise ValueError(f"{path}: npn13G2 instances differ in selft: {sorted(set(map(str, values)))}")
    return values[0], len(values), names


def lone_mos(lines):
    """{(model, nets): (name, line index)} of every MOS device alone on its nets and model."""
    found = {}
    for k, line in enumerate(lines):
        match = MOS.match(line)
        if match:
            words = line.split()
            key = (match.group(2).lower(), tuple(net.lower() for net in words[1:5]))
            found.setdefault(key, []).append((words[0], k))
    return {key: places[0] for key, places in found.items() if len(places) == 1}


def restore(extracted, schematic, out):
    value, count, names = schematic_units(schematic)
    lines = Path(extracted).read_text().splitlines()
    drawn, wanted = lone_mos(lines), lone_mos(Path(schematic).read_text().splitlines())
    for key, (_, k) in drawn.items():
        if key in wanted:
            lines[k] = " ".join([wanted[key][0]] + lines[k].split()[1:])
    found = 0
    for k, line in enumerate(lines):
        if NPN.match(line):
            if SELFT.search(line):
                raise ValueError(f"{extracted}: npn13G2 already carries selft: {line.strip()}")
            words = line.split()
            nets = tuple(net.lower() for net in words[1:5])
            if value is None:
                raise ValueError(f"{extracted}: npn13G2 in the layout, none in the schematic: {line.strip()}")
            # a dummy with every terminal on one net carries nothing, and LVS drops it too
            if len(set(nets)) == 1:
                lines[k] = f"{line.rstrip()} selft={value}"
                continue
            found += 1
            if not names.get(nets):
                raise ValueError(f"{extracted}: more npn13G2 units on {' '.join(words[1:5])} than the schematic has")
            lines[k] = " ".join([names[nets].pop(0)] + words[1:]) + f" selft={value}"
    if found != count:
        raise ValueError(f"{extracted}: {found} npn13G2 units, the schematic has {count}")
    Path(out).write_text("\n".join(lines) + "\n")
    return found


def subcircuits(folder):
    """{name: (ports, instance lines)} of every .subckt in the folder's .sp files."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                cells[name] = ([port for port in words[2:] if "=" not in port], [])
            elif keyword == ".ends":
                name = None
            elif name and not keyword.startswith("."):
                cells[name][1].append(words)
    return cells


def flatten(cells, cell, prefix="", mapping=None):
    """Device lines of a hierarchy with the extractor's flat names.

    An instance path and a net inside it become one name joined by '_' in
    lower case (XCORE/XSQ/A is xcore_xsq_a), and the top cell's ports keep
    their own names.
    """
    ports, lines = cells[cell]
    mapping = mapping if mapping is not None else {port.lower(): port for port in ports}
    flat = []
    for words in lines:
        bare = [word for word in words if "=" not in word]
        name, nets, child = bare[0].lower(), [net.lower() for net in bare[1:-1]], bare[-1].lower()
        where = [mapping.get(net, prefix + net) for net in nets]
        if child in cells:
            child_ports = cells[child][0]
            if len(child_ports) != len(nets):
                raise ValueError(f"{prefix}{name}: {len(nets)} nets for the {len(child_ports)} ports of {child}")
            inner = {port.lower(): net for port, net in zip(child_ports, where)}
            flat += flatten(cells, child, f"{prefix}{name}_", inner)
        else:
            params = [word for word in words if "=" in word]
            flat.append(" ".join([prefix + name] + where + [bare[-1]] + params))
    return flat


def flat_schematic(folder, cell, out):
    """Writes the flat device list of a cell built from other cells; returns None for a leaf."""
    cells = subcircuits(folder)
    if cell not in cells or not any(words[-1].lower() in cells for words in cells[cell][1]):
        return None
    lines = [f".subckt {cell} {' '.join(cells[cell][0])}"] + flatten(cells, cell) + [f".ends {cell}"]
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def main():
    parser = argparse.ArgumentParser(description="restore the schematic's selft in extracted netlists")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--schematics", default="circuits")
    parser.add_argument("--out", default="build/extracted/own")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        try:
            # a cell built from other cells is matched against its flattened schematic
            schematic = flat_schematic(args.schematics, cell, Path(args.out) / f"{cell}.flat.sp")
            count = restore(Path(args.extracted) / f"{cell}.spice", schematic or Path(args.schematics) / f"{cell}.sp",
                            Path(args.out) / f"{cell}.spice")
        except (OSError, ValueError) as error:
            sys.exit(f"netlist.py: {error}")
        print(f"{cell}: {count} npn13G2 units in {Path(args.out) / cell}.spice")


if __name__ == "__main__":
    main()
