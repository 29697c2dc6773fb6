export DESIGN_NAME = llano_ctrl
export DESIGN_NICKNAME = llano_ctrl
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/llano_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/llano_ctrl.sdc

# abc takes its target in ps, while the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 909091

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 0.1 ns to spare, because the flow's estimate and the
# timing of each corner alone on extracted wiring differ by a few tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# legalisation steps
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl
