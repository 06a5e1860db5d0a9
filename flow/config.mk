# WISKA controller on sky130hd

export DESIGN_NAME = wiska_controller
export PLATFORM = sky130hd

export WISKA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export WISKA_RTL := $(abspath $(WISKA_FLOW)/../rtl)

# Sources in compile order, package first
export VERILOG_FILES = $(addprefix $(WISKA_RTL)/,wiska_pkg.sv wiska_sync.sv wiska_gray_counter.sv \
                         wiska_lock_detect.sv wiska_registers.sv wiska_controller.sv)
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the clock tree stage, so the post-tree hook reads the path from WISKA_SDC.
export SDC_FILE = $(WISKA_FLOW)/wiska_controller.sdc
export WISKA_SDC = $(SDC_FILE)

# Slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.60

# Repair timing after the tree is built, with port delays taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WISKA_FLOW)/post_cts.tcl

# Write the per-corner slack and routing figures
export POST_FINAL_REPORT_TCL = $(WISKA_FLOW)/final_figures.tcl
