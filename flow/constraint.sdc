# cicada_ctrl, 20 MHz
current_design cicada_ctrl

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparator decides about 10 ns into phase 1 and takes up to 8.4 ns at ss_cold, so LOW
# gets half the period. The gear and PUMP feed the clock generator, which gates the next phase.
set_input_delay -max 25 -clock clk [get_ports low]
set_input_delay -min 0 -clock clk [get_ports low]
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# EN only clears the two synchroniser stages and its release is resynchronised there, so it
# has no hold check, and a bound of 10 ns keeps its recovery paths short
set_input_delay 0 -clock clk [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
