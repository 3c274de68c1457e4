# Calibration FSM timing at one corner, with a 5% derate

read_db $::env(FSM_ODB)
read_liberty $::env(FSM_LIB)
read_sdc $::env(FSM_SDC)
read_spef $::env(FSM_SPEF)

# derate late paths up and early paths down by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the tree is built: propagate its latency
set_propagated_clock [all_clocks]

puts "setup_slack_ns = [sta::worst_slack_cmd max]"
puts "hold_slack_ns = [sta::worst_slack_cmd min]"
