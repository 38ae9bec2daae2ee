* Macro on its pins: kit buffers drive every input from the stimulus sources, and each
* dout drives a kit flip-flop's D pin and 10 fF of wire. Included by the whole-macro benches.

* The macro alone draws from vdd, the buffers and loads from vio.
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vss vss 0 0

* INPUT BUFFERS
xbclk clk_src vss vss vio vio clk sky130_fd_sc_hd__buf_2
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

* OUTPUT LOADS
xf0 clk dout0 vss vss vio vio q0 sky130_fd_sc_hd__dfxtp_1
xf1 clk dout1 vss vss vio vio q1 sky130_fd_sc_hd__dfxtp_1
xf2 clk dout2 vss vss vio vio q2 sky130_fd_sc_hd__dfxtp_1
xf3 clk dout3 vss vss vio vio q3 sky130_fd_sc_hd__dfxtp_1
xf4 clk dout4 vss vss vio vio q4 sky130_fd_sc_hd__dfxtp_1
xf5 clk dout5 vss vss vio vio q5 sky130_fd_sc_hd__dfxtp_1
xf6 clk dout6 vss vss vio vio q6 sky130_fd_sc_hd__dfxtp_1
xf7 clk dout7 vss vss vio vio q7 sky130_fd_sc_hd__dfxtp_1
cw0 dout0 vss 10f
cw1 dout1 vss 10f
cw2 dout2 vss 10f
cw3 dout3 vss 10f
cw4 dout4 vss 10f
cw5 dout5 vss 10f
cw6 dout6 vss 10f
cw7 dout7 vss 10f
