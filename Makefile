# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of the LNA
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
BENCHES := op sp noise p1db startup function power rsil_noise
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup results test pytest signoff clean

all: results

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# one corner of every bench, then its table
results: setup
	@set -e; for bench in $(BENCHES); do \
	    signoff sim signoff/lna.toml $$bench --corner $(CORNER); \
	done
	@echo
	@echo "Results at $(CORNER), schematic"
	@echo
	@for bench in $(BENCHES); do \
	    tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; \
	done | sed '1i | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|'

test: setup pytest signoff
	@echo
	@echo "Open items (signoff/pending)"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@set -e; for config in $(CONFIGS); do \
	    signoff run $$config; \
	done

clean:
	rm -rf build
