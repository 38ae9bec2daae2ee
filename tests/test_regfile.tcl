source [file join $root scripts regfile.tcl]

proc regfile_case {name} {
    global root
    return [flow::read_text [file join $root tests cases regfile $name]]
}

# POWER
case regfile_power_known {
    set power [regfile::power [regfile_case power.rpt]]
    expect_near [dict get $power total] 2.515766e-3 1e-9 "total"
    expect_near [dict get $power internal] 1.923585e-3 1e-9 "internal"
    expect_near [dict get $power switching] 5.921769e-4 1e-10 "switching"
    expect_near [dict get $power leakage] 4.828959e-9 1e-14 "leakage"
}

case regfile_power_garbled_fails {
    expect_error {regfile::power [regfile_case power_not_adding.rpt]} "*does not add up" "halved total"
    expect_error {regfile::power [regfile_case power_no_total.rpt]} "*no single Total row" "no total"
    expect_error {regfile::power ""} "*no single Total row" "empty report"
}

case regfile_activity_read {
    expect_equal [regfile::annotated "read_vcd\nAnnotated 2513 pin activities.\n"] 2513 "pins"
    expect_error {regfile::annotated "Annotated 0 pin activities."} "no pin activity*" "none annotated"
    expect_error {regfile::annotated ""} "no pin activity*" "no line"
}

# METRICS
case regfile_metrics_known {
    set metrics [regfile_case metrics.json]
    expect_near [regfile::metric $metrics finish__design__core__area] 20364.5 0.01 "core area"
    expect_near [regfile::metric $metrics finish__design__instance__area__stdcell] 11801.3 0.01 "cell area"
    expect_near [regfile::metric $metrics finish__design__instance__area__class:sequential_cell] 7927.6 0.01 "sequential area"
    expect_near [regfile::metric $metrics finish__timing__hold__ws] -0.0125 0.00001 "negative slack"
}

case regfile_metrics_ambiguous_or_missing_fail {
    set metrics [regfile_case metrics.json]
    expect_error {regfile::metric $metrics finish__design__instance__area} "*more than once*" "duplicated key"
    expect_error {regfile::metric $metrics finish__power__total} "no finish__power__total*" "missing key"
}
