source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] wires.tcl]

namespace eval model {
    variable bits 8
    variable rows 16

    # Setup and hold at the pins, each the worst corner's, rounded up: setup
    # from the setup deck with the clk pin on a clkbuf_4 alone (0.301 ns passes
    # at ss_cold), hold from the hold deck with the harness's buf_2 clock
    # (0.163 ns passes at ss_cold), make setup-pins and make hold-pins.
    variable setup_ns 0.35
    variable hold_ns 0.20

    # split that the model's amplifier needs, and the swing of the load probes
    variable sense_mv 100.0
    variable probe_swing 0.2

    # clk source rising edge and clock period, ns
    variable edge_ns 1.0
    variable period_ns 10.0

    # word 30 in the transistor read, dout starting at its complement
    variable read_value 0x55
}

# PARSING
proc model::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> mantissa -> -> suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# Lines of one subcircuit, continuation lines joined, comments dropped.
proc model::subckt_lines {path name} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$key eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
            }
            continue
        }
        if {$key eq ".ends"} {
            return $body
        }
        if {$key ne "" && [string index $key 0] ne "*"} {
            lappend body $line
        }
    }
    if {$inside} {
        error "subcircuit $name in $path has no .ends"
    }
    error "netlist $path holds no subcircuit $name"
}

# Capacitors of a subcircuit's lines, each {node node farads}.
proc model::capacitors {lines} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "c"} {
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor line '$line' is cut short"
        }
        set value [number [lindex $words 3]]
        if {$value < 0} {
            error "capacitor line '$line' is negative"
        }
        lappend found [list [lindex $words 1] [lindex $words 2] $value]
    }
    return $found
}

# Sum of the capacitors with one end on net, in farads, leaving out those
# whose other end matches the glob pattern other.
proc model::net_capacitance {caps net {other ""}} {
    set sum 0.0
    set count 0
    foreach cap $caps {
        lassign $cap a b value
        if {($a eq $net) != ($b eq $net)} {
            if {$other ne "" && [string match $other [expr {$a eq $net ? $b : $a}]]} {
                continue
            }
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no extracted capacitor on net $net"
    }
    return $sum
}

# The net of nets with the most capacitance, and that capacitance: {net farads}.
proc model::largest {caps nets} {
    set best {}
    foreach net $nets {
        set value [net_capacitance $caps $net]
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $net $value]
        }
    }
    if {$best eq ""} {
        error "no net to compare"
    }
    return $best
}

# One slice's sense amplifier cut out of block0's extraction, as a subcircuit
# with the ports dl dlb sae dout vdd vss. Its devices are those with a terminal
# on an amplifier net (prefix). A capacitor with one end on such a net or on
# dout is kept, and its other end goes to its port or, on any other net, to
# vss. Returns {text port_farads}, the second a dict of the capacitance that
# the cut puts on each port from the amplifier's nets.
proc model::cut_amplifier {lines prefix ports name} {
    set text [list ".subckt $name dl dlb sae dout vdd vss"]
    set port_farads [dict create]
    foreach port {dl dlb sae vdd vss} {
        dict set port_farads $port 0.0
    }
    set devices 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "x"} {
            set nodes [lrange $words 1 4]
            if {[llength $nodes] < 4} {
                error "device line '$line' is cut short"
            }
            if {[lsearch -glob $nodes $prefix*] < 0} {
                continue
            }
            set mapped {}
            foreach node $nodes {
                if {[string match $prefix* $node]} {
                    lappend mapped $node
                } elseif {[dict exists $ports $node]} {
                    lappend mapped [dict get $ports $node]
                } else {
                    error "amplifier device '$line' reaches net $node outside its ports"
                }
            }
            lappend text [join [list [lindex $words 0] {*}$mapped {*}[lrange $words 5 end]]]
            incr devices
        } elseif {$kind eq "c"} {
            lassign [lrange $words 1 3] a b value
            set ends {}
            set own 0
            foreach node [list $a $b] {
                if {[string match $prefix* $node]} {
                    lappend ends $node
                    incr own
                } elseif {[dict exists $ports $node] && [dict get $ports $node] eq "dout"} {
                    lappend ends dout
                    incr own
                } elseif {[dict exists $ports $node]} {
                    lappend ends [dict get $ports $node]
                } else {
                    lappend ends vss
                }
            }
            if {$own == 0} {
                continue
            }
            set farads [number $value]
            foreach node $ends {
                if {[dict exists $port_farads $node] && $own == 1} {
                    dict set port_farads $node [expr {[dict get $port_farads $node] + $farads}]
                }
            }
            lappend text "[lindex $words 0] [join $ends] $value"
        }
    }
    if {$devices == 0} {
        error "no device of block0 has a net named $prefix*"
    }
    lappend text ".ends $name"
    return [list [join $text \n] $port_farads]
}

# Values that ngspice's meas prints ("name = value ..."), for the names asked.
proc model::measures {path names} {
    if {![file readable $path]} {
        error "simulation log $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> name value]} {
            if {$name in $names} {
                if {[dict exists $values $name]} {
                    error "$path gives $name twice"
                }
                if {![string is double -strict $value]} {
                    error "$path gives $name as '$value'"
                }
                dict set values $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path gives no $name"
        }
    }
    return $values
}

# MEASUREMENT
# Slowest clk to dout time over the reads, each {edge_s value}: clk rising at
# 50% after the source edge to each dout bit at 50% going to its bit of value.
proc model::access_time {table reads vdd bits} {
    set half [expr {$vdd / 2.0}]
    set worst {}
    foreach read $reads {
        lassign $read edge value
        set t_clk [wave::cross $table v(clk) $half rise [expr {$edge - 0.5e-9}]]
        for {set b 0} {$b < $bits} {incr b} {
            set direction [expr {($value >> $b) & 1 ? "rise" : "fall"}]
            set t_out [wave::cross $table v(dout$b) $half $direction $t_clk]
            set access [expr {$t_out - $t_clk}]
            if {$worst eq "" || $access > $worst} {
                set worst $access
            }
        }
    }
    if {$worst eq ""} {
        error "no read to measure"
    }
    return $worst
}

# Edge times of the block run, relative to clk rising at 50%, in seconds.
# amplifiers lists {dout latch_node direction} for each measured amplifier.
proc model::block_times {table vdd amplifiers split_s} {
    set half [expr {$vdd / 2.0}]
    set t_clk [wave::cross $table v(clk) $half rise 0]
    set t_clk_fall [wave::cross $table v(clk) $half fall $t_clk]
    set t_pre [wave::cross $table v(pre_n) $half rise $t_clk]
    set t_bs [wave::cross $table v(bs0) $half rise $t_clk]
    set t_wl [wave::cross $table v(lwl0_15) $half rise $t_clk]
    set t_sae [wave::cross $table v(sae) $half rise $t_clk]
    set t_bs_off [wave::cross $table v(bs0) $half fall $t_clk_fall]
    set t_pre_off [wave::cross $table v(pre_n) $half fall $t_clk_fall]
    set t_ready [expr {max($t_sae, $t_wl + $split_s)}]
    set slowest {}
    foreach amplifier $amplifiers {
        lassign $amplifier dout latch direction
        set t_latch [wave::cross $table $latch $half fall $t_sae]
        if {$t_latch <= $t_ready} {
            error "$latch resolved before the split reached its sensing level"
        }
        set t_out [wave::cross $table $dout $half $direction $t_latch]
        if {$slowest eq "" || $t_out - $t_ready > [lindex $slowest 0] + [lindex $slowest 1]} {
            set slowest [list [expr {$t_latch - $t_ready}] [expr {$t_out - $t_latch}]]
        }
    }
    if {$slowest eq ""} {
        error "no amplifier to measure"
    }
    return [dict create \
        clk_pre [expr {$t_pre - $t_clk}] \
        clk_bs [expr {$t_bs - $t_clk}] \
        bs_wl [expr {$t_wl - $t_bs}] \
        clk_sae [expr {$t_sae - $t_clk}] \
        clk_off [expr {$t_bs_off - $t_clk_fall}] \
        off_pre [expr {$t_pre_off - $t_bs_off}] \
        sense [lindex $slowest 0] \
        output [lindex $slowest 1]]
}

proc model::error_pct {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "access '$value' is not a number"
        }
    }
    if {$transistor <= 0 || $model <= 0} {
        error "an access of $model or $transistor ns cannot be compared"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# The access that the model's testbench prints, in ns.
proc model::model_access {path} {
    if {![file readable $path]} {
        error "model log $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[regexp -line {^model_tb: FAIL(.*)$} $text -> why]} {
        error "the model's testbench failed:$why"
    }
    set found [regexp -all -inline -line {^model_tb: access (\S+) ns$} $text]
    if {[llength $found] == 0} {
        error "model log $path gives no access"
    }
    if {![regexp -line {^model_tb: PASS$} $text]} {
        error "model log $path does not end its reads with a pass"
    }
    set worst {}
    foreach {line value} $found {
        if {![string is double -strict $value]} {
            error "model log $path gives the access '$value'"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# DECKS
proc model::names {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names $prefix$i
    }
    return $names
}

proc model::femto {farads} {
    return [format %.4gf [expr {$farads * 1e15}]]
}

proc model::deck_head {title header netlist args} {
    set lines [list "* drusram model bench: $title" ".include $header" ".include $netlist"]
    foreach path $args {
        lappend lines ".include $path"
    }
    return $lines
}

# Input pins through kit buffers from sources with 100 ps edges, as the harness
# drives them, with clk rising at edge (ns) and the address held at word.
proc model::pin_lines {word edge} {
    variable period_ns
    set fall [expr {$edge + $period_ns / 2}]
    set clock [format "pwl(0 0 %.3fn 0 %.3fn {vdd} %.3fn {vdd} %.3fn 0)" \
        [expr {$edge - 0.05}] [expr {$edge + 0.05}] [expr {$fall - 0.05}] [expr {$fall + 0.05}]]
    set lines [list "* PINS" "* din is tied to vss, since no write is made." \
        "vclk clk_src 0 $clock" "xbclk clk_src vss vss vio vio clk sky130_fd_sc_hd__buf_2" \
        "vcs cs_src 0 {vdd}" "xbcs cs_src vss vss vio vio cs sky130_fd_sc_hd__buf_2" \
        "vwe we_src 0 0" "xbwe we_src vss vss vio vio we sky130_fd_sc_hd__buf_2"]
    for {set a 0} {$a < 5} {incr a} {
        lappend lines "vaddr$a addr${a}_src 0 [expr {($word >> $a) & 1 ? "{vdd}" : 0}]" \
            "xba$a addr${a}_src vss vss vio vio addr$a sky130_fd_sc_hd__buf_2"
    }
    return $lines
}

proc model::supply_lines {} {
    return [list "* SUPPLIES" "* The macro draws from vdd, the buffers and loads from vio." \
        "vdd vdd 0 {vdd}" "vio vio 0 {vdd}" "vss vss 0 0"]
}

proc model::control_lines {} {
    variable bits
    set din [lrepeat $bits vss]
    return [list "* CONTROL" \
        "xctrl clk cs we [names addr 5] $din ra1 ra2 ra3 ra4 [names din_q $bits] pre_n bs0 bs1 col_sel0 col_sel1 col_sel_n0 col_sel_n1 wen sae vdd vss sram_ctrl" \
        "* the route to the array, as in the macro" \
        "cpre_n pre_n vss {$::route_wire*wire}" "cbs0 bs0 vss {$::bs_wire*wire}" "cbs1 bs1 vss {$::bs_wire*wire}" \
        "ccol_sel0 col_sel0 vss {$::route_wire*wire}" "ccol_sel1 col_sel1 vss {$::route_wire*wire}" \
        "ccol_sel_n0 col_sel_n0 vss {$::route_wire*wire}" "ccol_sel_n1 col_sel_n1 vss {$::route_wire*wire}" \
        "cwen wen vss {$::route_wire*wire}" "csae sae vss {$::route_wire*wire}"]
}

proc model::decoder_lines {} {
    variable rows
    set lines [list "* ROW DECODER AND BLOCK 0'S WORD LINE DRIVERS" \
        "xdec ra1 ra2 ra3 ra4 [names gwl $rows] vdd vss row_decoder"]
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "cgwl$r gwl$r vss {$::row_select_wire*wire}"
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "xwl0_$r gwl$r bs0 lwl0_$r vdd vss wl_driver"
    }
    return $lines
}

proc model::dout_load_lines {nets} {
    set lines [list "* OUTPUT LOADS" "* a kit flip-flop's D pin and 10 fF on each dout, as in the harness"]
    set i 0
    foreach net $nets {
        lappend lines "xflop$i clk $net vss vss vio vio flop_q$i sky130_fd_sc_hd__dfxtp_1" \
            "cload$i $net vss 10f"
        incr i
    }
    return $lines
}

proc model::control_end {save stop table} {
    return [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $save]" "tran 20p $stop" "wrdata $table [join $save]" ".endc" ".end"]
}

# Cell read current and the device loads of a bitline, a data line and an
# amplifier input. Each probe node follows a ramp of probe_swing below vdd in
# 1 ns, so that its device capacitance is its mean current over the slope.
proc model::probe_deck {header netlist vdd} {
    variable rows
    variable probe_swing
    set lines [deck_head "cell current and device loads" $header $netlist]
    lappend lines "" "vdd vdd 0 {vdd}" "vss vss 0 0" "vhigh high 0 {vdd}" \
        "vramp_bl probe_bl 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd - $probe_swing})" \
        "vramp_dl probe_dl 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd - $probe_swing})" \
        "vramp_amp probe_amp 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd - $probe_swing})"
    lappend lines "" "* CELL CURRENT" "* word line and both bitlines at vdd, the cell holding 0 on the bl side" \
        "xcell cell_bl high cell_wl vdd vss bitcell" "vcell_bl cell_bl 0 {vdd}" "vcell_wl cell_wl 0 {vdd}"
    lappend lines "" "* BITLINE DEVICES" "* the column's cells with word lines low, precharge and mux off"
    set ic {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "xbl_cell$r probe_bl high vss vdd vss bitcell"
        lappend ic "v(xbl_cell$r.q)=$vdd" "v(xbl_cell$r.qb)=0"
    }
    lappend lines "xbl_precharge probe_bl high high vdd precharge" \
        "xbl_mux probe_bl high high high vss high vdd vss colmux"
    lappend lines "" "* DATA LINE DEVICES" "* both blocks' muxes off, the write driver off, the amplifier before sae" \
        "xdl_mux0 high high probe_dl high vss high vdd vss colmux" \
        "xdl_mux1 high high probe_dl high vss high vdd vss colmux" \
        "xdl_write probe_dl high vss vss vdd vss write_driver" \
        "xdl_amp probe_dl high vss dl_amp_out vdd vss sense_amp"
    lappend lines "" "* AMPLIFIER INPUT ALONE" "xamp probe_amp high vss amp_out vdd vss sense_amp"
    lappend ic "v(xcell.q)=0" "v(xcell.qb)=$vdd"
    lappend lines "" ".ic [join $ic]" "" ".control" "set num_threads=1" "tran 2p 1.2n" \
        "meas tran cell_current avg i(vcell_bl) from=0.4n to=1.2n" \
        "meas tran bitline_current avg i(vramp_bl) from=0.4n to=1.1n" \
        "meas tran dataline_current avg i(vramp_dl) from=0.4n to=1.1n" \
        "meas tran amplifier_current avg i(vramp_amp) from=0.4n to=1.1n" \
        ".endc" ".end"
    return [join $lines \n]
}

# Block run: the word line path, the sense enable chain and block 0's eight
# amplifiers cut from its extraction, into the harness load, with the loads
# that block 0's extraction and the macro put on each control line. Slice 0's
# amplifier reads 1 and slice 1's reads 0, each flipping its dout. Their inputs
# carry the bitline and data line capacitance, and one input of each is
# discharged by the cell current from the word line's 50% point on, as the
# model has it. The other six see a steady 100 mV.
proc model::block_deck {header netlist root vdd loads amplifiers cell_current node_farads} {
    variable bits
    variable rows
    variable edge_ns
    set lines [deck_head "word line path, sense enable chain and amplifiers" $header $netlist \
        [file join $root build spice sram_ctrl.spice]]
    lappend lines "" {*}[supply_lines] "" {*}[pin_lines 30 $edge_ns] "" {*}[control_lines]
    lappend lines "* block 0's share of each line, from its extraction" \
        "cpre_n_block0 pre_n vss [femto [dict get $loads pre_n]]" \
        "ccol_sel0_block0 col_sel0 vss [femto [dict get $loads sel]]" \
        "ccol_sel_n0_block0 col_sel_n0 vss [femto [dict get $loads sel_n]]" \
        "cwen_block0 wen vss [femto [dict get $loads wen]]" \
        "csae_block0 sae vss [femto [dict get $loads sae]]"
    lappend lines "* the gates of both blocks' precharges and muxes, lines at vdd"
    for {set b 0} {$b < $bits} {incr b} {
        foreach block {0 1} {
            lappend lines "xprecharge${block}_$b vdd vdd pre_n vdd precharge" \
                "xmux${block}_$b vdd vdd vdd vdd col_sel$block col_sel_n$block vdd vss colmux"
        }
    }
    lappend lines "" {*}[decoder_lines] "* block 0's word line wire, from its extraction"
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "clwl0_$r lwl0_$r vss [femto [dict get $loads wl$r]]"
    }
    lappend lines "* the 16 access gates on row 15, bitlines at vdd, the cells holding 1"
    set ic {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines "xrow_cell$b vdd vdd lwl0_15 vdd vss bitcell"
        lappend ic "v(xrow_cell$b.q)=$vdd" "v(xrow_cell$b.qb)=0"
    }

    lappend lines "" "* AMPLIFIERS" "* block 0's eight, cut from its extraction" {*}$amplifiers
    set half [expr {$vdd / 2.0}]
    set word_line "(0.5 + 0.5*tanh((v(lwl0_15) - [format %.4g $half])/[format %.4g [expr {0.02 * $vdd}]]))"
    lappend lines "* Both inputs start at vdd. The cell current flows once the word line passes" \
        "* 50% and fades only as the line nears ground." \
        "xamp0 dl_one dlb_one sae dout_one vdd vss amplifier0" \
        "xamp1 dl_zero dlb_zero sae dout_zero vdd vss amplifier1"
    foreach node {dl_one dlb_one dl_zero dlb_zero} {
        lappend lines "c$node $node vss [femto $node_farads]"
        lappend ic "v($node)=$vdd"
    }
    foreach node {dlb_one dl_zero} {
        lappend lines "bcell_$node $node vss i=[format %.6g $cell_current]*$word_line*(1 - exp(-max(v($node), 0)/0.05))"
    }
    lappend ic "v(xamp0.xslice0_xsa_q)=0" "v(xamp0.xslice0_xsa_qb)=$vdd" \
        "v(xamp1.xslice1_xsa_q)=$vdd" "v(xamp1.xslice1_xsa_qb)=0"
    lappend lines "cdout_one dout_one vss {5f*wire}" "cdout_zero dout_zero vss {5f*wire}" \
        "vspare spare vss {vdd - 0.1}"
    set outputs {dout_one dout_zero}
    for {set b 2} {$b < $bits} {incr b} {
        lappend lines "xamp$b vdd spare sae spare_out$b vdd vss amplifier$b" "cspare_out$b spare_out$b vss {5f*wire}"
        lappend outputs spare_out$b
    }
    lappend lines "" {*}[dout_load_lines $outputs]
    lappend lines "" "* Without a shunt on every node the operating point fell back to gmin and" \
        "* source stepping and took about 50 s. 1 Tohm draws under 2 pA." \
        ".option rshunt=1e12" ".ic [join $ic]" ""
    # pre_n falls up to about 2.8 ns after clk, at ss_cold.
    set stop [format %.3fn [expr {$edge_ns + 9.5}]]
    lappend lines {*}[control_end {v(clk) v(pre_n) v(bs0) v(lwl0_15) v(sae) v(xamp0.xslice0_xsa_latch_left) v(xamp1.xslice1_xsa_latch_right) v(dout_one) v(dout_zero)} $stop blocks.txt]
    return [join $lines \n]
}

# Transistor read: clk buffer, sram_ctrl, the row decoder, block 0's word line
# drivers and both blocks' extractions, with block 1's word lines held low. Word 30 holds value and every dout starts at its complement, so
# the one read flips every dout, some bits up and the others down.
proc model::read_deck {header netlist root vdd edge value} {
    variable bits
    set lines [deck_head "read of block 0 on transistors" $header $netlist \
        [file join $root build spice sram_ctrl.spice]]
    lappend lines "" {*}[supply_lines] "" {*}[pin_lines 30 $edge] "" {*}[control_lines]
    lappend lines "" {*}[decoder_lines]
    lappend lines "" "* BLOCK 0, extracted" \
        "xblock0 [names bl $bits] [names blb $bits] [names dl $bits] [names dlb $bits] pre_n col_sel0 col_sel_n0 [names lwl0_ 16] [names din_q $bits] wen sae [names dout $bits] vdd vss block0" \
        "* bitline wire above nominal, as in the macro"
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines "cbl$b bl$b vss {max(wire - 1, 0) * $::block0_bitline_wire}" "cblb$b blb$b vss {max(wire - 1, 0) * $::block0_bitline_wire}"
    }
    lappend lines "" "* BLOCK 1, extracted" \
        "* Its word line drivers load only bs1 and the global row selects, which" \
        "* settle in the clock's low phase, so its word lines are held low here." \
        "xblock1 [names bl1_ $bits] [names blb1_ $bits] [names dl $bits] [names dlb $bits] pre_n col_sel1 col_sel_n1 [lrepeat 16 vss] vdd vss block1"
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines "cbl1_$b bl1_$b vss {max(wire - 1, 0) * $::block1_bitline_wire}" "cblb1_$b blb1_$b vss {max(wire - 1, 0) * $::block1_bitline_wire}"
    }
    lappend lines "" "* DATA LINES BETWEEN THE BLOCKS AND OUTPUTS"
    for {set b 0} {$b < $bits} {incr b} {
        lappend lines "cdl$b dl$b vss {[between_wire $b]*wire}" "cdlb$b dlb$b vss {[between_wire $b]*wire}" "cdout$b dout$b vss {$::dout_wire*wire}"
    }
    lappend lines "" {*}[dout_load_lines [names dout $bits]]
    set ic {}
    for {set b 0} {$b < $bits} {incr b} {
        set high [expr {($value >> $b) & 1 ? $vdd : 0}]
        set low [expr {($value >> $b) & 1 ? 0 : $vdd}]
        lappend ic "v(xblock0.xslice${b}_xcolumn_xcell15_q)=$high" "v(xblock0.xslice${b}_xcolumn_xcell15_qb)=$low" \
            "v(xblock0.xslice${b}_xsa_q)=$low" "v(xblock0.xslice${b}_xsa_qb)=$high"
    }
    lappend lines "" "* STORED WORD AND DOUT" \
        "* The operating point leaves cells and latches at mid-rail, so their states are set." \
        ".ic [join $ic]" ""
    set stop [format %.3fn [expr {$edge + 4.5}]]
    lappend lines {*}[control_end [list v(clk) v(sae) v(lwl0_15) {*}[lmap net [names dout $bits] {string cat v( $net )}]] $stop read.txt]
    return [join $lines \n]
}

# Extracted nets of block0 that the .ic lines of the read name.
proc model::read_ic_nets {bits} {
    set nets {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend nets xslice${b}_xcolumn_xcell15_q xslice${b}_xcolumn_xcell15_qb xslice${b}_xsa_q xslice${b}_xsa_qb
    }
    return $nets
}

# RUNS
proc model::write_file {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

proc model::ngspice {deck log {table ""}} {
    file delete -force $log
    if {$table ne ""} {
        file delete -force $table
    }
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck (see $log): [lindex [split $message \n] 0]"
    }
}

proc model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $env($name)
}

proc model::main {} {
    variable bits
    variable rows
    variable edge_ns
    variable sense_mv
    variable probe_swing
    variable setup_ns
    variable hold_ns
    variable read_value

    set root [pwd]
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set wire [environment SIGNOFF_WIRE]
    foreach value [list $vdd $wire] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    cd $dir
    write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

    # EXTRACTED WIRE
    set caps [capacitors [subckt_lines $netlist block0]]
    if {[llength $caps] == 0} {
        error "block0 in $netlist holds no capacitor, so it is not the extraction"
    }
    set block0 [join [subckt_lines $netlist block0] \n]
    foreach net [read_ic_nets $bits] {
        if {![regexp "\\m$net\\M" $block0]} {
            error "block0 in $netlist has no net $net to set"
        }
    }
    set bitline_wire [lindex [largest $caps [concat [names bl $bits] [names blb $bits]]] 1]
    set dataline_wire [lindex [largest $caps [concat [names dl $bits] [names dlb $bits]]] 1]
    set loads [dict create sae [net_capacitance $caps sae xslice*_xsa_*]]
    foreach net [concat {pre_n sel sel_n wen} [names wl $rows]] {
        dict set loads $net [net_capacitance $caps $net]
    }
    set amplifiers {}
    for {set b 0} {$b < $bits} {incr b} {
        lassign [cut_amplifier [subckt_lines $netlist block0] xslice${b}_xsa_ \
            [list dl$b dl dlb$b dlb sae sae dout$b dout vdd vdd vss vss] amplifier$b] text farads
        lappend amplifiers $text
        if {$b == 0} {
            set amplifier_wire [expr {max([dict get $farads dl], [dict get $farads dlb])}]
        }
    }

    # CELL CURRENT AND DEVICE LOADS
    write_file probes.sp [probe_deck $header $netlist $vdd]
    ngspice probes.sp probes.log
    set probe [measures probes.log {cell_current bitline_current dataline_current amplifier_current}]
    set ramp [expr {1e-9 / $probe_swing}]
    set cell_current [expr {abs([dict get $probe cell_current])}]
    set bitline [expr {$bitline_wire * (1 + max($wire - 1, 0)) + abs([dict get $probe bitline_current]) * $ramp}]
    set between [expr {[string trimright [between_wire [expr {$bits - 1}]] f] * 1e-15}]
    set dataline [expr {$dataline_wire + $between * $wire + abs([dict get $probe dataline_current]) * $ramp}]
    set amplifier [expr {abs([dict get $probe amplifier_current]) * $ramp}]
    set split [expr {($bitline + $dataline) * $sense_mv * 1e-3 / $cell_current}]

    # BLOCKS
    write_file blocks.sp [block_deck $header $netlist $root $vdd $loads $amplifiers $cell_current \
        [expr {$bitline + $dataline - $amplifier - $amplifier_wire}]]
    ngspice blocks.sp blocks.log blocks.txt
    set times [block_times [wave::read blocks.txt] $vdd \
        {{v(dout_one) v(xamp0.xslice0_xsa_latch_left) rise} {v(dout_zero) v(xamp1.xslice1_xsa_latch_right) fall}} $split]

    # MODEL
    set ns 1e9
    set parameters [dict create \
        T_CLK_PRE_NS [expr {[dict get $times clk_pre] * $ns}] \
        T_CLK_BS_NS [expr {[dict get $times clk_bs] * $ns}] \
        T_CLK_SAE_NS [expr {[dict get $times clk_sae] * $ns}] \
        T_CLK_OFF_NS [expr {[dict get $times clk_off] * $ns}] \
        T_OFF_PRE_NS [expr {[dict get $times off_pre] * $ns}] \
        T_BS_WL_NS [expr {[dict get $times bs_wl] * $ns}] \
        I_CELL_UA [expr {$cell_current * 1e6}] \
        C_BL_FF [expr {$bitline * 1e15}] \
        C_DL_FF [expr {$dataline * 1e15}] \
        V_SENSE_MV $sense_mv \
        T_SA_NS [expr {[dict get $times sense] * $ns}] \
        T_OUT_NS [expr {[dict get $times output] * $ns}] \
        T_SETUP_NS $setup_ns \
        T_HOLD_NS $hold_ns]
    set options {}
    dict for {name value} $parameters {
        lappend options [format "-Pmodel_tb.%s=%.6g" $name $value]
    }
    file delete -force model.vvp model.log
    if {[catch {exec iverilog -g2012 -o model.vvp {*}$options \
            [file join $root rtl drusram_model.sv] [file join $root benches model model_tb.sv] > model_build.log 2>@1} message]} {
        error "iverilog failed (see model_build.log): [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n model.vvp > model.log 2>@1} message]} {
        error "vvp failed (see model.log): [lindex [split $message \n] 0]"
    }
    set model_ns [model_access model.log]

    # TRANSISTOR READ
    write_file read.sp [read_deck $header $netlist $root $vdd $edge_ns $read_value]
    ngspice read.sp read.log read.txt
    set reads [list [list [expr {$edge_ns * 1e-9}] $read_value]]
    set transistor_ns [expr {[access_time [wave::read read.txt] $reads $vdd $bits] * $ns}]

    return [list \
        access_ns $model_ns \
        transistor_access_ns $transistor_ns \
        access_error_pct [error_pct $model_ns $transistor_ns] \
        cell_current_ua [dict get $parameters I_CELL_UA] \
        bitline_ff [dict get $parameters C_BL_FF] \
        dataline_ff [dict get $parameters C_DL_FF] \
        clk_wl_ns [expr {[dict get $parameters T_CLK_BS_NS] + [dict get $parameters T_BS_WL_NS]}] \
        clk_sae_ns [dict get $parameters T_CLK_SAE_NS] \
        clk_pre_ns [dict get $parameters T_CLK_PRE_NS] \
        clk_bs_ns [dict get $parameters T_CLK_BS_NS] \
        bs_wl_ns [dict get $parameters T_BS_WL_NS] \
        clk_off_ns [dict get $parameters T_CLK_OFF_NS] \
        off_pre_ns [dict get $parameters T_OFF_PRE_NS] \
        split_ns [expr {$split * $ns}] \
        sense_ns [dict get $parameters T_SA_NS] \
        output_ns [dict get $parameters T_OUT_NS] \
        setup_ns $setup_ns \
        hold_ns $hold_ns]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} figures]} {
        puts stderr "model bench: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
