* Test input, hand-written: stand-ins for the cells that the sa_offset deck
* instances, so that its search runs on a comparator whose offset is known.
* The comparator decides at sae's rising edge on v(dl) - v(dlb) - offset,
* and after a held 1 on that less history as well. Its latch nodes and dout
* behave as the drawn amplifier's do: both latch nodes high while sae is low,
* the loser's falls once sae is high, and dout holds the last decision.
* The parameters offset and history (volts), stuck (1 leaves the latch nodes
* at half the supply, so that nothing resolves) and forget (1 lets dout fall
* with sae, so that no decision is held) come from the test.

.subckt sense_amp dl dlb sae dout vdd vss
bcompare compare vss v = (v(dl) - v(dlb) - {offset} - {history}*v(previous)) > 0 ? 1 : 0
* previous holds the decision from before the edge, for the history term
rmaster master vss 1e12
rprevious previous vss 1e12
bprevious vss previous i = v(sae) < 0.2*{vdd} ? 1e-3*(v(decision) - v(previous)) : 0
cprevious previous vss 1f
* master tracks the comparison while sae is below 20% of the supply, slave
* tracks master while sae is above 80%: a decision taken at the rising edge and held until the next
* (behavioural, not event-driven, so that repeated transients start afresh)
bmaster vss master i = v(sae) < 0.2*{vdd} ? 1e-3*(v(compare) - v(master)) : 0
cmaster master vss 1f
bslave vss decision i = v(sae) > 0.8*{vdd} ? 1e-3*(v(master) - v(decision)) : 0
cslave decision vss 1f
rleak decision vss 1e12
bdout dout vss v = {forget} ? v(sae)*v(decision) : {vdd}*v(decision)
bleft latch_left vss v = {stuck} ? {vdd}/2 : {vdd} - v(sae)*v(decision)
bright latch_right vss v = {stuck} ? {vdd}/2 : {vdd} - v(sae)*(1 - v(decision))
.ends

* Ideal buffers and an idle flip-flop and write driver
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
bx X VGND v = v(A, VGND)
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
bx X VGND v = v(A, VGND)
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
rq Q VGND 1meg
rd D VGND 1e15
.ends
.subckt write_driver dl dlb din wen vdd vss
rdl dl vss 1e15
rdlb dlb vss 1e15
.ends

* A column: 30 fF a bitline, precharged to vdd while pre_n is low and joined
* to the data lines while sel is high, with cells that hold nodes q and qb
.subckt bitcell bl blb wl vdd vss
rq q vss 1meg
rqb qb vss 1meg
.ends
.subckt column bl blb dl dlb pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb wl2 vdd vss bitcell
xcell3 bl blb wl3 vdd vss bitcell
xcell4 bl blb wl4 vdd vss bitcell
xcell5 bl blb wl5 vdd vss bitcell
xcell6 bl blb wl6 vdd vss bitcell
xcell7 bl blb wl7 vdd vss bitcell
xcell8 bl blb wl8 vdd vss bitcell
xcell9 bl blb wl9 vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell
sprecharge_bl bl vdd vdd pre_n switch
sprecharge_blb blb vdd vdd pre_n switch
smux_bl bl dl sel vss switch
smux_blb blb dlb sel vss switch
cbl bl vss 30f
cblb blb vss 30f
.model switch sw vt=0.9 vh=0.1 ron=1k roff=1e12
.ends
