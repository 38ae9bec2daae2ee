# The replica deck's measures, run by ngspice on stand-ins whose waveforms have
# known answers (tests/cases/replica/stand_ins.sp), with the deck's own
# sources, loads and control section unchanged.

# block 0 as sources on bit 7's and bit 0's data lines and outputs, every other
# port held by a resistor; bit 0's split is 1.3 times bit 7's
proc replica_block0_stand_in {} {
    set ports {}
    foreach group {bl blb dl dlb} {
        for {set bit 0} {$bit < 8} {incr bit} { lappend ports $group$bit }
    }
    lappend ports pre_n sel sel_n
    for {set row 0} {$row < 16} {incr row} { lappend ports wl$row }
    for {set bit 0} {$bit < 8} {incr bit} { lappend ports din$bit }
    lappend ports wen sae
    for {set bit 0} {$bit < 8} {incr bit} { lappend ports dout$bit }
    lappend ports vdd vss
    set driven {dl7 dlb7 dl0 dlb0 dout7 dout0 vdd vss}
    set lines [list ".subckt block0 [join $ports]"]
    foreach port $ports {
        if {$port ni $driven} { lappend lines "rhold_$port $port vss 1e9" }
    }
    lappend lines \
        "vdl7 dl7 vss pwl(0 {vdd} 55.2n {vdd} 55.25n {vdd - split_zero} 59.5n {vdd - split_zero} 59.6n {vdd})" \
        "vdlb7 dlb7 vss pwl(0 {vdd} 35.2n {vdd} 35.25n {vdd - split_one} 39.5n {vdd - split_one} 39.6n {vdd})" \
        "vdl0 dl0 vss pwl(0 {vdd} 55.2n {vdd} 55.25n {vdd - 1.3*split_zero} 59.5n {vdd - 1.3*split_zero} 59.6n {vdd})" \
        "vdlb0 dlb0 vss pwl(0 {vdd} 35.2n {vdd} 35.25n {vdd - 1.3*split_one} 39.5n {vdd - 1.3*split_one} 39.6n {vdd})" \
        "vdout7 dout7 vss pwl(0 0 36n 0 36.5n {vdd*flip} 56n {vdd*flip} 56.5n 0)" \
        "vdout0 dout0 vss pwl(0 0 36n 0 36.5n {vdd} 56n {vdd} 56.5n 0)" \
        ".ends"
    return [join $lines \n]
}

# Writes the deck with the stand-ins and the given parameters, runs it and
# returns the figures it printed as a dict; an error if ngspice failed.
proc replica_bench {name parameters} {
    global root
    set values [dict merge {sae_one 0.4 sae_zero 0.3 split_one 0.3 split_zero 0.25 fire_one 1 flip 1} $parameters]
    set params "vdd=1.8 wire=1.0"
    dict for {key value} $values { append params " $key=$value" }
    set deck [list "* replica bench test: $name" ".param $params" \
        ".include [file join $root tests cases replica stand_ins.sp]" [replica_block0_stand_in]]
    set replaced 0
    foreach line [bench_lines replica] {
        if {[string match {.include $ROOT/spice/*} $line]} {
            incr replaced
            continue
        }
        lappend deck $line
    }
    if {$replaced != 3} {
        error "the deck's includes changed ($replaced of 3 found), so the stand-ins do not replace them"
    }
    lassign [run_deck replica_$name $deck] code output
    if {$code} {
        error "ngspice failed: [string range $output end-300 end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+_(?:mv|ns)) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# KNOWN ANSWERS
# sae 0.4 ns after the word line in the read of 1 and 0.3 ns in the read of 0,
# the detector halfway; splits 300 mV and 250 mV. The deck keeps the smaller
# split and the longer delays, which here come from different reads.
case replica_known_figures {
    set figures [replica_bench known {}]
    expect_near [dict get $figures split_one_mv] 300 1 "split_one_mv"
    expect_near [dict get $figures split_zero_mv] 250 1 "split_zero_mv"
    expect_near [dict get $figures split_mv] 250 1 "split_mv"
    expect_near [dict get $figures wl_to_sae_ns] 0.4 0.002 "wl_to_sae_ns"
    expect_near [dict get $figures trip_ns] 0.2 0.002 "trip_ns"
    expect_near [dict get $figures trip_to_sae_ns] 0.2 0.002 "trip_to_sae_ns"
    expect_near [dict get $figures split_bit0_mv] 390 1 "split_bit0_mv"
}

case replica_worse_in_other_read {
    set figures [replica_bench swapped {sae_one 0.3 sae_zero 0.5 split_one 0.2 split_zero 0.35}]
    expect_near [dict get $figures split_mv] 200 1 "split_mv"
    expect_near [dict get $figures wl_to_sae_ns] 0.5 0.002 "wl_to_sae_ns"
    expect_near [dict get $figures trip_ns] 0.25 0.002 "trip_ns"
    expect_near [dict get $figures split_bit0_mv] 455 1 "split_bit0_mv"
}

# FAILURES: NO SPLIT
case replica_sae_never_rises {
    set figures [replica_bench silent {fire_one 0}]
    if {[dict exists $figures split_mv]} {
        error "split_mv printed although sae never rose: [dict get $figures split_mv]"
    }
}

case replica_dout_does_not_flip {
    set figures [replica_bench stuck {flip 0}]
    if {[dict exists $figures split_mv]} {
        error "split_mv printed although dout7 never flipped: [dict get $figures split_mv]"
    }
}
