# Sequencer on the stock OpenROAD flow (ihp-sg13g2)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

# The RTL keeps behavioural models of its two kit cells outside SYNTHESIS, which the slang
# front-end defines, so the instances stay kit cells.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# corners from the kit's own Liberty
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The hold delay is placed by hand in the RTL, so repair must not size or remove it. The clock
# gate stays free, because the clock tree builder stops on a dont_touch instance (ODB-0370) when
# it moves the gate's CLK pin to a cloned inverter. As a dont_use cell it is never resized.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_delay.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release_delay.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep_delay.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The kit's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so the tracks follow the cells' pitches (0.48 um
# across, 0.42 um up) and the global router keeps 0.3 of each layer free.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill has no decap cells, and it goes in before detailed routing so that the router checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES ?= 2
