current_design tutqo_seq

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# a 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# en (from the macro's control) and ready (from the comparator) come from
# outside the clock domain; each reaches only a synchronizer's first stage,
# an asynchronous reset or the clock gate, so only their delay is bounded
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {en ready}]
set_false_path -hold -from [get_ports {en ready}]

# charge and buf_en drive the analog macro: a fifth of the period outside
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
