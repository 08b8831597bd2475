PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bias.toml
JOBS ?= $(shell nproc)

.PHONY: all main gmid layout plots test pytest signoff corners crossings mismatch-wide clean

all: main

# MAIN FIGURES AT TYPICAL
main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

gmid:
	$(PYTHON) tools/gmid.py sweep

# LAYOUT
DRAWN := bias_core bias_startup bias_master bias_filter

layout:
	$(PYTHON) layout/draw.py $(DRAWN)

plots: layout
	$(PYTHON) layout/plot.py $(DRAWN)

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

# RECORDS OUTSIDE CI
# each block's shortest bench at the crossed corners, recorded in doc/crossings.rst
CROSSINGS := ss_cold_rclow ff_hot_lv_rchigh sf_cold_rchigh sf_cold_rclow sf_hot_rchigh sf_hot_rclow \
	fs_cold_rchigh fs_cold_rclow fs_hot_rchigh fs_hot_rclow
CROSSING_BENCHES := main zero_state startup_fast saturation loop

crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $$corner; \
	done; done 2>&1 | tee build/crossings/crossings.log

# 300 fixed-seed mismatch samples, recorded in doc/mismatch.rst
mismatch-wide:
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 300 2>&1 | tee build/mismatch/mismatch.log
	$(PYTHON) tools/mismatch_stats.py build/signoff/bias.sim.mismatch/spec/mismatch | tee -a build/mismatch/mismatch.log

clean:
	rm -rf build
