set logic_script [file join $root scripts logic_bench.tcl]
source $logic_script

proc logic_case {name} {
    return [logic::read_file [file join $::root tests cases $name]]
}

set logic_fields {cycles reads writes deselected failures}

# SUMMARIES
case logic_summary_known_answer {
    set values [logic::summary [logic_case logic_tb.log] tb_logic $logic_fields]
    expect_equal [dict get $values failures] 3 "failures"
    expect_equal [dict get $values cycles] 12 "cycles"
    expect_equal [dict get $values deselected] 3 "deselected"
    set values [logic::summary [logic_case logic_reset.log] tb_reset {checked unknown_outputs}]
    expect_equal [dict get $values unknown_outputs] 2 "unknown outputs"
}

case logic_summary_bad {
    expect_error {logic::summary [logic_case logic_garbled.log] tb_logic $logic_fields} \
        "*cannot read 'failures=x3'*" "garbled count"
    expect_error {logic::summary [logic_case logic_truncated.log] tb_logic $logic_fields} \
        "*no failures*" "truncated summary"
    expect_error {logic::summary [logic_case logic_nosummary.log] tb_logic $logic_fields} \
        "*0 summary lines*" "missing summary"
    expect_error {logic::summary [logic_case logic_twice.log] tb_logic $logic_fields} \
        "*2 summary lines*" "two summaries"
    expect_error {logic::summary [logic_case logic_reset.log] tb_logic $logic_fields} \
        "*0 summary lines*" "the other testbench's summary"
}

# SDF
case logic_sdf_for_icarus {
    set sdf [logic::sdf_for_icarus [logic_case logic_raw.sdf]]
    foreach gone {INTERCONNECT TIMINGCHECK VOLTAGE PROCESS TEMPERATURE {(INSTANCE)} HOLD} {
        if {[string first $gone $sdf] >= 0} {
            error "$gone is left in: $sdf"
        }
    }
    expect_equal [regexp -all {\(CELL\M} $sdf] 2 "cells kept"
    expect_equal [regexp -all {\(IOPATH } $sdf] 3 "delays kept"
    if {![string match "*(INSTANCE u_edges/u_idle)*(IOPATH A Y (0.301:0.301:0.301) (0.055:0.055:0.055))*" $sdf]} {
        error "the nor4 delay is not kept whole: $sdf"
    }
    expect_equal [expr {[regexp -all {\(} $sdf] - [regexp -all {\)} $sdf]}] 0 "balanced"
}

case logic_sdf_bad {
    expect_error {logic::sdf_for_icarus [logic_case logic_cut.sdf]} "*ends inside a block*" "cut SDF"
    expect_error {logic::sdf_for_icarus "(DELAYFILE\n (SDFVERSION \"3.0\")\n)\n"} "*no cell delays*" "no cells"
    expect_error {logic::sdf_for_icarus "(DELAYFILE\n))\n"} "*unbalanced*" "extra parenthesis"
}

# NETLIST
case logic_plain_netlist {
    set text [logic::plain_netlist [logic_case logic_netlist.v]]
    expect_equal [lindex [split $text \n] 0] "`timescale 1ns/1ps" "timescale"
    expect_equal [string first "\\" $text] -1 "escaped names left"
    expect_equal [regexp -all {\mctrl_edges_sram_ctrl_u_edges \(} $text] 1 "module name"
    expect_equal [regexp -all {ctrl_edges_sram_ctrl_u_edges  u_edges} $text] 1 "instance of it"
    expect_equal [regexp -all {g_dly_0__u_dly  \(} $text] 1 "delay cell"
}

case logic_plain_netlist_taken {
    set text "[logic_case logic_netlist.v]\nmodule g_dly_0__u_dly;\nendmodule\n"
    expect_error {logic::plain_netlist $text} "*taken*" "name taken"
}

# BENCH
case logic_run_failure {
    set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    expect_error {logic::run $temp logic_test_[pid].log sh -c "echo broken; exit 3"} \
        "sh failed*broken*" "a program that fails"
    file delete [file join $temp logic_test_[pid].log]
    expect_equal [logic::run $temp logic_test_[pid].log sh -c "echo fine"] fine "a program that runs"
    file delete [file join $temp logic_test_[pid].log]
}

case logic_bench_missing_netlist {
    set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set empty [file join $temp logic_test_[pid]]
    file mkdir $empty
    set logic_cwd [pwd]
    cd $empty
    lassign [run_script $logic_script $empty] code output
    cd $logic_cwd
    file delete -force $empty
    if {$code == 0 || [string match "*failures =*" $output]} {
        error "a missing netlist gave: $output"
    }
}
