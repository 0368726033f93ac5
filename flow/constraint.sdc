# ovadsm logic constraints

set period 62.5
set half [expr {$period / 2}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drive and load at the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Quantizer codes
# COARSE is registered at the P2 edge, half a clock plus the 1 ns phase gap after CLK rises.
# FINE settles within the fine flash's 2 ns decision after it fires at the end of P1E.
set_input_delay -clock clk -max 34.0 [get_ports {coarse[*]}]
set_input_delay -clock clk -max 35.0 [get_ports {fine[*]}]
set_input_delay -clock clk -min 30.0 [get_ports {coarse[*] fine[*]}]

# RESET_N is released away from the rising edge and is timed as if it changed on the falling one
set_input_delay -clock clk -max $half [get_ports reset_n]
set_input_delay -clock clk -min $half [get_ports reset_n]

# Unit select
# The unit drivers must switch within 5 ns of the codes so that the first integrator
# settles in P2, which leaves 40 ns after CLK rises for UNIT_SELECT.
set_output_delay -clock clk -max [expr {$period - 40.0}] [get_ports {unit_select[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {unit_select[*]}]

# Registered outputs, read at the start of P2
set registered [get_ports {y[*] data[*] valid overload clear}]
set_output_delay -clock clk -max $half $registered
set_output_delay -clock clk -min 0.0 $registered
