# TYRWIN build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
ENCODER := $(BUILD)/encoder/tyrwin_encoder.spice

.PHONY: all netlists encoder test check signoff sim clean

all: netlists encoder

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $(BUILD)/xschem $<

encoder: $(ENCODER)

$(ENCODER): rtl/tyrwin_encoder.sv scripts/synth_encoder.tcl scripts/gates_to_spice.tcl
	$(TCLSH) scripts/synth_encoder.tcl $(BUILD)/encoder

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/tyrwin.toml

check: all test signoff

clean:
	rm -rf $(BUILD)
