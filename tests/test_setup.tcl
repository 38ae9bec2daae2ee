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

proc synthetic_pins {args} {
    set H 1.8
    set signals [dict create v(clk) [list 0 0 14.95 0 15.05 $H 19.95 $H 20.05 0]]
    foreach input $::setup::inputs {
        dict set signals v($input) [setup_ramp 14.8 0 $H]
    }
    dict set signals v(cs) [setup_ramp 14.6 0 $H]
    dict set signals v(addr0) [setup_ramp 14.7 $H 0]
    foreach {name points} $args {
        if {$points eq "drop"} {
            dict unset signals $name
        } else {
            dict set signals $name $points
        }
    }
    return [pwl_table $signals 0.005 5000]
}

set setup_accesses {{w 1 15.0 24.75 0 0x0f 1}}
set setup_table [synthetic_pins]

case setup_known_answers {
    set figures [setup::figures [setup::measure $::setup_table $::setup_accesses 1.8]]
    expect_near [dict get $figures setup_ns] 0.4 0.002 "longest setup"
    expect_near [dict get $figures setup_min_ns] 0.2 0.002 "shortest setup"
    expect_near [dict get $figures clk_rise_ns] 0.08 0.002 "clk rise"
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
    lassign [run_script [file join $::root scripts setup_post.tcl] [file join $tmp accesses.txt] \
        [file join $::cases garbled.txt] [file join $::cases garbled.txt] 1.8] code output
    file delete -force $tmp
    if {$code == 0} {
        error "a garbled waveform gave exit 0: $output"
    }
    if {[string match "*bit_errors*" $output]} {
        error "a garbled waveform printed a figure: $output"
    }
}
