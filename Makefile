IVERILOG ?= iverilog
PYTHON ?= python3
COSIM_DIR := build/cosim
CONFIG := signoff/stillpulse.toml
CROSSINGS := sf,fs,sf_low_cold,fs_high_hot,ff_high_hot_slow_passives,ss_low_cold_fast_passives,ff_low_hot_fast_passives,ss_high_cold_slow_passives
JOBS ?= 4

.PHONY: all cosim test typical crossings signoff clean

all: cosim

cosim: $(COSIM_DIR)/sequencer.vvp

# d_cosim with simulation="ivlng" loads this file through libvvp
$(COSIM_DIR)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -s sequencer -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

# the whole channel at the typical corner, sequencer in d_cosim
typical: cosim
	signoff sim $(CONFIG) channel --corner tt --samples 0
	signoff sim $(CONFIG) sweep --corner tt --samples 0

# each block's shortest testbench once at every crossing, recorded in doc/design_notes.rst
crossings: cosim
	signoff sim signoff/crossings.toml delay ladder pulse standby --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
