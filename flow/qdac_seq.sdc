# Sequencer constraints: the bench's clocks, its data and reset, and the quarter that s has to settle
current_design qdac_seq

# clocks, rising together at the start of every period
create_clock -name clk1 -period 1000 -waveform {0 500} [get_ports clk1]
create_clock -name clk2 -period 500 -waveform {0 250} [get_ports clk2]

# sources and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# d moves after the falling edge of clk1
set_input_delay -clock clk1 -clock_fall -max 50 [get_ports {d[*]}]
set_input_delay -clock clk1 -clock_fall -min 0 [get_ports {d[*]}]

# rst_n moves only in the middle of a quarter, 125 ns after either edge of clk2
set_input_delay -clock clk2 125 [get_ports rst_n]
set_input_delay -clock clk2 -clock_fall -add_delay 125 [get_ports rst_n]

# Every s[k] is referred to both edges of clk2, so each has exactly one quarter from its own
# edge to the start of the next quarter, and must not move before its edge.
set_output_delay -clock clk2 0 [all_outputs]
set_output_delay -clock clk2 -clock_fall -add_delay 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
