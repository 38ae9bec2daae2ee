# Usage: tclsh scripts/flow.tcl ?WORK? (default $SIGNOFF_DIR/orfs, else build/flow)

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kept_prefix u_edges
}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# SLACK
# Reads report_checks -format end. Returns a list of {endpoint slack}, and fails
# on a line it does not know, on a slack that disagrees with its own columns or
# flag, and on a report without a timed endpoint.
proc flow::endpoint_slacks {text} {
    set kind ""
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^(max|min)_delay/(setup|hold) group \S+$} $line -> delay]} {
            if {$kind ne "" && $kind ne $delay} {
                error "report mixes max and min paths"
            }
            set kind $delay
            continue
        }
        if {[regexp {^Required\s+Actual$} $line] || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        set number {-?[0-9]+(?:\.[0-9]+)?}
        if {![regexp "^(\\S+) \\(\\S+\\)\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
                $line -> endpoint required actual slack flag]} {
            error "unparsed line: $line"
        }
        if {$kind eq ""} {
            error "endpoint before a group header: $line"
        }
        set expected [expr {$kind eq "max" ? $required - $actual : $actual - $required}]
        if {abs($expected - $slack) > 0.0005} {
            error "slack $slack of $endpoint disagrees with required $required and actual $actual"
        }
        if {($slack < 0) != ($flag eq "VIOLATED")} {
            error "slack $slack of $endpoint is marked $flag"
        }
        lappend rows [list $endpoint $slack]
    }
    if {[llength $rows] == 0} {
        error "no timed endpoint in the report"
    }
    return $rows
}

proc flow::worst_slack {rows} {
    set worst ""
    foreach row $rows {
        set slack [lindex $row 1]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# ROUTE VIOLATIONS
# The detailed router's report lists each violation (empty when clean), and its
# log closes with the count. Both must be read and agree.
proc flow::route_violations {report log} {
    set listed 0
    foreach line [split $report \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {![regexp {^(srcs:|bbox = |comment:)} $line]} {
            error "unparsed line in the route report: $line"
        }
    }
    set counted [regexp -all -inline {Number of violations = ([0-9]+)\.} $log]
    if {[llength $counted] == 0} {
        error "the route log gives no violation count"
    }
    set count [lindex $counted end]
    if {$count != $listed} {
        error "the route log counts $count violations and its report lists $listed"
    }
    return $count
}

# KEPT CELLS
# Every instance marked (* keep *) in ctrl_edges, as {name master}, with the
# generate loop expanded from the parameters' defaults.
proc flow::kept_cells {text} {
    set parameters {}
    foreach {-> name value} [regexp -all -inline {parameter\s+(?:int\s+)?(\w+)\s*=\s*([0-9]+)} $text] {
        dict set parameters $name $value
    }
    set cells {}
    set loop ""
    foreach line [split $text \n] {
        if {[regexp {for\s*\(\s*genvar\s+(\w+)\s*=\s*([0-9]+)\s*;\s*\w+\s*<\s*(\w+)\s*;[^)]*\)\s*begin\s*:\s*(\w+)} \
                $line -> index first bound label]} {
            if {![string is integer -strict $bound]} {
                if {![dict exists $parameters $bound]} {
                    error "loop bound $bound has no default"
                }
                set bound [dict get $parameters $bound]
            }
            set loop [list $label $first $bound]
            continue
        }
        if {[string first "(* keep *)" $line] < 0} {
            if {$loop ne "" && [regexp {^\s*end(\s|$)} $line]} {
                set loop ""
            }
            continue
        }
        if {![regexp {\(\* keep \*\)\s+(sky130_\w+)\s+(\w+)\s*\(} $line -> master name]} {
            error "unparsed kept instance: [string trim $line]"
        }
        if {$loop eq ""} {
            lappend cells [list $name $master]
        } else {
            lassign $loop label first bound
            for {set i $first} {$i < $bound} {incr i} {
                lappend cells [list "$label\[$i\].$name" $master]
            }
        }
    }
    if {[llength $cells] == 0} {
        error "no kept instance found"
    }
    return $cells
}

# Reads "NAME MASTER" lines as written from the routed database, with OpenROAD's
# escapes removed from the names.
proc flow::instances {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) (\S+)$} $line -> name master]} {
            error "unparsed instance line: $line"
        }
        dict set result [string map {\\ ""} $name] $master
    }
    if {[dict size $result] == 0} {
        error "no instance in the routed netlist"
    }
    return $result
}

# Returns one line for each kept cell that is missing or has another master.
proc flow::check_kept {kept instances prefix} {
    set problems {}
    foreach cell $kept {
        lassign $cell name master
        set full $prefix/$name
        if {![dict exists $instances $full]} {
            lappend problems "missing kept cell $full ($master)"
        } elseif {[dict get $instances $full] ne $master} {
            lappend problems "kept cell $full is [dict get $instances $full], not $master"
        }
    }
    return $problems
}

# FLOW RUN
proc flow::make_variables {make_args names} {
    set output [exec make -s {*}$make_args {*}[lmap name $names {string cat print- $name}] 2>@1]
    set values {}
    foreach name $names {
        if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
            error "the flow's configuration gives no $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

proc flow::run {work} {
    variable root
    variable kept_prefix
    global env

    file mkdir $work
    set work [file normalize $work]
    # Run from the work folder, because the final report writes a scratch file
    # into the current folder, which must never be the installed flow.
    set make_args [list -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    if {[catch {exec make {*}$make_args finish > [file join $work make.log] 2>@1}]} {
        puts stderr [exec tail -n 20 [file join $work make.log]]
        error "the flow failed, see [file join $work make.log]"
    }

    set names {CORNERS RESULTS_DIR REPORTS_DIR LOG_DIR}
    set variables [make_variables $make_args $names]
    set corners [dict get $variables CORNERS]
    foreach corner $corners {
        set name "[string toupper $corner]_LIB_FILES"
        dict set variables $name [dict get [make_variables $make_args [list $name]] $name]
    }

    set out [file join $work sta]
    file mkdir $out
    dict for {name value} $variables {
        set env($name) $value
    }
    set env(FLOW_SDC) [file join $root flow sram_ctrl.sdc]
    set env(FLOW_OUT) $out
    if {[catch {exec openroad -no_init -exit -threads 1 [file join $root flow sta.tcl] > [file join $out sta.log] 2>@1}]} {
        puts stderr [exec tail -n 20 [file join $out sta.log]]
        error "timing the routed design failed, see [file join $out sta.log]"
    }

    print_result [judge $out $corners [dict get $variables REPORTS_DIR] [dict get $variables LOG_DIR] \
        [file join $out instances.txt] [file join $root rtl ctrl_edges.sv] $kept_prefix] stdout
}

# JUDGEMENT
# Reads the timing reports of every corner in OUT, the router's report and log,
# and the routed instance list. Fails on any missing or unparsed input. Returns
# the figures, a note for each corner and check, and the kept cells that are
# missing or resized.
proc flow::judge {out corners reports logs instance_list ctrl_edges prefix} {
    if {[llength $corners] == 0} {
        error "no corner to time"
    }
    set notes {}
    set setup ""
    set hold ""
    foreach corner $corners {
        foreach check {setup hold} {
            set rows [endpoint_slacks [read_text [file join $out ${corner}_$check.rpt]]]
            set worst [worst_slack $rows]
            lappend notes [format "%s %s slack %.4f ns over %d endpoints" $corner $check $worst [llength $rows]]
            set current [set $check]
            if {$current eq "" || $worst < $current} {
                set $check $worst
            }
        }
    }

    set violations [route_violations [read_text [file join $reports 5_route_drc.rpt]] \
        [read_text [file join $logs 5_2_route.log]]]

    set kept [kept_cells [read_text $ctrl_edges]]
    set problems [check_kept $kept [instances [read_text $instance_list]] $prefix]

    set figures [dict create \
        setup_slack_ns [format %.4f $setup] \
        hold_slack_ns [format %.4f $hold] \
        route_violations $violations \
        kept_cells [expr {[llength $kept] - [llength $problems]}]]
    return [dict create figures $figures notes $notes problems $problems kept [llength $kept]]
}

# Prints the judgement, and fails where a kept cell is missing or resized.
proc flow::print_result {result channel} {
    foreach note [dict get $result notes] {
        puts $channel "flow: $note"
    }
    dict for {name value} [dict get $result figures] {
        puts $channel "$name = $value"
    }
    set problems [dict get $result problems]
    foreach problem $problems {
        puts $channel "flow: $problem"
    }
    if {[llength $problems] > 0} {
        error "[llength $problems] of [dict get $result kept] kept cells of ctrl_edges are not in the routed netlist as written"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [lindex $argv 0]
    if {$work eq ""} {
        if {[info exists env(SIGNOFF_DIR)]} {
            set work [file join $env(SIGNOFF_DIR) orfs]
        } else {
            set work [file join $flow::root build flow]
        }
    }
    if {![info exists env(FLOW_HOME)]} {
        puts stderr "flow: FLOW_HOME is not set"
        exit 2
    }
    if {[catch {flow::run $work} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
