source [file join $root scripts model_bench.tcl]

# Waveform table from breakpoint lists {t_ns v ...}, on a 10 ps grid to t_end ns.
proc model_table {t_end signals} {
    set names [linsert [dict keys $signals] 0 time]
    set columns [lrepeat [llength $names] {}]
    for {set i 0} {$i <= round($t_end * 100)} {incr i} {
        set t [expr {$i * 0.01}]
        lset columns 0 end+1 [expr {$t * 1e-9}]
        set c 1
        foreach points [dict values $signals] {
            set v [lindex $points 1]
            foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
                if {$t1 eq ""} break
                if {$t >= $t0 && $t <= $t1} {
                    set v [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                    break
                }
                set v $v1
            }
            lset columns $c end+1 $v
            incr c
        }
    }
    return [dict create names $names columns $columns]
}

# NUMBERS AND NETLISTS
case model_spice_numbers {
    expect_near [model::number 14.9f] 14.9e-15 1e-27 "femto suffix"
    expect_near [model::number 3.07e-18] 3.07e-18 1e-30 "exponent"
    expect_near [model::number 2MEG] 2e6 1e-6 "meg in capitals"
    expect_near [model::number 1.5] 1.5 1e-12 "plain"
    expect_near [model::number .5p] 0.5e-12 1e-24 "leading point"
    expect_error {model::number 4.2e-1x5} "*not a SPICE number*" "garbled value"
    expect_error {model::number ""} "*not a SPICE number*" "empty value"
}

case model_net_capacitance {
    set caps [model::capacitors [model::subckt_lines [file join $cases model_block0.spice] block0]]
    expect_equal [llength $caps] 13 "capacitors of block0 only, the comment skipped"
    expect_near [model::net_capacitance $caps bl0] 11e-15 1e-20 "bitline: ground, vdd and the other bitline"
    expect_near [model::net_capacitance $caps blb0] 3e-15 1e-20 "complement bitline"
    expect_near [model::net_capacitance $caps dl0] 8.5e-15 1e-20 "data line with the amplifier's tail"
    expect_near [model::net_capacitance $caps sae] 5e-15 1e-20 "sae"
    expect_near [model::net_capacitance $caps sae xslice*_xsa_*] 3e-15 1e-20 "sae without the amplifiers' nets"
    expect_error {model::net_capacitance $caps wl15} "*no extracted capacitor on net wl15*" "net with no capacitor"
}

case model_largest_both_orders {
    set caps [model::capacitors [model::subckt_lines [file join $cases model_block0.spice] block0]]
    lassign [model::largest $caps {bl0 blb0}] net value
    expect_equal $net bl0 "larger first"
    expect_near $value 11e-15 1e-20 "larger first, its value"
    lassign [model::largest $caps {blb0 bl0}] net value
    expect_equal $net bl0 "larger last"
    expect_near $value 11e-15 1e-20 "larger last, its value"
    expect_equal [lindex [model::largest $caps {dl0 dlb0}] 0] dlb0 "data lines"
    expect_error {model::largest $caps {}} "*no net*" "no net"
}

case model_netlist_faults {
    expect_error {model::capacitors [model::subckt_lines [file join $cases model_garbled.spice] block0]} \
        "*not a SPICE number*" "garbled capacitor"
    expect_error {model::subckt_lines [file join $cases model_unended.spice] block0} "*no .ends*" "cut-off netlist"
    expect_error {model::subckt_lines [file join $cases model_block0.spice] block1} "*no subcircuit block1*" "missing subcircuit"
    expect_error {model::subckt_lines [file join $cases missing.spice] block0} "*missing*" "missing file"
    expect_error {model::capacitors {{C1 a b}}} "*cut short*" "capacitor without value"
}

case model_cut_amplifier {
    set lines [model::subckt_lines [file join $cases model_block0.spice] block0]
    lassign [model::cut_amplifier $lines xslice0_xsa_ {dl0 dl dlb0 dlb sae sae dout0 dout vdd vdd vss vss} amplifier0] text farads
    set kept [regexp -all -inline -line {^\S+} $text]
    expect_equal $kept {.subckt X0 X1 X2 Cw5 Cw6 Cw9 Cw10 Cw11 .ends} "slice 0's devices and capacitors, in order"
    expect_equal [lindex [split $text \n] 2] \
        "X1 xslice0_xsa_tail dl xslice0_xsa_drain_left vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.3" \
        "input device on its port"
    expect_equal [lindex [split $text \n] 3] \
        "X2 vdd xslice0_xsa_qb dout vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15" "output device"
    expect_equal [lindex [split $text \n] 7] "Cw10 xslice0_xsa_q vss 0.1f" "neighbour's net to ground"
    expect_near [dict get $farads dl] 0.5e-15 1e-21 "coupling onto dl"
    expect_near [dict get $farads dlb] 0 1e-21 "none onto dlb"
    expect_near [dict get $farads sae] 1e-15 1e-21 "coupling onto sae, not slice 1's"
    expect_near [dict get $farads vss] 2.4e-15 1e-21 "dout's wire and the neighbour's coupling"
    expect_error {model::cut_amplifier $lines xslice5_xsa_ {dl0 dl} amplifier5} "*no device*" "absent slice"
    expect_error {model::cut_amplifier $lines xslice0_xsa_ {dl0 dl dlb0 dlb} amplifier0} "*outside its ports*" "missing port"
}

# SIMULATOR OUTPUT
case model_measures {
    set values [model::measures [file join $cases model_probes.log] {cell_current bitline_current amplifier_current}]
    expect_near [dict get $values cell_current] -1.448241e-04 1e-12 "cell current"
    expect_near [dict get $values amplifier_current] 6.449856e-07 1e-14 "amplifier probe"
    expect_error {model::measures [file join $cases model_probes.log] {cell_current wordline_current}} \
        "*gives no wordline_current*" "missing measure"
    expect_error {model::measures [file join $cases model_probes_failed.log] {cell_current bitline_current}} \
        "*gives bitline_current as 'failed'*" "failed measure"
    expect_error {model::measures [file join $cases missing.log] {cell_current}} "*missing*" "missing log"
}

case model_access_known_answer {
    set table [wave::read [file join $cases model_read.txt]]
    # bit 0 rises at 3.0 ns and bit 1 falls at 3.4 ns, clk crosses at 1.0 ns
    expect_near [model::access_time $table {{1e-9 0x01}} 1.8 2] 2.4e-9 1e-15 "slowest bit, falling"
    expect_near [model::access_time $table {{1e-9 0x01}} 1.8 1] 2.0e-9 1e-15 "bit 0 alone, rising"
    expect_error {model::access_time $table {{1e-9 0x02}} 1.8 2} "*v(dout0) never crosses*" "swapped edge"
    expect_error {model::access_time $table {{1e-9 0x01}} 1.8 3} "*no signal v(dout2)*" "missing bit"
    expect_error {model::access_time $table {} 1.8 2} "*no read*" "no read"
}

case model_access_both_orders {
    set clk {0 0 0.95 0 1.05 1.8}
    set early {0 0 2.9 0 3.1 1.8}
    set late {0 0 3.4 0 3.6 1.8}
    set first [model_table 5 [dict create v(clk) $clk v(dout0) $late v(dout1) $early]]
    set second [model_table 5 [dict create v(clk) $clk v(dout0) $early v(dout1) $late]]
    expect_near [model::access_time $first {{1e-9 0x03}} 1.8 2] 2.5e-9 1e-14 "slower bit first"
    expect_near [model::access_time $second {{1e-9 0x03}} 1.8 2] 2.5e-9 1e-14 "slower bit last"
}

case model_block_times {
    set H 1.8
    set signals [dict create \
        v(clk) [list 0 0 0.95 0 1.05 $H 5.95 $H 6.05 0] \
        v(pre_n) [list 0 0 1.25 0 1.35 $H 7.25 $H 7.35 0] \
        v(bs0) [list 0 0 1.5 0 1.6 $H 6.35 $H 6.45 0] \
        v(lwl0_15) [list 0 0 1.65 0 1.75 $H 6.5 $H 6.6 0] \
        v(sae) [list 0 0 2.6 0 2.7 $H 6.35 $H 6.45 0] \
        v(one.latch) [list 0 $H 2.8 $H 2.9 0] \
        v(zero.latch) [list 0 $H 2.7 $H 2.8 0] \
        v(dout_one) [list 0 0 3.1 0 3.2 $H] \
        v(dout_zero) [list 0 $H 3.1 $H 3.3 0]]
    set table [model_table 8 $signals]
    set amplifiers {{v(dout_one) v(one.latch) rise} {v(dout_zero) v(zero.latch) fall}}
    set times [model::block_times $table $H $amplifiers 0.05e-9]
    expect_near [dict get $times clk_pre] 0.3e-9 1e-14 "clk to pre_n"
    expect_near [dict get $times clk_bs] 0.55e-9 1e-14 "clk to bs"
    expect_near [dict get $times bs_wl] 0.15e-9 1e-14 "bs to word line"
    expect_near [dict get $times clk_sae] 1.65e-9 1e-14 "clk to sae"
    expect_near [dict get $times clk_off] 0.4e-9 1e-14 "clk falling to bs falling"
    expect_near [dict get $times off_pre] 0.9e-9 1e-14 "bs falling to pre_n falling"
    # sae at 2.65 ns, the slower amplifier (zero) resolves at 2.75 and falls at 3.2
    expect_near [dict get $times sense] 0.1e-9 1e-14 "sae to latch, slower amplifier"
    expect_near [dict get $times output] 0.45e-9 1e-14 "latch to dout, slower amplifier"
    set swapped [list [lindex $amplifiers 1] [lindex $amplifiers 0]]
    expect_near [dict get [model::block_times $table $H $swapped 0.05e-9] output] 0.45e-9 1e-14 "slower amplifier listed first"

    # the split comes 1.2 ns after the word line, after a latch has resolved
    set times [model::block_times $table $H $amplifiers 1.0e-9]
    expect_near [dict get $times sense] 0.05e-9 1e-14 "split after sae"
    expect_error {model::block_times $table $H $amplifiers 1.2e-9} "*resolved before the split*" "latch before the split"
    expect_error {model::block_times $table $H {{v(dout_one) v(one.latch) fall}} 0.05e-9} "*never crosses*" "swapped edge"
}

case model_error_pct {
    expect_near [model::error_pct 2.2 2.0] 10.0 1e-9 "model slow"
    expect_near [model::error_pct 1.8 2.0] 10.0 1e-9 "model fast"
    expect_near [model::error_pct 2.146 2.1504] 0.2046 1e-3 "near"
    expect_error {model::error_pct 2.0 0} "*cannot be compared*" "zero transistor access"
    expect_error {model::error_pct 2.0 nan} "*not a number*" "garbled access"
}

case model_testbench_log {
    expect_near [model::model_access [file join $cases model_tb_pass.log]] 2.152 1e-9 "slower of two reads"
    expect_error {model::model_access [file join $cases model_tb_fail.log]} "*testbench failed: read 4*" "failed read"
    expect_error {model::model_access [file join $cases model_tb_unfinished.log]} "*pass*" "no pass line"
    expect_error {model::model_access [file join $cases missing.log]} "*missing*" "missing log"
}
