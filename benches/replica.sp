Replica sense enable: block 0 with the replica column, write and read cell 15 of bit 7

.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/colmux.spice
.include $ROOT/spice/precharge.spice

.option klu
vsupply vdd 0 {vdd}
vground vss 0 0

* SOURCES
* Cycles of 10 ns, precharge in the low half. Each access rises after pre_n
* and falls before it, and the clock falls ahead of the access, as ctrl_edges
* orders them. The cycles write 0, read, write 1, read, write 0, read: the
* first read only presets dout, the other two flip it and are measured.
vclock clock_src 0 pwl(0 0 5n 0 5.1n {vdd} 9.4n {vdd} 9.5n 0 15n 0 15.1n {vdd} 19.4n {vdd} 19.5n 0
+ 25n 0 25.1n {vdd} 29.4n {vdd} 29.5n 0 35n 0 35.1n {vdd} 39.4n {vdd} 39.5n 0
+ 45n 0 45.1n {vdd} 49.4n {vdd} 49.5n 0 55n 0 55.1n {vdd} 59.4n {vdd} 59.5n 0)
vpre pre_src 0 pwl(0 0 5n 0 5.1n {vdd} 9.9n {vdd} 10n 0 15n 0 15.1n {vdd} 19.9n {vdd} 20n 0
+ 25n 0 25.1n {vdd} 29.9n {vdd} 30n 0 35n 0 35.1n {vdd} 39.9n {vdd} 40n 0
+ 45n 0 45.1n {vdd} 49.9n {vdd} 50n 0 55n 0 55.1n {vdd} 59.9n {vdd} 60n 0)
vother other_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 9.9n 0 10n {vdd} 15n {vdd} 15.1n 0 19.9n 0 20n {vdd}
+ 25n {vdd} 25.1n 0 29.9n 0 30n {vdd} 35n {vdd} 35.1n 0 39.9n 0 40n {vdd}
+ 45n {vdd} 45.1n 0 49.9n 0 50n {vdd} 55n {vdd} 55.1n 0 59.9n 0 60n {vdd})
vaccess access_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.6n {vdd} 9.7n 0 15.3n 0 15.4n {vdd} 19.6n {vdd} 19.7n 0
+ 25.3n 0 25.4n {vdd} 29.6n {vdd} 29.7n 0 35.3n 0 35.4n {vdd} 39.6n {vdd} 39.7n 0
+ 45.3n 0 45.4n {vdd} 49.6n {vdd} 49.7n 0 55.3n 0 55.4n {vdd} 59.6n {vdd} 59.7n 0)
vwrite write_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.6n {vdd} 9.7n 0
+ 25.3n 0 25.4n {vdd} 29.6n {vdd} 29.7n 0 45.3n 0 45.4n {vdd} 49.6n {vdd} 49.7n 0)
vread read_src 0 pwl(0 0 15.3n 0 15.4n {vdd} 19.6n {vdd} 19.7n 0
+ 35.3n 0 35.4n {vdd} 39.6n {vdd} 39.7n 0 55.3n 0 55.4n {vdd} 59.6n {vdd} 59.7n 0)
vdata data_src 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0)
vrow row_src 0 pwl(0 0 1n 0 1.1n {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0

* CONTROL DRIVERS
* Kit cells of the strength that sram_ctrl ends each control with. rsel is
* driven as bs is, so the replica word line starts with the real one.
xdrive_ck clock_src vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_2
xdrive_pre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8
xdrive_bs access_src vss vss vdd vdd bs sky130_fd_sc_hd__buf_4
xdrive_rsel read_src vss vss vdd vdd rsel sky130_fd_sc_hd__buf_4
xdrive_wen write_src vss vss vdd vdd wen sky130_fd_sc_hd__buf_4
xdrive_sel high_src vss vss vdd vdd sel sky130_fd_sc_hd__buf_4
xdrive_sel_n low_src vss vss vdd vdd sel_n sky130_fd_sc_hd__buf_4
xdrive_other other_src vss vss vdd vdd other_sel sky130_fd_sc_hd__buf_4
xdrive_other_n pre_src vss vss vdd vdd other_sel_n sky130_fd_sc_hd__buf_4
xdrive_row row_src vss vss vdd vdd gwl sky130_fd_sc_hd__buf_2
xdrive_data data_src vss vss vdd vdd din sky130_fd_sc_hd__buf_2

* Wire outside the drawn blocks, as in the macro's netlist. The replica sits at
* block 0's edge, so rsel and sae take the route to the array's edge.
cpre_n pre_n vss {3f*wire}
cbs bs vss {10f*wire}
crsel rsel vss {3f*wire}
cwen wen vss {3f*wire}
csel sel vss {3f*wire}
csel_n sel_n vss {3f*wire}
csae sae vss {3f*wire}
cgwl gwl vss {9f*wire}

* WORD LINES
* Row 15's driver and the other 15 drivers on bs, whose inputs load it as in
* the macro
xword gwl bs wl15 vdd vss wl_driver
xword_idle0 vss bs idle_wl0 vdd vss wl_driver
xword_idle1 vss bs idle_wl1 vdd vss wl_driver
xword_idle2 vss bs idle_wl2 vdd vss wl_driver
xword_idle3 vss bs idle_wl3 vdd vss wl_driver
xword_idle4 vss bs idle_wl4 vdd vss wl_driver
xword_idle5 vss bs idle_wl5 vdd vss wl_driver
xword_idle6 vss bs idle_wl6 vdd vss wl_driver
xword_idle7 vss bs idle_wl7 vdd vss wl_driver
xword_idle8 vss bs idle_wl8 vdd vss wl_driver
xword_idle9 vss bs idle_wl9 vdd vss wl_driver
xword_idle10 vss bs idle_wl10 vdd vss wl_driver
xword_idle11 vss bs idle_wl11 vdd vss wl_driver
xword_idle12 vss bs idle_wl12 vdd vss wl_driver
xword_idle13 vss bs idle_wl13 vdd vss wl_driver
xword_idle14 vss bs idle_wl14 vdd vss wl_driver

* REPLICA COLUMN
* chain_ok is high with margin = 0. The replica line carries the wire corner's
* excess over the nominal extraction like the real bitlines: 6.9 fF, the
* largest bitline wire in block0's extraction (scripts/wires.tcl, signoff
* extract of block0, extracted layout).
xreplica rsel pre_n ck vdd sae vdd vss replica
cexcess_replica xreplica.rbl vss {max(wire-1,0)*6.9f}

* BLOCK 0
* Every bit writes and reads row 15 alike. Bit 7 runs the longest way to
* block 1 and carries the most data line, so it is the bit measured.
xblock0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7
+ pre_n sel sel_n vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15
+ din din din din din din din din wen sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss block0
cexcess_bl0 bl0 vss {max(wire-1,0)*6.9f}
cexcess_blb0 blb0 vss {max(wire-1,0)*6.9f}
cexcess_bl1 bl1 vss {max(wire-1,0)*6.9f}
cexcess_blb1 blb1 vss {max(wire-1,0)*6.9f}
cexcess_bl2 bl2 vss {max(wire-1,0)*6.9f}
cexcess_blb2 blb2 vss {max(wire-1,0)*6.9f}
cexcess_bl3 bl3 vss {max(wire-1,0)*6.9f}
cexcess_blb3 blb3 vss {max(wire-1,0)*6.9f}
cexcess_bl4 bl4 vss {max(wire-1,0)*6.9f}
cexcess_blb4 blb4 vss {max(wire-1,0)*6.9f}
cexcess_bl5 bl5 vss {max(wire-1,0)*6.9f}
cexcess_blb5 blb5 vss {max(wire-1,0)*6.9f}
cexcess_bl6 bl6 vss {max(wire-1,0)*6.9f}
cexcess_blb6 blb6 vss {max(wire-1,0)*6.9f}
cexcess_bl7 bl7 vss {max(wire-1,0)*6.9f}
cexcess_blb7 blb7 vss {max(wire-1,0)*6.9f}

* BLOCK 1 ON THE DATA LINES
* Each pair runs on to a column of block 1, whose mux is on in precharge and
* off in the access. The run between the blocks is the macro's (scripts/wires.tcl).
xother_mux0 other_bl0 other_blb0 dl0 dlb0 other_sel other_sel_n vdd vss colmux
xother_mux1 other_bl1 other_blb1 dl1 dlb1 other_sel other_sel_n vdd vss colmux
xother_mux2 other_bl2 other_blb2 dl2 dlb2 other_sel other_sel_n vdd vss colmux
xother_mux3 other_bl3 other_blb3 dl3 dlb3 other_sel other_sel_n vdd vss colmux
xother_mux4 other_bl4 other_blb4 dl4 dlb4 other_sel other_sel_n vdd vss colmux
xother_mux5 other_bl5 other_blb5 dl5 dlb5 other_sel other_sel_n vdd vss colmux
xother_mux6 other_bl6 other_blb6 dl6 dlb6 other_sel other_sel_n vdd vss colmux
xother_mux7 other_bl7 other_blb7 dl7 dlb7 other_sel other_sel_n vdd vss colmux
xother_pre0 other_bl0 other_blb0 pre_n vdd precharge
xother_pre1 other_bl1 other_blb1 pre_n vdd precharge
xother_pre2 other_bl2 other_blb2 pre_n vdd precharge
xother_pre3 other_bl3 other_blb3 pre_n vdd precharge
xother_pre4 other_bl4 other_blb4 pre_n vdd precharge
xother_pre5 other_bl5 other_blb5 pre_n vdd precharge
xother_pre6 other_bl6 other_blb6 pre_n vdd precharge
xother_pre7 other_bl7 other_blb7 pre_n vdd precharge
.param other_line = 6.8f $ block1's extracted bitline wire (scripts/wires.tcl)
cother_bl0 other_bl0 vss {other_line*wire}
cother_blb0 other_blb0 vss {other_line*wire}
cother_bl1 other_bl1 vss {other_line*wire}
cother_blb1 other_blb1 vss {other_line*wire}
cother_bl2 other_bl2 vss {other_line*wire}
cother_blb2 other_blb2 vss {other_line*wire}
cother_bl3 other_bl3 vss {other_line*wire}
cother_blb3 other_blb3 vss {other_line*wire}
cother_bl4 other_bl4 vss {other_line*wire}
cother_blb4 other_blb4 vss {other_line*wire}
cother_bl5 other_bl5 vss {other_line*wire}
cother_blb5 other_blb5 vss {other_line*wire}
cother_bl6 other_bl6 vss {other_line*wire}
cother_blb6 other_blb6 vss {other_line*wire}
cother_bl7 other_bl7 vss {other_line*wire}
cother_blb7 other_blb7 vss {other_line*wire}
cbetween_dl0 dl0 vss {3.4f*wire}
cbetween_dlb0 dlb0 vss {3.4f*wire}
cbetween_dl1 dl1 vss {4.8f*wire}
cbetween_dlb1 dlb1 vss {4.8f*wire}
cbetween_dl2 dl2 vss {6.2f*wire}
cbetween_dlb2 dlb2 vss {6.2f*wire}
cbetween_dl3 dl3 vss {7.5f*wire}
cbetween_dlb3 dlb3 vss {7.5f*wire}
cbetween_dl4 dl4 vss {8.9f*wire}
cbetween_dlb4 dlb4 vss {8.9f*wire}
cbetween_dl5 dl5 vss {10.2f*wire}
cbetween_dlb5 dlb5 vss {10.2f*wire}
cbetween_dl6 dl6 vss {11.6f*wire}
cbetween_dlb6 dlb6 vss {11.6f*wire}
cbetween_dl7 dl7 vss {13.0f*wire}
cbetween_dlb7 dlb7 vss {13.0f*wire}

* OUTPUT LOADS
* each dout drives one flip-flop input and its wire
xload0 dout0 vss vss vdd vdd load0 sky130_fd_sc_hd__buf_2
cdout0 dout0 vss {5f*wire}
xload1 dout1 vss vss vdd vdd load1 sky130_fd_sc_hd__buf_2
cdout1 dout1 vss {5f*wire}
xload2 dout2 vss vss vdd vdd load2 sky130_fd_sc_hd__buf_2
cdout2 dout2 vss {5f*wire}
xload3 dout3 vss vss vdd vdd load3 sky130_fd_sc_hd__buf_2
cdout3 dout3 vss {5f*wire}
xload4 dout4 vss vss vdd vdd load4 sky130_fd_sc_hd__buf_2
cdout4 dout4 vss {5f*wire}
xload5 dout5 vss vss vdd vdd load5 sky130_fd_sc_hd__buf_2
cdout5 dout5 vss {5f*wire}
xload6 dout6 vss vss vdd vdd load6 sky130_fd_sc_hd__buf_2
cdout6 dout6 vss {5f*wire}
xload7 dout7 vss vss vdd vdd load7 sky130_fd_sc_hd__buf_2
cdout7 dout7 vss {5f*wire}

.save v(vdd) v(wl15) v(sae) v(xreplica.trip) v(dl7) v(dlb7) v(dout7) v(dl0) v(dlb0) v(dout0)
* 20 ps steps gave the 10 ps figures within 2.2 mV and 0.5 ps at tt, nfast_hot and nslow_cold
.tran 20p 60.5n

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* READ 1, fourth cycle
let word_one = -1
let sae_one = -1
let trip_one = -1
meas tran word_one when v(wl15)=$&half rise=1 td=35n > /dev/null
meas tran sae_one when v(sae)=$&half rise=1 td=35n > /dev/null
meas tran trip_one when v(xreplica.trip)=$&half rise=1 td=35n > /dev/null
let valid_one = 1
if word_one < 35e-9 | word_one > 39e-9
  echo "replica: word line did not rise in the read of 1"
  let valid_one = 0
end
if sae_one <= word_one | sae_one > 39.4e-9
  echo "replica: sae did not rise in the read of 1"
  let valid_one = 0
end
if valid_one > 0
  meas tran dl7_one find v(dl7) at=$&sae_one > /dev/null
  meas tran dlb7_one find v(dlb7) at=$&sae_one > /dev/null
  meas tran dl0_one find v(dl0) at=$&sae_one > /dev/null
  meas tran dlb0_one find v(dlb0) at=$&sae_one > /dev/null
  meas tran dout7_before_one find v(dout7) at=35.2n > /dev/null
  meas tran dout7_after_one find v(dout7) at=39.3n > /dev/null
  meas tran dout0_before_one find v(dout0) at=35.2n > /dev/null
  meas tran dout0_after_one find v(dout0) at=39.3n > /dev/null
  if dout7_before_one > half | dout7_after_one < half
    echo "replica: dout7 did not rise in the read of 1"
    let valid_one = 0
  end
end

* READ 0, sixth cycle
let word_zero = -1
let sae_zero = -1
let trip_zero = -1
meas tran word_zero when v(wl15)=$&half rise=1 td=55n > /dev/null
meas tran sae_zero when v(sae)=$&half rise=1 td=55n > /dev/null
meas tran trip_zero when v(xreplica.trip)=$&half rise=1 td=55n > /dev/null
let valid_zero = 1
if word_zero < 55e-9 | word_zero > 59e-9
  echo "replica: word line did not rise in the read of 0"
  let valid_zero = 0
end
if sae_zero <= word_zero | sae_zero > 59.4e-9
  echo "replica: sae did not rise in the read of 0"
  let valid_zero = 0
end
if valid_zero > 0
  meas tran dl7_zero find v(dl7) at=$&sae_zero > /dev/null
  meas tran dlb7_zero find v(dlb7) at=$&sae_zero > /dev/null
  meas tran dl0_zero find v(dl0) at=$&sae_zero > /dev/null
  meas tran dlb0_zero find v(dlb0) at=$&sae_zero > /dev/null
  meas tran dout7_before_zero find v(dout7) at=55.2n > /dev/null
  meas tran dout7_after_zero find v(dout7) at=59.3n > /dev/null
  meas tran dout0_before_zero find v(dout0) at=55.2n > /dev/null
  meas tran dout0_after_zero find v(dout0) at=59.3n > /dev/null
  if dout7_before_zero < half | dout7_after_zero > half
    echo "replica: dout7 did not fall in the read of 0"
    let valid_zero = 0
  end
end

* FIGURES
* Splits are signed toward the data read, at sae's rising 50% point.
if valid_one > 0 & valid_zero > 0
  let split_one_mv = (dl7_one - dlb7_one)*1e3
  let split_zero_mv = (dlb7_zero - dl7_zero)*1e3
  let split_mv = split_one_mv
  if split_zero_mv < split_one_mv
    let split_mv = split_zero_mv
  end
  let wl_to_sae_ns = (sae_one - word_one)*1e9
  if sae_zero - word_zero > sae_one - word_one
    let wl_to_sae_ns = (sae_zero - word_zero)*1e9
  end
  echo "split_one_mv = $&split_one_mv"
  echo "split_zero_mv = $&split_zero_mv"
  echo "split_mv = $&split_mv"
  echo "wl_to_sae_ns = $&wl_to_sae_ns"

  * detector trip, from the local word line, and trip to sae
  if trip_one > word_one & trip_one < sae_one & trip_zero > word_zero & trip_zero < sae_zero
    let trip_ns = (trip_one - word_one)*1e9
    let trip_to_sae_ns = (sae_one - trip_one)*1e9
    if trip_zero - word_zero > trip_one - word_one
      let trip_ns = (trip_zero - word_zero)*1e9
    end
    if sae_zero - trip_zero > sae_one - trip_one
      let trip_to_sae_ns = (sae_zero - trip_zero)*1e9
    end
    echo "trip_ns = $&trip_ns"
    echo "trip_to_sae_ns = $&trip_to_sae_ns"
  else
    echo "replica: no detector trip between the word line and sae"
  end

  * Bit 0 has the lightest data line, so its split is the largest.
  if dout0_before_one < half & dout0_after_one > half & dout0_before_zero > half & dout0_after_zero < half
    let split_bit0_mv = (dl0_one - dlb0_one)*1e3
    if dlb0_zero - dl0_zero > dl0_one - dlb0_one
      let split_bit0_mv = (dlb0_zero - dl0_zero)*1e3
    end
    echo "split_bit0_mv = $&split_bit0_mv"
  else
    echo "replica: dout0 did not follow the reads"
  end
end
.endc

.end
