PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/copsa.toml
CORNERS = tt ss ff sf fs

.PHONY: all stimulus gds plot read pytest pending signoff test offset300 crossings clean

all: stimulus gds

stimulus: benches/stimulus/read_pattern.spice

benches/stimulus/read_pattern.spice: benches/stimulus/make_stimulus.py
	$(PYTHON) $<

# the drawn core; always redrawn, since a planted layout fault patches the script in a copy
gds:
	$(PYTHON) layout/copsa_core.py

plot: gds
	$(PYTHON) layout/plot_core.py

# the main job: 1010 and 0101 written and read back at the typical corner
read: stimulus gds
	$(SIGNOFF) sim $(CONFIG) read_pattern --corner tt

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every row, part and fault not met or not built yet
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: stimulus gds
	$(SIGNOFF) run signoff/copsa.toml
	$(SIGNOFF) run signoff/copsa_core.toml

test: pytest pending signoff

# outside CI: 300 mismatch samples of the offset at every corner, about 60 minutes on 8 cores
offset300: stimulus gds
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 300 --out build/offset300/$$corner || exit 1; \
	done

# outside CI: each block's shortest bench at the crossings that the locked corners leave out
crossings: stimulus gds
	$(PYTHON) -m copsa.crossings

clean:
	rm -rf build
