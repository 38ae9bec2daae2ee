# Types out a bench's input sources (PWL, 100 ps edges, launched 0.3 ns after the
# rising edge) and the list of its accesses with the data each read must return.
# Usage: tclsh stimulus.tcl PATTERN STIM.sp ACCESSES.txt
# Patterns: mats (MATS++), marchc (March C- over both backgrounds), timing, power,
# phases (clk falling at the deck's parameter high, in ns after each rise),
# setup (every input valid only from the deck's parameter lead, in ns, before each
# rising edge of the clock source until 3 ns after it, and its complement outside),
# hold (the setup cycles, every input valid from 5 ns before each rising edge of the
# clock source until the deck's parameter lag, in ns, after it, and the complement
# of that level from then on until the next window).
# A read's data is checked at its strobe, just before the next rising edge.

set period 10.0
set launch 0.3
set edge 0.1
set strobe_lead 0.25
set zero 0x55
set one 0xaa
set words 32

# CYCLES
# A cycle is {op word data flag ?din?}: op is w, r, idle, or n (deselected with we
# high), flag 1 marks a measured access, and din (data by default) is what the pins
# carry, which in a read may differ from the data it must return.
proc element {order ops background} {
    global words zero one
    set cycles {}
    if {$order eq "up"} {
        set range {}
        for {set w 0} {$w < $words} {incr w} {lappend range $w}
    } else {
        set range {}
        for {set w [expr {$words - 1}]} {$w >= 0} {incr w -1} {lappend range $w}
    }
    foreach w $range {
        foreach op $ops {
            set value [string index $op 1]
            set data [expr {$value ^ $background ? $one : $zero}]
            lappend cycles [list [string index $op 0] $w $data 0]
        }
    }
    return $cycles
}

proc pattern_mats {} {
    set cycles [list {idle 0 0 0}]
    lappend cycles {*}[element up {w0} 0]
    lappend cycles {*}[element up {r0 w1} 0]
    lappend cycles {*}[element down {r1 w0 r0} 0]
    return $cycles
}

proc pattern_marchc {} {
    set cycles [list {idle 0 0 0}]
    foreach background {0 1} {
        lappend cycles {*}[element up {w0} $background]
        lappend cycles {*}[element up {r0 w1} $background]
        lappend cycles {*}[element up {r1 w0} $background]
        lappend cycles {*}[element down {r0 w1} $background]
        lappend cycles {*}[element down {r1 w0} $background]
        lappend cycles {*}[element up {r0} $background]
    }
    return $cycles
}

# Far row, both blocks: every measured read flips dout, every measured write flips its cells.
proc pattern_timing {} {
    return {
        {idle 0 0 0}
        {w 30 0x00 0} {w 31 0x00 0} {r 31 0x00 0}
        {w 30 0xff 1} {r 30 0xff 1}
        {r 31 0x00 1}
        {w 31 0xff 1} {r 31 0xff 1}
        {w 30 0x00 1} {r 30 0x00 1}
        {w 31 0x00 1}
    }
}

# Alternating writes and reads over changing words and data, then idle with the clock stopped.
# The run ends in the leakiest data state: the last read returns 0x00, so every
# dout is low, and din is held at 0xff while stopped.
proc pattern_power {} {
    set cycles [list {idle 0 0 0}]
    set data {0x55 0xaa 0x0f 0xf0 0x33 0xcc 0x96 0x69 0xff 0x00}
    for {set i 0} {$i < 10} {incr i} {
        set word [expr {(7 * $i + 3) % 32}]
        lappend cycles [list w $word [lindex $data $i] 1]
        lappend cycles [list r $word [lindex $data $i] 1]
    }
    lappend cycles {idle 0 0xff 0}
    return $cycles
}

# Words 10 and 21 differ in all five address bits. Words 20 and 11 are their
# rows in the other block, which a row select still settling from the last
# address would open beside the new one. Every input flips between neighbouring
# cycles somewhere, so that a late or early input shows as a wrong read-back:
# a write lands in another word, a read returns another word or none, a read
# turns into a write, or the deselected cycle with we high writes. Word 21 and
# word 10 are also read after a one-bit address change, so that a late bit
# cannot write and read the same wrong word and pass. These cycles are run with
# clk falling at the deck's parameter high, for the sweep of the clock's high and
# low times.
proc pattern_phases {} {
    set a 10
    set b 21
    set row_b 20
    set row_a 11
    return [list {idle 0 0 0} \
        [list w $row_b 0x33 0] [list w $row_a 0xcc 0] [list w $a 0x0f 0] [list w $b 0xf0 0] \
        [list r $a 0x0f 0 0xff] [list r $b 0xf0 0 0x00] [list n $a 0xff 0] [list r $a 0x0f 0 0x00] \
        [list w $b 0x5a 0] [list w $a 0xa5 0] [list idle $b 0x00 0] [list w $a 0x5a 0] \
        [list r $b 0x5a 0 0xff] [list r $row_b 0x33 0 0x00] [list r $b 0x5a 0 0xff] \
        [list r $row_a 0xcc 0 0x00] [list r $a 0x5a 0 0xff] [list idle $a 0xff 0]]
}

# Words 0 and 31, and 1 and 30, differ in every address bit, so a late address
# reaches another word of the four. Every input carries its complement outside its
# valid window: cs is low between the windows and rises before every selected
# cycle, we is high before a read, and a read's din is the complement of the word
# it reads, so that a read taken as a write corrupts the word. The second round
# writes the complement of the first, so that a lost write shows in every bit.
proc pattern_setup {} {
    set cycles [list {idle 0 0 0}]
    foreach round {0 1} {
        set data {}
        foreach value {0x0f 0x3c 0x5a 0x66} {
            lappend data [expr {$round ? $value ^ 0xff : $value}]
        }
        foreach word {0 31 1 30} value $data {
            lappend cycles [list w $word $value 1]
        }
        foreach word {0 31 1 30} value $data {
            lappend cycles [list r $word $value 1 [expr {$value ^ 0xff}]]
        }
    }
    return $cycles
}

# The same cycles, for the hold at the pins.
proc pattern_hold {} {
    return [pattern_setup]
}

# PINS
set pins {cs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7}

# One list of levels a cycle, in the order of pins.
proc pin_values {cycles} {
    set values {}
    foreach cycle $cycles {
        lassign $cycle op word data flag din
        if {$din ne ""} {
            set data $din
        }
        set row [list [expr {$op in {r w}}] [expr {$op in {w n}}]]
        for {set b 0} {$b < 5} {incr b} {lappend row [expr {($word >> $b) & 1}]}
        for {set b 0} {$b < 8} {incr b} {lappend row [expr {($data >> $b) & 1}]}
        lappend values $row
    }
    return $values
}

# SOURCES
proc pwl {name points} {
    set lines [list "v$name ${name}_src 0 PWL("]
    foreach {t v} $points {
        if {[string is double -strict $t]} {
            set t [format %.4fn $t]
        }
        lappend lines "+ $t $v"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Time of an input edge in ns, launched after the clock source's edge.
proc launched {t} {
    global launch
    return [format %.4fn [expr {$t + $launch}]]
}

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# Valid window of the setup pattern: from lead before each rising edge of the
# clock source to hold_window after it, the complement of the next window's
# level outside.
set hold_window 3.0

proc setup_points {values p count} {
    global period edge hold_window
    set half [expr {$period / 2}]
    set points [list 0 [level [expr {1 - [lindex $values 1 $p]}]]]
    set old [expr {1 - [lindex $values 1 $p]}]
    for {set k 1} {$k < $count} {incr k} {
        set rise [expr {$half + $k * $period}]
        set valid [lindex $values $k $p]
        if {$valid != $old} {
            lappend points [format "{(%.4f-lead)*1e-9}" [expr {$rise - $edge / 2}]] [level $old] \
                [format "{(%.4f-lead)*1e-9}" [expr {$rise + $edge / 2}]] [level $valid]
        }
        set after [expr {$k + 1 < $count ? 1 - [lindex $values [expr {$k + 1}] $p] : $valid}]
        if {$after != $valid} {
            lappend points [format %.4fn [expr {$rise + $hold_window - $edge / 2}]] [level $valid] \
                [format %.4fn [expr {$rise + $hold_window + $edge / 2}]] [level $after]
        }
        set old $after
    }
    return $points
}

# Valid window of the hold pattern: from hold_lead before each rising edge of the
# clock source to lag after it. Each window ends by going to the complement of its
# own level, the last one too, so that every measured edge shows its hold. 5 ns is
# half the period and over ten times the longest setup measured, so that only the
# hold can fail.
set hold_lead 5.0

proc hold_points {values p count} {
    global period edge hold_lead
    set half [expr {$period / 2}]
    set old [expr {1 - [lindex $values 1 $p]}]
    set points [list 0 [level $old]]
    for {set k 1} {$k < $count} {incr k} {
        set rise [expr {$half + $k * $period}]
        set valid [lindex $values $k $p]
        if {$valid != $old} {
            lappend points [format %.4fn [expr {$rise - $hold_lead - $edge / 2}]] [level $old] \
                [format %.4fn [expr {$rise - $hold_lead + $edge / 2}]] [level $valid]
        }
        set old [expr {1 - $valid}]
        lappend points [format "{(%.4f+lag)*1e-9}" [expr {$rise - $edge / 2}]] [level $valid] \
            [format "{(%.4f+lag)*1e-9}" [expr {$rise + $edge / 2}]] [level $old]
    }
    return $points
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv pattern stim_path list_path
    if {[info commands pattern_$pattern] eq ""} {
        puts stderr "unknown pattern '$pattern'"
        exit 2
    }
    set cycles [pattern_$pattern]
    set count [llength $cycles]

    set values [pin_values $cycles]

    set half [expr {$period / 2}]
    set clock {0 0}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$half + $k * $period}]
        lappend clock [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] "{vdd}"
        if {$pattern eq "phases"} {
            lappend clock [format "{(%.4f+high)*1e-9}" [expr {$rise - $edge / 2}]] "{vdd}" \
                [format "{(%.4f+high)*1e-9}" [expr {$rise + $edge / 2}]] 0
        } else {
            lappend clock [expr {$rise + $half - $edge / 2}] "{vdd}" [expr {$rise + $half + $edge / 2}] 0
        }
    }
    set stop [expr {$half + $count * $period}]

    set out [open $stim_path w]
    puts $out "* Generated by scripts/stimulus.tcl ($pattern). Do not edit."
    puts $out "* $count cycles of [format %g $period] ns, clk rising at [format %g $half] ns + k * [format %g $period] ns"
    puts $out ".csparam stop_time=[format %g $stop]e-9"
    if {$pattern eq "phases"} {
        puts $out ".param high=[format %g $half]"
    }
    # The defaults keep the setup and hold at the pins within the datasheet's
    # 0.35 ns and 0.20 ns: at ss_cold lead 0.25 gave 0.330 ns of setup and lag 0.25
    # 0.163 ns of hold (make setup-pins and make hold-pins). The rows
    # setup_applied and hold_applied check it at every corner.
    if {$pattern eq "setup"} {
        puts $out ".param lead=0.25"
    }
    if {$pattern eq "hold"} {
        puts $out ".param lag=0.25"
    }
    puts $out [pwl clk $clock]
    for {set p 0} {$p < [llength $pins]} {incr p} {
        if {$pattern eq "setup"} {
            puts $out [pwl [lindex $pins $p] [setup_points $values $p $count]]
            continue
        }
        if {$pattern eq "hold"} {
            puts $out [pwl [lindex $pins $p] [hold_points $values $p $count]]
            continue
        }
        set old [lindex $values 0 $p]
        set points [list 0 [level $old]]
        for {set k 1} {$k < $count} {incr k} {
            set new [lindex $values $k $p]
            if {$new != $old} {
                set t [expr {$half + ($k - 1) * $period}]
                lappend points [launched [expr {$t - $edge / 2}]] [level $old] [launched [expr {$t + $edge / 2}]] [level $new]
                set old $new
            }
        }
        puts $out [pwl [lindex $pins $p] $points]
    }
    close $out

    set out [open $list_path w]
    puts $out "# Generated by scripts/stimulus.tcl ($pattern). Do not edit."
    puts $out "# op cycle edge_ns strobe_ns word data measured"
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $cycles $k] op word data flag
        if {$op ni {r w}} continue
        set rise [expr {$half + $k * $period}]
        set strobe [expr {$rise + $period - $strobe_lead}]
        puts $out [format "%s %d %.4f %.4f %d 0x%02x %d" $op $k $rise $strobe $word $data $flag]
    }
    close $out
}
