* Macro on its pins, less the clk pin's driver and the dout flip-flops: kit buffers
* drive cs, we, addr and din from the stimulus sources, and each dout carries 10 fF
* of wire. Included by harness.sp (buf_2 on the clk pin and the dout flip-flops) and
* harness_fast_clk.sp (clkbuf_4 on the clk pin alone).

* The macro alone draws from vdd, the buffers and loads from vio.
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vss vss 0 0

* INPUT BUFFERS
xbcs cs_src vss vss vio vio cs sky130_fd_sc_hd__buf_2
xbwe we_src vss vss vio vio we sky130_fd_sc_hd__buf_2
xba0 addr0_src vss vss vio vio addr0 sky130_fd_sc_hd__buf_2
xba1 addr1_src vss vss vio vio addr1 sky130_fd_sc_hd__buf_2
xba2 addr2_src vss vss vio vio addr2 sky130_fd_sc_hd__buf_2
xba3 addr3_src vss vss vio vio addr3 sky130_fd_sc_hd__buf_2
xba4 addr4_src vss vss vio vio addr4 sky130_fd_sc_hd__buf_2
xbd0 din0_src vss vss vio vio din0 sky130_fd_sc_hd__buf_2
xbd1 din1_src vss vss vio vio din1 sky130_fd_sc_hd__buf_2
xbd2 din2_src vss vss vio vio din2 sky130_fd_sc_hd__buf_2
xbd3 din3_src vss vss vio vio din3 sky130_fd_sc_hd__buf_2
xbd4 din4_src vss vss vio vio din4 sky130_fd_sc_hd__buf_2
xbd5 din5_src vss vss vio vio din5 sky130_fd_sc_hd__buf_2
xbd6 din6_src vss vss vio vio din6 sky130_fd_sc_hd__buf_2
xbd7 din7_src vss vss vio vio din7 sky130_fd_sc_hd__buf_2

* MACRO
xdut clk cs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss drusram

* WIRE ON THE OUTPUTS
cw0 dout0 vss 10f
cw1 dout1 vss 10f
cw2 dout2 vss 10f
cw3 dout3 vss 10f
cw4 dout4 vss 10f
cw5 dout5 vss 10f
cw6 dout6 vss 10f
cw7 dout7 vss 10f
