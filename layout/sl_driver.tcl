# sl_driver layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force sl_driver.mag

# Tile size, device rows and routing rows (um)
set width 7.6
set height 6.4
set y_vss 0.15
set y_vdd 5.95
set n_bottom 0.7
set n_top 1.7
set p_bottom 3.4
set row_low 2.05
set row_mid 2.5
set row_high 2.95
set y_slb_out 4.1
set y_sl_out 4.7

# Metal4 columns shared with the array
set slb_column 1.135
set key_column 1.9
set sl_column 2.665

# output stage drains
set slb_drain 1.135
set sl_drain 2.155

# join an nmos gate to the pmos gate above it
proc gate_strip {x} {
    global n_top p_bottom
    rect poly [expr {$x - 0.065}] $n_top [expr {$x + 0.065}] $p_bottom
}

# poly bar from gate x1 to a contact at x2 on a routing row
proc gate_contact {x1 x2 y} {
    rect poly [expr {min($x1, $x2) - 0.065}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.065}] [expr {$y + 0.15}]
    pad poly $x2 $y 0.3 0.3
    pad pc $x2 $y 0.16 0.16
}

# Metal2 column joining an nmos drain to a pmos drain
proc drain_column {x y1 y2} {
    foreach y [list $y1 $y2] {
        pad metal1 $x $y 0.26 0.36
        via1 $x $y v
    }
    wire metal2 0.2 $x $y1 $x $y2
}

# inverter with its nmos below its pmos and the drain on the right, giving back
# the x of its gate contact and of its drain
proc inverter {name x wn wp contact_y} {
    global n_top p_bottom y_vss y_vdd
    lassign [device mn$name sg13_lv_nmos $wn 0.13 $x [expr {$n_top - $wn / 2.0}] 0 none] - n_source n_drain
    lassign [device mp$name sg13_lv_pmos $wp 0.13 $x [expr {$p_bottom + $wp / 2.0}] 0 none] - p_source p_drain
    gate_strip $x
    to_rail $n_source $y_vss
    to_rail $p_source $y_vdd
    set contact_x [expr {$x - 0.35}]
    gate_contact $x $contact_x $contact_y
    set drain_x [lindex $n_drain 0]
    drain_column $drain_x [lindex $n_drain 1] [lindex $p_drain 1]
    return [list $contact_x $drain_x]
}

set top_cell sl_driver
load sl_driver

# Output stage, four fingers in one diffusion: VDD-SLB-VDD-SL-VDD over VSS-SLB-VSS-SL-VSS
set n_center [expr {$n_bottom + 0.5}]
set p_center [expr {$p_bottom + 1.0}]
set index 0
foreach gate {0.88 1.39 1.9 2.41} {
    set orient [expr {$index % 2 ? "h" : "0"}]
    lassign [device mnout$index sg13_lv_nmos 1.0 0.13 $gate $n_center $orient none] - n_left n_right
    lassign [device mpout$index sg13_lv_pmos 2.0 0.13 $gate $p_center $orient none] - p_left p_right
    gate_strip $gate
    if {$index % 2 == 0} {
        to_rail $n_left $y_vss
        to_rail $p_left $y_vdd
    } else {
        to_rail $n_right $y_vss
        to_rail $p_right $y_vdd
    }
    incr index
}
gate_contact 0.88 $slb_drain $row_low
gate_contact 1.39 $slb_drain $row_low
gate_contact 1.9 $sl_drain $row_mid
gate_contact 2.41 $sl_drain $row_mid

# place the input and middle inverters
lassign [inverter slb2 3.6 0.8 1.6 $row_high] slb2_in slb2_out
lassign [inverter slb1 4.9 0.3 0.6 $row_low] slb1_in slb1_out
lassign [inverter sl1 6.2 0.4 0.8 $row_low] sl1_in sl1_out

# slb_drive_b on the low row and sl_drive_b on the middle row
wire metal1 0.2 [expr {$slb_drain - 0.13}] $row_low $slb2_out $row_low
via1 $slb2_out $row_low v
wire metal1 0.2 [expr {$sl_drain - 0.13}] $row_mid $sl1_out $row_mid
via1 $sl1_out $row_mid v

# slb_drive_a on the high row
wire metal1 0.2 [expr {$slb2_in - 0.13}] $row_high $slb1_out $row_high
via1 $slb1_out $row_high v

# KEY from its Metal4 column onto a Metal3 track over both input gates
wire metal4 0.2 $key_column 0 $key_column $row_low
pad metal4 $key_column $row_low 0.2 0.29
pad via3 $key_column $row_low 0.2 0.2
pad metal3 $key_column $row_low 0.38 0.38
wire metal3 0.2 $key_column $row_low $sl1_in $row_low
foreach x [list $slb1_in $sl1_in] {
    pad metal1 $x $row_low 0.38 0.26
    stack $x $row_low 3 h
}

# Output drains up to the Metal4 columns, each on its own Metal3 jog
foreach x [list $slb_drain $sl_drain] {
    drain_column $x $n_center $y_sl_out
}
foreach {drain column y} [list $slb_drain $slb_column $y_slb_out $sl_drain $sl_column $y_sl_out] {
    stack $drain $y 3
    wire metal3 0.38 $drain $y $column $y
    pad metal3 $column $y 0.38 0.38
    pad via3 $column $y 0.2 0.2
    pad metal4 $column $y 0.2 0.29
    wire metal4 0.2 $column $y $column $height
}

# Rails with their taps
column_rails $width $height $y_vss $y_vdd [expr {$p_bottom - 0.31}]

# Label the ports
set index 1
foreach {name layer x y} [list KEY metal4 $key_column 0.2 SL metal4 $sl_column [expr {$height - 0.2}] \
        SLB metal4 $slb_column [expr {$height - 0.2}] VDD metal1 0.3 $y_vdd VSS metal1 0.3 $y_vss] {
    port_label $name $layer $x $y $index
    incr index
}
writeall force

# write GDS
gds write sl_driver
puts "sl_driver: $width x $height um"
quit -noprompt
