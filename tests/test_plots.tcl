source [file join $root scripts plot_access.tcl]

case access_table_reads_each_corner {
    set rows [access_table [file join $root tests cases access_run] {ss_cold nfast_hot}]
    expect_equal [llength $rows] 2 "rows"
    lassign [lindex $rows 0] corner whole short model
    expect_equal $corner ss_cold "first corner"
    expect_near $whole 2.43 0.001 "whole-macro access at ss_cold"
    expect_near $short 2.4315 0.0001 "short read at ss_cold"
    expect_near $model 2.423 0.0001 "model at ss_cold"
    lassign [lindex $rows 1] corner whole short model
    expect_near $whole 2.86 0.001 "whole-macro access at nfast_hot"
}

case access_figure_found_once {
    if {![catch {figure [file join $root tests cases access_twice.log] access_ns} message]} {
        error "two lines of one figure were accepted: $message"
    }
}

case access_figure_garbled_fails {
    if {![catch {figure [file join $root tests cases access_garbled.log] access_ns} message]} {
        error "a garbled figure was accepted: $message"
    }
}

case access_missing_corner_fails {
    if {![catch {access_table [file join $root tests cases access_run] {tt missing_corner}} message]} {
        error "a missing corner was accepted: $message"
    }
}
