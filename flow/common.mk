# Settings shared by both logic blocks on the stock OpenROAD flow (ihp-sg13g2)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# corners from the kit's own Liberty
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# Both blocks sit on the switched logic supply, with their pins at fixed places on the edges
# that face their neighbours in the macro.
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = VDDL 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# The platform's tracks miss the cells' grid, so the tracks follow the cells' pitches (0.48 um
# across, 0.42 um up) and the global router keeps 0.3 of each layer free.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill has no decap cells, and it goes in before detailed routing so that the router checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES ?= 2
