.subckt precharge bl blb pre_n vdd
* PULL-UPS
xpull_left bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores bitline and data line after a write
xpull_right blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores bitline and data line after a write

* EQUALISER
xequal bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evens the last millivolts between the lines
.ends
