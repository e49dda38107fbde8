# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the ishrms detector
# ---------------------------------------------------------------------------

PYTHON      ?= python3
PYTHON_EXE  ?= /opt/eda/bin/python3
CORE        := ishrms_squarer ishrms_averager ishrms_rooter
FRONT_END   := ishrms_atten ishrms_pair ishrms_bias
LEAVES      := $(CORE) $(FRONT_END)
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include scripts/tables/Makefile.fragment

.PHONY: all packages hints fs trim-code logic model layout layout-rules pictures test signoff signoff-drawn signoff-detector recovery check chain sweep datasheet crossings records clean gain-temperature self-heating

# The drive level and the trim code are found on the extracted leaves, so
# layout comes before them.
all: packages tables layout hints fs trim-code logic model

# ---------------------------------------------------------------- Python packages
# The scripts take theirs from python3, the layout from the Python that
# carries the klayout module. HOME may be empty, so pip keeps its cache in /tmp.
PIP := PIP_CACHE_DIR=/tmp/ishrms-pip-cache PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore

packages:
	$(PIP) $(PYTHON) -m pip install -q -r requirements.txt
	$(PIP) $(PYTHON_EXE) -m pip install -q -r layout/requirements.txt

tables: packages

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

# ---------------------------------------------------------------- trim register
# The flow's synthesized netlist on the kit's standard cells, for the
# transistor-level top level
logic:
	$(PYTHON) logic/flow.py --synth-only --out build/logic/synth
	$(PYTHON) scripts/gate_spice.py build/logic/synth/ishrms_trim.v --out build/logic/ishrms_trim.sp

# ---------------------------------------------------------------- behavioural model
model:
	mkdir -p build/model
	openvaf model/ishrms.va -o build/model/ishrms.osdi

# ---------------------------------------------------------------- drawn leaves and chain
# The simulated netlists are Magic's with the schematic's selft put back.
# The chain is extracted flat, and its bench reads it through copies of the
# reading code with the flat names (build/chain).
layout: packages
	$(PYTHON_EXE) layout/draw.py --out build/gds
	signoff extract -D netlist= signoff/ishrms_core.toml
	signoff extract -D netlist= signoff/ishrms_chain.toml
	$(PYTHON) layout/netlist.py $(LEAVES) ishrms_chain
	$(PYTHON) layout/flat_bench.py --out build/chain

# The attenuator holds only capacitors, resistors and a substrate tie.
layout-rules: layout
	$(PYTHON) scripts/layout_rules.py --without-nplus ishrms_atten $(LEAVES:%=build/gds/%.gds) build/gds/ishrms_chain.gds

pictures: layout
	$(PYTHON_EXE) layout/plot.py $(LEAVES) ishrms_chain

# ---------------------------------------------------------------- tests and sign-off
test: packages
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff:
	bash scripts/signoff_all.sh $(CONFIGS)

# The drawn configurations need the layout alone, so they are signed off on
# two cores beside the rest. The detector's configuration compares the drive
# and the trim code with the committed files, so it starts once they are
# built, on every core.
DRAWN    := signoff/ishrms_core.toml signoff/ishrms_chain.toml
DETECTOR := $(filter-out $(DRAWN),$(CONFIGS))

# The sign-off's own make runs (the register's flow, the faults' builds) must
# not inherit this make's jobs, so its flags are cleared.
SIGNOFF_ENV := MAKEFLAGS= MFLAGS= MAKELEVEL=

signoff-drawn:
	$(SIGNOFF_ENV) SIGNOFF_CORES=2 bash scripts/signoff_all.sh $(DRAWN)

signoff-detector: fs trim-code
	$(SIGNOFF_ENV) bash scripts/signoff_all.sh $(DETECTOR)

check: packages
	$(MAKE) tables layout hints logic model
	$(MAKE) -k -j 4 -O test signoff-drawn signoff-detector

# ---------------------------------------------------------------- main job and long records
# The chain bench simulates the extracted leaves, which a fresh clone lacks.
# They are drawn and extracted when missing or older than their sources.
EXTRACTED := build/extracted/own/ishrms_chain.spice

$(EXTRACTED): $(wildcard layout/*.py circuits/*.sp) | packages
	$(MAKE) layout

chain: packages $(EXTRACTED)
	signoff sim signoff/ishrms.toml chain --corner tt

# The records read no row of the specification and run outside CI. Their
# last results are given in the README and the datasheet.

# The zero-input floor and the recovery from zero input, the design review's
# case R1
recovery:
	mkdir -p build
	signoff sim benches/records.toml recovery --corner tt,slow_cold,fast_hot --out build/recovery -j 3 | tee build/recovery.log
	$(PYTHON) scripts/recovery_check.py build/recovery.log

# Static self-heating at tt: each npn13G2 unit's rise from its own
# dissipation, then the chain, crest and pedestal benches with and without it
self-heating:
	mkdir -p build/self_heating
	$(PYTHON) scripts/self_heating.py --probes build/self_heating/probes.inc
	signoff sim benches/records.toml self_heating --corner tt --out build/self_heating/dissipation
	$(PYTHON) scripts/self_heating.py build/self_heating/dissipation/spec/self_heating/tt --out build/self_heating/netlists > build/self_heating/rise.txt
	cat build/self_heating/rise.txt
	signoff sim build/self_heating/netlists/heated.toml chain crest pedestal --corner tt --out build/self_heating/heated -j 2
	signoff sim signoff/ishrms.toml chain crest pedestal --corner tt --out build/self_heating/cool -j 2

# Model from full scale to 20 dB below at each corner, parameters from the model bench
sweep: model
	$(PYTHON) scripts/sweep.py --out build/sweep --doc doc/sweep

# Plots and tables of doc/datasheet from a whole sign-off run
RUN ?= build/signoff/ishrms

datasheet:
	$(PYTHON_EXE) scripts/datasheet.py --run $(RUN) $(if $(COMMIT),--commit $(COMMIT)) $(if $(LABEL),--label "$(LABEL)") $(if $(RECOVERY),--recovery $(RECOVERY))

# Crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ss_hot_low,ff_cold_high,ss_passives_bcs,ff_passives_wcs

crossings:
	signoff sim benches/crossings.toml chain stability stress settle flatness startup --corner $(CROSSINGS) --out build/crossings -j 2

# Every long record after a whole build
records: all recovery sweep crossings gain-temperature self-heating

clean:
	rm -rf build

# Reading at the committed drive from -20 to 70 C at each process, outside CI
gain-temperature:
	signoff sim signoff/ishrms.toml chain --corner tt,slow_cold,fast_hot --at temp=-20,27,70 --out build/gain_temperature -j 3
	$(PYTHON) scripts/gain_temperature.py build/gain_temperature --out doc/gain_temperature_table.rst
