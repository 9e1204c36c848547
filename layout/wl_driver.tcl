# wl_driver layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force wl_driver.mag

# Size, rows and tracks (um). Only the Metal4 strips cross the top and bottom
# edges, so that the rows of a column abut. The n-well stops 0.25 below the
# top edge, clear of the next row's substrate taps.
set width 5.6
set height 5.75
set y_n 1.35
set y_p 4.0
set y_vss 0.25
set y_vdd 5.1
set y_wl 3.035
set y_gate 2.45
set y_sel 2.45
set y_wlen 2.45
set x_vss 0.5
set x_wlen 1.6
set x_vdd 5.2
set x_wl 4.0

# join two contacts at one height
proc bar {from to} {
    lassign $from x1 y
    lassign $to x2
    rect metal1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
}

proc gate_column {lower upper} {
    lassign $lower x y1
    lassign $upper - y2
    wire metal1 0.16 $x $y1 $x $y2
}

set top_cell wl_driver
load wl_driver

# NAND of SEL and WLEN, WLEN next to the output
lassign [device mnsel sg13_lv_nmos 0.8 0.13 1.0 $y_n] nsel_gate nsel_vss nsel_mid
lassign [device mpsel sg13_lv_pmos 0.6 0.13 1.0 $y_p v] psel_gate psel_vdd psel_out
lassign [device mnwlen sg13_lv_nmos 0.8 0.13 2.2 $y_n] nwlen_gate nwlen_mid nwlen_out
lassign [device mpwlen sg13_lv_pmos 0.6 0.13 2.2 $y_p v] pwlen_gate pwlen_vdd pwlen_out
gate_column $nsel_gate $psel_gate
gate_column $nwlen_gate $pwlen_gate
bar $nsel_mid $nwlen_mid

# Output inverter, the pmos in two fingers
lassign [device mnwl sg13_lv_nmos 1.2 0.13 3.4 $y_n] nwl_gate nwl_vss nwl_out
lassign [device mpwl sg13_lv_pmos 1.2 0.13 3.4 $y_p v] pwl_gate pwl_vdd pwl_out
lassign [device mpwl2 sg13_lv_pmos 1.2 0.13 4.6 $y_p v] pwl2_gate pwl2_out pwl2_vdd
gate_column $nwl_gate $pwl_gate
bar $pwl_out $pwl2_out

# Supplies
to_rail $nsel_vss $y_vss
to_rail $nwl_vss $y_vss
foreach point [list $psel_vdd $pwlen_vdd $pwl_vdd $pwl2_vdd] {
    to_rail $point $y_vdd
}

# Gate node: NAND output on Metal2, over the WLEN pmos and down to both output gates
set x_riser [lindex $nwlen_out 0]
set y_join [expr {$y_p + 0.1}]
via1 $x_riser [expr {$y_n + 0.2}] v
via1 $x_riser $y_join h
via1 [lindex $psel_out 0] $y_join h
wire metal2 0.2 $x_riser [expr {$y_n + 0.2}] $x_riser $y_join
wire metal2 0.2 [lindex $psel_out 0] $y_join $x_riser $y_join
set x_far [lindex $pwl2_gate 0]
wire metal2 0.2 $x_riser $y_gate [expr {$x_far + 0.1}] $y_gate
via1 [lindex $nwl_gate 0] $y_gate v
rect metal1 [expr {[lindex $nwl_gate 0] - 0.13}] [lindex $nwl_gate 1] [expr {[lindex $nwl_gate 0] + 0.13}] $y_gate
via1 $x_far $y_gate v
wire metal1 0.16 $x_far $y_gate $x_far [lindex $pwl2_gate 1]

# WL: each side lifted to the Metal3 track on its own, clear of the gate node
rect metal1 [lindex $nwl_out 0] [expr {$y_n - 0.13}] [expr {$x_wl + 0.13}] [expr {$y_n + 0.13}]
stack $x_wl $y_n 3 h
wire metal3 0.2 $x_wl $y_n $x_wl $y_wl
via1 $x_wl $y_p h
wire metal2 0.2 $x_wl $y_wl $x_wl $y_p
via2 $x_wl $y_wl
wire metal3 0.2 0 $y_wl $width $y_wl

# SEL pad and WLEN strip on the input gates
stack [lindex $nsel_gate 0] $y_sel 3
stack $x_wlen $y_wlen 4
wire metal1 0.16 $x_wlen $y_wlen [lindex $nwlen_gate 0] $y_wlen
rect metal4 [expr {$x_wlen - 0.15}] 0 [expr {$x_wlen + 0.15}] $height

# Rails with their taps, and the supply strips
tile_rails [expr {$width - 0.1}] $y_vss $y_vdd $x_vss $x_vdd $height

# Label the ports
set index 1
foreach {name layer x y} [list SEL metal3 [lindex $nsel_gate 0] $y_sel WLEN metal4 $x_wlen 1.0 \
        WL metal3 [expr {$width - 0.2}] $y_wl VDD metal4 $x_vdd 1.0 VSS metal4 $x_vss 1.0] {
    port_label $name $layer $x $y $index
    incr index
}

# check and write
select top cell
drc check
drc catchup
puts "wl_driver: [drc list count total] Magic DRC errors"
writeall force
gds write wl_driver
quit -noprompt
