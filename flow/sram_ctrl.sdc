# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.15 [all_inputs]

# INPUTS
# Launched by an upstream flip-flop 0.3 ns after the rising edge.
set_input_delay 0.3 -clock clk [get_ports {cs we addr[*] din[*]}]

# LOADS
# Extracted array nets in pF, with 3 fF of route on the column selects.
set_load 0.0159 [get_ports pre_n]
set_load 0.020 [get_ports {col_sel[*]}]
set_load 0.0185 [get_ports {col_sel_n[*]}]
set_load 0.020 [get_ports {sae wen}]
set_load 0.010 [get_ports {bs[*]}]
set_load 0.003 [get_ports {row_addr[*] din_q[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# NOT TIMED BY STA
# The edge order inside ctrl_edges is self-timed: bs, wen and sae fall before
# pre_n, the sense enable waits on the delay chain, and the latches reopen only
# once pre_n is low. The transistor benches measure it, not STA. The precharge
# loop through u_idle is cut here, so that STA sees pre_n follow the clock alone.
set_disable_timing [get_cells u_edges/u_idle]

# LATCH GATE
# latch_open falls with the first of clk and pre_n to rise, and that is always
# clk, so the latches close straight from the clk pin. The arc from pre_n is cut
# to avoid timing hold against the later closing edge. It also opens the latches
# at the clk edge, ahead of pre_n, which can only lower the setup slack.
set_disable_timing -from B -to Y [get_cells u_edges/u_open]

# OUTPUTS
# The outputs drive the array, which has no timing model in this flow, so they
# carry their loads and no output delay. What STA judges is the input latches:
# the paths from the input pins to them and their setup and hold at 100 MHz.
