# COLUMN
# Block 1's column at the cell's pitch: mux and precharge below the cells,
# taps at both ends of the cell rows. The left half serves bl and the right
# half blb, mirrored about the column's centre line.
set layout_dir [file dirname [file normalize [info script]]]
if {[info procs fet] eq ""} { source [file join $layout_dir common.tcl] }
if {[info procs draw_bitcell] eq ""} { source [file join $layout_dir bitcell.tcl] }

set column_centre [expr {$bit_width/2}]
set bl_x 0.485
set blb_x [expr {$bit_width-$bl_x}]
set column_dl_x $bl_x
set column_dlb_x $blb_x

# rows of the periphery, bottom edge at y = 0
set sel_y 0.45
set mux_n_y 1.225
set vss_rail_y 1.225
set dl_strap_y 1.75
set bl_strap_y 2.25
set mux_p_y 2.8
set vdd_rail_y 2.8
set sel_n_y 3.62
set pre_n_y 4.2
set equal_strap_y 5.0
set pull_vdd_y 5.8
set well_bottom 2.12
set well_top 6.23

set array_bottom 7.25
set array_top [expr {$array_bottom + 16*$bit_height}]
set column_height [expr {$array_top + 1.0}]

# Substrate taps sit just inside the column so that a lone column stays within its pitch
set tap_inset 0.205
set bottom_tap_y [expr {$array_bottom - 0.63}]
set top_tap_y [expr {$array_top + 0.615}]

proc mirror_x {x} {
    return [expr {$::bit_width - $x}]
}

# Lines that cross the whole column stop exactly at its edges
proc across {layer y half} {
    rect $layer 0 [expr {$y-$half}] $::bit_width [expr {$y+$half}]
}

proc word_line_y {row} {
    return [expr {$::array_bottom + $row*$::bit_height + 0.55}]
}

proc draw_cells {} {
    global bit_height array_bottom
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            getcell bitcell child 0 0 parent 0 [um [expr {$array_bottom + $row*$bit_height}]]
        } else {
            getcell bitcell v child 0 0 parent 0 [um [expr {$array_bottom + ($row+1)*$bit_height}]]
        }
        identify xcell$row

        # Magic moves a label to metal 2 unless the parent cell holds metal 1 under it.
        pin wl$row metal1 $::column_centre [word_line_y $row]
    }
}

# Substrate taps at both edges and an n-well tap on the cells' well strip
proc draw_end_taps {} {
    global bit_width array_bottom array_top bottom_tap_y top_tap_y tap_inset column_centre column_height well_top
    foreach y [list $bottom_tap_y $top_tap_y] {
        foreach {edge x} [list 0 $tap_inset $bit_width [mirror_x $tap_inset]] {
            rail_tap p $x $y
            hwire metal1 $y $edge $x 0.145
            via1 $edge $y
        }
    }
    rail_tap n $column_centre $top_tap_y
    via1 $column_centre $top_tap_y

    # The cells' well strip runs on into the precharge well below and to the top edge.
    rect nwell 1.34 [expr {$well_top - 0.1}] 2.81 [expr {$array_bottom - 0.2}]
    rect nwell 1.34 [expr {$array_top + 0.2}] 2.81 $column_height
}

proc draw_mux {{cell column}} {
    global bit_width column_centre bl_x sel_y mux_n_y vss_rail_y dl_strap_y bl_strap_y mux_p_y vdd_rail_y sel_n_y
    set gate_x [expr {$bl_x + 0.22}]
    foreach side {left right} {
        set gate [expr {$side eq "left" ? $gate_x : [mirror_x $gate_x]}]
        set bit [expr {$side eq "left" ? $bl_x : [mirror_x $bl_x]}]
        set data [expr {$side eq "left" ? $gate_x + 0.22 : [mirror_x [expr {$gate_x + 0.22}]]}]
        fet $cell nfet $gate $mux_n_y 1.0 0.15 1 0 1
        fet $cell pfet $gate $mux_p_y 1.0 0.15 1 1 0
        mcon $gate $sel_y
        mcon $gate $sel_n_y

        # Both devices' terminals are joined in local interconnect between the rows.
        vwire locali $bit $mux_n_y $mux_p_y
        vwire locali $data $mux_n_y $mux_p_y
        mcon $bit $bl_strap_y
        via1 $bit $bl_strap_y
        mcon $data $dl_strap_y
        hwire metal1 $dl_strap_y $bit $data 0.145
        via1 $bit $dl_strap_y
    }
    across metal1 $sel_y 0.145
    across metal1 $sel_n_y 0.145

    # substrate tap on the ground rail, well tap on the supply rail
    across metal1 $vss_rail_y 0.145
    rail_tap p $column_centre $vss_rail_y
    via1 0 $vss_rail_y
    via1 $bit_width $vss_rail_y
    across metal1 $vdd_rail_y 0.145
    rail_tap n $column_centre $vdd_rail_y
    via1 $column_centre $vdd_rail_y
}

proc draw_precharge {{cell column}} {
    global bit_width column_centre bl_x pre_n_y equal_strap_y pull_vdd_y
    set pull_y [expr {$pre_n_y + 0.32 + 0.75}]
    set equal_y [expr {$pre_n_y + 0.32 + 0.5}]
    set gate_x [expr {$bl_x + 0.22}]
    fet $cell pfet $gate_x $pull_y 1.5 0.15 1 0 1
    fet $cell pfet [mirror_x $gate_x] $pull_y 1.5 0.15 1 0 1
    fet $cell pfet $column_centre $equal_y 1.0 0.15 1 0 1
    foreach x [list $gate_x [mirror_x $gate_x] $column_centre] {
        mcon $x $pre_n_y
    }
    across metal1 $pre_n_y 0.145

    # bitlines to the pull-ups and the equaliser
    set equal_left [expr {$column_centre - 0.22}]
    foreach {bit equal} [list $bl_x $equal_left [mirror_x $bl_x] [mirror_x $equal_left]] {
        mcon $bit $equal_strap_y
        via1 $bit $equal_strap_y
        mcon $equal $equal_strap_y
        hwire metal1 $equal_strap_y $bit $equal 0.145
    }

    # pull-up sources on a supply rail
    foreach x [list [expr {$gate_x + 0.22}] [mirror_x [expr {$gate_x + 0.22}]]] {
        mcon $x $pull_vdd_y
    }
    across metal1 $pull_vdd_y 0.145
    via1 $column_centre $pull_vdd_y
}

# The kit's generators give each pfet a well of its own, wider on the gate
# contact's side, whose notches break the well spacing rules, so the
# periphery's well is redrawn as one block.
proc draw_periphery_well {} {
    global bit_width array_bottom well_bottom well_top
    box values [um -1] [um -1] [um [expr {$bit_width+1}]] [um [expr {$array_bottom-0.4}]]
    erase nwell
    rect nwell 0 $well_bottom $bit_width $well_top
    draw_end_taps
}

# Bitlines come down to the mux, data lines leave it on the same tracks
proc draw_line_straps {} {
    global bl_x blb_x bl_strap_y dl_strap_y array_bottom
    foreach x [list $bl_x $blb_x] {
        vwire metal2 $x $bl_strap_y $array_bottom 0.13
        rect metal2 [expr {$x-0.13}] 0 [expr {$x+0.13}] $dl_strap_y
    }
}

proc draw_column {} {
    global bit_width column_centre bl_x blb_x bl_strap_y dl_strap_y array_bottom array_top \
        top_tap_y column_height well_bottom well_top sel_y sel_n_y pre_n_y
    fresh column
    draw_cells
    draw_mux
    draw_precharge

    draw_periphery_well

    # METAL 2
    # Lines that reach the bottom edge stop exactly on it.
    draw_line_straps
    foreach x [list 0 $column_centre $bit_width] {
        rect metal2 [expr {$x-0.13}] 0 [expr {$x+0.13}] $top_tap_y
    }

    # PORTS
    label_at bl metal2 $bl_x 4.6
    label_at blb metal2 $blb_x 4.6
    label_at dl metal2 $bl_x 0.2
    label_at dlb metal2 $blb_x 0.2
    label_at vdd metal2 $column_centre 0.2
    label_at vss metal2 0 0.2
    label_at sel metal1 1.5 $sel_y
    label_at sel_n metal1 1.5 $sel_n_y
    label_at pre_n metal1 1.5 $pre_n_y
}
