IVERILOG ?= iverilog
PYTHON ?= python3
COSIM_DIR := build/cosim
CONFIG := signoff/stillpulse.toml

.PHONY: all cosim test typical signoff clean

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

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
