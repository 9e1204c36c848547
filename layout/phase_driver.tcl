# phase_driver layout

source [file normalize layout/draw.tcl]
file mkdir build/layout
cd build/layout

# start from an empty cell, not from the last run's
file delete -force phase_driver.mag

# Two strips of inverter columns share the VDD rail in the middle: the write
# strip below it (nmos row at the bottom) and the search strip above it
# (mirrored, nmos row at the top). Every device hangs from the inner edge of
# its row, so that all gate ends of a row line up along the gap. Heights in um.
set gap 2.6
set rail_vss 2.4
set rail_vdd 3.0
set row_n 2.0
set row_p 4.0
set tap_space 0.5
set left_strap 1.5

set y_vss_low [expr {$rail_vss / 2.0}]
set y_write_n [expr {$rail_vss + $tap_space + $row_n}]
set y_write_p [expr {$y_write_n + $gap}]
set y_vdd [expr {$y_write_p + $row_p + $tap_space + $rail_vdd / 2.0}]
set y_search_p [expr {$y_vdd + $rail_vdd / 2.0 + $tap_space + $row_p}]
set y_search_n [expr {$y_search_p + $gap}]
set y_vss_high [expr {$y_search_n + $row_n + $tap_space + $rail_vss / 2.0}]
set height [expr {$y_vss_high + $rail_vss / 2.0}]

# Levels in the gap, measured from the nmos edge: the delay-chain taps run on
# Metal3 tracks, and each column takes its input on a Metal2 stub
set level_tap0 0.55
set level_in 1.3
set level_tap2 2.05

# strip name -> nmos edge, pmos edge, direction from nmos to pmos, rails
set strips [dict create \
    write [dict create n_edge $y_write_n p_edge $y_write_p dir 1 vss $y_vss_low] \
    search [dict create n_edge $y_search_n p_edge $y_search_p dir -1 vss $y_vss_high]]

proc strip_get {strip key} {
    global strips
    return [dict get $strips $strip $key]
}

# height of a gap level in a strip
proc level {strip offset} {
    return [expr {[strip_get $strip n_edge] + [strip_get $strip dir] * $offset}]
}

# One row of fingers that share their diffusion contacts. Places the devices
# from x_start (the first contact) and returns the contact x and the device's
# centre height.
proc fingers {strip prefix type w l nf x_start} {
    set dir [strip_get $strip dir]
    if {$type eq "sg13_lv_nmos"} {
        set y [expr {[strip_get $strip n_edge] - $dir * $w / 2.0}]
    } else {
        set y [expr {[strip_get $strip p_edge] + $dir * $w / 2.0}]
    }
    lassign [device_cell $type $w $l none] - - - - pad_x
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x_start + 2 * $pad_x * $k}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        device $prefix$i $type $w $l [expr {$x_start + $pad_x * (2 * $i + 1)}] $y \
            [expr {$i % 2 ? "h" : "0"}] none
    }
    return [list $contacts $y]
}

# tie source contacts to the row's rail
proc sources {strip type contacts y picks} {
    global y_vdd
    set rail [expr {$type eq "sg13_lv_nmos" ? [strip_get $strip vss] : $y_vdd}]
    foreach k $picks {
        set x [lindex $contacts $k]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail
    }
}

# gather drain contacts on a Metal2 bus that reaches x_right
proc drains {w contacts y picks x_right} {
    set xs {}
    foreach k $picks {
        set x [lindex $contacts $k]
        lappend xs $x
        if {$w >= 0.8} {
            rect via1 [expr {$x - 0.1}] [expr {$y - $w / 2.0 + 0.2}] [expr {$x + 0.1}] [expr {$y + $w / 2.0 - 0.2}]
        } else {
            via1 $x $y v
            pad metal1 $x $y 0.26 0.4
        }
    }
    set half [expr {$w >= 0.8 ? ($w - 0.3) / 2.0 : 0.145}]
    rect metal2 [expr {[lindex [lsort -real $xs] 0] - 0.13}] [expr {$y - $half}] $x_right [expr {$y + $half}]
    return $half
}

# poly contact with its Metal1 and Metal2 pads; top 3 adds Via2 and a Metal3 pad
proc gate_contact {x y top} {
    pad poly $x $y 0.3 0.3
    pad pc $x $y 0.16 0.16
    pad metal1 $x $y 0.3 0.3
    if {$top >= 3} {
        stack $x $y 3
    } else {
        via1 $x $y v
    }
}

# join a gate line of the nmos row to the same finger of the pmos row
proc gate_line {strip x l} {
    set dir [strip_get $strip dir]
    rect poly [expr {$x - $l / 2.0}] [expr {[strip_get $strip n_edge] + 0.1 * $dir}] \
        [expr {$x + $l / 2.0}] [expr {[strip_get $strip p_edge] - 0.1 * $dir}]
}

# Place one column of a strip at the strip's cursor. kind is inv (all gates
# on one strap, drains on odd contacts), nand or nor (two fingers with their
# own gates, series pair in the nmos or pmos row); wp and wn are finger
# widths. Returns the output vertical's left and right, the rows' centres,
# the first drain and the gate lines.
proc column {strip prefix kind nf wp wn l out_width {input ""}} {
    global cursor level_tap0 level_in level_tap2
    set x_start [dict get $cursor $strip]
    set x_in [expr {$x_start - 0.45}]
    lassign [fingers $strip mp$prefix sg13_lv_pmos $wp $l $nf $x_start] p_contacts y_p
    lassign [fingers $strip mn$prefix sg13_lv_nmos $wn $l $nf $x_start] n_contacts y_n
    set x_end [lindex $p_contacts end]
    set gate_xs {}
    foreach a [lrange $p_contacts 0 end-1] b [lrange $p_contacts 1 end] {
        lappend gate_xs [expr {($a + $b) / 2.0}]
    }

    # sources, drains and gates by kind
    switch $kind {
        inv {
            set odd {}
            set even {}
            for {set k 0} {$k <= $nf} {incr k} {
                if {$k % 2} {lappend odd $k} else {lappend even $k}
            }
            set p_drain $odd
            set n_drain $odd
            set p_source $even
            set n_source $even
            set left [expr {$x_end - 0.13}]
        }
        nand {
            set p_drain {1}
            set p_source {0 2}
            set n_drain {2}
            set n_source {0}
            set left [expr {$x_end + 0.2}]
        }
        nor {
            set p_drain {2}
            set p_source {0}
            set n_drain {1}
            set n_source {0 2}
            set left [expr {$x_end + 0.2}]
        }
    }
    set right [expr {$left + $out_width}]
    sources $strip sg13_lv_pmos $p_contacts $y_p $p_source
    sources $strip sg13_lv_nmos $n_contacts $y_n $n_source
    drains $wp $p_contacts $y_p $p_drain $right
    drains $wn $n_contacts $y_n $n_drain $right
    rect metal2 $left [expr {min($y_p, $y_n)}] $right [expr {max($y_p, $y_n)}]

    foreach x $gate_xs {
        gate_line $strip $x $l
    }
    if {$kind eq "inv"} {
        set y_in [level $strip $level_in]
        rect poly [expr {$x_in - 0.15}] [expr {$y_in - 0.15}] [expr {[lindex $gate_xs end] + $l / 2.0}] [expr {$y_in + 0.15}]
        if {$input eq ""} {
            gate_contact $x_in $y_in 2
        } else {
            gate_contact $x_in $y_in 3
        }
    } else {
        gate_contact [lindex $gate_xs 0] [level $strip $level_tap0] 3
        gate_contact [lindex $gate_xs 1] [level $strip $level_tap2] 3
    }

    # advance past the output vertical
    dict set cursor $strip [expr {$right + 0.9}]
    return [list $left $right $y_p $y_n [lindex $p_contacts 1] $gate_xs]
}

# join an output vertical to the next column's input stub
proc stub {strip out} {
    global cursor level_in
    set x_in [expr {[dict get $cursor $strip] - 0.45}]
    set y [level $strip $level_in]
    wire metal2 0.26 [lindex $out 0] $y $x_in $y
}

# Via2 from an output vertical onto a Metal3 track at a gap level
proc tap {strip out offset} {
    set x [expr {([lindex $out 0] + [lindex $out 1]) / 2.0}]
    via2 $x [level $strip $offset]
    return $x
}

# run a Metal3 track at a gap level
proc track {strip offset x1 x2} {
    wire metal3 0.26 [expr {$x1 - 0.19}] [level $strip $offset] [expr {$x2 + 0.19}] [level $strip $offset]
}

# Via2 and Via3 arrays over an output vertical in one row; Via2 and Metal3
# reach back to the first drain when it is given
proc riser_stack {out y half top {first_drain ""}} {
    lassign $out left right
    set from [expr {$first_drain eq "" ? $left : $first_drain - 0.13}]
    rect metal3 $from [expr {$y - $half}] $right [expr {$y + $half}]
    rect via2 [expr {$from + 0.05}] [expr {$y - $half + 0.05}] [expr {$right - 0.05}] [expr {$y + $half - 0.05}]
    if {$top >= 4} {
        rect via3 [expr {$left + 0.05}] [expr {$y - $half + 0.05}] [expr {$right - 0.05}] [expr {$y + $half - 0.05}]
    }
}

set top_cell phase_driver
load phase_driver
set cursor [dict create write [expr {$left_strap + 1.25}] search [expr {$left_strap + 1.25}]]

# Search strip: input buffer and delay units
set out [column search searchb inv 1 1.0 0.5 0.13 0.3]
stub search $out
set out [column search search0 inv 1 2.0 1.0 0.13 0.3]
set search_0 [tap search $out $level_tap0]
stub search $out
set out [column search searchu1a inv 1 0.9 0.3 0.3 0.3]
stub search $out
set out [column search searchu1b inv 1 0.9 0.3 0.3 0.3]
set search_1 [tap search $out $level_in]
stub search $out
set out [column search searchu2a inv 1 0.9 0.3 0.3 0.3]
stub search $out
set out [column search searchu2b inv 1 0.9 0.3 0.3 0.3]
set search_2 [tap search $out $level_tap2]

# EVAL chain from search_1
set eval_in [expr {[dict get $cursor search] - 0.45}]
set out [column search eval1 inv 1 1.6 0.8 0.13 0.3 search_1]
stub search $out
set out [column search eval2 inv 2 2.5 1.25 0.13 0.3]
stub search $out
set out [column search eval3 inv 4 3.5 1.75 0.13 0.5]
stub search $out
set eval_out [column search eval inv 9 4.0 2.0 0.13 3.5]
track search $level_in $search_1 $eval_in

# LAT: NAND of search_2 and search_0, three inverters
set out [column search latg nand 2 0.6 0.6 0.13 0.3]
stub search $out
set out [column search lat1 inv 1 1.6 0.8 0.13 0.3]
stub search $out
set out [column search lat2 inv 1 4.0 2.0 0.13 0.3]
stub search $out
set lat_out [column search lat inv 2 4.0 2.0 0.13 1.0]

# PRE_B: NOR of search_2 and search_0, three inverters
set pre_gate [column search preg nor 2 1.2 0.4 0.13 0.3]
stub search $pre_gate
set out [column search pre1 inv 1 1.6 0.8 0.13 0.3]
stub search $out
set out [column search pre2 inv 1 4.0 2.0 0.13 0.3]
stub search $out
set pre_out [column search preb inv 2 4.0 2.0 0.13 1.0]
set search_right [lindex $pre_out 1]

# both gates take search_0 on the lower track and search_2 on the upper one
lassign [lindex $pre_gate 5] gate_0 gate_2
track search $level_tap0 $search_0 $gate_0
track search $level_tap2 $search_2 $gate_2

# Write strip: input buffer and delay units
set out [column write writeb inv 1 1.0 0.5 0.13 0.3]
stub write $out
set out [column write write0 inv 1 2.0 1.0 0.13 0.3]
set write_0 [tap write $out $level_tap0]
stub write $out
set out [column write writeu1a inv 1 0.9 0.3 0.3 0.3]
stub write $out
set out [column write writeu1b inv 1 0.9 0.3 0.3 0.3]
set write_1 [tap write $out $level_in]
stub write $out
set out [column write writeu2a inv 1 0.9 0.3 0.3 0.3]
stub write $out
set out [column write writeu2b inv 1 0.9 0.3 0.3 0.3]
set write_2 [tap write $out $level_tap2]

# WLEN: NAND of write_2 and write_0, three inverters
set out [column write wleng nand 2 0.6 0.6 0.13 0.3]
stub write $out
set out [column write wlen1 inv 1 1.6 0.8 0.13 0.3]
stub write $out
set out [column write wlen2 inv 1 4.0 2.0 0.13 0.3]
stub write $out
set wlen_out [column write wlen inv 2 4.0 2.0 0.13 1.0]

# WE chain from write_1
set we_in [expr {[dict get $cursor write] - 0.45}]
set out [column write we1 inv 1 1.0 0.5 0.13 0.3 write_1]
stub write $out
set out [column write we2 inv 1 3.0 1.5 0.13 0.3]
stub write $out
set out [column write we3 inv 3 3.0 1.5 0.13 0.5]
stub write $out
set we_out [column write we inv 6 4.0 2.0 0.13 2.0]
track write $level_in $write_1 $we_in

# BLPRE_B: NOR of write_2 and write_0, three inverters
set blpre_gate [column write blpreg nor 2 1.6 0.5 0.13 0.3]
stub write $blpre_gate
set out [column write blpre1 inv 1 2.0 1.0 0.13 0.3]
stub write $out
set out [column write blpre2 inv 2 2.5 1.25 0.13 0.3]
stub write $out
set blpre_out [column write blpreb inv 2 4.0 2.0 0.13 1.0]
set write_right [lindex $blpre_out 1]

lassign [lindex $blpre_gate 5] gate_0 gate_2
track write $level_tap0 $write_0 $gate_0
track write $level_tap2 $write_2 $gate_2

set width [expr {ceil((max($search_right, $write_right) + 1.0) * 10) / 10.0}]

# Outputs up the top edge on Metal4, from the nmos bus of the search strip.
# Metal3 doubles the bus over every drain, because the nmos current of EVAL
# peaks at 6.8 mA (ff_hot).
set pins {}
foreach {name out} [list EVAL $eval_out LAT $lat_out PRE_B $pre_out] {
    lassign $out left right y_p y_n first_drain
    set half [expr {($row_n - 0.3) / 2.0}]
    riser_stack $out $y_n $half 4 $first_drain
    rect metal4 $left [expr {$y_n - $half}] $right $height
    dict set pins $name [list metal4 [expr {($left + $right) / 2.0}] [expr {$height - 0.1}]]
}

# WLEN climbs from the pmos bus of the write strip across the search strip
lassign $wlen_out left right y_p y_n
riser_stack $wlen_out $y_p 1.0 4
rect metal4 $left [expr {$y_p - 1.0}] $right $height
dict set pins WLEN [list metal4 [expr {($left + $right) / 2.0}] [expr {$height - 0.1}]]

# WE and BLPRE_B leave the right edge on Metal3 over the write pmos row;
# WE's nmos bus is doubled on Metal3 as EVAL's is
lassign $we_out left right y_p y_n first_drain
riser_stack $we_out $y_n [expr {($row_n - 0.3) / 2.0}] 3 $first_drain
set y_we [expr {$y_p + 0.8}]
riser_stack $we_out $y_we 1.0 3
rect metal3 $left [expr {$y_we - 1.0}] $width [expr {$y_we + 1.0}]
dict set pins WE [list metal3 [expr {$width - 0.1}] $y_we]
lassign $blpre_out left right y_p y_n
set y_blpre [expr {$y_p - 1.2}]
riser_stack $blpre_out $y_blpre 0.5 3
rect metal3 $left [expr {$y_blpre - 0.5}] $width [expr {$y_blpre + 0.5}]
dict set pins BLPRE_B [list metal3 [expr {$width - 0.1}] $y_blpre]

# Inputs enter the left edge on Metal2, under the VSS strap
foreach {name strip} {SEARCH search WRITE write} {
    set y [level $strip $level_in]
    wire metal2 0.26 0 $y [expr {$left_strap + 0.8}] $y
    dict set pins $name [list metal2 0.1 $y]
}

# Rails on Metal1 and Metal2 with their taps
foreach {y half} [list $y_vss_low [expr {$rail_vss / 2.0}] $y_vss_high [expr {$rail_vss / 2.0}] \
        $y_vdd [expr {$rail_vdd / 2.0}]] {
    rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    rect metal2 0 [expr {$y - $half}] $width [expr {$y + $half}]
    rect via1 0.3 [expr {$y - $half + 0.1}] [expr {$width - 0.3}] [expr {$y + $half - 0.1}]
}
foreach y [list $y_vss_low $y_vss_high] {
    rect psd 0.25 [expr {$y - 0.15}] [expr {$width - 0.25}] [expr {$y + 0.15}]
}
for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
    pad psc $x $y_vss_low 0.16 0.16
    pad psc $x $y_vss_high 0.16 0.16
}

# Keep the n-well 1 um inside the left and right edges, so that a neighbour
# placed 1 um away needs no well spacing of its own
rect nwell 1.0 [expr {$y_write_p - 0.31}] [expr {$width - 1.0}] [expr {$y_search_p + 0.31}]
rect nsd 1.5 [expr {$y_vdd - 0.15}] [expr {$width - 1.5}] [expr {$y_vdd + 0.15}]
for {set x 1.7} {$x < $width - 1.6} {set x [expr {$x + 0.5}]} {
    pad nsc $x $y_vdd 0.16 0.16
}

# The two VSS rails meet on a Metal3 strap at the left edge
rect metal3 0 0 $left_strap $height
foreach y [list $y_vss_low $y_vss_high] {
    rect via2 0.1 [expr {$y - $rail_vss / 2.0 + 0.1}] [expr {$left_strap - 0.1}] [expr {$y + $rail_vss / 2.0 - 0.1}]
}

# Label the ports in the netlist's order
set pins [dict merge $pins [dict create VDD [list metal1 [expr {$width / 2.0}] $y_vdd] \
    VSS [list metal1 [expr {$width / 2.0}] $y_vss_low]]]
set index 1
foreach name {SEARCH WRITE PRE_B EVAL LAT BLPRE_B WE WLEN VDD VSS} {
    lassign [dict get $pins $name] layer x y
    port_label $name $layer $x $y $index
    incr index
}
puts "phase_driver: $width x $height um"
foreach name {SEARCH WRITE PRE_B EVAL LAT BLPRE_B WE WLEN VDD VSS} {
    puts "pin $name [dict get $pins $name]"
}
writeall force

# write GDS
gds write phase_driver
quit -noprompt
