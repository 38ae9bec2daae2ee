source [file join $root scripts wave.tcl]

# KNOWN ANSWERS
case wave_cross_rise {
    set t [wave::read [file join $cases ramp.txt]]
    expect_near [wave::cross $t v(a) 0.9 rise 0] 0.5e-9 1e-15 "rising 50% crossing"
    expect_near [wave::cross $t v(a) 0.18 rise 0] 0.1e-9 1e-15 "rising 10% crossing"
}

case wave_cross_fall {
    set t [wave::read [file join $cases ramp.txt]]
    expect_near [wave::cross $t v(a) 0.9 fall 0] 1.5e-9 1e-15 "falling crossing of a"
    expect_near [wave::cross $t v(b) 0.9 fall 0] 0.5e-9 1e-15 "falling crossing of b"
}

case wave_cross_window {
    set t [wave::read [file join $cases ramp.txt]]
    expect_error {wave::cross $t v(a) 0.9 rise 0.6e-9} "*never crosses*" "no rise after the only one"
    expect_error {wave::cross $t v(a) 0.9 fall 0 1.0e-9} "*never crosses*" "fall beyond the window"
    expect_error {wave::cross $t v(a) 0.9 up 0} "*rise or fall*" "unknown edge"
}

case wave_at {
    set t [wave::read [file join $cases ramp.txt]]
    expect_near [wave::at $t v(a) 0.25e-9] 0.45 1e-12 "value at a quarter"
    expect_near [wave::at $t v(b) 1.5e-9] 0.9 1e-12 "value on the way back"
    expect_error {wave::at $t v(a) 3e-9} "*outside*" "time past the end"
    expect_error {wave::at $t v(c) 1e-9} "*no signal*" "missing signal"
}

case wave_bit {
    expect_equal [wave::bit 1.7 1.8] 1 "high"
    expect_equal [wave::bit 0.1 1.8] 0 "low"
    expect_equal [wave::bit 0.9 1.8] x "mid-rail"
    expect_equal [wave::bit 1.2 1.62] 1 "high at 1.62 V"
}

# WORST OF UNEQUAL VALUES, BOTH ORDERS
case wave_worst_orders {
    expect_equal [wave::worst max {1.5 2.5}] 2.5 "max ascending"
    expect_equal [wave::worst max {2.5 1.5}] 2.5 "max descending"
    expect_equal [wave::worst min {0.12 0.34}] 0.12 "min ascending"
    expect_equal [wave::worst min {0.34 0.12}] 0.12 "min descending"
    expect_error {wave::worst max {}} "*no value*" "empty list"
}

# BAD INPUTS
case wave_missing_file {
    expect_error {wave::read [file join $cases no_such_file.txt]} "*missing*" "missing file"
}

case wave_garbled {
    expect_error {wave::read [file join $cases garbled.txt]} "*not a number*" "garbled number"
    expect_error {wave::read [file join $cases noheader.txt]} "*header*" "no header"
    expect_error {wave::read [file join $cases short_row.txt]} "*fields*" "short row"
}

case wave_bare_names {
    # wrdata heads node columns with bare names
    set t [dict create names {time a} columns {{0 1e-9} {0 1.8}}]
    expect_near [wave::at $t v(a) 0.5e-9] 0.9 1e-12 "v(a) finds column a"
    expect_error {wave::at $t v(b) 0.5e-9} "*no signal*" "v(b) is still missing"
}
