# sar_cal timing: clk is clkref (40 MHz) inverted
current_design sar_cal

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# inputs and outputs meet analog blocks clocked by the same reference
set_input_delay [expr {$period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
