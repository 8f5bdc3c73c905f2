IVERILOG ?= iverilog
PYTHON ?= python3
COSIM_DIR := build/cosim
CONFIG := signoff/stillpulse.toml
CROSSINGS := sf,fs,sf_low_cold,fs_high_hot,ff_high_hot_slow_passives,ss_low_cold_fast_passives,ff_low_hot_fast_passives,ss_high_cold_slow_passives
JOBS ?= 4
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
DRAWN := ladder delay_pair
PLOTS ?= doc

.PHONY: all cosim layout picture plots test seq typical crossings flow signoff clean

all: cosim layout

cosim: $(COSIM_DIR)/sequencer.vvp

# d_cosim with simulation="ivlng" loads this file through libvvp
$(COSIM_DIR)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s sequencer -o $@ $<

layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

# a script error or a magic drc error leaves no gds behind
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(LAYOUT_DIR)/$*.log 2>&1 < /dev/null
	test -f $@

# the drawn core, delay pair left of the ladder
picture: layout
	$(PYTHON_EXE) layout/render.py doc/core.png $(LAYOUT_DIR)/delay_pair.gds $(LAYOUT_DIR)/ladder.gds

# the datasheet's curves and table of rows from the records of the last signoff run
RUN ?= the last signoff run
plots:
	mkdir -p $(PLOTS)
	$(PYTHON) -m stillpulse.plots build/signoff/stillpulse/spec $(PLOTS)
	$(PYTHON) -m stillpulse.datasheet signoff/stillpulse.limits.toml build/signoff/stillpulse/spec/values.csv "$(RUN)" > $(PLOTS)/figures.rst

test:
	$(PYTHON) -m pytest -q tests

# sequencer testbench in Icarus and Verilator and on a synthesised netlist, and its reset test
seq:
	$(PYTHON) -m stillpulse.seq --strict build/seq

# the whole channel at the typical corner, sequencer in d_cosim
typical: cosim
	signoff sim $(CONFIG) channel --corner tt --samples 0
	signoff sim $(CONFIG) sweep --corner tt --samples 0

# each block's shortest testbench once at every crossing, recorded in doc/design_notes.rst
crossings: cosim layout
	signoff sim signoff/crossings.toml delay ladder pulse standby --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the sequencer through the kit's OpenROAD flow, as the flow testbench runs it
flow:
	flow/run.sh build/flow

signoff: cosim layout
	signoff run $(CONFIG)

clean:
	rm -rf build
