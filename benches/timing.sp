* drusram timing: write and read 0x00 and 0xFF in an even and an odd word of the far row
.include $ROOT/build/spice/sram_ctrl.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/colslice.spice
.include $ROOT/spice/drusram.spice
.include $ROOT/benches/harness.sp
.include $ROOT/benches/timing_stim.sp

.option klu
.save v(clk) v(xdut.pre_n) v(xdut.bs0) v(xdut.bs1) v(xdut.sae) v(xdut.xctrl.latch_open)
+ v(xdut.lwl0_15) v(xdut.lwl1_15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3) v(xdut.dl4) v(xdut.dl5) v(xdut.dl6) v(xdut.dl7)
+ v(xdut.dlb0) v(xdut.dlb1) v(xdut.dlb2) v(xdut.dlb3) v(xdut.dlb4) v(xdut.dlb5) v(xdut.dlb6) v(xdut.dlb7)
+ v(xdut.xslice0.xcol.xcell15.q) v(xdut.xslice1.xcol.xcell15.q) v(xdut.xslice2.xcol.xcell15.q) v(xdut.xslice3.xcol.xcell15.q)
+ v(xdut.xslice4.xcol.xcell15.q) v(xdut.xslice5.xcol.xcell15.q) v(xdut.xslice6.xcol.xcell15.q) v(xdut.xslice7.xcol.xcell15.q)
+ v(xdut.xcol0.xcell15.q) v(xdut.xcol1.xcell15.q) v(xdut.xcol2.xcell15.q) v(xdut.xcol3.xcell15.q)
+ v(xdut.xcol4.xcell15.q) v(xdut.xcol5.xcell15.q) v(xdut.xcol6.xcell15.q) v(xdut.xcol7.xcell15.q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p $&stop_time
wrdata timing.txt all
.endc
.end
