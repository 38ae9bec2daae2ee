.subckt block0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7
+ pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ din0 din1 din2 din3 din4 din5 din6 din7 wen sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* EIGHT SLICES, side by side as drawn
xslice0 bl0 blb0 dl0 dlb0 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din0 wen sae dout0 vdd vss colslice
xslice1 bl1 blb1 dl1 dlb1 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din1 wen sae dout1 vdd vss colslice
xslice2 bl2 blb2 dl2 dlb2 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din2 wen sae dout2 vdd vss colslice
xslice3 bl3 blb3 dl3 dlb3 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din3 wen sae dout3 vdd vss colslice
xslice4 bl4 blb4 dl4 dlb4 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din4 wen sae dout4 vdd vss colslice
xslice5 bl5 blb5 dl5 dlb5 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din5 wen sae dout5 vdd vss colslice
xslice6 bl6 blb6 dl6 dlb6 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din6 wen sae dout6 vdd vss colslice
xslice7 bl7 blb7 dl7 dlb7 pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din7 wen sae dout7 vdd vss colslice
.ends
