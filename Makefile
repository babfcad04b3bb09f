# TYRWIN build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
ENCODER := $(BUILD)/encoder/tyrwin_encoder.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup netlists encoder test check signoff sim clean

all: netlists encoder layout

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $(BUILD)/xschem $<

encoder: $(ENCODER)

$(ENCODER): rtl/tyrwin_encoder.sv scripts/synth_encoder.tcl scripts/gates_to_spice.tcl
	$(TCLSH) scripts/synth_encoder.tcl $(BUILD)/encoder

# drawn preamplifier array and its picture
LAYOUT := $(BUILD)/layout/tyrwin_array.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: layout layout-png

layout: $(LAYOUT)

# Magic can end a failed script with status 0, so the GDS is removed first and checked after.
$(LAYOUT): scripts/array_layout.tcl
	rm -f $@
	$(MAGIC) scripts/array_layout.tcl </dev/null
	test -s $@

layout-png: doc/array_layout.png

doc/array_layout.png: $(LAYOUT) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# Debian packages by the command that needs them; the EDA tools and the kit come with the machine image
DEBIAN_TOOLS := tclsh:tcl gnuplot:gnuplot-nox
IMAGE_TOOLS := ngspice xschem yosys iverilog vvp magic netgen klayout signoff

setup:
	@missing=""; \
	for pair in $(DEBIAN_TOOLS); do \
	    command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "setup: installing$$missing"; \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $$missing; \
	fi
	@for tool in $(IMAGE_TOOLS); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "setup: no sky130A under $(PDK_ROOT)" >&2; exit 1; }

test: setup
	$(TCLSH) tests/all.tcl

# every configuration runs, and any failure fails the target
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

check: setup all test signoff

# the 6.5 MHz sine at tt: codes printed and plotted
SINE_RUN := $(BUILD)/signoff/tyrwin.sim.sine/spec/sine/tt
sim: setup all
	signoff sim signoff/tyrwin.toml sine --corner tt
	$(TCLSH) scripts/plot_codes.tcl $(SINE_RUN)/codes.txt 1.8 11 100 $(BUILD)/sine_tt.png

# block benches at the crossings of the ranges, outside CI, on the schematic
# A missed row makes signoff sim exit 1, so the table is written first and the target then fails.
CROSSINGS_JOBS ?= 2
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
.PHONY: crossings
crossings: all
	@status=0; \
	signoff sim crossings/tyrwin_crossings.toml array sampler latch clkgen startup bias_loop \
	    --corner $(CROSSINGS) --schematic -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings || status=$$?; \
	$(TCLSH) scripts/crossings_table.tcl $(BUILD)/crossings/spec $(BUILD)/crossings/crossings.md || exit 1; \
	echo "table in $(BUILD)/crossings/crossings.md"; \
	exit $$status

clean:
	rm -rf $(BUILD)
