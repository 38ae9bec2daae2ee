* Row decoder and word line drivers on their array loads

.option klu

* SUPPLY
vsupply vdd 0 {vdd}
vbitline bl 0 {vdd}

* ADDRESS
* every bit moves together, 0 to 15 at 1 ns and back at 7 ns
vaddr1 a1_src 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
vaddr2 a2_src 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
vaddr3 a3_src 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
vaddr4 a4_src 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
xbuf_a1 a1_src 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_src 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_src 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbuf_a4 a4_src 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
ca1 a1 0 {5f*wire}
ca2 a2 0 {5f*wire}
ca3 a3 0 {5f*wire}
ca4 a4 0 {5f*wire}

* BLOCK SELECT
* bs0 pulses after each address change, bs1 stays low
vbs0 bs0_src 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0)
xbuf_bs0 bs0_src 0 0 vdd vdd bs0 sky130_fd_sc_hd__buf_8
xbuf_bs1 0 0 0 vdd vdd bs1 sky130_fd_sc_hd__buf_8
cbs0 bs0 0 {10f*wire}
cbs1 bs1 0 {10f*wire}

* DECODER
xdecoder a1 a2 a3 a4 gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7 gwl8 gwl9 gwl10 gwl11 gwl12 gwl13 gwl14 gwl15 vdd 0 row_decoder
cgwl0 gwl0 0 {5f*wire}
cgwl1 gwl1 0 {5f*wire}
cgwl2 gwl2 0 {5f*wire}
cgwl3 gwl3 0 {5f*wire}
cgwl4 gwl4 0 {5f*wire}
cgwl5 gwl5 0 {5f*wire}
cgwl6 gwl6 0 {5f*wire}
cgwl7 gwl7 0 {5f*wire}
cgwl8 gwl8 0 {5f*wire}
cgwl9 gwl9 0 {5f*wire}
cgwl10 gwl10 0 {5f*wire}
cgwl11 gwl11 0 {5f*wire}
cgwl12 gwl12 0 {5f*wire}
cgwl13 gwl13 0 {5f*wire}
cgwl14 gwl14 0 {5f*wire}
cgwl15 gwl15 0 {5f*wire}

* WORD LINE DRIVERS
xdriver0_0 gwl0 bs0 lwl0_0 vdd 0 wl_driver
xdriver0_1 gwl1 bs0 lwl0_1 vdd 0 wl_driver
xdriver0_2 gwl2 bs0 lwl0_2 vdd 0 wl_driver
xdriver0_3 gwl3 bs0 lwl0_3 vdd 0 wl_driver
xdriver0_4 gwl4 bs0 lwl0_4 vdd 0 wl_driver
xdriver0_5 gwl5 bs0 lwl0_5 vdd 0 wl_driver
xdriver0_6 gwl6 bs0 lwl0_6 vdd 0 wl_driver
xdriver0_7 gwl7 bs0 lwl0_7 vdd 0 wl_driver
xdriver0_8 gwl8 bs0 lwl0_8 vdd 0 wl_driver
xdriver0_9 gwl9 bs0 lwl0_9 vdd 0 wl_driver
xdriver0_10 gwl10 bs0 lwl0_10 vdd 0 wl_driver
xdriver0_11 gwl11 bs0 lwl0_11 vdd 0 wl_driver
xdriver0_12 gwl12 bs0 lwl0_12 vdd 0 wl_driver
xdriver0_13 gwl13 bs0 lwl0_13 vdd 0 wl_driver
xdriver0_14 gwl14 bs0 lwl0_14 vdd 0 wl_driver
xdriver0_15 gwl15 bs0 lwl0_15 vdd 0 wl_driver
xdriver1_0 gwl0 bs1 lwl1_0 vdd 0 wl_driver
xdriver1_1 gwl1 bs1 lwl1_1 vdd 0 wl_driver
xdriver1_2 gwl2 bs1 lwl1_2 vdd 0 wl_driver
xdriver1_3 gwl3 bs1 lwl1_3 vdd 0 wl_driver
xdriver1_4 gwl4 bs1 lwl1_4 vdd 0 wl_driver
xdriver1_5 gwl5 bs1 lwl1_5 vdd 0 wl_driver
xdriver1_6 gwl6 bs1 lwl1_6 vdd 0 wl_driver
xdriver1_7 gwl7 bs1 lwl1_7 vdd 0 wl_driver
xdriver1_8 gwl8 bs1 lwl1_8 vdd 0 wl_driver
xdriver1_9 gwl9 bs1 lwl1_9 vdd 0 wl_driver
xdriver1_10 gwl10 bs1 lwl1_10 vdd 0 wl_driver
xdriver1_11 gwl11 bs1 lwl1_11 vdd 0 wl_driver
xdriver1_12 gwl12 bs1 lwl1_12 vdd 0 wl_driver
xdriver1_13 gwl13 bs1 lwl1_13 vdd 0 wl_driver
xdriver1_14 gwl14 bs1 lwl1_14 vdd 0 wl_driver
xdriver1_15 gwl15 bs1 lwl1_15 vdd 0 wl_driver
clwl0_0 lwl0_0 0 {4f*wire}
clwl0_1 lwl0_1 0 {4f*wire}
clwl0_2 lwl0_2 0 {4f*wire}
clwl0_3 lwl0_3 0 {4f*wire}
clwl0_4 lwl0_4 0 {4f*wire}
clwl0_5 lwl0_5 0 {4f*wire}
clwl0_6 lwl0_6 0 {4f*wire}
clwl0_7 lwl0_7 0 {4f*wire}
clwl0_8 lwl0_8 0 {4f*wire}
clwl0_9 lwl0_9 0 {4f*wire}
clwl0_10 lwl0_10 0 {4f*wire}
clwl0_11 lwl0_11 0 {4f*wire}
clwl0_12 lwl0_12 0 {4f*wire}
clwl0_13 lwl0_13 0 {4f*wire}
clwl0_14 lwl0_14 0 {4f*wire}
clwl0_15 lwl0_15 0 {4f*wire}
clwl1_0 lwl1_0 0 {4f*wire}
clwl1_1 lwl1_1 0 {4f*wire}
clwl1_2 lwl1_2 0 {4f*wire}
clwl1_3 lwl1_3 0 {4f*wire}
clwl1_4 lwl1_4 0 {4f*wire}
clwl1_5 lwl1_5 0 {4f*wire}
clwl1_6 lwl1_6 0 {4f*wire}
clwl1_7 lwl1_7 0 {4f*wire}
clwl1_8 lwl1_8 0 {4f*wire}
clwl1_9 lwl1_9 0 {4f*wire}
clwl1_10 lwl1_10 0 {4f*wire}
clwl1_11 lwl1_11 0 {4f*wire}
clwl1_12 lwl1_12 0 {4f*wire}
clwl1_13 lwl1_13 0 {4f*wire}
clwl1_14 lwl1_14 0 {4f*wire}
clwl1_15 lwl1_15 0 {4f*wire}

* CELL ACCESS GATES
* rows 0 and 15 carry their 16 access devices in both blocks, the other rows only their wire
xaccess0_0_0 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_1 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_2 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_3 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_4 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_5 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_6 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_7 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_8 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_9 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_10 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_11 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_12 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_13 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_14 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_0_15 bl lwl0_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_0 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_1 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_2 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_3 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_4 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_5 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_6 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_7 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_8 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_9 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_10 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_11 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_12 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_13 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_14 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_0_15 bl lwl1_0 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_0 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_1 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_2 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_3 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_4 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_5 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_6 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_7 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_8 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_9 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_10 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_11 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_12 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_13 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_14 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess0_15_15 bl lwl0_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_0 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_1 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_2 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_3 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_4 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_5 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_6 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_7 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_8 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_9 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_10 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_11 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_12 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_13 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_14 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_15_15 bl lwl1_15 bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(a1) v(gwl0) v(gwl15) v(gwl3) v(gwl12) v(bs0) v(lwl0_0) v(lwl0_15)
tran 2p 13n
let half = 0.5 * v(vdd)[0]

* MEASURES
* each result starts negative, so a measure that fails leaves a value the check below catches
let on_up = -1
let off_up = -1
let on_down = -1
let off_down = -1
let rise_15 = -1
let fall_15 = -1
let rise_0 = -1
let fall_0 = -1
let glitch_3_up = -1
let glitch_12_up = -1
let glitch_3_down = -1
let glitch_12_down = -1
meas tran on_up trig v(a1) val=$&half rise=1 targ v(gwl15) val=$&half rise=1
meas tran off_up trig v(a1) val=$&half rise=1 targ v(gwl0) val=$&half fall=1
meas tran on_down trig v(a1) val=$&half fall=1 targ v(gwl0) val=$&half rise=1
meas tran off_down trig v(a1) val=$&half fall=1 targ v(gwl15) val=$&half fall=1
meas tran rise_15 trig v(bs0) val=$&half rise=1 targ v(lwl0_15) val=$&half rise=1
meas tran fall_15 trig v(bs0) val=$&half fall=1 targ v(lwl0_15) val=$&half fall=1
meas tran rise_0 trig v(bs0) val=$&half rise=2 targ v(lwl0_0) val=$&half rise=1
meas tran fall_0 trig v(bs0) val=$&half fall=2 targ v(lwl0_0) val=$&half fall=1
meas tran glitch_3_up max v(gwl3) from=0.5n to=6.5n
meas tran glitch_12_up max v(gwl12) from=0.5n to=6.5n
meas tran glitch_3_down max v(gwl3) from=6.5n to=12.5n
meas tran glitch_12_down max v(gwl12) from=6.5n to=12.5n

* RESULTS
* decode is the slower of the old row falling and the new row rising, over both
* address edges, from a1 (the four address buffers switch together)
let decode = on_up
if off_up > decode
  let decode = off_up
end
if on_down > decode
  let decode = on_down
end
if off_down > decode
  let decode = off_down
end
let decode_worst = on_up
if off_up < decode_worst
  let decode_worst = off_up
end
if on_down < decode_worst
  let decode_worst = on_down
end
if off_down < decode_worst
  let decode_worst = off_down
end
if decode_worst > 0
  let decode_ns = 1e9 * decode
  echo "decode_ns = $&decode_ns"
else
  echo "decode measure failed, no row change seen"
end

let rise = rise_15
if rise_0 > rise
  let rise = rise_0
end
if rise_15 > 0
  if rise_0 > 0
    let lwl_rise_ns = 1e9 * rise
    echo "lwl_rise_ns = $&lwl_rise_ns"
  else
    echo "lwl rise measure failed on row 0"
  end
else
  echo "lwl rise measure failed on row 15"
end

let fall = fall_15
if fall_0 > fall
  let fall = fall_0
end
if fall_15 > 0
  if fall_0 > 0
    let lwl_fall_ns = 1e9 * fall
    echo "lwl_fall_ns = $&lwl_fall_ns"
  else
    echo "lwl fall measure failed on row 0"
  end
else
  echo "lwl fall measure failed on row 15"
end

* rows 3 and 12 share one predecoded line with each changing row and must stay low
let glitch = glitch_3_up
if glitch_12_up > glitch
  let glitch = glitch_12_up
end
if glitch_3_down > glitch
  let glitch = glitch_3_down
end
if glitch_12_down > glitch
  let glitch = glitch_12_down
end
let glitch_low = glitch_3_up
if glitch_12_up < glitch_low
  let glitch_low = glitch_12_up
end
if glitch_3_down < glitch_low
  let glitch_low = glitch_3_down
end
if glitch_12_down < glitch_low
  let glitch_low = glitch_12_down
end
if glitch_low > -1
  let glitch_mv = 1000 * glitch
  echo "glitch_mv = $&glitch_mv"
end
.endc

.end
