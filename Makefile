PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := ngspice iverilog vvp signoff

.PHONY: all setup tools rtl netlists layout flow test enroll signoff crossings clean

all: rtl netlists layout

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# SEQUENCER
rtl: build/rtl/morkey_seq.vvp

build/rtl/morkey_seq.vvp: rtl/morkey_seq.sv | tools
	@mkdir -p build/rtl
	iverilog -g2012 -s morkey_seq_cosim -o $@ $<

# SEQUENCER FLOW
# The stock OpenROAD flow and the timing of its routed design, the same script as the flow bench.
flow:
	@mkdir -p build/flow
	$(PYTHON) -m morkey.flow --work build/flow

# GENERATED NETLISTS
netlists: spice/morkey_array.spice

spice/morkey_array.spice: tools/gen_array.py
	$(PYTHON) tools/gen_array.py $@

# ARRAY LAYOUT
layout: build/gds/morkey_array.gds

build/gds/morkey_array.gds: tools/draw_array.py spice/morkey_bitcell.spice spice/morkey_bitline_pass.spice
	$(KLAYOUT_PYTHON) tools/draw_array.py $@

doc/layout.png: tools/plot_layout.py build/gds/morkey_array.gds
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/gds/morkey_array.gds $@

# MAIN JOB AND TESTS
enroll: setup all
	$(PYTHON) -m morkey.enroll

test: setup all
	$(PYTHON) -m pytest -q tests

# Each block's shortest bench at the crossings of the ranges that CI's corners leave out. Runs
# outside CI, one bench and one corner at a time; the logs go to build/crossings/.
CROSSING_BENCHES := switch_ramp leakage buffer_loop bias_startup close_edge bias_equivalent
CROSSING_CORNERS := ss_cold_low_rc ff_hot_low_vdd_high_rc sf_cold_high_vdd fs_hot_low_vdd

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/morkey_crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	    || { echo "$$bench at $$corner failed"; exit 1; }; \
	  head -n 1 build/crossings/$$bench.$$corner.log; done; done

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
