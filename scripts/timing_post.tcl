# Read and write timing of the whole-macro timing bench, from its waveform table.
# For each measured access of the access list it finds the edges below, and it
# prints the worst of each figure over all bits and accesses:
#   access_ns        clk rising at 50% to the slowest dout bit at 50%
#   split_mv         smallest dl-dlb split, signed toward the data, at sae 50%
#   write_ns         local word line at 50% to the slowest flipping cell node at 50%
#   margin_pre_wl_ns pre_n rising at 90% to the word line rising at 10%
#   margin_wl_sae_ns word line rising at 90% to sae at 50%
#   clk_sae_ns       clk rising at 50% to sae at 50%, the slowest read
#   sae_dout_ns      sae at 50% to the slowest dout bit at 50%
#   margin_wl_pre_ns word line falling at 10% to pre_n falling at 90%
#   margin_bs_open_ns bs falling at 10% to latch_open rising at 10%
#   latch_close_ns   clk rising at 50% to latch_open falling at 50%, the inner part of hold
#   access_block, split_block, write_block: block of the worst access, split and write
# Usage: tclsh timing_post.tcl ACCESSES ?WAVES? ?VDD?  (defaults: $SIGNOFF_DIR/timing.txt, $SIGNOFF_VDD)

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] march_check.tcl]

namespace eval timing {
    variable bits 8
    variable rows 16
}

# Word w sits in block w%2, row w/2. Block 0 is the drawn slices, block 1 the drawn columns.
proc timing::word_line {word} {
    return "v(xdut.lwl[expr {$word % 2}]_[expr {$word / 2}])"
}

# A cell node has two names. The schematic keeps the hierarchy
# (xblock0.xslice3.xcolumn.xcell15.q), while a block's flat extraction joins
# the path below the block with underscores and signoff leaves that name as it
# is, because the block sits inside drusram rather than in the deck.
proc timing::cell_node {word bit} {
    set row [expr {$word / 2}]
    if {$word % 2 == 0} {
        return [list "v(xdut.xblock0.xslice$bit.xcolumn.xcell$row.q)" "v(xdut.xblock0.xslice${bit}_xcolumn_xcell${row}_q)"]
    }
    return [list "v(xdut.xblock1.xcolumn$bit.xcell$row.q)" "v(xdut.xblock1.xcolumn${bit}_xcell${row}_q)"]
}

# The one name of a node that the waveform holds.
proc timing::probe {table names} {
    set found {}
    foreach name $names {
        if {![catch {wave::column $table $name}]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "waveform holds [llength $found] of the names [join $names {, }] for one node"
    }
    return [lindex $found 0]
}

proc timing::direction {data bit} {
    return [expr {($data >> $bit) & 1 ? "rise" : "fall"}]
}

# Returns a dict of lists, one entry a bit or an access, for each figure.
proc timing::measure {table accesses vdd} {
    variable bits
    set half [expr {$vdd / 2}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set result [dict create access {} sae_dout {} split {} write {} pre_wl {} wl_sae {} clk_sae {} wl_pre {} bs_open {} latch_close {} \
        access_block {} split_block {} write_block {}]
    set measured 0
    foreach access $accesses {
        lassign $access op cycle edge strobe word data flag
        if {!$flag} {
            continue
        }
        incr measured
        set edge [expr {$edge * 1e-9}]
        set end [expr {$strobe * 1e-9}]
        set t_clk [wave::cross $table v(clk) $half rise [expr {$edge - 0.5e-9}] $end]
        set t_clk_fall [wave::cross $table v(clk) $half fall $t_clk $end]
        set wl [word_line $word]
        set block [expr {$word % 2}]
        set bs "v(xdut.bs$block)"

        set t_pre_up [wave::cross $table v(xdut.pre_n) $high rise [expr {$t_clk - 0.5e-9}] $end]
        set t_wl_start [wave::cross $table $wl $low rise $t_clk $end]
        set t_wl_mid [wave::cross $table $wl $half rise $t_clk $end]
        set t_wl_top [wave::cross $table $wl $high rise $t_clk $end]
        set t_wl_off [wave::cross $table $wl $low fall $t_clk_fall $end]
        set t_pre_down [wave::cross $table v(xdut.pre_n) $high fall $t_clk_fall $end]
        set t_bs_off [wave::cross $table $bs $low fall $t_clk_fall $end]
        set t_close [wave::cross $table v(xdut.xctrl.latch_open) $half fall [expr {$t_clk - 0.5e-9}] $end]
        set t_open [wave::cross $table v(xdut.xctrl.latch_open) $low rise $t_clk_fall $end]
        dict lappend result pre_wl [expr {$t_wl_start - $t_pre_up}]
        dict lappend result wl_pre [expr {$t_pre_down - $t_wl_off}]
        dict lappend result bs_open [expr {$t_open - $t_bs_off}]
        dict lappend result latch_close [expr {$t_close - $t_clk}]

        if {$op eq "r"} {
            set t_sae [wave::cross $table v(xdut.sae) $half rise $t_clk $end]
            dict lappend result wl_sae [expr {$t_sae - $t_wl_top}]
            dict lappend result clk_sae [expr {$t_sae - $t_clk}]
            for {set b 0} {$b < $bits} {incr b} {
                set dir [direction $data $b]
                set t_out [wave::cross $table "v(dout$b)" $half $dir $t_clk $end]
                dict lappend result access [expr {$t_out - $t_clk}]
                dict lappend result sae_dout [expr {$t_out - $t_sae}]
                dict lappend result access_block $block
                set split [expr {[wave::at $table "v(xdut.dl$b)" $t_sae] - [wave::at $table "v(xdut.dlb$b)" $t_sae]}]
                if {$dir eq "fall"} {
                    set split [expr {-$split}]
                }
                dict lappend result split $split
                dict lappend result split_block $block
            }
        } else {
            for {set b 0} {$b < $bits} {incr b} {
                set node [probe $table [cell_node $word $b]]
                set t_flip [wave::cross $table $node $half [direction $data $b] $t_wl_mid $end]
                dict lappend result write [expr {$t_flip - $t_wl_mid}]
                dict lappend result write_block $block
            }
        }
    }
    if {$measured == 0} {
        error "the access list marks no access as measured"
    }
    foreach key {access split write clk_sae} {
        if {[llength [dict get $result $key]] == 0} {
            error "no measured access gives $key"
        }
    }
    return $result
}

# Block (0 drawn, 1 schematic) of the worst value; the first such value on a tie.
proc timing::worst_block {result key kind} {
    set values [dict get $result $key]
    set index [lsearch -exact -real $values [wave::worst $kind $values]]
    return [lindex [dict get $result ${key}_block] $index]
}

proc timing::figures {result} {
    set ns 1e9
    return [list \
        access_ns [expr {[wave::worst max [dict get $result access]] * $ns}] \
        split_mv [expr {[wave::worst min [dict get $result split]] * 1e3}] \
        write_ns [expr {[wave::worst max [dict get $result write]] * $ns}] \
        access_block [worst_block $result access max] \
        split_block [worst_block $result split min] \
        write_block [worst_block $result write max] \
        margin_pre_wl_ns [expr {[wave::worst min [dict get $result pre_wl]] * $ns}] \
        margin_wl_sae_ns [expr {[wave::worst min [dict get $result wl_sae]] * $ns}] \
        clk_sae_ns [expr {[wave::worst max [dict get $result clk_sae]] * $ns}] \
        sae_dout_ns [expr {[wave::worst max [dict get $result sae_dout]] * $ns}] \
        margin_wl_pre_ns [expr {[wave::worst min [dict get $result wl_pre]] * $ns}] \
        margin_bs_open_ns [expr {[wave::worst min [dict get $result bs_open]] * $ns}] \
        latch_close_ns [expr {[wave::worst max [dict get $result latch_close]] * $ns}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set accesses_path [lindex $argv 0]
    set waves_path [lindex $argv 1]
    set vdd [lindex $argv 2]
    if {$waves_path eq "" && [info exists env(SIGNOFF_DIR)]} {
        set waves_path [file join $env(SIGNOFF_DIR) timing.txt]
    }
    if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    }
    if {$accesses_path eq "" || $waves_path eq "" || ![string is double -strict $vdd]} {
        puts stderr "usage: timing_post.tcl ACCESSES ?WAVES? ?VDD?"
        exit 2
    }
    if {[catch {
        set figures [timing::figures [timing::measure [wave::read $waves_path] [read_accesses $accesses_path] $vdd]]
    } message]} {
        puts stderr "timing_post: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
