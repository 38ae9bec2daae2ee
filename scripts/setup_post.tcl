# Setup and hold at the pins of the setup and hold benches: bit errors of their
# read-backs, and the setup or hold that every input had in the run, each taken
# between the input pin's 50% crossing and the clk pin's rising 50% crossing.
#   bit_errors          wrong or unresolved read bits at the strobes
#   setup_ns            (setup) the longest setup of any input at any measured edge,
#                       from the input's crossing into its valid level to the clk
#                       pin's, which the run shows to be enough when bit_errors is 0
#   setup_min_ns        (setup) the shortest
#   hold_ns             (hold) the longest hold of any input at any measured edge,
#                       from the clk pin's crossing to the input's crossing out of its
#                       valid level, which the run shows to be enough when bit_errors is 0
#   hold_min_ns         (hold) the shortest
#   clk_rise_ns         clk pin rising from 10% to 90%, the slowest edge
#   clk_rise_min_ns     the fastest
#   latch_close_ns      the input latches' gate (latch_open) falling through 50% after
#                       the clk pin's rising 50% crossing, the latest edge
#   latch_close_min_ns  the earliest
# Usage: tclsh setup_post.tcl setup|hold ACCESSES ?PINS? ?DOUT? ?VDD?
# (defaults: $SIGNOFF_DIR/pins.txt, $SIGNOFF_DIR/dout.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] march_check.tcl]

namespace eval setup {
    variable inputs {cs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7}
    # Each input crosses 50% exactly once in its mode's span around the clk pin's
    # edge, from its start before the edge to its end after it. The setup pattern's
    # window opens at most 2 ns before the edge and closes 3 ns after it; the hold
    # pattern's opens 5 ns before the edge and closes at most 2 ns after it, so each
    # span holds the one crossing that the mode measures, even when it lies on the
    # other side of the edge (a negative setup or hold).
    variable span {setup {2.0e-9 1.0e-9} hold {1.0e-9 2.0e-9}}
    variable latch v(xdut.xctrl.latch_open)
}

# Times of every 50% crossing of signal between t_from and t_to, either direction.
proc setup::crossings {table name level t_from t_to} {
    set found {}
    foreach edge {rise fall} {
        set t $t_from
        while {![catch {wave::cross $table $name $level $edge $t $t_to} hit]} {
            lappend found $hit
            set t [expr {$hit + 1e-15}]
        }
        if {![string match "*never crosses*" $hit]} {
            error $hit
        }
    }
    return [lsort -real $found]
}

# The clk pin's rising 50% crossing at each measured access, with its 10 to 90%
# rise: a list of {t_clk rise} pairs.
proc setup::clock_edges {table accesses vdd} {
    set edges {}
    foreach access $accesses {
        lassign $access op cycle edge strobe word data flag
        if {!$flag} {
            continue
        }
        set edge [expr {$edge * 1e-9}]
        set end [expr {$strobe * 1e-9}]
        set t_clk [wave::cross $table v(clk) [expr {$vdd / 2}] rise [expr {$edge - 0.5e-9}] $end]
        set t_low [wave::cross $table v(clk) [expr {0.1 * $vdd}] rise [expr {$t_clk - 0.5e-9}] $t_clk]
        set t_high [wave::cross $table v(clk) [expr {0.9 * $vdd}] rise $t_clk $end]
        lappend edges [list $t_clk [expr {$t_high - $t_low}]]
    }
    if {[llength $edges] == 0} {
        error "the access list marks no access as measured"
    }
    return $edges
}

# Returns a dict of lists: margin (setup or hold, one entry an input and edge) and
# clk_rise (one entry an edge).
proc setup::measure {table accesses vdd {mode setup}} {
    variable inputs
    variable span
    if {![dict exists $span $mode]} {
        error "unknown mode '$mode', not setup or hold"
    }
    lassign [dict get $span $mode] before after
    set half [expr {$vdd / 2}]
    set result [dict create margin {} clk_rise {}]
    foreach pair [clock_edges $table $accesses $vdd] {
        lassign $pair t_clk rise
        dict lappend result clk_rise $rise
        foreach input $inputs {
            set found [crossings $table v($input) $half [expr {$t_clk - $before}] [expr {$t_clk + $after}]]
            if {[llength $found] != 1} {
                error "$input crosses 50% [llength $found] times near the edge at [format %.3f [expr {$t_clk * 1e9}]] ns, not once"
            }
            if {$mode eq "setup"} {
                dict lappend result margin [expr {$t_clk - [lindex $found 0]}]
            } else {
                dict lappend result margin [expr {[lindex $found 0] - $t_clk}]
            }
        }
    }
    return $result
}

# The latch gate's falling 50% crossing after each measured clk pin edge, within 1 ns.
proc setup::latch_close {table accesses vdd} {
    variable latch
    set delays {}
    foreach pair [clock_edges $table $accesses $vdd] {
        set t_clk [lindex $pair 0]
        set t_close [wave::cross $table $latch [expr {$vdd / 2}] fall [expr {$t_clk - 0.5e-9}] [expr {$t_clk + 1e-9}]]
        lappend delays [expr {$t_close - $t_clk}]
    }
    return $delays
}

proc setup::figures {result {mode setup}} {
    set ns 1e9
    return [list \
        ${mode}_ns [expr {[wave::worst max [dict get $result margin]] * $ns}] \
        ${mode}_min_ns [expr {[wave::worst min [dict get $result margin]] * $ns}] \
        clk_rise_ns [expr {[wave::worst max [dict get $result clk_rise]] * $ns}] \
        clk_rise_min_ns [expr {[wave::worst min [dict get $result clk_rise]] * $ns}]]
}

proc setup::latch_figures {delays} {
    set ns 1e9
    return [list \
        latch_close_ns [expr {[wave::worst max $delays] * $ns}] \
        latch_close_min_ns [expr {[wave::worst min $delays] * $ns}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode accesses_path pins_path dout_path vdd
    if {[info exists env(SIGNOFF_DIR)]} {
        if {$pins_path eq ""} {set pins_path [file join $env(SIGNOFF_DIR) pins.txt]}
        if {$dout_path eq ""} {set dout_path [file join $env(SIGNOFF_DIR) dout.txt]}
    }
    if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    }
    if {$mode ni {setup hold} || $accesses_path eq "" || $pins_path eq "" || $dout_path eq ""
            || ![string is double -strict $vdd]} {
        puts stderr "usage: setup_post.tcl setup|hold ACCESSES ?PINS? ?DOUT? ?VDD?"
        exit 2
    }
    if {[catch {
        set accesses [read_accesses $accesses_path]
        set errors [march_errors [wave::read $dout_path] $accesses $vdd]
        set pins [wave::read $pins_path]
        set figures [setup::figures [setup::measure $pins $accesses $vdd $mode] $mode]
        lappend figures {*}[setup::latch_figures [setup::latch_close $pins $accesses $vdd]]
    } message]} {
        puts stderr "setup_post: $message"
        exit 1
    }
    foreach e $errors {
        lassign $e cycle word b seen expected
        puts "miss: cycle $cycle word $word bit $b read $seen, expected $expected"
    }
    puts "bit_errors = [llength $errors]"
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
