* drusram march: MATS++ over all 32 words at 100 MHz, whole macro on transistors
.include $ROOT/build/spice/sram_ctrl.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/drusram.spice
.include $ROOT/benches/harness.sp
.include $ROOT/build/stim/march_stim.sp

.option klu
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 250p $&stop_time
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
