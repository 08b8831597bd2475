PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bias.toml
JOBS ?= $(shell nproc)

.PHONY: all main gmid test pytest signoff corners clean

all: main

# MAIN FIGURES AT TYPICAL
main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

gmid:
	$(PYTHON) tools/gmid.py sweep

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS); done

# every bench at the three corners, without the faults
corners:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) --only spec

clean:
	rm -rf build
