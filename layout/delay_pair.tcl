# drawn with the kit's device generators, run by make layout

set top delay_pair
set out_dir build/layout
set device_dir $out_dir/devices

# sizes in um, totals over fingers as in the schematic
set length 0.15
set mn1_w 2.0
set mn1_nf 2
set mp1_w 1.0
set mp1_nf 1
set load_w 3.9
set load_l 0.5
set load_nf 4
set mn2_w 15.0
set mn2_nf 3
set mp2_w 10.0
set mp2_nf 2

# routing pitches
set gap 1.8
set track_pitch 0.8
set track_w 0.3
set rail_w 0.5

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# gates stacked over each other share one column
proc column {a b} { return [expr {min([lindex [dict get $a gate] 0], [lindex [dict get $b gate] 0]) - 0.65}] }

# nmos row with the strip tops level, each device's first strip a gap past the last one
set mn2 [mos mn2 sky130_fd_pr__nfet_01v8 [list 0 0.0 0.0] $mn2_w $length $mn2_nf]
set x [expr {[dict get $mn2 right] + $gap}]
set load [mos load sky130_fd_pr__nfet_01v8 [list 0 $x 0.0] $load_w $load_l $load_nf 0 1]
set x [expr {[dict get $load right] + $gap}]
set mn1 [mos mn1 sky130_fd_pr__nfet_01v8 [list 0 $x 0.0] $mn1_w $length $mn1_nf]

# tracks over the nmos row
set n_top -1e9
set n_bottom 1e9
foreach d [list $mn2 $load $mn1] {
    set n_top [expr {max($n_top, [lindex [dict get $d top] 1])}]
    set n_bottom [expr {min($n_bottom, [lindex [dict get $d bottom] 1])}]
}
set stage_y [expr {$n_top + 0.8}]
set out_y [expr {$stage_y + $track_pitch}]
set in_y [expr {$out_y + $track_pitch}]

# pmos row over the tracks, strip bottoms level, each over its nmos
proc strip_x {d} { return [lindex [dict get $d strips] 0] }
set p_bottom [expr {$in_y + 1.55}]
set mp2 [mos mp2 sky130_fd_pr__pfet_01v8 [list 0 [strip_x $mn2] [expr {$p_bottom + $mp2_w / $mp2_nf}]] $mp2_w $length $mp2_nf 0 0 bottom]
set mp1 [mos mp1 sky130_fd_pr__pfet_01v8 [list 0 [strip_x $mn1] [expr {$p_bottom + $mp1_w / $mp1_nf}]] $mp1_w $length $mp1_nf 0 0 bottom]

set p_top -1e9
foreach d [list $mp2 $mp1] { set p_top [expr {max($p_top, [lindex [dict get $d top] 1])}] }

# cell edges
set left [expr {[column $mn2 $mp2] - 1.0}]
set right [expr {[dict get $mn1 right] + 1.0}]
set vss_y [expr {$n_bottom - 1.0}]
set vdd_y [expr {$p_top + 1.0}]

# supplies
tap p $left $right $vss_y
tap n $left $right $vdd_y
rect nwell [expr {$left - 0.2}] [expr {$in_y + 0.45}] [expr {$right + 0.2}] [expr {$vdd_y + 0.6}]
foreach d [list $mn2 $load] {
    lassign [dict get $d bottom] x y
    vwire m1 $x $vss_y $y 0.5
}
foreach d [list $mp2 $mp1] {
    lassign [dict get $d top] x y
    vwire m1 $x $y $vdd_y 0.5
}

set output_column [column $mn2 $mp2]
set input_column [column $mn1 $mp1]

# stage: first drain, load gate and both output gates
set xs {}
foreach point [list [bar_stack $mn1 top] [bar_stack $mp1 bottom [lindex [dict get $mn1 top] 0]] [gate_stack $load] [gate_stack $mn2 $output_column] [gate_stack $mp2 $output_column]] {
    lassign $point x y
    vwire m3 $x $y $stage_y 0.5
    via2 $x $stage_y
    lappend xs $x
}
hwire m2 $stage_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_w

# in: both first-stage gates
set xs {}
foreach point [list [gate_stack $mn1 $input_column] [gate_stack $mp1 $input_column]] {
    lassign $point x y
    vwire m3 $x $y $in_y 0.5
    via2 $x $in_y
    lappend xs $x
}
hwire m2 $in_y $left [tcl::mathfunc::max {*}$xs] $track_w

# out: output drains
set xs {}
foreach point [list [bar_stack $mn2 top] [bar_stack $mp2 bottom [lindex [dict get $mn2 top] 0]]] {
    lassign $point x y
    vwire m3 $x $y $out_y 0.5
    via2 $x $out_y
    lappend xs $x
}
hwire m2 $out_y $left [tcl::mathfunc::max {*}$xs] $track_w

# src leaves on the right, toward the ladder
lassign [dict get $mn1 bottom] x y x1 x2
hwire m1 $y $x2 $right 0.5

# ports
pin in m2 $left [expr {$in_y - 0.15}] [expr {$left + 0.5}] [expr {$in_y + 0.15}]
pin out m2 $left [expr {$out_y - 0.15}] [expr {$left + 0.5}] [expr {$out_y + 0.15}]
pin src m1 [expr {$right - 0.5}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
