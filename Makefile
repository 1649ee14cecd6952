# stimpump: build, simulate and sign off

PYTHON ?= python3
VENV := build/venv
BUILD := build/sequencer
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
export TMPDIR ?= /tmp

.PHONY: all rtl sim plots stage test pytest signoff deps clean

all: rtl

# sequencer netlist and its Icarus model for d_cosim
rtl: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer_synth.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p $(BUILD)
	yosys -q -c scripts/synth_sequencer.tcl

# d_cosim needs a timescale, which the written netlist lacks, and one top, which -s names
$(BUILD)/sequencer.vvp: $(BUILD)/sequencer_synth.v
	(echo '`timescale 1ns/1ps'; cat $<) > $(BUILD)/sequencer_timed.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s sequencer -o $@ \
	  $(CELLS)/primitives.v $(CELLS)/sky130_fd_sc_hd.v $(BUILD)/sequencer_timed.v

# python tools for the tests and plots
deps: $(VENV)/ok

$(VENV)/ok:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q pytest matplotlib
	touch $@

# whole circuit at tt, 9.0 V and 1 mA, with the plot of VOUT and stage clocks in build/
WAVES := build/signoff/stimpump.sim.regulation/spec/regulation/tt_iload_0.001_vset_9.0/regulation_waves.txt

sim: rtl deps
	signoff sim signoff/stimpump.toml regulation --corner tt --at vset=9 --at iload=0.001
	$(VENV)/bin/python scripts/plot_sim.py $(WAVES) build/vout_tt.png

# the committed plot, from the same run
plots: sim
	cp build/vout_tt.png doc/vout_tt.png

# the pump chain alone at every corner, outside CI: current, peak ratio, packets, start-up stress
stage: deps
	signoff sim benches/stage.toml stage

pytest: deps
	$(VENV)/bin/python -m pytest -q tests

signoff: rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff
	cat signoff/pending

clean:
	rm -rf build
