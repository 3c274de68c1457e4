# Calibration FSM constraints

current_design cal_fsm

# 32.768 kHz
set period 30517.578
create_clock -name clk32k -period $period [get_ports clk32k]

# the comparator settles and the analog switches follow within a fifth of a cycle
set_input_delay [expr $period * 0.2] -clock clk32k [get_ports {cmp rst_n}]

# rst_n is asynchronous: it clears the synchroniser and the state at once and opens the clock gate,
# so a shortened clock pulse can only reach registers that are held in reset
set_false_path -from [get_ports rst_n]
set_output_delay [expr $period * 0.2] -clock clk32k [all_outputs]
