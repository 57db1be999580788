# ----------------------------------------------------------------------------
# Makefile   build, tests and sign-off of the spuram line store
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/spuram.toml
BUILD   := build

.PHONY: all setup gmid layout test line signoff check clean

all: $(BUILD)/spuram_sequencer.vvp gmid layout

setup:
	bash tools/setup.sh

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
$(BUILD)/spuram_sequencer.vvp: rtl/spuram_sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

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

clean:
	rm -rf $(BUILD)
