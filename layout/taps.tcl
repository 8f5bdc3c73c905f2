# drawn with the kit's device generators, run by make layout

set top taps
set out_dir build/layout
set device_dir $out_dir/devices

# each stage by name: its input, its output, then pmos total width and fingers and nmos width,
# all nmos one finger, as in the schematic
set stages {
    a   pulse a      2.0  1 1.0
    b1  a     b1     3.7  1 1.05
    b2  b1    b2     5.6  2 1.6
    b3  b2    b      8.9  3 2.55
    c1  b     c1     8.05 3 2.3
    c2  c1    c2     8.9  3 2.55
    c3  c2    c      10.65 3 3.05
    d1  c     d1     4.55 2 1.3
    d2  d1    d2     5.6  2 1.6
    d3  d2    d      8.9  3 2.55
    e1  d     e1     5.6  2 1.6
    e2  e1    e2     6.1  2 1.75
    e3  e2    e      7.35 2 2.1
    x   e     e_load 8.05 3 2.3
}
set length 0.15

# the taps' south pins sit on this pitch, the shaper's inputs on the same
set tap_pitch 15.0

# stages a third of the pitch apart, so that every link in the chain has one length
set stage_step [expr {$tap_pitch / 3.0}]

# pulse pin height over the south edge, level with the oneshot's pulse pin
set pulse_height 7.6

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# nmos strip tops at 0, one metal1 link row over them, pmos strip bottoms over the link
set link_y 1.05
set p_bottom 2.1

# stage x: the tap a inverter stands where every cell's last stage does
proc stage_x {name} {
    global tap_pitch stage_step
    if {$name eq "a"} { return [expr {2 * $stage_step}] }
    set cell [expr {[lsearch {b c d e x} [string index $name 0]] + 1}]
    set step [expr {$name eq "x" ? 0 : [string index $name 1] - 1}]
    return [expr {$cell * $tap_pitch + $step * $stage_step}]
}

# an inverter: nmos drain on its second strip, pmos drains on the odd strips, so one column
# joins them; the gates meet on a column left of the nmos
proc inverter {name wp nfp wn} {
    global length p_bottom
    set x [stage_x $name]
    set n [mos mn$name sky130_fd_pr__nfet_01v8 [list 0 $x 0.0] $wn $length 1 1]
    set p [mos mp$name sky130_fd_pr__pfet_01v8 [list 0 $x [expr {$p_bottom + $wp / $nfp}]] $wp $length $nfp 0 0 bottom]
    lassign [dict get $n gate] gx gy1
    lassign [dict get $p gate] px gy2
    vwire m1 $gx $gy1 $gy2 0.29
    if {$px != $gx} { hwire m1 $gy2 $gx $px 0.29 }
    lassign [dict get $n top] ox oy1
    lassign [dict get $p bottom] px oy2
    vwire m1 $ox $oy1 $oy2 0.29
    return [dict create n $n p $p gate $gx output $ox output_y $oy1]
}

set n_bottom 1e9
set p_top -1e9
foreach {name input output wp nfp wn} $stages {
    set stage($name) [inverter $name $wp $nfp $wn]
    set n_bottom [expr {min($n_bottom, [lindex [dict get $stage($name) n bottom] 1])}]
    set p_top [expr {max($p_top, [lindex [dict get $stage($name) p top] 1])}]
    set driver($output) $name
    lappend loads($input) $name
}

# cell edges and rails
set vss_y [expr {$n_bottom - 1.0}]
set vdd_y [expr {$p_top + 1.0}]
set left [expr {[dict get $stage(a) gate] - 1.2}]
set right [expr {[dict get $stage(x) p right] + 1.0}]
set bottom [rails $left $right $vss_y $vdd_y [expr {$p_bottom - 0.7}]]
foreach {name input output wp nfp wn} $stages {
    lassign [dict get $stage($name) n bottom] x y
    vwire m1 $x $vss_y $y 0.5
    lassign [dict get $stage($name) p top] x y
    vwire m1 $x $y $vdd_y 0.5
}

# each output along the link row to the next gate column
foreach {name input output wp nfp wn} $stages {
    if {![info exists loads($output)]} { continue }
    foreach load $loads($output) {
        hwire m1 $link_y [dict get $stage($name) output] [dict get $stage($load) gate] 0.29
    }
}

# taps down to their pins on the south edge, across the vss rail
foreach tap {a b c d e} {
    set s $stage($driver($tap))
    set x [dict get $s output]
    set y [dict get $s output_y]
    via1 $x $y
    vwire m2 $x $bottom $y 0.3
    pin $tap m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.5}]
}

# pulse from the west edge onto the tap a gate column
set pulse_y [expr {$bottom + $pulse_height}]
set gx [dict get $stage(a) gate]
vwire m1 $gx $link_y $pulse_y 0.29
via1 $gx $pulse_y
hwire m2 $pulse_y $left $gx 0.3
pin pulse m2 $left [expr {$pulse_y - 0.15}] [expr {$left + 0.5}] [expr {$pulse_y + 0.15}]

pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
