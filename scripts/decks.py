# ---------------------------------------------------------------------------
# decks.py : whole-chain decks for the generators, outside signoff
# ---------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "tables"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "python"))

from ishrms.bench import FIXTURE, inline  # noqa: E402
from ngspice_run import run_deck  # noqa: E402,F401

# The configuration whose netlists the generators simulate, so that the drive
# level and trim code hold for the same drawn leaves as the sign-off
CONFIG = ROOT / "signoff" / "ishrms.toml"

# Leaves only. The fixture brings the core and chain levels from circuits/.
CELLS = ["ishrms_bias", "ishrms_atten", "ishrms_pair", "ishrms_squarer",
         "ishrms_averager", "ishrms_rooter"]

# Process and passives of each corner, at the trim's 27 C and 3.0 V
PROCESSES = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"),
}

# Generated parameters that each generator sets for itself
DRIVE_LEVEL = "benches/fs_drive.inc"
TRIM_CODE   = "benches/trim_code.inc"

# The start sweep's first points may need gmin stepping. The log reports
# it in notes and stepping warnings, which are not failures.
STEPPING = r"^(Note: .*|Warning: (Dynamic gmin|True gmin|source) stepping failed)$"


def header(process="tt", temperature=27, vdd=3.0, vddd=1.2, solver="klu"):
    mos, hbt, res, cap = PROCESSES[process]
    return (f".lib cornerMOShv.lib {mos}\n.lib cornerHBT.lib {hbt}\n"
            f".lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
            f".temp {temperature}\n.option method=gear reltol=1e-4 {solver}\n"
            f".param vdd={vdd} vddd={vddd}\n")


def netlists(config=CONFIG):
    """{cell: path} of each leaf, the extracted netlist where the configuration gives one."""
    settings = tomllib.loads(Path(config).read_text())
    library = settings.get("library", {})
    own = {cell["name"]: cell for cell in settings.get("cell", [])}
    paths = {}
    for name in CELLS:
        extracted = own.get(name, {}).get("extracted", library.get("extracted", ""))
        if "$" in extracted:
            raise SystemExit(f"{Path(config).name}: {name} names its netlist through a variable: {extracted}")
        if extracted and name in library.get("cells", []):
            paths[name] = ROOT / extracted.replace("{cell}", name)
        else:
            paths[name] = ROOT / "circuits" / f"{name}.sp"
    return paths


def cells(config=CONFIG):
    texts = []
    for name, path in netlists(config).items():
        if not path.is_file():
            raise SystemExit(f"{path.relative_to(ROOT)} is missing; make layout writes the extracted netlists")
        texts.append(path.read_text())
    return "\n".join(texts)


def inlined(path, swap=None):
    """A bench file with its includes in place, as the command benches inline it."""
    return "\n".join(inline(ROOT / path, swap=swap))


def fixture(vfs=None, code=None):
    """The benches' fixture, with the generator's own drive level or trim code where given."""
    swap = {}
    if vfs is not None:
        swap[DRIVE_LEVEL] = [f".param vfs = {vfs}"]
    if code is not None:
        swap[TRIM_CODE] = [f".param code = {code}"]
    return inlined(FIXTURE.relative_to(ROOT), swap)
