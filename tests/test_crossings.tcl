set crossing_script [file join $root scripts crossing_table.tcl]
source $crossing_script
set crossing_cases [file join $here cases crossings]

case crossing_known_table {
    lassign [crossing::table $crossing_cases {hot cold} {timing sa_offset} {access split sae_margin sa_offset}] lines problems
    expect_equal [llength $problems] 0 "problems"
    expect_equal [lindex $lines 0] "| crossing | where | access (ns) | split (mV) | sae_margin (ns) | sa_offset (mV) |" "header"
    expect_equal [lindex $lines 2] "| hot | ff_hot vdd=1.62 | 1.813 | 1421 | 0.6125 | 10.25 |" "hot line"
    expect_equal [lindex $lines 3] "| cold | ss_cold vdd=1.98 | 1.5 | 95.25 | -0.0375 | 8.5 |" "cold line"
    expect_equal [lindex $lines end] "netlist: schematic" "netlist line"
}

case crossing_order_follows_arguments {
    lassign [crossing::table $crossing_cases {cold hot} {sa_offset timing} {sae_margin access}] lines problems
    expect_equal [lindex $lines 2] "| cold | ss_cold vdd=1.98 | -0.0375 | 1.5 |" "cold first"
    expect_equal [lindex $lines 3] "| hot | ff_hot vdd=1.62 | 0.6125 | 1.813 |" "hot second"
}

case crossing_missing_row {
    lassign [crossing::table $crossing_cases {hot} {timing} {access write}] lines problems
    expect_equal [lindex $lines 2] "| hot | ff_hot vdd=1.62 | 1.813 | -- |" "missing figure"
    expect_equal $problems {{hot: no figure for row write}} "problem"
}

case crossing_skipped_bench {
    # sa_offset is left out at cold, so its row is n/a there and no problem
    lassign [crossing::table $crossing_cases {hot cold} {timing sa_offset} {split sa_offset} {cold/sa_offset}] lines problems
    expect_equal [lindex $lines 3] "| cold | ss_cold vdd=1.98 | 95.25 | n/a |" "cold line"
    expect_equal [lindex $lines 2] "| hot | ff_hot vdd=1.62 | 1421 | 10.25 |" "hot line"
    expect_equal $problems {} "problems"
}

case crossing_quoted_field {
    set values [crossing::read_values [file join $crossing_cases hot sa_offset spec values.csv]]
    expect_equal [dict get $values sa_offset] {10.25 mV {ff_hot vdd=1.62, sigma of 30 samples} schematic} "entry"
}

case crossing_script_output {
    lassign [run_script $crossing_script $crossing_cases {hot cold} {timing sa_offset} {split sa_offset}] code output
    expect_equal $code 0 "exit code"
    if {![string match "*| cold | ss_cold vdd=1.98 | 95.25 | 8.5 |*" $output]} {
        error "no cold line in: $output"
    }
}

case crossing_script_bad_inputs {
    lassign [run_script $crossing_script $crossing_cases {hot cold} {timing snm} {split}] code output
    if {$code == 0 || ![string match "*snm*values.csv is missing*" $output]} {
        error "a missing values.csv gave $code: $output"
    }
    lassign [run_script $crossing_script [file join $here cases crossings_garbled] {hot} {timing} {access split}] code output
    if {$code == 0 || [string match "*| hot |*" $output]} {
        error "a garbled values.csv gave $code: $output"
    }
    lassign [run_script $crossing_script [file join $here cases crossings_mixed] {hot} {timing sa_offset} {access sa_offset}] code output
    if {$code == 0 || ![string match "*different conditions*" $output]} {
        error "runs at two conditions gave $code: $output"
    }
    lassign [run_script $crossing_script $crossing_cases {hot}] code output
    expect_equal $code 2 "exit code of a short command line"
}

case crossing_unclosed_quote {
    expect_error {crossing::fields {a,"b,c}} "*unclosed*" "unclosed quote"
}
