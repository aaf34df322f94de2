PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := ngspice iverilog vvp verilator signoff

.PHONY: all setup tools rtl netlists layout extracted plots areas sweeps sweep-plots flow test enroll signoff crossings clean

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

extracted: build/extracted/morkey_array.spice

build/extracted/morkey_array.spice: build/gds/morkey_array.gds
	signoff extract signoff/morkey_array.toml morkey_array

# DATASHEET PLOTS AND AREAS
# The rail ramp runs three ngspice decks one after the other, about a CPU-minute each.
plots: setup doc/rail_ramp.png

doc/rail_ramp.png: tools/plot_rail_ramp.py benches/switch_ramp.sp signoff/morkey.limits.toml \
		build/extracted/morkey_array.spice $(wildcard spice/morkey_*.spice)
	$(PYTHON) tools/plot_rail_ramp.py $@

areas: layout
	$(KLAYOUT_PYTHON) tools/block_area.py --array

# MODEL SWEEPS
# The bias code from 0 to 15 through the model, on both dies and at every corner. Each run
# simulates its own matched blocks at tt and at its corner. Runs outside CI.
SWEEP_CORNERS := tt ss_cold ff_hot sf_hot fs_cold
SWEEP_RUNS := build/signoff/morkey-sweeps.sim.code_sweep/spec/code_sweep

sweeps: setup all
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim sweeps/morkey_sweeps.toml code_sweep --corner $$corner --samples 2 > build/sweeps/$$corner.log 2>&1 \
	    || { echo "code sweep at $$corner failed"; exit 1; }; \
	  for sample in 1 2; do cp $(SWEEP_RUNS)/$${corner}_sample_$$sample/model/sweep.csv build/sweeps/$$corner.$$sample.csv; done; \
	  echo "code sweep at $$corner: build/sweeps/$$corner.1.csv and .2.csv"; done

sweep-plots: setup
	$(PYTHON) tools/plot_sweeps.py build/sweeps doc

# MAIN JOB AND TESTS
enroll: setup all
	$(PYTHON) -m morkey.enroll

test: setup all
	$(PYTHON) -m pytest -q tests

# Each block's shortest bench at the crossings of the ranges that CI's corners leave out. Runs
# outside CI, one bench and one corner at a time; the logs go to build/crossings/.
CROSSING_BENCHES := switch_ramp leakage buffer_loop bias_startup close_edge bias_equivalent
CROSSING_CORNERS := ss_cold_low_rc ss_cold_high_vdd ff_hot_low_vdd_high_rc sf_cold_high_vdd fs_hot_low_vdd

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/morkey_crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	    || { echo "$$bench at $$corner failed"; exit 1; }; \
	  head -n 1 build/crossings/$$bench.$$corner.log; done; done

signoff: setup all
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
