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

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# every bench at the three corners, without the faults
corners:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) --only spec

clean:
	rm -rf build
