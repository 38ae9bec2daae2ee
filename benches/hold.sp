* drusram hold: writes and read-backs of words 0, 1, 30 and 31 with every input valid only until the parameter lag (ns) after each clock source edge, the clk pin driven slow
.include $ROOT/build/spice/sram_ctrl.spice
.include $ROOT/spice/drusram.spice
.include $ROOT/benches/harness.sp
.include $ROOT/build/stim/hold_stim.sp

.option klu
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(clk) v(cs) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(xdut.xctrl.latch_open)

* 100 ps step limit: at ss_cold, lag = 0.2 and 0.3, a 20 ps limit gave the same bit
* errors and the longest hold within 4 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p $&stop_time
wrdata pins.txt v(clk) v(cs) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(xdut.xctrl.latch_open)
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
