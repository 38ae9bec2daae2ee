.subckt bitcell bl blb wl vdd vss
* ACCESS
xaccess_left bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=1.13 $ minimum, sets the read current
xaccess_right blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=1.13 $ minimum, sets the read current

* PULL-DOWN
xdown_left q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.97 ps=2.26 $ twice the access for read stability
xdown_right qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.97 ps=2.26 $ twice the access for read stability

* PULL-UP
xup_left q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to cut leakage and lose to the access in a write
xup_right qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to cut leakage and lose to the access in a write
.ends
