.subckt colmux bl blb dl dlb sel sel_n vdd vss
* TRUE SIDE
xpass_n_left bl sel dl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write low
xpass_p_left bl sel_n dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read split near vdd

* COMPLEMENT SIDE
xpass_n_right blb sel dlb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write low
xpass_p_right blb sel_n dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read split near vdd
.ends
