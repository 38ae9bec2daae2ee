# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.15 [all_inputs]

# PINS
# Inputs as the macro sees them, launched 0.3 ns after the rising edge, and dout
# into a few fF and a flip-flop downstream with half the cycle to spare.
set_input_delay 0.3 -clock clk [get_ports {cs we addr[*] din[*]}]
set_output_delay 5 -clock clk [get_ports {dout[*]}]
set_load 0.005 [get_ports {dout[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
