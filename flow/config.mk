PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sram_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_ctrl.sv $(PROJECT_ROOT)/rtl/ctrl_edges.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sram_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
# The kit's slow view at 1.60 V and 100 C and its fast view at 1.95 V and -40 C.
# The platform's typical view still maps the logic in synthesis.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# KEPT CELLS
# ctrl_edges is marked dont_touch before the first resizing step, and the tree
# builder leaves its nets alone. Ports stay unbuffered, so that its gates drive
# the array's nets as in the transistor benches.
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/skip_tree.tcl
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# RUN
export NUM_CORES = 1
export OR_SEED = 1
