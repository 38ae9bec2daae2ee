# Waveform tables written by ngspice's wrdata (wr_singlescale, wr_vecnames) and
# the few measurements that the benches' post scripts make on them.

namespace eval wave {}

# Returns a dict: names (column names) and columns (one list of numbers a column).
proc wave::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set fh [open $path]
    set header [string trim [gets $fh]]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        close $fh
        error "waveform file $path has no header line of names"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set count 0
    while {[gets $fh line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            close $fh
            error "waveform file $path: line [expr {$count + 2}] has [llength $fields] fields, not $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value]} {
                close $fh
                error "waveform file $path: '$value' is not a number"
            }
            lset columns $i end+1 $value
        }
        incr count
    }
    close $fh
    if {$count < 2} {
        error "waveform file $path holds fewer than two points"
    }
    set time [lindex $columns 0]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "waveform file $path: time runs backwards at point $i"
        }
    }
    return [dict create names $names columns $columns]
}

# ngspice's wrdata heads a node's column with its bare name, so v(x) also finds x.
proc wave::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0 && [regexp {^v\((.*)\)$} $name -> bare]} {
        set index [lsearch -exact [dict get $table names] $bare]
    }
    if {$index < 0} {
        error "waveform has no signal $name"
    }
    return [lindex [dict get $table columns] $index]
}

# Value of signal at time t, linearly interpolated.
proc wave::at {table name t} {
    set time [wave::column $table [lindex [dict get $table names] 0]]
    set values [wave::column $table $name]
    # a femtosecond of slack absorbs the rounding of ns to s
    if {$t < [lindex $time 0] - 1e-15 || $t > [lindex $time end] + 1e-15} {
        error "time $t lies outside the waveform"
    }
    set t [expr {min(max($t, [lindex $time 0]), [lindex $time end])}]
    set lo 0
    set hi [expr {[llength $time] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $time $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set t0 [lindex $time $lo]
    set t1 [lindex $time $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First time after t_from (and before t_to) at which signal crosses level in the
# direction edge (rise or fall). Raises an error when there is no such crossing.
proc wave::cross {table name level edge t_from {t_to Inf}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set time [wave::column $table [lindex [dict get $table names] 0]]
    set values [wave::column $table $name]
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 <= $t_from} {
            continue
        }
        set t0 [lindex $time [expr {$i - 1}]]
        if {$t0 > $t_to} {
            break
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $t_from && $t <= $t_to} {
                return $t
            }
        }
    }
    error "$name never crosses [format %.4g $level] on a $edge edge between [format %.4g $t_from] and [format %.4g $t_to]"
}

# Logic level of a sampled voltage: 1, 0, or x where it lies between 30% and 70% of vdd.
proc wave::bit {value vdd} {
    if {$value >= 0.7 * $vdd} {
        return 1
    }
    if {$value <= 0.3 * $vdd} {
        return 0
    }
    return x
}

proc wave::worst {kind values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    switch -- $kind {
        max {return [tcl::mathfunc::max {*}$values]}
        min {return [tcl::mathfunc::min {*}$values]}
        default {error "worst must be min or max, not $kind"}
    }
}
