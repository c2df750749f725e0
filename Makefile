PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/copsa.toml

.PHONY: all stimulus read pytest pending signoff test clean

all: stimulus

stimulus: benches/stimulus/read_pattern.spice

benches/stimulus/read_pattern.spice: benches/stimulus/make_stimulus.py
	$(PYTHON) $<

# the main job: 1010 and 0101 written and read back at the typical corner
read: stimulus
	$(SIGNOFF) sim $(CONFIG) read_pattern --corner tt

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every row, part and fault not met or not built yet
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: stimulus
	$(SIGNOFF) run $(CONFIG)

test: pytest pending signoff

clean:
	rm -rf build
