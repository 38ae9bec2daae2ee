# Prints the crossing table: one line a crossing, one column a row, each figure read
# from the spec/values.csv that signoff sim left in the run's folder.
# Usage: tclsh crossing_table.tcl ROOT CROSSINGS BENCHES ROWS ?SKIPPED?
# (runs in ROOT/CROSSING/BENCH; the others are lists, SKIPPED of CROSSING/BENCH
# runs that the crossing does not apply to, whose rows print as n/a)

namespace eval crossing {}

# One line of values.csv, with quoted fields that may hold commas.
proc crossing::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Returns a dict: row -> {value unit where netlist}.
proc crossing::read_values {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path has no header row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        if {[catch {crossing::fields $line} fields] || [llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || ![string is double -strict $value]} {
            error "$path: cannot read '$line'"
        }
        if {[dict exists $values $row]} {
            error "$path holds row $row twice"
        }
        dict set values $row [list $value $unit $where $netlist]
    }
    return $values
}

# Condition of a run without the words that follow it, as in "ss_cold vdd=1.98, sigma of 30 samples".
proc crossing::condition {where} {
    return [string trim [lindex [split $where ,] 0]]
}

# Returns {lines problems}. A figure that is not found prints as "--" and is a problem.
proc crossing::table {root crossings benches rows {skipped {}}} {
    set problems {}
    set units [dict create]
    set sources [dict create]
    set found [dict create]
    set conditions [dict create]
    set netlists {}
    foreach crossing $crossings {
        set figures [dict create]
        set where {}
        foreach bench $benches {
            if {"$crossing/$bench" in $skipped} {
                continue
            }
            set path [file join $root $crossing $bench spec values.csv]
            if {![file exists $path]} {
                lappend problems "$crossing: $path is missing"
                continue
            }
            dict for {row entry} [crossing::read_values $path] {
                lassign $entry value unit condition netlist
                if {[dict exists $figures $row]} {
                    error "$crossing: row $row comes from more than one bench"
                }
                dict set figures $row $value
                dict set units $row $unit
                dict set sources $row $bench
                lappend where [crossing::condition $condition]
                if {$netlist ni $netlists} {
                    lappend netlists $netlist
                }
            }
        }
        set where [lsort -unique $where]
        if {[llength $where] > 1} {
            error "$crossing: runs at different conditions ([join $where {; }])"
        }
        dict set conditions $crossing [lindex $where 0]
        dict set found $crossing $figures
    }

    set header [list crossing where]
    foreach row $rows {
        if {[dict exists $units $row]} {
            lappend header "$row ([dict get $units $row])"
        } else {
            lappend header $row
        }
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach crossing $crossings {
        set cells [list $crossing [dict get $conditions $crossing]]
        foreach row $rows {
            if {[dict exists $found $crossing $row]} {
                lappend cells [format %.4g [dict get $found $crossing $row]]
            } elseif {[dict exists $sources $row] && "$crossing/[dict get $sources $row]" in $skipped} {
                lappend cells n/a
            } else {
                lappend cells --
                lappend problems "$crossing: no figure for row $row"
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    if {[llength $netlists] > 0} {
        lappend lines "" "netlist: [join $netlists {, }]"
    }
    return [list $lines $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {4 5}} {
        puts stderr "usage: crossing_table.tcl ROOT CROSSINGS BENCHES ROWS ?SKIPPED?"
        exit 2
    }
    lassign $argv root crossings benches rows skipped
    if {[catch {crossing::table $root $crossings $benches $rows $skipped} result]} {
        puts stderr "crossing_table: $result"
        exit 1
    }
    lassign $result lines problems
    puts [join $lines \n]
    foreach problem $problems {
        puts stderr "crossing_table: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}
