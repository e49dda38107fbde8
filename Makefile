# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the ishrms detector
# ---------------------------------------------------------------------------

PYTHON      ?= python3
PYTHON_EXE  ?= /opt/eda/bin/python3
LEAVES      := ishrms_squarer ishrms_averager ishrms_rooter
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include scripts/tables/Makefile.fragment

.PHONY: all hints fs trim-code layout layout-rules pictures test signoff check chain sweep crossings clean

all: tables hints fs trim-code layout

# ---------------------------------------------------------------- operating point hints
hints:
	$(PYTHON) scripts/hints.py --out build/hints

# ---------------------------------------------------------------- full-scale drive
fs:
	mkdir -p build/fs
	$(PYTHON) scripts/fs_calibrate.py --out build/fs/fs_drive.inc --work build/fs/work

# ---------------------------------------------------------------- nominal trim code
# Reads the committed drive level, which the sign-off compares with build/fs.
trim-code:
	mkdir -p build/trim
	$(PYTHON) scripts/nominal_trim.py --out build/trim/trim_code.inc --work build/trim/work

# ---------------------------------------------------------------- drawn core
# The simulated netlists are Magic's with the schematic's selft put back.
layout:
	$(PYTHON_EXE) layout/draw.py --out build/gds
	signoff extract -D netlist= signoff/ishrms_core.toml
	$(PYTHON) layout/netlist.py $(LEAVES)

layout-rules: layout
	$(PYTHON) scripts/layout_rules.py $(LEAVES:%=build/gds/%.gds)

pictures: layout
	$(PYTHON_EXE) layout/plot.py $(LEAVES)

# ---------------------------------------------------------------- tests and sign-off
test:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff:
	bash scripts/signoff_all.sh $(CONFIGS)

check: all test layout-rules signoff

# ---------------------------------------------------------------- main job and long records
chain:
	signoff sim signoff/ishrms.toml chain --corner tt

sweep:
	signoff sim signoff/ishrms.toml sweep --corner tt

# Crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ss_hot_low,ff_cold_high,ss_passives_bcs,ff_passives_wcs

crossings:
	signoff sim benches/crossings.toml chain stability stress --corner $(CROSSINGS) --out build/crossings -j 2

clean:
	rm -rf build
