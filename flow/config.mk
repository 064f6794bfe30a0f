# fogtick_ctrl on sky130hd, from the netlist that the gate-level test and the supply bench read
# Run through flow/flow.tcl from the project root.

export DESIGN_NAME     = fogtick_ctrl
export DESIGN_NICKNAME = fogtick_ctrl
export PLATFORM        = sky130hd

PROJECT_ROOT ?= $(CURDIR)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The flow copies this netlist instead of synthesising the RTL again.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/fogtick_ctrl_cells.v
export SDC_FILE            = $(PROJECT_ROOT)/flow/fogtick_ctrl.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
