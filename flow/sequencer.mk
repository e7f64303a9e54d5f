# Sequencer on the stock OpenROAD flow
include $(dir $(DESIGN_CONFIG))common.mk

export DESIGN_NAME = sequencer

# The RTL keeps behavioural models of its two kit cells outside SYNTHESIS, which the slang
# front-end defines, so the instances stay kit cells.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

export HOLD_SLACK_MARGIN = 0.1

# The hold delay is placed by hand in the RTL, so repair must not size or remove it. The clock
# gate stays free, because the clock tree builder stops on a dont_touch instance (ODB-0370) when
# it moves the gate's CLK pin to a cloned inverter. As a dont_use cell it is never resized.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_delay.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release_delay.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep_delay.tcl

# floorplan: 84 um wide under the register block's right part, 22 rows
export DIE_AREA = 0 0 84.0 90.72
export CORE_AREA = 1.92 3.78 82.08 86.94
export PLACE_DENSITY = 0.60

# The kit's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
