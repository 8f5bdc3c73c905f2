# drawn with the kit's device generators, run by make layout

set top ladder
set out_dir build/layout
set device_dir $out_dir/devices

# sizes in um, totals over fingers as in the schematic
set unit_w 2.85
set unit_l 0.51
set length 0.15
set switch_w(3) 4.0
set switch_nf(3) 2
set switch_w(2) 8.0
set switch_nf(2) 4
set switch_w(1) 16.0
set switch_nf(1) 8
set switch_w(0) 32.0
set switch_nf(0) 16
set inverter_n_w 0.42
set inverter_p_w 1.0
set bridge_side(3) 4.25
set bridge_side(2) 3.3
set bridge_side(1) 2.1
set bridge_side(0) 1.5

# slot ends from left to right; dummies at both ends, group 8 on the odd slots from src,
# group 4 on slots 14 10 6 2, group 2 on 4 and 12, group 1 on 8
set top_net {vss unit3_1 unit2_3 unit3_1 unit1_1 unit3_3 unit2_3 unit3_3 vss unit3_5 unit2_1 unit3_5 unit1_1 unit3_7 unit2_1 unit3_7 vss}
set bottom_net {vss src tap2 unit3_2 tap2 unit3_2 unit2_2 unit3_4 tap1 unit3_4 unit2_2 unit3_6 tap1 unit3_6 tap3 tap3 vss}

# tracks counted outward from the resistor row
set top_track {unit3 0 unit2 1 unit1 2 vss 3}
set bottom_track {unit3 0 unit2 1 tap3 2 tap2 3 tap1 4}

# each bypass switch by bit: the nets on its middle strips and on its outer strips
set switch_middle(3) src
set switch_outer(3) tap3
set switch_middle(2) tap3
set switch_outer(2) tap2
set switch_middle(1) tap2
set switch_outer(1) tap1
set switch_middle(0) tap1
set switch_outer(0) vss

# cuts in the via stacks on each switch's bars; bits 3 and 2 keep fewer so that the wiring
# they drop out of the path stays in step with the wiring of the groups they bypass
array set middle_cuts {2 2 1 5 0 3}
array set outer_cuts {2 2 1 3}

# each group bridge by bit: the nets on its top plate and on its bottom plate
set bridge_top(3) src
set bridge_bottom(3) tap3
set bridge_top(2) tap3
set bridge_bottom(2) tap2
set bridge_top(1) tap2
set bridge_bottom(1) tap1
set bridge_top(0) tap1
set bridge_bottom(0) vss

# Tracks stay 0.3 um wide on metal2 alone. Wider or doubled tracks add capacitance on tap3 and
# on group 8's nodes, which sit on src at codes 0 to 7 and lengthen the 7 to 8 delay step.
set track_pitch 0.8
set track_w 0.3
set link_cuts 5

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# rows of cuts along a bar or track
proc via1_row {x y n} {
    set length [expr {0.32 * $n - 0.06}]
    pad m1 $x $y [expr {$length + 0.24}] 0.5
    pad via1 $x $y $length 0.26
    pad m2 $x $y [expr {$length + 0.24}] 0.5
}
proc via2_row {x y n} {
    set length [expr {0.4 * $n - 0.12}]
    pad m2 $x $y [expr {$length + 0.22}] 0.5
    pad via2 $x $y $length 0.28
    pad m3 $x $y [expr {$length + 0.22}] 0.5
}
proc via3_row {x y n} {
    set length [expr {0.4 * $n - 0.08}]
    pad m3 $x $y [expr {$length + 0.24}] 0.5
    pad via3 $x $y $length 0.32
    pad m4 $x $y [expr {$length + 0.24}] 0.5
}
proc stack_row {x y n} { via1_row $x $y $n; via2_row $x $y $n }

# resistor row in one guard ring
set suffix [string map {. p} [format %.2f $unit_w]]
set slots [llength $top_net]
set row [device row sky130_fd_pr__res_high_po_$suffix 0 0 "" w $unit_w l $unit_l nx $slots m 1 guard 1]
lassign [dict get $row bbox] rx1 ry1 rx2 ry2
set row_centre [expr {($ry1 + $ry2) / 2.0}]
set top_pads {}
set bottom_pads {}
foreach r [dict get $row viali] {
    if {[lindex $r 1] > $row_centre} { lappend top_pads $r } else { lappend bottom_pads $r }
}
set top_pads [lsort -real -index 0 $top_pads]
set bottom_pads [lsort -real -index 0 $bottom_pads]

# guard ring local interconnect, 0.18 inside the well edge
set ring_top [expr {$ry2 - 0.265}]
set ring_bottom [expr {$ry1 + 0.265}]

proc family {net} { return [regsub {_\d+$} $net ""] }
proc pad_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc top_y {net} {
    global ry2 top_track track_pitch
    return [expr {$ry2 + 0.5 + [dict get $top_track [family $net]] * $track_pitch}]
}
proc bottom_y {net} {
    global ry1 bottom_track track_pitch
    return [expr {$ry1 - 0.5 - [dict get $bottom_track [family $net]] * $track_pitch}]
}

# top ends to their tracks
set spans [dict create]
for {set i 0} {$i < $slots} {incr i} {
    set net [lindex $top_net $i]
    set r [lindex $top_pads $i]
    set x [pad_x $r]
    set y [top_y $net]
    vwire m1 $x [lindex $r 1] [expr {$y + 0.25}] 0.5
    via1_row $x $y $link_cuts
    if {$net eq "vss"} { pad mcon $x $ring_top 0.17 0.17 }
    dict lappend spans $net $x
}
dict for {net xs} $spans {
    hwire m2 [top_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_w
}

# bottom ends to their tracks; src goes straight down to its switch
set spans [dict create]
for {set i 0} {$i < $slots} {incr i} {
    set net [lindex $bottom_net $i]
    set r [lindex $bottom_pads $i]
    set x [pad_x $r]
    if {$net eq "vss"} {
        vwire m1 $x [expr {$ring_bottom - 0.2}] [lindex $r 3] 0.5
        pad mcon $x $ring_bottom 0.17 0.17
    } elseif {$net eq "src"} {
        set src_x $x
        set src_pad_y [lindex $r 3]
    } else {
        set y [bottom_y $net]
        vwire m1 $x [expr {$y - 0.25}] [lindex $r 3] 0.5
        via1_row $x $y $link_cuts
        dict lappend spans $net $x
    }
}
set last_track [tcl::mathfunc::max {*}[dict values $bottom_track]]
set switch_top_y [expr {$ry1 - 0.5 - $last_track * $track_pitch - 1.3}]

# bypass switches; bit 3 sits just under src so that src stays short, and its outer strips
# drop to their bus from the middle of its bottom bar
set strip_x $src_x
set strip_index 1
set top_y [expr {$ring_bottom - 1.25}]
set rising {}
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set s [mos switch$bit sky130_fd_pr__nfet_01v8 [list $strip_index $strip_x $top_y] \
        $switch_w($bit) $length $switch_nf($bit) 1]
    set switch($bit) $s
    set right_column [expr {[dict get $s right] + 0.3}]
    if {$bit == 3} {
        lappend rising $switch_outer($bit) [bar_stack $s bottom]
    } elseif {$switch_outer($bit) ne "vss"} {
        lassign [dict get $s bottom] x y
        hwire m1 $y $x $right_column 0.5
        stack_row [expr {$right_column - 0.16 * ($outer_cuts($bit) - 1)}] $y $outer_cuts($bit)
        lappend rising $switch_outer($bit) [list $right_column $y]
    }
    if {$switch_middle($bit) ne "src"} {
        lassign [dict get $s top] x y
        stack_row $x $y $middle_cuts($bit)
        lappend rising $switch_middle($bit) [list $x $y]
    }
    set strip_x [expr {$right_column + 2.2}]
    set strip_index 0
    set top_y $switch_top_y
}

# metal3 columns onto the buses
foreach {net point} $rising {
    lassign $point x y
    set bus_y [bottom_y $net]
    vwire m3 $x $y $bus_y 0.5
    via2 $x $bus_y
    dict lappend spans $net $x
}
# group bridges over the row, left to right from src; each plate comes down on metal4 to
# its bus, and src is met on the metal1 of its own unit
proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# nearest column to x, inside lo..hi, that keeps clear of other nets' metal3 columns
proc free_x {net x lo hi} {
    global columns
    for {set step 0} {$step < 200} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            if {$candidate < $lo || $candidate > $hi} { continue }
            set clear 1
            foreach {other ox} $columns {
                if {abs($candidate - $ox) < 0.85} { set clear 0 }
            }
            if {$clear} { return [expr {round($candidate * 200.0) / 200.0}] }
        }
    }
    error "no free column for $net near $x"
}

proc drop {net x from_y jog lo hi} {
    global columns spans top_net
    set column [free_x $net $x $lo $hi]
    if {$net eq "vss"} {
        set y [top_y vss]
    } else {
        set y [bottom_y $net]
    }
    if {$column != $x} {
        vwire m4 $x $jog $from_y 0.5
        hwire m4 $jog [expr {min($x, $column) - 0.25}] [expr {max($x, $column) + 0.25}] 0.5
        set from_y $jog
    }
    vwire m4 $column $y $from_y 0.5
    via3 $column $y
    via2 $column $y
    lappend columns $net $column
    if {$net ne "vss"} { dict lappend spans $net $column }
}

set columns {}
foreach {net point} $rising { lappend columns $net [lindex $point 0] }
lassign [lindex $bottom_pads 1] px1 py1 px2 py2
set src_y [expr {($py1 + $py2) / 2.0}]
set bridge_x [expr {$src_x + 1.5}]
set bridge_y [expr {$ry1 + 0.45}]
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set side $bridge_side($bit)
    set c [device bridge$bit sky130_fd_pr__cap_mim_m3_1 $bridge_x $bridge_y "" w $side l $side wmin 1.0 lmin 1.0]
    lassign [extent [dict get $c metal3]] bx1 by1 bx2 by2
    lassign [extent [dict get $c mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [extent [dict get $c via3]] vx1 vy1 vx2 vy2
    set strip_x [expr {($vx1 + $vx2) / 2.0}]

    # top plate
    set net $bridge_top($bit)
    if {$net eq "src"} {
        hwire m4 $src_y $src_x [expr {$tx1 + 0.3}] 0.5
        via3 $src_x $src_y
        via2 $src_x $src_y
        via1 $src_x $src_y
    } else {
        set x [expr {$tx1 + 0.4}]
        drop $net $x [expr {$ty1 + 0.3}] [expr {$by1 - 0.4}] [expr {$x - 1.5}] [expr {$x + 1.5}]
    }

    # bottom plate, through the strip of contacts on its right
    set net $bridge_bottom($bit)
    if {$net eq "vss"} {
        vwire m4 $strip_x [expr {$vy1 + 0.1}] [top_y vss] 0.5
        via3 $strip_x [top_y vss]
        via2 $strip_x [top_y vss]
    } else {
        drop $net $strip_x [expr {$vy1 + 0.1}] [expr {$by1 - 1.2}] [expr {$strip_x - 1.0}] [expr {$strip_x + 1.0}]
    }
    set bridge_x [expr {$bx2 + 1.2}]
}

# buses; pads closer than a pad apart are joined so that no metal2 notch is left between them
dict for {net xs} $spans {
    set y [bottom_y $net]
    set xs [lsort -real $xs]
    hwire m2 $y [lindex $xs 0] [lindex $xs end] $track_w
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.9} { hwire m2 $y $a $b 0.5 }
    }
}

# src from its unit to the bit 3 switch and out to the left edge
lassign [dict get $switch(3) top] sx sy sx1 sx2
vwire m1 $src_x $sy $src_pad_y 0.5
set left [expr {$rx1 - 1.0}]
hwire m1 $sy $left $sx2 0.5

# substrate rail under the switches
set switch_low 1e9
foreach bit {0 1 2 3} { set switch_low [expr {min($switch_low, [lindex [dict get $switch($bit) bottom] 1])}] }
set vss_y [expr {$switch_low - 1.0}]
lassign [dict get $switch(0) bottom] x y
vwire m1 $x $vss_y $y 0.5

# bit inverters under their switches' gates
set inverter_top [expr {$vss_y - 1.2}]
set d_columns {}
set inverter_low 1e9
foreach bit {0 1 2 3} {
    set g [lindex [gate_stack $switch($bit)] 0]
    set n [mos inverter_n$bit sky130_fd_pr__nfet_01v8 [list 0 $g $inverter_top] $inverter_n_w $length 1 1 0 bottom]
    set inverter_n($bit) $n
    lassign [dict get $n top] x y
    vwire m1 $x $y $vss_y 0.5
    set inverter_low [expr {min($inverter_low, [lindex [dict get $n bottom] 1])}]
}
set p_top [expr {$inverter_low - 2.0}]
set p_low 1e9
foreach bit {0 1 2 3} {
    set n $inverter_n($bit)
    set g [lindex [gate_stack $switch($bit)] 0]
    set p [mos inverter_p$bit sky130_fd_pr__pfet_01v8 [list 0 $g $p_top] $inverter_p_w $length 1 0]
    set inverter_p($bit) $p

    # output up to the switch gate
    lassign [dict get $n bottom] x ny
    lassign [dict get $p top] x py
    vwire m1 $g $py $ny 0.23
    stack $g $ny
    lassign [dict get $switch($bit) gate] gx gy
    vwire m3 $g $ny $gy 0.5

    # input from both gates
    set d_x [expr {[lindex [dict get $n gate] 0] - 0.65}]
    lassign [dict get $n gate] gx gy_n
    lassign [dict get $p gate] gx gy_p
    hwire m1 $gy_n $d_x $gx 0.29
    hwire m1 $gy_p $d_x $gx 0.29
    vwire m1 $d_x $gy_p $gy_n 0.29
    set d_y($bit) [expr {($gy_n + $gy_p) / 2.0}]
    set d_column($bit) $d_x
    set p_low [expr {min($p_low, [lindex [dict get $p bottom] 1])}]
}
set vdd_y [expr {$p_low - 1.0}]
foreach bit {0 1 2 3} {
    lassign [dict get $inverter_p($bit) bottom] x y
    vwire m1 $x $vdd_y $y 0.5
}

# cell edges and supplies
set right [expr {$rx2 + 2.0}]
set bottom [expr {$vdd_y - 1.5}]
tap p $left $right $vss_y
tap n $left $right $vdd_y
rect nwell [expr {$left - 0.2}] [expr {$vdd_y - 0.6}] [expr {$right + 0.2}] [expr {$p_top + 0.6}]

# top vss track down the right side to the rail
set vss_column [expr {$rx2 + 1.0}]
hwire m2 [top_y vss] [expr {$rx2 - 1.0}] $vss_column $track_w
via2 $vss_column [top_y vss]
vwire m3 $vss_column $vss_y [top_y vss] 0.5
stack $vss_column $vss_y

# group 1's vss end down to the bit 0 switch's vss bar on metal4
set group1_x [pad_x [lindex $top_pads [lsearch $bottom_net tap1]]]
set strap_x [expr {$group1_x + 1.7}]
stack_row $group1_x [top_y vss] $link_cuts
stack_row $strap_x [top_y vss] 3
hwire m3 [top_y vss] $group1_x $strap_x 0.5
via3_row $strap_x [top_y vss] 3
lassign [dict get $switch(0) bottom] x bar_y bar_x1 bar_x2
vwire m4 $strap_x [expr {$bar_y - 0.25}] [top_y vss] 1.2
set landing_x [expr {$bar_x2 - 0.5}]
stack_row $landing_x $bar_y 3
via3_row $landing_x $bar_y 3
hwire m4 $bar_y $landing_x $strap_x 0.5

# ports
lassign [dict get $switch(3) top] sx sy
pin src m1 $left [expr {$sy - 0.25}] [expr {$left + 0.5}] [expr {$sy + 0.25}]
foreach bit {0 1 2 3} {
    via1 $d_column($bit) $d_y($bit)
    vwire m2 $d_column($bit) $bottom $d_y($bit) 0.3
    pin d$bit m2 [expr {$d_column($bit) - 0.15}] $bottom [expr {$d_column($bit) + 0.15}] [expr {$bottom + 0.5}]
}
pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
