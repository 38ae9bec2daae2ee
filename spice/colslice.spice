.subckt colslice dl dlb pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 din wen sae dout vdd vss
xcol dl dlb pre_n sel sel_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss column
xwd dl dlb din wen vdd vss write_driver
xsa dl dlb sae dout vdd vss sense_amp

* data line inside the slice
cdl dl vss {2f*wire}
cdlb dlb vss {2f*wire}
.ends
