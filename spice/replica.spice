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
* bitline. xdata_load stands for the rest of bit 7's data line: the
* amplifier's input gate (4/0.3), the write driver's enable drain (2/0.15),
* the wire in block 0 and to block 1 (2.8/1 of gate) and block 1's mux, held
* off. Its length matches their charge in ngspice at tt: 35.98 against
* 36.01 fF falling from 1.8 to 1.5 V, 35.49 against 35.55 fF to 0.9 V.
xprecharge rbl rblb pre_n vdd precharge
xmux rbl rblb rdl rdlb vdd vss vdd vss colmux
xdata_load vss rdl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.26 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one device for the amplifier's gate, the write driver's drain, the wire and the other block's mux

* DETECTOR AND KEEPER
* The keeper holds the line low once the detector has tripped, so a clock
* stopped high keeps sae up; precharge overpowers it.
xdetect_p trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby; with the nfet it sets the trip point
xdetect_n trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep rbl trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the precharge pull-up

* SAE GATE AND DRIVER
* sae = trip and ck and chain_ok, with trip, the late input, next to the output
xgate_pa sae_n trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores sae_n once precharge lifts the line
xgate_pb sae_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends sae at the clock's fall
xgate_pc sae_n chain_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in standby
xgate_na sae_n trip stack_upper vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=4.29 $ 2 um each, so three in series still pull the driver's 6 um gate down fast
xgate_nb stack_upper ck stack_lower vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=4.29 ps=4.29 $ 2 um each, so three in series still pull the driver's 6 um gate down fast
xgate_nc stack_lower chain_ok vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=4.29 ps=4.58 $ 2 um each, so three in series still pull the driver's 6 um gate down fast
xdrive_p sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off in standby; eight amplifiers and block 0's sae wire, about 50 fF estimated
xdrive_n sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends sae before pre_n falls
.ends
