current_design cal_search

set clk_period 50.0
set io_max [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# dec and rst_n come from the latch buffer and the supervisor
set inputs [list [get_ports dec] [get_ports rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -max $io_max -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

# outputs drive the code buffers of halow_lna
set_load 0.01 [all_outputs]
set_output_delay -max $io_max -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
