# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the ishrms detector
# ---------------------------------------------------------------------------

PYTHON      ?= python3
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include scripts/tables/Makefile.fragment

.PHONY: all hints fs trim-code test signoff check chain sweep clean

all: tables hints fs trim-code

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

# ---------------------------------------------------------------- tests and sign-off
test:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff:
	bash scripts/signoff_all.sh $(CONFIGS)

check: all test signoff

# ---------------------------------------------------------------- main job and long records
chain:
	signoff sim signoff/ishrms.toml chain --corner tt

sweep:
	signoff sim signoff/ishrms.toml sweep --corner tt

clean:
	rm -rf build
