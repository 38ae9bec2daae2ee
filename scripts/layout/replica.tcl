set layout_dir [file dirname [file normalize [info script]]]
source $layout_dir/common.tcl
source $layout_dir/bitcell.tcl
source $layout_dir/column.tcl

# SIZES
# Widths and lengths of spice/replica.spice. A device drawn in fingers is split evenly.
set replica_cells 7
set gate_load [list [expr {(16 - 2*$replica_cells)*0.42}] 0.15];  # the access gates that the replica cells leave
set detect_p {1.0 0.2}
set detect_n {0.42 0.15}
set keeper {0.42 1.0}
set gate_p {1.0 0.2};  # each of three in parallel
set gate_n {2.0 0.15};  # each of three in series
set drive_p {6.0 0.2}
set drive_p_fingers 4
set drive_n {2.0 0.15}
set data_load {2.0 2.26}

# spice/wl_driver.spice
set nand_pa {1.0 0.2}
set nand_pb {0.42 0.2}
set nand_n {1.0 0.15}
set invert_p {2.0 0.2};  # two fingers, rwl at both ends
set invert_n {1.0 0.15}

# TRACKS
# Metal 2 down the column: vss on both edges, vdd in the middle, the data
# lines on the bitline tracks, and the replica bitline and word line in the
# two gaps that the cells leave free.
set width $bit_width
set centre $column_centre
set rdl_x $bl_x
set rbl_x 1.28
set rwl_x [expr {$bit_width - $rbl_x}]
set trip_x 0.75
set driver_x 1.9;  # left end of the word line driver's n-channel strip

# Rails in metal 1 over a bar of local interconnect, which the contact stubs reach
proc across_rail {y taps kind} {
    rect metal1 0 [expr {$y-0.15}] $::width [expr {$y+0.15}]
    hwire locali $y 0.15 [expr {$::width - 0.15}]
    foreach x $taps { rail_tap $kind $x $y }
    foreach x {1.0 2.6} { mcon $x $y }
}
proc vdd_rail {y {taps {}}} {
    across_rail $y $taps n
    via1 $::centre $y
}

proc stub {x y1 y2} {
    vwire locali $x $y1 $y2
}

# Contact to a metal 2 track by a metal 1 jog
proc to_track {x y track} {
    mcon $x $y
    hwire metal1 $y $x $track 0.07
    via1 $track $y
}

# Two strips that share the first one's last contact, one strip if their
# widths agree; returns the centres with the shared contact once
proc joined {kind x0 y w1 items1 w2 items2} {
    set span 0.34
    if {abs($w1 - $w2) < 1e-6} {
        return [strip $kind $x0 $y $w1 [concat [lrange $items1 0 end-1] c$span [lrange $items2 1 end]]]
    }
    set wide [expr {$w1 > $w2}]
    set first [strip $kind $x0 $y $w1 [concat [lrange $items1 0 end-1] [expr {$wide ? "j" : "c"}]$span]]
    set second [strip $kind [expr {$::strip_end - $span}] $y $w2 \
        [concat [expr {$wide ? "c" : "j"}]$span [lrange $items2 1 end]]]
    return [concat $first [lrange $second 1 end]]
}

# REPLICA CELL
# The bitcell with qb strapped to the supply contact of its own pull-up, so
# that q holds 0. Devices, junctions and orientation stay those of the array.
proc draw_replica_cell {} {
    global bit_width bit_height
    fresh replica_cell
    getcell bitcell child 0 0 parent 0 0
    identify original
    flatten -doinplace original
    box values -1um -1um 5um 2um
    erase labels
    rect locali 2.365 0.165 2.535 0.495
}

# COLUMN
# The column of column.tcl with its mux held on, k replica cells at the far
# end on the replica word line and the other word lines on vss.
proc draw_replica_column {} {
    global bit_width bit_height array_bottom array_top column_centre bl_x blb_x \
        bl_strap_y dl_strap_y top_tap_y well_bottom well_top sel_y sel_n_y \
        equal_strap_y replica_cells rbl_x rwl_x
    for {set row 0} {$row < 16} {incr row} {
        set cell [expr {$row >= 16 - $replica_cells ? "replica_cell" : "bitcell"}]
        if {$row % 2 == 0} {
            getcell $cell child 0 0 parent 0 [um [expr {$array_bottom + $row*$bit_height}]]
        } else {
            getcell $cell v child 0 0 parent 0 [um [expr {$array_bottom + ($row+1)*$bit_height}]]
        }
        identify xcell$row
        set y [word_line_y $row]
        if {$cell eq "replica_cell"} {
            via1 $rwl_x $y
        } else {
            via1 0 $y
            via1 $bit_width $y
        }
    }
    draw_mux replica
    draw_precharge replica
    draw_periphery_well
    draw_line_straps

    # sel on vdd, sel_n on vss
    via1 $column_centre $sel_y
    via1 0 $sel_n_y
    via1 $bit_width $sel_n_y

    # replica bitline off the precharge strap, replica word line up to its rows
    via1 $rbl_x $equal_strap_y
    vwire metal2 $rwl_x 0 [word_line_y 15] 0.07
}

# DATA LINE AND WORD LINE LOADS
# One strip on vss: the data line load's long gate, then the word line load
# in one finger, or in two where it is wider than the data line load, sharing
# the contact between them. The strip sits just under the column's mux gates,
# and its contacts reach the vss tracks along one strap in metal 1.
proc draw_loads {top} {
    global data_load gate_load rdl_x rwl_x width
    lassign $data_load wc lc
    lassign $gate_load wg lg
    set fingers [expr {$wg > $wc + 1e-6 ? 2 : 1}]
    set wf [expr {$wg/$fingers}]
    set items {c}
    for {set k 0} {$k < $fingers} {incr k} { lappend items $lg c }
    set y [expr {$top - max($wc, $wf)/2.0}]
    set centres [joined n 0.2 $y $wc [list c $lc c] $wf $items]
    if {$::strip_end > $width - 0.13} { error "the loads do not fit the pitch" }
    foreach {c g} $centres { mcon $c $y }
    hwire metal1 $y 0 $width 0.145
    via1 0 $y
    via1 $width $y

    # data line load's gate to rdl at its left end
    set y_pc [expr {$y - max($wc, $wf)/2.0 - 0.29}]
    set gate [lindex $centres 1]
    set x_pc [expr {$gate - $lc/2.0 + 0.2}]
    vwire poly $x_pc [expr {$y - $wc/2.0}] $y_pc 0.075
    poly_contact $x_pc $y_pc v
    to_track $x_pc $y_pc $rdl_x
    vwire metal2 $rdl_x 0 $y_pc 0.13

    # word line load's gates joined below, contacted at the last one
    set first [lindex $centres 3]
    set last [lindex $centres end-1]
    rect poly [expr {$first - $lg/2.0}] $y_pc [expr {$last + $lg/2.0}] [expr {$y - $wf/2.0 - 0.13}]
    poly_contact $last $y_pc v
    to_track $last $y_pc $rwl_x
    return $y_pc
}

# DETECTOR AND KEEPER
# Left of the word line driver's n-channel strip: the keeper, then the
# detector, whose gate runs straight down to the p-channel detector's.
proc draw_detector_n {top} {
    global detect_n keeper rbl_x trip_x
    lassign $detect_n wd ld
    lassign $keeper wk lk

    # keeper, ground at the edge and rbl at its track
    set yk [expr {$top - $wk/2.0}]
    lassign [strip n 0.07 $yk $wk [list c0.28 $lk c0.28]] ground keep rbl
    if {$::strip_end > $::driver_x - 0.27 + 1e-6} { error "the keeper does not fit beside the word line driver" }
    mcon $ground $yk
    hwire metal1 $yk 0 $ground 0.145
    via1 0 $yk
    to_track $rbl $yk $rbl_x

    # keeper gate to trip, clear of the detector's gate
    set y_keep [expr {$yk - $wk/2.0 - 0.275}]
    set keep_pc [expr {0.085 + 0.3 + $ld + 0.21 + 0.165}]
    poly_contact $keep_pc $y_keep h
    mcon $keep_pc $y_keep
    hwire metal1 $y_keep $trip_x $keep_pc 0.145
    via1 $trip_x $y_keep

    # detector, its ground to the keeper's
    set yd [expr {$y_keep - 0.275 - $wd/2.0}]
    lassign [strip n 0.085 $yd $wd [list c $ld c]] ground_d detect trip
    vwire locali $ground $yd $yk
    mcon $trip $yd
    hwire metal1 $yd $trip $trip_x 0.145
    via1 $trip_x $yd
    return [list $yk $y_keep $detect [expr {$yd - $wd/2.0}]]
}

# WORD LINE DRIVER
# The wl_driver copy with gwl on vdd. The n-channel strip holds the
# inverter's pull-down and then the NAND's stack, rsel next to sel_n. The
# p-channel strips under it hold the inverter, the pull-up on vdd and the
# pull-up on rsel, their gates in line with those above. The inverter's two
# fingers keep rwl on the outer contacts, which together have the junction
# of the unfolded drain, so that rwl keeps its load.
proc draw_word_driver {top} {
    global nand_pa nand_pb nand_n invert_p invert_n rwl_x width
    lassign $nand_n wn ln
    lassign $invert_n wi li
    if {abs($wn - $wi) > 1e-6} { error "the word line driver's n-channel devices must share their width" }
    set x0 $::driver_x
    set yn [expr {$top - $wn/2.0}]
    lassign [strip n $x0 $yn $wn [list c $li c0.55 $ln s0.6 $ln c]] rwl_n invert_gate ground vdd_gate - rsel_gate sel_n
    set n_bottom [expr {$yn - $wn/2.0}]

    # ground to the edge, rwl to its track
    mcon $ground [expr {$yn + 0.3}]
    hwire metal1 [expr {$yn + 0.3}] $ground $width 0.07
    via1 $width [expr {$yn + 0.3}]
    to_track $rwl_n [expr {$yn - 0.3}] $rwl_x

    # p-channel side
    lassign $invert_p wip lip
    lassign $nand_pb wpb lpb
    lassign $nand_pa wpa lpa
    set y_sel [expr {$n_bottom - 0.3}]
    set y_tie [expr {$y_sel - 0.45}]
    set p_top [expr {$y_tie - 0.37}]
    set wip [expr {$wip/2.0}]
    set yp [expr {$p_top - max($wip, $wpa)/2.0}]
    set x_nand [expr {$width - 0.075 - 0.3 - $lpb - 0.34 - $lpa - 0.3}]
    set x_invert [expr {$x_nand - 0.27 - 0.3 - 2*$lip - 0.31 - 0.3}]
    lassign [strip p $x_invert $yp $wip [list c $lip c $lip c]] rwl_outer invert_p_outer supply_0 invert_p_gate rwl_p
    lassign [joined p $x_nand $yp $wpb [list c $lpb c] $wpa [list c $lpa c]] supply_1 pb_gate sel_p pa_gate supply_2
    rect poly [expr {$invert_p_outer - $lip/2.0}] [expr {$p_top + 0.08}] [expr {$invert_p_gate + 0.075}] [expr {$p_top + 0.23}]

    # gates straight through, widened only outside the diffusions
    foreach gn [list $invert_gate $vdd_gate $rsel_gate] gp [list $invert_p_gate $pb_gate $pa_gate] \
            w [list $wip $wpb $wpa] l [list $lip $lpb $lpa] {
        set left [expr {min($gn, $gp) - 0.075}]
        set right [expr {max($gn, $gp) + 0.075}]
        rect poly $left [expr {$yp + $w/2.0 + 0.08}] $right [expr {$n_bottom - 0.08}]
        rect poly [expr {$gp - $l/2.0}] [expr {$yp + $w/2.0}] [expr {$gp + $l/2.0}] [expr {$yp + $w/2.0 + 0.28}]
        vwire poly $gn [expr {$n_bottom - 0.1}] $n_bottom 0.075
    }

    # sel_n: both drains and the inverter's gate
    poly_contact $invert_gate $y_sel h
    mcon $invert_gate $y_sel
    vwire locali $sel_n $yn $y_sel
    mcon $sel_n $y_sel
    vwire locali $sel_p $yp $y_sel
    mcon $sel_p $y_sel
    hwire metal1 $y_sel $invert_gate $sel_n 0.07

    # gwl's gate on vdd, rsel's gate to its pin
    poly_contact $vdd_gate $y_tie v
    vwire locali $supply_1 $yp $y_tie
    hwire locali $y_tie $supply_1 $vdd_gate
    set x_rsel [expr {$rsel_gate + 0.05}]
    poly_contact $x_rsel $y_tie v
    mcon $x_rsel $y_tie
    label_at rsel metal1 $x_rsel $y_tie

    # inverter drain to rwl, supplies to the rail below
    set y_rwl [expr {$yp - 0.3}]
    mcon $rwl_outer $y_rwl
    mcon $rwl_p $y_rwl
    hwire metal1 $y_rwl $rwl_outer $rwl_x 0.07
    via1 $rwl_x $y_rwl
    foreach x [list $supply_0 $supply_1 $supply_2] { lappend ::supply_stubs $x $yp }
    set ::word_rwl_y $y_rwl
    return [list $p_top [expr {$yp - max($wip, $wpa)/2.0}]]
}

# p-channel detector, its gate joined to the n-channel one's above
proc draw_detector_p {top gate_n bottom_n} {
    global detect_p rbl_x trip_x
    lassign $detect_p w l
    set y [expr {$top - $w/2.0}]
    lassign [strip p 0.085 $y $w [list c $l c]] trip gate supply
    set y_pc [expr {$top + 0.37}]
    vwire poly $gate [expr {$top + 0.13}] $y_pc [expr {$l/2.0}]
    rect poly [expr {min($gate, $gate_n) - 0.075}] [expr {$top + 0.08}] \
        [expr {max($gate, $gate_n) + 0.075}] [expr {$bottom_n - 0.08}]
    poly_contact $gate $y_pc v
    to_track $gate $y_pc $rbl_x
    mcon $trip $y
    hwire metal1 $y $trip $trip_x 0.145
    via1 $trip_x $y
    lappend ::supply_stubs $supply $y
    return [list [expr {$y - $w/2.0}] $y_pc]
}

# SAE GATE AND DRIVER
# The p-channel side lies on top: the driver's pull-ups, then the three
# pull-ups on chain_ok, ck and trip, which share a supply contact with the
# driver and line up with its bottom edge. Their gates run on in line with the
# n-channel stack below, whose ground the driver's pull-down shares. trip and
# chain_ok are contacted under the stack and ck above its pull-up.
proc draw_sae {top rail_y} {
    global gate_p gate_n drive_p drive_p_fingers drive_n trip_x
    lassign $drive_p wdp ldp
    lassign $drive_n wdn ldn
    lassign $gate_p wgp lgp
    lassign $gate_n wgn lgn
    set finger_w [expr {$wdp/$drive_p_fingers}]
    if {$drive_p_fingers % 2 || $finger_w < $wgp} {
        error "the driver's pull-up needs an even number of fingers no narrower than the gate's"
    }
    set p_bottom [expr {$top - $finger_w}]

    # driver pull-ups, vdd and sae alternating from the left
    set items {c}
    for {set k 0} {$k < $drive_p_fingers} {incr k} { lappend items $ldp c }
    set yd [expr {$p_bottom + $finger_w/2.0}]
    set driver [strip p 0.1 $yd $finger_w [concat [lrange $items 0 end-1] j0.34]]

    # gate pull-ups and the stack, the spacers setting the stack's pitch to theirs
    set yg [expr {$p_bottom + $wgp/2.0}]
    lassign [strip p [expr {$::strip_end - 0.34}] $yg $wgp [list c0.34 $lgp c $lgp c $lgp c]] \
        supply_1 chain_p sae_n_1 ck_p supply_2 trip_p sae_n_2
    set spacer [expr {$lgp + 0.31 - $lgn}]
    set x_stack [expr {$chain_p - $lgn/2.0 - 0.34 - $ldn - 0.3}]
    set n_top [expr {$p_bottom - 0.6}]
    set yn [expr {$n_top - max($wdn, $wgn)/2.0}]
    set n_bottom [expr {$yn - $wgn/2.0}]
    lassign [joined n $x_stack $yn $wdn [list c $ldn c] $wgn [list c $lgn s$spacer $lgn s$spacer $lgn c]] \
        sae_n_drive drive_gate ground chain - ck - trip sae_n

    # pull-up supplies to the rail above
    for {set k 0} {$k < [llength $driver] - 1} {incr k 4} { stub [lindex $driver $k] $yd $rail_y }
    foreach x [list $supply_1 $supply_2] { stub $x $yg $rail_y }

    # the driver's gates joined under the pull-ups, sae_n on the pull-down's gate
    set y_bar [expr {$p_bottom - 0.13}]
    rect poly [expr {[lindex $driver 1] - $ldp/2.0}] [expr {$y_bar - 0.15}] [expr {$drive_gate + $ldn/2.0}] $y_bar
    vwire poly $drive_gate [expr {$y_bar - 0.075}] [expr {$yn + $wdn/2.0}] [expr {$ldn/2.0}]
    set y_sae_n [expr {$p_bottom - 0.32}]
    poly_contact $drive_gate $y_sae_n h
    mcon $drive_gate $y_sae_n
    foreach {gp gn} [list $chain_p $chain $ck_p $ck $trip_p $trip] {
        rect poly [expr {min($gp, $gn) - 0.075}] [expr {$n_top + 0.08}] [expr {max($gp, $gn) + 0.075}] [expr {$p_bottom - 0.08}]
        vwire poly $gp [expr {$p_bottom - 0.1}] $p_bottom 0.075
        vwire poly $gn [expr {$yn + $wgn/2.0}] [expr {$n_top + 0.1}] [expr {$lgn/2.0}]
    }

    # sae_n: both pull-up drains, the stack's drain and the driver's gates
    vwire locali $sae_n_1 $yg $y_sae_n
    mcon $sae_n_1 $y_sae_n
    vwire locali $sae_n_2 $yg $y_sae_n
    vwire locali $sae_n $y_sae_n $yn
    hwire locali $y_sae_n $sae_n_2 $sae_n
    mcon $sae_n_2 $y_sae_n
    hwire metal1 $y_sae_n $drive_gate $sae_n_2 0.07

    # sae: the pull-ups' drains down the side to the pull-down's
    set drains {}
    for {set k 2} {$k < [llength $driver]} {incr k 4} {
        lappend drains [lindex $driver $k]
        mcon [lindex $driver $k] $yd
    }
    hwire metal1 $yd [lindex $drains 0] [lindex $drains end] 0.07
    set x_sae [lindex $drains 0]
    vwire metal1 $x_sae $yd $yn 0.07
    hwire metal1 $yn $x_sae $sae_n_drive 0.07
    mcon $sae_n_drive $yn
    label_at sae metal1 $x_sae [expr {$y_bar - 0.4}]

    # ground to the edge
    set y_ground [expr {$yn - 0.4}]
    vwire locali $ground $yn $y_ground
    mcon $ground $y_ground
    hwire metal1 $y_ground 0 $ground 0.07
    via1 0 $y_ground
    rail_tap p 0.45 $y_ground

    # ck contacted above its pull-up, between the supply stubs
    set p_top [expr {$yg + $wgp/2.0}]
    set y_ck [expr {$p_top + 0.52}]
    set x_ck [expr {($supply_1 + $supply_2)/2.0 + 0.05}]
    rect poly [expr {$ck_p - $lgp/2.0}] $p_top [expr {$ck_p + $lgp/2.0}] $y_ck
    hwire poly $y_ck $x_ck $ck_p 0.075
    poly_contact $x_ck $y_ck v
    mcon $x_ck $y_ck
    label_at ck metal1 $x_ck $y_ck

    # trip and chain_ok under the stack
    set y_input [expr {$n_bottom - 0.28}]
    foreach gate [list $trip $chain] name {trip chain_ok} {
        vwire poly $gate [expr {$n_bottom - 0.13}] $y_input [expr {$lgn/2.0}]
        poly_contact $gate $y_input h
        mcon $gate $y_input
        if {$name eq "trip"} {
            via1 $gate $y_input
            hwire metal2 $y_input $trip_x $gate 0.07
            via1 $trip_x $y_input
            set ::trip_bottom $y_input
        } else {
            label_at $name metal1 $gate $y_input
        }
    }
    set ::sae_p_bottom $p_bottom
    return $y_input
}

# REPLICA
proc draw_replica {} {
    global width centre rdl_x rbl_x rwl_x trip_x pre_n_y top_tap_y equal_strap_y
    fresh replica
    draw_replica_column

    # periphery, from the column's bottom edge down
    set y_rwl [draw_loads -0.06]
    set n_top [expr {$y_rwl - 0.52}]
    lassign [draw_detector_n $n_top] y_keeper y_trip detect_gate detect_bottom_n
    set ::supply_stubs {}
    lassign [draw_word_driver $n_top] p_top p_bottom
    lassign [draw_detector_p $p_top $detect_gate $detect_bottom_n] detect_bottom y_rbl_p
    set vdd_y [expr {min($p_bottom, $detect_bottom) - 0.48}]
    foreach {x y} $::supply_stubs { stub $x $y $vdd_y }
    set y_input [draw_sae [expr {$vdd_y - 0.48}] $vdd_y]
    vdd_rail $vdd_y {1.4}
    rect nwell -0.1 [expr {$::sae_p_bottom - 0.18}] [expr {$width + 0.15}] [expr {$p_top + 0.3}]

    set bottom [expr {$y_input - 0.1}]
    foreach x [list 0 $width] {
        rect metal2 [expr {$x-0.13}] $bottom [expr {$x+0.13}] $top_tap_y
    }
    rect metal2 [expr {$centre-0.13}] $vdd_y [expr {$centre+0.13}] $top_tap_y
    vwire metal2 $rbl_x $equal_strap_y $y_rbl_p 0.07
    vwire metal2 $rwl_x $::word_rwl_y 0 0.07
    vwire metal2 $trip_x $y_trip $::trip_bottom 0.07

    # PORTS
    label_at pre_n metal1 1.5 $pre_n_y
    label_at vdd metal2 $centre 0.2
    label_at vss metal2 0 0.2
}

# OUTPUT
draw_bitcell
draw_replica_cell
draw_replica
file mkdir build/gds
load replica
gds write build/gds/replica.gds
quit -noprompt
