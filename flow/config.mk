# Calibration FSM through the stock OpenROAD flow

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = zanchop_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ZANCHOP_ROOT)/rtl/cal_fsm.sv $(ZANCHOP_ROOT)/rtl/clock_gate.sv
export SDC_FILE = $(ZANCHOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners the timing is judged at
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a few dozen cells: a small core with room for the tree
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
