source [file join $root scripts setup_post.tcl]

# SYNTHETIC PINS
# One measured write with clk rising from 14.95 to 15.05 ns (50% at 15.0 ns) on a
# 5 ps grid, vdd 1.8 V. cs rises at 14.6 ns (setup 0.4 ns), addr0 falls at 14.7 ns
# (0.3 ns) and every other input rises at 14.8 ns (0.2 ns), each in 20 ps. Every
# input returns to its complement at 18 ns.
# Expected: setup 0.4 ns, shortest 0.2 ns, clk rise 10% to 90% 0.08 ns.

proc setup_ramp {t_mid level_before level_after} {
    return [list 0 $level_before [expr {$t_mid - 0.01}] $level_before [expr {$t_mid + 0.01}] $level_after \
        17.99 $level_after 18.01 $level_before]
}

# The clk edge of 15 ns and every input on ramp: cs at t_cs, addr0 at t_addr0 with
# the levels the other way round, every other input at t_rest. Each {name points}
# pair of overrides replaces a signal, or drops it when points is "drop".
proc pins_table {ramp t_rest t_cs t_addr0 levels overrides} {
    set H 1.8
    lassign [string map [list H $H] $levels] first second
    set signals [dict create v(clk) [list 0 0 14.95 0 15.05 $H 19.95 $H 20.05 0]]
    foreach input $::setup::inputs {
        dict set signals v($input) [$ramp $t_rest $first $second]
    }
    dict set signals v(cs) [$ramp $t_cs $first $second]
    dict set signals v(addr0) [$ramp $t_addr0 $second $first]
    foreach {name points} $overrides {
        if {$points eq "drop"} {
            dict unset signals $name
        } else {
            dict set signals $name $points
        }
    }
    return [pwl_table $signals 0.005 5000]
}

proc synthetic_pins {args} {
    return [pins_table setup_ramp 14.8 14.6 14.7 {0 H} $args]
}

set setup_accesses {{w 1 15.0 24.75 0 0x0f 1}}
set setup_table [synthetic_pins]

case setup_known_answers {
    set figures [setup::figures [setup::measure $::setup_table $::setup_accesses 1.8]]
    expect_near [dict get $figures setup_ns] 0.4 0.002 "longest setup"
    expect_near [dict get $figures setup_min_ns] 0.2 0.002 "shortest setup"
    expect_near [dict get $figures clk_rise_ns] 0.08 0.002 "clk rise"
    expect_near [dict get $figures clk_rise_min_ns] 0.08 0.002 "fastest clk rise"
}

case setup_worst_both_orders {
    # the earliest and the latest input swapped between cs and din7
    foreach {cs_at din7_at} {14.5 14.9 14.9 14.5} {
        set table [synthetic_pins v(cs) [setup_ramp $cs_at 0 1.8] v(din7) [setup_ramp $din7_at 0 1.8]]
        set figures [setup::figures [setup::measure $table $::setup_accesses 1.8]]
        expect_near [dict get $figures setup_ns] 0.5 0.002 "longest, cs at $cs_at"
        expect_near [dict get $figures setup_min_ns] 0.1 0.002 "shortest, cs at $cs_at"
    }
}

case setup_input_after_clk {
    # we moves 0.1 ns after the clk pin: a negative setup, not a missing one
    set table [synthetic_pins v(we) [setup_ramp 15.1 0 1.8]]
    set figures [setup::figures [setup::measure $table $::setup_accesses 1.8]]
    expect_near [dict get $figures setup_min_ns] -0.1 0.002 "negative setup"
}

case setup_input_still {
    # din3 never moves near the edge, so its setup is not known
    set table [synthetic_pins v(din3) {0 1.8}]
    expect_error {setup::measure $table $::setup_accesses 1.8} "*din3 crosses 50% 0 times*" "a still input"
}

case setup_input_glitch {
    # addr2 crosses three times before the edge
    set table [synthetic_pins v(addr2) {0 0 14.3 0 14.32 1.8 14.5 1.8 14.52 0 14.8 0 14.82 1.8}]
    expect_error {setup::measure $table $::setup_accesses 1.8} "*addr2 crosses 50% 3 times*" "a glitching input"
}

case setup_missing_input {
    set table [synthetic_pins v(addr4) drop]
    expect_error {setup::measure $table $::setup_accesses 1.8} "*no signal*addr4*" "a missing input"
}

case setup_no_clock_edge {
    set table [synthetic_pins v(clk) {0 0}]
    expect_error {setup::measure $table $::setup_accesses 1.8} "*never crosses*" "a clock that never rises"
}

case setup_no_measured_access {
    expect_error {setup::measure $::setup_table {{w 1 15.0 24.75 0 0x0f 0}} 1.8} "*no access*" "nothing measured"
}

case setup_script_garbled {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] setup_test_[pid]]
    file mkdir $tmp
    set fh [open [file join $tmp accesses.txt] w]
    puts $fh "w 1 15.0 24.75 0 0x0f 1"
    close $fh
    lassign [run_script [file join $::root scripts setup_post.tcl] setup [file join $tmp accesses.txt] \
        [file join $::cases garbled.txt] [file join $::cases garbled.txt] 1.8] code output
    file delete -force $tmp
    if {$code == 0} {
        error "a garbled waveform gave exit 0: $output"
    }
    if {[string match "*bit_errors*" $output]} {
        error "a garbled waveform printed a figure: $output"
    }
}

# SYNTHETIC HOLD
# The same clk edge. Every input is valid from 10 ns and leaves its level after the
# edge: cs at 15.3 ns (hold 0.3 ns), addr0 at 15.2 ns (0.2 ns), every other input at
# 15.1 ns (0.1 ns), each in 20 ps, and returns at 20 ns, before the next edge.
# Expected: hold 0.3 ns, shortest 0.1 ns.

proc hold_ramp {t_mid level_valid level_after} {
    return [list 0 $level_after 9.99 $level_after 10.01 $level_valid \
        [expr {$t_mid - 0.01}] $level_valid [expr {$t_mid + 0.01}] $level_after]
}

proc hold_pins {args} {
    return [pins_table hold_ramp 15.1 15.3 15.2 {H 0} $args]
}

case hold_known_answers {
    set figures [setup::figures [setup::measure [hold_pins] $::setup_accesses 1.8 hold] hold]
    expect_near [dict get $figures hold_ns] 0.3 0.002 "longest hold"
    expect_near [dict get $figures hold_min_ns] 0.1 0.002 "shortest hold"
    expect_near [dict get $figures clk_rise_ns] 0.08 0.002 "clk rise"
}

case hold_worst_both_orders {
    foreach {cs_at din7_at} {15.05 15.4 15.4 15.05} {
        set table [hold_pins v(cs) [hold_ramp $cs_at 1.8 0] v(din7) [hold_ramp $din7_at 1.8 0]]
        set figures [setup::figures [setup::measure $table $::setup_accesses 1.8 hold] hold]
        expect_near [dict get $figures hold_ns] 0.4 0.002 "longest, cs at $cs_at"
        expect_near [dict get $figures hold_min_ns] 0.05 0.002 "shortest, cs at $cs_at"
    }
}

case hold_input_before_clk {
    # we leaves 0.1 ns before the clk pin: a negative hold, not a missing one
    set table [hold_pins v(we) [hold_ramp 14.9 1.8 0]]
    set figures [setup::figures [setup::measure $table $::setup_accesses 1.8 hold] hold]
    expect_near [dict get $figures hold_min_ns] -0.1 0.002 "negative hold"
}

case hold_not_setup {
    # the setup waveform read for its hold: each input's one crossing near the edge
    # is its entry, before the edge, so every hold comes out negative
    set figures [setup::figures [setup::measure $::setup_table $::setup_accesses 1.8 hold] hold]
    expect_near [dict get $figures hold_ns] -0.2 0.002 "longest hold of the setup waveform"
    # and the hold waveform read for its setup takes each exit, after the edge
    set figures [setup::figures [setup::measure [hold_pins] $::setup_accesses 1.8 setup] setup]
    expect_near [dict get $figures setup_ns] -0.1 0.002 "longest setup of the hold waveform"
}

case hold_input_still {
    set table [hold_pins v(din5) {0 1.8}]
    expect_error {setup::measure $table $::setup_accesses 1.8 hold} "*din5 crosses 50% 0 times*" "a still input"
}

case hold_missing_input {
    set table [hold_pins v(cs) drop]
    expect_error {setup::measure $table $::setup_accesses 1.8 hold} "*no signal*cs*" "a missing input"
}

case setup_unknown_mode {
    expect_error {setup::measure $::setup_table $::setup_accesses 1.8 both} "*unknown mode*" "a mode that is neither"
}

# LATCH GATE
# Two measured edges, clk rising through 50% at 15.0 and 25.0 ns. latch_open falls
# 0.08 ns after the first and 0.15 ns after the second, then in the other order.
proc latch_pins {first second} {
    set H 1.8
    set clk [list 0 0 14.95 0 15.05 $H 19.95 $H 20.05 0 24.95 0 25.05 $H 29.95 $H 30.05 0]
    set open [list 0 $H [expr {15 + $first - 0.01}] $H [expr {15 + $first + 0.01}] 0 \
        19.99 0 20.01 $H [expr {25 + $second - 0.01}] $H [expr {25 + $second + 0.01}] 0]
    return [pwl_table [dict create v(clk) $clk v(xdut.xctrl.latch_open) $open] 0.005 7000]
}

set latch_accesses {{w 1 15.0 24.75 0 0x0f 1} {r 2 25.0 34.75 0 0x0f 1}}

case latch_close_both_orders {
    foreach {first second} {0.08 0.15 0.15 0.08} {
        set figures [setup::latch_figures [setup::latch_close [latch_pins $first $second] $::latch_accesses 1.8]]
        expect_near [dict get $figures latch_close_ns] 0.15 0.002 "latest close, first $first"
        expect_near [dict get $figures latch_close_min_ns] 0.08 0.002 "earliest close, first $first"
    }
}

case latch_close_missing {
    # the setup waveform carries no latch gate
    expect_error {setup::latch_close $::setup_table $::setup_accesses 1.8} "*no signal*latch_open*" "no latch gate"
}

case latch_close_never {
    # a latch gate that stays open through the edge
    set table [pwl_table [dict create v(clk) {0 0 14.95 0 15.05 1.8} v(xdut.xctrl.latch_open) {0 1.8}] 0.005 5000]
    expect_error {setup::latch_close $table {{w 1 15.0 24.75 0 0x0f 1}} 1.8} "*never crosses*" "a latch that never closes"
}

case setup_script_no_mode {
    # the old call without a mode is refused, not read as setup
    lassign [run_script [file join $::root scripts setup_post.tcl] [file join $::cases garbled.txt] \
        [file join $::cases garbled.txt] [file join $::cases garbled.txt] 1.8] code output
    expect_equal $code 2 "exit code: $output"
}
