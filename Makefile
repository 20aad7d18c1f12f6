# Two-range UWB LNA: `make` runs every bench at tt and writes the results
# table, `make test` runs the tests and the sign-off of each configuration.

PYTHON := .venv/bin/python
# the kit's PCells need KLayout's Python module, which this interpreter has
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORE_GDS := build/gds/lna_core.gds
ESD_GDS := build/gds/esd.gds
HPF_GDS := build/gds/hpf.gds
GDS := $(CORE_GDS) $(ESD_GDS) $(HPF_GDS)
OSDI := build/lna.osdi
BENCHES := ac noise sp tran startup loop range_edges tones kick ref model esd ripple recovery brownout blocker
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# benches and configurations run side by side; each signoff call spreads
# its own corners and samples over the cores it is given
JOBS ?= $(shell nproc)
SIM_CORES ?= 2

.PHONY: all gds model results sims test pytest signoff views readme-table crossings sweeps touchstone cards datasheet clean $(addprefix sim-,$(BENCHES)) $(addprefix run-,$(CONFIGS))

all: model results

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the drawn core, the ESD cell and their pictures; the PCells want a
# temporary folder of their own for each script
gds: $(GDS)

# lna_core.py places and wires the blocks, which are drawn by a file each
$(CORE_GDS): $(filter-out layout/esd.py layout/hpf.py,$(wildcard layout/*.py)) $(wildcard circuit/*.spice)
	mkdir -p build/gds build/tmp/gds
	TMPDIR=$(CURDIR)/build/tmp/gds $(KLAYOUT_PYTHON) layout/lna_core.py $@ doc/lna_core_layout.png

# esd.py draws with the helpers in draw.py
$(ESD_GDS): layout/esd.py layout/draw.py circuit/esd.spice
	mkdir -p build/gds build/tmp/esd
	TMPDIR=$(CURDIR)/build/tmp/esd $(KLAYOUT_PYTHON) layout/esd.py $@ doc/esd_layout.png

# hpf.py reads the MIMs' sizes from the schematic
$(HPF_GDS): layout/hpf.py layout/draw.py circuit/hpf.spice
	mkdir -p build/gds build/tmp/hpf
	TMPDIR=$(CURDIR)/build/tmp/hpf $(KLAYOUT_PYTHON) layout/hpf.py $@ doc/hpf_layout.png

# behavioural model; the model bench compiles its own copy in its run folder
model: $(OSDI)

$(OSDI): model/lna.va
	mkdir -p build
	openvaf $< -o $@

# static pattern rule: make skips implicit-rule search for phony targets
$(addprefix sim-,$(BENCHES)): sim-%: .venv/stamp $(GDS)
	signoff sim signoff/lna.toml $* --corner tt -j $(SIM_CORES)

sims: .venv/stamp $(GDS) $(OSDI)
	$(MAKE) --no-print-directory -j $(JOBS) --output-sync=target $(addprefix sim-,$(BENCHES))

results: sims
	$(PYTHON) -m lnameas.results build/signoff doc/results_tt.md

pytest: .venv/stamp
	$(PYTHON) -m pytest -q tests

# every configuration is run, side by side, and each prints its report whole
signoff: .venv/stamp $(GDS) $(OSDI)
	$(MAKE) --no-print-directory -j $(JOBS) --output-sync=target $(addprefix run-,$(CONFIGS))

$(addprefix run-,$(CONFIGS)): run-%:
	@echo "signoff run $*"
	signoff run $*

# the views are compared only once every configuration has run, under
# make -j too
test: pytest signoff
	$(MAKE) --no-print-directory views

# the committed model cards within 1 % of the run's fit at each corner, and
# the README's results table equal to the runs' own at its printed digits,
# lna_hpf's columns to lna_hpf's run
views: .venv/stamp
	$(PYTHON) -m lnameas.views check build/signoff/lna model README.md build/signoff/lna_hpf

# outside CI: the README's results table from the last sign-off runs
readme-table: .venv/stamp
	$(PYTHON) -m lnameas.views write-readme README.md build/signoff/lna/spec/table.md \
	    build/signoff/lna_hpf/spec/table.md

# outside CI: every block's shortest bench at the crossings of the ranges
crossings: .venv/stamp $(GDS)
	$(PYTHON) -m lnameas.crossings doc/crossings.md

# outside CI: compression and two-tone sweeps, the model at each corner and
# the transistors at tt
sweeps: .venv/stamp $(GDS)
	$(PYTHON) -m lnameas.sweeps run doc/sweeps.md doc/plots/compression_tt.png

# outside CI: the datasheet's tables and plots from fresh runs at the three
# corners; the compression plot comes from `make sweeps`
datasheet: .venv/stamp $(GDS)
	$(PYTHON) -m lnameas.datasheet

# outside CI: Touchstone files of both ranges, 50 ohm, linear from 0.1 to
# 40 GHz, from the sp_grid bench (no row reads it, so CI never runs it). One
# corner at a time because every sim of a bench empties its run folders.
VIEW_CORNERS := tt slow_cold fast_hot

touchstone: .venv/stamp $(GDS)
	@for corner in $(VIEW_CORNERS); do \
	    signoff sim signoff/lna.toml sp_grid --corner $$corner --samples 0 || exit 1; \
	    $(PYTHON) -m lnameas.sparams touchstone build/touchstone \
	        build/signoff/lna.sim.sp_grid/spec/sp_grid/$$corner || exit 1; \
	done

# outside CI: the model card of each corner, fitted by the model bench to the
# extracted core, committed as model/lna_CORNER.spice
cards: .venv/stamp $(GDS)
	@for corner in $(VIEW_CORNERS); do \
	    signoff sim signoff/lna.toml model --corner $$corner --samples 0 || exit 1; \
	    $(PYTHON) -m lnameas.cards $$corner \
	        build/signoff/lna.sim.model/spec/model/$$corner model/lna_$$corner.spice || exit 1; \
	done

clean:
	rm -rf build .venv
