# drawn with the kit's device generators, run by make layout

set top header
set out_dir build/layout
set device_dir $out_dir/devices

# sizes in um, totals over fingers as in the schematic
set switch_w 240.0
set switch_l 0.25
set switch_nf 24
set decap_w 30.0
set decap_l 4.0
set decap_nf 3
set decap_count 20
set upper_count 6
set mn1_w 0.42
set mn1_l 0.15
set mp1_w 0.84
set mn2_w 0.42
set mp2_w 2.0
set driver_l 0.25

# rails and spacings
set vdd_y 0.9
set vdd_w 1.0
set vss_w 1.0
set vddv_w 2.0
set gap 0.8
set decap_gap 0.7
set well_gap 1.2

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# one decoupling instance; its diffusion strips run to the vss rail, and its gate contacts on
# side (top or bottom) are joined by a metal1 bar that is returned with its span
proc decap {name x strip_top side rail_y} {
    global decap_w decap_l decap_nf device_dir
    set top_contacts [expr {$side eq "top"}]
    set d [device $name sky130_fd_pr__nfet_01v8 0 0 [list 0 $x $strip_top] w [expr {$decap_w / $decap_nf}] \
        l $decap_l nf $decap_nf guard 0 viagate 0 topc $top_contacts botc [expr {!$top_contacts}]]

    # device reads the saved cell in 5 nm units, but a cell whose shapes all lie on a 10 nm grid
    # is saved without magscale, in 10 nm units, and would be placed at half its size
    set file [open $device_dir/[instance list celldef $name].mag]
    set text [read $file]
    close $file
    if {![string match "*magscale 1 2*" $text]} { error "$name is not saved in 5 nm units" }

    foreach s [dict get $d viali] {
        lassign $s x1 y1 x2 y2
        if {$top_contacts} {
            rect m1 [expr {$x1 - 0.03}] $rail_y [expr {$x2 + 0.03}] $y2
        } else {
            rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $rail_y
        }
    }
    set gates [dict get $d polycont]
    set gx1 [lindex $gates 0 0]
    set gx2 [lindex $gates end 2]
    lassign [lindex $gates 0] cx1 gy1 cx2 gy2
    rect li $gx1 $gy1 $gx2 $gy2
    rect mcon $gx1 $gy1 $gx2 $gy2
    if {$top_contacts} {
        set bar [list [expr {$gx1 - 0.1}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.1}] [expr {$gy1 + 0.33}]]
    } else {
        set bar [list [expr {$gx1 - 0.1}] [expr {$gy2 - 0.33}] [expr {$gx2 + 0.1}] [expr {$gy2 + 0.03}]]
    }
    rect m1 {*}$bar
    set first [lindex [dict get $d viali] 0]
    set last [lindex [dict get $d viali] end]
    return [dict create bar $bar first [expr {([lindex $first 0] + [lindex $first 2]) / 2.0}] \
        last [expr {([lindex $last 0] + [lindex $last 2]) / 2.0}]]
}

# gate driver, two inverters on the ungated rail: pmos strip tops level with the switch's,
# nmos just over the vss rail, drains on the right strips
proc strip_x {d} { return [lindex [dict get $d strips] 0] }
set mp1 [mos mp1 sky130_fd_pr__pfet_01v8 [list 0 0.0 0.0] $mp1_w $driver_l 1 0 0 bottom]
set x [expr {[dict get $mp1 right] + $gap}]
set mp2 [mos mp2 sky130_fd_pr__pfet_01v8 [list 0 $x 0.0] $mp2_w $driver_l 1 0 0 bottom]

# power switch: sources up to the vdd rail, drains through via columns to the vddv plate
set x [expr {[dict get $mp2 right] + $gap + 0.6}]
set switch [mos switch sky130_fd_pr__pfet_01v8 [list 0 $x 0.0] $switch_w $switch_l $switch_nf]
lassign [dict get $switch top] sx source_y
lassign [dict get $switch bottom] sx drain_y
set strip_top [expr {$source_y - 0.5}]
set strip_bottom [expr {$drain_y + 0.5}]
set vss_y [expr {$drain_y - 0.25 - 0.14 - $vss_w / 2.0}]

# driver nmos strip bottoms, so that their source bars sit on the vss rail
set n_bottom [expr {$vss_y + 1.2}]
set mn1 [mos mn1 sky130_fd_pr__nfet_01v8 [list 0 [strip_x $mp1] [expr {$n_bottom + $mn1_w - 0.12}]] $mn1_w $mn1_l 1 1]
set mn2 [mos mn2 sky130_fd_pr__nfet_01v8 [list 0 [strip_x $mp2] [expr {$n_bottom + $mn2_w - 0.12}]] $mn2_w $driver_l 1 1]

# upper decoupling row east of the switch; its gate bar is 0.36 tall, starts 0.16 over the
# diffusion and keeps 0.14 from the vdd rail, and the contact strips start 0.06 inside
set decap_top [expr {$vdd_y - $vdd_w / 2.0 - 0.14 - 0.36 - 0.16 - 0.06}]
set x [expr {[lindex [dict get $switch strips] end] + $well_gap}]
set decaps {}
for {set i 1} {$i <= $upper_count} {incr i} {
    set d [decap decap$i $x $decap_top top $vss_y]
    lappend decaps $d
    set x [expr {[dict get $d last] + $decap_gap}]
}
set last_x [dict get [lindex $decaps end] last]

# cell edges
set left [expr {[lindex [dict get $mp1 gate] 0] - 1.0}]
set right [expr {$last_x + 1.0}]

# middle and lower rows centred in the cell, strips up to their own vss rail and gate bars
# below; the middle bars keep 0.14 from the second vss rail, the lower ones lie in the vddv rail
set pitch [expr {[dict get [lindex $decaps 1] first] - [dict get [lindex $decaps 0] first]}]
set row_count [expr {($decap_count - $upper_count) / 2}]
set row_span [expr {($row_count - 1) * $pitch + [dict get [lindex $decaps 0] last] - [dict get [lindex $decaps 0] first]}]
set row_x [expr {($left + $right - $row_span) / 2.0}]
set rail_y $vss_y
set index [expr {$upper_count + 1}]
foreach row {middle lower} {
    set x $row_x
    set row_top [expr {$rail_y - $vss_w / 2.0 - 0.06}]
    for {set i 0} {$i < $row_count} {incr i} {
        set d [decap decap$index $x $row_top bottom $rail_y]
        lappend decaps $d
        set x [expr {[dict get $d last] + $decap_gap}]
        incr index
    }
    set row_bar [dict get [lindex $decaps end] bar]
    if {$row eq "middle"} {
        set middle_last [dict get [lindex $decaps end] last]
        set vss2_y [expr {[lindex $row_bar 1] - 0.14 - $vss_w / 2.0}]
        set rail_y $vss2_y
    }
}
set vddv_top [lindex $row_bar 3]
set vddv_y [expr {$vddv_top - $vddv_w / 2.0}]
set bottom [expr {$vddv_top - $vddv_w}]

# supplies
tap n [expr {$left + 0.2}] [expr {$right - 0.2}] $vdd_y
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] $vss_y
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] $vss2_y
hwire m1 $vdd_y $left $right $vdd_w
hwire m1 $vss_y $left $right $vss_w
hwire m1 $vss2_y $left $right $vss_w
set vdd_top [expr {$vdd_y + $vdd_w / 2.0}]
rect nwell $left [expr {$vdd_y - 0.205 - 0.18}] $right $vdd_top
lassign [dict get $mp2 bottom] x p_bar
rect nwell $left [expr {$p_bar - 0.5}] [expr {[dict get $switch right] - 0.25}] $vdd_top
rect nwell [expr {[strip_x $switch] - 0.6}] [expr {$strip_bottom - 0.45}] [expr {[dict get $switch right] - 0.25}] $vdd_top
foreach d [list $mp1 $mp2] {
    lassign [dict get $d top] x y
    vwire m1 $x $y $vdd_y 0.5
}
foreach d [list $mn1 $mn2] {
    lassign [dict get $d bottom] x y
    vwire m1 $x $vss_y $y 0.5
}

# both vss rails joined at each end, beside the middle row
rect m1 $left $vss2_y [expr {$row_x - 0.4}] $vss_y
rect m1 [expr {$middle_last + 0.4}] $vss2_y $right $vss_y

# vddv rail on metal1 and metal2, tied along its length
hwire m1 $vddv_y $left $right $vddv_w
hwire m2 $vddv_y $left $right $vddv_w
rect via1 [expr {$left + 0.3}] [expr {$bottom + 0.3}] [expr {$right - 0.3}] [expr {$vddv_top - 0.7}]

# driver: gates joined on the left of each inverter, drains over its right strip
foreach n [list $mn1 $mn2] p [list $mp1 $mp2] {
    lassign [dict get $n gate] gx ny
    lassign [dict get $p gate] gx py
    vwire m1 $gx $ny $py 0.29
    lassign [dict get $n top] dx dy
    lassign [dict get $p bottom] px py
    vwire m1 $dx $dy $py 0.3
}

# sleep_n across to the second inverter, and its output across to the switch gate
lassign [dict get $switch gate] switch_gate_x switch_gate_y
lassign [dict get $mn1 top] x
lassign [dict get $mn2 gate] gx
hwire m1 [expr {$switch_gate_y + 1.0}] $x $gx 0.3
lassign [dict get $mn2 top] x
hwire m1 $switch_gate_y $x $switch_gate_x 0.3

# switch drains to the plate through a via column on each strip
set index 0
foreach sx [dict get $switch strips] {
    if {$index % 2 == 1} {
        vwire m1 $sx $strip_bottom $strip_top 0.29
        rect via1 [expr {$sx - 0.13}] [expr {$strip_bottom + 0.1}] [expr {$sx + 0.13}] [expr {$strip_top - 0.1}]
    }
    incr index
}

# upper and middle gate bars to the plate, which also spans the middle row's west end
foreach d [lrange $decaps 0 [expr {$upper_count + $row_count - 1}]] {
    lassign [dict get $d bar] x1 y1 x2 y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
}
set plate_top [lindex [dict get [lindex $decaps 0] bar] 3]
set plate_left [expr {[lindex [dict get $switch strips] 1] - 0.3}]
rect m2 $plate_left $bottom $right $plate_top
rect m2 $row_x $bottom $plate_left $vss_y

# sleep from the west edge to the first gates
lassign [dict get $mn1 gate] gx
set sleep_y [expr {$switch_gate_y - 1.0}]
via1 $gx $sleep_y
hwire m2 $sleep_y $left $gx 0.3

# ports
pin vdd m1 $left [expr {$vdd_y - $vdd_w / 2.0}] $right $vdd_top
pin vddv m1 $left $bottom $right $vddv_top
pin sleep m2 $left [expr {$sleep_y - 0.15}] [expr {$left + 0.5}] [expr {$sleep_y + 0.15}]
pin vss m1 $left [expr {$vss_y - $vss_w / 2.0}] [expr {$left + 0.5}] [expr {$vss_y + $vss_w / 2.0}]
pin vss m1 [expr {$right - 0.5}] [expr {$vss_y - $vss_w / 2.0}] $right [expr {$vss_y + $vss_w / 2.0}]

finish $top $out_dir
