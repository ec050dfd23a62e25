#==============================================================================
# constraint.sdc    Trim logic clock and port budgets
#==============================================================================

current_design qs_trim

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# read data settles within the 4.0 ns access row
set_input_delay  4.0 -clock clk [get_ports rdata*]
set_input_delay  2.0 -clock clk [get_ports {rsel rst_n}]

# trim bus into the input latches, which close at the rising edge
set_output_delay 1.0 -clock clk [get_ports {trim_sel trim_en trim_we trim_pat code*}]
set_output_delay 2.0 -clock clk [get_ports {trim_done trim_fail}]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.015 [all_outputs]
