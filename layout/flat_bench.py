# ---------------------------------------------------------------------------
# flat_bench.py : bench includes with the flat chain's names
# ---------------------------------------------------------------------------
# The drawn chain is extracted flat, so XCORE/XSQ/A becomes the net
# xcore_xsq_a and the unit XPAIR/XQP_0 the instance xpair_xqp_0. The reading
# code, its start and preset and the generated hints probe the hierarchy's
# names, and this script writes copies of them that probe the flat ones.
# The copies include each other from the output folder, and the fixture
# leaves out the schematic hierarchy, which the sign-off supplies as the
# extracted chain. The hints on the nets that no schematic names are written
# afresh from the flat netlist, whose extractor names differ from the leaves'.

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import hints  # noqa: E402

FILES = ["fixture.inc", "drive.inc", "reading.inc", "start.inc", "preset.inc", "record.inc", "record_save.inc",
         "hints.inc", "hints_save.inc", "hints_take.inc", "hints_op.inc", "hints_clear.inc"]
SCHEMATICS = ("circuits/ishrms_core.sp", "circuits/ishrms_chain.sp")
DRAWN      = ["hints_drawn.inc", "hints_drawn_save.inc", "hints_drawn_take.inc", "hints_drawn_op.inc",
              "hints_drawn_clear.inc"]
NETLIST    = str(Path(__file__).resolve().parents[1] / "build" / "extracted" / "own" / "ishrms_chain.spice")

DEVICE = re.compile(r"@q\.xdut\.((?:[a-z0-9_]+\.)+)(qnpn13g2)", re.IGNORECASE)
NODE = re.compile(r"(?<!@q\.)\bxdut\.([a-z0-9_]+(?:\.[a-z0-9_]+)+)", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)

# The flat chain's supply sweep lost its way at slow_cold near 2.07 V with
# 20 mV steps, where the bandgap turns on, and holds with 5 mV steps, half
# the step of the other benches.
SWEEP_STEP = ("start.inc", "ceil((vsupply - 1)/0.01)", "ceil((vsupply - 1)/0.005)")


def flat_names(text):
    text = DEVICE.sub(lambda match: f"@q.xdut.{match.group(1).rstrip('.').replace('.', '_')}.{match.group(2)}", text)
    return NODE.sub(lambda match: f"xdut.{match.group(1).replace('.', '_')}", text)


def rewrite(text, source, out):
    """One include with flat names, its own includes pointing at the copies."""
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            target = found.group(2)
            if target in SCHEMATICS:
                continue
            if Path(target).parent.name == Path(source).name and Path(target).name in FILES + DRAWN:
                line = f"{found.group(1)}{Path(out) / Path(target).name}{found.group(3)}"
        lines.append(flat_names(line))
    return "\n".join(lines) + "\n"


def drawn_nets(netlist, named):
    """Nets of the flat chain that the copied hints leave out, by their names under XDUT."""
    cells = hints.subcircuits_of(Path(netlist))
    if hints.TOP not in cells:
        raise SystemExit(f"flat_bench.py: {netlist} has no subcircuit {hints.TOP}")
    ports, lines = cells[hints.TOP]
    nets = []
    for words in lines:
        for net in hints.instance(words)[1]:
            full = f"{hints.INSTANCE.lower()}.{net}"
            if net not in ports and net != "0" and full not in named and full not in nets:
                nets.append(full)
    return nets


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the bench includes with the flat chain's names")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--out", default="build/chain")
    parser.add_argument("--netlist", default=NETLIST)
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in FILES:
        path = Path(args.benches) / name
        try:
            text = path.read_text()
        except OSError as error:
            sys.exit(f"flat_bench.py: {error}")
        if name == SWEEP_STEP[0]:
            if SWEEP_STEP[1] not in text:
                sys.exit(f"flat_bench.py: {path} has no supply sweep step {SWEEP_STEP[1]}")
            text = text.replace(SWEEP_STEP[1], SWEEP_STEP[2])
        note = f"* Written by layout/flat_bench.py from {path} with the flat chain's names.\n"
        (Path(args.out) / name).write_text(note + rewrite(text, args.benches, args.out))
    named = set(re.findall(r"^\.nodeset v\((\S+)\)", (Path(args.out) / "hints.inc").read_text(), re.MULTILINE))
    if not Path(args.netlist).is_file():
        sys.exit(f"flat_bench.py: {args.netlist} is missing (make layout)")
    nets = drawn_nets(args.netlist, named)
    hints.write(Path(args.out), nets, "hints_drawn", "the flat chain's extracted netlist",
                "operating point hint on the flat chain's own nets")
    print(f"{len(FILES)} includes with flat names in {args.out}")


if __name__ == "__main__":
    main()
