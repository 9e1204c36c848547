# array_footer layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force array_footer.mag

# Size, rows and tracks (um). As in wl_driver, only the Metal4 strips and the
# VSSA track reach the tile's edges. Gate nets run on Metal2 at four heights
# between the device rows; drains join on Metal1 beside their gates.
set width 16.8
set height 5.75
set y_n 1.35
set y_p 4.0
set y_vss 0.25
set y_vdd 5.1
set y_vssa 2.45
set levels [dict create LIFT_B 2.2 STBY_B 2.62 DLY3 3.04 DLY1 2.2 STBY_A 3.46]
set x_vss 15.65
set y_high 4.55
set x_stby 9.4
set x_vdd 16.4

# tap a Metal1 column onto its net's Metal2 level
proc tap {net x} {
    global levels
    via1 $x [dict get $levels $net] h
    lappend ::taps($net) $x
}

set top_cell array_footer
load array_footer

# Third delay stage first: DLY2 is the slow node of the lift pulse, so its
# wiring is kept to a few um of Metal1 between the stages on either side.
lassign [device md3n2 sg13_lv_nmos 1.0 0.13 0.9 $y_n] d3n2_gate d3n2_vss d3n2_out
lassign [device md3n sg13_lv_nmos 1.0 0.13 2.1 $y_n] d3n_gate d3n_out d3n_vss
lassign [device md3p sg13_lv_pmos 0.15 0.5 2.1 $y_p v] d3p_gate d3p_out d3p_vdd
to_rail $d3n_vss $y_vss
to_rail $d3n2_vss $y_vss
to_rail $d3p_vdd $y_vdd
rect metal1 [expr {[lindex $d3n2_out 0] - 0.13}] [expr {$y_n - 0.13}] [expr {[lindex $d3n_out 0] + 0.13}] 1.78

# DLY3 leaves on Metal2 round the left end, so that it never crosses the
# DLY2 gate link and couples against it
set x [lindex $d3p_out 0]
rect metal1 [expr {$x - 0.13}] [expr {$y_p - 0.08}] [expr {$x + 0.13}] 4.455
via1 $x 4.3 v
via1 1.5 1.5 h
wire metal2 0.2 0.3 1.5 1.5 1.5
wire metal2 0.2 0.3 1.4 0.3 $y_high
wire metal2 0.2 $x 4.3 $x $y_high

# DLY2 gates of the three devices
vbar 2.1 [lindex $d3n_gate 1] [lindex $d3p_gate 1]
hbar [lindex $d3n_gate 1] 0.9 2.1

# Second delay stage: the nmos turned over so that its drain rises straight
# to the long pmos, which lies over the footer and clamp
lassign [device md2n sg13_lv_nmos 0.2 0.13 3.2 $y_n v] d2n_gate d2n_vss d2n_out
lassign [device md2p sg13_lv_pmos 0.15 4 5.705 $y_p v] d2p_gate d2p_out d2p_vdd
to_rail $d2p_vdd $y_vdd
hbar $y_n [lindex $d3n_vss 0] [lindex $d2n_vss 0]
vbar 3.4 $y_n $y_p
hbar $y_p 3.4 [lindex $d2p_out 0]
hbar 2.9 2.1 3.4
hbar [lindex $d2n_gate 1] 3.2 3.9
vbar 3.9 [lindex $d2n_gate 1] [dict get $levels DLY1]
tap DLY1 3.9
vbar 4.6 [lindex $d2p_gate 1] [dict get $levels DLY1]
tap DLY1 4.6

# Footer in two fingers around a shared VSSA drain
lassign [device mfoot sg13_lv_nmos 1.0 0.13 5.2 $y_n] foot_gate foot_vss foot_vssa
lassign [device mfoot2 sg13_lv_nmos 1.0 0.13 6.4 $y_n] foot2_gate foot2_vssa foot2_vss
to_rail $foot_vss $y_vss
to_rail $foot2_vss $y_vss
rect metal1 [lindex $foot_vssa 0] [expr {$y_n - 0.13}] [lindex $foot2_vssa 0] [expr {$y_n + 0.13}]
stack 5.8 $y_n 3 h
wire metal3 0.2 5.8 $y_n 5.8 $y_vssa
hbar [lindex $foot_gate 1] 5.2 6.4
vbar 6.4 [lindex $foot2_gate 1] [dict get $levels STBY_B]
tap STBY_B 6.4

# Clamp: two diodes in series from VSSA to VSS
lassign [device mclampa sg13_lv_nmos 0.15 0.13 7.6 $y_n] clampa_gate clampa_vssa clampa_mid
lassign [device mclampb sg13_lv_nmos 0.15 0.13 8.8 $y_n] clampb_gate clampb_mid clampb_vss
to_rail $clampb_vss $y_vss
hbar $y_n 7.1 [lindex $clampa_vssa 0]
vbar 7.1 $y_n 2.0
hbar 2.0 7.1 7.6
via1 7.6 1.78 h
rect metal1 7.455 [lindex $clampa_gate 1] 7.745 2.08
pad metal2 7.6 1.78 0.72 0.2
pad via2 7.6 1.78 0.2 0.2
rect metal3 7.41 1.68 7.79 $y_vssa
hbar $y_n [lindex $clampa_mid 0] [lindex $clampb_mid 0]
vbar 8.2 $y_n 2.0
hbar 2.0 8.2 8.67
rect metal1 8.67 [lindex $clampb_gate 1] 8.93 2.08

# STBY_B inverter
lassign [device minvn sg13_lv_nmos 0.2 0.13 10.0 $y_n] invn_gate invn_vss invn_out
lassign [device minvp sg13_lv_pmos 0.3 0.13 10.0 $y_p v] invp_gate invp_vdd invp_out
to_rail $invn_vss $y_vss
to_rail $invp_vdd $y_vdd
vbar 10.0 [lindex $invn_gate 1] [lindex $invp_gate 1]
tap STBY_A 10.0
hbar $y_n [lindex $invn_out 0] 10.5
hbar $y_p [lindex $invp_out 0] 10.5
vbar 10.5 $y_n $y_p
tap STBY_B 10.5

# First delay stage
lassign [device md1n sg13_lv_nmos 0.2 0.13 11.4 $y_n] d1n_gate d1n_vss d1n_out
lassign [device md1p sg13_lv_pmos 0.15 0.5 11.4 $y_p v] d1p_gate d1p_vdd d1p_out
to_rail $d1n_vss $y_vss
to_rail $d1p_vdd $y_vdd
vbar 11.4 [lindex $d1n_gate 1] [lindex $d1p_gate 1]
tap STBY_A 11.4
rect metal1 11.255 3.355 11.545 [lindex $d1p_gate 1]
hbar $y_n [lindex $d1n_out 0] 12.2
hbar $y_p [lindex $d1p_out 0] 12.2
vbar 12.2 $y_n $y_p
tap DLY1 12.2

# Lift gate: NAND of STBY_A and DLY3
lassign [device mlgn1 sg13_lv_nmos 0.3 0.13 13.2 $y_n] lgn1_gate lgn1_out lgn1_mid
lassign [device mlgp1 sg13_lv_pmos 0.15 0.13 13.2 $y_p v] lgp1_gate lgp1_out lgp1_vdd
lassign [device mlgn2 sg13_lv_nmos 0.3 0.13 14.4 $y_n] lgn2_gate lgn2_mid lgn2_vss
lassign [device mlgp2 sg13_lv_pmos 0.15 0.13 14.4 $y_p v] lgp2_gate lgp2_out lgp2_vdd
to_rail $lgn2_vss $y_vss
to_rail $lgp1_vdd $y_vdd
to_rail $lgp2_vdd $y_vdd
hbar $y_n [lindex $lgn1_mid 0] [lindex $lgn2_mid 0]
vbar 13.2 [lindex $lgn1_gate 1] [lindex $lgp1_gate 1]
tap STBY_A 13.2
vbar 14.4 [lindex $lgn2_gate 1] [lindex $lgp2_gate 1]
tap DLY3 14.4

# DLY3 runs above the pmos row and drops to the lift gate
wire metal2 0.2 0.2 $y_high 14.2 $y_high
wire metal2 0.2 14.1 $y_high 14.1 [dict get $levels DLY3]
lappend taps(DLY3) 14.1
hbar $y_n [lindex $lgn1_out 0] 12.75
hbar $y_p [lindex $lgp1_out 0] 12.75
vbar 12.75 $y_n $y_p
tap LIFT_B 12.75
hbar $y_p [lindex $lgp2_out 0] 13.9
vbar 13.9 $y_p [dict get $levels LIFT_B]
tap LIFT_B 13.9

# Lift device from VDD onto VSSA
lassign [device mlift sg13_lv_pmos 0.15 0.25 15.6 $y_p v] lift_gate lift_vssa lift_vdd
to_rail $lift_vdd $y_vdd
vbar 15.6 [lindex $lift_gate 1] [dict get $levels LIFT_B]
tap LIFT_B 15.6
set x_lift [lindex $lift_vssa 0]
vbar $x_lift $y_p 4.45
stack $x_lift 4.45 3 h
wire metal3 0.2 $x_lift 4.45 $x_lift $y_vssa

# Metal2 levels, one span a net
lappend taps(STBY_A) $x_stby
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    wire metal2 0.2 [expr {[lindex $xs 0] - 0.145}] [dict get $levels $net] \
        [expr {[lindex $xs end] + 0.145}] [dict get $levels $net]
}

# VSSA track to the right edge
wire metal3 0.3 5.7 $y_vssa $width $y_vssa

# STBY_A strip
lift $x_stby [dict get $levels STBY_A]
rect metal4 [expr {$x_stby - 0.15}] 0 [expr {$x_stby + 0.15}] $height

# Rails with their taps, and the supply strips
tile_rails [expr {$width - 0.1}] $y_vss $y_vdd $x_vss $x_vdd $height

# Label the ports
set index 1
foreach {name layer x y} [list VSSA metal3 [expr {$width - 0.2}] $y_vssa STBY_A metal4 $x_stby 1.0 \
        VDD metal4 $x_vdd 1.0 VSS metal4 $x_vss 1.0] {
    port_label $name $layer $x $y $index
    incr index
}

# check and write
select top cell
drc check
drc catchup
puts "array_footer: [drc list count total] Magic DRC errors"
writeall force
gds write array_footer
quit -noprompt
