# Siatrim: builds every view from source into build/ (never committed).
#   make            netlists of the xschem leaves and the search logic for co-simulation
#   make run        the main job at typical: calibrate, limit a 5 mV tone, print the figures, plot
#   make test       build, unit tests, then signoff run on each configuration in signoff/
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl
all: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/sar_cal.vvp

# The search logic compiled for ngspice's d_cosim (Icarus through ivlng).
build/rtl/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# xschem comments out the top cell's .subckt and .ends; they are restored so that plain
# ngspice runs can include the leaf as it is.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/tmp.$* $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/tmp.$*/$*.spice > $@
	rm -rf build/xschem/tmp.$*
