# periph_switch layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force periph_switch.mag

# Size, rows and tracks (um). The devices sit at the left end; the MIM in two
# units fills the row over them on Metal5 and TopMetal1, its bottom plate on
# the VSS rail and its top plate brought down onto the VDDP strip.
set width 55.3
set height 5.75
set y_n 1.35
set y_p 4.0
set y_vss 0.25
set y_vdd 5.1
set y_wl 3.035
set y_clamp 2.2
set y_stby 2.62
set y_vddp 3.04
set x_vddp 1.7
set x_stby 5.4
set x_vdd 11.4
set x_vss 12.2
set y_mid [expr {$height / 2.0}]
set mim_w 4.0
set mim_l 24.5
set plate_x 3.5

set top_cell periph_switch
load periph_switch

# Header in three fingers, VDD outside and VDDP between
lassign [device mhead sg13_lv_pmos 1.0 0.5 1.0 $y_p v] head_gate head_vdd head_vddp
lassign [device mhead2 sg13_lv_pmos 1.0 0.5 2.4 $y_p v] head2_gate head2_vddp head2_vdd
lassign [device mhead3 sg13_lv_pmos 1.0 0.5 3.8 $y_p v] head3_gate head3_vdd head3_vddp
foreach point [list $head_vdd $head2_vdd $head3_vdd] {
    to_rail $point $y_vdd
}
rect metal1 [lindex $head_vddp 0] [expr {$y_p - 0.13}] [lindex $head2_vddp 0] [expr {$y_p + 0.13}]
stack $x_vddp $y_p 4 h
via1 [lindex $head3_vddp 0] $y_p v
wire metal2 0.2 $x_vddp $y_p [lindex $head3_vddp 0] $y_p
hbar [lindex $head_gate 1] 1.0 3.8

# Word-side clamps, drains on their strips and the WL track
set clamps {}
foreach {name x} {mcwl 0.7 mcwlen 2.7 mcwe 3.9 mceval 5.1 mclat 6.3} {
    lassign [device $name sg13_lv_nmos 0.3 0.13 $x $y_n] gate drain source
    to_rail $source $y_vss
    lappend clamps [lindex $drain 0]
}
lassign $clamps x_wl x_wlen x_we x_eval x_lat
stack $x_wl $y_n 3 h
wire metal3 0.2 $x_wl $y_n $x_wl $y_wl
wire metal3 0.2 [expr {$x_wl - 0.1}] $y_wl $width $y_wl
foreach x $clamps {
    rect metal1 [expr {$x - 0.145}] [expr {$y_n - 0.35}] [expr {$x + 0.145}] [expr {$y_n + 0.105}]
}
foreach x [list $x_wlen $x_we $x_eval $x_lat] {
    stack $x $y_n 4 h
    rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
hbar 1.72 0.7 6.6
via1 6.6 1.72 h
wire metal2 0.2 6.6 1.72 6.6 $y_clamp

# AWAKE inverter
lassign [device menn sg13_lv_nmos 0.2 0.13 7.7 $y_n] enn_gate enn_vss enn_out
lassign [device menp sg13_lv_pmos 0.3 0.13 7.7 $y_p v] enp_gate enp_vdd enp_out
to_rail $enn_vss $y_vss
to_rail $enp_vdd $y_vdd
vbar 7.7 [lindex $enn_gate 1] [lindex $enp_gate 1]
hbar $y_n [lindex $enn_out 0] 8.2
hbar $y_p [lindex $enp_out 0] 8.2
vbar 8.2 $y_n $y_p
hbar $y_stby 8.2 9.1

# CLAMP: NAND of AWAKE and VDDP
lassign [device mcln1 sg13_lv_nmos 0.3 0.13 9.1 $y_n] cln1_gate cln1_out cln1_mid
lassign [device mclp1 sg13_lv_pmos 0.3 0.13 9.1 $y_p v] clp1_gate clp1_vdd clp1_out
lassign [device mcln2 sg13_lv_nmos 0.3 0.13 10.5 $y_n] cln2_gate cln2_mid cln2_vss
lassign [device mclp2 sg13_lv_pmos 0.3 0.13 10.5 $y_p v] clp2_gate clp2_out clp2_vdd
to_rail $cln2_vss $y_vss
to_rail $clp1_vdd $y_vdd
to_rail $clp2_vdd $y_vdd
vbar 9.1 [lindex $cln1_gate 1] [lindex $clp1_gate 1]
vbar 10.5 [lindex $cln2_gate 1] [lindex $clp2_gate 1]
hbar $y_n [lindex $cln1_mid 0] [lindex $cln2_mid 0]
hbar $y_p [lindex $clp1_out 0] [lindex $clp2_out 0]
hbar $y_n 8.6 [lindex $cln1_out 0]
via1 8.6 $y_n v
vbar 9.8 $y_p $y_clamp
via1 9.8 $y_clamp h
wire metal2 0.2 8.6 $y_n 8.6 $y_clamp
wire metal2 0.2 6.5 $y_clamp 9.9 $y_clamp

# STBY_P from the header gates to the inverter and its strip
vbar 3.8 [lindex $head3_gate 1] $y_stby
via1 3.8 $y_stby h
via1 7.7 $y_stby h
wire metal2 0.2 3.655 $y_stby 7.845 $y_stby
rect metal2 [expr {$x_stby - 0.145}] 2.2 [expr {$x_stby + 0.145}] $y_stby
lift $x_stby 2.3
rect metal4 [expr {$x_stby - 0.15}] 0 [expr {$x_stby + 0.15}] $height

# VDDP to the NAND gate
wire metal2 0.2 $x_vddp $y_p $x_vddp $y_vddp
wire metal2 0.2 [expr {$x_vddp - 0.1}] $y_vddp 10.645 $y_vddp
via1 10.5 $y_vddp h
rect metal4 [expr {$x_vddp - 0.15}] 0 [expr {$x_vddp + 0.15}] $height

# MIM in two units, turned to lie along the row
box 0 0 0 0
magic::gencell sg13g2::cap_cmim mim_tmp w $mim_w l $mim_l nx 1 ny 1
set mim_def [instance list celldef mim_tmp]
select cell mim_tmp
delete
set plate_l [expr {$mim_l + 1.2}]
foreach {name index} {cdecap 0 cdecap2 1} {
    set x [expr {$plate_x + $plate_l * ($index + 0.5)}]
    box 0 0 0 0
    getcell $mim_def 90 child 0 0 parent [um $x] [um $y_mid]
    identify $name
}

# Top plate: TopMetal1 over both units to a Metal5 pad on the VDDP strip
rect metal6 0.9 [expr {$y_mid - 1.8}] [expr {$plate_x + 2 * $plate_l - 1.0}] [expr {$y_mid + 1.8}]
pad metal5 $x_vddp $y_mid 1.0 1.0
pad via5 $x_vddp $y_mid 0.62 0.62
pad via4 $x_vddp $y_mid 0.2 0.2
pad metal4 $x_vddp $y_mid 0.3 0.3

# Bottom plate: a tab past the MIM's end down to the VSS rail, because Via4
# must stay 0.81 from the MIM
rect metal5 2.8 0.1 [expr {$plate_x + 0.5}] 1.0
stack 3.1 $y_vss 4 h
rect metal4 2.95 0.05 3.25 0.55
pad via4 3.1 $y_vss 0.2 0.2

# Rails with their taps, and the supply strips
tile_rails 12.6 $y_vss $y_vdd $x_vss $x_vdd $height

# Label the ports
set index 1
foreach {name layer x y} [list VDDP metal4 $x_vddp 1.0 STBY_P metal4 $x_stby 1.0 \
        WL metal3 [expr {$width - 0.2}] $y_wl WLEN metal4 $x_wlen 0.5 WE metal4 $x_we 0.5 \
        EVAL metal4 $x_eval 0.5 LAT metal4 $x_lat 0.5 VDD metal4 $x_vdd 1.0 VSS metal4 $x_vss 0.5] {
    port_label $name $layer $x $y $index
    incr index
}

# check and write
select top cell
drc check
drc catchup
puts "periph_switch: [drc list count total] Magic DRC errors"
writeall force
gds write periph_switch
quit -noprompt
