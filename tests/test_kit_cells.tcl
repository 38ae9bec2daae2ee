source [file join $root scripts kit_cells.tcl]

# Decks of a configuration's benches, less the copies that make writes into build/stim
proc config_decks {config} {
    set fh [open [file join $::root $config]]
    set text [read $fh]
    close $fh
    set decks {}
    foreach {-> deck} [regexp -all -inline {(?n)^deck\s*=\s*"([^"]+)"} $text] {
        if {![string match build/* $deck]} {
            lappend decks [file join $::root $deck]
        }
    }
    return $decks
}

case kit_cells_drusram_extracted {
    if {[llength [config_decks signoff/drusram.toml]] < 10} {
        error "only [llength [config_decks signoff/drusram.toml]] decks found in drusram's configuration"
    }
    set files [concat [config_decks signoff/drusram.toml] \
        [file join $root benches harness.sp] [file join $root benches harness_fast_clk.sp] \
        [file join $root benches macro_pins.sp] [file join $root scripts model_bench.tcl] \
        [file join $root build spice sram_ctrl.spice]]
    set missing [kit_cells::missing [file join $root signoff drusram.toml] $files]
    expect_equal $missing {} "kit cells of drusram's benches and control netlist not extracted"
    if {[llength [kit_cells::used $files]] < 20} {
        error "only [llength [kit_cells::used $files]] kit cells found in drusram's files"
    }
}

case kit_cells_colslice_extracted {
    set files [config_decks signoff/colslice.toml]
    if {[llength $files] < 5 || [llength [kit_cells::used $files]] < 5} {
        error "[llength $files] decks and [llength [kit_cells::used $files]] kit cells found in colslice's benches"
    }
    expect_equal [kit_cells::missing [file join $root signoff colslice.toml] $files] {} \
        "kit cells of colslice's benches not extracted"
}

case kit_cells_partial_config {
    # buf_4 has no parasitics and buf_8 has "rc": both count as not extracted
    set dir [file join $cases kit_cells]
    expect_equal [kit_cells::missing [file join $dir partial.toml] [list [file join $dir drivers.sp]]] \
        {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__buf_8} "cells left plain"
}

case kit_cells_script_exit {
    set dir [file join $cases kit_cells]
    lassign [run_script [file join $root scripts kit_cells.tcl] [file join $dir partial.toml] [file join $dir drivers.sp]] code output
    if {$code == 0 || ![string match "*not extracted: sky130_fd_sc_hd__buf_4*" $output]} {
        error "a partial configuration gave exit $code: $output"
    }
}

case kit_cells_missing_file {
    set dir [file join $cases kit_cells]
    expect_error {kit_cells::missing [file join $dir partial.toml] [list [file join $dir nothing.sp]]} \
        "*missing*" "a deck that does not exist"
}
