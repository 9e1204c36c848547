# Drawing helpers for the match-line layouts

# Coordinates are in um on Magic's 5 nm grid.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# paint a box of size w x h centred on a point
proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# paint a straight wire between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

# Via1 with its Metal1 and Metal2 enclosures, long axis along dir
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        pad metal1 $x $y 0.21 0.29
        pad metal2 $x $y 0.20 0.29
    } else {
        pad metal1 $x $y 0.29 0.21
        pad metal2 $x $y 0.29 0.20
    }
    pad via1 $x $y 0.20 0.20
}

# stack vias from Metal1 up to metal top, with pads that meet the minimum area
proc stack {x y top {dir v}} {
    via1 $x $y $dir
    if {$top >= 3} {
        pad metal2 $x $y 0.38 0.38
        pad metal3 $x $y 0.38 0.38
        pad via2 $x $y 0.20 0.20
    }
    if {$top >= 4} {
        pad metal4 $x $y 0.20 0.29
        pad via3 $x $y 0.20 0.20
    }
}

# Via2 on a vertical Metal2 wire and a horizontal Metal3 track
proc via2 {x y} {
    pad metal2 $x $y 0.20 0.29
    pad metal3 $x $y 0.29 0.20
    pad via2 $x $y 0.20 0.20
}

# Generate one device layout per type and size, and reuse it
array set device_cells {}
proc device_cell {type w l contact} {
    global device_cells
    set key "$type $w $l $contact"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    global top_cell
    set topc [expr {$contact eq "gate" ? 1 : 0}]
    box 0 0 0 0
    magic::gencell sg13g2::$type gen_tmp w $w l $l nf 1 guard 0 topc $topc botc 0 \
        viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete

    # find the channel, the gate contact and the diffusion contacts
    load $def
    set found {}
    foreach layer [list [expr {[string match *pmos $type] ? "pmos" : "nmos"}] pc \
            [expr {[string match *pmos $type] ? "pdc" : "ndc"}]] {
        box values -100000 -100000 100000 100000
        select clear
        select area $layer
        lappend found [select bbox]
        select clear
    }
    load $top_cell
    lassign $found channel gate pads
    set x0 [expr {([lindex $channel 0] + [lindex $channel 2]) / 2.0}]
    set y0 [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}]
    set gate_y [expr {$gate eq "" ? 0 : ([lindex $gate 1] + [lindex $gate 3]) / 2.0 - $y0}]
    set pad_x [expr {([lindex $pads 2] - [lindex $pads 0]) / 2.0 - 0.08}]
    set device_cells($key) [list $def $x0 $y0 $gate_y $pad_x]
    return $device_cells($key)
}

# Place a device with its channel centred on (x, y). orient: 0, h (mirror
# left-right), v (gate contact below) or 180. Returns the gate contact and the
# left and right diffusion contacts as {x y} pairs.
proc device {name type w l x y {orient 0} {contact gate}} {
    lassign [device_cell $type $w $l $contact] def offset_x offset_y gate_y pad_x
    set flip [expr {$orient in {v 180} ? -1 : 1}]
    set dx [expr {$orient in {h 180} ? -$offset_x : $offset_x}]
    set dy [expr {$flip * $offset_y}]
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    identify $name
    return [list [list $x [expr {$y + $flip * $gate_y}]] \
        [list [expr {$x - $pad_x}] $y] [list [expr {$x + $pad_x}] $y]]
}

# Metal1 from a contact to a rail
proc to_rail {point rail_y} {
    lassign $point x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail_y
}

# Metal1 at one height or one column, 0.16 wide
proc hbar {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.08}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.08}] [expr {$y + 0.08}]
}
proc vbar {x y1 y2} {
    rect metal1 [expr {$x - 0.08}] [expr {min($y1, $y2) - 0.08}] [expr {$x + 0.08}] [expr {max($y1, $y2) + 0.08}]
}

# lift a Metal2 level to a Metal4 strip
proc lift {x y} {
    pad metal2 $x $y 0.29 0.2
    pad via2 $x $y 0.2 0.2
    pad metal3 $x $y 0.38 0.38
    pad via3 $x $y 0.2 0.2
    pad metal4 $x $y 0.2 0.29
}

# Rails of a row-end tile from x 0.1 to right, with their taps, and its
# full-height Metal4 supply strips
proc tile_rails {right y_vss y_vdd x_vss x_vdd height} {
    rect metal1 0.1 [expr {$y_vss - 0.15}] $right [expr {$y_vss + 0.15}]
    rect psd 0.1 [expr {$y_vss - 0.15}] $right [expr {$y_vss + 0.15}]
    rect nwell 0.1 3.0 $right 5.5
    rect nsd 0.35 [expr {$y_vdd - 0.15}] [expr {$right - 0.25}] [expr {$y_vdd + 0.15}]
    rect metal1 0.1 [expr {$y_vdd - 0.15}] $right [expr {$y_vdd + 0.15}]
    for {set x 0.55} {$x < $right - 0.4} {set x [expr {$x + 0.5}]} {
        pad psc $x $y_vss 0.16 0.16
        pad nsc $x $y_vdd 0.16 0.16
    }
    foreach {x y} [list $x_vss $y_vss $x_vdd $y_vdd] {
        stack $x $y 4 h
        rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
    }
}

# Rails of a column tile across its whole width, with their taps, and the
# n-well from nwell_bottom to the top edge
proc column_rails {width height y_vss y_vdd nwell_bottom} {
    rect metal1 0 [expr {$y_vss - 0.15}] $width [expr {$y_vss + 0.15}]
    rect psd 0 [expr {$y_vss - 0.15}] $width [expr {$y_vss + 0.15}]
    rect nwell 0 $nwell_bottom $width $height
    rect nsd 0.25 [expr {$y_vdd - 0.15}] [expr {$width - 0.25}] [expr {$y_vdd + 0.15}]
    rect metal1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
    for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
        pad psc $x $y_vss 0.16 0.16
        pad nsc $x $y_vdd 0.16 0.16
    }
}

# Label a port on a layer at a point
proc port_label {name layer x y {index ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}
