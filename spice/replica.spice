.subckt replica rsel pre_n ck chain_ok sae vdd vss

* The replica line falls k times as fast as a read bitline of the same
* capacitance, so the detector trips once a real bitline has moved about
* (vdd - V_M) / k. k = 7 here.

* REPLICA WORD LINE
xword vdd rsel rwl vdd vss wl_driver
xgate_load vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the 16 - 2k access gates that the replica cells leave, as one

* CELLS
* Replica cells at the far end of the line, the others off
xcell0 rbl rblb rwl vdd vss replica_cell
xcell1 rbl rblb rwl vdd vss replica_cell
xcell2 rbl rblb rwl vdd vss replica_cell
xcell3 rbl rblb rwl vdd vss replica_cell
xcell4 rbl rblb rwl vdd vss replica_cell
xcell5 rbl rblb rwl vdd vss replica_cell
xcell6 rbl rblb rwl vdd vss replica_cell
xcell7 rbl rblb vss vdd vss bitcell
xcell8 rbl rblb vss vdd vss bitcell
xcell9 rbl rblb vss vdd vss bitcell
xcell10 rbl rblb vss vdd vss bitcell
xcell11 rbl rblb vss vdd vss bitcell
xcell12 rbl rblb vss vdd vss bitcell
xcell13 rbl rblb vss vdd vss bitcell
xcell14 rbl rblb vss vdd vss bitcell
xcell15 rbl rblb vss vdd vss bitcell

* PRECHARGE AND DATA LINE LOAD
* Block 0's mux, always on, puts a data line on the replica line as on a read
* bitline. xdata_load stands for everything else on that data line: the
* amplifier's input gate (4/0.3), the write driver's enable drain (2/0.15),
* bit 7's wire in block 0 and to block 1 (2.8/1) and the two drains of
* block 1's mux, held off. Its length was set by ngspice at tt (kit models
* only) from the charge each side takes as it falls from 1.8 V:
*   to 1.5 V   old 36.01 fF   xdata_load 35.98 fF
*   to 0.9 V   old 35.55 fF   xdata_load 35.49 fF
* The deck:
*   .lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
*   .include spice/colmux.spice
*   vdd vdd 0 1.8
*   vold old 0 pwl(0 1.8 1u 0.5)
*   vnew new 0 pwl(0 1.8 1u 0.5)
*   xmux_far vdd vdd old dlb_far 0 vdd vdd 0 colmux
*   xinput_load 0 old 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.58 pd=8.29 ps=8.29
*   xdriver_load old 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=4.29
*   xwire_load 0 old 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
*   xcap 0 new 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2.26 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   .control
*   set num_threads=1
*   tran 2n 1u
*   let q_old = integ(-i(vold))
*   let q_new = integ(-i(vnew))
*   meas tran q15o find q_old when v(old)=1.5
*   meas tran q15n find q_new when v(new)=1.5
*   meas tran q09o find q_old when v(old)=0.9
*   meas tran q09n find q_new when v(new)=0.9
*   print q15o/0.3 q15n/0.3 q09o/0.9 q09n/0.9
*   .endc
xprecharge rbl rblb pre_n vdd precharge
xmux rbl rblb rdl rdlb vdd vss vdd vss colmux
xdata_load vss rdl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.26 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one device for the amplifier's gate, the write driver's drain, the wire and the other block's mux

* DETECTOR AND KEEPER
* The keeper holds the line low once the detector has tripped, so a clock
* stopped high keeps sae up; precharge overpowers it.
xdetect_p trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby; trips near 0.85 V with the nfet
xdetect_n trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep rbl trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the precharge pull-up

* SAE GATE AND DRIVER
* sae = trip and ck and chain_ok, with trip, the late input, next to the output
xgate_pa sae_n trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends sae at the clock's fall
xgate_pb sae_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends sae at the clock's fall
xgate_pc sae_n chain_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xgate_na sae_n trip stack_upper vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=4.29 $ three in series
xgate_nb stack_upper ck stack_lower vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=4.29 ps=4.29 $ three in series
xgate_nc stack_lower chain_ok vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=4.29 ps=4.58 $ three in series
xdrive_p sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off in standby; eight amplifiers and block 0's sae wire, about 50 fF
xdrive_n sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends sae before pre_n falls
.ends
