# Trim search constraints
current_design trim_search

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# DOUT comes from the SR latch's output buffer, and each output drives one buf_2 and 5 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.008 [all_outputs]

# Comparator decision
# DOUT settles at most 3.5 ns after the rising edge at the CLK pin, and the falling-edge
# registers take it 1.5 ns later. It holds until the next decision, so the early arrival only
# needs to come after the previous falling edge.
set_input_delay -clock clk -max 3.5 [get_ports dout]
set_input_delay -clock clk -min 0.0 [get_ports dout]

# Sequencer inputs
# START and RST_N change 2 to 5 ns after a falling edge of CLK, as the macro's sequencer drives
# them. RST_N is in fact released while CLK rests low, so this bound is tighter than it needs.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {start rst_n}]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports {start rst_n}]

# Trim outputs
# The registers move on the falling edge, and TRIM and SEARCH must settle before the next
# rising edge at the CLK pin, when the comparator decides on them. DONE is held to the same edge.
set_output_delay -clock clk -max 0.0 [get_ports {trim[*] search done}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] search done}]
