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

# the 6.5 MHz sine at tt: codes printed and plotted
SINE_RUN := $(BUILD)/signoff/tyrwin.sim.sine/spec/sine/tt
sim: all
	signoff sim signoff/tyrwin.toml sine --corner tt
	$(TCLSH) scripts/plot_codes.tcl $(SINE_RUN)/codes.txt 1.8 11 100 $(BUILD)/sine_tt.png

clean:
	rm -rf $(BUILD)
