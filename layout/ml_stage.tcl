# ml_stage layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force ml_stage.mag

# Size, rows and Metal3 tracks (um). VDD, the VSS stub and ML sit at the
# heights of tcam_slice4, so that the first slice lines up with the right edge.
# VDDP runs on a full-height Metal4 strap, so that the stages of a column abut;
# the n-well and its taps stay on VDD. The ground rail is centred on the bottom
# edge, so that the array's mirrored words share it contact for contact.
set width 14.8
set height 5.75
set y_n 1.2
set y_p 4.2
set y_vdd 5.3
set y_ground 0
set y_vss 2.55
set track [dict create LAT_B 0.6 ML 1.5 HOLD 2.1 LAT 2.7 PRE_B 2.7 MATCH 3.3 SO 3.3]
set keeper_length 2.0
set y_vddp 4.65
set strap_x 13.5
set strap_width 1.0

# lift a source onto the VDDP track
proc to_vddp {point} {
    global y_vddp
    to_rail $point $y_vddp
    stack [lindex $point 0] $y_vddp 3
    return [lindex $point 0]
}

# tap a gate contact sideways onto a Metal2 riser at x
proc gate_via {point x} {
    lassign $point gate_x y
    wire metal1 0.16 $gate_x $y $x $y
    via1 $x $y v
    return $y
}

# via on a diffusion contact, grown away from the gate to the minimum Metal1 area
proc pad_via {point away} {
    lassign $point x y
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08 * $away}] [expr {$x + 0.13}] [expr {$y + 0.41 * $away}]
    via1 $x [expr {$y + 0.065 * $away}] v
    return $y
}

# run a Metal2 riser at x between two heights, and land it on a net's track
proc riser {x y1 y2 net} {
    global track
    set y_track [dict get $track $net]
    wire metal2 0.2 $x [expr {min($y1, $y2, $y_track)}] $x [expr {max($y1, $y2, $y_track)}]
    via2 $x $y_track
}

set top_cell ml_stage
load ml_stage

# Feedback stacks: VSS-FBN1-FB_N-FBN2-HOLD and VDD-FBP1-FB_P-FBP2-HOLD
lassign [device mfbn1 sg13_lv_nmos 0.15 0.13 1.0 $y_n] fbn1_gate fbn1_source
lassign [device mfbn2 sg13_lv_nmos 0.15 0.13 1.57 $y_n] fbn2_gate - fbn2_hold
lassign [device mfbp1 sg13_lv_pmos 0.15 0.13 1.0 $y_p v] fbp1_gate fbp1_source
lassign [device mfbp2 sg13_lv_pmos 0.15 0.13 1.57 $y_p v] fbp2_gate - fbp2_hold
to_rail $fbn1_source $y_ground
rect metal1 1.155 [expr {$y_n + 0.08}] 1.415 [expr {$y_n - 0.33}]
rect metal1 1.155 [expr {$y_p - 0.08}] 1.415 [expr {$y_p + 0.33}]
to_rail $fbp1_source $y_vdd
riser 0.25 [gate_via $fbn1_gate 0.25] [gate_via $fbp1_gate 0.25] MATCH
riser 1.855 [pad_via $fbn2_hold -1] [pad_via $fbp2_hold 1] HOLD
set y [gate_via $fbn2_gate 2.32]
riser 2.32 $y $y LAT_B
set y [gate_via $fbp2_gate 2.32]
riser 2.32 $y $y LAT

# Output inverter HOLD to MATCH
lassign [device moutn sg13_lv_nmos 0.3 0.13 3.5 $y_n] outn_gate outn_source outn_drain
lassign [device moutp sg13_lv_pmos 0.6 0.13 3.5 $y_p v] outp_gate outp_source outp_drain
to_rail $outn_source $y_ground
to_rail $outp_source $y_vdd
riser 2.8 [gate_via $outn_gate 2.8] [gate_via $outp_gate 2.8] HOLD
riser 3.755 [pad_via $outn_drain -1] [pad_via $outp_drain 1] MATCH

# LAT inverter
lassign [device mlatn sg13_lv_nmos 0.15 0.13 5.0 $y_n] latn_gate latn_source latn_drain
lassign [device mlatp sg13_lv_pmos 0.3 0.13 5.0 $y_p v] latp_gate latp_source latp_drain
to_rail $latn_source $y_ground
to_rail $latp_source $y_vdd
riser 4.3 [gate_via $latn_gate 4.3] [gate_via $latp_gate 4.3] LAT

# the two drains sit 30 nm apart, so one wide riser takes both
pad_via $latn_drain -1
pad_via $latp_drain 1
rect metal2 5.155 [dict get $track LAT_B] 5.385 $y_p
via2 5.27 [dict get $track LAT_B]

# Transmission gate SO to HOLD
lassign [device mpassn sg13_lv_nmos 0.3 0.13 6.6 $y_n] passn_gate passn_so passn_hold
lassign [device mpassp sg13_lv_pmos 0.3 0.13 6.6 $y_p v] passp_gate passp_so passp_hold
riser 6.345 [pad_via $passn_so -1] [pad_via $passp_so 1] SO
riser 6.855 [pad_via $passn_hold -1] [pad_via $passp_hold 1] HOLD
set y [gate_via $passn_gate 5.9]
riser 5.9 $y $y LAT
set y [gate_via $passp_gate 7.55]
riser 7.55 $y $y LAT_B

# Sense inverter ML to SO, the pmos in two fingers that share the SO contact
lassign [device msensen sg13_lv_nmos 0.2 0.13 8.87 $y_n] sensen_gate sensen_source sensen_so
lassign [device msensep sg13_lv_pmos 1.2 0.13 8.9 $y_p v] sensep_gate sensep_source sensep_so
lassign [device msensep2 sg13_lv_pmos 1.2 0.13 9.41 $y_p 180] sensep2_gate sensep2_so sensep2_source
to_rail $sensen_source $y_ground
lappend vddp_taps [to_vddp $sensep_source] [to_vddp $sensep2_source]
wire metal1 0.16 [lindex $sensep2_gate 0] [lindex $sensep2_gate 1] [lindex $sensep_gate 0] [lindex $sensep_gate 1]
riser 8.15 [gate_via $sensen_gate 8.15] [gate_via $sensep_gate 8.15] ML
riser 9.155 [pad_via $sensen_so -1] [pad_via $sensep_so 1] SO

# Precharge device
lassign [device mpre sg13_lv_pmos 1.0 0.13 10.6 $y_p v] pre_gate pre_source pre_ml
lappend vddp_taps [to_vddp $pre_source]
riser 10.855 [pad_via $pre_ml 1] $y_p ML
set y [gate_via $pre_gate 11.3]
riser 11.3 $y $y PRE_B

# Keeper, gated by SO
set keeper_x 13.0
lassign [device mkeep sg13_lv_pmos 0.15 $keeper_length $keeper_x $y_p v] keep_gate keep_ml keep_source
lappend vddp_taps [to_vddp $keep_source]
riser [lindex $keep_ml 0] [pad_via $keep_ml 1] $y_p ML
set keep_tap [expr {[lindex $keep_ml 0] + 0.7}]
set y [gate_via $keep_gate $keep_tap]
riser $keep_tap $y $y SO

# Metal3 tracks
foreach {net x1 x2} [list LAT_B 2.32 7.55 ML 8.15 $width HOLD 1.855 6.855 LAT 2.32 5.9 \
        PRE_B 11.3 12.3 MATCH 0.25 3.755 SO 6.345 $keep_tap] {
    wire metal3 0.2 [expr {$x1 - 0.145}] [dict get $track $net] [expr {$x2 + 0.145}] [dict get $track $net]
}

# VDDP track and strap
set strap_left [expr {$strap_x - $strap_width / 2.0}]
set strap_right [expr {$strap_x + $strap_width / 2.0}]
set span [lsort -real [concat $vddp_taps $strap_left $strap_right]]
wire metal3 0.4 [expr {[lindex $span 0] - 0.19}] $y_vddp [expr {[lindex $span end] + 0.19}] $y_vddp
rect metal4 $strap_left 0 $strap_right $height
foreach x [list [expr {$strap_x - 0.25}] [expr {$strap_x + 0.25}]] {
    pad via3 $x $y_vddp 0.2 0.2
}

# Rails with their taps; VSS also meets the slice rail at the right edge
rect metal1 0 [expr {$y_ground - 0.15}] $width [expr {$y_ground + 0.15}]
rect psd 0 [expr {$y_ground - 0.15}] $width [expr {$y_ground + 0.15}]
rect metal1 [expr {$width - 0.5}] 0 $width [expr {$y_vss + 0.15}]
rect nwell 0 3.1 $width $height
rect nsd 0.25 [expr {$y_vdd - 0.15}] [expr {$width - 0.25}] [expr {$y_vdd + 0.15}]
rect metal1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
    pad psc $x $y_ground 0.16 0.16
    pad nsc $x $y_vdd 0.16 0.16
}

# Label the ports
set index 1
foreach {name layer x y} [list ML metal3 [expr {$width - 0.2}] 1.5 PRE_B metal3 12.0 2.7 \
        LAT metal3 3.2 2.7 SO metal3 11.9 3.3 MATCH metal3 2.0 3.3 \
        VDDP metal4 $strap_x [expr {$height / 2.0}] VDD metal1 0.3 $y_vdd VSS metal1 0.3 $y_ground] {
    port_label $name $layer $x $y $index
    incr index
}
writeall force

# write GDS
gds write ml_stage
quit -noprompt
