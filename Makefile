IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python
COSIM_DIR := build/cosim
CONFIG := signoff/stillpulse.toml
CROSSINGS := sf,fs,sf_low_cold,fs_high_hot,ff_high_hot_slow_passives,ss_low_cold_fast_passives,ff_low_hot_fast_passives,ss_high_cold_slow_passives,ff_high_hot_low_res_high_cap,ss_low_cold_high_res_low_cap,ff_high_cold_low_res_high_cap
JOBS ?= 4
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /usr/bin/python3
LAYOUT_DIR := build/layout
LEAVES := squarer delay_pair ladder oneshot taps shaper header
PLOTS ?= doc

# signoff runs the testbenches' measurements as python3, which must find the packages below
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim layout picture plots test seq typical crossings flow signoff resistance clean

all: setup cosim layout

# the python packages that the measurements, tests and plots import
setup: $(VENV)/ready

$(VENV)/ready:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check "numpy>=1.24" "pytest>=7" "matplotlib>=3.6"
	touch $@

cosim: $(COSIM_DIR)/sequencer.vvp

# d_cosim with simulation="ivlng" loads this file through libvvp
$(COSIM_DIR)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s sequencer -o $@ $<

layout: $(LAYOUT_DIR)/channel.gds

# a script error or a magic drc error leaves no gds behind
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/drawing.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(LAYOUT_DIR)/$*.log 2>&1 < /dev/null
	test -f $@

# the channel reads its leaves' gds
$(LAYOUT_DIR)/channel.gds: $(LEAVES:%=$(LAYOUT_DIR)/%.gds)

# the drawn channel, and the drawn core alone
picture: layout
	$(PYTHON_EXE) layout/render.py doc/channel.png $(LAYOUT_DIR)/channel.gds
	$(PYTHON_EXE) layout/render.py doc/core.png $(LAYOUT_DIR)/delay_pair.gds $(LAYOUT_DIR)/ladder.gds

# the datasheet's curves and table of rows from the records of the last signoff run
RUN ?= the last signoff run
plots: setup
	mkdir -p $(PLOTS)
	$(PYTHON) -m stillpulse.plots build/signoff/stillpulse/spec $(PLOTS)
	$(PYTHON) -m stillpulse.datasheet signoff/stillpulse.limits.toml build/signoff/stillpulse/spec/values.csv "$(RUN)" > $(PLOTS)/figures.rst

test: setup resistance
	$(PYTHON) -m pytest -q tests

# wiring resistance of the drawn ladder at dc against its capacitance-only extraction, and of the
# drawn shaper from its supply pins to each lobe driver
RESISTANCE_DIR := build/resistance
resistance: setup $(LAYOUT_DIR)/ladder.gds $(LAYOUT_DIR)/shaper.gds
	rm -rf $(RESISTANCE_DIR)
	mkdir -p $(RESISTANCE_DIR)
	RC_CELL=ladder RC_GDS=$(LAYOUT_DIR)/ladder.gds RC_OUT=$(RESISTANCE_DIR)/ladder \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract_rc.tcl > $(RESISTANCE_DIR)/ladder.log 2>&1 < /dev/null
	$(PYTHON) -m stillpulse.ladder_wiring prepare $(RESISTANCE_DIR)/ladder
	signoff sim signoff/ladder.toml wiring --corner tt,ss_cold -j 2 --out $(RESISTANCE_DIR)/ladder_sim
	$(PYTHON) -m stillpulse.ladder_wiring judge --pending signoff/pending tt=$(RESISTANCE_DIR)/ladder_sim/spec/wiring/tt/run.log \
		ss_cold=$(RESISTANCE_DIR)/ladder_sim/spec/wiring/ss_cold/run.log
	RC_CELL=shaper RC_GDS=$(LAYOUT_DIR)/shaper.gds RC_OUT=$(RESISTANCE_DIR)/shaper \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract_rc.tcl > $(RESISTANCE_DIR)/shaper.log 2>&1 < /dev/null
	$(PYTHON) -m stillpulse.supply_wiring $(RESISTANCE_DIR)/shaper/shaper_rc.spice

# sequencer testbench in Icarus and Verilator and on a synthesised netlist, and its reset test
seq: setup
	$(PYTHON) -m stillpulse.seq --strict build/seq

# the whole channel at the typical corner, sequencer in d_cosim
typical: setup cosim layout
	signoff sim $(CONFIG) channel --corner tt --samples 0
	signoff sim $(CONFIG) sweep --corner tt --samples 0

# each block's shortest testbench once at every crossing, recorded in doc/design_notes.rst
crossings: setup cosim layout
	signoff sim signoff/crossings.toml delay ladder pulse standby --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the sequencer through the kit's OpenROAD flow, as the flow testbench runs it
flow: setup
	flow/run.sh build/flow

signoff: setup cosim layout
	signoff run $(CONFIG)

clean:
	rm -rf build
