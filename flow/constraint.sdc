# seatherm controller constraints

current_design seatherm_ctrl

set clk_period 1000.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs change in phase 1, after the rising edge, and are sampled on the falling edge
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
