# Two-range UWB LNA: `make` runs every bench at tt and writes the results
# table, `make test` runs the tests and the sign-off of each configuration.

PYTHON := .venv/bin/python
# the kit's PCells need KLayout's Python module, which this interpreter has
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/gds/lna_core.gds
OSDI := build/lna.osdi
BENCHES := ac noise sp tran startup loop large kick ref model ripple recovery brownout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gds model results test pytest signoff crossings sweeps touchstone datasheet clean $(addprefix sim-,$(BENCHES))

all: model results

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the drawn core and its picture; the PCells want a temporary folder of their own
gds: $(GDS)

$(GDS): layout/lna_core.py $(wildcard circuit/*.spice)
	mkdir -p build/gds build/tmp/gds
	TMPDIR=$(CURDIR)/build/tmp/gds $(KLAYOUT_PYTHON) layout/lna_core.py $@ doc/lna_core_layout.png

# behavioural model; the model bench compiles its own copy in its run folder
model: $(OSDI)

$(OSDI): model/lna.va
	mkdir -p build
	openvaf $< -o $@

# static pattern rule: make skips implicit-rule search for phony targets
$(addprefix sim-,$(BENCHES)): sim-%: .venv/stamp $(GDS)
	signoff sim signoff/lna.toml $* --corner tt

results: $(addprefix sim-,$(BENCHES))
	$(PYTHON) -m lnameas.results build/signoff doc/results_tt.md

pytest: .venv/stamp
	$(PYTHON) -m pytest -q tests

signoff: .venv/stamp $(GDS) $(OSDI)
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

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

# outside CI: Touchstone files of both ranges, 50 ohm, 0.5 to 20 GHz, one
# corner at a time because every sim of the bench empties its run folders
TOUCHSTONE_CORNERS := tt slow_cold fast_hot

touchstone: .venv/stamp $(GDS)
	@for corner in $(TOUCHSTONE_CORNERS); do \
	    signoff sim signoff/lna.toml sp --corner $$corner --samples 0 || exit 1; \
	    $(PYTHON) -m lnameas.sparams touchstone build/touchstone \
	        build/signoff/lna.sim.sp/spec/sp/$$corner || exit 1; \
	done

clean:
	rm -rf build .venv
