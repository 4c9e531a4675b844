# Control logic on the sharp internal clock, 20 MS/s stretch rate
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each switch net drives six range or park switch gates, 0.1 to 0.2 pF with
# its wiring, and each takes the larger figure.
set_load 0.2 [get_ports {sw2 sw2_n sw34 sw34_n}]
set_load 0.02 [get_ports {gain_q1 gain_q0}]

# Sharp edges on the switch gates
# The resizer ignores a limit set on output ports alone, so the limit is set
# on the whole design, which every inner net meets anyway.
set_max_transition 0.5 [current_design]

# Asynchronous inputs
# gain1, gain0 and rst_n only enter synchronisers, so we bound the wire to the
# first flop instead of timing them against clk, and drop their hold checks.
set_input_delay 0 -clock clk [get_ports {gain1 gain0 rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {gain1 gain0 rst_n}]
set_false_path -hold -from [get_ports {gain1 gain0 rst_n}]

# Range switches
# They must settle within 10 ns of the rising edge, which leaves 15 ns of p1
# at 20 MS/s for the input to track the new range.
set_output_delay -max 40 -clock clk [get_ports {sw2 sw2_n sw34 sw34_n}]
set_output_delay -min 0 -clock clk [get_ports {sw2 sw2_n sw34 sw34_n}]

# Gain of the held sample, taken by the next stage at the rising edge
set_output_delay -max 5 -clock clk [get_ports {gain_q1 gain_q0}]
set_output_delay -min 0 -clock clk [get_ports {gain_q1 gain_q0}]
