export DESIGN_NAME     = morkey_seq
export DESIGN_NICKNAME = morkey_seq
export PLATFORM        = sky130hd

MORKEY_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(MORKEY_FLOW_DIR)/../rtl/morkey_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MORKEY_FLOW_DIR)/morkey_seq.sdc

# The kit's full adders take 1.3 ns at the slow corner, so adders are left to ABC. With them the
# DOUT to errors path missed setup by 4.4 ns against 2.1 ns without (routed and extracted, slow
# corner, RTL of de382a7).
export ADDER_MAP_FILE :=

# CORNERS
# The flow repairs against both corners in one session. They are the kit's
# libraries nearest the specification's ss_cold and ff_hot corners.
MORKEY_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(MORKEY_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(MORKEY_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# A hold margin of 0.5 ns gave 0.47 ns at the fast corner for 624 more cells, 2893 against 2269
# (routed and extracted, RTL of de382a7).
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Sized by utilisation so that the die follows the RTL as registers are added.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# PORT BUDGETS AFTER THE TREE
# The SDC is read again once the tree is built, so that the port delays count from the
# registers' mean clock arrival, and only then is timing repaired. SDC_FILE is unset by then,
# so the path is passed under a name of our own.
export MORKEY_SDC             = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MORKEY_FLOW_DIR)/post_cts.tcl
