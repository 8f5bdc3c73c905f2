# drawn with the kit's device generators, run by make layout

set top oneshot
set out_dir build/layout
set device_dir $out_dir/devices

# sizes in um as in the schematic, every device one finger
set length 0.15
set size(mna) 0.42
set size(mpa) 0.84
set size(mnh) 0.42
set size(mpg) 1.0
set size(mpp) 1.0
set size(mnd) 1.6
set size(mpl) 2.0
set size(mn1) 4.0
set size(mn2) 4.0
set size(mn3) 4.0
set size(mpo) 4.0
set size(mno) 2.0
set cap_side 2.75

# pulse pin height over the south edge, level with the tap chain's pulse pin
set pulse_height 7.6

set track_pitch 0.8
set track_w 0.3

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# channel tracks over the nmos strip tops
proc track {index} {
    global track_pitch
    return [expr {1.3 + $index * $track_pitch}]
}
set vx_y [track 0]
set arm_y [track 1]
set in_y [track 2]
set fire_y $in_y
set p_bottom [expr {$in_y + 1.3}]

proc nmos {name x {flip 0}} {
    global size length
    return [mos $name sky130_fd_pr__nfet_01v8 [list 0 $x 0.0] $size($name) $length 1 $flip]
}

proc pmos {name x {flip 0}} {
    global size length p_bottom
    return [mos $name sky130_fd_pr__pfet_01v8 [list 0 $x [expr {$p_bottom + $size($name)}]] $size($name) $length 1 $flip 0 bottom]
}

proc bar {device side} { return [lrange [dict get $device $side] 0 1] }
proc strip {device index} { return [lindex [dict get $device strips] $index] }

# metal1 from a pad or bar to a track, with a via onto its metal2
proc drop {point y} {
    lassign $point x y0
    vwire m1 $x [expr {min($y, $y0)}] [expr {max($y, $y0)}] 0.29
    via1 $x $y
    return $x
}

# one metal1 column through the channel, between two pads or bars
proc join_column {a b} {
    lassign $a x y1
    lassign $b x2 y2
    vwire m1 $x $y1 $y2 0.29
    return $x
}

# columns west to east: arm inverter, hold and precharge switch, foot of the stack under the
# precharge pfet, middle of the stack, head under the pull-up, output inverter, discharge; the
# steps are the closest that keep metal1 apart
set x 0.0
foreach {name step} {arm 0 hold 1.6 foot 1.75 middle 1.7 head 1.6 output 1.7 discharge 1.7} {
    set x [expr {$x + $step}]
    set column_x($name) $x
}

set mna [nmos mna $column_x(arm)]
set mpa [pmos mpa $column_x(arm) 1]
set mnh [nmos mnh $column_x(hold)]
set mpg [pmos mpg $column_x(hold)]
set mn3 [nmos mn3 $column_x(foot) 1]
set mpp [pmos mpp $column_x(foot)]
set mn2 [nmos mn2 $column_x(middle)]
set mn1 [nmos mn1 $column_x(head) 1]
set mpl [pmos mpl $column_x(head)]
set mnd [nmos mnd $column_x(discharge)]
set mno [nmos mno $column_x(output) 1]
set mpo [pmos mpo $column_x(output)]

# cell edges and rails
set n_bottom 1e9
foreach d [list $mna $mnh $mn3 $mn2 $mn1 $mnd $mno] {
    set n_bottom [expr {min($n_bottom, [lindex [dict get $d bottom] 1])}]
}
set p_top -1e9
foreach d [list $mpa $mpg $mpp $mpl $mpo] {
    set p_top [expr {max($p_top, [lindex [dict get $d top] 1])}]
}
set vss_y [expr {$n_bottom - 1.0}]
set vdd_y [expr {$p_top + 1.0}]
set left [expr {[lindex [dict get $mna gate] 0] - 1.2}]
set right [expr {[dict get $mnd right] + 1.0}]
set bottom [rails $left $right $vss_y $vdd_y [expr {$p_bottom - 0.8}]]
set pulse_y [expr {$bottom + $pulse_height}]

foreach d [list $mna $mnh $mn3 $mnd $mno] {
    lassign [bar $d bottom] x y
    vwire m1 $x $vss_y $y 0.5
}
foreach d [list $mpa $mpg $mpl $mpo] {
    lassign [bar $d top] x y
    vwire m1 $x $y $vdd_y 0.5
}

# arm inverter, and arm_n to the hold and precharge switch gates
set arm_column [join_column [dict get $mna gate] [dict get $mpa gate]]
set x [join_column [bar $mna top] [bar $mpa bottom]]
set arm_n_column [join_column [dict get $mnh gate] [dict get $mpg gate]]
hwire m1 [expr {($vx_y + $arm_y) / 2.0}] $x $arm_n_column 0.29

# pre, between the two precharge pfets at mid height
hwire m1 [expr {$p_bottom + 0.5}] [strip $mpg 1] [strip $mpp 0] 0.29

# stack joints at mid height, clear of the gate pickups over the strips
set joint_y [expr {-$size(mn2) / 2.0}]
hwire m1 $joint_y [strip $mn3 1] [strip $mn2 0] 0.29
hwire m1 $joint_y [strip $mn2 1] [strip $mn1 0] 0.29

# in and arm from the west edge
set in_column [join_column [dict get $mn3 gate] [dict get $mpp gate]]
via1 $in_column $in_y
hwire m2 $in_y $left $in_column $track_w
via1 $arm_column $arm_y
set x [drop [dict get $mn2 gate] $arm_y]
hwire m2 $arm_y $left $x $track_w

# pull-up gate to vss on metal3, over the middle of the stack
lassign [gate_stack $mpl] gx gy
vwire m3 $gx $vss_y $gy 0.5
stack $gx $vss_y

# fire_n: head of the stack and the pull-up to the output gates
set x [join_column [bar $mn1 top] [bar $mpl bottom]]
set output_column [join_column [dict get $mno gate] [dict get $mpo gate]]
hwire m1 $fire_y $x $output_column 0.29

# pulse: output drains to the discharge gate and the east pin
set x [join_column [bar $mno top] [bar $mpo bottom]]
lassign [dict get $mnd gate] gx gy
vwire m1 $gx $gy $pulse_y 0.29
set pin_x [expr {$right - 0.5}]
hwire m1 $pulse_y $x $pin_x 0.29
via1 $pin_x $pulse_y
hwire m2 $pulse_y $pin_x $right $track_w

# vx: hold drain, precharge drain, stack gate, discharge drain
set xs {}
lappend xs [drop [bar $mnh top] $vx_y]
lappend xs [drop [bar $mpp bottom] $vx_y]
lappend xs [drop [dict get $mn1 gate] $vx_y]
lappend xs [drop [bar $mnd top] $vx_y]

# capacitor over the stack, its top plate up on metal4 to the vx track
# The plate sits 1.6 um under the track, because unrelated metal3 must keep 1.34 um from the
# capacitor (capm.11). Its bottom plate meets the pull-up's vss column on metal3.
set cap_x [expr {$column_x(middle) - 0.6}]
set cap [device cap sky130_fd_pr__cap_mim_m3_1 $cap_x [expr {$vx_y - 1.6 - 3.15}] "" w $cap_side l $cap_side wmin 1.0 lmin 1.0]
lassign [lindex [dict get $cap mimcapcontact] 0] tx1 ty1 tx2 ty2
set island_x [expr {$tx2 - 0.25}]
vwire m4 $island_x [expr {$ty2 - 0.3}] $vx_y 0.5
via3 $island_x $vx_y
via2 $island_x $vx_y
lappend xs $island_x
hwire m2 $vx_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_w

# ports
pin in m2 $left [expr {$in_y - 0.15}] [expr {$left + 0.5}] [expr {$in_y + 0.15}]
pin arm m2 $left [expr {$arm_y - 0.15}] [expr {$left + 0.5}] [expr {$arm_y + 0.15}]
pin pulse m2 [expr {$right - 0.5}] [expr {$pulse_y - 0.15}] $right [expr {$pulse_y + 0.15}]
pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
