set march_script [file join $root scripts march_check.tcl]
source $march_script

case march_known_errors {
    set errors [march_errors [wave::read [file join $cases march_dout.txt]] \
        [read_accesses [file join $cases march_accesses.txt]] 1.8 2]
    expect_equal [llength $errors] 1 "one unresolved bit"
    expect_equal [lindex $errors 0] {4 0 1 x 1} "the unresolved bit"
}

case march_swapped_data {
    # the same waveform against the data of the other background fails every bit
    set accesses {{r 2 15.0 10.0 0 0x01 0} {r 3 25.0 20.0 0 0x02 0}}
    set errors [march_errors [wave::read [file join $cases march_dout.txt]] $accesses 1.8 2]
    expect_equal [llength $errors] 4 "all bits of two swapped reads"
}

case march_script_output {
    lassign [run_script $march_script [file join $cases march_accesses.txt] [file join $cases march_dout.txt] 1.8 2] code output
    expect_equal $code 0 "exit code"
    if {![regexp {(?n)^bit_errors = 1$} $output]} {
        error "no 'bit_errors = 1' in: $output"
    }
}

case march_script_bad_inputs {
    lassign [run_script $march_script [file join $cases march_accesses.txt] [file join $cases no_such_file.txt] 1.8 2] code output
    if {$code == 0 || [string match "*bit_errors*" $output]} {
        error "a missing waveform gave: $output"
    }
    lassign [run_script $march_script [file join $cases accesses_garbled.txt] [file join $cases march_dout.txt] 1.8 2] code output
    if {$code == 0 || [string match "*bit_errors*" $output]} {
        error "a garbled access list gave: $output"
    }
    lassign [run_script $march_script [file join $cases march_accesses.txt] [file join $cases garbled.txt] 1.8 2] code output
    if {$code == 0 || [string match "*bit_errors*" $output]} {
        error "a garbled waveform gave: $output"
    }
}

case march_strobe_outside {
    set accesses {{r 9 85.0 94.75 0 0x01 0}}
    expect_error {march_errors [wave::read [file join $cases march_dout.txt]] $accesses 1.8 2} "*outside*" "strobe past the run"
}
