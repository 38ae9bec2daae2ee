# Usage: tclsh mismatch_stats.tcl ?-min_4sigma V? ?-max_sigma V? ?-min_sample V? ?-max_sample V? RUN BENCH CORNER FIGURE COUNT
# RUN is the --out folder of a signoff sim with --samples COUNT.

# Each sample of a mismatch run keeps its ngspice log in RUN/spec/BENCH/CORNER_sample_N/.
# Returns {sample value} pairs in sample order.
proc read_samples {run bench corner figure} {
    set folders [glob -nocomplain -types d -directory [file join $run spec $bench] ${corner}_sample_*]
    if {[llength $folders] == 0} {
        error "no sample of $bench at $corner under $run"
    }
    set samples {}
    foreach folder $folders {
        if {![regexp "^${corner}_sample_(\\d+)\$" [file tail $folder] -> number]} {
            continue
        }
        set log [file join $folder run.log]
        if {![file readable $log]} {
            error "sample $number: $log is missing"
        }
        set fh [open $log]
        set text [read $fh]
        close $fh
        set values {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*$figure\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
                if {![string is double -strict $value]} {
                    error "sample $number: cannot read '[string trim $line]'"
                }
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "sample $number: [llength $values] values of $figure in $log"
        }
        lappend samples [list $number [lindex $values 0]]
    }
    return [lsort -integer -index 0 $samples]
}

# CHI-SQUARE
# Lanczos approximation (g = 7), good to about 15 digits for x > 0.
proc log_gamma {x} {
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set i 1} {$i < 9} {incr i} {
        set sum [expr {$sum + [lindex $coefficients $i] / ($x + $i)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularised lower incomplete gamma P(a, x) by its series, which converges
# for every x and quickly for x below a + 1, where the quantiles below lie.
proc gamma_p {a x} {
    if {$x <= 0} {
        return 0.0
    }
    set term [expr {1.0 / $a}]
    set sum $term
    for {set n 1} {$n < 10000} {incr n} {
        set term [expr {$term * $x / ($a + $n)}]
        set sum [expr {$sum + $term}]
        if {$term < $sum * 1e-16} {
            break
        }
    }
    return [expr {$sum * exp(-$x + $a * log($x) - [log_gamma $a])}]
}

# Lower quantile p of the chi-square distribution with k degrees of freedom,
# by bisection on its distribution function. A lower quantile up to 0.5 lies
# below the mean k, which bounds the search.
proc chi_square_low {k p} {
    if {$k < 1 || $p <= 0 || $p > 0.5} {
        error "chi-square quantile $p with $k degrees of freedom"
    }
    set low 0.0
    set high [expr {double($k)}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[gamma_p [expr {$k / 2.0}] [expr {$middle / 2}]] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# One-sided 95% upper confidence bound of sigma from n samples:
# sigma * sqrt((n - 1) / chi2(0.05, n - 1)), about 1.072 sigma at n = 300.
proc sigma_upper_95 {sigma count} {
    set quantile [chi_square_low [expr {$count - 1}] 0.05]
    return [expr {$sigma * sqrt(($count - 1) / $quantile)}]
}

# Sigma is the sample standard deviation (n - 1), as signoff's sigma statistic.
proc sample_statistics {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "$count samples, at least 2 are needed for a sigma"
    }
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + [lindex $sample 1]}]
    }
    set mean [expr {$sum / $count}]

    set squares 0.0
    set smallest [lindex $samples 0]
    set largest [lindex $samples 0]
    set largest_abs [lindex $samples 0]
    foreach sample $samples {
        set value [lindex $sample 1]
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$value < [lindex $smallest 1]} {
            set smallest $sample
        }
        if {$value > [lindex $largest 1]} {
            set largest $sample
        }
        if {abs($value) > abs([lindex $largest_abs 1])} {
            set largest_abs $sample
        }
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    # Every sample equal means that no mismatch was drawn.
    if {$sigma == 0.0} {
        error "all $count samples read [lindex $smallest 1], so no mismatch was drawn"
    }
    return [dict create samples $samples count $count mean $mean sigma $sigma \
        sigma_upper [sigma_upper_95 $sigma $count] \
        smallest $smallest largest $largest largest_abs $largest_abs \
        mean_minus_4sigma [expr {$mean - 4.0 * $sigma}]]
}

# Numbers of the samples that lie strictly below or above a bound.
proc samples_beyond {samples side bound} {
    if {$side ni {below above}} {
        error "side '$side' is neither below nor above"
    }
    set numbers {}
    foreach sample $samples {
        lassign $sample number value
        if {($side eq "below" && $value < $bound) || ($side eq "above" && $value > $bound)} {
            lappend numbers $number
        }
    }
    return $numbers
}

proc format_report {stats} {
    set lines {}
    dict with stats {
        lappend lines "count = $count"
        lappend lines [format "mean = %.4g" $mean]
        lappend lines [format "sigma = %.4g (95%% upper bound %.4g)" $sigma $sigma_upper]
        lappend lines [format "smallest = %.4g (sample %d, %.2f sigma below the mean)" \
            [lindex $smallest 1] [lindex $smallest 0] [expr {($mean - [lindex $smallest 1]) / $sigma}]]
        lappend lines [format "largest = %.4g (sample %d, %.2f sigma above the mean)" \
            [lindex $largest 1] [lindex $largest 0] [expr {([lindex $largest 1] - $mean) / $sigma}]]
        lappend lines [format "largest_abs = %.4g (sample %d)" \
            [expr {abs([lindex $largest_abs 1])}] [lindex $largest_abs 0]]
        lappend lines [format "mean_minus_4sigma = %.4g" $mean_minus_4sigma]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: mismatch_stats.tcl ?-min_4sigma V? ?-max_sigma V? ?-min_sample V? ?-max_sample V? RUN BENCH CORNER FIGURE COUNT"
    set criteria {}
    while {[string match -* [lindex $argv 0]]} {
        set option [lindex $argv 0]
        set bound [lindex $argv 1]
        if {$option ni {-min_4sigma -max_sigma -min_sample -max_sample} || ![string is double -strict $bound]} {
            puts stderr $usage
            exit 2
        }
        dict set criteria $option $bound
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 5 || ![string is integer -strict [lindex $argv 4]]} {
        puts stderr $usage
        exit 2
    }
    lassign $argv run bench corner figure expected

    if {[catch {
        set samples [read_samples $run $bench $corner $figure]
        if {[llength $samples] != $expected} {
            error "[llength $samples] samples found, $expected expected"
        }
        set stats [sample_statistics $samples]
    } message]} {
        puts stderr "mismatch_stats: $message"
        exit 1
    }

    puts "$bench.$figure at $corner, mismatch samples from $run"
    puts [format_report $stats]

    # A tail figure beyond the smallest or largest sample rests on the fitted sigma.
    set status 0
    if {[dict exists $criteria -min_4sigma]} {
        set bound [dict get $criteria -min_4sigma]
        set low_z [expr {([dict get $stats mean] - [lindex [dict get $stats smallest] 1]) / [dict get $stats sigma]}]
        if {$low_z < 4.0} {
            puts [format "note: the smallest sample lies %.2f sigma below the mean, so mean - 4 sigma is extrapolated from the fitted sigma" $low_z]
        }
        if {[dict get $stats mean_minus_4sigma] > $bound} {
            puts "criterion mean - 4 sigma > $bound: met"
        } else {
            puts "criterion mean - 4 sigma > $bound: NOT MET"
            set status 1
        }
    }
    if {[dict exists $criteria -max_sigma]} {
        set bound [dict get $criteria -max_sigma]
        if {[dict get $stats sigma] <= $bound} {
            puts "criterion sigma <= $bound: met"
        } else {
            puts "criterion sigma <= $bound: NOT MET"
            set status 1
        }
    }
    foreach {option side relation} {-min_sample below >= -max_sample above <=} {
        if {![dict exists $criteria $option]} {
            continue
        }
        set bound [dict get $criteria $option]
        set beyond [samples_beyond [dict get $stats samples] $side $bound]
        if {[llength $beyond] == 0} {
            puts "criterion every sample $relation $bound: met"
        } else {
            puts "criterion every sample $relation $bound: NOT MET, [llength $beyond] $side (samples [join $beyond {, }])"
            set status 1
        }
    }
    exit $status
}
