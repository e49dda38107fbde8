# ---------------------------------------------------------------------------
# load_bench.py : trim word through the register against a held word
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from ishrms import wrdata                                               # noqa: E402
from readings import reading, report                                    # noqa: E402
from ishrms.bench import BenchError, inline, leaf_cells, setting, simulate          # noqa: E402
from trim_bench import drive                                            # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

READING       = ROOT / "benches" / "reading.inc"
ONE_RUN       = ROOT / "benches" / "strobed.inc"
HELD          = ROOT / "benches" / "fixture.inc"
STROBED       = ROOT / "benches" / "fixture_top.inc"
GATES         = ROOT / "build" / "logic" / "ishrms_trim.sp"
CODE          = 21
BELOW_DB      = 6


# ---------------------------------------------------------------------------
# Register start
# ---------------------------------------------------------------------------
# Without hints on the flip-flops' inner nodes, the chain's preset operating
# point falls back to gmin stepping and stalls. The register alone is solved
# with reset asserted and the word applied, and its nodes are set to that
# solution in every operating point of the chain, where reset is asserted too.

NODE = re.compile(r"^\s*(xtrim\.\S+|q[0-5])\s*=\s*(\S+)\s*$", re.IGNORECASE)


def register_deck(header):
    bits = [(CODE >> bit) & 1 for bit in range(6)]
    lines = ["* trim register alone, reset asserted", f".include {header}"] + inline(GATES)
    lines += ["VDDD vddd 0 {vddd}", "VRESET resetn 0 0", "VLOAD load 0 0"]
    lines += [f"VD{bit} d{bit} 0 {{{value}*vddd}}" for bit, value in enumerate(bits)]
    lines += ["XTRIM resetn load " + " ".join(f"d{bit}" for bit in range(6)) + " "
              + " ".join(f"q{bit}" for bit in range(6)) + " vddd 0 ishrms_trim"]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", "print all > nodes.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def register_nodesets(folder, header):
    simulate(folder, register_deck(header))
    path = folder / "nodes.txt"
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    nodesets = []
    for line in path.read_text().splitlines():
        match = NODE.match(line)
        if match is None:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        net = f"xdut.t{name[1]}" if name.startswith("q") else f"xdut.{name}"
        nodesets.append(f".nodeset v({net})={value:.6g}")
    if len(nodesets) < 12:
        raise BenchError(f"{path}: {len(nodesets)} register nodes read")
    return nodesets


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(title, header, netlist, fixture, steps, nodesets=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += leaf_cells(netlist) + inline(fixture) + list(nodesets)
    lines += [".control", "set num_threads=1", "set numdgt=10",
              f"alterparam code={CODE}", "reset", f"echo \"bench step code {CODE}\""]
    lines += steps + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    if not header.is_file():
        raise BenchError(f"{header}: missing")
    if not GATES.is_file():
        raise BenchError(f"{GATES}: missing, run make logic")
    print(f"# corner {setting('SIGNOFF_CORNER')}, code {CODE} at {BELOW_DB} dB below full scale")

    # Word held on the trim inputs
    steps = drive(BELOW_DB) + inline(READING)
    simulate(folder / "held", deck(f"code {CODE} held", header, netlist, HELD, steps))
    held = reading(folder / "held", 0)
    report(held, "held")
    equilibrium = wrdata.read(folder / "held" / "case0", ["vav"])["vav"][-1]

    # Same word loaded through the register after reset
    nodesets = register_nodesets(folder / "register", header)
    steps = [f"let lev = {-BELOW_DB}", f"let vtarget = {equilibrium:.9g}"] + inline(ONE_RUN)
    simulate(folder / "strobed", deck(f"code {CODE} through the register", header, netlist, STROBED,
                                      steps, nodesets))
    strobed = reading(folder / "strobed", 0)
    report(strobed, "strobed")

    difference = 20 * math.log10(strobed.reading / held.reading)
    print(f"strobed_error_db = {strobed.error_db:.4f}")
    print(f"held_error_db = {held.error_db:.4f}")
    print(f"difference_db = {difference:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"load bench: {error}", file=sys.stderr)
        sys.exit(1)
