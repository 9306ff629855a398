current_design cal_fsm

set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# comparator and enable arrive late in the cycle, outputs feed buffers in the analog blocks
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en bias_ok cmp}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
