source [file join $root scripts stimulus.tcl]

# MEMORY MODEL
# Runs a list of pin levels (as pin_values gives) and returns dout at each strobe.
# extra holds, for each cycle, words whose row opens beside the addressed one.
proc model_run {values extra} {
    set memory [dict create]
    set dout u
    set seen {}
    foreach levels $values others $extra {
        lassign $levels cs we
        set word 0
        for {set b 0} {$b < 5} {incr b} {set word [expr {$word | ([lindex $levels [expr {2 + $b}]] << $b)}]}
        set data 0
        for {set b 0} {$b < 8} {incr b} {set data [expr {$data | ([lindex $levels [expr {7 + $b}]] << $b)}]}
        if {$cs && $we} {
            foreach target [list $word {*}$others] {
                dict set memory $target $data
            }
        } elseif {$cs} {
            set dout [expr {[dict exists $memory $word] ? [dict get $memory $word] : "u"}]
            foreach other $others {
                if {![dict exists $memory $other] || [dict get $memory $other] != $dout} {
                    set dout x
                }
            }
        }
        lappend seen $dout
    }
    return $seen
}

# Fault classes that leave every read as it should be: each pin that changes
# late (setup) or early (hold), rising or falling, at every such change at once,
# and a row select that still holds the last row when a selected cycle starts.
proc hidden_faults {cycles} {
    global pins
    set values [pin_values $cycles]
    set count [llength $values]
    set none [lrepeat $count {}]
    set reads {}
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $cycles $k 0] eq "r"} {
            lappend reads $k
        }
    }
    set clean [model_run $values $none]
    foreach k $reads {
        if {[lindex $clean $k] != [lindex $cycles $k 2]} {
            error "cycle $k reads [lindex $clean $k], the pattern expects [lindex $cycles $k 2]"
        }
    }
    set hidden {}
    for {set p 0} {$p < [llength $pins]} {incr p} {
        foreach direction {rise fall} {
            foreach kind {setup hold} {
                set faulty $values
                for {set k 1} {$k < $count} {incr k} {
                    set old [lindex $values [expr {$k - 1}] $p]
                    set new [lindex $values $k $p]
                    if {$old == $new || ($direction eq "rise") != $new} {
                        continue
                    }
                    if {$kind eq "setup"} {
                        lset faulty $k $p $old
                    } else {
                        lset faulty [expr {$k - 1}] $p $new
                    }
                }
                set seen [model_run $faulty $none]
                if {[lmap k $reads {lindex $seen $k}] eq [lmap k $reads {lindex $clean $k}]} {
                    lappend hidden "$kind [lindex $pins $p] $direction"
                }
            }
        }
    }
    set extra $none
    for {set k 1} {$k < $count} {incr k} {
        set word [expr {[lindex $cycles $k 1]}]
        set last [expr {[lindex $cycles [expr {$k - 1}] 1]}]
        if {[lindex $cycles $k 0] in {r w} && $word >> 1 != $last >> 1} {
            lset extra $k [list [expr {($last >> 1) * 2 + ($word & 1)}]]
        }
    }
    set seen [model_run $values $extra]
    if {[lmap k $reads {lindex $seen $k}] eq [lmap k $reads {lindex $clean $k}]} {
        lappend hidden "settling row select"
    }
    return $hidden
}

case stimulus_phases_shows_every_fault {
    expect_equal [hidden_faults [pattern_phases]] {} "fault classes that no read shows"
}

case stimulus_fault_model_finds_a_weak_pattern {
    # a late address bit that writes and reads the same wrong word passes this one
    set weak {{idle 0 0 0} {w 10 0x0f 0} {w 21 0xf0 0} {r 10 0x0f 0 0xff} {r 21 0xf0 0 0x00} {idle 21 0 0}}
    if {"setup addr2 rise" ni [hidden_faults $weak]} {
        error "the model missed the aliased address bit: [hidden_faults $weak]"
    }
}

case stimulus_power_stops_in_worst_state {
    set cycles [pattern_power]
    set values [pin_values $cycles]
    set seen [model_run $values [lrepeat [llength $values] {}]]
    set reads 0
    foreach cycle $cycles dout $seen {
        if {[lindex $cycle 0] eq "r"} {
            incr reads
            expect_equal $dout [expr {[lindex $cycle 2]}] "read of word [lindex $cycle 1]"
        }
    }
    expect_equal $reads 10 "reads"
    expect_equal [llength $cycles] 22 "cycles"
    expect_equal [lindex $seen end] 0 "dout while stopped"
    expect_equal [lindex $values end] {0 0 0 0 0 0 0 1 1 1 1 1 1 1 1} "cs, we, address and din while stopped"
}

case stimulus_read_data_apart_from_din {
    set values [pin_values {{r 3 0x0f 0 0xf0} {w 3 0x0f 0}}]
    expect_equal [lrange [lindex $values 0] 7 end] {0 0 0 0 1 1 1 1} "din of the read"
    expect_equal [lrange [lindex $values 1] 7 end] {1 1 1 1 0 0 0 0} "din of the write"
    expect_equal [lrange [lindex [pin_values {{n 0 0 0}}] 0] 0 1] {0 1} "cs and we of a deselected write"
}

case stimulus_lag_parameter {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary stimulus_hold_[pid]]
    file mkdir $folder
    lassign [run_script [file join $root scripts stimulus.tcl] hold [file join $folder stim.sp] [file join $folder list.txt]] code output
    expect_equal $code 0 "exit code: $output"
    set fh [open [file join $folder stim.sp]]
    set text [read $fh]
    close $fh
    set fh [open [file join $folder list.txt]]
    set list [lrange [split [read $fh] \n] 1 end]
    close $fh
    lassign [run_script [file join $root scripts stimulus.tcl] setup [file join $folder setup.sp] [file join $folder setup.txt]] code output
    set fh [open [file join $folder setup.txt]]
    set setup_list [lrange [split [read $fh] \n] 1 end]
    close $fh
    file delete -force $folder
    if {![regexp {\n\.param lag=[-0-9.]+\n} $text] || [string match "*param lead*" $text]} {
        error "no default lag, or a lead"
    }
    # cs enters its first window 5 ns before the edge of 15 ns and leaves it at lag after
    if {![regexp {vcs cs_src 0 PWL\(\n\+ 0\.0000n 0\n\+ 9\.9500n 0\n\+ 10\.0500n \{vdd\}\n\+ \{\(14\.9500\+lag\)\*1e-9\} \{vdd\}\n\+ \{\(15\.0500\+lag\)\*1e-9\} 0\n} $text]} {
        error "cs does not leave at lag: [string range $text [string first vcs $text] [expr {[string first vcs $text] + 200}]]"
    }
    expect_equal $list $setup_list "accesses of the hold and setup patterns"
}

case stimulus_high_parameter {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary stimulus_phases_[pid]]
    file mkdir $folder
    lassign [run_script [file join $root scripts stimulus.tcl] phases [file join $folder stim.sp] [file join $folder list.txt]] code output
    expect_equal $code 0 "exit code: $output"
    set fh [open [file join $folder stim.sp]]
    set text [read $fh]
    close $fh
    file delete -force $folder
    if {![regexp {\n\.param high=5\n} $text]} {
        error "no default high time"
    }
    # rising at 5 ns and falling at 5 ns plus high, then rising again at 15 ns
    if {![regexp {vclk clk_src 0 PWL\(\n\+ 0\.0000n 0\n\+ 4\.9500n 0\n\+ 5\.0500n \{vdd\}\n\+ \{\(4\.9500\+high\)\*1e-9\} \{vdd\}\n\+ \{\(5\.0500\+high\)\*1e-9\} 0\n\+ 14\.9500n 0\n} $text]} {
        error "clk does not fall at high: [string range $text [string first vclk $text] [expr {[string first vclk $text] + 200}]]"
    }
    # inputs stay at the fixed launch
    if {![regexp {vcs cs_src 0 PWL\(\n\+ 0\.0000n 0\n\+ 5\.2500n 0\n\+ 5\.3500n \{vdd\}} $text]} {
        error "cs not launched 0.3 ns after the edge"
    }
}

# SETUP PATTERN
# Level of a pin of the setup or hold pattern at t ns: its PWL points are ns values
# or the deck's expressions of its parameter (lead, subtracted, or lag, added),
# which here takes value.
proc window_level {points param value t} {
    set times {}
    foreach {time level} $points {
        if {[regexp "^\\{\\((\[0-9.\]+)(\[-+\])$param\\)\\*1e-9\\}\$" $time -> base sign]} {
            set time [expr "$base $sign $value"]
        } elseif {[regexp {^([0-9.]+)n?$} $time -> base]} {
            set time $base
        } else {
            error "cannot read the time '$time'"
        }
        lappend times $time [expr {$level eq "{vdd}" ? 1.0 : 0.0}]
    }
    return [pwl_at $times $t]
}

case stimulus_setup_window {
    # every input holds its cycle's level from lead before the edge to 3 ns after
    # it, and its complement just before the window
    set cycles [pattern_setup]
    set values [pin_values $cycles]
    set count [llength $cycles]
    foreach lead {0.05 -0.1} {
        for {set p 0} {$p < [llength $pins]} {incr p} {
            set points [setup_points $values $p $count]
            for {set k 1} {$k < $count} {incr k} {
                set rise [expr {5.0 + 10.0 * $k}]
                set valid [lindex $values $k $p]
                foreach t [list [expr {$rise - $lead + 0.06}] [expr {$rise + 2.94}]] {
                    expect_equal [window_level $points lead $lead $t] [expr {double($valid)}] "[lindex $pins $p] at $t ns, lead $lead"
                }
                expect_equal [window_level $points lead $lead [expr {$rise - $lead - 0.06}]] [expr {double(1 - $valid)}] \
                    "[lindex $pins $p] before the window of cycle $k, lead $lead"
            }
        }
    }
}

case stimulus_setup_shows_every_late_input {
    # a late input leaves its latch on the complement: for each pin and each
    # direction into the valid level, some read must change
    set cycles [pattern_setup]
    set values [pin_values $cycles]
    set none [lrepeat [llength $values] {}]
    set clean [model_run $values $none]
    set reads {}
    for {set k 0} {$k < [llength $cycles]} {incr k} {
        if {[lindex $cycles $k 0] eq "r"} {
            lappend reads $k
            expect_equal [lindex $clean $k] [expr {[lindex $cycles $k 2]}] "clean read in cycle $k"
        }
    }
    expect_equal [llength $reads] 8 "reads"
    set hidden {}
    for {set p 0} {$p < [llength $pins]} {incr p} {
        foreach level {0 1} {
            set faulty $values
            set moved 0
            for {set k 1} {$k < [llength $values]} {incr k} {
                if {[lindex $values $k $p] == $level} {
                    lset faulty $k $p [expr {1 - $level}]
                    incr moved
                }
            }
            if {$moved == 0} {
                continue
            }
            set seen [model_run $faulty $none]
            if {[lmap k $reads {lindex $seen $k}] eq [lmap k $reads {lindex $clean $k}]} {
                lappend hidden "[lindex $pins $p] late into $level"
            }
        }
    }
    expect_equal $hidden {} "late inputs that no read shows"
}

# HOLD PATTERN
case stimulus_hold_window {
    # every input holds its cycle's level from 5 ns before the edge to lag after
    # it, and the complement of that level just after the window, the last one too
    set cycles [pattern_hold]
    set values [pin_values $cycles]
    set count [llength $cycles]
    expect_equal $cycles [pattern_setup] "cycles of the hold and setup patterns"
    foreach lag {0.13 -0.05} {
        for {set p 0} {$p < [llength $pins]} {incr p} {
            set points [hold_points $values $p $count]
            for {set k 1} {$k < $count} {incr k} {
                set rise [expr {5.0 + 10.0 * $k}]
                set valid [lindex $values $k $p]
                foreach t [list [expr {$rise - 4.94}] [expr {$rise + $lag - 0.06}]] {
                    expect_equal [window_level $points lag $lag $t] [expr {double($valid)}] "[lindex $pins $p] at $t ns, lag $lag"
                }
                expect_equal [window_level $points lag $lag [expr {$rise + $lag + 0.06}]] [expr {double(1 - $valid)}] \
                    "[lindex $pins $p] after the window of cycle $k, lag $lag"
            }
        }
    }
}
