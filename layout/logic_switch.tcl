# logic_switch layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force logic_switch.mag

# Size and rows (um). One n-well on VDD holds the header row at the top and
# two rows of decoupling devices below it, with VDD taps between the rows and
# the VSS tap along the bottom edge. The decoupling devices sit in the header's
# well because a well of their own on VDDL costs 1.8 um of spacing; their
# junctions then leak about 48 nA at ff_hot while the core is off.
set width 60.0
set x_diff 4.0
set y_vss 0.5
set nwell_bottom 1.3
set decap_w 15.0
set decap_l 2.0
set decap_nf 23
set head_w 9.0
set head_l 0.4
set head_nf 70

# rows from the bottom up
set row1 3.3
set tap2 [expr {$row1 + $decap_w + 1.1}]
set row2 [expr {$tap2 + 1.1}]
set tap3 [expr {$row2 + $decap_w + 1.1}]
set head_y [expr {$tap3 + 1.6}]
set tap4 [expr {$head_y + $head_w + 1.4}]
set nwell_top [expr {$tap4 + 0.7}]
set height [expr {$nwell_top + 0.7}]
set decap_rows [list $row1 $row2]
set y_taps [list 2.0 $tap2 $tap3 $tap4]

# MIM units, two by two, under a 2.4 um strip for the top plates
set mim_x 3.2
set mim_y 3.5
set mim_w 27.3
set mim_l [expr {($height - $mim_y - 5.5) / 2.0}]

# Metal4 straps from the bottom edge to the top edge, {left right} each
set straps [dict create VSS {{0.5 2.5} {27.0 31.0} {57.0 59.5}} VDD {{5.0 11.0} {50.0 55.5}} \
    VDDL {{14.0 24.0} {34.0 46.0}}]

set top_cell logic_switch
load logic_switch

# Place one multi-finger device with its diffusion's lower left corner at (x, y)
proc finger_block {name type w l nf x y viasd} {
    global top_cell
    box 0 0 0 0
    magic::gencell sg13g2::$type gen_tmp w $w l $l nf $nf guard 0 topc 1 botc 1 \
        conn_gates 1 viasrc $viasd viadrn $viasd viagate 0
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    load $def
    box values -100000 -100000 100000 100000
    select clear
    select area [expr {[string match sg13_hv* $type] ? "hvpdiff" : "pdiff"}]
    lassign [select bbox] x0 y0
    select clear
    load $top_cell
    box 0 0 0 0
    getcell $def child 0 0 parent [um [expr {$x - $x0}]] [um [expr {$y - $y0}]]
    identify $name
}

# Via stack from Metal2 to Metal4 over a region
proc plate_stack {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal4 $x1 $y1 $x2 $y2
}

# Via stack from a Metal1 strip to Metal4 along a span of x
proc strip_stack {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    plate_stack $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Decoupling rows: source and drain on VDDL, gates on VSS. Via1 covers the
# middle 90 % of each column, so that the gate bars keep room for their stacks.
set decap_span [expr {0.3 + $decap_nf * ($decap_l + 0.38)}]
set gate_bars {}
foreach y $decap_rows index {1 2} {
    finger_block mdecap$index sg13_lv_pmos $decap_w $decap_l $decap_nf $x_diff $y 90
    set margin [expr {0.06 * $decap_w}]
    rect metal2 $x_diff [expr {$y + $margin}] [expr {$x_diff + $decap_span}] [expr {$y + $decap_w - $margin}]
    lappend gate_bars $y -1 [expr {$y + $decap_w}] 1
    foreach span [dict get $straps VDDL] {
        lassign $span left right
        plate_stack [expr {$left + 0.3}] [expr {$y + $margin}] [expr {$right - 0.3}] \
            [expr {$y + $decap_w - $margin}]
    }
}

# Gate bars widened away from the channel, and joined to the left spine
foreach {edge side} $gate_bars {
    rect metal1 1.0 [expr {$edge + $side * 0.14}] [expr {$x_diff + $decap_span}] [expr {$edge + $side * 0.65}]
}
rect metal1 1.0 [expr {$y_vss - 0.15}] 2.0 [expr {[lindex $gate_bars end-1] + 0.65}]

# Header: sources (even columns, VDD) through via1 at the top of each finger,
# drains (odd columns, VDDL) at the bottom
finger_block mhead sg13_hv_pmos $head_w $head_l $head_nf $x_diff $head_y 0
set head_span [expr {0.3 + $head_nf * ($head_l + 0.38)}]
set via_h [expr {0.4 * $head_w}]
set head_top [expr {$head_y + $head_w}]
for {set k 0} {$k <= $head_nf} {incr k} {
    set x [expr {$x_diff + 0.15 + $k * ($head_l + 0.38)}]
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.1}] [expr {$head_top - $via_h}] [expr {$x + 0.1}] [expr {$head_top - 0.3}]
    } else {
        rect via1 [expr {$x - 0.1}] [expr {$head_y + 0.3}] [expr {$x + 0.1}] [expr {$head_y + $via_h}]
    }
}
set head_vdd [list [expr {$head_top - $via_h - 0.05}] [expr {$head_top - 0.25}]]
set head_vddl [list [expr {$head_y + 0.25}] [expr {$head_y + $via_h + 0.05}]]
rect metal2 $x_diff [lindex $head_vdd 0] [expr {$x_diff + $head_span}] [lindex $head_vdd 1]
rect metal2 $x_diff [lindex $head_vddl 0] [expr {$x_diff + $head_span}] [lindex $head_vddl 1]
foreach {name row} [list VDD $head_vdd VDDL $head_vddl] {
    foreach span [dict get $straps $name] {
        lassign $span left right
        plate_stack [expr {$left + 0.3}] [lindex $row 0] [expr {$right - 0.3}] [lindex $row 1]
    }
}

# STBY_L: the lower gate bar to the left edge on Metal2
set y_stby [expr {$head_y - 0.5}]
rect metal1 2.9 [expr {$head_y - 0.3}] [expr {$x_diff + 0.5}] [expr {$head_y - 0.14}]
rect metal1 2.9 [expr {$y_stby - 0.15}] 3.4 [expr {$head_y - 0.3}]
via1 3.15 $y_stby h
wire metal2 0.3 0 $y_stby 3.3 $y_stby

# Well and taps
rect nwell 3.3 $nwell_bottom [expr {$width - 0.4}] $nwell_top
foreach y $y_taps {
    rect nsd 3.6 [expr {$y - 0.15}] [expr {$width - 0.8}] [expr {$y + 0.15}]
    rect metal1 3.6 [expr {$y - 0.15}] [expr {$width - 0.8}] [expr {$y + 0.15}]
    for {set x 3.85} {$x < $width - 1.0} {set x [expr {$x + 0.5}]} {
        pad nsc $x $y 0.16 0.16
    }
}
rect psd 0.3 [expr {$y_vss - 0.15}] [expr {$width - 0.3}] [expr {$y_vss + 0.15}]
rect metal1 0.3 [expr {$y_vss - 0.15}] [expr {$width - 0.3}] [expr {$y_vss + 0.15}]
for {set x 0.55} {$x < $width - 0.5} {set x [expr {$x + 0.5}]} {
    pad psc $x $y_vss 0.16 0.16
}

# Supply straps, with stacks onto the taps and gate bars
foreach {name spans} $straps {
    foreach span $spans {
        lassign $span left right
        rect metal4 $left 0 $right $height
        if {$name eq "VDD"} {
            foreach y $y_taps {
                strip_stack [expr {$left + 0.3}] [expr {$right - 0.3}] $y
            }
        } elseif {$name eq "VSS"} {
            strip_stack [expr {$left + 0.3}] [expr {$right - 0.3}] $y_vss
            foreach {edge side} $gate_bars {
                strip_stack [expr {$left + 0.3}] [expr {$right - 0.3}] [expr {$edge + $side * 0.4}]
            }
        }
    }
}

# MIM in four units over the whole cell, top plates on VDDL and bottom plates on VSS
box 0 0 0 0
magic::gencell sg13g2::cap_cmim mim_tmp w $mim_w l $mim_l nx 1 ny 1
set mim_def [instance list celldef mim_tmp]
select cell mim_tmp
delete
set index 1
foreach y [list [expr {$mim_y + $mim_l / 2.0}] [expr {$mim_y + $mim_l * 1.5 + 1.2}]] {
    foreach x [list [expr {$mim_x + $mim_w / 2.0}] [expr {$mim_x + $mim_w * 1.5 + 1.2}]] {
        box 0 0 0 0
        getcell $mim_def child 0 0 parent [um $x] [um $y]
        identify cmim$index
        incr index
    }
}
set mim_right [expr {$mim_x + 2 * $mim_w + 1.2}]
set mim_top [expr {$mim_y + 2 * $mim_l + 1.2}]

# Bottom plates out to the VSS strap on the left edge, because Via4 must stay
# 0.81 from the MIM
rect metal5 0.3 [expr {$mim_y - 0.6}] [expr {$mim_x - 0.6}] [expr {$mim_top + 0.6}]
rect via4 0.7 [expr {$mim_y - 0.4}] 2.3 [expr {$mim_top + 0.4}]

# Top plates: TopMetal1 up to a Metal5 strip above the MIM, onto the VDDL straps
rect metal6 $mim_x $mim_y $mim_right [expr {$height - 0.4}]
rect metal5 $mim_x [expr {$mim_top + 1.5}] $mim_right [expr {$height - 0.4}]
rect via5 [expr {$mim_x + 0.5}] [expr {$mim_top + 1.9}] [expr {$mim_right - 0.5}] [expr {$height - 0.8}]
foreach span [dict get $straps VDDL] {
    lassign $span left right
    rect via4 [expr {$left + 0.3}] [expr {$mim_top + 1.9}] [expr {$right - 0.3}] [expr {$height - 0.8}]
}

# Label the ports
set index 1
foreach {name layer x y} [list VDDL metal4 19.0 1.0 STBY_L metal2 0.2 $y_stby \
        VDD metal4 8.0 1.0 VSS metal4 1.5 1.0] {
    port_label $name $layer $x $y $index
    incr index
}

# check and write
select top cell
drc check
drc catchup
puts "logic_switch: [drc list count total] Magic DRC errors"
writeall force
gds write logic_switch
quit -noprompt
