# TYRWIN build and checks

SHELL := /bin/bash
TCLSH ?= tclsh
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
ENCODER := $(BUILD)/encoder/tyrwin_encoder.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup netlists encoder test check signoff sim clean

all: netlists encoder layout

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $(BUILD)/xschem $<

COSIM := $(BUILD)/encoder/tyrwin_encoder_cosim.spice

encoder: $(ENCODER) $(COSIM)

$(ENCODER): rtl/tyrwin_encoder.sv scripts/synth_encoder.tcl scripts/gates_to_spice.tcl
	$(TCLSH) scripts/synth_encoder.tcl $(BUILD)/encoder

# the same gates in Icarus, for the sine and ramp benches
$(COSIM): $(ENCODER) scripts/encoder_cosim.tcl
	$(TCLSH) scripts/encoder_cosim.tcl $(BUILD)/encoder/tyrwin_encoder.v $(BUILD)/encoder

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

# each output's wiring in the extraction that signoff simulates, into doc/array_wiring.md
EXTRACTED := $(BUILD)/extracted/tyrwin_array.spice
.PHONY: array-wiring

array-wiring: netlists layout
	signoff extract signoff/tyrwin_array.toml tyrwin_array
	$(TCLSH) scripts/array_wiring.tcl $(EXTRACTED) doc/array_wiring.md

# Debian packages by the command that needs them; the EDA tools and the kit come with the machine image
DEBIAN_TOOLS := tclsh:tcl gnuplot:gnuplot-nox
IMAGE_TOOLS := ngspice xschem yosys iverilog vvp magic netgen klayout openroad signoff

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
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "setup: no OpenROAD flow scripts in $(FLOW_HOME)" >&2; exit 1; }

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
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,ff_rc_high_cold
.PHONY: crossings
crossings: all
	@status=0; \
	signoff sim crossings/tyrwin_crossings.toml array sampler latch clkgen startup bias_loop \
	    --corner $(CROSSINGS) --schematic -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings || status=$$?; \
	$(TCLSH) scripts/crossings_table.tcl $(BUILD)/crossings/spec $(BUILD)/crossings/crossings.md || exit 1; \
	echo "table in $(BUILD)/crossings/crossings.md"; \
	exit $$status

# chain mismatch crossing by crossing, from the offset samples of the last `make signoff`
.PHONY: chain-table chain-200
chain-table:
	$(TCLSH) scripts/chain_table.tcl $(BUILD)/signoff/tyrwin tt
	$(TCLSH) scripts/chain_table.tcl $(BUILD)/signoff/tyrwin ff

# the same over 200 samples at tt, outside CI, with the spread of the 30-sample figure over blocks of 30
# A missed row makes signoff sim exit 1, so the table is written first and the target then fails.
CHAIN_JOBS ?= 4
chain-200: all
	@status=0; \
	signoff sim signoff/tyrwin.toml offset --corner tt --samples 200 --schematic -j $(CHAIN_JOBS) \
	    --out $(BUILD)/chain_200 || status=$$?; \
	$(TCLSH) scripts/chain_table.tcl $(BUILD)/chain_200 tt 30 > $(BUILD)/chain_200/chain_table.md || exit 1; \
	cat $(BUILD)/chain_200/chain_table.md; \
	exit $$status

# long records of the model outside CI: code density of a sine and a buck converter's output
# PARAMS is a model parameter file; without it the nominal file of the logic bench is written and used.
PARAMS ?=
.PHONY: model-records
model-records:
	$(TCLSH) scripts/model_records.tcl $(BUILD)/model_records $(PARAMS)

# the same records with the parameters that the model bench takes from the circuit at tt
MODEL_TT := $(BUILD)/model_tt/spec/model/tt/tyrwin_model.params
.PHONY: model-records-tt
model-records-tt: all
	signoff sim signoff/tyrwin.toml model --corner tt --out $(BUILD)/model_tt
	$(TCLSH) scripts/model_records.tcl $(BUILD)/model_records_tt $(MODEL_TT)

# the encoder through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow:
	$(TCLSH) measure/flow.tcl $(BUILD)/flow

# the datasheet's plots, from the runs of the last `make signoff`
RUNS := $(BUILD)/signoff/tyrwin/spec
.PHONY: datasheet-plots
datasheet-plots:
	$(TCLSH) scripts/plot_ramp.tcl $(RUNS)/ramp/tt/codes.txt 1.8 11 140 doc/ramp_tt.png
	$(TCLSH) scripts/plot_codes.tcl $(RUNS)/sine/tt/codes.txt 1.8 11 100 doc/sine_tt.png
	$(TCLSH) scripts/plot_wakeup.tcl $(RUNS)/wakeup/tt/codes.txt 1.8 400 doc/wakeup_tt.png

# a level inside the window after an input at or beyond its far side, at 7 and 5 ns of setup, outside CI
.PHONY: recovery
recovery: all
	signoff sim crossings/tyrwin_crossings.toml recovery --corner tt,ss,ff,ff_hot_low -j 4 --out $(BUILD)/recovery

# inputs outside the window and a conversion at each end and the middle after each, for the datasheet
.PHONY: overrange
overrange: all
	signoff sim crossings/tyrwin_crossings.toml overrange --corner tt,ss,ff,ff_hot_low -j 2 --out $(BUILD)/overrange

# input-referred noise estimate from .noise, each term and the total at crossings 8 and 1
.PHONY: noise
noise: all
	signoff sim crossings/tyrwin_crossings.toml noise --corner tt,ss,ff -j 2 --out $(BUILD)/noise

# READY's edge and the codes after PD releases from 10 ns before to 5 ns after a clock edge
.PHONY: pd-setup
pd-setup: all
	signoff sim crossings/tyrwin_crossings.toml pd_setup --corner tt,ss,ff -j 2 --out $(BUILD)/pd_setup

clean:
	rm -rf $(BUILD)
