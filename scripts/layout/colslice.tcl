set layout_dir [file dirname [file normalize [info script]]]
source $layout_dir/common.tcl
source $layout_dir/bitcell.tcl
source $layout_dir/column.tcl

# SIZES
# Widths and lengths of spice/write_driver.spice and spice/sense_amp.spice
set write_w 2.0
set invert_p {0.84 0.2}
set invert_n {0.42 0.15}
set pair_w 2.0;  # each of two fingers
set pair_l 0.3
set tail_w 1.0;  # each of two fingers
set latch_n {3.0 0.5}
set latch_p {2.0 0.15}
set precharge_p {0.42 0.15}
set equal_p {0.42 0.15}
set buffer_p {1.1 0.2};  # each of two fingers
set buffer_n {0.42 0.15}
set set_p {0.42 0.15}
set set_n {1.5 0.15}
set q_pa {1.25 0.2};  # each of two fingers
set qb_pa {1.0 0.2};  # each of two fingers
set nand_pb {0.42 0.2}
set q_stack {0.42 0.15}
set qb_stack {1.5 0.15}
set out_p {1.25 0.2};  # each of four fingers
set out_n {0.75 0.15};  # each of two fingers

set slice_width $bit_width
set centre [expr {$slice_width/2}]
set dl_x $column_dl_x
set dlb_x [expr {$slice_width - $dl_x}]

# DATA LINE TRACKS
# Sixteen metal 4 tracks for the eight data line pairs of both blocks
set track_top -1.0
set track_pitch 0.65

proc mirror {x} {
    return [expr {$::slice_width - $x}]
}

# Rails
proc rail {y} {
    rect metal1 0 [expr {$y-0.15}] $::slice_width [expr {$y+0.15}]
}
proc line {name y} {
    rect metal1 0 [expr {$y-0.085}] $::slice_width [expr {$y+0.085}]
    label_at $name metal1 $::centre $y
}

# Supplies rise to metal 3: vss at both edges, shared with the neighbour,
# vdd down the middle.
proc vss_rail {y taps} {
    rail $y
    foreach x $taps { rail_tap p $x $y }
    foreach x [list 0 $::slice_width] {
        via1 $x $y
        via2 $x $y
    }
}
proc vdd_rail {y taps} {
    rail $y
    foreach x $taps { rail_tap n $x $y }
    via1 $::centre $y
    via2 $::centre $y
}

# WRITE DRIVER
# Both pull-down stacks share one strip and its middle ground contact, wen
# outside and the data gates inside.
proc draw_write_driver {} {
    global write_w invert_p invert_n centre dl_x dlb_x
    set ys -2.45
    set half [expr {$write_w/2.0}]
    vss_rail -0.3 {1.0 3.15}
    line wen -1.0
    lassign [strip n 1.07 $ys $write_w {c 0.15 s 0.15 c 0.15 s 0.15 c}] \
        left wen_left - data_left ground data_right - wen_right right
    foreach x [list $wen_left $wen_right] {
        gate_to $x 0.15 $ys -1.0 h
        mcon $x -1.0
    }
    vwire locali $ground $ys -0.3
    mcon $ground -0.3

    # drains to the data lines
    foreach x [list $dl_x $dlb_x] { rect metal2 [expr {$x-0.07}] -8.2 [expr {$x+0.07}] 0 }
    foreach x [list $left $right] line [list $dl_x $dlb_x] {
        mcon $x $ys
        hwire metal1 $ys $x $line 0.07
        via1 $line $ys
    }

    # gates: din_n from the inverter, din from its pad
    set y_bar -3.92
    set y_din -4.5
    gate_to $data_left 0.15 $ys $y_bar
    mcon $data_left $y_bar
    vwire poly $data_right $ys $y_din 0.075
    poly_contact $data_right $y_din
    mcon $data_right $y_din
    via1 $data_right $y_din
    set ::din_x $data_right
    set ::din_y $y_din

    # DATA INVERTER
    set yn -5.25
    set yp -6.85
    lassign $invert_n wn ln
    lassign $invert_p wp lp
    set g $data_right
    lassign [strip n [expr {$g-$ln/2-0.30}] $yn $wn [list c $ln c]] out_n - source_n
    lassign [strip p [expr {$g-$lp/2-0.30}] $yp $wp [list c $lp c]] out_p - source_p
    vwire poly $g $y_din $yp [expr {$ln/2.0}]
    vwire locali $out_n $yn [expr {($yn+$yp)/2}]
    vwire locali $out_p $yp [expr {($yn+$yp)/2}]
    hwire locali [expr {($yn+$yp)/2}] $out_n $out_p
    mcon $out_n $yn
    hwire metal1 $yn $data_left $out_n 0.145
    vwire metal1 $data_left $y_bar $yn 0.07
    vss_rail -5.9 {}
    vwire locali $source_n $yn -5.9
    mcon $source_n -5.9
    rect nwell 0 -6.1 $::slice_width -8.2
    vdd_rail -7.7 {1.0 3.15}
    vwire locali $source_p $yp -7.7
    mcon $source_p -7.7
}

# INPUT PAIR
# Two mirrored strips, A T B and B T A, A the dl side. Every drain is a strip
# end, so both drains carry the same diffusion, and every strip end faces a
# dummy gate tied to vss: one on the centre line and one across each slice
# edge, which the mirrored neighbour completes.
proc draw_pair {} {
    global pair_w pair_l dl_x dlb_x centre slice_width
    set ys -2.8
    set y_top -1.4
    set y_bottom -4.2
    set l $pair_l
    set end [expr {$pair_w/2.0 + 0.13}]
    vss_rail -0.7 {1.2 2.95}
    set length [expr {0.30*2 + 0.31 + 2*$l}]

    # Centring the strips in each half puts their ends off the 5 nm grid, so
    # the strips sit on the grid and the middle dummy takes up the difference,
    # which keeps every end 0.1 um from its dummy.
    set x0 [expr {floor(($slice_width - 2*$length)/4.0/0.005 + 1e-6)*0.005}]
    lassign [twin n $x0 $ys $pair_w [list c $l c $l c]] drain_a1 gate_a1 tail_1 gate_b1 drain_b1
    set gate_a2 [mirror $gate_a1]
    set gate_b2 [mirror $gate_b1]
    set drain_a2 [mirror $drain_a1]
    set drain_b2 [mirror $drain_b1]
    set tail_2 [mirror $tail_1]
    set edge_half [expr {$x0 - 0.1}]
    set middle_half [expr {$centre - $x0 - $length - 0.1}]
    foreach x [list 0 $centre $slice_width] half [list $edge_half $middle_half $edge_half] {
        rect poly [expr {$x-$half}] [expr {$ys-$end}] [expr {$x+$half}] -0.7
        poly_contact $x -0.7 v
        mcon $x -0.7
    }

    # data lines: dlb over the strip to the B gates, dl under it to the A
    # gates, the same shape turned over
    foreach x [list $gate_b1 $gate_b2] {
        gate_to $x $l $ys $y_top h
        mcon $x $y_top
    }
    foreach x [list $gate_a1 $gate_a2] {
        gate_to $x $l $ys $y_bottom h
        mcon $x $y_bottom
    }
    hwire metal1 $y_bottom $dl_x $gate_a2 0.07
    hwire metal1 $y_top [mirror $gate_a2] $dlb_x 0.07
    via1 $dl_x $y_bottom
    via1 $dlb_x $y_top
    vwire metal2 $dl_x 0 $y_bottom 0.07
    vwire metal2 $dlb_x 0 $y_bottom 0.07

    # Drains and tail along the strips, each the same length, the tail between
    # the drains so that it couples to both alike. The drains leave at mirror
    # positions straight above the latch's sources, clear of the metal 2 stubs
    # that take block0's data lines up to their tracks, and the tail down the
    # middle.
    set exit 1.35
    set y_left [expr {$ys+0.6}]
    set y_right [expr {$ys-0.6}]
    foreach y [list $y_left $ys $y_right] {
        hwire metal1 $y $drain_a1 $drain_a2 0.07
    }
    foreach x [list $drain_a1 $drain_a2] { mcon $x $y_left }
    foreach x [list $tail_1 $tail_2] { mcon $x $ys }
    foreach x [list $drain_b1 $drain_b2] { mcon $x $y_right }
    via1 $exit $y_left
    via1 $centre $ys
    via1 [mirror $exit] $y_right
    set ::drain_left_x $exit
    set ::drain_right_x [mirror $exit]
    set ::tail_x $centre

    # The three lines leave downwards across dl's connector. Each also runs
    # up across dlb's, so that the tail's swing at sae kicks both inputs alike.
    foreach x [list $exit $centre [mirror $exit]] {
        vwire metal2 $x $y_right [expr {$y_top + 0.4}] 0.07
    }
    vss_rail -4.9 {0.75 3.4}
}

# TAIL AND LATCH
proc draw_latch {} {
    global tail_w latch_n latch_p precharge_p equal_p centre
    global drain_left_x drain_right_x tail_x

    # tail in two fingers either side of its drain
    set yt -5.9
    set x0 [expr {$tail_x - 0.30 - 0.15 - 0.155}]
    lassign [strip n $x0 $yt $tail_w {c 0.15 c 0.15 c}] ground_1 enable_1 tail enable_2 ground_2
    foreach x [list $ground_1 $ground_2] {
        vwire locali $x $yt -4.9
        mcon $x -4.9
    }
    vwire metal2 $tail_x -2.8 $yt 0.07
    mcon $tail $yt
    via1 $tail $yt
    rect poly [expr {$enable_1-0.075}] -7.065 [expr {$enable_2+0.075}] [expr {$yt-$tail_w/2.0-0.13}]
    poly_contact $tail -6.9
    mcon $tail -6.9
    line sae -6.9

    # n-channel pair, mirrored, source inside
    lassign $latch_n wn ln
    set yn -9.3
    set x0 0.4
    lassign [strip n $x0 $yn $wn [list c $ln c]] out_left gate_left source_left
    lassign [strip n [mirror [expr {$x0 + 0.6 + $ln}]] $yn $wn [list c $ln c]] source_right gate_right out_right
    vwire metal2 $drain_left_x -2.2 $yn 0.07
    hwire metal2 $yn $drain_left_x $source_left 0.07
    mcon $source_left $yn
    via1 $source_left $yn
    vwire metal2 $drain_right_x -3.4 $yn 0.07
    hwire metal2 $yn $drain_right_x $source_right 0.07
    mcon $source_right $yn
    via1 $source_right $yn

    # cross-coupling, each node over the other's gate
    set y_cross_left -11.2
    set y_cross_right -11.7
    set y_jog -12.15
    lassign $latch_p wp lp
    set yp -13.6
    set xp [expr {$gate_left - $lp/2.0 - 0.30}]
    lassign [strip p $xp $yp $wp [list c $lp c]] supply_left - node_left
    lassign [strip p [mirror [expr {$xp + 0.6 + $lp}]] $yp $wp [list c $lp c]] node_right - supply_right
    vwire poly $gate_left $yn $yp [expr {$lp/2.0}]
    vwire poly $gate_right $yn $yp [expr {$lp/2.0}]
    vwire poly $gate_left [expr {$yn - $wn/2.0}] [expr {$y_cross_right - 0.2}] [expr {$ln/2.0}]
    vwire poly $gate_right [expr {$yn - $wn/2.0}] [expr {$y_cross_right - 0.2}] [expr {$ln/2.0}]
    poly_contact $gate_left $y_cross_right v
    poly_contact $gate_right $y_cross_left v
    foreach {out node y_own gate} [list $out_left $node_left $y_cross_left $gate_right $out_right $node_right $y_cross_right $gate_left] {
        vwire locali $out $yn $y_jog
        hwire locali $y_jog $out $node
        vwire locali $node $y_jog $yp
        mcon $out $y_own
        mcon $gate $y_own
        hwire metal1 $y_own $out $gate 0.07
    }
    rect nwell 0 -12.3 $::slice_width -19.0

    # latch precharge and drain equaliser on sae
    set y_pre -15.3
    lassign $precharge_p wq lq
    lassign [strip p $xp $y_pre $wq [list c $lq c]] - pre_left -
    lassign [strip p [mirror [expr {$xp + 0.6 + $lq}]] $y_pre $wq [list c $lq c]] - pre_right -
    lassign $equal_p we le
    lassign [strip p [expr {$centre - $le/2.0 - 0.4}] $y_pre $we [list c0.4 $le c0.4]] equal_left equal_gate equal_right
    foreach x [list $supply_left $supply_right $node_left $node_right] {
        vwire locali $x $yp $y_pre
    }
    set y_bar [expr {$y_pre - $wq/2.0 - 0.13}]
    rect poly [expr {$pre_left-$lq/2.0}] [expr {$y_bar-0.15}] [expr {$pre_right+$lq/2.0}] $y_bar
    set y_sae [expr {$y_bar - 0.25}]
    poly_contact $centre $y_sae
    mcon $centre $y_sae

    # sae comes down both edges, so that each latch node sees the same coupling
    hwire metal1 $y_sae 0.45 [mirror 0.45] 0.07
    foreach x [list 0.45 [mirror 0.45]] {
        via1 $x $y_sae
        via1 $x -6.9
        vwire metal2 $x -6.9 $y_sae 0.07
    }
    foreach x [list $source_left $source_right] e [list $equal_left $equal_right] {
        vwire metal2 $x $yn $y_pre 0.07
        hwire metal2 $y_pre $x $e 0.07
        mcon $e $y_pre
        via1 $e $y_pre
    }
    set y_supply [expr {$y_sae - 0.55}]
    vdd_rail $y_supply [list $centre]
    foreach x [list $supply_left $supply_right] {
        vwire locali $x $y_pre $y_supply
        mcon $x $y_supply
    }
    set ::latch_left_x $node_left
    set ::latch_right_x $node_right
    set ::latch_y $y_pre
    set ::supply_y $y_supply
}

# A strip and its mirror image in the slice's centre line; returns the left one's centres
proc twin {kind x0 y w items} {
    set centres [strip $kind $x0 $y $w $items]
    strip $kind [mirror $::strip_end] $y $w [lreverse $items]
    return $centres
}

# BUFFERS
# Each side inverts its latch node twice, p-channel strip above n-channel,
# set_n (reset_n) outside and the buffer node inside. The first p-channel
# inverter has two fingers, and both sides share the supply contact between
# them on the centre line.
proc draw_buffers {} {
    global buffer_p buffer_n set_p set_n latch_left_x latch_y supply_y centre
    lassign $buffer_p wbp lbp
    lassign $buffer_n wbn lbn
    lassign $set_p wsp lsp
    lassign $set_n wsn lsn
    set yp -17.55
    set yn -20.23
    set x0 0.42
    lassign [twin p $x0 $yp $wsp [list c $lsp c0.34]] set_p_out second supply
    lassign [strip p [expr {$x0 + 0.45}] $yp $wbp [list j0.34 $lbp c $lbp c $lbp c $lbp j0.34]] \
        - first buffer_p_out first_b
    lassign [twin n $x0 $yn $wsn [list c $lsn j0.365]] set_n_out - ground
    lassign [twin n [expr {$x0 + 0.455}] $yn $wbn [list c0.36 $lbn c]] ground - buffer_n_out
    set y_first -16.45
    set y_second -18.8
    set y_ground [expr {$yn - $wsn/2.0 - 0.58}]
    set y_bar [expr {$yp - $wbp/2.0 - 0.13}]
    foreach m {0 1} {
        if {$m} { set f {mirror} } else { set f {expr} }
        set a [$f $first]
        set b [$f $second]
        vwire poly $a $yp $yn 0.075
        vwire poly $b $yp $yn 0.075
        rect poly [expr {min($a, [$f $first_b]) - 0.1}] [expr {$y_bar - 0.15}] [expr {max($a, [$f $first_b]) + 0.1}] $y_bar
        gate_to $a 0.15 $yp $y_first v
        vwire locali [$f $latch_left_x] $latch_y $y_first
        hwire locali $y_first [$f $latch_left_x] $a
        gate_to $b 0.15 $yp $y_second h
        vwire locali [$f $buffer_p_out] $yp $y_second
        vwire locali [$f $buffer_n_out] $yn $y_second
        hwire locali $y_second $b [$f $buffer_p_out]
        mcon [$f $supply] $yp
        vwire metal1 [$f $supply] $yp $supply_y 0.145
        vwire locali [$f $ground] $yn $y_ground
        mcon [$f $ground] $y_ground
        set out [$f $set_p_out]
        mcon $out $yp
        mcon $out $yn
        vwire metal1 $out $yp $yn 0.07
        via1 $out $yn
    }
    mcon $centre $yp
    vwire metal1 $centre $yp $supply_y 0.145
    vss_rail $y_ground [list 1.6 2.55]
    set ::set_x $set_p_out
    set ::set_y $yn
    set ::ground_y $y_ground
}

# NAND SET-RESET LATCH
# q on the left, qb on the right, each fed back over the other's gate. The
# two sides differ in size. The n-channel stacks share their ground contact on
# the centre line, and the hold pfets their supply contact.
proc draw_nand {} {
    global q_pa qb_pa nand_pb q_stack qb_stack set_x set_y ground_y centre
    lassign $q_pa wqa la
    lassign $qb_pa wba -
    lassign $nand_pb wpb lb
    lassign $q_stack wqn ln
    lassign $qb_stack wbn -
    set y_in [expr {$ground_y - 0.55}]
    set yn [expr {$y_in - 0.4 - max($wqn, $wbn)/2.0}]
    set y_cross_q [expr {$yn - max($wqn, $wbn)/2.0 - 0.46}]
    set y_cross_qb [expr {$y_cross_q - 0.5}]
    set y_jog [expr {$y_cross_qb - 0.45}]
    set yp [expr {$y_jog - 0.35 - max($wqa, $wba)/2.0}]
    set y_supply [expr {$yp - max($wqa, $wba)/2.0 - 0.63}]

    # n-channel stacks
    set xn [expr {$centre - 0.18 - 2*$ln - 0.39 - 0.30}]
    lassign [strip n $xn $yn $wqn [list c $ln s0.39 $ln c0.36]] q_n set_gate - hold_q ground
    lassign [strip n [expr {$centre - 0.18}] $yn $wbn [list j0.36 $ln s0.39 $ln c]] - hold_qb - reset_gate qb_n

    # p-channel: q_pa in two fingers, the hold pair, qb_pa in two fingers
    set xp [expr {$centre - 0.155 - 3*$la - 0.34 - 0.31 - 0.30}]
    lassign [strip p $xp $yp $wqa [list c $la c $la j0.34]] q_p1 set_1 supply_1 set_2
    lassign [strip p [expr {$::strip_end - 0.34}] $yp $wpb [list c0.34 $lb c $lb c0.34]] q_p2 - supply_2 - qb_p2
    lassign [strip p [expr {$::strip_end - 0.34}] $yp $wba [list j0.34 $la c $la c]] - reset_2 supply_3 reset_1 qb_p1

    foreach g [list $set_gate $hold_q $hold_qb $reset_gate] {
        vwire poly $g $yn $yp [expr {$ln/2.0}]
    }
    foreach {x1 x2 w} [list $set_1 $set_2 $wqa $reset_2 $reset_1 $wba] {
        set y_bar [expr {$yp - $w/2.0 - 0.13}]
        rect poly [expr {$x1 - $la/2.0}] [expr {$y_bar - 0.15}] [expr {$x2 + $la/2.0}] $y_bar
    }

    # set_n and reset_n from the buffers
    foreach g [list $set_gate $reset_gate] x [list $set_x [mirror $set_x]] {
        gate_to $g $ln $yn $y_in h
        mcon $g $y_in
        vwire metal2 $x $set_y $y_in 0.07
        via1 $x $y_in
        hwire metal1 $y_in $x $g 0.07
    }
    vwire locali $ground $yn $ground_y
    mcon $ground $ground_y

    # q and qb, each from its n-channel drain to both its p-channel drains
    foreach n [list $q_n $qb_n] p1 [list $q_p1 $qb_p1] p2 [list $q_p2 $qb_p2] {
        vwire locali $n $yn $y_jog
        hwire locali $y_jog $p1 $p2
        vwire locali $p1 $y_jog $yp
        vwire locali $p2 $y_jog $yp
    }
    poly_contact $hold_qb $y_cross_q v
    poly_contact $hold_q $y_cross_qb v
    mcon $q_n $y_cross_q
    mcon $hold_qb $y_cross_q
    hwire metal1 $y_cross_q $q_n $hold_qb 0.07
    mcon $qb_n $y_cross_qb
    mcon $hold_q $y_cross_qb
    hwire metal1 $y_cross_qb $hold_q $qb_n 0.07

    foreach x [list $supply_1 $supply_2 $supply_3] {
        vwire locali $x $yp $y_supply
        mcon $x $y_supply
    }
    vdd_rail $y_supply [list $centre]
    set ::nwell_top [expr {$yn - max($wqn, $wbn)/2.0 - 0.41}]
    set ::qb_x $qb_p1
    set ::qb_y $yp
    set ::nand_supply_y $y_supply
}

# OUTPUT STAGE
# Four p-channel fingers around dout on the centre line, and the two n-channel
# fingers under the middle two
proc draw_output {} {
    global out_p out_n qb_x qb_y centre nand_supply_y nwell_top
    lassign $out_p wp lp
    lassign $out_n wn ln
    set yp [expr {$nand_supply_y - 0.55 - $wp/2.0}]
    set y_gate [expr {$yp - $wp/2.0 - 0.55}]
    set yn [expr {$y_gate - 0.425 - $wn/2.0}]
    set y_ground [expr {$yn - $wn/2.0 - 0.525}]
    set x0 [expr {$centre - 0.30 - 0.31 - 2*$lp - 0.155}]
    lassign [strip p $x0 $yp $wp [list c $lp c $lp c $lp c $lp c]] \
        left gate_1 supply_1 gate_2 middle gate_3 supply_2 gate_4 right
    set x0n [expr {$gate_2 - $ln/2.0 - 0.30}]
    lassign [strip n $x0n $yn $wn [list c $ln c0.36 $ln c]] ground_1 - middle_n - ground_2
    foreach g [list $gate_1 $gate_4] {
        vwire poly $g $yp $y_gate [expr {$lp/2.0}]
    }
    foreach g [list $gate_2 $gate_3] {
        vwire poly $g $yp $yn [expr {$ln/2.0}]
    }
    rect poly [expr {$gate_1-0.1}] [expr {$y_gate-0.165}] [expr {$gate_4+0.1}] [expr {$y_gate+0.165}]
    poly_contact $gate_4 $y_gate
    mcon $gate_4 $y_gate
    foreach x [list $supply_1 $supply_2] {
        vwire locali $x $yp $nand_supply_y
        mcon $x $nand_supply_y
    }
    foreach x [list $ground_1 $ground_2] {
        vwire locali $x $yn $y_ground
        mcon $x $y_ground
    }
    vwire locali $middle $yp $yn
    foreach x [list $left $middle $right] { mcon $x $yp }
    hwire metal1 $yp $left $right 0.07
    via1 $left $yp
    set ::dout_x $left
    set ::dout_y [expr {$yp + $::drop}]
    rect nwell 0 $nwell_top $::slice_width $y_gate

    # qb down from the latch
    mcon $qb_x $qb_y
    via1 $qb_x $qb_y
    vwire metal2 $qb_x $qb_y $y_gate 0.07
    via1 $qb_x $y_gate
    hwire metal1 $y_gate $gate_4 $qb_x 0.07
    vss_rail $y_ground [list 1.0 3.15]
    set ::periphery_bottom [expr {$y_ground - 0.15 + $::drop}]
}

# PERIPHERY
# Write driver and sense amplifier below the column's bottom edge at y = 0
proc draw_periphery {} {
    global slice_width centre
    draw_write_driver
    set ::drop -8.2
    draw_pair
    draw_latch
    draw_buffers
    draw_nand
    draw_output
    set ::drop 0.0
    draw_straps 0 $::periphery_bottom

    # joins to the column's supplies
    foreach x [list 0 $slice_width] {
        rect metal2 [expr {$x-0.13}] -0.3 [expr {$x+0.13}] 0
    }
    via2 $centre -0.1
}

# Supply straps in metal 3 and the data line tracks in metal 4
proc draw_straps {top bottom} {
    global slice_width centre track_top track_pitch
    foreach x [list 0 $slice_width] {
        rect metal3 [expr {$x-0.15}] $bottom [expr {$x+0.15}] $top
    }
    rect metal3 [expr {$centre-0.2}] $bottom [expr {$centre+0.2}] $top
    for {set k 0} {$k < 16} {incr k} {
        set y [expr {$track_top - $k*$track_pitch}]
        rect metal4 0 [expr {$y-0.15}] $slice_width [expr {$y+0.15}]
    }
}

# COLUMN SLICE
proc draw_colslice {} {
    global column_centre bl_x blb_x sel_y sel_n_y pre_n_y dl_x dlb_x centre
    fresh colslice
    getcell column child 0 0 parent 0 0
    identify xcolumn
    draw_periphery
    pin bl metal2 $bl_x 4.6
    pin blb metal2 $blb_x 4.6
    pin dl metal2 $dl_x -1.0
    pin dlb metal2 $dlb_x -1.0
    for {set row 0} {$row < 16} {incr row} {
        pin wl$row metal1 $column_centre [word_line_y $row]
    }
    foreach {name y} [list sel $sel_y sel_n $sel_n_y pre_n $pre_n_y] {
        pin $name metal1 1.5 $y
    }
    label_at din metal2 $::din_x [expr {$::din_y + 0.1}]
    label_at dout metal2 $::dout_x $::dout_y
    pin vdd metal3 $centre -0.5
    pin vss metal3 0.05 -0.5
}

# Metal 3 to metal 4. Magic cuts via3 only where it is drawn at least
# 0.32 um square, larger than common.tcl's via3 procedure draws it.
proc track_via {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

# BLOCK 0
# Eight slices abutted, odd ones mirrored. Slice b's data lines step out to
# clear the edge strap and rise to tracks 2b and 2b+1.
set track_via_x 0.8
proc draw_block0 {} {
    global slice_width dl_x track_top track_pitch track_via_x column_centre sel_y sel_n_y pre_n_y
    fresh block0
    for {set b 0} {$b < 8} {incr b} {
        set x0 [expr {$b*$slice_width}]
        if {$b % 2 == 0} {
            getcell colslice child 0 0 parent [um $x0] 0
            set side 1
            set left $x0
        } else {
            getcell colslice h child 0 0 parent [um [expr {$x0 + $slice_width}]] 0
            set side -1
            set left [expr {$x0 + $slice_width}]
        }
        identify xslice$b
        set true_y [expr {$track_top - 2*$b*$track_pitch}]
        set complement_y [expr {$true_y - $track_pitch}]
        foreach {line via y} [list $dl_x $track_via_x $true_y [mirror $dl_x] [mirror $track_via_x] $complement_y] {
            set line_x [expr {$left + $side*$line}]
            set via_x [expr {$left + $side*$via}]
            set outer [expr {$line_x - $side*($via > $line ? 0.15 : -0.15)}]
            set inner [expr {$via_x + $side*($via > $line ? 0.19 : -0.19)}]
            rect metal2 [expr {min($outer,$inner)}] [expr {$y-0.19}] [expr {max($outer,$inner)}] [expr {$y+0.19}]
            via2 $via_x $y
            vwire metal3 $via_x [expr {$y-0.16}] [expr {$y+0.16}] 0.19
            track_via $via_x $y
        }
        set bit [expr {$left + $side*$::bl_x}]
        set complement [expr {$left + $side*$::blb_x}]
        pin bl$b metal2 $bit 4.6
        pin blb$b metal2 $complement 4.6
        pin din$b metal2 [expr {$left + $side*$::din_x}] [expr {$::din_y + 0.1}]
        pin dout$b metal2 [expr {$left + $side*$::dout_x}] $::dout_y
        pin dl$b metal4 0.15 $true_y
        pin dlb$b metal4 0.15 $complement_y
    }
    for {set row 0} {$row < 16} {incr row} {
        pin wl$row metal1 $column_centre [word_line_y $row]
    }
    foreach {name y} [list sel $sel_y sel_n $sel_n_y pre_n $pre_n_y wen -1.0 sae -15.1] {
        pin $name metal1 1.5 $y
    }
    pin vdd metal3 [expr {$slice_width/2}] -0.5
    pin vss metal3 0.05 -0.5
}

# OUTPUT
draw_bitcell
draw_column
draw_colslice
draw_block0
file mkdir build/gds
foreach cell {colslice block0} {
    load $cell
    gds write build/gds/$cell.gds
}
quit -noprompt
