# tcam_array layout

source [file normalize layout/draw.tcl]
cd build/layout

# start from empty cells, not from the last run's
file delete -force tcam_word.mag tcam_array.mag

# Row pitch, stage width and bit pitch of the drawn slice and stage (um)
set row 5.75
set stage_width 14.8
set slice_width 30.4
set bit 7.6
set words 16
set bits 16

# Metal3 row tracks of the slice and stage, within a row
set y_eval 0.3
set y_vssa 2.45
set y_wl 3.035
set y_phase 2.7
set y_match 3.3
set y_vdd 5.3
set y_ground 0

# Metal4 columns of a bit, in the slice's own x
set columns [dict create BL 0.295 SLB 1.135 SL 2.665 BLB 3.505 MBL 4.095 MBLB 7.305 KEY 1.9 DIN 5.0 CIN 6.2]

# Phase spines over the stage column: LAT and PRE_B land on their stage tracks,
# EVAL on a Metal3 stub that reaches the first slice's EVAL track
set x_lat 4.0
set x_eval 9.2
set x_pre 11.8
set eval_width 2.4
set spine_width 1.0

# Supply straps over the stage column, clear of the spines
set x_vss 1.0
set x_vdd 2.6
set supply_width 0.6

# Where the word line and VSSA drop from Metal5 into the first slice
set slice_x [expr {$stage_width + 0.2}]
set x_drop [expr {$slice_x + 1.9}]

# Metal3 to Metal5 via stack with pads that meet the minimum area
proc up_to_metal5 {x y} {
    pad metal3 $x $y 0.29 0.29
    pad via3 $x $y 0.2 0.2
    pad metal4 $x $y 0.5 0.29
    pad via4 $x $y 0.2 0.2
    pad metal5 $x $y 0.5 0.29
}

# Metal3 to Metal4 via with pads
proc up_to_metal4 {x y} {
    pad metal3 $x $y 0.29 0.29
    pad via3 $x $y 0.2 0.2
    pad metal4 $x $y 0.29 0.29
}

# y of a word's local height; odd words are mirrored, so that wells and
# ground taps of neighbouring words face each other
proc word_y {word local} {
    global row
    set y0 [expr {$word * $row}]
    return [expr {$word % 2 ? $y0 + $row - $local : $y0 + $local}]
}

# One word: the stage at its left, four slices, bit 15 farthest. The slices
# stand 0.2 um off the stage, because the stage's n-well reaches its right
# edge and the first access device sits 0.155 um inside the slice.
set top_cell tcam_word
load tcam_word
box 0 0 0 0
getcell ml_stage child 0 0 parent 0 0
identify xst
for {set slice 0} {$slice < 4} {incr slice} {
    box 0 0 0 0
    getcell tcam_slice4 child 0 0 parent [um [expr {$slice_x + $slice * $slice_width}]] 0
    identify xs$slice
}

# bridge the ML track, the rails and the upper well across the gap
wire metal3 0.2 [expr {$stage_width - 0.2}] 1.5 [expr {$slice_x + 0.2}] 1.5
rect metal1 [expr {$stage_width - 0.2}] 2.4 [expr {$slice_x + 0.2}] 2.7
rect metal1 [expr {$stage_width - 0.2}] 5.15 [expr {$slice_x + 0.2}] 5.45
rect nwell [expr {$stage_width - 0.2}] 4.1 [expr {$slice_x + 0.2}] $row
writeall force tcam_word

# Sixteen words, word 0 at the bottom
set top_cell tcam_array
load tcam_array
for {set word 0} {$word < $words} {incr word} {
    box 0 0 0 0
    if {$word % 2} {
        getcell tcam_word v child 0 0 parent 0 [um [expr {($word + 1) * $row}]]
    } else {
        getcell tcam_word child 0 0 parent 0 [um [expr {$word * $row}]]
    }
    identify xw$word
}
set top [expr {$words * $row}]

# Phase spines, one via onto each word's track
wire metal4 $spine_width $x_lat 0 $x_lat $top
wire metal4 $spine_width $x_pre 0 $x_pre $top
wire metal4 $eval_width $x_eval 0 $x_eval $top
for {set word 0} {$word < $words} {incr word} {
    up_to_metal4 $x_lat [word_y $word $y_phase]
    up_to_metal4 $x_pre [word_y $word $y_phase]
    set y [word_y $word $y_eval]
    wire metal3 0.2 [expr {$x_eval - 1.0}] $y [expr {$slice_x + 0.2}] $y
    wire metal3 0.29 [expr {$x_eval - 1.0}] $y [expr {$x_eval + 1.0}] $y
    foreach dx {-0.84 -0.42 0 0.42 0.84} {
        pad via3 [expr {$x_eval + $dx}] $y 0.2 0.2
    }
}

# Supply straps: every word's VDD and VSS rails run through its stage, so one
# strap each over the stage column feeds the whole array. A word's search
# discharges at most about 0.5 mA peak into VSS, so 16 words take about 8 mA
# for a few hundred picoseconds, within a 0.6 um Metal4 strap.
wire metal4 $supply_width $x_vss 0 $x_vss $top
wire metal4 $supply_width $x_vdd 0 $x_vdd $top
for {set word 0} {$word < $words} {incr word} {
    stack $x_vss [word_y $word $y_ground] 4
    stack $x_vdd [word_y $word $y_vdd] 4
}

# Word lines and VSSA drop from Metal5 into the first slice
for {set word 0} {$word < $words} {incr word} {
    up_to_metal5 $x_drop [word_y $word $y_wl]
    up_to_metal5 $x_drop [word_y $word $y_vssa]
}

# Column drivers below the array, one tile a bit: write_driver under the array
# and sl_driver under it, with the bottom straps' region in between
set write_height 6.35
set sl_height 6.4
set strap_region 8.0
set y_write [expr {-$strap_region - $write_height}]
set y_sl [expr {$y_write - 1.0 - $sl_height}]
set y_pins [expr {$y_sl - 1.0}]
for {set column 0} {$column < $bits} {incr column} {
    set x0 [expr {$slice_x + $column * $bit}]
    box 0 0 0 0
    getcell write_driver child 0 0 parent [um $x0] [um $y_write]
    identify xwd$column
    box 0 0 0 0
    getcell sl_driver child 0 0 parent [um $x0] [um $y_sl]
    identify xsl$column

    # bit lines and search lines up into the array, data and key down to the pins
    foreach name {BL BLB MBL MBLB} {
        set x [expr {$x0 + [dict get $columns $name]}]
        wire metal4 0.2 $x [expr {-$strap_region - 0.1}] $x 0.1
    }
    foreach name {SL SLB} {
        set x [expr {$x0 + [dict get $columns $name]}]
        wire metal4 0.2 $x [expr {$y_sl + $sl_height - 0.1}] $x 0.1
    }
    foreach name {DIN CIN} {
        set x [expr {$x0 + [dict get $columns $name]}]
        wire metal4 0.2 $x $y_pins $x [expr {$y_write + 0.1}]
        pad metal4 $x [expr {$y_pins + 0.2}] 0.2 0.4
        port_label $name$column metal4 $x [expr {$y_pins + 0.2}]
    }
    set x [expr {$x0 + [dict get $columns KEY]}]
    wire metal4 0.2 $x $y_pins $x [expr {$y_sl + 0.1}]
    pad metal4 $x [expr {$y_pins + 0.2}] 0.2 0.4
    port_label KEY$column metal4 $x [expr {$y_pins + 0.2}]
}
set column_right [expr {$slice_x + $bits * $bit}]

# Phase driver at the lower-left corner, its top level with the column
# drivers' top. Pins, from layout/phase_driver.tcl: outputs on its top edge
# (PRE_B, EVAL, LAT, WLEN on Metal4), WE and BLPRE_B on its right edge (Metal3),
# SEARCH and WRITE on its left edge (Metal2).
set phase_width 45.6
set phase_height 27.0
set phase_x [expr {11.2 - $phase_width}]
set phase_y [expr {-$strap_region - $phase_height}]
box 0 0 0 0
getcell phase_driver child 0 0 parent [um $phase_x] [um $phase_y]
identify xphase
set phase_top -$strap_region
proc phase_pin {local} {
    global phase_x
    return [expr {$phase_x + $local}]
}

# A 1 um output: up from the phase driver's pin, across on Metal3 at y, and up its spine
proc phase_jog {x_pin x_spine y} {
    global phase_top
    wire metal4 1.0 $x_pin [expr {$phase_top - 0.1}] $x_pin [expr {$y + 0.5}]
    wire metal3 1.0 [expr {$x_pin - 0.5}] $y [expr {$x_spine + 0.5}] $y
    foreach xv [list $x_pin $x_spine] {
        pad via3 $xv [expr {$y - 0.21}] 0.2 0.2
        pad via3 $xv [expr {$y + 0.21}] 0.2 0.2
    }
    wire metal4 1.0 $x_spine [expr {$y - 0.5}] $x_spine 0.2
}

# LAT jogs high, and PRE_B just above the phase driver, below the EVAL jog
phase_jog [phase_pin 35.72] $x_lat -2.0
phase_jog [phase_pin 44.09] $x_pre -7.3

# EVAL: 3.5 um pin, a 2.4 um jog and the 2.4 um spine
set x [phase_pin 26.1]
wire metal4 3.5 $x [expr {$phase_top - 0.1}] $x -3.8
wire metal3 2.4 [expr {$x - 1.75}] -5.0 [expr {$x_eval + 1.2}] -5.0
foreach xv [list $x $x_eval] {
    foreach dx {-0.84 -0.42 0 0.42 0.84} {
        foreach dy {-0.42 0 0.42} {
            pad via3 [expr {$xv + $dx}] [expr {-5.0 + $dy}] 0.2 0.2
        }
    }
}
wire metal4 $eval_width $x_eval -6.2 $x_eval 0.2

# WE and BLPRE_B: from the phase driver's right edge up to the write drivers'
# tracks through Metal4 risers between the phase driver and the first column
set x_we 13.2
set x_blpre 14.5
set y_we_pin [expr {$phase_y + 10.3}]
set y_blpre_pin [expr {$phase_y + 8.3}]
set y_we_track [expr {$y_write + 2.4}]
set y_blpre_track [expr {$y_write + 4.5}]
wire metal3 2.0 [expr {$phase_x + $phase_width - 0.2}] $y_we_pin [expr {$x_we + 0.65}] $y_we_pin
wire metal4 1.3 $x_we [expr {$y_we_pin - 1.0}] $x_we -0.6
foreach dy {-0.63 -0.21 0.21 0.63} {
    pad via3 $x_we [expr {$y_we_pin + $dy}] 0.2 0.2
}
wire metal3 1.0 [expr {$phase_x + $phase_width - 0.2}] $y_blpre_pin [expr {$x_blpre + 0.3}] $y_blpre_pin
wire metal4 0.6 $x_blpre [expr {$y_blpre_pin - 0.5}] $x_blpre [expr {$y_blpre_track + 0.3}]
foreach dy {-0.21 0.21} {
    pad via3 $x_blpre [expr {$y_blpre_pin + $dy}] 0.2 0.2
}
up_to_metal4 $x_we $y_we_track
wire metal3 0.2 $x_we $y_we_track [expr {$slice_x + 0.2}] $y_we_track
up_to_metal4 $x_blpre $y_blpre_track
wire metal3 0.2 $x_blpre $y_blpre_track [expr {$slice_x + 0.2}] $y_blpre_track

# SEARCH and WRITE pins on the phase driver's left edge
foreach {name local} {SEARCH 20.8 WRITE 6.2} {
    set y [expr {$phase_y + $local}]
    wire metal2 0.29 [expr {$phase_x - 1.0}] $y [expr {$phase_x + 0.2}] $y
    port_label $name metal2 [expr {$phase_x - 0.8}] $y
}

# Row-end blocks left of the stage column, one tile a word, unmirrored:
# periph_switch | wl_driver | array_footer | jog column | stage. Full-height
# Metal4 strips of each tile, from its own script (local x):
#   periph_switch: VDDP 1.7, WLEN 2.445, WE 3.645, EVAL 4.845, STBY_P 5.4, LAT 6.045, VDD 11.4, VSS 12.2
#   wl_driver: VSS 0.5, WLEN 1.6, VDDP 5.2; array_footer: STBY_A 9.4, VSS 15.65, VDD 16.4
set footer_width 16.8
set wl_width 5.6
set switch_width 55.3
set footer_x [expr {-3.0 - $footer_width}]
set wl_x [expr {$footer_x - 1.5 - $wl_width}]
set switch_x [expr {$wl_x - 1.0 - $switch_width}]
for {set word 0} {$word < $words} {incr word} {
    set y0 [expr {$word * $row}]
    foreach {cell x name} [list array_footer $footer_x xfoot periph_switch $switch_x xsw wl_driver $wl_x xwl] {
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $y0]
        identify $name$word
    }
}
proc strip {x0 local} {
    return [expr {$x0 + $local}]
}

# Word lines: the switch's clamp across its gap on Metal3, then up to Metal5
# right of the driver, over the footer and the stage, and down into the first
# slice. Odd words are mirrored, so their word line and VSSA tracks sit at
# other heights there: the word line steps on Metal5 and VSSA on Metal4 in the
# column beside the stage.
set x_wl_up [expr {$footer_x - 0.75}]
set x_wl_jog -2.2
set x_vssa_jog -1.2
for {set word 0} {$word < $words} {incr word} {
    set y0 [expr {$word * $row}]
    set y_tile_wl [expr {$y0 + $y_wl}]
    set y_tile_vssa [expr {$y0 + $y_vssa}]
    set y_word_wl [word_y $word $y_wl]
    set y_word_vssa [word_y $word $y_vssa]

    wire metal3 0.2 [expr {$wl_x - 1.1}] $y_tile_wl [expr {$wl_x + 0.1}] $y_tile_wl
    wire metal3 0.2 [expr {$wl_x + $wl_width - 0.1}] $y_tile_wl $x_wl_up $y_tile_wl
    up_to_metal5 $x_wl_up $y_tile_wl
    wire metal5 0.29 $x_wl_up $y_tile_wl $x_wl_jog $y_tile_wl
    wire metal5 0.29 $x_wl_jog $y_tile_wl $x_wl_jog $y_word_wl
    wire metal5 0.29 $x_wl_jog $y_word_wl $x_drop $y_word_wl

    wire metal3 0.3 [expr {$footer_x + $footer_width - 0.1}] $y_tile_vssa $x_vssa_jog $y_tile_vssa
    up_to_metal4 $x_vssa_jog $y_tile_vssa
    wire metal4 0.29 $x_vssa_jog $y_tile_vssa $x_vssa_jog $y_word_vssa
    pad metal4 $x_vssa_jog $y_word_vssa 0.5 0.29
    pad via4 $x_vssa_jog $y_word_vssa 0.2 0.2
    pad metal5 $x_vssa_jog $y_word_vssa 0.5 0.29
    wire metal5 0.29 $x_vssa_jog $y_word_vssa $x_drop $y_word_vssa

    # word select and match pins
    pad metal3 [expr {$wl_x + 1.0}] [expr {$y0 + 2.45}] 0.38 0.38
    port_label SEL$word metal3 [expr {$wl_x + 1.0}] [expr {$y0 + 2.45}]
    set y [word_y $word $y_match]
    pad metal3 2.0 $y 0.4 0.2
    port_label MATCH$word metal3 2.0 $y
}

# Phase nets and standby controls of the row-end tiles: strips down into the
# bottom strap region, Metal3 runs across to the phase driver's risers
proc drop_strip {x y_end} {
    wire metal4 0.3 $x 0.2 $x [expr {$y_end - 0.3}]
    up_to_metal4 $x $y_end
}
set x_wlen_pin [phase_pin 19.88]
wire metal4 1.0 $x_wlen_pin [expr {$phase_top - 0.1}] $x_wlen_pin -6.3
set strips_of [dict create WLEN [list [strip $switch_x 2.445] [strip $wl_x 1.6]] \
    EVAL [list [strip $switch_x 4.845]] LAT [list [strip $switch_x 6.045]] WE [list [strip $switch_x 3.645]]]
foreach {net y_run x_from} [list WLEN -6.8 $x_wlen_pin EVAL -5.0 [phase_pin 24.35] LAT -2.0 [phase_pin 35.72] WE -0.9 $x_we] {
    set targets [dict get $strips_of $net]
    set x_left [lindex [lsort -real $targets] 0]
    wire metal3 0.6 [expr {$x_left - 0.2}] $y_run $x_from $y_run
    foreach x $targets {
        drop_strip $x $y_run
    }
}
up_to_metal4 $x_wlen_pin -6.8
up_to_metal4 $x_we -0.9

# standby controls: STBY_P pinned below the switches, STBY_A above the footers
set x [strip $switch_x 5.4]
wire metal4 0.3 $x 0.2 $x -7.6
pad metal4 $x -7.4 0.3 0.4
port_label STBY_P metal4 $x -7.4
set x [strip $footer_x 9.4]
wire metal4 0.3 $x [expr {$top - 0.2}] $x [expr {$top + 7.6}]
pad metal4 $x [expr {$top + 7.4}] 0.3 0.4
port_label STBY_A metal4 $x [expr {$top + 7.4}]

# Supply bands on Metal5, below the array for VDDP and VSS of the drivers and
# above it for VDD, VSS and VDDP of the words and row-end tiles. The drivers'
# peak current is about 7 mA (EVAL at ff_hot) for a few hundred picoseconds and
# a search discharges about 8 mA into VSS at most, so 2 um bands (about 9 ohm
# over the array's width) and 1 um risers hold the drop to tens of millivolts
# at the peak and far less on average. A Metal4 riser meets a band through a
# via pair.
proc band_via {x y} {
    pad metal4 $x $y 0.5 0.8
    pad via4 $x [expr {$y - 0.21}] 0.2 0.2
    pad via4 $x [expr {$y + 0.21}] 0.2 0.2
}
proc riser {x y1 y2 {width 0.4}} {
    wire metal4 $width $x $y1 $x $y2
    band_via $x $y2
}
set y_vddp_low -3.0
set y_vss_low -6.0
set y_vss_high [expr {$top + 1.5}]
set y_vdd_high [expr {$top + 3.5}]
set y_vddp_high [expr {$top + 5.5}]
set band_right [expr {$column_right + 3.5}]
wire metal5 2.0 [expr {$switch_x + 1.0}] $y_vddp_low $band_right $y_vddp_low
wire metal5 2.0 [expr {$switch_x + 11.5}] $y_vss_low $band_right $y_vss_low
foreach y [list $y_vss_high $y_vdd_high $y_vddp_high] {
    wire metal5 1.2 [expr {$switch_x + 1.0}] $y [expr {$stage_width}] $y
}

# row-end and stage strips into the bands
foreach {x0 local low high} [list \
        $switch_x 1.7 $y_vddp_low $y_vddp_high $switch_x 11.4 {} $y_vdd_high $switch_x 12.2 $y_vss_low $y_vss_high \
        $wl_x 0.5 $y_vss_low $y_vss_high $wl_x 5.2 $y_vddp_low $y_vddp_high \
        $footer_x 15.65 $y_vss_low $y_vss_high $footer_x 16.4 {} $y_vdd_high \
        0 $x_vss {} $y_vss_high 0 $x_vdd {} $y_vdd_high 0 13.5 {} $y_vddp_high] {
    set x [expr {$x0 + $local}]
    if {$low ne ""} {
        riser $x 0.2 $low
    }
    riser $x [expr {$top - 0.2}] $high
}

# phase driver's rails out of its left edge
rect metal2 [expr {$phase_x - 1.6}] [expr {$phase_y + 12.0}] [expr {$phase_x + 0.2}] [expr {$phase_y + 15.0}]
rect metal2 [expr {$phase_x - 3.3}] [expr {$phase_y + 24.6}] [expr {$phase_x + 0.2}] [expr {$phase_y + 27.0}]
foreach {x y band} [list [expr {$phase_x - 1.1}] [expr {$phase_y + 13.5}] $y_vddp_low \
        [expr {$phase_x - 2.8}] [expr {$phase_y + 25.8}] $y_vss_low] {
    foreach dy {-0.42 0 0.42} {
        pad via2 $x [expr {$y + $dy}] 0.2 0.2
        pad via3 $x [expr {$y + $dy}] 0.2 0.2
    }
    pad metal3 $x $y 0.8 1.4
    riser $x [expr {$y - 0.7}] $band 1.0
}

# column drivers' rails out of the right end
foreach {y x} [list [expr {$y_write + 5.875}] 138.0 [expr {$y_sl + 5.95}] 138.0 \
        [expr {$y_write + 0.15}] 139.5 [expr {$y_sl + 0.15}] 139.5] {
    wire metal1 0.3 [expr {$column_right - 0.1}] $y [expr {$x + 0.3}] $y
    stack $x $y 4
}
riser 138.0 [expr {$y_sl + 5.95}] $y_vddp_low 1.0
riser 139.5 [expr {$y_sl + 0.15}] $y_vss_low 1.0

# supply pins on the upper bands
foreach {name y} [list VSS $y_vss_high VDD $y_vdd_high] {
    port_label $name metal5 [expr {$switch_x + 2.0}] $y
}

writeall force tcam_array
gds write tcam_array
puts "tcam_array: [box values]"
quit -noprompt
