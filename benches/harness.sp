* Macro on its pins: kit buffers drive every input from the stimulus sources, and each
* dout drives a kit flip-flop's D pin and 10 fF of wire. The clk pin's buf_2 also
* clocks the eight flip-flops, which gives the slowest clk edge of the benches.
* Included by the whole-macro benches.
.include $ROOT/benches/macro_pins.sp

* CLOCK
xbclk clk_src vss vss vio vio clk sky130_fd_sc_hd__buf_2

* OUTPUT LOADS
xf0 clk dout0 vss vss vio vio q0 sky130_fd_sc_hd__dfxtp_1
xf1 clk dout1 vss vss vio vio q1 sky130_fd_sc_hd__dfxtp_1
xf2 clk dout2 vss vss vio vio q2 sky130_fd_sc_hd__dfxtp_1
xf3 clk dout3 vss vss vio vio q3 sky130_fd_sc_hd__dfxtp_1
xf4 clk dout4 vss vss vio vio q4 sky130_fd_sc_hd__dfxtp_1
xf5 clk dout5 vss vss vio vio q5 sky130_fd_sc_hd__dfxtp_1
xf6 clk dout6 vss vss vio vio q6 sky130_fd_sc_hd__dfxtp_1
xf7 clk dout7 vss vss vio vio q7 sky130_fd_sc_hd__dfxtp_1
