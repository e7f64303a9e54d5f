# Input register and decoder on the stock OpenROAD flow
include $(dir $(DESIGN_CONFIG))common.mk

export DESIGN_NAME = register_decoder

# The structural source is generated from the hand netlists into the build.
export VERILOG_FILES = $(PROJECT_DIR)/build/flow/register_decoder.sv
export SDC_FILE = $(FLOW_DIR)/register_decoder.sdc

# Every cell and net is held from synthesis to the end, and released only while the power grid
# connects the supplies. The repair steps that would still try are skipped.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/hold_cells.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release_cells.tcl
export POST_PDN_TCL = $(FLOW_DIR)/hold_cells.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1

# floorplan: 120 um wide under the driver row, four rows
# Rows start on whole row heights from the die's origin, so the space below the rows is one row
# high. With none, the bottom rail's via stacks and cells reached 0.63 um below the die.
export DIE_AREA = 0 0 120.0 20.58
export CORE_AREA = 1.92 3.78 118.08 18.90
export PLACE_DENSITY = 0.80
