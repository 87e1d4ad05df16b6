current_design yucca_logic

# CLOCK
# the bench's 1 MHz clock, 2 ns edges
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# INPUTS
# code, load, cal and the radix come from the host's registers on the same clock
set host_inputs [get_ports {cal code[*] load radix_in[*] radix_load}]
set_input_delay -max 100.0 -clock clk $host_inputs
set_input_delay -min 1.0 -clock clk $host_inputs

# cmp comes from the comparator's SR latch, settled within a fifth of the cycle after the logic's
# latch edge; rst_n and pd are asynchronous, each caught by a two-stage synchroniser
set analog_inputs [get_ports {cmp rst_n pd}]
set_input_delay -max 200.0 -clock clk $analog_inputs
set_input_delay -min 1.0 -clock clk $analog_inputs

set_input_transition 1.0 [all_inputs]

# OUTPUTS
# every output drives plain inverters of the analog side at VDDD levels, across a short wire
set_output_delay -max 100.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
