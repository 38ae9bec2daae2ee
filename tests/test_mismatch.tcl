set stats_script [file join $root scripts mismatch_stats.tcl]
source $stats_script

# Writes a mismatch run folder as signoff sim leaves it: one log per sample,
# each holding whatever lines are given for it, and a nominal run beside them.
proc fake_run {name logs} {
    global env
    set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set run [file join $tmp "mismatch_test_[pid]_$name"]
    file delete -force $run
    file mkdir [file join $run spec snm nfast_hot]
    set fh [open [file join $run spec snm nfast_hot run.log] w]
    puts $fh "read_snm_mv = 1000"
    close $fh
    foreach {number text} $logs {
        set folder [file join $run spec snm nfast_hot_sample_$number]
        file mkdir $folder
        if {$text ne "none"} {
            set fh [open [file join $folder run.log] w]
            puts $fh "No. of Data Rows : 2001\n$text\nNote: Simulation executed from .control section"
            close $fh
        }
    }
    return $run
}

proc fake_values {name values} {
    set logs {}
    set number 1
    foreach value $values {
        lappend logs $number "read_snm_mv = $value"
        incr number
    }
    return [fake_run $name $logs]
}

# SYNTHETIC SAMPLES
# 2 4 4 4 5 5 7 9: mean 5, sample sigma sqrt(32/7) = 2.138 (2.0 with n in place of n - 1)
set known_values {4 9 2 5 4 7 4 5}

case mismatch_known_answer {
    set run [fake_values known $known_values]
    set stats [sample_statistics [read_samples $run snm nfast_hot read_snm_mv]]
    expect_equal [dict get $stats count] 8 "count"
    expect_near [dict get $stats mean] 5.0 1e-9 "mean"
    expect_near [dict get $stats sigma] 2.13809 1e-4 "sigma"
    expect_near [dict get $stats mean_minus_4sigma] -3.55236 1e-4 "mean - 4 sigma"
    expect_equal [dict get $stats smallest] {3 2} "smallest"
    expect_equal [dict get $stats largest] {2 9} "largest"
    file delete -force $run
}

# CONFIDENCE BOUND
# Table values of the chi-square distribution's lower 5% point; with two degrees
# of freedom it is -2 ln 0.95 exactly.
case mismatch_chi_square_known_answers {
    expect_near [chi_square_low 2 0.05] [expr {-2 * log(0.95)}] 1e-9 "2 degrees of freedom"
    expect_near [chi_square_low 1 0.05] 0.00393214 1e-7 "1 degree of freedom"
    expect_near [chi_square_low 7 0.05] 2.16735 1e-4 "7 degrees of freedom"
    expect_near [chi_square_low 29 0.05] 17.7084 1e-3 "29 degrees of freedom"
    expect_near [chi_square_low 100 0.05] 77.9295 1e-3 "100 degrees of freedom"
    expect_near [chi_square_low 10 0.025] 3.24697 1e-4 "2.5% point, 10 degrees of freedom"
}

case mismatch_sigma_upper_bound {
    expect_near [sigma_upper_95 1.0 300] 1.07249 1e-4 "factor at 300 samples"
    expect_near [sigma_upper_95 10.0 30] 12.797 1e-2 "30 samples of sigma 10"
    set stats [sample_statistics [lmap value $known_values {list 0 $value}]]
    expect_near [dict get $stats sigma_upper] 3.84245 1e-4 "bound of the eight known values"
    if {[sigma_upper_95 1.0 10] <= [sigma_upper_95 1.0 11]} {
        error "the bound does not narrow with more samples"
    }
}

case mismatch_chi_square_bad_inputs {
    expect_error {chi_square_low 0 0.05} "*degrees of freedom" "no degree of freedom"
    expect_error {chi_square_low 5 0.95} "*degrees of freedom" "upper quantile"
    expect_error {chi_square_low 5 0} "*degrees of freedom" "zero probability"
    expect_error {sigma_upper_95 1.0 1} "*degrees of freedom" "one sample"
}

case mismatch_extremes_both_orders {
    set forward {{1 3.0} {2 -7.5} {3 5.0}}
    foreach samples [list $forward [lreverse $forward]] {
        set stats [sample_statistics $samples]
        expect_equal [dict get $stats smallest] {2 -7.5} "smallest"
        expect_equal [dict get $stats largest] {3 5.0} "largest"
        expect_equal [dict get $stats largest_abs] {2 -7.5} "largest magnitude, negative"
    }
    set forward {{1 10.0} {2 -3.0} {3 4.0}}
    foreach samples [list $forward [lreverse $forward]] {
        set stats [sample_statistics $samples]
        expect_equal [dict get $stats smallest] {2 -3.0} "smallest"
        expect_equal [dict get $stats largest_abs] {1 10.0} "largest magnitude, positive"
    }
}

case mismatch_sample_order {
    # sample 10 follows sample 9, and the nominal run and longer names are left out
    set logs {}
    for {set number 1} {$number <= 10} {incr number} {
        lappend logs $number "read_snm_mv_left = 1\nread_snm_mv = [expr {$number * 10}]"
    }
    set run [fake_run order $logs]
    set samples [read_samples $run snm nfast_hot read_snm_mv]
    expect_equal [llength $samples] 10 "sample count"
    expect_equal [lindex $samples 8] {9 90} "ninth sample"
    expect_equal [lindex $samples 9] {10 100} "tenth sample"
    file delete -force $run
}

case mismatch_missing_inputs {
    set run [fake_values empty {}]
    expect_error {read_samples $run snm nfast_hot read_snm_mv} "*no sample*" "no sample folder"
    expect_error {read_samples $run snm tt read_snm_mv} "*no sample*" "another corner"
    file delete -force $run
    set run [fake_run nolog {1 "read_snm_mv = 200" 2 none 3 "read_snm_mv = 210"}]
    expect_error {read_samples $run snm nfast_hot read_snm_mv} "sample 2:*missing*" "sample without a log"
    file delete -force $run
    set run [fake_run nofigure {1 "read_snm_mv = 200" 2 "read_snm: butterfly incomplete, no figure"}]
    expect_error {read_samples $run snm nfast_hot read_snm_mv} "sample 2: 0 values*" "sample without a figure"
    file delete -force $run
}

case mismatch_garbled_inputs {
    set run [fake_run garbled {1 "read_snm_mv = 200" 2 "read_snm_mv = 2x0"}]
    expect_error {read_samples $run snm nfast_hot read_snm_mv} "sample 2: cannot read*" "garbled value"
    file delete -force $run
    set run [fake_run empty_value {1 "read_snm_mv = "}]
    expect_error {read_samples $run snm nfast_hot read_snm_mv} "sample 1: cannot read*" "empty value"
    file delete -force $run
    set run [fake_run twice {1 "read_snm_mv = 200\nread_snm_mv = 201"}]
    expect_error {read_samples $run snm nfast_hot read_snm_mv} "sample 1: 2 values*" "figure printed twice"
    file delete -force $run
}

case mismatch_too_few_or_equal {
    expect_error {sample_statistics {{1 200.0}}} "*at least 2*" "one sample"
    expect_error {sample_statistics {}} "*at least 2*" "no sample"
    expect_error {sample_statistics {{1 200.0} {2 200.0} {3 200.0}}} "*no mismatch*" "equal samples"
}

case mismatch_script_criteria {
    set run [fake_values script $known_values]
    lassign [run_script $stats_script -min_4sigma -10 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 0 "exit code, mean - 4 sigma above -10"
    foreach pattern {{^count = 8$} {^mean = 5$} {^sigma = 2.138 \(95% upper bound 3.842\)$} {^smallest = 2 \(sample 3,}
            {^mean_minus_4sigma = -3.552$} {^note: .*extrapolated} {^criterion .*: met$}} {
        if {![regexp -line $pattern $output]} {
            error "no '$pattern' in: $output"
        }
    }
    lassign [run_script $stats_script -min_4sigma 0 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 1 "exit code, mean - 4 sigma below 0"
    lassign [run_script $stats_script -max_sigma 3 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 0 "exit code, sigma below 3"
    lassign [run_script $stats_script -max_sigma 2 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 1 "exit code, sigma above 2"
    file delete -force $run
}

case mismatch_script_bad_inputs {
    set run [fake_values count $known_values]
    lassign [run_script $stats_script $run snm nfast_hot read_snm_mv 300] code output
    if {$code == 0 || [string match "*count =*" $output]} {
        error "8 of 300 samples gave: $output"
    }
    lassign [run_script $stats_script [file join $run nowhere] snm nfast_hot read_snm_mv 8] code output
    if {$code == 0 || [string match "*count =*" $output]} {
        error "a missing run folder gave: $output"
    }
    lassign [run_script $stats_script -max_sigma twelve $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 2 "exit code, unreadable bound"
    file delete -force $run
}

# EVERY SAMPLE WITHIN A BAND
case mismatch_samples_beyond_known_answer {
    set samples {{1 4} {2 9} {3 2} {4 5} {5 4} {6 7} {7 4} {8 5}}
    expect_equal [samples_beyond $samples below 4] {3} "below 4, a bound sample is inside"
    expect_equal [samples_beyond $samples below 5] {1 3 5 7} "below 5"
    expect_equal [samples_beyond $samples above 5] {2 6} "above 5"
    expect_equal [samples_beyond $samples above 9] {} "above the largest"
    expect_equal [samples_beyond [lreverse $samples] below 5] {7 5 3 1} "below 5, reversed"
    expect_equal [samples_beyond [lreverse $samples] above 5] {6 2} "above 5, reversed"
    expect_error {samples_beyond $samples under 5} "*neither below nor above*" "unknown side"
}

case mismatch_script_sample_band {
    set run [fake_values band $known_values]
    lassign [run_script $stats_script -min_sample 2 -max_sample 9 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 0 "exit code, every sample within 2 to 9"
    foreach pattern {{^criterion every sample >= 2: met$} {^criterion every sample <= 9: met$}} {
        if {![regexp -line $pattern $output]} {
            error "no '$pattern' in: $output"
        }
    }
    lassign [run_script $stats_script -min_sample 4.5 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 1 "exit code, four samples below 4.5"
    if {![regexp -line {^criterion every sample >= 4.5: NOT MET, 4 below \(samples 1, 3, 5, 7\)$} $output]} {
        error "samples below 4.5 not named: $output"
    }
    lassign [run_script $stats_script -max_sample 6 $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 1 "exit code, two samples above 6"
    if {![regexp -line {^criterion every sample <= 6: NOT MET, 2 above \(samples 2, 6\)$} $output]} {
        error "samples above 6 not named: $output"
    }
    lassign [run_script $stats_script -max_sample six $run snm nfast_hot read_snm_mv 8] code output
    expect_equal $code 2 "exit code, unreadable band"
    file delete -force $run
    set run [fake_run band_missing {1 "read_snm_mv = 200" 2 "replica: sae did not rise in the read of 1"}]
    lassign [run_script $stats_script -min_sample 150 $run snm nfast_hot read_snm_mv 2] code output
    if {$code == 0 || [string match "*criterion*" $output]} {
        error "a sample without a figure gave: $output"
    }
    file delete -force $run
}
