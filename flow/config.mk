# hoopring controller, stock flow settings

export DESIGN_NAME = hoopring_ctrl
export DESIGN_NICKNAME = hoopring_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOOPRING_ROOT)/rtl/hoopring_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOOPRING_ROOT)/flow/hoopring_ctrl.sdc

# Repair at both corners
# The slow view is the kit's slowest at 1.60 V (ss at -40 C) and the fast view its fastest.
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and ports
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
