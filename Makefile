# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of the LNA
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
BENCHES := sp step step_settle noise p1db startup function power enable rsil_noise model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup results table test pytest signoff lg_sweep sensitivity mismatch_split gds extracted rules crossings touchstone plots datasheet clean

all: results

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# one corner of every bench, then its table
results: setup extracted
	signoff sim signoff/lna.toml $(BENCHES) --corner $(CORNER) --out build/results/lna
	signoff sim signoff/lna_schematic.toml op --corner $(CORNER) --out build/results/op
	@$(MAKE) --no-print-directory table

# the last runs' tables, rows named; op is on the schematic
table:
	@printf '\nResults at $(CORNER), extracted layout (op: schematic)\n\n'
	@$(PYTHON) -m post.results signoff/lna.toml=build/results/lna/spec/table.md \
	    signoff/lna_schematic.toml=build/results/op/spec/table.md

# The rule counts and pytest run beside the sign-off, in the idle cores of
# its fault checks, and their logs are printed after its own.
test: setup extracted
	@mkdir -p build/logs; \
	$(MAKE) --no-print-directory rules > build/logs/rules.log 2>&1 & rules=$$!; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & pytest=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$rules || status=1; wait $$pytest || status=1; \
	cat build/logs/rules.log build/logs/pytest.log; \
	echo; echo "Open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, all at once: lna.toml's own runs leave cores
# idle in its fault checks, where the three small configurations fit. Each
# log is printed whole once all have ended.
signoff:
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# the tracked files, as they stand in the work tree, into a folder
copy_tree = git ls-files | tar cf - -T - | tar xf - -C $(1)

# sp at tt, ss_hot and ff_cold for each gate inductance, each in a copy under build/
LG_VALUES := 2.3n 2.6n 3.0n 3.4n
lg_sweep:
	@set -e; for lg in $(LG_VALUES); do \
	    dir=build/lg_sweep/$$lg; rm -rf $$dir; mkdir -p $$dir; \
	    $(call copy_tree,$$dir); \
	    sed -i "s/lna_lg lg=3.0n/lna_lg lg=$$lg/" $$dir/spice/lna.spice; \
	    grep -q "lna_lg lg=$$lg" $$dir/spice/lna.spice; \
	    $(MAKE) --no-print-directory -C $$dir extracted >/dev/null; \
	    for corner in tt ss_hot ff_cold; do \
	        (cd $$dir && signoff sim signoff/lna.toml sp --corner $$corner --samples 0 | head -n 1 | sed "s/^/Lg $$lg: /"); \
	    done; \
	done

# least S21 in the band at ss_hot with 30 fF taken off one net of the core
# at a time, each in a copy under build/; 'none' is the design as it stands
SENSE_NETS := none G GS GP Y Y1 YC SC Z FG OUT
sensitivity: setup extracted
	@set -e; for net in $(SENSE_NETS); do \
	    dir=build/sensitivity/$$net; rm -rf $$dir; mkdir -p $$dir/build; \
	    $(call copy_tree,$$dir); \
	    cp -r build/gds build/extracted $$dir/build/; \
	    if [ $$net != none ]; then \
	        sed -i "/^XCORE /a CSENS $$net VSS -30f" $$dir/spice/lna.spice; \
	        grep -q "^CSENS $$net VSS" $$dir/spice/lna.spice; \
	    fi; \
	    band=$$(cd $$dir && signoff sim signoff/lna.toml sp --corner ss_hot --samples 0 --out build/run \
	        | grep -o '^sp ss_hot:.*s21_band_db=[-0-9.]*' | grep -o '[-0-9.]*$$'); \
	    [ -n "$$band" ] || { echo "sensitivity: no band figure with $$net" >&2; exit 1; }; \
	    echo "$$net: least S21 in the band $$band dB"; \
	done

# the band's and S21's spread in 20 samples at ss_hot and the slow crossing:
# each source of mismatch alone, each sample's operating point and each
# device's share (on the bias schematic), each run in a copy under build/
MISMATCH_AT ?=
mismatch_split: setup extracted
	$(PYTHON) sweeps/mismatch_split.py -j 2 $(foreach entry,$(MISMATCH_AT),--at $(entry))

# drawn blocks from the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
gds: build/gds/lna_core.gds build/gds/lna_bias.gds build/gds/lna_step.gds

# The kit's PCell library writes a fixed file under /tmp, so copies that
# draw at once (the fault builds) take turns.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) flock /tmp/sg13g2_pcell.lock klayout -zz -r $< -rd out=$@

# Magic's netlists with parallel fingers merged, which the benches simulate,
# and the merged copy of M1 that device_cap compares with its fingers
extracted: build/extracted/lna_core.merged.spice build/extracted/lna_bias.merged.spice build/extracted/lna_step.merged.spice build/device_cap/m1_merged.spice

# MN1, MN2 and M3R are parted into the devices of the bias schematic, MN2
# into four of four fingers, so that each draws its own mismatch.
SPLIT_lna_bias := nr=4 bs=3

build/extracted/%.merged.spice: build/gds/%.gds layout/merge_fingers.py $(wildcard spice/lna_*.spice)
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@ $(foreach entry,$(SPLIT_$*),--split $(entry))

# The merged copy is renamed so that the bench can hold it beside the fingers.
build/device_cap/m1_merged.spice: benches/device_cap_fingers.spice layout/merge_fingers.py
	@mkdir -p build/device_cap
	$(PYTHON) layout/merge_fingers.py $< build/device_cap/m1_fingers.merged.spice
	sed -e 's/^\.subckt m1_fingers /.subckt m1_merged /' -e 's/^\.ends m1_fingers$$/.ends m1_merged/' \
	    build/device_cap/m1_fingers.merged.spice > $@

# The project's own LU.b, wide-metal and isolated-well counts on each drawn
# block. signoff takes no figure from a command that reads no netlist, so
# this stands in for the rows lu_b and wide_space of lna_core.toml and
# lna_bias.toml. LVS passes with M6's n-well ring floating or on OUT, so
# only this count catches either.
RULES  := lu_b wide_space isolation_ring isolation_well
DRAWN  := lna_core lna_bias lna_step
rules: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)
	@set -e; for cell in $(DRAWN); do \
	    $(PYTHON) layout/rules.py build/gds/$$cell.gds --top $$cell > build/rules_$$cell.txt; \
	    echo "$$cell:"; cat build/rules_$$cell.txt; \
	    for rule in $(RULES); do \
	        grep -qx "$${rule}_violations = 0" build/rules_$$cell.txt \
	            || { echo "rules: $${rule}_violations is not 0 on $$cell" >&2; exit 1; }; \
	    done; \
	done

# sp, the gain step, startup and the power-down benches (enable, power) on the extracted
# blocks, and op on the core's schematic with the drawn bias at the default
# and end trim codes, at every crossing of the ranges, outside CI
CROSSINGS = $(shell grep -o 'x_[a-z0-9_]*' sweeps/crossings.toml | paste -sd, -)
crossings: extracted
	@status=0; \
	signoff sim sweeps/crossings.toml sp step startup enable power --corner $(CROSSINGS) -j 4 --samples 0 --out build/crossings/lna || status=1; \
	signoff sim sweeps/crossings_bias_drawn.toml op --corner $(CROSSINGS) --at code=0,1,3 -j 4 --out build/crossings/op || status=1; \
	$(PYTHON) -m post.results sweeps/crossings.toml=build/crossings/lna/spec/table.md \
	    sweeps/crossings_bias_drawn.toml=build/crossings/op/spec/table.md; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet, outside CI
# ----------------------------------------------------------------------------
CORNERS     := tt ss_hot ss_cold ff_cold
CORNER_LIST := $(shell echo $(CORNERS) | tr ' ' ,)

# two S2P files a corner, full gain and the step, from the step bench on
# the extracted layout; signoff sim exits non-zero at the corners where
# step_db_typical does not run in CI, and post.touchstone fails on any run
# that wrote no port files
touchstone: setup extracted
	-signoff sim signoff/lna.toml step --corner $(CORNER_LIST) --samples 0 -j 3 --out build/touchstone/runs
	@set -e; for corner in $(CORNERS); do \
	    for state in full step; do \
	        echo "build/touchstone/lna_$${corner}_$$state.s2p"; \
	        $(PYTHON) -m post.touchstone build/touchstone/runs/spec/step/$$corner --corner $$corner \
	            --state $$state --out build/touchstone/lna_$${corner}_$$state.s2p; \
	    done; \
	done

# the datasheet's curves under doc/, from runs on the extracted layout, and
# the pictures of the three blocks. step_db_typical holds at tt alone, so
# signoff sim exits non-zero at the other corners; the plot script fails on
# any run that wrote no curve.
plots: setup extracted
	-signoff sim signoff/lna.toml sp noise step --corner $(CORNER_LIST) --samples 0 -j 3 --out build/datasheet/corners
	signoff sim signoff/lna.toml p1db startup --corner tt --samples 0 -j 3 --out build/datasheet/typical
	$(PYTHON) doc/plot_datasheet.py build/datasheet
	$(PYTHON) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py lna_bias
	$(PYTHON) layout/plot_layout.py lna_step

# the datasheet's tables, from the last `make signoff` (build/signoff) and a
# run of the power bench at every corner and code. The power rows hold at tt
# alone, so signoff sim exits non-zero for the other corners, and the table
# script fails on any run that printed no power. signoff sim also runs the
# bench's power-down rows at each code; the table reads only the code runs.
datasheet: setup extracted
	-signoff sim signoff/lna.toml power --corner $(CORNER_LIST) --at code=0,1,2,3 --samples 0 -j 4 \
	    --out build/datasheet/power
	$(PYTHON) doc/datasheet_tables.py --runs build/signoff --power build/datasheet/power/spec --out doc

clean:
	rm -rf build
