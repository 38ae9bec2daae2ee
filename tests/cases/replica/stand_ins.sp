* Test input, hand-written: stand-ins for the cells that the replica deck
* instances, so that its measures run on waveforms with known answers. The
* replica's sae and trip and block 0's data lines and outputs are sources
* set by the test's parameters (times in ns after the word line's 50% point,
* splits in volts):
*   sae_one, sae_zero    sae's 50% point in the read of 1 and of 0
*   split_one, split_zero  bit 7's split toward the data read
*   fire_one             0 keeps sae low in the read of 1
*   flip                 0 leaves dout7 where it was

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx X VGND v = v(A, VGND)
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
bx X VGND v = v(A, VGND)
.ends
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
bx X VGND v = v(A, VGND)
.ends
.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
bx X VGND v = v(A, VGND)
.ends

* the word line follows bs while gwl is high
.subckt wl_driver gwl bs lwl vdd vss
bword lwl vss v = v(bs, vss)*v(gwl, vss)/{vdd}
.ends
.subckt colmux bl blb dl dlb sel sel_n vdd vss
rbl bl vss 1e9
rblb blb vss 1e9
.ends
.subckt precharge bl blb pre_n vdd
rbl bl vdd 1e9
rblb blb vdd 1e9
.ends

* The word line crosses 50% at 35.35 ns and 55.35 ns in the two measured reads.
.subckt replica rsel pre_n ck chain_ok sae vdd vss
vsae sae vss pwl(0 0 {35.30n + sae_one*1n} 0 {35.40n + sae_one*1n} {vdd*fire_one} 39.4n {vdd*fire_one} 39.5n 0
+ {55.30n + sae_zero*1n} 0 {55.40n + sae_zero*1n} {vdd} 59.4n {vdd} 59.5n 0)
vtrip trip vss pwl(0 0 {35.30n + sae_one*0.5n} 0 {35.40n + sae_one*0.5n} {vdd} 39.4n {vdd} 39.5n 0
+ {55.30n + sae_zero*0.5n} 0 {55.40n + sae_zero*0.5n} {vdd} 59.4n {vdd} 59.5n 0)
rbl rbl vss 1e9
.ends
