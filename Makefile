# ----------------------------------------------------------------------------
# Makefile   build, tests and sign-off of the spuram line store
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/spuram.toml
BUILD   := build

# The kit's ngspice set-up reads PDK, and Yosys's abc hangs under a long
# TMPDIR.
export PDK_ROOT  ?= /opt/pdk
export PDK       := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR    := /tmp

.PHONY: all setup logic gmid layout test line signoff check corners mismatch flow clean

all: $(BUILD)/spuram_sequencer.vvp logic gmid layout

setup:
	bash tools/setup.sh

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
$(BUILD)/spuram_sequencer.vvp: rtl/spuram_sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

logic: $(BUILD)/sequencer_tb.vvp $(BUILD)/reset_tb.vvp

$(BUILD)/sequencer_tb.vvp: benches/sequencer_tb.sv rtl/spuram_sequencer.sv model/spuram_model.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s sequencer_tb -o $@ $^

$(BUILD)/reset_tb.vvp: benches/reset_tb.sv rtl/spuram_sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s reset_tb -o $@ $^

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------
gmid: $(BUILD)/gmid/done

$(BUILD)/gmid/done: gmid/gmid_sweep.spice gmid/gmid_tables.py
	$(PYTHON) gmid/gmid_tables.py
	touch $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(BUILD)/gds/spuram_row.gds

$(BUILD)/gds/spuram_row.gds: layout/spuram_row.py
	$(PYTHON) layout/spuram_row.py $@

doc/spuram_row_layout.png: $(BUILD)/gds/spuram_row.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

line: setup all
	signoff sim $(CONFIG) line_fast --corner tt

# Every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: setup test signoff

# ----------------------------------------------------------------------------
# Recorded sweeps, outside CI
# ----------------------------------------------------------------------------
# Each corner is one signoff sim run of its own, so its table keeps its
# figures apart. SWEEP_JOBS runs of SWEEP_CORES cores each go at once.
SWEEP_JOBS   ?= 4
SWEEP_CORES  ?= 2
SWEEP_BENCH  := line_fast line_slow pattern startup_late loop row_track
CROSSED      := sf_low_cold sf_low_hot sf_high_cold sf_high_hot \
                fs_low_cold fs_low_hot fs_high_cold fs_high_hot \
                ss_low_hot ff_low_cold ss_cold_passives_bcs ff_hot_passives_wcs

corners: all
	rm -rf $(BUILD)/corners
	printf '%s\n' $(CROSSED) | xargs -P $(SWEEP_JOBS) -I{} sh -c \
	    'signoff sim signoff/sweeps/crossed.toml $(SWEEP_BENCH) --corner {} \
	     -j $(SWEEP_CORES) --out $(BUILD)/corners/{} > $(BUILD)/corners-{}.log 2>&1 || true'
	$(PYTHON) tools/sweep_table.py "Crossed corners" "make corners" \
	    $(BUILD)/corners doc/corners.rst $(CROSSED)

# The pedestal's 30 samples run at tt in CI, and here at the other two.
mismatch: all
	rm -rf $(BUILD)/mismatch
	signoff sim signoff/sweeps/mismatch.toml line_fast startup --corner tt \
	    -j $$(nproc) --out $(BUILD)/mismatch/tt > $(BUILD)/mismatch-tt.log 2>&1 || true
	for corner in ss_cold ff_hot; do \
	    signoff sim signoff/sweeps/mismatch.toml pedestal --corner $$corner \
	        -j $$(nproc) --out $(BUILD)/mismatch/$$corner > $(BUILD)/mismatch-$$corner.log 2>&1 || true; \
	done
	$(PYTHON) tools/sweep_table.py "Mismatch" "make mismatch" \
	    $(BUILD)/mismatch doc/mismatch.rst tt ss_cold ff_hot

# ----------------------------------------------------------------------------
# Sequencer flow, outside make all
# ----------------------------------------------------------------------------
# Runs the stock OpenROAD flow in build/flow and prints its figures.
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf $(BUILD)
