# Usage: tclsh scripts/regfile.tcl ?WORK? (default build/regfile)

source [file join [file dirname [info script]] flow.tcl]

namespace eval regfile {}

# One figure of the flow's metrics file, which must appear exactly once.
proc regfile::metric {json key} {
    set pattern "\"$key\":\\s*(-?\[0-9.eE+-\]+)\\s*,?\\s*\$"
    set values [regexp -all -line -inline $pattern $json]
    if {[llength $values] == 0} {
        error "no $key in the metrics"
    }
    if {[llength $values] > 2} {
        error "$key appears more than once in the metrics"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$key is not a number: $value"
    }
    return $value
}

# The Total row of report_power, in W.
proc regfile::power {text} {
    set number {[0-9.]+(?:e[-+][0-9]+)?}
    set rows [regexp -all -line -inline "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\$" $text]
    if {[llength $rows] != 5} {
        error "the power report has no single Total row"
    }
    lassign $rows -> internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 1e-6 * $total + 1e-12} {
        error "the power report's Total row does not add up"
    }
    return [dict create internal $internal switching $switching leakage $leakage total $total]
}

proc regfile::annotated {log} {
    if {![regexp {Annotated ([0-9]+) pin activities} $log -> count] || $count == 0} {
        error "no pin activity was read from the simulation"
    }
    return $count
}

proc regfile::run {work} {
    global env
    set root $flow::root

    file mkdir $work
    set work [file normalize $work]
    set make_args [list -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root compare config.mk] WORK_HOME=$work]
    if {[catch {exec make {*}$make_args finish > [file join $work make.log] 2>@1}]} {
        puts stderr [exec tail -n 20 [file join $work make.log]]
        error "the flow failed, see [file join $work make.log]"
    }
    set variables [flow::make_variables $make_args {RESULTS_DIR REPORTS_DIR LOG_DIR}]
    set results [dict get $variables RESULTS_DIR]
    set logs [dict get $variables LOG_DIR]

    # SIMULATION
    set sim [file join $work sim]
    file mkdir $sim
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set vcd [file join $sim regfile.vcd]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s regfile_tb -o [file join $sim regfile_tb.vvp] \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
        [file join $results 6_final.v] [file join $root compare regfile_tb.sv] > [file join $sim iverilog.log] 2>@1
    set simulation [exec vvp -n [file join $sim regfile_tb.vvp] +vcd=$vcd 2>@1]
    if {![regexp {10 writes and 10 reads} $simulation]} {
        error "the simulation of the routed netlist failed: $simulation"
    }

    # POWER
    set env(RESULTS_DIR) $results
    set env(TYPICAL_LIB) [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set env(REGFILE_SDC) [file join $root compare regfile.sdc]
    set env(REGFILE_VCD) $vcd
    set env(REGFILE_OUT) $work
    if {[catch {exec openroad -no_init -exit -threads 1 [file join $root compare power.tcl] > [file join $work power.log] 2>@1}]} {
        puts stderr [exec tail -n 20 [file join $work power.log]]
        error "the power analysis failed, see [file join $work power.log]"
    }
    set pins [annotated [flow::read_text [file join $work power.log]]]
    set power [power [flow::read_text [file join $work power.rpt]]]

    # AREA AND TIMING
    set metrics [flow::read_text [file join $logs 6_report.json]]
    set violations [flow::route_violations \
        [flow::read_text [file join [dict get $variables REPORTS_DIR] 5_route_drc.rpt]] \
        [flow::read_text [file join $logs 5_2_route.log]]]

    set lines [list \
        [format "regfile.core_area_um2 = %.1f" [metric $metrics finish__design__core__area]] \
        [format "regfile.die_area_um2 = %.1f" [metric $metrics finish__design__die__area]] \
        [format "regfile.cell_area_um2 = %.1f" [metric $metrics finish__design__instance__area__stdcell]] \
        [format "regfile.sequential_area_um2 = %.1f" [metric $metrics finish__design__instance__area__class:sequential_cell]] \
        [format "regfile.power_mw = %.4f" [expr {[dict get $power total] * 1e3}]] \
        [format "regfile.internal_mw = %.4f" [expr {[dict get $power internal] * 1e3}]] \
        [format "regfile.switching_mw = %.4f" [expr {[dict get $power switching] * 1e3}]] \
        [format "regfile.leakage_nw = %.2f" [expr {[dict get $power leakage] * 1e9}]] \
        "regfile.activity_pins = $pins" \
        [format "regfile.setup_slack_ns = %.4f" [metric $metrics finish__timing__setup__ws]] \
        [format "regfile.hold_slack_ns = %.4f" [metric $metrics finish__timing__hold__ws]] \
        "regfile.route_violations = $violations"]
    set fh [open [file join $work regfile.txt] w]
    puts $fh [join $lines \n]
    close $fh
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [lindex $argv 0]
    if {$work eq ""} {
        set work [file join $flow::root build regfile]
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "regfile: $name is not set"
            exit 2
        }
    }
    if {[catch {regfile::run $work} message]} {
        puts stderr "regfile: $message"
        exit 1
    }
}
