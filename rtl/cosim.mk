# Sequencer for ngspice's d_cosim, run by Icarus through ngspice's ivlng shim

COSIM_BUILD   := build/cosim
COSIM_SOURCES := rtl/kamfe_sequencer.sv rtl/kamfe_sequencer_cosim.sv
NGSPICE_LIB   ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

.PHONY: cosim

cosim: $(COSIM_BUILD)/kamfe_sequencer_cosim.vvp $(COSIM_BUILD)/ivlng.so $(COSIM_BUILD)/ivlng.vpi

$(COSIM_BUILD):
	mkdir -p $@

# The .vvp must come from the Icarus release of ngspice's libvvp (13.0 here).
$(COSIM_BUILD)/kamfe_sequencer_cosim.vvp: $(COSIM_SOURCES) | $(COSIM_BUILD)
	iverilog -g2012 -Wall -s kamfe_sequencer_cosim -o $@ $(COSIM_SOURCES)

$(COSIM_BUILD)/ivlng.so $(COSIM_BUILD)/ivlng.vpi: $(COSIM_BUILD)/%: $(NGSPICE_LIB)/% | $(COSIM_BUILD)
	cp $< $@
