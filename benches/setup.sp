* drusram setup: writes and read-backs of words 0, 1, 30 and 31 with every input valid only from the parameter lead (ns) before each clock source edge, the clk pin driven fast
.include $ROOT/build/spice/sram_ctrl.spice
.include $ROOT/spice/drusram.spice
.include $ROOT/benches/harness_fast_clk.sp
.include $ROOT/build/stim/setup_stim.sp

.option klu
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(clk) v(cs) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(xdut.xctrl.latch_open)

* 100 ps step limit, a third of the time of 20 ps. At ss_cold it draws the clkbuf_4's
* edge at 0.15 to 0.17 ns from 10% to 90% against 0.136 ns at 20 ps, and near the
* edge of failing it is pessimistic: 0.282 ns of setup failed at 100 ps where 0.279 ns
* passed at 20 ps. At lead = 0.25 both steps pass, with setups within 1 ps. The
* datasheet's clk rise figures come from runs of this deck at 20 ps.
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
