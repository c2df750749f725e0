PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/copsa.toml
CORNERS = tt ss ff sf fs

.PHONY: all stimulus gds wake plot read pytest pending signoff test offset300 latch300 clocked crossings datasheet clean

all: stimulus gds wake

stimulus: benches/stimulus/read_pattern.spice

benches/stimulus/read_pattern.spice: benches/stimulus/make_stimulus.py
	$(PYTHON) $<

# the drawn core; always redrawn, since a planted layout fault patches the script in a copy
gds:
	$(PYTHON) layout/copsa_core.py

# the sequencer's transistor view, synthesised from rtl/copsa_wake.sv; always rebuilt, as gds is
wake:
	$(PYTHON) -m copsa.wake_netlist

plot: gds
	$(PYTHON) layout/plot_core.py

# the main job: 1010 and 0101 written and read back at the typical corner
read: stimulus gds wake
	$(SIGNOFF) sim $(CONFIG) read_pattern --corner tt

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every row, part and fault not met or not built yet
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: stimulus gds wake
	$(SIGNOFF) run signoff/copsa.toml
	$(SIGNOFF) run signoff/copsa_core.toml

test: pytest pending signoff

# outside CI: 300 mismatch samples of the offset at every corner
offset300: stimulus gds wake
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 300 --out build/offset300/$$corner || exit 1; \
	done

# outside CI: 300 mismatch samples of the latch alone at ff, against the budget's latch term, about
# 11 minutes on one core
latch300: gds
	$(SIGNOFF) sim benches/latch300.toml latch_offset --corner ff --samples 300 --out build/latch300

# outside CI: each device type's clocked offset sensitivity at every corner's nominal draw, beside the
# matched-pair expression
clocked: stimulus gds wake
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim benches/clocked.toml clocked --corner $$corner --samples 0 --out build/clocked/$$corner || exit 1; \
	done

# outside CI: each block's shortest bench at the crossings that the locked corners leave out
crossings: stimulus gds wake
	$(PYTHON) -m copsa.crossings

# doc/datasheet.md and its plots from a whole run's figures in build/signoff/copsa; RUN names that run
datasheet:
	$(PYTHON) -m copsa.datasheet --run build/signoff/copsa --label "$(RUN)"

clean:
	rm -rf build
