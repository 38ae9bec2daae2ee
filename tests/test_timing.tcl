source [file join $root scripts timing_post.tcl]

# SYNTHETIC TIMING RUN
# One measured read of 0xff from word 30 (clk rising at 5 ns) and one measured
# write of 0x00 to word 30 (clk rising at 15 ns), on a 10 ps grid, vdd 1.8 V.
# Expected: access 2.05 ns (bit 5), split 130 mV (bit 3), write 0.35 ns (bit 2),
# sae to dout 1.0 ns (bit 5), clk to sae 1.05 ns, margins pre_wl 0.12, wl_sae 0.66, wl_pre 0.22, bs_open 0.47 ns (all in the read),
# latch gate closing 0.1 ns after clk (the write; 0.025 ns in the read).

# points of the 10 ps grid, 25 ns unless a case needs more
set synthetic_points 2500

proc synthetic_timing {args} {
    set H 1.8
    set signals [dict create \
        v(clk) [list 0 0 4.95 0 5.05 $H 9.95 $H 10.05 0 14.95 0 15.05 $H 19.95 $H 20.05 0] \
        v(xdut.pre_n) [list 0 0 5.1 0 5.2 $H 10.4 $H 10.5 0 15.1 0 15.2 $H 20.5 $H 20.6 0] \
        v(xdut.bs0) [list 0 0 5.25 0 5.3 $H 10.05 $H 10.15 0 15.25 0 15.3 $H 20.05 $H 20.1 0] \
        v(xdut.bs1) [list 0 0] \
        v(xdut.lwl0_15) [list 0 0 5.3 0 5.4 $H 10.1 $H 10.2 0 15.3 0 15.4 $H 20.1 $H 20.15 0] \
        v(xdut.lwl1_15) [list 0 0] \
        v(xdut.xctrl.latch_open) [list 0 $H 5.0 $H 5.05 0 10.6 0 10.7 $H 15.05 $H 15.15 0 20.8 0 20.9 $H] \
        v(xdut.sae) [list 0 0 6.0 0 6.1 $H 10.05 $H 10.1 0] \
    ]
    for {set b 0} {$b < 8} {incr b} {
        set low [expr {$b == 3 ? 1.6 : 1.3}]
        dict set signals v(xdut.dl$b) [list 0 $H]
        dict set signals v(xdut.dlb$b) [list 0 $H 5.4 $H 6.4 $low 10.4 $low 10.5 $H]
        set start [expr {$b == 5 ? 7.0 : 6.5}]
        dict set signals v(dout$b) [list 0 0 $start 0 [expr {$start + 0.1}] $H]
        set end [expr {$b == 2 ? 16.0 : 15.6}]
        dict set signals v(xdut.xblock0.xslice$b.xcolumn.xcell15.q) [list 0 $H 15.4 $H $end 0]
    }
    foreach {name points} $args {
        dict set signals $name $points
    }
    return [pwl_table $signals 0.01 $::synthetic_points]
}

set timing_accesses {
    {r 1 5.0 14.75 30 0xff 1}
    {w 2 15.0 24.75 30 0x00 1}
}
set timing_table [synthetic_timing]

case timing_known_answers {
    set figures [timing::figures [timing::measure $timing_table $timing_accesses 1.8]]
    expect_near [dict get $figures access_ns] 2.05 0.002 "access"
    expect_near [dict get $figures split_mv] 130.0 0.5 "split"
    expect_near [dict get $figures write_ns] 0.35 0.002 "write"
    expect_near [dict get $figures margin_pre_wl_ns] 0.12 0.002 "pre_n to word line"
    expect_near [dict get $figures margin_wl_sae_ns] 0.66 0.002 "word line to sae"
    expect_near [dict get $figures sae_dout_ns] 1.0 0.002 "sae to dout"
    expect_near [dict get $figures clk_sae_ns] 1.05 0.002 "clk to sae"
    expect_near [dict get $figures margin_wl_pre_ns] 0.22 0.002 "word line off to pre_n"
    expect_near [dict get $figures margin_bs_open_ns] 0.47 0.002 "bs off to latch open"
    expect_near [dict get $figures latch_close_ns] 0.1 0.002 "latch gate closing, later of two"
}

case timing_swapped_sign {
    # dl falls instead of dlb in a read of 1: the split counts against the data
    set table [synthetic_timing v(xdut.dl3) {0 1.8 5.4 1.8 6.4 1.3} v(xdut.dlb3) {0 1.8}]
    set figures [timing::figures [timing::measure $table $::timing_accesses 1.8]]
    if {[dict get $figures split_mv] >= 0} {
        error "split of a wrong-way read is [dict get $figures split_mv] mV, not negative"
    }
}

case timing_swapped_edge {
    # reading 0x00 where dout rises: no falling edge to time, so no figure
    set accesses {{r 1 5.0 14.75 30 0x00 1}}
    expect_error {timing::measure $::timing_table $accesses 1.8} "*never crosses*" "dout rises, read expects a fall"
}

case timing_worst_both_orders {
    # the slow bit first, then last: the worst is the same
    foreach slow {0 7} {
        set table [synthetic_timing v(dout5) {0 0 6.5 0 6.6 1.8} v(dout$slow) {0 0 7.4 0 7.5 1.8}]
        set figures [timing::figures [timing::measure $table $::timing_accesses 1.8]]
        expect_near [dict get $figures access_ns] 2.45 0.002 "access with bit $slow slowest"
        expect_near [dict get $figures sae_dout_ns] 1.4 0.002 "sae to dout with bit $slow slowest"
    }
}

case timing_clk_sae_both_orders {
    # reads of word 30 at 5 ns (0xff) and 25 ns (0x00) around the write at 15 ns,
    # sae 1.05 and 1.55 ns after clk in either order: the slower read gives the figure
    set accesses {{r 1 5.0 14.75 30 0xff 1} {w 2 15.0 24.75 30 0x00 1} {r 3 25.0 34.75 30 0x00 1}}
    set ::synthetic_points 3500
    set clock {0 0 4.95 0 5.05 1.8 9.95 1.8 10.05 0 14.95 0 15.05 1.8 19.95 1.8 20.05 0 24.95 0 25.05 1.8 29.95 1.8 30.05 0}
    set overrides [list v(clk) $clock \
        v(xdut.pre_n) {0 0 5.1 0 5.2 1.8 10.4 1.8 10.5 0 15.1 0 15.2 1.8 20.5 1.8 20.6 0 25.1 0 25.2 1.8 30.4 1.8 30.5 0} \
        v(xdut.bs0) {0 0 5.25 0 5.3 1.8 10.05 1.8 10.15 0 15.25 0 15.3 1.8 20.05 1.8 20.1 0 25.25 0 25.3 1.8 30.05 1.8 30.15 0} \
        v(xdut.lwl0_15) {0 0 5.3 0 5.4 1.8 10.1 1.8 10.2 0 15.3 0 15.4 1.8 20.1 1.8 20.15 0 25.3 0 25.4 1.8 30.1 1.8 30.2 0} \
        v(xdut.xctrl.latch_open) {0 1.8 5.0 1.8 5.05 0 10.6 0 10.7 1.8 15.05 1.8 15.15 0 20.8 0 20.9 1.8 25.0 1.8 25.05 0 30.6 0 30.7 1.8}]
    for {set b 0} {$b < 8} {incr b} {
        lappend overrides v(dout$b) {0 0 6.5 0 6.6 1.8 27.0 1.8 27.1 0} \
            v(xdut.dl$b) {0 1.8 25.4 1.8 26.4 1.3 30.4 1.3 30.5 1.8}
    }
    try {
        foreach {first second} {6.0 26.5 6.5 26.0} {
            set sae [list 0 0 $first 0 [expr {$first + 0.1}] 1.8 10.05 1.8 10.1 0 \
                $second 0 [expr {$second + 0.1}] 1.8 30.05 1.8 30.1 0]
            set table [synthetic_timing {*}$overrides v(xdut.sae) $sae]
            set figures [timing::figures [timing::measure $table $accesses 1.8]]
            expect_near [dict get $figures clk_sae_ns] 1.55 0.002 "clk to sae, sae at $first and $second ns"
        }
    } finally {
        set ::synthetic_points 2500
    }
}

case timing_no_sae {
    # sae never rises in the read: no figure
    set table [synthetic_timing v(xdut.sae) {0 0}]
    expect_error {timing::measure $table $::timing_accesses 1.8} "*never crosses*" "sae stays low"
}

case timing_no_measured_access {
    expect_error {timing::measure $::timing_table {{r 1 5.0 14.75 30 0xff 0}} 1.8} "*no access*" "nothing measured"
}

case timing_missing_signal {
    set table [dict create names {time v(clk)} columns {{0 1e-9} {0 1.8}}]
    expect_error {timing::measure $table $::timing_accesses 1.8} "*" "missing signals"
}

# NODE NAMES OF BLOCK 0, schematic and extracted
proc rename_cells {table from to} {
    set names {}
    foreach name [dict get $table names] {
        lappend names [string map [list $from $to] $name]
    }
    dict set table names $names
    return $table
}

case timing_extracted_names {
    # block0 extracted: xslice3.xcolumn.xcell15.q becomes xslice3_xcolumn_xcell15_q
    set table $::timing_table
    for {set b 0} {$b < 8} {incr b} {
        set table [rename_cells $table "xslice$b.xcolumn.xcell15.q" "xslice${b}_xcolumn_xcell15_q"]
    }
    set figures [timing::figures [timing::measure $table $::timing_accesses 1.8]]
    expect_near [dict get $figures write_ns] 0.35 0.002 "write on extracted names"
}

case timing_schematic_names {
    expect_equal [timing::probe $::timing_table [timing::cell_node 30 2]] v(xdut.xblock0.xslice2.xcolumn.xcell15.q) "schematic name"
    expect_equal [timing::cell_node 31 5] [list v(xdut.xblock1.xcolumn5.xcell15.q) v(xdut.xblock1.xcolumn5_xcell15_q)] "block 1's names"
}

case timing_no_cell_name {
    set table [rename_cells $::timing_table "xcell15.q" "xcell15.qq"]
    expect_error {timing::measure $table $::timing_accesses 1.8} "*0 of the names*" "neither name in the waveform"
}

case timing_worst_block_both_orders {
    foreach {values blocks expected} {
        {1e-9 3e-9} {0 1} 1
        {3e-9 1e-9} {0 1} 0
    } {
        set result [dict create access $values access_block $blocks]
        expect_equal [timing::worst_block $result access max] $expected "slowest access in $values"
        expect_equal [timing::worst_block $result access min] [expr {1 - $expected}] "fastest access in $values"
    }
}
