# neeradix logic on sky130hd

export DESIGN_NAME = neeradix_logic
export DESIGN_NICKNAME = neeradix_logic
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/neeradix_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The slow Liberty is ss at 1.60 V and -40 C, below the logic supply's 1.71 V
# and slower than ss at 100 C (temperature inversion). The fast one is ff at
# 1.95 V and 100 C, above 1.89 V and 85 C, and a little faster than ff at
# -40 C. The flow's timing bench also times the other two.
export KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup to 0.4 ns, because the controls' 3.9 ns budget is repaired on
# placement estimates and had 0.16 ns left after the clock tree at 0.1 ns.
export SETUP_SLACK_MARGIN = 0.4

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Placement
# One free site each side of every cell, to give the router access to the pins.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Pins
# Pins go on the top and bottom edges only. On the right edge two met3 pins
# landed beside a VDD via stack, a spacing violation that no routing pass
# could repair.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Output ports
# Every port gets a buffer of its own, so each control leaves on a kit buffer.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

export NUM_CORES ?= 2
export EQUIVALENCE_CHECK = 0
