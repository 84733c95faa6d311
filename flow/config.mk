# calctl on sky130_fd_sc_hd through the stock OpenROAD-flow-scripts (`make flow`, flow/run.py).
# Paths count from this file's folder, so the flow runs from any work folder (WORK_HOME, set by run.py).
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = calctl
export DESIGN_NICKNAME = calctl
export PLATFORM = sky130hd

# SystemVerilog through Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/calctl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing at DVDD's two ends (1.62-1.98 V, -40..125 C): the kit has no 125 C view, so slow is ss 100 C
# 1.60 V and fast ff -40 C 1.95 V; the flow repairs both (CORNERS), synthesis maps on the typical view.
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.1 ns past zero: the repair sees estimated wires, the final report the extracted ones
export HOLD_SLACK_MARGIN = 0.1

# About 150 cells: a small core at 40 % utilisation
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The final report step also writes each corner's worst setup and hold endpoints (6_corners.rpt)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
