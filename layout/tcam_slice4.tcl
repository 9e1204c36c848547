# tcam_slice4 layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from empty cells, not from the last run's
file delete -force tcam_cell.mag tcam_slice4.mag

# Cell pitch, axes and row heights (um)
set width 7.6
set height 5.75
set data_axis 1.9
set mask_axis 5.7
set y_eval 0.3
set y_link 0.45
set y_search 0.9
set y_stack 1.5
set y_gate 1.92
set y_gate_via 2.05
set y_vssa 2.45
set y_vss 2.55
set y_wl 3.035
set y_vssa_via 3.05
set y_n 3.45
set y_low 3.85
set y_high 4.25
set y_p 4.65
set y_vdd 5.3
set y_bit 3.9

# One 6T cell, mirrored about its axis. The left gate is tapped on the upper
# track and the right gate on the lower one, so the cross-coupling stays in
# Metal1 while every device keeps its mirror image.
proc storage {axis left bit bitb drops} {
    global y_n y_p y_low y_high y_vssa y_vssa_via y_vdd y_wl y_bit y_gate_via
    set prefix [string tolower $left]

    # place the inverters and access devices
    set pull_up [device mp$prefix sg13_lv_pmos 0.15 0.5 [expr {$axis - 0.75}] $y_p 0 none]
    device mp${prefix}b sg13_lv_pmos 0.15 0.5 [expr {$axis + 0.75}] $y_p h none
    device mn$prefix sg13_lv_nmos 0.2 0.13 [expr {$axis - 0.75}] $y_n 0 none
    device mn${prefix}b sg13_lv_nmos 0.2 0.13 [expr {$axis + 0.75}] $y_n h none
    device ma$prefix sg13_lv_nmos 0.2 0.13 [expr {$axis - 1.32}] $y_n v
    device ma${prefix}b sg13_lv_nmos 0.2 0.13 [expr {$axis + 1.32}] $y_n 180

    # join each inverter's gates and tap them
    foreach side {-1 1} y_tap [list $y_high $y_low] {
        set gate [expr {$axis + 0.75 * $side}]
        rect poly [expr {$gate - 0.065}] [expr {$y_n + 0.1}] [expr {$gate + 0.065}] [expr {$y_p - 0.075}]
        rect poly [expr {$axis + 0.09 * $side}] [expr {$y_tap - 0.15}] [expr {$gate - 0.065 * $side}] [expr {$y_tap + 0.15}]
        pad pc [expr {$axis + 0.24 * $side}] $y_tap 0.16 0.16
    }

    # cross-couple: drains down each side, gate taps across
    set pull_up_drain [expr {$axis - [lindex $pull_up 1 0]}]
    set pull_up_source [expr {$axis - [lindex $pull_up 2 0]}]
    foreach side {-1 1} {
        wire metal1 0.2 [expr {$axis + 1.035 * $side}] $y_n [expr {$axis + 1.035 * $side}] $y_p
        rect metal1 [expr {$axis + 0.935 * $side}] [expr {$y_p - 0.13}] [expr {$axis + ($pull_up_drain + 0.13) * $side}] [expr {$y_p + 0.13}]
    }
    wire metal1 0.16 [expr {$axis - 0.37}] $y_high [expr {$axis + 1.135}] $y_high
    wire metal1 0.16 [expr {$axis - 1.135}] $y_low [expr {$axis + 0.37}] $y_low
    port_label $left metal1 [expr {$axis - 0.7}] $y_low
    port_label ${left}B metal1 [expr {$axis + 0.7}] $y_high

    # tie the pull-ups to VDD
    foreach side {-1 1} {
        set source [expr {$axis + $pull_up_source * $side}]
        rect metal1 [expr {$source - 0.13}] $y_p [expr {$source + 0.13}] $y_vdd
    }

    # Jog the pull-down sources outward before they drop to the VSSA rail on
    # Metal3: straight down they would land on the Metal2 drops and the VSS rail.
    foreach side {-1 1} {
        set source [expr {$axis + 0.465 * $side}]
        set column [expr {$axis + 0.7 * $side}]
        rect metal1 [expr {$source - 0.13}] [expr {$y_vssa_via - 0.145}] [expr {$source + 0.13}] $y_n
        wire metal1 0.29 $source $y_vssa_via $column $y_vssa_via
        via1 $column $y_vssa_via v
        wire metal2 0.2 $column $y_vssa_via $column $y_vssa
        via2 $column $y_vssa
    }

    # bring the bit lines up to Metal4 and the access gates up to the word line
    foreach side {-1 1} name [list $bit $bitb] {
        set column [expr {$axis + 1.605 * $side}]
        rect metal1 [expr {$column - 0.13}] [expr {$y_n - 0.08}] [expr {$column + 0.13}] [expr {$y_bit + 0.145}]
        stack $column $y_bit 4
        set tap [expr {$axis + 1.39 * $side}]
        rect metal1 [expr {$axis + 1.19 * $side}] [expr {$y_wl - 0.125}] [expr {$axis + 1.6 * $side}] [expr {$y_wl + 0.125}]
        stack $tap $y_wl 3
    }

    # drop the stored nodes to the compare stack on Metal2, each from its own track
    foreach {x y} $drops {
        via1 $x $y h
        wire metal2 0.2 $x $y $x $y_gate_via
    }
}

# Gate taps of the compare stack
proc upper_gate {x} {
    global y_gate y_gate_via
    rect metal1 [expr {$x - 0.13}] [expr {$y_gate - 0.08}] [expr {$x + 0.13}] [expr {$y_gate + 0.28}]
    via1 $x $y_gate_via v
}
proc lower_gate {x y top} {
    global y_stack
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y_stack - 0.34}]
    stack $x $y $top
}

# Draw one ternary cell
set top_cell tcam_cell
load tcam_cell
set a $data_axis
set b $mask_axis

storage $a D BL BLB [list [expr {$a - 0.255}] $y_low [expr {$a + 0.255}] $y_high]
storage $b C MBL MBLB [list [expr {$b - 0.255}] $y_low]

# compare branches ML-SLB-N2-D-X and X-DB-N1-SL-ML share one diffusion
device mslb sg13_lv_nmos 0.4 0.13 [expr {$a - 0.765}] $y_stack v
device md sg13_lv_nmos 0.4 0.13 [expr {$a - 0.255}] $y_stack 0
device mdb sg13_lv_nmos 0.4 0.13 [expr {$a + 0.255}] $y_stack 0
device msl sg13_lv_nmos 0.4 0.13 [expr {$a + 0.765}] $y_stack v

# mask and evaluate devices X-C-Y-EVAL-VSS
device mmask sg13_lv_nmos 0.4 0.13 [expr {$b - 0.255}] $y_stack 0
device meval sg13_lv_nmos 0.4 0.13 [expr {$b + 0.255}] $y_stack v

# wire the stack gates
upper_gate [expr {$a - 0.255}]
upper_gate [expr {$a + 0.255}]
upper_gate [expr {$b - 0.255}]
lower_gate [expr {$a - 0.765}] $y_search 4
lower_gate [expr {$a + 0.765}] $y_search 4
lower_gate [expr {$b + 0.255}] $y_eval 3

# match line taps at both ends of the branches
foreach side {-1 1} {
    set x [expr {$a + 1.02 * $side}]
    rect metal1 [expr {$x - 0.13 * $side}] [expr {$y_stack - 0.145}] [expr {$x + 0.23 * $side}] [expr {$y_stack + 0.145}]
    stack $x $y_stack 3
}

# widen the pads of the inner stack nodes to the minimum Metal1 area
foreach x [list [expr {$a - 0.51}] [expr {$a + 0.51}] $b] {
    pad metal1 $x $y_stack 0.38 0.26
}

# join the branches to the mask device under the stack
wire metal1 0.2 $a $y_stack $a [expr {$y_link - 0.1}]
wire metal1 0.2 $a $y_link [expr {$b - 0.51}] $y_link
wire metal1 0.2 [expr {$b - 0.51}] [expr {$y_link - 0.1}] [expr {$b - 0.51}] $y_stack

# ground the evaluate device
rect metal1 [expr {$b + 0.38}] [expr {$y_stack - 0.13}] [expr {$b + 0.64}] $y_vss

# rails with their substrate and well taps
rect metal1 0 [expr {$y_vss - 0.15}] $width [expr {$y_vss + 0.15}]
rect psd 0 [expr {$y_vss - 0.15}] $width [expr {$y_vss + 0.15}]
rect nwell 0 [expr {$y_p - 0.55}] $width $height
rect nsd 0.25 [expr {$y_vdd - 0.15}] [expr {$width - 0.25}] [expr {$y_vdd + 0.15}]
rect metal1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
    pad psc $x $y_vss 0.16 0.16
    pad nsc $x $y_vdd 0.16 0.16
}

# Keep the VSSA rail clear of substrate taps: a second tapped ground would be
# one net with VSS.
wire metal3 0.3 0 $y_vssa $width $y_vssa

# row wires on Metal3, column wires on Metal4
foreach y [list $y_eval $y_stack $y_wl] {
    wire metal3 0.2 0 $y $width $y
}
set columns [dict create \
    BL [expr {$a - 1.605}] SLB [expr {$a - 0.765}] SL [expr {$a + 0.765}] BLB [expr {$a + 1.605}] \
    MBL [expr {$b - 1.605}] MBLB [expr {$b + 1.605}]]
dict for {name x} $columns {
    wire metal4 0.2 $x 0 $x $height
}

# label the ports
set index 1
foreach {name layer x y} [list \
    BL metal4 [dict get $columns BL] 0.1 BLB metal4 [dict get $columns BLB] 0.1 \
    MBL metal4 [dict get $columns MBL] 0.1 MBLB metal4 [dict get $columns MBLB] 0.1 \
    SL metal4 [dict get $columns SL] 0.1 SLB metal4 [dict get $columns SLB] 0.1 \
    WL metal3 0.1 $y_wl ML metal3 0.1 $y_stack EVAL metal3 0.1 $y_eval \
    VDD metal1 0.1 $y_vdd VSSA metal3 0.1 $y_vssa VSS metal1 0.1 $y_vss] {
    port_label $name $layer $x $y $index
    incr index
}

# Tile four cells in one orientation
set top_cell tcam_slice4
load tcam_slice4
for {set bit 0} {$bit < 4} {incr bit} {
    box 0 0 0 0
    getcell tcam_cell child 0 0 parent [um [expr {$bit * $width}]] 0
    identify xc$bit
}

# Label the ports and the stored nodes in the top cell, on small pads of the
# same metal, so that the labels survive flattening.
set index 1
for {set bit 0} {$bit < 4} {incr bit} {
    set x0 [expr {$bit * $width}]
    foreach name {BL BLB MBL MBLB SL SLB} {
        set x [expr {$x0 + [dict get $columns $name]}]
        pad metal4 $x 0.2 0.2 0.4
        port_label $name$bit metal4 $x 0.2 $index
        incr index
    }
}
foreach {name layer y} [list WL metal3 $y_wl ML metal3 $y_stack EVAL metal3 $y_eval VDD metal1 $y_vdd \
        VSSA metal3 $y_vssa VSS metal1 $y_vss] {
    pad $layer 0.3 $y 0.4 0.2
    port_label $name $layer 0.3 $y $index
    incr index
}
for {set bit 0} {$bit < 4} {incr bit} {
    set x0 [expr {$bit * $width}]
    foreach {name axis y} [list d $a $y_low db $a $y_high c $b $y_low cb $b $y_high] {
        set x [expr {$x0 + $axis + ($name in {d c} ? -0.7 : 0.7)}]
        pad metal1 $x $y 0.2 0.16
        port_label xc${bit}_$name metal1 $x $y
    }
}
writeall force

# write GDS
gds write tcam_slice4
puts "tcam_slice4: [box values]"
quit -noprompt
