# write_driver layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force write_driver.mag

# Tile size, device rows and routing rows (um). The tile is two halves 3.8 um
# apart: BL and BLB on the left, MBL and MBLB on the right.
set width 7.6
set height 6.35
set half 3.8
set y_vss 0.15
set y_vdd 5.875
set n_bottom 0.7
set n_top 1.7
set y_bit_jog 1.2
set y_poly_jog 2.2
set y_we 2.4
set y_din 3.0
set y_cin 3.6
set y_data_b 4.05
set y_pre 4.5
set p_bottom 4.72
set y_p_jog 5.02
set y_top_jog $y_vdd

# Metal4 inputs
set din_column 5.0
set cin_column 6.2

# via1 on a diffusion contact, with Metal1 grown to the minimum area
proc contact_via {x y} {
    pad metal1 $x $y 0.26 0.36
    via1 $x $y v
}

# Via3 onto a Metal4 column at the end of a Metal3 jog
proc via3 {x y} {
    pad metal3 $x $y 0.3 0.38
    pad via3 $x $y 0.2 0.2
    pad metal4 $x $y 0.2 0.29
}

# Metal1 from a gate contact straight up to a routing row
proc gate_stub {x y} {
    global n_top
    wire metal1 0.2 $x [expr {$n_top + 0.14}] $x $y
}

# x of a point given in the left half's own coordinates
proc at {local} {
    global origin mirror half
    if {$mirror} {
        return [expr {$origin + $half - $local}]
    }
    return [expr {$origin + $local}]
}

# One half: write stacks, data inverter, precharge and equaliser. The outer
# column sits at the tile edge and the inner column next to the inverter. The
# right half is drawn as the mirror image of the left, because the pSD outlines
# of two precharge devices of different widths leave a notch where tiles abut.
proc column_half {offset flip outer data outer_gets_data data_row data_column} {
    global origin mirror n_top n_center p_bottom y_vss y_vdd y_bit_jog y_we y_data_b y_pre y_p_jog y_top_jog
    global y_poly_jog height
    set origin $offset
    set mirror $flip
    set prefix [string tolower $outer]

    # Write stacks outer-WE-pull-gate-VSS-gate-pull-WE-inner in one diffusion
    set index 0
    foreach gate {0.55 1.06 1.57 2.08} {
        device mn${prefix}$index sg13_lv_nmos 1.0 0.13 [at $gate] $n_center [expr {$index % 2 ? "h" : "0"}]
        incr index
    }
    to_rail [list [at 1.315] $n_center] $y_vss

    # WE gates up to the WE track
    foreach x [list [at 0.55] [at 2.08]] {
        gate_stub $x $y_we
        stack $x $y_we 3
    }

    # data gate up to its track, the other stack gate up to the inverter's row
    if {$outer_gets_data} {
        set data_gate [at 1.06]
        set data_b_gate [at 1.57]
    } else {
        set data_gate [at 1.57]
        set data_b_gate [at 1.06]
    }
    gate_stub $data_gate $data_row
    pad metal1 $data_gate $data_row 0.38 0.26
    stack $data_gate $data_row 3

    # Data inverter, nmos in the stack row and pmos in the precharge row. The
    # pmos sits 75 nm further in than the nmos, because the precharge devices
    # were moved in to keep their wells inside the tile.
    set n_y [expr {$n_top - 0.15}]
    set p_y [expr {$p_bottom + 0.3}]
    device mn$data sg13_lv_nmos 0.3 0.13 [at 3.215] $n_y 0 none
    device mp$data sg13_lv_pmos 0.6 0.13 [at 3.29] $p_y 0 none
    set low [expr {$y_poly_jog - 0.1}]
    set high [expr {$y_poly_jog + 0.1}]
    rect poly [at 3.15] $n_top [at 3.28] $high
    rect poly [at 3.15] $low [at 3.355] $high
    rect poly [at 3.225] $low [at 3.355] $p_bottom
    to_rail [list [at 3.47] $n_y] $y_vss
    to_rail [list [at 3.545] $p_y] $y_vdd
    set contact_x [at 3.64]
    rect poly [at 3.225] [expr {$data_row - 0.15}] [at 3.79] [expr {$data_row + 0.15}]
    pad pc $contact_x $data_row 0.16 0.16
    pad metal1 $contact_x $data_row 0.38 0.26
    stack $contact_x $data_row 3

    # inverter output to the other stack gate
    set drain_x [at 3.035]
    contact_via [at 2.96] $n_y
    contact_via $drain_x $p_y
    pad metal2 [at 2.9975] $n_y 0.275 0.29
    wire metal2 0.2 $drain_x $n_y $drain_x $p_y
    gate_stub $data_b_gate $y_data_b
    wire metal1 0.2 $data_b_gate $y_data_b $drain_x $y_data_b
    pad metal1 $data_b_gate $y_data_b 0.2 0.2
    via1 $drain_x $y_data_b v

    # Precharge pair outer-VDD-inner and the equaliser, gates below
    set p_center [expr {$p_bottom + 0.25}]
    device mp${prefix}pre sg13_lv_pmos 0.5 0.13 [at 0.74] $p_center [expr {$mirror ? "180" : "v"}]
    device mp${prefix}bpre sg13_lv_pmos 0.5 0.13 [at 1.25] $p_center [expr {$mirror ? "v" : "180"}]
    device mp${prefix}eq sg13_lv_pmos 0.3 0.13 [at 2.27] [expr {$p_bottom + 0.15}] v
    to_rail [list [at 0.995] $p_center] $y_vdd

    # BLPRE_B gates along one Metal1 line, onto the track through a long Metal2 pad
    wire metal1 0.2 [at 0.61] $y_pre [at 2.4] $y_pre
    set x [at 1.76]
    via1 $x $y_pre h
    pad metal2 $x $y_pre 0.72 0.2
    pad via2 $x $y_pre 0.2 0.2

    # Outer column: both drains stacked onto its Metal4 wire
    set outer_x [at 0.295]
    stack $outer_x $n_center 4
    pad metal1 [at 0.485] $y_p_jog 0.26 0.36
    stack [at 0.485] $y_p_jog 3
    wire metal3 0.38 [at 0.485] $y_p_jog $outer_x $y_p_jog
    via3 $outer_x $y_p_jog

    # Inner column: nmos drain jogged across the inverter on Metal3
    set inner_x [at 3.505]
    stack [at 2.335] $y_bit_jog 3
    wire metal3 0.38 [at 2.335] $y_bit_jog [at 3.655] $y_bit_jog
    via3 $inner_x $y_bit_jog

    # precharge and equaliser drains on one Metal3 jog
    foreach local {1.505 2.525} {
        contact_via [at $local] $y_p_jog
        stack [at $local] $y_p_jog 3
    }
    wire metal3 0.38 [at 1.505] $y_p_jog [at 3.655] $y_p_jog
    via3 $inner_x $y_p_jog

    # Equaliser's outer side over the rail and back to the outer column
    set x [at 2.015]
    contact_via $x $y_p_jog
    wire metal2 0.2 $x $y_p_jog $x $y_top_jog
    via2 $x $y_top_jog
    wire metal3 0.2 $outer_x $y_top_jog [at 2.16] $y_top_jog
    via3 $outer_x $y_top_jog

    # Metal4 columns from the stack row to the top edge
    foreach x [list $outer_x $inner_x] {
        wire metal4 0.2 $x $n_center $x $height
    }

    # data input from its Metal4 column onto its track
    set x_ends [lsort -real [list $data_gate $contact_x $data_column]]
    wire metal3 0.2 [lindex $x_ends 0] $data_row [lindex $x_ends end] $data_row
    via3 $data_column $data_row
    wire metal4 0.2 $data_column 0 $data_column $data_row
}

set top_cell write_driver
load write_driver

set n_center [expr {$n_bottom + 0.5}]
column_half 0 0 BL din 0 $y_din $din_column
column_half $half 1 MBLB cin 1 $y_cin $cin_column

# Full-width Metal3 tracks
foreach y [list $y_we $y_pre] {
    wire metal3 0.2 0 $y $width $y
}

# Rails with their taps
column_rails $width $height $y_vss $y_vdd [expr {$p_bottom - 0.31}]

# Label the ports
set index 1
set y_label [expr {$height - 0.2}]
foreach {name layer x y} [list DIN metal4 $din_column 0.2 CIN metal4 $cin_column 0.2 \
        WE metal3 0.3 $y_we BLPRE_B metal3 0.3 $y_pre \
        BL metal4 0.295 $y_label BLB metal4 3.505 $y_label MBL metal4 4.095 $y_label MBLB metal4 7.305 $y_label \
        VDD metal1 0.3 $y_vdd VSS metal1 0.3 $y_vss] {
    port_label $name $layer $x $y $index
    incr index
}
writeall force

# write GDS
gds write write_driver
puts "write_driver: $width x $height um"
quit -noprompt
