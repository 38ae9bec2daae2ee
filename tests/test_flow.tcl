source [file join $root scripts flow.tcl]

set flow_cases [file join $root tests cases flow]

proc flow_case {name} {
    global flow_cases
    return [flow::read_text [file join $flow_cases $name]]
}

proc flow_judge {corners instances {ctrl_edges ""}} {
    global flow_cases root
    if {$ctrl_edges eq ""} {
        set ctrl_edges [file join $root rtl ctrl_edges.sv]
    }
    return [flow::judge $flow_cases $corners $flow_cases $flow_cases \
        [file join $flow_cases $instances] $ctrl_edges u_edges]
}

# SLACK
# Each report's worst lies in its middle, the worst setup is at fast and the
# worst hold at slow, and hold slack is actual less required.
case flow_setup_slack_known {
    set rows [flow::endpoint_slacks [flow_case slow_setup.rpt]]
    expect_equal [llength $rows] 3 "endpoints"
    expect_near [flow::worst_slack $rows] 3.9 0.0001 "slow setup"
    expect_equal [lindex $rows 1 0] {din_q[2]$_DLATCH_P_/D} "worst endpoint"
}

case flow_hold_slack_known {
    expect_near [flow::worst_slack [flow::endpoint_slacks [flow_case slow_hold.rpt]]] 0.1 0.0001 "slow hold"
    expect_near [flow::worst_slack [flow::endpoint_slacks [flow_case fast_hold.rpt]]] 0.25 0.0001 "fast hold"
}

case flow_violated_slack_negative {
    expect_near [flow::worst_slack [flow::endpoint_slacks [flow_case setup_violated.rpt]]] -0.2 0.0001 "violated setup"
}

case flow_worst_over_corners {
    foreach corners {{slow fast} {fast slow}} {
        set result [flow_judge $corners instances.txt]
        set figures [dict get $result figures]
        expect_near [dict get $figures setup_slack_ns] 3.5 0.0001 "setup over $corners"
        expect_near [dict get $figures hold_slack_ns] 0.1 0.0001 "hold over $corners"
        expect_equal [dict get $figures route_violations] 0 "route violations"
        expect_equal [dict get $figures kept_cells] 20 "kept cells"
        expect_equal [dict get $result problems] {} "problems"
    }
}

case flow_garbled_report_fails {
    expect_error {flow::endpoint_slacks [flow_case setup_garbled.rpt]} "unparsed line*" "cut line"
}

case flow_swapped_columns_fail {
    expect_error {flow::endpoint_slacks [flow_case hold_swapped.rpt]} "*disagrees*" "swapped hold columns"
}

case flow_wrong_flag_fails {
    expect_error {flow::endpoint_slacks [flow_case setup_flag.rpt]} "*marked MET" "negative slack marked MET"
}

case flow_no_path_fails {
    expect_error {flow::endpoint_slacks [flow_case no_paths.rpt]} "unparsed line*" "no paths"
    expect_error {flow::endpoint_slacks ""} "no timed endpoint*" "empty report"
}

case flow_missing_report_fails {
    expect_error {flow_judge {slow fast typical} instances.txt} "missing file*typical_setup.rpt" "missing corner"
    expect_error {flow::judge $flow_cases {} $flow_cases $flow_cases x y u_edges} "no corner*" "no corner"
}

# ROUTE VIOLATIONS
case flow_route_clean {
    expect_equal [flow::route_violations [flow_case 5_route_drc.rpt] [flow_case 5_2_route.log]] 0 "clean route"
}

case flow_route_two {
    expect_equal [flow::route_violations [flow_case route_two.rpt] [flow_case route_two.log]] 2 "two violations"
}

case flow_route_disagreeing_fails {
    expect_error {flow::route_violations [flow_case 5_route_drc.rpt] [flow_case route_two.log]} "*counts 2*lists 0" "empty report"
    expect_error {flow::route_violations [flow_case route_two.rpt] [flow_case 5_2_route.log]} "*counts 0*lists 2" "clean log"
}

case flow_route_garbled_fails {
    expect_error {flow::route_violations [flow_case route_garbled.rpt] [flow_case route_two.log]} "unparsed line*" "garbled report"
    expect_error {flow::route_violations "" [flow_case route_nocount.log]} "*no violation count" "log without count"
}

# KEPT CELLS
case flow_kept_cells_of_rtl {
    set kept [flow::kept_cells [flow::read_text [file join $root rtl ctrl_edges.sv]]]
    expect_equal [llength $kept] 20 "kept cells"
    set names [lmap cell $kept {lindex $cell 0}]
    foreach name {g_dly[0].u_dly g_dly[2].u_dly u_trim u_sae u_open u_ck} {
        if {$name ni $names} {
            error "$name is not among the kept cells"
        }
    }
    if {{g_dly[3].u_dly} in $names || {g_dly[0].u_trim} in $names} {
        error "the loop is expanded too far"
    }
    expect_equal [lindex [lsearch -inline -index 0 $kept u_pre_n] 1] sky130_fd_sc_hd__nand2_8 "u_pre_n master"
}

case flow_kept_cells_follow_parameter {
    set kept [flow::kept_cells [flow_case ctrl_edges_two_stages.sv]]
    expect_equal [llength $kept] 19 "kept cells with two stages"
    expect_equal [llength [lsearch -all -index 1 $kept sky130_fd_sc_hd__dlygate4sd3_1]] 2 "delay stages"
}

case flow_kept_cell_garbled_fails {
    expect_error {flow::kept_cells [flow_case ctrl_edges_garbled.sv]} "unparsed kept instance*u_open*" "keep without master"
}

case flow_missing_kept_cell_fails {
    set result [flow_judge {slow fast} instances_missing.txt]
    expect_equal [dict get $result problems] {{missing kept cell u_edges/u_trim (sky130_fd_sc_hd__dlygate4sd1_1)}} "problem named"
    expect_equal [dict get $result figures kept_cells] 19 "kept cells found"
    set null [open /dev/null w]
    set code [catch {flow::print_result $result $null} message]
    close $null
    expect_equal $code 1 "exit status"
    expect_equal $message "1 of 20 kept cells of ctrl_edges are not in the routed netlist as written" "message"
}

case flow_resized_kept_cell_fails {
    set problems [flow::check_kept [flow::kept_cells [flow::read_text [file join $root rtl ctrl_edges.sv]]] \
        [flow::instances [flow_case instances_resized.txt]] u_edges]
    expect_equal $problems {{kept cell u_edges/u_pre_n is sky130_fd_sc_hd__nand2_4, not sky130_fd_sc_hd__nand2_8}} "resized"
}

case flow_escaped_names_read {
    set instances [flow::instances [flow_case instances.txt]]
    expect_equal [dict get $instances {u_edges/g_dly[1].u_dly}] sky130_fd_sc_hd__dlygate4sd3_1 "escaped loop name"
    expect_error {flow::instances "u_edges/u_ck"} "unparsed instance line*" "line without master"
}
