# The sa_offset deck's search, run by ngspice on an ideal comparator whose
# offset is known (tests/cases/sa_offset/ideal_amplifier.sp) in place of the
# drawn amplifier, with the deck's own control section and sources unchanged.

# Writes the deck with the stand-in cells and the given parameters, runs it and
# returns {exit_code output}.
proc offset_search {name offset history {stuck 0} {forget 0} {edit {}}} {
    global root
    set deck [list "* sa_offset search test: $name" \
        ".param vdd=1.8 wire=1.0 offset=$offset history=$history stuck=$stuck forget=$forget" \
        ".include [file join $root tests cases sa_offset ideal_amplifier.sp]"]
    set included 0
    foreach line [bench_lines sa_offset] {
        if {[string match {.include $ROOT/spice/column.spice} $line]} {
            set included 1
            continue
        }
        foreach {from to} $edit {
            set line [string map [list $from $to] $line]
        }
        lappend deck $line
    }
    if {!$included} {
        error "the deck no longer includes spice/column.spice, so the stand-ins do not replace it"
    }
    return [run_deck sa_offset_$name $deck]
}

# The deck's figures, by name; an error if ngspice failed or printed no figure
proc offset_figures {result} {
    lassign $result code output
    if {$code} {
        error "ngspice failed: [string range $output end-300 end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(offset\w*_mv) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    if {![dict exists $figures offset_mv]} {
        error "no offset_mv printed"
    }
    return $figures
}

# KNOWN OFFSETS
# The bracket closes to 0.5 mV of measured split, so the figure lies within
# 0.25 mV of the comparator's offset; 0.3 mV allows for the lines' last few
# microvolts of settling. 7 mV sits inside the first step of 16 mV, 150 mV
# needs three steps out, and -20 mV steps out to the other side.
case sa_offset_known_positive {
    set figures [offset_figures [offset_search positive 0.007 0]]
    expect_near [dict get $figures offset_mv] 7.0 0.3 "offset_mv"
    expect_near [dict get $figures offset_after_zero_mv] 7.0 0.3 "offset_after_zero_mv"
    expect_near [dict get $figures offset_after_one_mv] 7.0 0.3 "offset_after_one_mv"
}

case sa_offset_known_negative {
    set figures [offset_figures [offset_search negative -0.020 0]]
    expect_near [dict get $figures offset_mv] -20.0 0.3 "offset_mv"
}

case sa_offset_known_far {
    set figures [offset_figures [offset_search far 0.150 0]]
    expect_near [dict get $figures offset_mv] 150.0 0.3 "offset_mv"
}

# WORSE OF THE TWO PRESETS, IN BOTH ORDERS
# history moves the offset after a held 1: 3 mV after a 0 and -9 mV after a 1,
# then -9 mV after a 0 and 3 mV after a 1. Both must give -9 mV, with its sign.
case sa_offset_worse_after_one {
    set figures [offset_figures [offset_search after_one 0.003 -0.012]]
    expect_near [dict get $figures offset_after_zero_mv] 3.0 0.3 "offset_after_zero_mv"
    expect_near [dict get $figures offset_after_one_mv] -9.0 0.3 "offset_after_one_mv"
    expect_near [dict get $figures offset_mv] -9.0 0.3 "offset_mv"
}

case sa_offset_worse_after_zero {
    set figures [offset_figures [offset_search after_zero -0.009 0.012]]
    expect_near [dict get $figures offset_after_zero_mv] -9.0 0.3 "offset_after_zero_mv"
    expect_near [dict get $figures offset_after_one_mv] 3.0 0.3 "offset_after_one_mv"
    expect_near [dict get $figures offset_mv] -9.0 0.3 "offset_mv"
}

# FAILURES: NO FIGURE
# A latch that never resolves, an offset past 1 V, a preset read whose decision
# dout does not hold, and a deck whose amplifier node is misnamed.
case sa_offset_unresolved_fails {
    expect_error {offset_figures [offset_search stuck 0.007 0 1]} "no offset_mv printed" "unresolved latch"
}

case sa_offset_out_of_range_fails {
    expect_error {offset_figures [offset_search range 1.5 0]} "no offset_mv printed" "offset past 1 V"
}

case sa_offset_preset_not_held_fails {
    set result [offset_search unheld 0.007 0 0 1]
    expect_error {offset_figures $result} "no offset_mv printed" "dout that does not hold"
}

case sa_offset_garbled_node_fails {
    set result [offset_search garbled 0.007 0 0 0 [list {v(xamplifier.latch_left)} {v(xamplifier.latch_lft)}]]
    expect_error {offset_figures $result} "*" "misnamed latch node"
}
