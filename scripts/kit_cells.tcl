# Lists the sky130_fd_sc_hd cells that the given netlists and decks instantiate but
# that the signoff configuration does not take from the kit's extracted layout (a
# [[cell]] with parasitics = "c"), since signoff gives any other kit cell its plain
# netlist. Exits 1 when there is such a cell.
# Usage: tclsh kit_cells.tcl CONFIG FILE ...

namespace eval kit_cells {}

proc kit_cells::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Kit cells of the configuration's [[cell]] entries that set parasitics = "c".
proc kit_cells::extracted {config} {
    set found {}
    set tables [regexp -all -inline -indices {(?n)^\[\[?[a-z_.]+\]\]?\s*$} [set text [read_file $config]]]
    lappend tables [list [string length $text] [string length $text]]
    for {set i 0} {$i < [llength $tables] - 1} {incr i} {
        set from [lindex $tables $i 0]
        set to [lindex $tables [expr {$i + 1}] 0]
        set table [string range $text $from [expr {$to - 1}]]
        if {![string match {\[\[cell\]\]*} $table]} {
            continue
        }
        if {![regexp {(?n)^name\s*=\s*"([^"]+)"} $table -> name]} {
            error "$config: a \[\[cell\]\] entry has no name"
        }
        if {[regexp {(?n)^parasitics\s*=\s*"c"\s*$} $table] && [string match sky130_fd_sc_hd__* $name]} {
            lappend found $name
        }
    }
    return $found
}

# Kit cells named in the files, from a SPICE instance's last word or a Verilog
# instance's cell name.
proc kit_cells::used {paths} {
    set found {}
    foreach path $paths {
        foreach name [regexp -all -inline {\msky130_fd_sc_hd__[a-z0-9_]+} [read_file $path]] {
            if {$name ni $found} {
                lappend found $name
            }
        }
    }
    return [lsort $found]
}

proc kit_cells::missing {config paths} {
    set listed [extracted $config]
    set missing {}
    foreach name [used $paths] {
        if {$name ni $listed} {
            lappend missing $name
        }
    }
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: kit_cells.tcl CONFIG FILE ..."
        exit 2
    }
    if {[catch {kit_cells::missing [lindex $argv 0] [lrange $argv 1 end]} missing]} {
        puts stderr "kit_cells: $missing"
        exit 1
    }
    foreach name $missing {
        puts "not extracted: $name"
    }
    exit [expr {[llength $missing] > 0}]
}
