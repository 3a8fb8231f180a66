FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = gamil_selftest
export DESIGN_NICKNAME = gamil_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/gamil_selftest.sv
export SDC_FILE = $(FLOW_DIR)/gamil_selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no cell views at 1.62 V or 1.98 V. ss_n40C_1v60 lies just below the slow corner, and
# ff_n40C_1v95 gave less hold slack than ff_100C_1v95.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# The adder map shares the prescaler's zero decode with a half adder, whose carry missed the 2.5 ns
# ref_clk path at the slow corner. ABC alone maps it as plain gates.
export ADDER_MAP_FILE :=

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export OR_SEED = 7

# HOOKS
# The SDC is read again once the divided clocks' buffers exist.
export GAMIL_SDC = $(SDC_FILE)
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/divided_clocks.tcl
