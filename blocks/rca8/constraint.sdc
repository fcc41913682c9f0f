# rca8 timing constraints. Every value is the specification's (../shared/spec/blocks.yaml,
# from the kit's LibreLane configuration); tests/test_blocks.py compares them.
current_design rca8

set clk_name clk
set clk_port_name clk
set clk_period 5.0
set clk_io_pct 0.20

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port
set_clock_uncertainty 0.25 [get_clocks $clk_name]
set_clock_transition 0.15 [get_clocks $clk_name]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $non_clock_inputs
set_load 0.006 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 10 [current_design]
set_max_transition 2.5074 [current_design]
