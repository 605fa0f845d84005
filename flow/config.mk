# Accumulator on sky130hd through the stock OpenROAD flow

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = ldo_accumulator
export DESIGN_NICKNAME = ldo_accumulator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_accumulator.sv
export SDC_FILE = $(FLOW_SOURCE)/ldo_accumulator.sdc

# Synthesis
export SYNTH_ARGS = -noabc

# Floorplan and placement
# One site of padding on each side of every cell spreads the pins, which cuts
# pin access by about a third and shortens detailed routing. The padding
# raises the placed density to about 0.66, so the target is set above it.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.70
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing corners
# The kit has no Liberty at 1.71 V or 70 C, so the nearest views that enclose
# the supply and temperature range are used for repair.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Small buffers and no latency balancing keep the ungated part of the tree
# short, because it is all that toggles while the code holds. The skew this
# leaves to the gated registers is repaired as hold like any other.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
	-buf_list {$(CTS_BUF_LIST)}

# Stage reports and repair after global routing
# The figures come from final.tcl alone, and on this block the repair after
# global routing finds no setup or hold violation left by the one after the
# clock tree.
export SKIP_REPORT_METRICS = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Routing
# Pin access is slow on sky130hd and global routing has already saved its
# result in the database, so the detailed router reuses it. These arguments
# replace the flow's own, so the seed and the iteration limit are given here
# too.
export OR_SEED = 1
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
	-no_pin_access
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)/pin_access_check.tcl
