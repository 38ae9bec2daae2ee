* part of an extracted block0, the model bench's test input
.subckt other a b
C1 a b 5f
.ends
.subckt block0 bl0 blb0 dl0 dlb0
+ sae dout0 vdd vss
X0 xslice0_xsa_q xslice0_xsa_set_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 xslice0_xsa_tail dl0 xslice0_xsa_drain_left vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.3
X2 vdd xslice0_xsa_qb dout0 vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X3 bl0 wl15 xslice0_xcell15_q vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 xslice1_xsa_q xslice1_xsa_set_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw0 bl0 vss 4e-15
Cw1 bl0 vdd 6f
Cw2 blb0 vss 2e-15
Cw3 bl0 blb0 1e-15
Cw4 dl0 vss 8e-15
Cw5 dl0 xslice0_xsa_tail 0.5f
Cw6 sae xslice0_xsa_tail 1e-15
Cw7 sae xslice1_xsa_tail 1e-15
Cw8 sae vss 3e-15
Cw9 dout0 vss 2e-15
Cw10 xslice0_xsa_q xslice1_xsa_q 0.1f
Cw11 xslice0_xsa_q vss 0.3f
* a comment between the capacitors
Cw12 dlb0 vss 10e-15
.ends block0
