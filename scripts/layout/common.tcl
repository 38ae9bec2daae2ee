# GEOMETRY HELPERS
# Every level's layout script sources this file.

# Everything drawn while drop is set lands that much lower.
set drop 0.0

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um [expr {$y1+$::drop}]] [um $x2] [um [expr {$y2+$::drop}]]
    paint $layer
}

# A square of half-size h around (x, y)
proc square {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc label_at {name layer x y} {
    set y [expr {$y+$::drop}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

proc pin {name layer x y} {
    rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label_at $name $layer $x $y
}

proc mcon {x y} {
    square mcon $x $y 0.085
    rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3 $x $y 0.14
}

# Tap of 0.41 um square with its contact and a local interconnect pad
proc tap {kind x y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    square $diff $x $y 0.205
    square $cut $x $y 0.085
    rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}

# Tap on a rail, tied up through a contact
proc rail_tap {kind x y} {
    tap $kind $x $y
    mcon $x $y
}

# Wires of a given layer and half-width, horizontal or vertical
proc hwire {layer y x1 x2 {half 0.085}} {
    rect $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]
}
proc vwire {layer x y1 y2 {half 0.085}} {
    rect $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]
}

# Poly contact with its pad of local interconnect, long along x (h) or y (v)
proc poly_contact {x y {along h}} {
    rect poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    square pc $x $y 0.085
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

# STRIPS
# A row of devices on one diffusion. Items run from left to right: c is a
# contacted source or drain, s an uncontacted node between stacked gates, and a
# number is a gate of that length. A region's width may follow its letter
# (c0.6). Where two strips of different widths share a contact, the wider one
# marks it j, leaves the contact to the narrower one and stops short of its
# gate. Returns the centre of every item.
proc strip {kind x0 y w items} {
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set count [llength $items]
    set x $x0
    set centres {}
    set spans {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[string index $item 0] eq "c"} {
            set span [expr {[string length $item] > 1 ? [string range $item 1 end] : ($i == 0 || $i == $count-1 ? 0.30 : 0.31)}]
        } elseif {[string index $item 0] in {s j}} {
            set span [expr {[string length $item] > 1 ? [string range $item 1 end] : 0.25}]
        } else {
            set span $item
        }
        lappend spans $span
        lappend centres [expr {$x + $span/2.0}]
        set x [expr {$x + $span}]
    }
    set ::strip_end $x
    set start [expr {[string index [lindex $items 0] 0] eq "j" ? $x0 + 0.075 : $x0}]
    set stop [expr {[string index [lindex $items end] 0] eq "j" ? $x - 0.075 : $x}]
    rect $diffusion $start [expr {$y-$w/2.0}] $stop [expr {$y+$w/2.0}]
    foreach item $items centre $centres span $spans {
        if {[string index $item 0] eq "c"} {
            contact_column $kind $centre $y $w
        } elseif {[string index $item 0] ni {s j}} {
            rect poly [expr {$centre-$span/2.0}] [expr {$y-$w/2.0-0.13}] [expr {$centre+$span/2.0}] [expr {$y+$w/2.0+0.13}]
        }
    }
    return $centres
}

proc contact_column {kind x y w} {
    set cut [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set count [expr {int(($w - 0.12 - 0.17)/0.34 + 1e-6) + 1}]
    set span [expr {($count-1)*0.34}]
    for {set k 0} {$k < $count} {incr k} {
        square $cut $x [expr {$y - $span/2.0 + $k*0.34}] 0.085
    }
    rect locali [expr {$x-0.085}] [expr {$y-$span/2.0-0.165}] [expr {$x+0.085}] [expr {$y+$span/2.0+0.165}]
}

# Gate of length l at x, carried from y1 to a poly contact at y2
proc gate_to {x l y1 y2 {along v}} {
    vwire poly $x $y1 $y2 [expr {$l/2.0}]
    poly_contact $x $y2 $along
}
