PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bias.toml
JOBS ?= $(shell nproc)

.PHONY: all setup main gmid model layout lef antenna antenna-fault plots test pytest signoff corners crossings mismatch-wide temp-sweep \
	model-runs model-mc fault-model budget comparison datasheet-runs datasheet-plots supply-rejection \
	startup-plots ready-trip iref-plot clean

all: main

# SET-UP
# what every bench and test needs from a fresh clone: the gm/ID tables, the model, the layouts and
# the macro's LEF
setup: gmid model layout lef

# MAIN FIGURES AT TYPICAL
main: setup
	$(SIGNOFF) sim $(CONFIG) main --corner tt

GMID_DONE := build/gmid/.done

gmid: $(GMID_DONE)

$(GMID_DONE): tools/gmid.py
	$(PYTHON) tools/gmid.py sweep
	touch $@

# VERILOG-A MODEL
OSDI := build/model/bias_gen.osdi

model: $(OSDI)

$(OSDI): model/bias_gen.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# LAYOUT
LEAVES := bias_core bias_startup bias_filter bias_mirror bias_iref
DRAWN := $(LEAVES) bias_top

GDS := $(patsubst %,build/gds/%.gds,$(DRAWN))
# the macro with a chip wire round it, for the chip-wire bench
EDGE_GDS := build/gds/bias_top_edge.gds

layout: $(GDS) $(EDGE_GDS)

build/gds/%.gds: layout/%.py layout/parts.py
	$(PYTHON) layout/draw.py $*

# the macro places the leaves' own GDS
build/gds/bias_top.gds: $(patsubst %,build/gds/%.gds,$(LEAVES))
$(EDGE_GDS): build/gds/bias_top.gds

# MACRO LEF, written by Magic
LEF := build/lef/bias_top.lef

lef: $(LEF)

$(LEF): build/gds/bias_top.gds layout/lef.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl > build/lef/magic.log
	test -s $@

# MACRO ANTENNA CHECK
# Magic's antennacheck after a full extraction, since signoff's drawn checks run none; it takes
# minutes and fails on any violation or on a log it cannot read
antenna: build/gds/bias_top.gds layout/antenna.tcl
	$(PYTHON) tools/antenna.py build/gds/bias_top.gds build/antenna

# the same check on a copy of the macro with a planted fault, which it must report. It takes as
# long as the check itself, so it runs beside the configurations and not with the other tests
ANTENNA_FAULT := test_dropped_bridge_is_found

antenna-fault: layout
	$(PYTHON) -m pytest -q tests/test_antenna.py -k $(ANTENNA_FAULT)

plots: layout
	$(PYTHON) layout/plot.py $(DRAWN)

# TESTS
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests -k "not $(ANTENNA_FAULT)"

# every configuration in signoff/, the limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations, the antenna check and its planted fault run side by side, each with its log
# in build/logs/, because most of a drawn block's run is single-threaded DRC and extraction. The
# logs are printed in order once all have ended, the antenna logs first, so the last verdict is the
# last line, and anything that failed fails the target
LOGS := build/logs
RUNS := $(LOGS)/antenna.status $(LOGS)/antenna_fault.status $(patsubst signoff/%.toml,$(LOGS)/%.status,$(CONFIGS))

signoff: setup
	rm -rf $(LOGS) && mkdir -p $(LOGS)
	-$(MAKE) --no-print-directory -k -j $(words $(RUNS)) $(RUNS)
	@echo "==== make antenna"; cat $(LOGS)/antenna.log
	@echo "==== make antenna-fault"; cat $(LOGS)/antenna_fault.log
	@set -e; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		echo "==== signoff run $$config"; cat $(LOGS)/$$name.log; done
	@set -e; for run in $(RUNS); do test "$$(cat $$run)" = 0 || { echo "failed: $$run" >&2; exit 1; }; done

$(LOGS)/antenna.status: build/gds/bias_top.gds layout/antenna.tcl
	$(MAKE) --no-print-directory antenna > $(LOGS)/antenna.log 2>&1; echo $$? > $@

$(LOGS)/antenna_fault.status: build/gds/bias_top.gds layout/antenna.tcl tests/faults/antenna_bridge_dropped.patch
	$(MAKE) --no-print-directory antenna-fault > $(LOGS)/antenna_fault.log 2>&1; echo $$? > $@

$(LOGS)/%.status: signoff/%.toml
	$(SIGNOFF) run $< -j $(JOBS) > $(LOGS)/$*.log 2>&1; echo $$? > $@

# every bench at the three corners, without the faults
corners: setup
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) --only spec

# RECORDS OUTSIDE CI
# each block's shortest bench at the crossed corners, recorded in doc/crossings.rst
CROSSINGS := ss_cold_rclow ff_hot_lv_rchigh sf_cold_rchigh sf_cold_rclow sf_hot_rchigh sf_hot_rclow \
	fs_cold_rchigh fs_cold_rclow fs_hot_rchigh fs_hot_rclow
CROSSING_BENCHES := main zero_state startup_fast saturation loop

crossings: setup
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $$corner; \
	done; done 2>&1 | tee build/crossings/crossings.log

# 300 fixed-seed mismatch samples, recorded in doc/mismatch.rst
mismatch-wide: setup
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 300 -j $(JOBS) 2>&1 | tee build/mismatch/mismatch.log
	$(PYTHON) tools/mismatch_stats.py build/signoff/bias.sim.mismatch/spec/mismatch | tee -a build/mismatch/mismatch.log

# the model fitted at every corner, then swept from -20 C to 85 C in 1 C steps, recorded in
# doc/model.rst
RECORDS := build/records

model-runs: $(OSDI) layout
	$(SIGNOFF) sim $(CONFIG) model -j $(JOBS) --out $(RECORDS)/model

temp-sweep: model-runs
	$(PYTHON) model/temp_sweep.py $(RECORDS)/model/spec/model $(RECORDS)/temp_sweep doc

# the model's parameter spread from 300 fixed-seed block mismatch samples at tt, then thousands of
# fixed-seed draws of the model at every corner
model-mc: model-runs
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 300 -j $(JOBS) --out $(RECORDS)/model_mismatch
	$(PYTHON) model/model_mc.py $(RECORDS)/model/spec/model $(RECORDS)/model_mismatch/spec/model \
		$(RECORDS)/model_mc doc

# error budget against 6.1 ENOB, recorded in doc/error_budget.rst
BUDGET_RUN := build/budget/run

budget: $(OSDI) layout
	mkdir -p build/budget
	$(SIGNOFF) sim $(CONFIG) main noise mismatch --samples 30 -j $(JOBS) --out $(BUDGET_RUN)
	$(PYTHON) tools/error_budget.py $(BUDGET_RUN) > build/budget/budget.txt
	cat build/budget/budget.txt

# resistor-set mirror beside the generator, recorded in doc/comparison.rst. The swept run exits 1
# because the rows held at typical alone are printed away from 27 C and 1.8 V, so its status is
# ignored and comparison.py fails on any missing figure instead
comparison: $(OSDI) layout
	mkdir -p build/comparison
	$(SIGNOFF) sim sweeps/comparison.toml main resistor_mirror --corner tt --at temp=27 --at vdd=1.8 \
		-j $(JOBS) --out build/comparison/typical
	-$(SIGNOFF) sim sweeps/comparison.toml main resistor_mirror --at temp=-20,85 --at vdd=1.62,1.98 \
		-j $(JOBS) --out build/comparison/grid
	$(PYTHON) tools/comparison.py build/comparison/typical/spec build/comparison/grid/spec \
		> build/comparison/comparison.txt
	cat build/comparison/comparison.txt

# SUPPLY REJECTION
# the ripple bench at every corner and temperature, plotted in doc/supply_rejection.png and recorded
# in doc/supply_rejection.rst. The run exits 1 while a row is missed, so its status is ignored and
# the plot fails on any missing curve instead
REJECTION := build/supply_rejection

supply-rejection: layout
	-$(SIGNOFF) sim $(CONFIG) supply_rejection supply_step -j $(JOBS) --out $(REJECTION)
	$(PYTHON) tools/supply_rejection_plot.py $(REJECTION)/spec/supply_rejection doc/supply_rejection.png

# REFERENCE TRIM
# the trim bench at every corner, IREF against temperature before and after trim plotted in
# doc/iref_temperature.png and recorded in doc/iref.rst
IREF_RUN := build/records/iref

iref-plot: layout
	$(SIGNOFF) sim $(CONFIG) iref_trim -j $(JOBS) --out $(IREF_RUN)
	$(PYTHON) tools/iref_plot.py $(IREF_RUN) doc/iref_temperature.png

# DATASHEET
# curves in doc/ds_*.png, recorded in doc/datasheet_runs.rst, and every bench at tt, 27 C, 1.8 V for
# the datasheet's typical column. The temperature run exits 1 because output_typical holds at 27 C
# alone and is printed for tt at the other temperatures, so its status is ignored and
# datasheet_plots.py fails on any missing point instead
DATASHEET := build/datasheet
BENCHES := main noise startup_fast startup_slow zero_state loop supply idd saturation mismatch model \
	supply_rejection startup_ramp_10us startup_ramp_100us startup_ramp_300us supply_dip_0v9 supply_dip_1v2 \
	bypass_chatter

datasheet-runs: $(OSDI) layout
	mkdir -p $(DATASHEET)
	-$(SIGNOFF) sim $(CONFIG) main --at temp=-20,0,27,60,85 -j $(JOBS) --out $(DATASHEET)/main_temp
	$(SIGNOFF) sim $(CONFIG) main --corner tt --at temp=27 --at vdd=1.62,1.71,1.8,1.89,1.98 \
		-j $(JOBS) --out $(DATASHEET)/main_vdd
	$(SIGNOFF) sim $(CONFIG) noise startup_fast startup_slow --corner tt --at temp=27 \
		-j $(JOBS) --out $(DATASHEET)/typical
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 300 -j $(JOBS) --out $(DATASHEET)/mismatch
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --at temp=27 --at vdd=1.8 -j $(JOBS) \
		--out $(DATASHEET)/every_bench

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(CONFIG) $(DATASHEET) doc

# the model fitted on a copy with the slave unit fault applied, to show the parameter it moves
FAULT_COPY := build/fault_model

fault-model:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/slave_unit_missing.patch && $(MAKE) model && \
		$(SIGNOFF) sim signoff/bias.toml model --corner tt --schematic

# START-UP RECORDS
# the slowest start-up of the ramp rows and the 0.9 V dip, at sf, -20 C, drawn into doc/ by
# tools/startup_plot.py, and the detectors' trip points over 30 fixed-seed mismatch samples at tt,
# ss and ff, both recorded in doc/startup.rst
STARTUP_RUNS := $(RECORDS)/startup

startup-plots: layout
	$(SIGNOFF) sim $(CONFIG) startup_ramp_10us supply_dip_0v9 --corner sf --at temp=-20 -j $(JOBS) \
		--out $(STARTUP_RUNS)
	$(PYTHON) tools/startup_plot.py $(STARTUP_RUNS)/spec/startup_ramp_10us/sf_temp_-20.0 \
		doc/startup_ramp_10us.png "10 us ramp from zero, sf, -20 C, 1.62 V"
	$(PYTHON) tools/startup_plot.py $(STARTUP_RUNS)/spec/supply_dip_0v9/sf_temp_-20.0 \
		doc/startup_dip_0v9.png "supply dip to 0.9 V for 20 us, sf, -20 C, 1.62 V"

ready-trip: layout
	$(SIGNOFF) sim $(CONFIG) ready_trip --samples 30 -j $(JOBS) --out $(RECORDS)/ready_trip

clean:
	rm -rf build
