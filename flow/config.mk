# The flow runs in a folder of its own, so sources are found from this file.
VERSO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = verso_steer_ctrl
export DESIGN_NICKNAME = verso_steer_ctrl
export PLATFORM = sky130hd

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(VERSO_ROOT)/rtl/verso_steer_pkg.sv $(VERSO_ROOT)/rtl/verso_steer_ctrl.sv
export SDC_FILE = $(VERSO_ROOT)/flow/constraint.sdc
export SYNTH_ARGS = -noabc

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40

# PLACEMENT
# Padding spreads the wide read multiplexers of the list, the copy and the map, where detailed
# routing started from about 3,200 violations without it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(VERSO_ROOT)/flow/closure_report.tcl
