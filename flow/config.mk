# Encoder through the stock flow on sky130hd
TYRWIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tyrwin_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(TYRWIN_FLOW)/../rtl/tyrwin_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TYRWIN_FLOW)/tyrwin_encoder.sdc
export TYRWIN_SDC = $(SDC_FILE)

# slow and fast corners
# The libraries nearest the converter's own ss (1.62 V, -40 C) and ff (1.98 V, 85 C) corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

# The port buffers would otherwise be clkdlybuf4s15_1 delay cells.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TYRWIN_FLOW)/post_cts.tcl

# conb_1 padding
export PRE_DETAIL_PLACE_TCL = $(TYRWIN_FLOW)/padding.tcl
export PRE_CTS_TCL = $(TYRWIN_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TYRWIN_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TYRWIN_FLOW)/padding.tcl

export OR_SEED = 7
