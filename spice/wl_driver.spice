.subckt wl_driver gwl bs lwl vdd vss

* Every pfet is drawn at l=0.2 to cut its ff_hot leakage, which at l=0.15
* would reach about 100 nA in the word line inverter alone.

* NAND2, bs next to the output
xnand_pa sel_n bs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the word line fast
xnand_pb sel_n gwl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gwl never falls with bs high
xnand_na sel_n bs mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=2.29 $ bs fans out to 16, kept small
xnand_nb mid gwl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=2.29 ps=2.58 $ matches the stack top

* WORD LINE INVERTER
xinv_p lwl sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 access gates and the word line wire
xinv_n lwl sel_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the word line before precharge
.ends
