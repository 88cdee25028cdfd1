# Flip sequencer constraints

current_design flip_seq

# Chopper clock, 100 kHz
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Inputs and outputs, a fifth of the period outside
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate for on-chip variation, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
