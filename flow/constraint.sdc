current_design control

# 50 MHz, the fastest control clock that the host may give
set clk_period 20.0

# the host and the LO chain each get 30 % of the period (6 ns) outside the block
set io_share 0.3

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n div4}]
set_load 0.02 [all_outputs]

set_input_delay [expr {$io_share * $clk_period}] -clock clk [get_ports {rst_n div4}]
set_output_delay [expr {$io_share * $clk_period}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
