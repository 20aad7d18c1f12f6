# Two-range UWB LNA: `make` runs every bench at tt and writes the results
# table, `make test` runs the tests and the sign-off of each configuration.

PYTHON := .venv/bin/python
BENCHES := ac noise sp tran startup loop large ref
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all results test pytest signoff clean $(addprefix sim-,$(BENCHES))

all: results

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# static pattern rule: make skips implicit-rule search for phony targets
$(addprefix sim-,$(BENCHES)): sim-%: .venv/stamp
	signoff sim signoff/lna.toml $* --corner tt

results: $(addprefix sim-,$(BENCHES))
	$(PYTHON) -m lnameas.results build/signoff doc/results_tt.md

pytest: .venv/stamp
	$(PYTHON) -m pytest -q tests

signoff: .venv/stamp
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build .venv
