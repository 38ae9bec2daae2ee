* Macro on its pins with a fast clk edge: a clkbuf_4 drives the clk pin alone, and a
* buf_2 from the same source clocks the eight dout flip-flops. Every other input and
* load is as in harness.sp. Included by the setup bench.
.include $ROOT/benches/macro_pins.sp

* CLOCK
* clkbuf_4 with nothing but the macro's clk pin on it: the fastest clk edge that the
* datasheet's setup is stated for
xbclk clk_src vss vss vio vio clk sky130_fd_sc_hd__clkbuf_4
xbflops clk_src vss vss vio vio clk_flops sky130_fd_sc_hd__buf_2

* OUTPUT LOADS
xf0 clk_flops dout0 vss vss vio vio q0 sky130_fd_sc_hd__dfxtp_1
xf1 clk_flops dout1 vss vss vio vio q1 sky130_fd_sc_hd__dfxtp_1
xf2 clk_flops dout2 vss vss vio vio q2 sky130_fd_sc_hd__dfxtp_1
xf3 clk_flops dout3 vss vss vio vio q3 sky130_fd_sc_hd__dfxtp_1
xf4 clk_flops dout4 vss vss vio vio q4 sky130_fd_sc_hd__dfxtp_1
xf5 clk_flops dout5 vss vss vio vio q5 sky130_fd_sc_hd__dfxtp_1
xf6 clk_flops dout6 vss vss vio vio q6 sky130_fd_sc_hd__dfxtp_1
xf7 clk_flops dout7 vss vss vio vio q7 sky130_fd_sc_hd__dfxtp_1
