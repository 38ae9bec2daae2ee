# Runs every tests/test_*.tcl and prints one closing line, 'N passed, N failed'.
# A case named in tests/misses.txt that fails is reported as a listed miss and
# does not count as failed; one that passes is reported so that it can be taken off.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set passed 0
set failed 0
set misses {}
if {[file exists [file join $here misses.txt]]} {
    set fh [open [file join $here misses.txt]]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $fh
}

proc case {name body} {
    global passed failed misses
    set code [catch {uplevel #0 $body} message]
    if {$code == 0} {
        if {$name in $misses} {
            puts "pass  $name (listed as a miss, now passes)"
        } else {
            puts "pass  $name"
        }
        incr passed
    } elseif {$name in $misses} {
        puts "miss  $name (listed): $message"
    } else {
        puts "FAIL  $name: $message"
        incr failed
    }
}

proc expect_near {value expected tolerance what} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what: got $value, expected $expected within $tolerance"
    }
}

proc expect_equal {value expected what} {
    if {$value ne $expected} {
        error "$what: got '$value', expected '$expected'"
    }
}

proc expect_error {body pattern what} {
    if {![catch {uplevel 1 $body} message]} {
        error "$what: no error"
    }
    if {![string match $pattern $message]} {
        error "$what: error '$message' does not match '$pattern'"
    }
}

# Value at t of a waveform given as {t0 v0 t1 v1 ...}, linear between points
proc pwl_at {points t} {
    set v [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        if {$t > $t1} {set v $v1}
    }
    return $v
}

# Waveform table of signals, a dict of name to {t0 v0 t1 v1 ...} in ns, sampled
# every step ns from 0 for count steps, as wave::read returns one
proc pwl_table {signals step count} {
    set names [linsert [dict keys $signals] 0 time]
    set columns [lrepeat [llength $names] {}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lset columns 0 end+1 [expr {$t * 1e-9}]
        set c 1
        foreach name [dict keys $signals] {
            lset columns $c end+1 [pwl_at [dict get $signals $name] $t]
            incr c
        }
    }
    return [dict create names $names columns $columns]
}

# Runs a script in a child tclsh and returns {exit_code output}.
proc run_script {args} {
    set code [catch {exec tclsh {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

# A bench deck's lines after its title line
proc bench_lines {bench} {
    global root
    set fh [open [file join $root benches $bench.sp]]
    set lines [split [read $fh] \n]
    close $fh
    return [lrange $lines 1 end]
}

# Writes a deck into a folder of its own, runs ngspice there and returns
# {exit_code output}.
proc run_deck {name lines} {
    global env
    set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set run [file join $tmp "deck_test_[pid]_$name"]
    file delete -force $run
    file mkdir $run
    set fh [open [file join $run deck.sp] w]
    puts $fh [join $lines \n]
    close $fh
    set code [catch {exec sh -c "cd '$run' && ngspice -b deck.sp" 2>@1} output]
    return [list $code $output]
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}
puts "[expr {$passed + $failed}] cases"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
