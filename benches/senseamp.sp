Sense amplifier delay and write driver pull-down on array loads

.option klu

.include $ROOT/spice/colmux.spice

.param common = {vdd - 0.3}
.param half_split = 0.05

* SUPPLY
vsupply vdd 0 {vdd}

* SENSE ENABLE
* sae and wen come from drive-4 gates in the control, so drive-4 buffers
* stand in for them here.
* Three firings read 0, 1 and 0, so that each measured firing flips dout.
vsae sae_source 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0)
xsae_buffer sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 {10f*wire}

* READ DATA LINES
* 100 mV apart about a common mode 300 mV below vdd
vdl dl_source 0 pwl(0 {common - half_split} 4n {common - half_split} 4.1n {common + half_split} 8n {common + half_split} 8.1n {common - half_split})
vdlb dlb_source 0 pwl(0 {common + half_split} 4n {common + half_split} 4.1n {common - half_split} 8n {common - half_split} 8.1n {common + half_split})
rdl dl_source dl 1k
rdlb dlb_source dlb 1k
cdl dl 0 {25f*wire}
cdlb dlb 0 {25f*wire}

* AMPLIFIERS
xamplifier dl dlb sae dout vdd 0 sense_amp
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 {15f*wire}

* OTHER SEVEN BITS ON SAE
vspare spare 0 {vdd - 0.1}
xspare_amplifier1 vdd spare sae spare_out1 vdd 0 sense_amp
xspare_amplifier2 vdd spare sae spare_out2 vdd 0 sense_amp
xspare_amplifier3 vdd spare sae spare_out3 vdd 0 sense_amp
xspare_amplifier4 vdd spare sae spare_out4 vdd 0 sense_amp
xspare_amplifier5 vdd spare sae spare_out5 vdd 0 sense_amp
xspare_amplifier6 vdd spare sae spare_out6 vdd 0 sense_amp
xspare_amplifier7 vdd spare sae spare_out7 vdd 0 sense_amp

* WRITE CONTROLS
* Writes of 0, 1 and 0, each after a precharge, with the word line rising
* together with wen as the earliest case.
vpre pre_source 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 9n 0 9.1n {vdd} 12n {vdd})
vdin din_source 0 pwl(0 0 4.5n 0 4.6n {vdd} 8.5n {vdd} 8.6n 0)
vwen wen_source 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0 5.5n 0 5.6n {vdd} 7.5n {vdd} 7.6n 0 9.5n 0 9.6n {vdd} 11.5n {vdd} 11.6n 0)
xpre_buffer pre_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xdin_buffer din_source 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xwen_buffer wen_source 0 0 vdd vdd wen sky130_fd_sc_hd__buf_4
xwl_buffer wen_source 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
cwen wen 0 {10f*wire}
cwl wl 0 {4f*wire}

* WRITE PATH
xdriver wdl wdlb din wen vdd 0 write_driver
cwdl wdl 0 {25f*wire}
cwdlb wdlb 0 {25f*wire}
xmux bl blb wdl wdlb vdd 0 vdd 0 colmux
xprecharge bl blb pre_n vdd precharge
cbl bl 0 {12f*wire}
cblb blb 0 {12f*wire}
xcell bl blb wl vdd 0 bitcell

* OTHER SEVEN BITS ON WEN
rspare spare_line vdd 10k
xspare_driver1 spare_line spare_line 0 wen vdd 0 write_driver
xspare_driver2 spare_line spare_line 0 wen vdd 0 write_driver
xspare_driver3 spare_line spare_line 0 wen vdd 0 write_driver
xspare_driver4 spare_line spare_line 0 wen vdd 0 write_driver
xspare_driver5 spare_line spare_line 0 wen vdd 0 write_driver
xspare_driver6 spare_line spare_line 0 wen vdd 0 write_driver
xspare_driver7 spare_line spare_line 0 wen vdd 0 write_driver

.control
set num_threads=1
save v(vdd) v(sae) v(dout) v(wen) v(wl) v(bl) v(blb) v(xcell.q) v(xcell.qb)
tran 5p 12n 0 20p

let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply

* SENSE
let sense_rise = -1
let sense_fall = -1
meas tran sense_rise trig v(sae) val=$&half rise=1 td=4n targ v(dout) val=$&half rise=1 td=4n
meas tran sense_fall trig v(sae) val=$&half rise=1 td=8n targ v(dout) val=$&half fall=1 td=8n

* WRITE
let pull_one = -1
let pull_zero = -1
let flip_one = -1
let flip_zero = -1
meas tran pull_one trig v(wen) val=$&half rise=1 td=4n targ v(blb) val=$&low fall=1 td=4n
meas tran pull_zero trig v(wen) val=$&half rise=1 td=8n targ v(bl) val=$&low fall=1 td=8n
meas tran flip_one trig v(wl) val=$&half rise=1 td=4n targ v(xcell.q) val=$&half rise=1 td=4n
meas tran flip_zero trig v(wl) val=$&half rise=1 td=8n targ v(xcell.qb) val=$&half rise=1 td=8n

* FIGURES
if sense_rise > 0 & sense_fall > 0 & sense_rise < 2n & sense_fall < 2n
  let sense_ns = 1e9*max(sense_rise, sense_fall)
  echo "sense_ns = $&sense_ns"
else
  echo "senseamp: dout did not follow both firings, no sense figure"
end
if pull_one > 0 & pull_zero > 0 & pull_one < 2n & pull_zero < 2n
  let write_pull_ns = 1e9*max(pull_one, pull_zero)
  echo "write_pull_ns = $&write_pull_ns"
else
  echo "senseamp: a bitline did not reach 10% of vdd, no write figure"
end
if flip_one > 0 & flip_zero > 0 & flip_one < 2n & flip_zero < 2n
  let write_flip_ns = 1e9*max(flip_one, flip_zero)
  echo "write_flip_ns = $&write_flip_ns"
else
  echo "senseamp: the cell did not flip in both writes, no flip figure"
end
.endc

.end
