# Usage: tclsh scripts/logic_bench.tcl ?RUN_DIR? (default: $SIGNOFF_DIR)

namespace eval logic {
    variable liberty sky130_fd_sc_hd__tt_025C_1v80.lib

    # Gate and wire capacitance (pF) that each control output drives in the macro,
    # estimated from the device areas of its loads and the extracted wire. Without
    # them pre_n falls 0.13 ns after bs, before the model's word line has closed.
    variable loads {
        pre_n 0.12
        bs_0 0.07 bs_1 0.07 wen 0.07 sae 0.06
        col_sel_0 0.045 col_sel_1 0.045 col_sel_n_0 0.045 col_sel_n_1 0.045
        row_addr_* 0.01 din_q_* 0.01
    }
}

# NETLIST
# Icarus's SDF reader cannot find an instance whose escaped name holds a dot or a
# bracket, so escaped names become plain ones. The netlist carries no timescale.
proc logic::plain_netlist {text} {
    set names [lsort -unique [regexp -all -inline {\\[^\s]+} $text]]
    foreach name $names {
        regsub -all {[^A-Za-z0-9_]} [string range $name 1 end] _ plain
        if {[regexp "\\m$plain\\M" $text]} {
            error "netlist: $name would become $plain, which is taken"
        }
        set text [string map [list "$name " "$plain "] $text]
    }
    if {[regexp {\\} $text]} {
        error "netlist: an escaped name is left"
    }
    return "`timescale 1ns/1ps\n$text"
}

# The kit's timing model of lpflow_bleeder gives a path to VPWR, which that
# model does not have, and Icarus refuses the whole library for it.
proc logic::kit_cells {text} {
    regsub -all -line {^\(SHORT => VPWR\)[^\n]*\n} $text {} text
    return $text
}

# SDF
# OpenSTA writes zero interconnect delays into the top cell, and Icarus refuses
# them without -ginterconnect and then a port-to-port path. Icarus also rejects the
# header's min::max triples and ignores timing checks, which drusram_pins makes at
# the pins, so those go too.
proc logic::sdf_for_icarus {text} {
    set kept {}
    set cell {}
    set depth 0
    set in_cell 0
    set in_check 0
    set cells 0
    foreach line [split $text \n] {
        set before $depth
        incr depth [expr {[regexp -all {\(} $line] - [regexp -all {\)} $line]}]
        if {$depth < 0} {
            error "SDF: unbalanced ')' in '$line'"
        }
        if {$in_cell} {
            if {$before == 2 && [regexp {^\s*\(TIMINGCHECK\M} $line]} {
                set in_check 1
            }
            if {!$in_check} {
                lappend cell $line
            }
            if {$in_check && $depth == 2} {
                set in_check 0
            }
            if {$depth == 1} {
                set in_cell 0
                if {![regexp {\(INSTANCE\s*\)} [join $cell \n]]} {
                    lappend kept {*}$cell
                    incr cells
                }
            }
            continue
        }
        if {$before == 1 && [regexp {^\s*\(CELL\s*$} $line]} {
            set in_cell 1
            set cell [list $line]
            continue
        }
        if {$before == 1 && [regexp {^\s*\((VOLTAGE|PROCESS|TEMPERATURE)\M} $line]} {
            continue
        }
        lappend kept $line
    }
    if {$depth != 0 || $in_cell} {
        error "SDF: the file ends inside a block"
    }
    if {$cells == 0 || ![regexp {\(IOPATH } [join $kept \n]]} {
        error "SDF: no cell delays"
    }
    return [join $kept \n]
}

# SUMMARIES
# A testbench closes with one line 'NAME summary: key=value ...'. Every field
# asked for must be a count.
proc logic::summary {text bench fields} {
    set lines [regexp -all -inline -line "^$bench summary: \[^\n\]*$" $text]
    if {[llength $lines] != 1} {
        error "$bench: [llength $lines] summary lines, expected 1"
    }
    set values {}
    foreach item [lrange [split [string trim [lindex $lines 0]] " "] 2 end] {
        if {![regexp {^([a-z_]+)=([0-9]+)$} $item -> key value]} {
            error "$bench: cannot read '$item' in the summary"
        }
        dict set values $key $value
    }
    foreach field $fields {
        if {![dict exists $values $field]} {
            error "$bench: no $field in the summary"
        }
    }
    return $values
}

proc logic::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc logic::write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Runs a program in dir and returns its output; a non-zero exit is an error.
proc logic::run {dir log args} {
    set here [pwd]
    cd $dir
    set code [catch {exec {*}$args 2>@1} output]
    cd $here
    write_file [file join $dir $log] "$output\n"
    if {$code} {
        error "[lindex $args 0] failed (see $log): [string range $output end-600 end]"
    }
    return $output
}

proc logic::bench {root dir} {
    variable liberty
    variable loads

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]

    # RUN-TIME COPIES
    set netlist [file join $dir sram_ctrl.v]
    write_file $netlist [plain_netlist [read_file [file join $root build sram_ctrl.v]]]
    set cells [file join $dir sky130_fd_sc_hd.v]
    write_file $cells [kit_cells [read_file [file join $kit verilog sky130_fd_sc_hd.v]]]
    set primitives [file join $kit verilog primitives.v]
    if {![file readable $primitives]} {
        error "$primitives is missing"
    }

    # DELAYS
    set lib [file join $kit lib $liberty]
    if {![file readable $lib]} {
        error "$lib is missing"
    }
    set script [list "read_liberty $lib" "read_verilog $netlist" "link_design sram_ctrl" \
        "set_input_transition 0.1 \[all_inputs\]"]
    foreach {port load} $loads {
        lappend script "set_load $load \[get_ports {$port}\]"
    }
    lappend script "write_sdf -include_typ -no_timestamp -no_version raw.sdf"
    write_file [file join $dir delays.tcl] "[join $script \n]\n"
    run $dir sta.log sta -no_init -exit delays.tcl
    set sdf [file join $dir sram_ctrl.sdf]
    write_file $sdf [sdf_for_icarus [read_file [file join $dir raw.sdf]]]

    # SIMULATIONS
    set sources [list $primitives $cells $netlist]
    set compile [list iverilog -g2012 -gspecify -DUNIT_DELAY=]
    run $dir compile_reset.log {*}$compile -s tb_reset -o reset.vvp {*}$sources \
        [file join $root benches logic tb_reset.sv]
    run $dir compile_logic.log {*}$compile -s tb_logic -o logic.vvp {*}$sources \
        [file join $root rtl drusram_model.sv] [file join $root benches logic tb_logic.sv]
    set results {}
    foreach {bench fields} {
        tb_reset {checked unknown_outputs}
        tb_logic {cycles reads writes deselected failures}
    } {
        set name [string range $bench 3 end]
        set output [run $dir $name.log vvp -n $name.vvp +sdf=sram_ctrl.sdf]
        if {[regexp -line {^(SDF (ERROR|WARNING)|VPI error|ERROR)[^\n]*} $output message]} {
            error "$bench: $message"
        }
        dict set results $bench [summary $output $bench $fields]
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [lindex $argv 0]
    if {$dir eq "" && [info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    }
    if {$dir eq "" || ![file isdirectory $dir]} {
        puts stderr "usage: logic_bench.tcl ?RUN_DIR? (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {logic::bench [pwd] [file normalize $dir]} results]} {
        puts stderr "logic_bench: $results"
        exit 1
    }
    set reset [dict get $results tb_reset]
    set logic [dict get $results tb_logic]
    puts "reset test: [dict get $reset checked] control outputs checked"
    puts "logic testbench: [dict get $logic cycles] cycles, [dict get $logic reads] reads,\
        [dict get $logic writes] writes, [dict get $logic deselected] deselected"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
    puts "failures = [dict get $logic failures]"
}
