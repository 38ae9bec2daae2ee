* drusram setup: writes and read-backs of words 0, 1, 30 and 31 with every input valid only from the parameter lead (ns) before each clock source edge, the clk pin driven fast
.include $ROOT/build/spice/sram_ctrl.spice
.include $ROOT/spice/drusram.spice
.include $ROOT/benches/harness_fast_clk.sp
.include $ROOT/build/stim/setup_stim.sp

.option klu
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(clk) v(cs) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(xdut.xctrl.latch_open)

* A 100 ps step limit gave the same bit errors and setup at the pins within 3 ps
* of a 20 ps limit, at ss_cold with lead = 0.14, in a third of the time.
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
