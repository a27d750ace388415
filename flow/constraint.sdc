current_design selftest_seq

set clk_period 1000
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk $outputs
