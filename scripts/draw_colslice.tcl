# GEOMETRY HELPERS
set width 7.0
set cell_height 4.2

# Everything drawn while drop is set lands that much lower. The sense
# amplifier's latch, buffers and output sit sense_drop below the coordinates
# written for them, to give the input pair room.
set drop 0.0
set sense_drop 0.7

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um [expr {$y1+$::drop}]] [um $x2] [um [expr {$y2+$::drop}]]
    paint $layer
}

proc label_at {name layer x y} {
    set y [expr {$y+$::drop}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

proc mcon {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Tap of 0.41 um square with its contact and a local interconnect pad
proc tap {kind x y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff [expr {$x-0.205}] [expr {$y-0.205}] [expr {$x+0.205}] [expr {$y+0.205}]
    rect $cut [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}

# Tap on a rail, tied up through a contact
proc rail_tap {kind x y} {
    tap $kind $x $y
    mcon $x $y
}

# Wires of a given layer and width, horizontal or vertical
proc hwire {layer y x1 x2 {half 0.085}} {
    rect $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]
}
proc vwire {layer x y1 y2 {half 0.085}} {
    rect $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]
}

# Poly contact with its pad of local interconnect
proc poly_contact {x y {along h}} {
    rect poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    if {$along eq "h"} {
        rect locali [expr {$x-0.2}] [expr {$y-0.085}] [expr {$x+0.2}] [expr {$y+0.085}]
    } else {
        rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    }
}

# Local interconnect up to metal 3
proc stack {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# A cell of that name left on disk must not leak into the drawing
proc fresh {name} {
    load $name -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# DEVICES
# The kit's generators draw at the origin, so each device is drawn into a
# cell of its own, placed with its gate centre at (xg, yg) and flattened in place.
set device_count 0
proc fet {cell kind xg yg w l {nf 1} {topc 0} {botc 0}} {
    set gate_to_contact [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set top [expr {$topc ? $gate_to_contact + 0.165 : 0.13}]
    set bottom [expr {$botc ? $gate_to_contact + 0.165 : 0.13}]
    set shift [expr {($top - $bottom) / 2.0}]
    set yg [expr {$yg+$::drop}]
    set name device[incr ::device_count]
    fresh $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $parameters
    load $cell
    box values [um $xg] [um $yg] [um $xg] [um $yg]
    getcell $name child 0 0 parent [um $xg] [um [expr {$yg + $shift}]]
    identify $name
    flatten -doinplace $name
}

# BITCELL
# Cross-coupling runs in local interconnect and poly, so metal 1 holds only
# the rails and the word line. The cell is mirrored on every other row.
proc draw_bitcell {} {
    global width cell_height
    set w $width
    set h $cell_height
    fresh bitcell
    set yn 1.215
    set yp 2.91

    fet bitcell nfet 1.0 $yn 0.42 0.15 1 0 1
    fet bitcell nfet 2.3 $yn 0.84 0.15
    fet bitcell pfet 2.3 $yp 0.42 0.25
    fet bitcell nfet [expr {$w-1.0}] $yn 0.42 0.15 1 0 1
    fet bitcell nfet [expr {$w-2.3}] $yn 0.84 0.15
    fet bitcell pfet [expr {$w-2.3}] $yp 0.42 0.25

    # rails and word line
    rect metal1 0 0 $w 0.17
    rect metal1 0 [expr {$h-0.17}] $w $h
    rect metal1 0 0.615 $w 0.845
    mcon 1.0 0.73
    mcon [expr {$w-1.0}] 0.73
    rect nwell 0 2.3 $w $h

    foreach side {left right} {
        if {$side eq "left"} {
            set s 1; set x0 0.0; set pad_y 1.95; set cross_y 2.35
        } else {
            set s -1; set x0 $w; set pad_y 2.35; set cross_y 1.95
        }
        set gate [expr {$x0 + $s*2.3}]
        set node [expr {$x0 + $s*2.08}]
        set pad [expr {$x0 + $s*3.0}]
        set pad_other [expr {$x0 + $s*4.0}]
        set ground [expr {$x0 + $s*2.52}]
        set supply [expr {$x0 + $s*2.57}]
        set bit [expr {$x0 + $s*0.78}]

        # inverter gate, its stub and contact
        rect poly [expr {$gate-0.075}] 1.6 [expr {$gate+0.075}] 2.75
        rect poly [expr {$gate-0.125}] [expr {$pad_y-0.075}] [expr {$gate+0.125}] 2.75
        rect poly $gate [expr {$pad_y-0.075}] $pad [expr {$pad_y+0.075}]
        rect poly [expr {$pad-0.165}] [expr {$pad_y-0.165}] [expr {$pad+0.165}] [expr {$pad_y+0.165}]
        rect pc [expr {$pad-0.085}] [expr {$pad_y-0.085}] [expr {$pad+0.085}] [expr {$pad_y+0.085}]
        rect locali [expr {$pad-0.2}] [expr {$pad_y-0.085}] [expr {$pad+0.2}] [expr {$pad_y+0.085}]

        # storage node: drains, access source, and across to the other gate
        rect locali [expr {$node-0.085}] 0.775 [expr {$node+0.085}] 3.14
        rect locali [expr {$node-$s*0.135}] 2.68 $node 3.14
        rect locali [expr {$x0 + $s*1.22}] 1.13 $node 1.30
        rect locali $node [expr {$cross_y-0.085}] [expr {$pad_other+$s*0.2}] [expr {$cross_y+0.085}]

        # ground
        tap p $ground 0.205
        rect locali [expr {$ground-0.085}] 0 [expr {$ground+0.085}] 0.9
        mcon $ground 0.205
        rect metal1 [expr {$ground-0.145}] 0 [expr {$ground+0.145}] 0.35

        # supply
        tap n $supply 3.75
        rect locali [expr {$supply-0.085}] 3.0 [expr {$supply+0.085}] 3.915
        mcon $supply 3.75
        rect metal1 [expr {$supply-0.145}] 3.75 [expr {$supply+0.145}] $h

        # bitline
        mcon $bit $yn
        via1 $bit $yn
        rect metal2 [expr {$bit-0.16}] 0 [expr {$bit+0.16}] $h
    }
    label_at q locali 2.08 1.6
    label_at qb locali [expr {$w-2.08}] 1.6
}

# COLUMN SLICE
# The array sits above y = 0 and the periphery below it, from precharge at the
# top down to the sense amplifier's output. Ground and supply rails are metal 1
# across the whole width, joined by metal 2 straps at the two edges.
set vdd_strap 0.22
set vss_strap [expr {$width - 0.22}]
set track_top -8.0
set track_pitch 0.7

proc mirror {side x} {
    global width
    return [expr {$side eq "left" ? $x : $width - $x}]
}

# Lines that cross the whole slice stop exactly at its edges
proc across {layer y half} {
    global width
    rect $layer 0 [expr {$y-$half}] $width [expr {$y+$half}]
}

proc rail {y} {
    across metal1 $y 0.15
}

proc draw_array {} {
    global width cell_height
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            getcell bitcell child 0 0 parent 0 [um [expr {$row*$cell_height}]]
        } else {
            getcell bitcell v child 0 0 parent 0 [um [expr {($row+1)*$cell_height}]]
        }
        identify xcell$row
        set y [expr {$row % 2 == 0 ? $row*$cell_height + 0.73 : ($row+1)*$cell_height - 0.73}]
        across metal1 $y 0.115
        label_at wl$row metal1 [expr {$width/2}] $y
    }
}

proc draw_precharge_and_mux {} {
    global width
    set w $width
    rect nwell 0 -5.1 $w -0.15
    rail -0.55
    rail_tap n 1.22 -0.55
    rail_tap n [expr {$w-1.22}] -0.55

    # precharge and equaliser, gates on pre_n
    fet colslice pfet 1.0 -1.8 1.5 0.15 1 0 1
    fet colslice pfet 3.5 -2.05 1.0 0.15 1 0 1
    fet colslice pfet [expr {$w-1.0}] -1.8 1.5 0.15 1 0 1
    vwire locali 1.22 -1.0 -0.55
    vwire locali [expr {$w-1.22}] -1.0 -0.55
    hwire locali -2.87 1.0 [expr {$w-1.0}]
    stack 3.5 -2.87
    across metal3 -2.87 0.15
    label_at pre_n metal3 1.8 -2.87
    mcon 0.78 -1.7
    via1 0.78 -1.7
    hwire metal1 -1.7 0.78 3.28 0.145
    mcon 3.28 -1.7
    mcon [expr {$w-0.78}] -2.2
    via1 [expr {$w-0.78}] -2.2
    hwire metal1 -2.2 3.72 [expr {$w-0.78}] 0.145
    mcon 3.72 -2.2

    # mux p-channel pair, gates on sel_n
    fet colslice pfet 1.0 -3.9 1.0 0.15 1 0 1
    fet colslice pfet [expr {$w-1.0}] -3.9 1.0 0.15 1 0 1
    hwire locali -4.72 1.0 [expr {$w-1.0}]
    stack 3.5 -4.72
    across metal3 -4.72 0.15
    label_at sel_n metal3 1.8 -4.72

    # mux n-channel pair, gates on sel
    fet colslice nfet 1.0 -6.0 1.0 0.15 1 0 1
    fet colslice nfet [expr {$w-1.0}] -6.0 1.0 0.15 1 0 1
    hwire locali -6.775 1.0 [expr {$w-1.0}]
    stack 3.5 -6.775
    across metal3 -6.775 0.15
    label_at sel metal3 1.8 -6.775
    rail -7.3
    rail_tap p 2.0 -7.3
    rail_tap p [expr {$w-2.0}] -7.3

    foreach side {left right} {
        set bit [mirror $side 0.78]
        set data [mirror $side 1.22]
        set line [mirror $side 2.6]
        foreach y {-3.65 -5.75} {
            mcon $bit $y
            via1 $bit $y
        }
        foreach y {-4.15 -6.25} {
            mcon $data $y
            hwire metal1 $y $data $line 0.145
            via1 $line $y
        }
    }
    vwire metal2 0.78 -5.75 $::array_top 0.16
    vwire metal2 [expr {$w-0.78}] -5.75 $::array_top 0.16
    label_at bl metal2 0.78 -1.0
    label_at blb metal2 [expr {$w-0.78}] -1.0
}

proc draw_tracks {} {
    global width track_top track_pitch
    for {set k 0} {$k < 16} {incr k} {
        across metal3 [expr {$track_top - $k*$track_pitch}] 0.15
    }
}

proc draw_write_driver {} {
    global width
    set w $width

    # din inverter
    rect nwell 0 -20.35 $w -18.36
    rail -18.75
    rail_tap n 3.72 -18.75
    fet colslice pfet 3.5 -19.67 0.84 0.15
    fet colslice nfet 3.5 -21.11 0.42 0.15
    rect poly 3.425 -20.2 3.575 -20.8
    rect poly 3.5 -20.625 3.95 -20.475
    poly_contact 3.95 -20.55
    vwire locali 3.72 -19.67 -18.75
    vwire locali 3.28 -19.67 -21.11
    vwire locali 3.72 -21.11 -21.75
    mcon 3.72 -21.75
    rail -21.75
    rail_tap p 2.0 -21.75
    rail_tap p 5.0 -21.75

    # pull-down stacks, wen on top, data at the bottom
    fet colslice nfet 0.9 -23.6 2.0 0.15 1 0 1
    fet colslice nfet 1.95 -23.6 2.0 0.15 1 1 0
    fet colslice nfet 5.05 -23.6 2.0 0.15 1 1 0
    fet colslice nfet 6.1 -23.6 2.0 0.15 1 0 1
    hwire locali -23.6 1.12 1.73
    hwire locali -23.6 5.27 5.88
    vwire locali 0.68 -23.0 -21.75
    vwire locali 6.32 -23.0 -21.75
    mcon 0.68 -21.75
    mcon 6.32 -21.75
    hwire locali -22.325 1.3 5.05
    stack 1.3 -22.325
    across metal3 -22.325 0.15
    label_at wen metal3 [expr {$w/2}] -22.325
    mcon 2.17 -23.6
    hwire metal1 -23.6 2.17 2.6 0.145
    via1 2.6 -23.6
    mcon 4.83 -23.6
    hwire metal1 -23.6 4.4 4.83 0.145
    via1 4.4 -23.6

    # din_n to the left data gate, din to the right one
    mcon 3.28 -21.11
    via1 3.28 -21.11
    vwire metal2 3.28 -21.11 -24.875 0.1
    via1 3.28 -24.875
    hwire metal1 -24.875 0.9 3.28 0.145
    mcon 0.9 -24.875
    mcon 3.95 -20.55
    via1 3.95 -20.55
    vwire metal2 3.95 -20.55 -24.875 0.1
    via1 3.95 -24.875
    hwire metal1 -24.875 3.95 6.1 0.145
    mcon 6.1 -24.875
    label_at din metal2 3.95 -22.8
}

proc draw_sense_amp {} {
    global width sense_drop
    set w $width
    set yt -27.5
    set yb -31.3

    # INPUT PAIR
    # Cross-coupled quad of two strips, B then A above and A then B below, so
    # that the pair is common-centroid and its mirror image about the slice's
    # centre line exchanges dl and dlb. The strips share the tail column.
    rail -25.425
    rail_tap p 2.3 -25.425
    rail_tap p 4.7 -25.425
    fet colslice nfet 3.5 $yt 2.0 0.3 2 1 0
    fet colslice nfet 3.5 $yb 2.0 0.3 2 0 0
    vwire locali 3.5 $yt -34.1

    # Dummy gates are poly only and sit on vss. A diffusion dummy tied to its
    # drain made Magic count that drain's diffusion twice.
    foreach side {left right} {
        set x [mirror $side 2.53]
        rect poly [expr {$x-0.15}] [expr {$yb-0.9}] [expr {$x+0.15}] -26.2
        poly_contact $x -26.2 v
        set tap [mirror $side 2.3]
        rect locali [expr {min($x,$tap)-0.085}] -26.15 [expr {max($x,$tap)+0.085}] -25.5
    }

    # data lines step out to clear the drain crossing
    set ypad [expr {$yb-1.4}]
    foreach side {left right} {
        set track [mirror $side 2.6]
        set line [mirror $side 2.2]
        vwire metal2 $track -4.15 -25.0 0.1
        hwire metal2 -25.0 $track $line 0.1
        vwire metal2 $line -25.0 $ypad 0.1
    }
    label_at dl metal2 2.6 -6.9
    label_at dlb metal2 4.4 -6.9

    # Upper gates. The data lines cross here, away from the latch, dl over
    # the top in metal 1 and dlb along the pads in metal 2.
    set ytop [expr {$yt+1.275}]
    set yover [expr {$ytop+0.4}]
    via1 2.2 $ytop
    vwire metal1 2.2 $ytop $yover 0.07
    hwire metal1 $yover 2.2 3.795 0.07
    vwire metal1 3.795 $yover $ytop 0.07
    mcon 3.795 $ytop
    hwire metal2 $ytop 3.205 4.8 0.1
    via1 3.205 $ytop
    mcon 3.205 $ytop

    # lower gates, jogged out to pads that clear the tail column
    foreach side {left right} {
        set gate [mirror $side 3.205]
        set pad [mirror $side 2.9]
        set line [mirror $side 2.2]
        rect poly [expr {$gate-0.15}] $ypad [expr {$gate+0.15}] [expr {$yb-1.0}]
        poly_contact $pad $ypad v
        mcon $pad $ypad
        via1 $line $ypad
        hwire metal1 $ypad $line $pad 0.07
    }

    # Drains cross between the strips. Each runs in metal 2 out of its upper
    # column and in metal 1 into its lower one, the same shape mirrored, with
    # drain_left one step lower so that the two meet only where they cross.
    # Every column reaches into the gap equally far, whichever level it is
    # tapped at.
    set ystep 0.46
    set ydrop 0.92
    set yfirst [expr {($yt+$yb)/2+($ystep+$ydrop)/2}]
    foreach {side y} [list left $yfirst right [expr {$yfirst-$ystep}]] {
        set upper [mirror $side 2.91]
        set turn [mirror $side 3.7]
        set lower [mirror $side 4.09]
        set ylow [expr {$y-$ydrop}]
        vwire locali $upper $yt [expr {$yfirst-$ystep}]
        vwire locali $lower $yb [expr {$yfirst-$ydrop}]
        mcon $upper $y
        via1 $upper $y
        hwire metal2 $y $upper $turn 0.07
        via1 $turn $y
        vwire metal1 $turn $y $ylow 0.07
        hwire metal1 $ylow $turn $lower 0.07
        mcon $lower $ylow
    }

    # tail down to its device
    mcon 3.5 -34.1
    via1 3.5 -34.1
    vwire metal2 3.5 -34.1 [expr {-40.2-$sense_drop}] 0.1

    # LATCH
    # n-channel pair beside the input pair, two fingers each on a shared
    # source, so that the pair's drains carry the least diffusion. The
    # p-channel pair and the precharge sit below.
    set yln -29.3
    set yupper [expr {$ypad-0.45}]
    set ylower [expr {$yupper-0.5}]
    foreach side {left right} {
        set xc [mirror $side 1.37]
        fet colslice nfet $xc $yln 1.5 0.5 2
        set source_y -30.6
        vwire locali $xc $yln $source_y
        mcon $xc $source_y
        set drain [mirror $side 2.91]
        hwire metal1 $source_y $xc $drain 0.07
        mcon $drain $source_y

        # gates joined below, down to the p-channel gate
        set gate_lo [mirror $side 0.725]
        set gate_hi [mirror $side 2.015]
        rect poly [expr {min($gate_lo,$gate_hi)}] -30.45 [expr {max($gate_lo,$gate_hi)}] -30.18
        set xg [mirror $side 1.165]
        rect poly [expr {$xg-0.075}] [expr {-33.3-$sense_drop}] [expr {$xg+0.075}] -30.45

        # drains joined above, down to the crossing and the p-channel drain
        set outer [mirror $side 0.58]
        set inner [mirror $side 2.16]
        foreach x [list $outer $inner] { vwire locali $x $yln -28.2 }
        hwire locali -28.2 $outer $inner
        vwire locali $outer $yln $yupper
        vwire locali [mirror $side 1.385] $yupper [expr {-33.4-$sense_drop}]
        mcon [mirror $side 1.385] $yupper
    }

    # Latch crossing, twisted: each node runs on the upper track on its own
    # side and on the lower track on the far side, so that both see the same
    # neighbours. latch_right bridges over latch_left in metal 2, and
    # latch_left carries the same via pads.
    mcon 0.58 $yupper
    hwire metal1 $yupper 0.58 3.2 0.07
    vwire metal1 3.2 $yupper $ylower 0.07
    hwire metal1 $ylower 3.2 4.2 0.07
    via1 3.2 $yupper
    via1 4.2 $ylower
    mcon 6.42 $yupper
    hwire metal1 $yupper 3.8 6.42 0.07
    via1 3.8 $yupper
    vwire metal2 3.8 $yupper $ylower 0.07
    hwire metal2 $ylower 2.8 3.8 0.07
    via1 2.8 $ylower
    foreach side {left right} {
        set pad [mirror $side 2.8]
        set gate [mirror $side 1.165]
        poly_contact $pad $ylower
        mcon $pad $ylower
        rect poly [expr {min($pad,$gate)}] [expr {$ylower-0.075}] [expr {max($pad,$gate)}] [expr {$ylower+0.075}]
    }

    set ::drop [expr {-$sense_drop}]
    set ylp -34.335
    set ypc -35.125
    rect nwell 0 -38.1 $w -32.65
    foreach side {left right} {
        set xg [mirror $side 1.165]
        fet colslice pfet $xg $ylp 2.0 0.15
        fet colslice pfet [mirror $side 2.3] $ypc 0.42 0.15 1 0 1
        hwire locali -35.1 [mirror $side 1.385] [mirror $side 2.08]
        set supply [mirror $side 0.945]
        mcon $supply -34.6
        vwire metal1 $supply -34.6 -36.35 0.145
        mcon [mirror $side 2.52] $ypc
        vwire metal1 [mirror $side 2.52] $ypc -36.35 0.145
        mcon [mirror $side 1.6] -35.1
        via1 [mirror $side 1.6] -35.1
        vwire metal2 [mirror $side 1.6] -35.1 -38.2 0.1
    }

    # sense enable to the precharge gates and down to the tail
    hwire locali -35.655 2.3 4.7
    stack 3.0 -35.655
    stack 4.0 -35.655
    across metal3 -35.655 0.15
    label_at sae metal3 [expr {$w/2}] -35.655
    rail -36.35
    foreach x {0.68 1.98 5.02 6.32} { rail_tap n $x -36.35 }

    # BUFFERS AND TAIL
    set ybp -37.32
    foreach side {left right} {
        fet colslice pfet [mirror $side 0.9] $ybp 0.84 0.15
        fet colslice nfet [mirror $side 0.9] -39.31 0.42 0.15
        fet colslice pfet [mirror $side 2.2] $ybp 0.84 0.15
        fet colslice nfet [mirror $side 2.2] -39.52 0.84 0.15
        foreach x {0.9 2.2} {
            set xg [mirror $side $x]
            rect poly [expr {$xg-0.075}] -37.8 [expr {$xg+0.075}] -39.05
        }
        foreach x {0.68 1.98} {
            vwire locali [mirror $side $x] $ybp -36.35
        }
        vwire locali [mirror $side 0.68] -39.31 -42.25
        vwire locali [mirror $side 1.98] -39.52 -42.25

        # latch node to the buffer gate
        poly_contact [mirror $side 0.9] -38.2
        hwire locali -38.2 [mirror $side 0.9] [mirror $side 1.6]
        mcon [mirror $side 1.6] -38.2
        via1 [mirror $side 1.6] -38.2

        # buffer output to the set gate
        set buffer [mirror $side 1.12]
        mcon $buffer $ybp
        mcon $buffer -39.31
        vwire metal1 $buffer $ybp -39.31 0.07
        hwire metal1 -38.8 $buffer [mirror $side 2.8] 0.145
        rect poly [expr {min([mirror $side 2.2],[mirror $side 2.8])}] -38.875 [expr {max([mirror $side 2.2],[mirror $side 2.8])}] -38.725
        poly_contact [mirror $side 2.8] -38.8 v
        mcon [mirror $side 2.8] -38.8

        # set_n, reset_n down to the NAND gates
        set out [mirror $side 2.42]
        vwire locali $out $ybp -39.52
        mcon $out -39.52
        via1 $out -39.52
        vwire metal2 $out -39.52 -42.25 0.1
        hwire metal2 -42.25 $out [mirror $side 1.6] 0.1
        vwire metal2 [mirror $side 1.6] -42.25 -44.07 0.1
    }

    # Tail in two fingers either side of its drain, so that it mirrors onto
    # itself, with one poly bar across both gates for sae
    foreach x {3.28 3.72} {
        fet colslice nfet $x -40.2 1.0 0.15
        rect pc [expr {$x-0.085}] -39.49 [expr {$x+0.085}] -39.32
    }
    rect poly 3.115 -39.58 3.885 -39.235
    rect locali 3.115 -39.49 3.885 -39.32
    vwire locali 3.5 -39.405 -35.655
    mcon 3.5 -40.2
    via1 3.5 -40.2
    foreach x {3.06 3.94} { vwire locali $x -40.2 -42.25 }
    rail -42.25
    foreach x {0.68 1.98 3.06 3.94 5.02 6.32} { rail_tap p $x -42.25 }

    # NAND SET-RESET LATCH
    set ycn -43.2
    set ycp -45.625
    rect nwell 0 -50.45 $w -44.0
    foreach side {left right} {
        if {$side eq "left"} {
            set cross_pad 3.0; set cross_y -44.87; set node_y -44.47
        } else {
            set cross_pad 4.0; set cross_y -44.47; set node_y -44.87
        }
        foreach x {1.0 2.2} {
            set xg [mirror $side $x]
            fet colslice nfet $xg $ycn 0.84 0.15
            fet colslice pfet $xg $ycp 0.84 0.15
            rect poly [expr {$xg-0.075}] -43.7 [expr {$xg+0.075}] -45.15
        }
        hwire locali $ycn [mirror $side 1.22] [mirror $side 1.98]
        hwire locali $ycp [mirror $side 1.22] [mirror $side 1.98]
        vwire locali [mirror $side 2.42] $ycn -42.25
        mcon [mirror $side 2.42] -42.25
        foreach x {0.78 2.42} {
            vwire locali [mirror $side $x] $ycp -46.7
        }

        # set input
        rect poly [expr {min([mirror $side 1.0],[mirror $side 1.6])}] -44.145 [expr {max([mirror $side 1.0],[mirror $side 1.6])}] -43.995
        poly_contact [mirror $side 1.6] -44.07
        mcon [mirror $side 1.6] -44.07
        via1 [mirror $side 1.6] -44.07

        # output node: n drain up through metal 1 to the p drains
        set outer [mirror $side 0.78]
        mcon $outer $ycn
        vwire metal1 $outer $ycn $ycp 0.07
        hwire metal1 $ycp $outer [mirror $side 1.6] 0.145
        mcon [mirror $side 1.6] $ycp
        vwire locali [mirror $side 1.6] $ycp $node_y
        hwire locali $node_y [mirror $side 1.6] [expr {$side eq "left" ? 4.2 : 2.8}]

        # feedback gate from the other side
        rect poly [expr {min([mirror $side 2.2],$cross_pad)}] [expr {$cross_y-0.075}] [expr {max([mirror $side 2.2],$cross_pad)}] [expr {$cross_y+0.075}]
        poly_contact $cross_pad $cross_y
    }
    rail -46.7
    foreach x {0.78 2.42 4.58 6.22} { rail_tap n $x -46.7 }

    # OUTPUT BUFFER
    via1 6.22 $ycp
    vwire metal2 6.22 $ycp -50.7 0.1
    fet colslice pfet 4.5 -48.75 3.0 0.15
    fet colslice nfet 4.5 -51.75 1.5 0.15
    rect poly 4.425 -50.3 4.575 -51.1
    rect poly 4.5 -50.775 6.22 -50.625
    poly_contact 6.22 -50.7
    mcon 6.22 -50.7
    via1 6.22 -50.7
    vwire locali 4.72 -48.75 -46.7
    vwire locali 4.72 -51.75 -53.25
    vwire locali 4.28 -48.75 -51.75
    mcon 4.28 -51.75
    via1 4.28 -51.75
    vwire metal2 4.28 -51.75 -53.55 0.1
    label_at dout metal2 4.28 -53.3
    rail -53.25
    foreach x {1.0 4.72 6.0} { rail_tap p $x -53.25 }
    set ::drop 0.0
}

# Supply straps at the two edges, tied to every rail of their own net
proc draw_straps {} {
    global vdd_strap vss_strap cell_height array_top sense_drop
    set bottom [expr {-53.55-$sense_drop}]
    vwire metal2 $vdd_strap $bottom $array_top 0.12
    vwire metal2 $vss_strap $bottom $array_top 0.12
    foreach y {-0.55 -18.75} { via1 $vdd_strap $y }
    foreach y {-36.35 -46.7} { via1 $vdd_strap [expr {$y-$sense_drop}] }
    foreach y {-7.3 -21.75 -25.425} { via1 $vss_strap $y }
    foreach y {-42.25 -53.25} { via1 $vss_strap [expr {$y-$sense_drop}] }
    for {set row 0} {$row <= 16} {incr row} {
        set y [expr {$row*$cell_height}]
        if {$row % 2 == 0} { via1 $vss_strap $y } else { via1 $vdd_strap $y }
    }
    label_at vdd metal2 $vdd_strap -10.0
    label_at vss metal2 $vss_strap -10.0
}

set array_top [expr {16*$cell_height}]

proc draw_colslice {} {
    fresh colslice
    draw_array
    draw_precharge_and_mux
    draw_tracks
    draw_write_driver
    draw_sense_amp
    draw_straps
}

# BLOCK 0
# Eight slices abutted. Slice b's data lines join track pair b, where the
# block's dl and dlb ports are labelled.
proc pin {name layer x y} {
    rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label_at $name $layer $x $y
}

proc draw_block0 {} {
    global width track_top track_pitch cell_height vdd_strap vss_strap sense_drop
    fresh block0
    for {set b 0} {$b < 8} {incr b} {
        set x0 [expr {$b*$width}]
        getcell colslice child 0 0 parent [um $x0] 0
        identify xslice$b
        set true_track [expr {$track_top - 2*$b*$track_pitch}]
        set comp_track [expr {$true_track - $track_pitch}]
        via2 [expr {$x0+2.6}] $true_track
        via2 [expr {$x0+4.4}] $comp_track
        pin dl$b metal3 [expr {$x0+1.0}] $true_track
        pin dlb$b metal3 [expr {$x0+1.0}] $comp_track
        pin bl$b metal2 [expr {$x0+0.78}] 66.0
        pin blb$b metal2 [expr {$x0+$width-0.78}] 66.0
        pin din$b metal2 [expr {$x0+3.95}] -22.8
        pin dout$b metal2 [expr {$x0+4.28}] [expr {-53.3-$sense_drop}]
    }
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$row % 2 == 0 ? $row*$cell_height + 0.73 : ($row+1)*$cell_height - 0.73}]
        pin wl$row metal1 [expr {$width/2}] $y
    }
    foreach {name y} [list pre_n -2.87 sel_n -4.72 sel -6.775 wen -22.325 sae [expr {-35.655-$sense_drop}]] {
        pin $name metal3 1.8 $y
    }
    pin vdd metal2 $vdd_strap -10.0
    pin vss metal2 $vss_strap -10.0
}

# OUTPUT
draw_bitcell
draw_colslice
draw_block0
file mkdir build/gds
foreach cell {colslice block0} {
    load $cell
    gds write build/gds/$cell.gds
}
quit -noprompt
