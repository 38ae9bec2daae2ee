# Counts the bit errors of a march run: every read's dout sampled at its strobe
# against the data that the access list expects. A bit between 30% and 70% of vdd
# has not resolved and counts as an error.
# Usage: tclsh march_check.tcl ACCESSES ?WAVES? ?VDD? ?BITS?
# (defaults: $SIGNOFF_DIR/dout.txt, $SIGNOFF_VDD, 8 bits)

source [file join [file dirname [info script]] wave.tcl]

proc read_accesses {path} {
    if {![file readable $path]} {
        error "access list $path is missing"
    }
    set fh [open $path]
    set accesses {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 7 || [lindex $line 0] ni {r w}
            || ![string is double -strict [lindex $line 2]]
            || ![string is double -strict [lindex $line 3]]
            || ![string is integer -strict [lindex $line 5]]} {
            close $fh
            error "access list $path: cannot read '$line'"
        }
        lappend accesses $line
    }
    close $fh
    if {[llength $accesses] == 0} {
        error "access list $path holds no access"
    }
    return $accesses
}

# Returns the list of errors, each {cycle word bit seen expected}.
proc march_errors {table accesses vdd {bits 8}} {
    set errors {}
    set reads 0
    foreach access $accesses {
        lassign $access op cycle edge strobe word data
        if {$op ne "r"} {
            continue
        }
        incr reads
        for {set b 0} {$b < $bits} {incr b} {
            set seen [wave::bit [wave::at $table "v(dout$b)" [expr {$strobe * 1e-9}]] $vdd]
            set expected [expr {($data >> $b) & 1}]
            if {$seen ne $expected} {
                lappend errors [list $cycle $word $b $seen $expected]
            }
        }
    }
    if {$reads == 0} {
        error "the access list holds no read"
    }
    return $errors
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set accesses_path [lindex $argv 0]
    set waves_path [lindex $argv 1]
    set vdd [lindex $argv 2]
    set bits [lindex $argv 3]
    if {$bits eq ""} {
        set bits 8
    }
    if {$waves_path eq "" && [info exists env(SIGNOFF_DIR)]} {
        set waves_path [file join $env(SIGNOFF_DIR) dout.txt]
    }
    if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    }
    if {$accesses_path eq "" || $waves_path eq "" || ![string is double -strict $vdd]
        || ![string is integer -strict $bits]} {
        puts stderr "usage: march_check.tcl ACCESSES ?WAVES? ?VDD? ?BITS?"
        exit 2
    }
    if {[catch {
        set errors [march_errors [wave::read $waves_path] [read_accesses $accesses_path] $vdd $bits]
    } message]} {
        puts stderr "march_check: $message"
        exit 1
    }
    foreach e $errors {
        lassign $e cycle word b seen expected
        puts "miss: cycle $cycle word $word bit $b read $seen, expected $expected"
    }
    puts "bit_errors = [llength $errors]"
}
