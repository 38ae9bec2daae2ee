.subckt replica_cell bl blb wl vdd vss
* A bitcell with qb strapped to vdd: q holds 0, so the cell pulls bl down
* whenever wl is high, with the drawn cell's devices and junctions.
* ACCESS
xaccess_left bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1254 pd=1.37 ps=1.09 $ as the bitcell, so the replica current tracks the read current
xaccess_right blb wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1254 pd=1.37 ps=1.09 $ as the bitcell, loads the word line alike

* PULL-DOWN
xdown_left q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.1254 as=0.177 pd=1.09 ps=1.79 $ as the bitcell, held on
xdown_right vdd q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.1254 as=0.177 pd=1.09 ps=1.79 $ as the bitcell, held off

* PULL-UP
xup_left q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1323 as=0.1113 pd=1.47 ps=1.37 $ as the bitcell, held off
xup_right vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1323 as=0.1113 pd=1.47 ps=1.37 $ as the bitcell, both ends at vdd
.ends
