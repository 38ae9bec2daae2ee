# Setup at the pins of the setup bench: bit errors of its read-backs, and the setup
# that every input had in the run, each taken from the input pin's 50% crossing
# into its valid level to the clk pin's rising 50% crossing.
#   bit_errors       wrong or unresolved read bits at the strobes
#   setup_ns         the longest setup of any input at any measured edge, which the
#                    run shows to be enough when bit_errors is 0
#   setup_min_ns     the shortest
#   clk_rise_ns      clk pin rising from 10% to 90%, the slowest edge
# Usage: tclsh setup_post.tcl ACCESSES ?PINS? ?DOUT? ?VDD?
# (defaults: $SIGNOFF_DIR/pins.txt, $SIGNOFF_DIR/dout.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] march_check.tcl]

namespace eval setup {
    variable inputs {cs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7}
    # An input's setup edge is looked for this long before the clk pin's edge, and
    # this long after it (a negative setup). The valid window lasts 3 ns.
    variable before 2.0e-9
    variable after 1.0e-9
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

# Returns a dict of lists: setup (one entry an input and edge) and clk_rise.
proc setup::measure {table accesses vdd} {
    variable inputs
    variable before
    variable after
    set half [expr {$vdd / 2}]
    set result [dict create setup {} clk_rise {}]
    foreach access $accesses {
        lassign $access op cycle edge strobe word data flag
        if {!$flag} {
            continue
        }
        set edge [expr {$edge * 1e-9}]
        set end [expr {$strobe * 1e-9}]
        set t_clk [wave::cross $table v(clk) $half rise [expr {$edge - 0.5e-9}] $end]
        set t_low [wave::cross $table v(clk) [expr {0.1 * $vdd}] rise [expr {$t_clk - 0.5e-9}] $t_clk]
        set t_high [wave::cross $table v(clk) [expr {0.9 * $vdd}] rise $t_clk $end]
        dict lappend result clk_rise [expr {$t_high - $t_low}]
        foreach input $inputs {
            set found [crossings $table v($input) $half [expr {$t_clk - $before}] [expr {$t_clk + $after}]]
            if {[llength $found] != 1} {
                error "$input crosses 50% [llength $found] times near the edge of cycle $cycle, not once"
            }
            dict lappend result setup [expr {$t_clk - [lindex $found 0]}]
        }
    }
    if {[llength [dict get $result setup]] == 0} {
        error "the access list marks no access as measured"
    }
    return $result
}

proc setup::figures {result} {
    set ns 1e9
    return [list \
        setup_ns [expr {[wave::worst max [dict get $result setup]] * $ns}] \
        setup_min_ns [expr {[wave::worst min [dict get $result setup]] * $ns}] \
        clk_rise_ns [expr {[wave::worst max [dict get $result clk_rise]] * $ns}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv accesses_path pins_path dout_path vdd
    if {[info exists env(SIGNOFF_DIR)]} {
        if {$pins_path eq ""} {set pins_path [file join $env(SIGNOFF_DIR) pins.txt]}
        if {$dout_path eq ""} {set dout_path [file join $env(SIGNOFF_DIR) dout.txt]}
    }
    if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    }
    if {$accesses_path eq "" || $pins_path eq "" || $dout_path eq "" || ![string is double -strict $vdd]} {
        puts stderr "usage: setup_post.tcl ACCESSES ?PINS? ?DOUT? ?VDD?"
        exit 2
    }
    if {[catch {
        set accesses [read_accesses $accesses_path]
        set errors [march_errors [wave::read $dout_path] $accesses $vdd]
        set figures [setup::figures [setup::measure [wave::read $pins_path] $accesses $vdd]]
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
