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

# a transistor with its diffusion strips brought to bars as mos does, and its gate left
# without contacts for a poly bridge to the device over it
proc bare {name generator align w l nf {flip 0}} {
    set d [device $name $generator 0 0 $align w [expr {$w / $nf}] l $l nf $nf guard 0 viagate 0 topc 0 botc 0]
    set strips [dict get $d viali]
    lassign [strip_bars $strips $flip] up1 up2 top_y down1 down2 bottom_y
    hwire m1 $top_y $up1 $up2 0.5
    hwire m1 $bottom_y $down1 $down2 0.5
    return [dict create top [list [expr {($up1 + $up2) / 2.0}] $top_y $up1 $up2] \
        bottom [list [expr {($down1 + $down2) / 2.0}] $bottom_y $down1 $down2] \
        diffusion_top [expr {[lindex $strips 0 3] + 0.06}] right [expr {[lindex $strips end 2] + 0.55}] \
        strips [lmap s $strips { expr {([lindex $s 0] + [lindex $s 2]) / 2.0} }]]
}

# nmos row with the strip tops level; sources on the left strips, drains on the right
set mn1 [bare mn1 sky130_fd_pr__nfet_01v8 [list 0 0.0 0.0] $n_w $length 1 1]
set x [expr {[dict get $mn1 right] + $gap}]
set mn2 [bare mn2 sky130_fd_pr__nfet_01v8 [list 0 $x 0.0] $n_w $length 1 1]

# pmos row over it, strip bottoms level, each over its nmos and contacted at its bottom gate
proc strip_x {d} { return [lindex [dict get $d strips] 0] }
set p_bottom $row_gap
set mp1 [mos mp1 sky130_fd_pr__pfet_01v8 [list 0 [strip_x $mn1] [expr {$p_bottom + $p_w}]] $p_w $length 1 0 0 bottom]
set mp2 [mos mp2 sky130_fd_pr__pfet_01v8 [list 0 [strip_x $mn2] [expr {$p_bottom + $p_w}]] $p_w $length 1 0 0 bottom]

# each nmos gate joined in poly to the contacted gate of the pmos over it
foreach n [list $mn1 $mn2] p [list $mp1 $mp2] {
    set x [expr {([lindex [dict get $n strips] 0] + [lindex [dict get $n strips] 1]) / 2.0}]
    vwire poly $x [dict get $n diffusion_top] [expr {[lindex [dict get $p gate] 1] + 0.085}] $length
}

# cell edges
set left [expr {[lindex [dict get $mp1 gate] 0] - 1.0}]
set right [expr {[dict get $mn2 right] + 0.6}]
set vss_y [expr {[lindex [dict get $mn1 bottom] 1] - 1.0}]
set vdd_y [expr {[lindex [dict get $mp1 top] 1] + 1.0}]

# supplies; taps stop 0.2 short of the edges, so that the well around them ends on the edges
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

# each stage's drains joined over its right strip
foreach n [list $mn1 $mn2] p [list $mp1 $mp2] {
    lassign [dict get $n top] dx dy
    lassign [dict get $p bottom] px py
    vwire m1 $dx $dy $py 0.3
}

# mid: along the first pmos drain bar into the second pmos gate pad
lassign [dict get $mn1 top] x
lassign [dict get $mp2 gate] gx gy
hwire m1 $gy $x $gx 0.3

# in from the west edge to the first pmos gate pad
lassign [dict get $mp1 gate] gx in_y
via1 $gx $in_y
hwire m2 $in_y $left $gx 0.3

# out from the second drains to the east edge
lassign [dict get $mn2 top] x out_y
via1 $x $out_y
hwire m2 $out_y $x $right 0.3

# ports
pin in m2 $left [expr {$in_y - 0.15}] [expr {$left + 0.5}] [expr {$in_y + 0.15}]
pin out m2 [expr {$right - 0.5}] [expr {$out_y - 0.15}] $right [expr {$out_y + 0.15}]
pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
