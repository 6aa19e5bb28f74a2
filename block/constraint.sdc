current_design vuvia_demo

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# The forcing nets of block/demo.v drive 24 loads each, so the resizer
# must buffer them whatever size their drivers take.
set_max_fanout 16 [current_design]
