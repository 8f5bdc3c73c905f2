# drawn with the kit's device generators, run by make layout

set top squarer
set out_dir build/layout
set device_dir $out_dir/devices

# sizes in um, as in the schematic
set length 0.15
set n_w 1.0
set p_w 2.0

set gap 0.8
set row_gap 1.9

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# nmos row with the strip tops level; sources on the left strips, drains on the right
set mn1 [mos mn1 sky130_fd_pr__nfet_01v8 [list 0 0.0 0.0] $n_w $length 1 1]
set x [expr {[dict get $mn1 right] + $gap}]
set mn2 [mos mn2 sky130_fd_pr__nfet_01v8 [list 0 $x 0.0] $n_w $length 1 1]

# pmos row over it, strip bottoms level, each over its nmos
proc strip_x {d} { return [lindex [dict get $d strips] 0] }
set p_bottom $row_gap
set mp1 [mos mp1 sky130_fd_pr__pfet_01v8 [list 0 [strip_x $mn1] [expr {$p_bottom + $p_w}]] $p_w $length 1 0 0 bottom]
set mp2 [mos mp2 sky130_fd_pr__pfet_01v8 [list 0 [strip_x $mn2] [expr {$p_bottom + $p_w}]] $p_w $length 1 0 0 bottom]

# cell edges
set left [expr {[lindex [dict get $mn1 gate] 0] - 1.0}]
set right [expr {[dict get $mn2 right] + 0.6}]
set vss_y [expr {[lindex [dict get $mn1 bottom] 1] - 1.0}]
set vdd_y [expr {[lindex [dict get $mp1 top] 1] + 1.0}]

# supplies; taps stop short of the edges so that the well ends on them
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] $vss_y
tap n [expr {$left + 0.2}] [expr {$right - 0.2}] $vdd_y
hwire m1 $vss_y $left $right 0.5
hwire m1 $vdd_y $left $right 0.5
rect nwell $left [expr {$p_bottom - 0.9}] $right [expr {$vdd_y + 0.4}]
foreach d [list $mn1 $mn2] {
    lassign [dict get $d bottom] x y
    vwire m1 $x $vss_y $y 0.5
}
foreach d [list $mp1 $mp2] {
    lassign [dict get $d top] x y
    vwire m1 $x $y $vdd_y 0.5
}

# each stage: gates joined on the left, drains over the right strip
foreach n [list $mn1 $mn2] p [list $mp1 $mp2] {
    lassign [dict get $n gate] gx ny
    lassign [dict get $p gate] gx py
    vwire m1 $gx $ny $py 0.29
    lassign [dict get $n top] dx dy
    lassign [dict get $p bottom] px py
    vwire m1 $dx $dy $py 0.3
}

# mid: along the first nmos drain bar straight into the second nmos gate pad
lassign [dict get $mn1 top] x track_y
lassign [dict get $mn2 gate] gx
hwire m1 $track_y $x $gx 0.3

# in from the west edge to the first gates
lassign [dict get $mn1 gate] gx ny
lassign [dict get $mp1 gate] gx py
set in_y [expr {($ny + $py) / 2.0}]
via1 $gx $in_y
hwire m2 $in_y $left $gx 0.3

# out from the second drains to the east edge
lassign [dict get $mn2 top] x
set out_y $track_y
via1 $x $out_y
hwire m2 $out_y $x $right 0.3

# ports
pin in m2 $left [expr {$in_y - 0.15}] [expr {$left + 0.5}] [expr {$in_y + 0.15}]
pin out m2 [expr {$right - 0.5}] [expr {$out_y - 0.15}] $right [expr {$out_y + 0.15}]
pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
