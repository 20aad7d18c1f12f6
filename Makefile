# Two-range UWB LNA: `make` runs every bench at tt and writes the results
# table, `make test` runs the tests and the sign-off of each configuration.

PYTHON := .venv/bin/python
# the kit's PCells need KLayout's Python module, which this interpreter has
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := build/gds/lna_core.gds
BENCHES := ac noise sp tran startup loop large kick ref
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gds results test pytest signoff crossings clean $(addprefix sim-,$(BENCHES))

all: results

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the drawn core and its picture; the PCells want a temporary folder of their own
gds: $(GDS)

$(GDS): layout/lna_core.py $(wildcard circuit/*.spice)
	mkdir -p build/gds build/tmp/gds
	TMPDIR=$(CURDIR)/build/tmp/gds $(KLAYOUT_PYTHON) layout/lna_core.py $@ doc/lna_core_layout.png

# static pattern rule: make skips implicit-rule search for phony targets
$(addprefix sim-,$(BENCHES)): sim-%: .venv/stamp $(GDS)
	signoff sim signoff/lna.toml $* --corner tt

results: $(addprefix sim-,$(BENCHES))
	$(PYTHON) -m lnameas.results build/signoff doc/results_tt.md

pytest: .venv/stamp
	$(PYTHON) -m pytest -q tests

signoff: .venv/stamp $(GDS)
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

# outside CI: every block's shortest bench at the crossings of the ranges
crossings: .venv/stamp $(GDS)
	$(PYTHON) -m lnameas.crossings doc/crossings.md

clean:
	rm -rf build .venv
